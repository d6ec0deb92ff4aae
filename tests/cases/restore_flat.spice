* extracted resistor string, devices renumbered by the extractor
X0 vdd tap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.2
X7 tap1 tap2 vss
+ sky130_fd_pr__res_xhigh_po
+ w=0.35
* width and length on separate lines
+ l=4.2
X12 tap2 vss vss sky130_fd_pr__res_xhigh_po w = 0.35 l = 4.2 m=1 mult=1
X3 tap2 out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
C1 out vss 1p
