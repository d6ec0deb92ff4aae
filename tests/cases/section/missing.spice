* a flat netlist of biquad1m without the net of cmfb_y's sensed midpoint, written for the section bench's tests
.subckt biquad1m inp inn outp outn trim0 trim1 trim2 trim3 trim4 vdd vss
X1 xp xcx_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 xn xcx_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 yp yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 vbpx vbpy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends biquad1m
