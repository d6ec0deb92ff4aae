* two halves whose sources differ by 1.9 percent, and a bias pair that is no mirror
.subckt half da db sa sb vbn vbp vss
X1 da vbn sa vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 db vbn sb vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 sa vss 10.0e-15
C1 sb vss 10.19e-15
C2 da db 1.0e-15
C3 vbn vss 5.0e-15
C4 vbp vss 1.0e-15
.ends half
