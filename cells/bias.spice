.subckt bias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 VREFRAW VCM FB SENSE IBREF IBINT IBVTOI IFEED

* reference diode, wide-swing cascode
xmn_ref nref_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; vov near 0.2 v, 1% unit mismatch
xmn_refc IREF ncas nref_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vov cascode

* nmos cascode bias
xmn_ncas ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; w/l 0.2 puts ncas 0.3 v above the reference gate

* start-up
* ncas comes from a mirror of the reference itself, so with no current anywhere the reference cascode
* stays off and IREF has nowhere to go. This diode lets IREF lift ncas until the reference conducts,
* then sits reverse biased, with ncas about 0.3 v above IREF.
xmn_start IREF IREF ncas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, carries only the start-up current

* 5 ua sinks
xmn_ibref nibref_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same unit as the reference
xmn_ibrefc IBREF ncas nibref_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vov cascode
xmn_ibint nibint_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same unit as the reference
xmn_ibintc IBINT ncas nibint_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vov cascode
xmn_ibvtoi nibvtoi_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same unit as the reference
xmn_ibvtoic IBVTOI ncas nibvtoi_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vov cascode
xmn_pdiode npdiode_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same unit as the reference
xmn_pdiodec pbias ncas npdiode_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vov cascode
xmn_pcas pcas IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same unit, no cascode because pcas sits near 0.4 v at ss

* pmos cascode bias
xmp_pcas pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; w/l 0.5 leaves about 0.45 v across the mirror units

* pmos diode and 5 ua sources
xmp_diode pdiode_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/20 unit, vov near 0.34 v leaves headroom at 1.62 v
xmp_diodec pbias pcas pdiode_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_ref pref_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; same unit as the diode
xmp_refc VREFRAW pcas pref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_cm pcm_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/20 unit, 0.23% against the fb unit
xmp_cmc tap31 pcas pcm_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_fb pfb_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/20 unit, 0.23% against the cm unit
xmp_fbc FB pcas pfb_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_ncas pncas_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_ncasc ncas pcas pncas_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode

* reference feed, eight units of 5 ua
xmp_feed0 pfeed0_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed0c IFEED pcas pfeed0_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed1 pfeed1_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed1c IFEED pcas pfeed1_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed2 pfeed2_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed2c IFEED pcas pfeed2_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed3 pfeed3_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed3c IFEED pcas pfeed3_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed4 pfeed4_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed4c IFEED pcas pfeed4_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed5 pfeed5_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed5c IFEED pcas pfeed5_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed6 pfeed6_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed6c IFEED pcas pfeed6_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_feed7 pfeed7_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_feed7c IFEED pcas pfeed7_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode

* trim inverters
xmp_inv0 trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_inv0 trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_inv1 trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_inv1 trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_inv2 trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_inv2 trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_inv3 trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_inv3 trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static

* reference resistor, trim segments at the ground end
xr_ref0 VREFRAW rf0 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref1 rf0 rf1 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref2 rf1 rf2 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref3 rf2 rf3 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref4 rf3 rf4 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref5 rf4 rf5 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref6 rf5 rf6 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref7 rf6 rf7 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref8 rf7 rf8 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref9 rf8 rf9 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_ref10 rf9 rt3 sky130_fd_pr__res_generic_po w=2 l=516.249 ; 140.8 kohm in 11 pieces, w 2 um as every resistor here
xr_trim3 rt3 rt2 sky130_fd_pr__res_generic_po w=2 l=825.9983 ; 2.56 kohm x 8
xmn_sw3 rt3 trimb3 rt2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3% of the 2.56 kohm step
xr_trim2 rt2 rt1 sky130_fd_pr__res_generic_po w=2 l=412.9992 ; 2.56 kohm x 4
xmn_sw2 rt2 trimb2 rt1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3% of the 2.56 kohm step
xr_trim1 rt1 rt0 sky130_fd_pr__res_generic_po w=2 l=206.4996 ; 2.56 kohm x 2
xmn_sw1 rt1 trimb1 rt0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3% of the 2.56 kohm step
xr_trim0 rt0 VSS sky130_fd_pr__res_generic_po w=2 l=103.2498 ; 2.56 kohm x 1
xmn_sw0 rt0 trimb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3% of the 2.56 kohm step

