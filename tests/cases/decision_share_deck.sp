decision share: a 3 kOhm resistor in the comparator and a 1 kOhm one in the amplifier on one node

.options num_threads=1 temp=27
.subckt half a r=1k
r1 a 0 {r}
.ends half
.subckt driver a
xcmp a half r=3k
xamp a half r=1k
.ends driver

vsp sp 0 dc 0 ac 1
rsp sp latch 1g noisy=0
xdut latch driver
cl latch 0 1p

.control
* the comparator's resistor carries a quarter of the noise current power
noise v(latch) vsp dec 20 10k 1g 1
write decision.raw
let once_uv = onoise_total*1e6
echo "once_uv = $&once_uv"
.endc
.end
