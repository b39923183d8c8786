adc_driver offset referred to the input at every trim code

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* inputs held at 0.6 V through their 50 Ohm sources
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* code lines, set by alter
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
XDUT vinp vinn voutp voutn vcm ibias d5 d4 d3 d2 d1 d0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
let supply = @vdd[dc]
set high = $&supply

* one operating point a code, appended to the table as it is solved
* The counter is made before any analysis, so it sits in the const plot. Each op plot is
* destroyed once read, which keeps the counter the only one in reach.
echo "code offset_uv" > trim_sweep.dat
let code = 0
while code < 64
  let level = $high*(floor(code/32)-2*floor(code/64))
  alter vd5 dc=$&level
  let level = $high*(floor(code/16)-2*floor(code/32))
  alter vd4 dc=$&level
  let level = $high*(floor(code/8)-2*floor(code/16))
  alter vd3 dc=$&level
  let level = $high*(floor(code/4)-2*floor(code/8))
  alter vd2 dc=$&level
  let level = $high*(floor(code/2)-2*floor(code/4))
  alter vd1 dc=$&level
  let level = $high*(code-2*floor(code/2))
  alter vd0 dc=$&level
  op
  let offset_uv = 1e6*(v(voutp)-v(voutn))/2
  echo "$&code $&offset_uv" >> trim_sweep.dat
  if code = 0
    echo "offset0_uv = $&offset_uv"
  end
  if code = 31
    echo "offset31_uv = $&offset_uv"
  end
  if code = 32
    echo "offset32_uv = $&offset_uv"
  end
  if code = 63
    echo "offset63_uv = $&offset_uv"
  end
  destroy $curplot
  let code = code+1
end
.endc
.end
