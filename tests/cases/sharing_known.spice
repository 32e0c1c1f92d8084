* three sharing nodes with known totals: c1top 7.5 fF, vdac 7.2 fF, cdtop 7.4 fF, 2 fF from c1top to vdac
.subckt core VDD VSS
X0 xdac_vdac xdac_share_on_b xdac_vdac VSS sky130_fd_pr__nfet_01v8_lvt ad=0.36 pd=2.79 as=0.36 ps=2.79 w=2.5 l=0.15
C0 xdac_c1top VSS 5e-15
C1 xdac_c1top xdac_vdac 2f
C2 xdac_vdac VSS 5.2e-15
C3 xdac_cdtop VSS 6.9e-15
C4 xdac_cdtop xdac_c1top 0.5fF
C5 xdac_cdtop xdac_c1top 0
C6 xdac_vdac xdac_vdac 1e-15
C7 VDD VSS 1p
.ends core
