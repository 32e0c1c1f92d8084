.subckt integrator VDD VSS VCM VINT VINTFB SUM IB TRANSFER RESET

* bias from the 5 ua sunk at ib
* wide units keep the pfet_01v8 threshold and saturation voltage low at 1.62 v
xpbias IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 ua tail, four units
xptail1 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail2 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail3 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail4 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* lvt in moderate inversion at 10 ua, long for gain, small enough to keep sum light
xpin1 diode SUM tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpin2 first VCM tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* lvt keeps the pair drains low at the slow cold corner
xnload1 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload2 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload3 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload4 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 45 ua
* nine units at the load's current density for no systematic offset
xnout1 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout2 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout3 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout4 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout5 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout6 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout7 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout8 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout9 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpout1 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout2 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout3 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout4 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout5 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout6 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout7 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout8 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout9 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* 0.37 pf with 0.15 ms of input gm crosses near 70 mhz at typical
xcc zero VINT sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
* 5.8 kohm puts the zero in the left half plane, ahead of the output pole
* ten segments, drawn as a folded chain
xrz1 first rz1 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz2 rz1 rz2 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz3 rz2 rz3 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz4 rz3 rz4 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz5 rz4 rz5 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz6 rz5 rz6 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz7 rz6 rz7 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz8 rz7 rz8 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz9 rz8 rz9 sky130_fd_pr__res_generic_po w=0.5 l=6
xrz10 rz9 zero sky130_fd_pr__res_generic_po w=0.5 l=6

* cf, eight 250 ff units, top plates on sum
xcf1 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf2 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf3 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf4 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf5 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf6 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf7 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf8 SUM VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* cl, twenty-eight 250 ff units, top plates toward sum
* the bottom plates stay on vintfb, so only the sum side is switched and vint sees no cl switch injection
xcl1 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl2 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl3 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl4 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl5 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl6 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl7 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl8 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl9 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl10 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl11 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl12 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl13 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl14 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl15 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl16 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl17 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl18 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl19 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl20 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl21 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl22 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl23 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl24 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl25 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl26 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl27 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl28 cltop VINTFB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* cl switches
* 4 um lvt settles cl against cf in 0.7 ns and injects little into sum
xclsum cltop TRANSFER SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset shorts the plates through vintfb, 4 um clears cl within the 9 ns phase
xclshort cltop RESET VINTFB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends integrator
