* the case of mirror_rc_past.spice with the larger capacitance on the other half
.subckt half da db sa sb vss
Rw0 sa sa__t1 12.5
Rw1 sb sb__t1 12.5
Cw0 sa vss 4.0e-15
Cw1 sa__t1 vss 6.0e-15
Cw2 sb vss 4.0e-15
Cw3 sb__t1 vss 6.21e-15
Cw4 da__t3 db 1.0e-15
.ends half
