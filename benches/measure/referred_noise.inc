* input-referred noise density of the last noise analysis, in nV/rtHz
* needs the noise1 plot with inoise_spectrum at one frequency
if length(inoise_spectrum) ne 1
  echo "Error: one noise frequency expected"
  quit 1
end
let amp_nv = inoise_spectrum*1e9
echo "amp_nv = $&amp_nv"
