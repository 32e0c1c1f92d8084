.subckt dac_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cwire y vss 1f
.ends dac_inv

.subckt dac_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cwire y vss 1f
.ends dac_nand2

.subckt dac_nand3 a b c y vdd vss wn=1.26 wp=0.84
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cwire y vss 1f
.ends dac_nand3

.subckt dac_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cwire y vss 1f
.ends dac_nor2

* static latch, transparent while en is high
.subckt dac_latch d en enb q qb vdd vss
xpassn d en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp d enb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1 s qb vdd vss dac_inv
xinv2 qb q vdd vss dac_inv
* weak feedback keeps the held state
xholdn q enb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdp q en s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_latch

* active-low request to a complementary switch drive
.subckt dac_drive request on onb vdd vss wn=1 wp=2
xfirst request on vdd vss dac_inv wn={wn/2} wp={wp/2}
xsecond on onb vdd vss dac_inv wn={wn} wp={wp}
.ends dac_drive

* lvt pair passes 0 to 1.0 v at ss_m40C_1v62, 10/30 gives 0.82 ms minimum
.subckt dac_tg a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends dac_tg

* half-size share dummy, drain and source on the node
.subckt dac_tghalf a on onb vdd vss
xn a on a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp a onb a vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends dac_tghalf

.subckt dac VDD VSS CLK BIT SHARE XFER RST VREF VINTFB SUM XF RS

* clock input
xckin CLK clkb VDD VSS dac_inv
xckbuf clkb clk VDD VSS dac_inv

* non-overlapping phases
xnor1 clkb phi2late phi1raw VDD VSS dac_nor2
xnor2 clk phi1late phi2raw VDD VSS dac_nor2
xphi1b phi1raw phi1b VDD VSS dac_inv wn=0.84 wp=1.68
xphi1 phi1b phi1 VDD VSS dac_inv wn=1.68 wp=3.36
xphi2b phi2raw phi2b VDD VSS dac_inv wn=0.84 wp=1.68
xphi2 phi2b phi2 VDD VSS dac_inv wn=1.68 wp=3.36
* long-channel pair sets the gap, about 1 ns at typical and 0.5 ns at ff
xgap1a phi1 gap1 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.6
xgap1b gap1 phi1late VDD VSS dac_inv wn=0.42 wp=0.42 l=0.6
xgap2a phi2 gap2 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.6
xgap2b gap2 phi2late VDD VSS dac_inv wn=0.42 wp=0.42 l=0.6
cwire_phi1 phi1 VSS 5f
cwire_phi2 phi2 VSS 5f

* discharge window
* four long-channel stages give about 2 ns of phi1d at typical
xdis1 phi1 dis1 VDD VSS dac_inv wn=0.42 wp=0.42 l=1
xdis2 dis1 dis2 VDD VSS dac_inv wn=0.42 wp=0.42 l=1
xdis3 dis2 dis3 VDD VSS dac_inv wn=0.42 wp=0.42 l=1
xdis4 dis3 discharged VDD VSS dac_inv wn=0.42 wp=0.84
xchg1 discharged chg1 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.6
xchg2 chg1 charge VDD VSS dac_inv wn=0.42 wp=0.84

* enable latches
xlatbit BIT phi2 phi2b bit_q bit_qb VDD VSS dac_latch
xlatshare SHARE phi1 phi1b share_q share_qb VDD VSS dac_latch
xlatxfer XFER phi1 phi1b xfer_q xfer_qb VDD VSS dac_latch
xlatrst RST phi1 phi1b rst_q rst_qb VDD VSS dac_latch

* c1 and cd ground and reference gates
* the capacitor that is not charged stays grounded through the whole of phi1
xc1hold bit_q discharged c1release VDD VSS dac_nand2
xc1gnd phi1 c1release c1gnd_n VDD VSS dac_nand2
xc1gndbuf c1gnd_n c1gnd VDD VSS dac_inv wn=1 wp=2
xc1ref phi1 bit_q charge c1ref_n VDD VSS dac_nand3
xc1refdrv c1ref_n c1ref c1ref_b VDD VSS dac_drive wn=2 wp=4
xcdhold bit_qb discharged cdrelease VDD VSS dac_nand2
xcdgnd phi1 cdrelease cdgnd_n VDD VSS dac_nand2
xcdgndbuf cdgnd_n cdgnd VDD VSS dac_inv wn=1 wp=2
xcdref phi1 bit_qb charge cdref_n VDD VSS dac_nand3
xcdrefdrv cdref_n cdref cdref_b VDD VSS dac_drive wn=2 wp=4

* phi2 gates
xsh phi2 share_q share_n VDD VSS dac_nand2
xshdrv share_n sh sh_b VDD VSS dac_drive wn=2 wp=4
xxf phi2 xfer_q xfer_n VDD VSS dac_nand2
xxfdrv xfer_n XF VDD VSS dac_inv wn=1 wp=2
xrs phi2 rst_q rst_n VDD VSS dac_nand2
xrsdrv rst_n RS rs_b VDD VSS dac_drive wn=1 wp=2
* c2 bottom plate leaves ground only between the phi1 pulses of a transfer clock
xc2gnd phi1b xfer_q c2gnd VDD VSS dac_nand2 wn=1.68 wp=1.68

* c1, c2 and cd, four 250 ff units each
* c1 and cd bottom plates sit on vss, so their plate parasitic is shorted
xc1u1 c1top VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1u2 c1top VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1u3 c1top VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1u4 c1top VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u1 vdac c2bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u2 vdac c2bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u3 vdac c2bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u4 vdac c2bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu1 cdtop VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu2 cdtop VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu3 cdtop VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu4 cdtop VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* c2 bottom-plate parasitic estimate, 2% of 1 pf
cc2bot c2bot VSS 20f

* c1 node
* 6 um nfet discharges 1 pf with 0.15 ns at ss_m40C_1v62
xc1gndsw c1top c1gnd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1refsw VREF c1top c1ref c1ref_b VDD VSS dac_tg
xshare c1top vdac sh sh_b VDD VSS dac_tg
xc1dummy c1top sh_b sh VDD VSS dac_tghalf
xc1xferoff c1top VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* c2 node
xc2gndsw vdac RS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc2refoff VREF vdac VSS VDD VDD VSS dac_tg
xc2dummy vdac sh_b sh VDD VSS dac_tghalf
* transfer ends near vint, where the nfet alone is on; a small one keeps its injection into vint low
xc2xfer vdac XF VINTFB VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cd node
xcdgndsw cdtop cdgnd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcdrefsw VREF cdtop cdref cdref_b VDD VSS dac_tg
xcdshareoff cdtop VSS VSS VDD VDD VSS dac_tg
xcddummy cdtop VSS VDD VDD VSS dac_tghalf
xcdxferoff cdtop VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* equal wiring on the three sharing nodes
cwire_c1 c1top VSS 5f
cwire_c2 vdac VSS 5f
cwire_cd cdtop VSS 5f

* c2 bottom plate
xc2botgnd c2bot c2gnd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* small lvt device keeps its injection into sum low
xc2botsum c2bot XF SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_c2bot c2bot VSS 3f

.ends dac
