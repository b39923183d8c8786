* figures of the whole-circuit run: trim ends by 47 us, the staircase runs from 50 to 59 us
let vout = v(voutp)-v(voutn)
let vin = v(sp)-v(sn)
let supply_power = -v(vdd)*i(vdd)

* offset before and after the trim, referred to the input
meas tran before avg vout from=12u to=14u
meas tran after avg vout from=48u to=50u
let pretrim_uv = before/2*1e6
let offset_uv = abs(after/2*1e6)
echo "pretrim_uv = $&pretrim_uv"
echo "offset_uv = $&offset_uv"

* idle power after the trim, feedback network included
meas tran power avg supply_power from=48u to=50u
let power_mw = power*1e3
echo "power_mw = $&power_mw"

* worst staircase error against -Rf/(Rin+Rs), with R read from the bench's replica feedback resistor
* R moves by about 14 % over the resistor corners, so a nominal R would put up to 0.4 mV of the
* 50 Ohm source's share into the error.
meas tran replica_volts avg v(replica) from=48u to=50u
meas tran replica_amps avg i(vreplica) from=48u to=50u
let resistor = abs(replica_volts/replica_amps)
if (resistor lt 1k) or (resistor gt 100k)
  echo "Error: the replica resistor reads $&resistor Ohm"
  quit 1
end
let ideal = -resistor/(resistor+50)
meas tran outneg avg vout from=52u to=53u
meas tran inneg avg vin from=52u to=53u
meas tran outzero avg vout from=55u to=56u
meas tran inzero avg vin from=55u to=56u
meas tran outpos avg vout from=58u to=59u
meas tran inpos avg vin from=58u to=59u
let errneg = abs(outneg-ideal*inneg)
let errzero = abs(outzero-ideal*inzero)
let errpos = abs(outpos-ideal*inpos)
let error = errneg
if errzero gt error
  let error = errzero
end
if errpos gt error
  let error = errpos
end
let error_mv = error*1e3
echo "error_mv = $&error_mv"

* trimmed code, for the record
meas tran c5 find v(code5) at=49u
meas tran c4 find v(code4) at=49u
meas tran c3 find v(code3) at=49u
meas tran c2 find v(code2) at=49u
meas tran c1 find v(code1) at=49u
meas tran c0 find v(code0) at=49u
meas tran vhigh find v(vdd) at=49u
let half = vhigh/2
let trim_code = 32*(c5 gt half)+16*(c4 gt half)+8*(c3 gt half)+4*(c2 gt half)+2*(c1 gt half)+(c0 gt half)
echo "trim_code = $&trim_code"
