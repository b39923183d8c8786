comparator testbench: sign decisions, latch delay and idle current

* Gear and a tight truncation limit, because with default steps the solver
* can jump across the latch regeneration and flip a 15 mV decision.
.options num_threads=1 method=gear trtol=1 reltol=1e-4
.include $ROOT/ip/comparator.spice

* supply and bias
* The bias sink is a kit NMOS mirror as in the bias generator, so ib falls to
* ground when the comparator opens its bias switch.
vvdd vdd 0 {vdd}
iref 0 nref 5u
xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm reference, high impedance
vref vsrc 0 0.9
rref vsrc vcm 20k

* driver outputs, 1 kOhm and 2 pF each
* Differential steps of +50 uV, -50 uV, +10 mV, -10 mV, +50 uV, +10 mV and
* -50 uV, each set 1 us into its auto-zero phase.
vsp srcp 0 pwl(0 0.9 11u 0.9 11.1u 0.900025 19u 0.900025 19.1u 0.899975
+ 27u 0.899975 27.1u 0.905 35u 0.905 35.1u 0.895 43u 0.895 43.1u 0.900025
+ 51u 0.900025 51.1u 0.905 59u 0.905 59.1u 0.899975)
vsn srcn 0 pwl(0 0.9 11u 0.9 11.1u 0.899975 19u 0.899975 19.1u 0.900025
+ 27u 0.900025 27.1u 0.895 35u 0.895 35.1u 0.905 43u 0.905 43.1u 0.899975
+ 51u 0.899975 51.1u 0.895 59u 0.895 59.1u 0.900025)
rsp srcp inp 1k
rsn srcn inn 1k
cp inp 0 2p
cn inn 0 2p

* controls, 1 ns edges through a buffer-like 500 Ohm
* One decision is 8 us: az 5 us, 1 us gap, sample 2 us with strobe in its last 1 us.
ven enx 0 pulse(0 {vdd} 10u 1n 1n 57u 100u 1)
vaz azx 0 pulse(0 {vdd} 10u 1n 1n 4.999u 8u 7)
vsample samplex 0 pulse(0 {vdd} 16u 1n 1n 1.999u 8u 7)
vstrobe strobex 0 pulse(0 {vdd} 17u 1n 1n 0.999u 8u 7)
ren enx en 500
raz azx az 500
rsample samplex sample 500
rstrobe strobex strobe 500

xdut inp inn vcm ib en az sample strobe out vdd 0 comparator
cout out 0 10f

.control
save v(out) v(strobe) v(vdd) i(vvdd)
tran 1n 75u

* Every figure starts as garbage, so a failed measure can never pass.
let vsup = 1e9
meas tran vsup find v(vdd) at=1u

* A transient that stopped early gives averages over a clipped window.
let tend = time[length(time) - 1]
let broken = tend lt 74.99e-6

* decisions, read at the end of each strobe
compose expect values 1 0 1 0 1 1 0
let errors = 0
let delay = 0
let k = 0
while k lt 7
  let tread = 18e-6 + 8e-6 * k
  let tstrobe = 17e-6 + 8e-6 * k
  let level = 1e9
  meas tran level find v(out) at=$&tread
  let want = expect[k]
  let high = (level gt 0.8 * vsup) and (level lt vsup + 0.1)
  let low = (level lt 0.2 * vsup) and (level gt -0.1)
  let right = (want * high) + ((1 - want) * low)
  let errors = errors + 1 - right

  * latch delay wherever out changes
  if k gt 0
    let before = expect[k - 1]
    if want ne before
      let settle = 1e9
      if want gt 0.5
        meas tran settle when v(out)=$&vsup*0.9 rise=1 td=$&tstrobe
      else
        meas tran settle when v(out)=$&vsup*0.1 fall=1 td=$&tstrobe
      end
      let step = settle - tstrobe - 0.5e-9
      if step gt delay
        let delay = step
      end
      if (step lt 0) or (settle gt tread)
        let delay = 1
      end
    end
  end
  let k = k + 1
end

* idle current with en low, before and after the trim
let idle1 = 1e9
let idle2 = 1e9
meas tran idle1 avg i(vvdd) from=3u to=9u
meas tran idle2 avg i(vvdd) from=70u to=75u
let idle = 1e6 * max(abs(idle1), abs(idle2))
let delay_ns = 1e9 * delay

if broken
  let errors = 1e9
  let delay_ns = 1e9
  let idle = 1e9
end

echo errors = $&errors
echo delay_ns = $&delay_ns
echo idle_ua = $&idle
.endc

.end
