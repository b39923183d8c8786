decision noise measurement with no noise run, which must fail

.options num_threads=1
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
eout out 0 sn sp 3
elatch drive 0 out 0 20
rlatch drive latch 100k
clatch latch 0 1p

.control
ac lin 1 10k 10k
let latch_ac = v(latch)
let out_ac = v(out)
let source_ac = v(sp)-v(sn)
.include ../../benches/measure/decision_noise.inc
.endc
.end
