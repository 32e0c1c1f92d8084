.subckt vtoi VDD VSS VINT FB SENSE IOUT PGND IB

* bias mirror
* diode for the 5 uA that bias sinks, long for output resistance in both stages
xmib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-up delay of the amplifier bias
* the 5 uA bias current needs about 1 us to charge it, so the array gate stays off while vcm, the level
* shift and the integrator come up. Without it the loop follows a floating vout and sank 23 mA during the
* supply ramp.
xcib0 IB VDD sky130_fd_pr__cap_mim_m3_1 w=42 l=42 ; 3.5 pf, bottom plate on vdd
xcib1 IB VDD sky130_fd_pr__cap_mim_m3_1 w=42 l=42 ; 3.5 pf, bottom plate on vdd
* 25 ua tail, five diode units
xmtail tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* 50 uA second stage, ten diode units
xmload gate IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* reference-side copy of the level-shift network
* fast steps of sense reach fb through the bypass of r_ls, divided by the input capacitance at fb,
* and the rest follows through r_ls with a 170 ns tail. The same network, with no current in it,
* divides the reference alike, so the output follows vout without that overshoot and tail.
xrm0 VINT rm0 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm1 rm0 rm1 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm2 rm1 rm2 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm3 rm2 rm3 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm4 rm3 rm4 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm5 rm4 rm5 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm6 rm5 rm6 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm7 rm6 rm7 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm8 rm7 rm8 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm9 rm8 rm9 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm10 rm9 rm10 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
xrm11 rm10 match sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as r_ls
c_rm_in VINT VSS 20.166f
c_rm0 rm0 VSS 40.332f
c_rm1 rm1 VSS 40.332f
c_rm2 rm2 VSS 40.332f
c_rm3 rm3 VSS 40.332f
c_rm4 rm4 VSS 40.332f
c_rm5 rm5 VSS 40.332f
c_rm6 rm6 VSS 40.332f
c_rm7 rm7 VSS 40.332f
c_rm8 rm8 VSS 40.332f
c_rm9 rm9 VSS 40.332f
c_rm10 rm10 VSS 40.332f
c_rm_match match VSS 20.166f
xcm0 match VINT sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; same two 1 pf units as the r_ls bypass
xcm1 match VINT sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; same two 1 pf units as the r_ls bypass
* bottom-plate parasitic of the copy, 2% estimate
c_cm_bottom VINT VSS 40f

* input pair
* lvt with its well at vdd, so body effect lifts the tail and keeps the pair saturated at ff_085C_1v98
* lvt pfet vth mismatch is 10.9 mV um, so 640 um2 a device leaves 0.61 mV of pair offset at one sigma
* 12.5 ua each in moderate inversion, l=2 for gain
xm1 diode FB tail VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xm2 first match tail VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* lvt mirror keeps the pair drains low
* 72 um2 at about 0.2 V overdrive, gm near half the pair's, adds 0.43 mV of offset with its pole near 17 mhz
xm3 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm4 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* second stage
* w trimmed against the l=6 mirror so first sits at the diode voltage, no systematic offset
xm6 gate first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* miller compensation
* 0.54 pf sets the crossover, 1.6 to 2.5 mhz at 0.5 ma and 8 to 15 mhz at 20 ma
* bottom plate on the low-impedance gate node
xcc zero gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* bottom-plate parasitic estimate, 2% of cc
ccbot gate VSS 11f
* 10 kohm puts a left-half-plane zero near 35 mhz against the mirror pole, about 15 degrees at full scale
* ten segments carry the poly area capacitance, 0.5 ff each
xrz1 first rz1 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz2 rz1 rz2 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz3 rz2 rz3 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz4 rz3 rz4 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz5 rz4 rz5 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz6 rz5 rz6 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz7 rz6 rz7 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz8 rz7 rz8 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz9 rz8 rz9 sky130_fd_pr__res_generic_po w=0.5 l=10.37
xrz10 rz9 zero sky130_fd_pr__res_generic_po w=0.5 l=10.37
crz1 rz1 VSS 0.5f
crz2 rz2 VSS 0.5f
crz3 rz3 VSS 0.5f
crz4 rz4 VSS 0.5f
crz5 rz5 VSS 0.5f
crz6 rz6 VSS 0.5f
crz7 rz7 VSS 0.5f
crz8 rz8 VSS 0.5f
crz9 rz9 VSS 0.5f

* output array
* 48 fingers of 5 um carry 20 mA at 0.25 V drain-source at ss_m40C_1v62
xarray IOUT gate SENSE VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* sense resistor
* 20 parallel segments of 12 um keep 0.083 mA per um, 100 ohm each gives 5 ohm
* r is the estimated end resistance, 35 licons of 145 ohm and their mcons at each end
xrs1 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs2 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs3 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs4 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs5 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs6 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs7 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs8 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs9 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs10 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs11 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs12 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs13 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs14 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs15 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs16 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs17 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs18 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs19 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8
xrs20 SENSE PGND sky130_fd_pr__res_generic_po w=12 l=22.71 r=8.8

* wire load estimates
cwtail tail VSS 10f
cwdiode diode VSS 5f
cwfirst first VSS 5f
cwgate gate VSS 20f
cwsense SENSE VSS 50f

* rsense poly area capacitance, split between its ends
cpolysense SENSE VSS 0.27p
cpolypgnd PGND VSS 0.27p
.ends
