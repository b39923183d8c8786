* differential output noise referred to the amplifier input through the noise gain of 2
let amp_nv = onoise_spectrum/2*1e9
echo "amp_nv = $&amp_nv"
