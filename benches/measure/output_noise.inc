* integrated output noise of the last noise sweep, in uV rms
* Include it straight after the sweep, whose integrated plot is then the current one. A sweep
* over one frequency integrates to zero, which is no figure.
let total_uv = onoise_total*1e6
if total_uv le 0
  echo "Error: the noise sweep integrates to nothing"
  quit 1
end
echo "total_uv = $&total_uv"
