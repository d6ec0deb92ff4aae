* RC extraction of two halves whose sources differ by 1.9 percent over their pieces, with a capacitor inside sa that loads no other net
.subckt half da db sa sb vbn vss
X0 da__t1 vbn sa__t2 vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1
X1 db__t1 vbn sb__t2 vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6
+ w=1 l=1
Rw0 sa sa__t1 12.5
Rw1 sa__t1 sa__t2 30.0
Rw2 sb sb__t1 12.5
Rw3 sb__t1 sb__t2 30.0
Rw4 da da__t1 8.0
Rw5 db db__t1 8.0
Cw0 sa vss 4.0e-15
Cw1 sa__t1 vss 6.19e-15
Cw2 sa__t1 sa__t2 0.5e-15
Cw3 sb vss 4.0e-15
Cw4 sb__t1 vss 6.0e-15
Cw5 da__t1 db__t1 1.0e-15
Cw6 vbn vss 5.0e-15
.ends half
