.subckt hold VDD VSS VINT VOUT TRACK TRACKB

* vint sits at 0.3 to 0.45 v, where the nfet carries the switch; the pfet (0.35 um, the lvt minimum) evens out the injection
* 2 um lvt gives about 0.5 kohm, 2 ns with ch
xholdn VINT TRACK VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdp VINT TRACKB VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size dummies on vout take back the channel charge of the switch as it opens
xdummyn VOUT TRACKB VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyp VOUT TRACK VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ch, sixteen 250 ff units, bottom plates on vss
xch1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

cwire_vout VOUT VSS 5f
.ends hold
