* feedback network: Rin, Rf (10 kOhm res_high_po) and Cf across Rf
.subckt feedback vinp vinn inp inn voutp voutn vss

* 10 kOhm: 42.2 um of 1.41 um wide res_high_po with its head
* vinp and voutp both reach inn, so the driver inverts
XRIP vinp inn vss sky130_fd_pr__res_high_po w=1.41 l=21.1
XRFP voutp inn vss sky130_fd_pr__res_high_po w=1.41 l=21.1
XRIN vinn inp vss sky130_fd_pr__res_high_po w=1.41 l=21.1
XRFN voutn inp vss sky130_fd_pr__res_high_po w=1.41 l=21.1

* Cf, about the input pair's gate capacitance, to cancel the input pole
XCFP voutp inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFN voutn inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
CW1 inn vss 20f
CW2 inp vss 20f
.ends feedback
