* input-referred noise density of the last noise analysis, in nV/rtHz
* The analysis must be at one frequency: a sweep leaves the integrated plot current, which has no
* spectrum, so the line below then fails.
let amp_nv = inoise_spectrum*1e9
echo "amp_nv = $&amp_nv"
