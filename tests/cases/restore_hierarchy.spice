* R_P of both sides in one subcircuit, and a doubled resistor at the top level
.subckt loads outp outn vdd vss
X1 vdd outp vss sky130_fd_pr__res_xhigh_po w=0.35 l=23.5892 mult=1 m=1
X2 vdd outn vss sky130_fd_pr__res_xhigh_po
+ w=0.35 l=23.5892
.ends loads
Xloads outp outn 0 0 loads
X3 both 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=23.5892 mult=2 m=2