* common-mode resistor, 32 vcm taps 100 ohm apart at its top
* tap 16 sits 103 ohm below the full 60 kohm, which gives the 0.65 ma pedestal at typical
xr_cm0 tap0 rc0 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm1 rc0 rc1 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm2 rc1 rc2 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm3 rc2 rc3 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm4 rc3 rc4 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm5 rc4 rc5 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm6 rc5 rc6 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm7 rc6 rc7 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm8 rc7 rc8 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm9 rc8 rc9 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm10 rc9 rc10 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm11 rc10 VSS sky130_fd_pr__res_generic_po w=2 l=132.9745 ; 3.297 kohm, the rest of the string below tap 0
xr_tap1 tap1 tap0 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap2 tap2 tap1 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap3 tap3 tap2 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap4 tap4 tap3 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap5 tap5 tap4 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap6 tap6 tap5 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap7 tap7 tap6 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap8 tap8 tap7 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap9 tap9 tap8 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap10 tap10 tap9 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap11 tap11 tap10 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap12 tap12 tap11 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap13 tap13 tap12 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap14 tap14 tap13 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap15 tap15 tap14 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap16 tap16 tap15 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap17 tap17 tap16 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap18 tap18 tap17 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap19 tap19 tap18 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap20 tap20 tap19 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap21 tap21 tap20 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap22 tap22 tap21 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap23 tap23 tap22 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap24 tap24 tap23 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap25 tap25 tap24 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap26 tap26 tap25 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap27 tap27 tap26 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap28 tap28 tap27 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap29 tap29 tap28 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap30 tap30 tap29 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua
xr_tap31 tap31 tap30 sky130_fd_pr__res_generic_po w=2 l=4.0332 ; 100 ohm, 0.5 mv at 5 ua

* offset inverters, both polarities for the nfet tree
xmp_offinv0 offsetb0 OFFSET0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv0 offsetb0 OFFSET0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offbuf0 offsetq0 offsetb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offbuf0 offsetq0 offsetb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv1 offsetb1 OFFSET1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv1 offsetb1 OFFSET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offbuf1 offsetq1 offsetb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offbuf1 offsetq1 offsetb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv2 offsetb2 OFFSET2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv2 offsetb2 OFFSET2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offbuf2 offsetq2 offsetb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offbuf2 offsetq2 offsetb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv3 offsetb3 OFFSET3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv3 offsetb3 OFFSET3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offbuf3 offsetq3 offsetb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offbuf3 offsetq3 offsetb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv4 offsetb4 OFFSET4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv4 offsetb4 OFFSET4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offbuf4 offsetq4 offsetb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offbuf4 offsetq4 offsetb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static

