.subckt vtoi VDD VSS VINT FB SENSE IOUT PGND IB

* bias mirror
* diode for the 5 uA that bias sinks, long for output resistance in both stages
xmib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA tail, four diode units
xmtail tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 50 uA second stage, ten diode units
xmload gate IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* input pair
* lvt with its well at vdd, so body effect lifts the tail and keeps the pair saturated at ff_085C_1v98
* 10 uA each, wide for weak-inversion gm and l=1 for gain
xm1 diode FB tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm2 first VINT tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* lvt mirror keeps the pair drains low, l=2 for first-stage gain
xm3 diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm4 first diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* second stage
* w trimmed against the l=2 mirror so first sits at the diode voltage, no systematic offset
xm6 gate first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* miller capacitor
* 0.2 pF sets the crossover, bottom plate on the low-impedance gate node
xcc first gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* bottom-plate parasitic estimate, 2% of cc
ccbot gate VSS 4f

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
cwtail tail VSS 3f
cwdiode diode VSS 2f
cwfirst first VSS 3f
cwgate gate VSS 20f
cwsense SENSE VSS 50f

* rsense poly area capacitance, split between its ends
cpolysense SENSE VSS 0.27p
cpolypgnd PGND VSS 0.27p
.ends
