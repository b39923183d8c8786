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

* decision timing
* A decision takes five cycles of tclk: az for two, a gap, sample, then sample and strobe.
* Every time below follows tclk, so signoff sim with --at tclk=714n reruns it at 1.4 MHz.
.param tclk=1u
.param tfirst=10u
.param tlast={tfirst+50*tclk}
.param tstop={tlast+8u}
vstop stop 0 {tstop}

* driver outputs, 1 kOhm and 2 pF each
* Differential steps of +50 uV, -50 uV, +10 mV, +50 uV, -10 mV, -50 uV, +10 mV, -50 uV, -10 mV
* and +50 uV, each set one cycle into its auto-zero phase. A small step after a large one of the
* same sign is the hard case, because what is left of the large one pulls the other way.
.param t1={tfirst+tclk}
.param t2={t1+5*tclk}
.param t3={t2+5*tclk}
.param t4={t3+5*tclk}
.param t5={t4+5*tclk}
.param t6={t5+5*tclk}
.param t7={t6+5*tclk}
.param t8={t7+5*tclk}
.param t9={t8+5*tclk}
.param t10={t9+5*tclk}
vsp srcp 0 pwl(0 0.9 {t1} 0.9 {t1+0.1u} 0.900025 {t2} 0.900025 {t2+0.1u} 0.899975 {t3} 0.899975
+ {t3+0.1u} 0.905 {t4} 0.905 {t4+0.1u} 0.900025 {t5} 0.900025 {t5+0.1u} 0.895 {t6} 0.895
+ {t6+0.1u} 0.899975 {t7} 0.899975 {t7+0.1u} 0.905 {t8} 0.905 {t8+0.1u} 0.899975
+ {t9} 0.899975 {t9+0.1u} 0.895 {t10} 0.895 {t10+0.1u} 0.900025)
vsn srcn 0 pwl(0 0.9 {t1} 0.9 {t1+0.1u} 0.899975 {t2} 0.899975 {t2+0.1u} 0.900025 {t3} 0.900025
+ {t3+0.1u} 0.895 {t4} 0.895 {t4+0.1u} 0.899975 {t5} 0.899975 {t5+0.1u} 0.905 {t6} 0.905
+ {t6+0.1u} 0.900025 {t7} 0.900025 {t7+0.1u} 0.895 {t8} 0.895 {t8+0.1u} 0.900025
+ {t9} 0.900025 {t9+0.1u} 0.905 {t10} 0.905 {t10+0.1u} 0.899975)
rsp srcp inp 1k
rsn srcn inn 1k
cp inp 0 2p
cn inn 0 2p

* controls, 1 ns edges through a buffer-like 500 Ohm
ven enx 0 pulse(0 {vdd} {tfirst} 1n 1n {51*tclk} 200u 1)
vaz azx 0 pulse(0 {vdd} {tfirst} 1n 1n {2*tclk-1n} {5*tclk} 10)
vsample samplex 0 pulse(0 {vdd} {tfirst+3*tclk} 1n 1n {2*tclk-1n} {5*tclk} 10)
vstrobe strobex 0 pulse(0 {vdd} {tfirst+4*tclk} 1n 1n {tclk-1n} {5*tclk} 10)
ren enx en 500
raz azx az 500
rsample samplex sample 500
rstrobe strobex strobe 500

xdut inp inn vcm ib en az sample strobe out vdd 0 comparator
cout out 0 10f

.tran 1n {tstop}

.control
save v(out) v(strobe) v(vdd) v(stop) i(vvdd)
run

* Every figure starts as garbage, so a failed measure can never pass.
let vsup = 1e9
meas tran vsup find v(vdd) at=1u

* A transient that stopped early gives averages over a clipped window.
let tend = time[length(time) - 1]
let tstop = v(stop)[0]
let broken = tend lt tstop - 10e-9

* decisions, read as strobe falls, where the controller takes them
compose expect values 1 0 1 1 0 0 1 0 0 1
let errors = 0
let delay = 0
let k = 0
while k lt 10
  let edge = k + 1
  let tstrobe = 1e9
  let tread = -1e9
  meas tran tstrobe when v(strobe)=$&vsup*0.5 rise=$&edge
  meas tran tread when v(strobe)=$&vsup*0.5 fall=$&edge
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
      let step = settle - tstrobe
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
let tidle = tstop - 5e-6
meas tran idle1 avg i(vvdd) from=3u to=9u
meas tran idle2 avg i(vvdd) from=$&tidle to=$&tstop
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