* tap multiplexer, a binary tree of nfets from offset0 at the taps to offset4 at vcm
* it carries no dc current, so its on-resistance only sets how fast vcm follows a new code
xmn_sel0_0 tap0 offsetb0 sel0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_1 tap1 offsetq0 sel0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_2 tap2 offsetb0 sel0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_3 tap3 offsetq0 sel0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_4 tap4 offsetb0 sel0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_5 tap5 offsetq0 sel0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_6 tap6 offsetb0 sel0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_7 tap7 offsetq0 sel0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_8 tap8 offsetb0 sel0_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_9 tap9 offsetq0 sel0_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_10 tap10 offsetb0 sel0_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_11 tap11 offsetq0 sel0_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_12 tap12 offsetb0 sel0_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_13 tap13 offsetq0 sel0_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_14 tap14 offsetb0 sel0_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_15 tap15 offsetq0 sel0_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_16 tap16 offsetb0 sel0_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_17 tap17 offsetq0 sel0_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_18 tap18 offsetb0 sel0_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_19 tap19 offsetq0 sel0_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_20 tap20 offsetb0 sel0_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_21 tap21 offsetq0 sel0_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_22 tap22 offsetb0 sel0_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_23 tap23 offsetq0 sel0_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_24 tap24 offsetb0 sel0_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_25 tap25 offsetq0 sel0_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_26 tap26 offsetb0 sel0_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_27 tap27 offsetq0 sel0_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_28 tap28 offsetb0 sel0_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_29 tap29 offsetq0 sel0_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_30 tap30 offsetb0 sel0_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel0_31 tap31 offsetq0 sel0_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_0 sel0_0 offsetb1 sel1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_1 sel0_1 offsetq1 sel1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_2 sel0_2 offsetb1 sel1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_3 sel0_3 offsetq1 sel1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_4 sel0_4 offsetb1 sel1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_5 sel0_5 offsetq1 sel1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_6 sel0_6 offsetb1 sel1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_7 sel0_7 offsetq1 sel1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_8 sel0_8 offsetb1 sel1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_9 sel0_9 offsetq1 sel1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_10 sel0_10 offsetb1 sel1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_11 sel0_11 offsetq1 sel1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_12 sel0_12 offsetb1 sel1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_13 sel0_13 offsetq1 sel1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_14 sel0_14 offsetb1 sel1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel1_15 sel0_15 offsetq1 sel1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_0 sel1_0 offsetb2 sel2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_1 sel1_1 offsetq2 sel2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_2 sel1_2 offsetb2 sel2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_3 sel1_3 offsetq2 sel2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_4 sel1_4 offsetb2 sel2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_5 sel1_5 offsetq2 sel2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_6 sel1_6 offsetb2 sel2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel2_7 sel1_7 offsetq2 sel2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel3_0 sel2_0 offsetb3 sel3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel3_1 sel2_1 offsetq3 sel3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel3_2 sel2_2 offsetb3 sel3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel3_3 sel2_3 offsetq3 sel3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel4_0 sel3_0 offsetb4 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62
xmn_sel4_1 sel3_1 offsetq4 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um, a few kohm with 1.3 v of gate drive at ss_m40C_1v62

* level-shift resistor with its area capacitance
xr_ls0 FB rl0 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls1 rl0 rl1 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls2 rl1 rl2 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls3 rl2 rl3 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls4 rl3 rl4 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls5 rl4 rl5 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls6 rl5 rl6 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls7 rl6 rl7 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls8 rl7 rl8 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls9 rl8 rl9 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls10 rl9 rl10 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
xr_ls11 rl10 SENSE sky130_fd_pr__res_generic_po w=2 l=201.6598 ; w 2 um, 4840 um2 in all for 0.17% mismatch
* poly area capacitance, 0.1 ff/um2 of each piece split to its ends
c_ls_fb FB VSS 20.166f
c_ls0 rl0 VSS 40.332f
c_ls1 rl1 VSS 40.332f
c_ls2 rl2 VSS 40.332f
c_ls3 rl3 VSS 40.332f
c_ls4 rl4 VSS 40.332f
c_ls5 rl5 VSS 40.332f
c_ls6 rl6 VSS 40.332f
c_ls7 rl7 VSS 40.332f
c_ls8 rl8 VSS 40.332f
c_ls9 rl9 VSS 40.332f
c_ls10 rl10 VSS 40.332f
c_ls_sense SENSE VSS 20.166f
xc_byp0 FB SENSE sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; two 1 pf units, bypass of the level shift
xc_byp1 FB SENSE sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; two 1 pf units, bypass of the level shift
* bottom-plate parasitic of the bypass, 2% estimate
c_byp_bottom SENSE VSS 40f

* decoupling, bottom plates on vss so their parasitic is shorted
xc_vref0 VREFRAW VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 4 x 1.25 pf against resistor and mirror noise
xc_vref1 VREFRAW VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 4 x 1.25 pf against resistor and mirror noise
xc_vref2 VREFRAW VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 4 x 1.25 pf against resistor and mirror noise
xc_vref3 VREFRAW VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 4 x 1.25 pf against resistor and mirror noise
xc_vcm0 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output
xc_vcm7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 8 x 1.25 pf, vcm ripple goes straight to the output

