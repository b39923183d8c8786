* worst output common-mode error, from vectors outp, outn and ref with one entry a point
* A missing vector leaves valid at 0, and an entry at or below zero can only be a point that was
* never filled in, so both void the figure.
let valid = 0
let valid = length(outp) eq length(ref) and length(outn) eq length(ref) and vecmin(ref) gt 0 and vecmin(outp) gt 0 and vecmin(outn) gt 0
if valid eq 0
  echo "Error: outp, outn and ref are missing, differ in length or hold an empty point"
  quit 1
end

let common = (outp+outn)/2
let error_mv = 1e3*vecmax(abs(common-ref))
echo "error_mv = $&error_mv"
