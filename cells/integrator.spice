.subckt integrator VDD VSS VCM VINT VINTFB SUM IB TRANSFER RESET

* bias from the 5 ua sunk at ib
xpbias IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide unit keeps vsg and vdsat low at 1.62 v

* 30 ua tail, six units
xptail1 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xptail2 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xptail3 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xptail4 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xptail5 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xptail6 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode

* input pair
xpin1 diode SUM tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40 um2, 2.4 mv offset at one sigma, short enough to keep sum light
xpin2 first VCM tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40 um2, 2.4 mv offset at one sigma, short enough to keep sum light

* mirror load, three units a side
xnload1 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 40 um2 a side, in weak inversion for a mirror pole near 140 mhz
xnload2 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 40 um2 a side, in weak inversion for a mirror pole near 140 mhz
xnload3 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 40 um2 a side, in weak inversion for a mirror pole near 140 mhz
xnload4 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 40 um2 a side, in weak inversion for a mirror pole near 140 mhz
xnload5 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 40 um2 a side, in weak inversion for a mirror pole near 140 mhz
xnload6 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; 40 um2 a side, in weak inversion for a mirror pole near 140 mhz

* second stage, 35 ua
xnout1 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xnout2 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xnout3 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xnout4 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xnout5 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xnout6 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xnout7 VINT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.4 l=1 ad=3.886 as=3.886 pd=27.38 ps=27.38 ; load unit at its current, so no systematic offset
xpout1 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xpout2 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xpout3 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xpout4 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xpout5 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xpout6 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode
xpout7 VINT IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the bias diode

* miller compensation
xcc zero VINT sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.65 pf, 43 to 68 mhz crossover over the corners with the drawn wiring
* 3.9 kohm puts the zero ahead of the output pole. A larger one lowers the pole that it makes with the
* second-stage gate and flattens the loop gain near the crossover at ss_m40C_1v62.
* ten segments, drawn as a folded chain
xrz1 first rz1 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz2 rz1 rz2 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz3 rz2 rz3 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz4 rz3 rz4 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz5 rz4 rz5 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz6 rz5 rz6 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz7 rz6 rz7 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz8 rz7 rz8 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz9 rz8 rz9 sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment
xrz10 rz9 zero sky130_fd_pr__res_generic_po w=0.5 l=4 ; 390 ohm segment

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
* 16 um lvt passes cl's charge to sum within the transfer at ss and 85 c, where 4 um left vint bowed by
* 1.2 % of its span at code 512, because cl and c2 then trade their charge through the amplifier
xclsum cltop TRANSFER SUM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reset shorts the plates through vintfb near vint, where the gate has least drive at 1.62 v and 85 c;
* 16 um clears cl to 0.2 mv there within the 9 ns phase, 4 um left a tenth of its voltage
xclshort cltop RESET VINTFB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dummy on sum for the two transfer switches there (20 um of lvt gate), driven from the transfer gate's
* complement, so it takes back from sum the channel charge and gate feedthrough that they leave as they
* open; both follow the gate swing, vdd, which the 1.8 v offset trim cannot take out. The switches also
* draw their charge from the whole transfer network as they close, of which cf keeps a fifth, so the
* charge on sum cancels near 3/8 of their width rather than half: 7 um held vint between updates within
* 0.02 mv from 1.62 to 1.98 v at ff and -40 c in runs of the extracted core alone, where none moved it by 1.9 mv
xsumdummy SUM transferb SUM VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* the dummy's own inverter beside it, so it closes only once the transfer gate has fallen
xtransferbn transferb TRANSFER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the transfer buffer, with 7 um of gate to drive against its 26 um
xtransferbp transferb TRANSFER VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the transfer buffer, with 7 um of gate to drive against its 26 um

.ends integrator
