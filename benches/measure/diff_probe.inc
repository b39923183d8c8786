* Tian's probe in differential mode: vpp and vpn in series with the inputs, iip across them
alter vpp acmag=1
alter vpn acmag=1
alter vpn acphase=180
alter iip acmag=0
ac dec 40 10 2g
let tv = -(v(fbp)-v(fbn))/(v(inp)-v(inn))
set vplot = $curplot

alter vpp acmag=0
alter vpn acmag=0
alter iip acmag=1
ac dec 40 10 2g
let idiff = i(vpp)-i(vpn)
let ti = -(2+idiff)/idiff
let tv = {$vplot}.tv
destroy {$vplot}
