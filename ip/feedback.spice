* feedback network: Rin, Rf (5 kOhm res_high_po) and Cf across Rf
.subckt feedback vinp vinn inp inn voutp voutn vss

* 5 kOhm: 20.5 um of 1.41 um wide res_high_po with its head
* The network alone puts 18 nV/rtHz on the differential output at 27 C.
* vinp and voutp both reach inn, so the driver inverts
XRIP vinp inn vss sky130_fd_pr__res_high_po w=1.41 l=20.5
XRFP voutp inn vss sky130_fd_pr__res_high_po w=1.41 l=20.5
XRIN vinn inp vss sky130_fd_pr__res_high_po w=1.41 l=20.5
XRFN voutn inp vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* Cf, 0.8 pF: cancels the input pole of Rin || Rf with the pair's gate capacitance, and buys
* the differential loop its phase margin at ff_hot
XCFP voutp inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFN voutn inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
CW1 inn vss 20f
CW2 inp vss 20f
.ends feedback
