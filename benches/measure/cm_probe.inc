* Tian's probe in one common-mode loop: vp$probe in series from x$probe to y$probe, ip$probe into y$probe
alter vp$probe acmag=1
ac dec 40 10 2g
let tv = -v(y$probe)/v(x$probe)
set vplot = $curplot
alter vp$probe acmag=0

alter ip$probe acmag=1
ac dec 40 10 2g
let iv = i(vp$probe)
let ti = -(1+iv)/iv
alter ip$probe acmag=0
let tv = {$vplot}.tv
destroy {$vplot}
