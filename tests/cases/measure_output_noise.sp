integrated output noise measurement against kT/C of 2 pF, one side and differential

.options num_threads=1 temp=27
vin x 0 dc 0 ac 1
r1 x outp 10k
c1 outp 0 2p
r2 0 outn 5k
c2 outn 0 2p

.control
* kT/C of 2 pF at 27 C is 45.52 uV; the band to 1 GHz leaves 45.39 uV
noise v(outp) vin dec 20 10 1g
.include ../../benches/measure/output_noise.inc
if abs(total_uv-45.39) < 0.2
  echo "PASS one side"
else
  echo "FAIL one side: total_uv $&total_uv, expected 45.39"
end

* two independent sides add in power, whatever their resistors
noise v(outp,outn) vin dec 20 10 1g
.include ../../benches/measure/output_noise.inc
if abs(total_uv-64.19) < 0.3
  echo "PASS differential"
else
  echo "FAIL differential: total_uv $&total_uv, expected 64.19"
end
.endc
.end
