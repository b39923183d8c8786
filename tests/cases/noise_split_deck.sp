noise split: one resistor in each of two blocks and a source resistor, named as in the outnoise testbench

.options num_threads=1 temp=27
.subckt s1 a
r1 a 0 4k
.ends s1
.subckt amp a
xs1 a s1
.ends amp
.subckt network a
r1 a 0 4k
.ends network

vsp sp 0 dc 0 ac 1
rsp sp out 2k
xamp out amp
xfb out network
cl out 0 1p

.control
* 2k, 4k and 4k in parallel make 1k with 1 pF: 64.34 uV in all, a quarter of the power in each
* 4k and half in the 2k source
noise v(out) vsp dec 20 10 1g 1
let total_uv = onoise_total*1e6
echo "total_uv = $&total_uv"
setplot previous
write split.raw
.endc
.end
