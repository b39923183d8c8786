acquisition measurement against exponential recoveries after two closing edges, in both orders of speed

.options num_threads=1
* gate with 0.5 ns edges: closing at 100.25 and 1300.25 ns, opening at 600.75 and 1800.75 ns
vgate gate 0 pulse(0 1.8 100n 0.5n 0.5n 500n 1200n)
* common-mode dips of 0.35 and 0.42 V in the phases, and a deeper one between them that must not count
vdip dip 0 pwl(0 0.9 100.25n 0.9 110n 0.35 200n 0.9 900n 0.9 910n 0.2 950n 0.9 1300.25n 0.9 1310n 0.42 1400n 0.9)
vdip2 dip2 0 pwl(0 0.9 100.25n 0.9 110n 0.42 200n 0.9 900n 0.9 910n 0.2 950n 0.9 1300.25n 0.9 1310n 0.35 1400n 0.9)
rload gate 0 1k

.control
tran 0.1n 1850n 0 0.1n
let acq_gate = v(gate)
let plus_phase = time lt 950n
let after1 = time gt 100.25n
let after2 = time gt 1300.25n

* A 0.3 V kick toward zero decays below 0.24 mV after tau ln(1250), 71.31 ns at 10 ns and 114.10 ns at 16 ns.
* minus phase slower
let acq_diff = plus_phase*(1-0.3*after1*exp(-(time-100.25n)/10n)) + (1-plus_phase)*(-1+0.3*after2*exp(-(time-1300.25n)/16n))
let acq_common = v(dip)
.include ../../benches/measure/acquisition.inc
if abs(t_plus_ns-71.31) < 0.3 and abs(t_minus_ns-114.10) < 0.3 and abs(t_ns-114.10) < 0.3
  echo "PASS minus phase slower"
else
  echo "FAIL minus phase slower: t_plus_ns $&t_plus_ns, t_minus_ns $&t_minus_ns, t_ns $&t_ns"
end
if abs(cm_min_v-0.35) < 1m
  echo "PASS common-mode dip in the plus phase"
else
  echo "FAIL common-mode dip in the plus phase: cm_min_v $&cm_min_v, expected 0.35"
end

* plus phase slower
let acq_diff = plus_phase*(1-0.3*after1*exp(-(time-100.25n)/16n)) + (1-plus_phase)*(-1+0.3*after2*exp(-(time-1300.25n)/10n))
let acq_common = v(dip2)
.include ../../benches/measure/acquisition.inc
if abs(t_plus_ns-114.10) < 0.3 and abs(t_minus_ns-71.31) < 0.3 and abs(t_ns-114.10) < 0.3
  echo "PASS plus phase slower"
else
  echo "FAIL plus phase slower: t_plus_ns $&t_plus_ns, t_minus_ns $&t_minus_ns, t_ns $&t_ns"
end
if abs(cm_min_v-0.35) < 1m
  echo "PASS common-mode dip in the minus phase"
else
  echo "FAIL common-mode dip in the minus phase: cm_min_v $&cm_min_v, expected 0.35"
end
.endc
.end
