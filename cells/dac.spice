* minimum logic unless sized otherwise
.subckt dac_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_inv

.subckt dac_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_nand2

.subckt dac_nand3 a b c y vdd vss wn=1.26 wp=0.84
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_nand3

.subckt dac_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_nor2

* static latch, transparent while en is high
.subckt dac_latch d en enb q qb vdd vss
xpassn d en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp d enb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1 s qb vdd vss dac_inv
xinv2 qb q vdd vss dac_inv
xholdn q enb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdp q en s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_latch

* active-low request to a complementary switch drive
.subckt dac_drive request on onb vdd vss wn=1 wp=2
xfirst request on vdd vss dac_inv wn={wn/2} wp={wp/2}
xsecond on onb vdd vss dac_inv wn={wn} wp={wp}
.ends dac_drive

* switch for 0 to 1.0 v at ss_m40C_1v62, 10/30 keeps 0.99 ms over the range
* the pfet well sits on vref, which takes the body effect off the pfet where the nfet fades
* the nfet is not lvt, because an lvt device leaks nanoamps at 85 c once the node nears 0 v
.subckt dac_tg a b on onb well vss wn=10 wp=30
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a onb b well sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_tg

.subckt dac VDD VSS CLK BIT SHARE XFER RST VREF VINTFB SUM TRANSFER RESET SHARE_Q PHI2 PHI2B

* clock input
xclockin CLK clock_b VDD VSS dac_inv
xclockbuf clock_b clock VDD VSS dac_inv

* non-overlapping phases
xnor1 clock_b phi2late phi1raw VDD VSS dac_nor2
xnor2 clock phi1late phi2raw VDD VSS dac_nor2
* phase buffers drive the latches and the gate logic
xphi1b phi1raw phi1b VDD VSS dac_inv wn=0.84 wp=1.68
xphi1 phi1b phi1 VDD VSS dac_inv wn=1.68 wp=3.36
xphi2b phi2raw phi2b VDD VSS dac_inv wn=0.84 wp=1.68
xphi2 phi2b phi2 VDD VSS dac_inv wn=1.68 wp=3.36
* delays below are set on the extracted core; the schematic has no wiring and gives about half of them
* long-channel pair sets the gap, 0.77 ns at typical and 0.56 ns at ff_085C_1v98
xgap1a phi1 gap1 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.4
xgap1b gap1 phi1late VDD VSS dac_inv wn=0.42 wp=0.42 l=0.4
xgap2a phi2 gap2 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.4
xgap2b gap2 phi2late VDD VSS dac_inv wn=0.42 wp=0.42 l=0.4

* discharge window
* long-channel stages give 1.9 ns of phi1d at typical, 1.4 ns (10.5 tau) at ff_085C_1v98, and leave
* phi1c 6.1 ns at ss_m40C_1v62 to charge c1 within 0.1%
xdischarge1 phi1 discharge1 VDD VSS dac_inv wn=0.42 wp=0.42 l=1
xdischarge2 discharge1 discharge2 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.85
xdischarge3 discharge2 discharge3 VDD VSS dac_inv wn=0.42 wp=0.42 l=1
xdischarge4 discharge3 discharged VDD VSS dac_inv
* 0.2 ns between the ground release and the reference gate
xcharge1 discharged charge1 VDD VSS dac_inv wn=0.42 wp=0.42 l=0.5
xcharge2 charge1 charge VDD VSS dac_inv

* enable latches
xlatchbit BIT phi2 phi2b bit_q bit_qb VDD VSS dac_latch
xlatchshare SHARE phi1 phi1b share_q share_qb VDD VSS dac_latch
xlatchxfer XFER phi1 phi1b xfer_q xfer_qb VDD VSS dac_latch
xlatchrst RST phi1 phi1b rst_q rst_qb VDD VSS dac_latch

