* a capacitor value that is not a number
.subckt core VDD VSS
C0 xdac_c1top VSS 5e-15
C1 xdac_vdac VSS five
C2 xdac_cdtop VSS 5e-15
.ends core
