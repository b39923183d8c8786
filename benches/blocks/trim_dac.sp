trim_dac block bench: unit current, span, DNL and output dependence

.options num_threads=1
.include $ROOT/ip/trim_dac.spice

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ib 0 4u
vsearch search 0 0

* outputs held at the cascode source level, with ammeters
vdrive drive 0 0.3
vout1 out1 drive 0
vout2 out2 drive 0

* code bits from the swept code voltage
* The 0.25 offset keeps floor() clear of rounding in the sweep values.
vcode code 0 0
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd0 d0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))

xdac out1 out2 vcm ib d5 d4 d3 d2 d1 d0 search vdd 0 trim_dac

* one side of the input pair, for gm1
* The 1 F capacitor holds the source at AC, so the drain current per gate volt is gm1.
imain vdd source 32u
cmain source 0 1
vgate gate 0 dc 0.75 ac 1
vmain drain 0 0.3
xmain drain gate source source sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6

.control
* Results live in the const plot and every analysis plot is dropped after use, so
* a failed analysis leaves no stale vectors and the failing defaults stand.
setplot const
let unit = 0
let span = 0
let dnl = 99
let dep = 99

save vmain#branch
ac lin 1 1 1
set run = $curplot
setplot const
let gm1 = abs(real({$run}.vmain#branch))
destroy $run

save vout1#branch vout2#branch
dc vcode 0 63 1
set run = $curplot
setplot const
let diff_mid = {$run}.vout1#branch - {$run}.vout2#branch
destroy $run

alter vdrive 0.15
dc vcode 0 63 63
set run = $curplot
setplot const
let diff_low = {$run}.vout1#branch - {$run}.vout2#branch
destroy $run

alter vdrive 0.45
dc vcode 0 63 63
set run = $curplot
setplot const
let diff_high = {$run}.vout1#branch - {$run}.vout2#branch
destroy $run

* 64 codes at two units a code
if length(diff_mid) = 64
  let step = (diff_mid[63] - diff_mid[0]) / 63
  let steps = diff_mid[1,63] - diff_mid[0,62]
  let unit = step / 2
  let span = 63 * unit / gm1
  let dnl = vecmax(abs(steps / step - 1))
end
if length(diff_low) = 2 & length(diff_high) = 2
  let dep = 100 * abs((diff_high[1] - diff_high[0]) - (diff_low[1] - diff_low[0])) / (diff_mid[63] - diff_mid[0])
end

let unit_na = unit * 1e9
let span_mv = span * 1e3
echo "unit_na = $&unit_na"
echo "span_mv = $&span_mv"
echo "dnl_lsb = $&dnl"
echo "out_dep_pct = $&dep"
.endc

.end
