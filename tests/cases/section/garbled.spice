* a netlist of biquad1m that never closes, written for the section bench's tests
.subckt biquad1m inp inn outp outn trim0 trim1 trim2 trim3 trim4 vdd vss
X1 xp xcx_cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
