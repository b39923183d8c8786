* adc_driver: amplifier, feedback network, bias, trim comparator and logic buffers
.subckt adc_driver vinp vinn voutp voutn vcm ibias d5 d4 d3 d2 d1 d0 search cmp_en az sample strobe cmp vdd vss

XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref bd5 bd4 bd3 bd2 bd1 bd0 bsearch
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd vss amp
XFB vinp vinn inp inn voutp voutn vss feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd vss bias_gen
XCMP voutp voutn vcm ibcmp ben baz bsample bstrobe cmpo vdd vss comparator

* logic lines, each through a kit buffer
XB5 d5 vss vss vdd vdd bd5 sky130_fd_sc_hd__buf_2
XB4 d4 vss vss vdd vdd bd4 sky130_fd_sc_hd__buf_2
XB3 d3 vss vss vdd vdd bd3 sky130_fd_sc_hd__buf_2
XB2 d2 vss vss vdd vdd bd2 sky130_fd_sc_hd__buf_2
XB1 d1 vss vss vdd vdd bd1 sky130_fd_sc_hd__buf_2
XB0 d0 vss vss vdd vdd bd0 sky130_fd_sc_hd__buf_2
XBS search vss vss vdd vdd bsearch sky130_fd_sc_hd__buf_2
XBE cmp_en vss vss vdd vdd ben sky130_fd_sc_hd__buf_2
XBA az vss vss vdd vdd baz sky130_fd_sc_hd__buf_2
XBP sample vss vss vdd vdd bsample sky130_fd_sc_hd__buf_2
XBT strobe vss vss vdd vdd bstrobe sky130_fd_sc_hd__buf_2
XBC cmpo vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* estimated wire loads on the routed logic lines
CW5 bd5 vss 10f
CW4 bd4 vss 10f
CW3 bd3 vss 10f
CW2 bd2 vss 10f
CW1 bd1 vss 10f
CW0 bd0 vss 10f
CWS bsearch vss 10f
CWE ben vss 10f
CWA baz vss 10f
CWP bsample vss 10f
CWT bstrobe vss 10f
CWC cmp vss 10f
.ends adc_driver
