.subckt hold VDD VSS VINT VOUT SHARE_Q PHI2 PHI2B

* tracks from phi2 of clock 1 to phi1 of clock 11
* the share enable spans clocks 1 to 10; a phi2 copy of it keeps the switch open through phi1 of
* clock 1, because the reset of clock 12 still kicks vint for about 8 ns after it ends
xlate SHARE_Q PHI2 PHI2B share_late share_late_b VDD VSS dac_latch
xtrack SHARE_Q share_late track_n VDD VSS dac_nand2
xtrackdrive track_n TRACK TRACKB VDD VSS dac_drive wn=1 wp=2

* series resistor, 5 kohm
* it isolates the integrator ota from ch above 8 mhz, which keeps its tracking loop stable, and turns
* the update step at vout into a 20 ns exponential that the v-to-i loop follows without slewing
xriso VINT held sky130_fd_pr__res_generic_po w=0.5 l=52

* vint sits at 0.3 to 0.45 v, where the nfet carries the switch; the pfet (0.35 um, the lvt minimum) evens out the injection
* 2 um lvt, about 0.5 kohm, small against the series resistor
xholdn held TRACK VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdp held TRACKB VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

.ends hold
