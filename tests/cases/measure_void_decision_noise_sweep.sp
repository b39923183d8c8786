decision noise measurement with gains from an ac sweep of two frequencies, which must fail

.options num_threads=1
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
eout out 0 sn sp 3
elatch drive 0 out 0 20
rlatch drive latch 100k
clatch latch 0 1p

.control
ac dec 1 10k 100k
let latch_ac = v(latch)
let out_ac = v(out)
let source_ac = v(sp)-v(sn)

noise v(latch) vsp dec 20 10k 1g
let latch_total = onoise_total
let latch_ac = ac1.latch_ac
let out_ac = ac1.out_ac
let source_ac = ac1.source_ac
.include ../../benches/measure/decision_noise.inc
.endc
.end
