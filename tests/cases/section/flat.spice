* a flat netlist of biquad1m, written for the section bench's tests: its inner nets take underscores, as a
* flat extraction names them, and a net's other pieces after RC extraction are NET__N
.subckt biquad1m inp inn outp outn trim0 trim1 trim2 trim3 trim4 vdd vss
X1 xp xcx_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 xn xcx_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 yp xcy_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X4 yn xcy_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 vbpx vbpy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ mult=1
X6 vbn xbias_rg1 xbias_rg2 vss sky130_fd_pr__nfet_01v8 w=1 l=1
X7 vctrl1 vctrl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X8 xcx_sa xcx_sb xcy_sa xcy_sb sky130_fd_pr__nfet_01v8 w=1 l=1
X9 vgate1 vgate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C1 xp__1 vss 1f
R1 xp xp__1 1
.ends biquad1m
