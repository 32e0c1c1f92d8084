* the Cd top node is missing
.subckt core VDD VSS
C0 xdac_c1top VSS 5e-15
C1 xdac_vdac VSS 5e-15
.ends core