* wire loads
c_w_ncas ncas VSS 5f
c_w_pcas pcas VSS 5f
c_w_pbias pbias VSS 5f
c_w_nref_mid nref_mid VSS 5f
c_w_pref_mid pref_mid VSS 5f
c_w_pcm_mid pcm_mid VSS 5f
c_w_pfb_mid pfb_mid VSS 5f
c_w_rt3 rt3 VSS 5f
c_w_rt2 rt2 VSS 5f
c_w_rt1 rt1 VSS 5f
c_w_rt0 rt0 VSS 5f
c_w_pcm_top tap31 VSS 5f
* each tap: its wire to the multiplexer and a short piece of poly
c_w_tap0 tap0 VSS 2f
c_w_tap1 tap1 VSS 2f
c_w_tap2 tap2 VSS 2f
c_w_tap3 tap3 VSS 2f
c_w_tap4 tap4 VSS 2f
c_w_tap5 tap5 VSS 2f
c_w_tap6 tap6 VSS 2f
c_w_tap7 tap7 VSS 2f
c_w_tap8 tap8 VSS 2f
c_w_tap9 tap9 VSS 2f
c_w_tap10 tap10 VSS 2f
c_w_tap11 tap11 VSS 2f
c_w_tap12 tap12 VSS 2f
c_w_tap13 tap13 VSS 2f
c_w_tap14 tap14 VSS 2f
c_w_tap15 tap15 VSS 2f
c_w_tap16 tap16 VSS 2f
c_w_tap17 tap17 VSS 2f
c_w_tap18 tap18 VSS 2f
c_w_tap19 tap19 VSS 2f
c_w_tap20 tap20 VSS 2f
c_w_tap21 tap21 VSS 2f
c_w_tap22 tap22 VSS 2f
c_w_tap23 tap23 VSS 2f
c_w_tap24 tap24 VSS 2f
c_w_tap25 tap25 VSS 2f
c_w_tap26 tap26 VSS 2f
c_w_tap27 tap27 VSS 2f
c_w_tap28 tap28 VSS 2f
c_w_tap29 tap29 VSS 2f
c_w_tap30 tap30 VSS 2f
* each node of the tree: two drains and the wire to the next level
c_w_sel0_0 sel0_0 VSS 3f
c_w_sel0_1 sel0_1 VSS 3f
c_w_sel0_2 sel0_2 VSS 3f
c_w_sel0_3 sel0_3 VSS 3f
c_w_sel0_4 sel0_4 VSS 3f
c_w_sel0_5 sel0_5 VSS 3f
c_w_sel0_6 sel0_6 VSS 3f
c_w_sel0_7 sel0_7 VSS 3f
c_w_sel0_8 sel0_8 VSS 3f
c_w_sel0_9 sel0_9 VSS 3f
c_w_sel0_10 sel0_10 VSS 3f
c_w_sel0_11 sel0_11 VSS 3f
c_w_sel0_12 sel0_12 VSS 3f
c_w_sel0_13 sel0_13 VSS 3f
c_w_sel0_14 sel0_14 VSS 3f
c_w_sel0_15 sel0_15 VSS 3f
c_w_sel1_0 sel1_0 VSS 3f
c_w_sel1_1 sel1_1 VSS 3f
c_w_sel1_2 sel1_2 VSS 3f
c_w_sel1_3 sel1_3 VSS 3f
c_w_sel1_4 sel1_4 VSS 3f
c_w_sel1_5 sel1_5 VSS 3f
c_w_sel1_6 sel1_6 VSS 3f
c_w_sel1_7 sel1_7 VSS 3f
c_w_sel2_0 sel2_0 VSS 3f
c_w_sel2_1 sel2_1 VSS 3f
c_w_sel2_2 sel2_2 VSS 3f
c_w_sel2_3 sel2_3 VSS 3f
c_w_sel3_0 sel3_0 VSS 3f
c_w_sel3_1 sel3_1 VSS 3f

.ends bias
