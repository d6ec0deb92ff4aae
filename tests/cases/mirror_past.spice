* two halves whose sources differ by 2.1 percent
.subckt half da db sa sb vss
C0 sa vss 10.0e-15
C1 sb vss 10.21e-15
C2 da db 1.0e-15
.ends half