* c1 and cd ground and reference gates
* the capacitor that is not charged stays grounded through the whole of phi1
xc1hold bit_q discharged c1_release VDD VSS dac_nand2
xc1ground phi1 c1_release c1_ground_n VDD VSS dac_nand2
* drives one 6 um ground switch
xc1groundbuf c1_ground_n c1_ground VDD VSS dac_inv wn=1 wp=2
xc1charge phi1 bit_q charge c1_charge_n VDD VSS dac_nand3
* about 75 ff of reference gate, edges near 0.2 ns
xc1chargedrive c1_charge_n c1_charge c1_charge_b VDD VSS dac_drive wn=2 wp=4
xcdhold bit_qb discharged cd_release VDD VSS dac_nand2
xcdground phi1 cd_release cd_ground_n VDD VSS dac_nand2
xcdgroundbuf cd_ground_n cd_ground VDD VSS dac_inv wn=1 wp=2
xcdcharge phi1 bit_qb charge cd_charge_n VDD VSS dac_nand3
xcdchargedrive cd_charge_n cd_charge cd_charge_b VDD VSS dac_drive wn=2 wp=4

* phi2 gates
xshare phi2 share_q share_n VDD VSS dac_nand2
* share switch gates, about 15 ff and 90 ff
xsharedrive share_n share_on share_on_b VDD VSS dac_drive wn=2 wp=4
xtransfer phi2 xfer_q transfer_n VDD VSS dac_nand2
* three nfet gates, 23 um in all, and the 3 um inverter of the sum dummy; edges near 0.6 ns at ss_085C_1v62
xtransferbuf transfer_n TRANSFER VDD VSS dac_inv wn=1 wp=2
xreset phi2 rst_q reset_n VDD VSS dac_nand2
xresetbuf reset_n RESET VDD VSS dac_inv wn=1 wp=2
* c2 bottom plate leaves ground only between the phi1 pulses of a transfer clock
* drives one 8 um nfet
xc2bottom phi1b xfer_q c2_bottom_ground VDD VSS dac_nand2 wn=1.68 wp=1.68

* c1, c2 and cd, four 250 ff units each
xc1u1 c1top c1bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1u2 c1top c1bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1u3 c1top c1bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1u4 c1top c1bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u1 vdac c2bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u2 vdac c2bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u3 vdac c2bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2u4 vdac c2bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu1 cdtop cdbottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu2 cdtop cdbottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu3 cdtop cdbottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdu4 cdtop cdbottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* sharing nodes
* no dummies on the share switch: it draws its channel charge from both nodes as it closes and returns
* half to each as it opens, so equal nodes keep nothing on c2 that depends on the shared voltage.
* vdac bends with the node capacitance instead, as n+ junctions lose capacitance with voltage and the
* p+ junctions on vref gain it; these nfet widths hold each node within about 0.7 ff from 0 v to vref/2,
* where the bit weights form

* c1 node
* 6 um nfet discharges 1.16 pf with 0.15 ns at ss_m40C_1v62
xc1groundsw c1top c1_ground VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the pfet alone finishes the charge to vref: 24 um brings c1 within 0.03% in phi1c at ss_m40C_1v62
* and leaves less channel charge on c1 as it opens; the 5 um nfet only speeds the start
xc1chargesw VREF c1top c1_charge c1_charge_b VREF VSS dac_tg wn=5 wp=24
xsharesw c1top vdac share_on share_on_b VREF VSS dac_tg
xc1transferoff c1top VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* c2 node
xc2groundsw vdac RESET VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc2chargeoff VREF vdac VSS VDD VREF VSS dac_tg wn=5 wp=24
* the transfer ends near vint, where an nfet alone conducts; 3 um settles c2 in 0.7 ns at ss_m40C_1v62
xc2transfersw vdac TRANSFER VINTFB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cd node
xcdgroundsw cdtop cd_ground VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcdchargesw VREF cdtop cd_charge cd_charge_b VREF VSS dac_tg wn=5 wp=24
xcdshareoff cdtop VSS VSS VDD VREF VSS dac_tg
xcdtransferoff cdtop VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bottom plates
* 8 um nfet adds 0.07 ns to the share time constant
xc2bottomsw c2bottom c2_bottom_ground VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 um lvt passes 0.3 v with 300 ohm and injects little into sum
xc2bottomsum c2bottom TRANSFER SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* c1 and cd reach ground through the same switch as c2, so the share splits its injected charge evenly
xc1bottomsw c1bottom VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1bottomoff c1bottom VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdbottomsw cdbottom VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcdbottomoff cdbottom VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dac
