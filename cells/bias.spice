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
xmp_cmc VCM pcas pcm_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_fb pfb_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/20 unit, 0.23% against the cm unit
xmp_fbc FB pcas pfb_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode
xmp_ncas pncas_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same w/l at a quarter of the area
xmp_ncasc ncas pcas pncas_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vov cascode

* reference feed, 40 ua: eight of the 20/10 units side by side as one device
xmp_feed pfeed_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; eight 20/10 units of 5 ua in one device
xmp_feedc IFEED pcas pfeed_mid VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; eight 20/1 cascode units in one device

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
* 151.2 kohm at 0.945 of the first cut's 160 kohm: the first cut's modulator read 6.6 % above full scale
* at the reset code 8 and its trim chose code 5, so the reset code now sits near the trimmed value
xr_ref0 VREFRAW rf0 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref1 rf0 rf1 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref2 rf1 rf2 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref3 rf2 rf3 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref4 rf3 rf4 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref5 rf4 rf5 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref6 rf5 rf6 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref7 rf6 rf7 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref8 rf7 rf8 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref9 rf8 rf9 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_ref10 rf9 rt3 sky130_fd_pr__res_generic_po w=2 l=487.855 ; 133.06 kohm in 11 pieces, w 2 um as every resistor here
xr_trim3 rt3 rt2 sky130_fd_pr__res_generic_po w=2 l=780.5684 ; 2.419 kohm x 8
xmn_sw3 rt3 trimb3 rt2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3.5% of the 2.419 kohm step
xr_trim2 rt2 rt1 sky130_fd_pr__res_generic_po w=2 l=390.2842 ; 2.419 kohm x 4
xmn_sw2 rt2 trimb2 rt1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3.5% of the 2.419 kohm step
xr_trim1 rt1 rt0 sky130_fd_pr__res_generic_po w=2 l=195.1421 ; 2.419 kohm x 2
xmn_sw1 rt1 trimb1 rt0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3.5% of the 2.419 kohm step
xr_trim0 rt0 VSS sky130_fd_pr__res_generic_po w=2 l=97.5711 ; 2.419 kohm x 1
xmn_sw0 rt0 trimb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 ohm on, 3.5% of the 2.419 kohm step

* common-mode resistor and offset trim
* vcm = 5 ua x (r_main + r_trim) + offset code x i_lsb x r_trim, 0.7 mv a step at typical; at code 16
* that is 305.9 mv at typical, 0.7 mv below the 60 kohm level shift: the whole modulator then gives about
* the 0.65 ma pedestal at code 16, because the amplifiers and the integrator add their own offsets; the
* integrator's, about 3.9 mv at typical in runs of the extracted core alone, includes the charge that the transfer
* switches and their dummy leave on sum at the end of each transfer
xr_cm0 VCM rc0 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm1 rc0 rc1 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm2 rc1 rc2 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm3 rc2 rc3 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm4 rc3 rc4 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm5 rc4 rc5 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm6 rc5 rc6 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm7 rc6 rc7 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm8 rc7 rc8 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm9 rc8 rc9 sky130_fd_pr__res_generic_po w=2 l=201.6598 ; same pieces as the level shift
xr_cm10 rc9 cmtrim sky130_fd_pr__res_generic_po w=2 l=224 ; long last piece for 305.9 mv at code 16 at typical, which centres the corners' offset codes on 16
xr_trim_cm cmtrim VSS sky130_fd_pr__res_generic_po w=2 l=83.8930 ; 2.08 kohm, 0.65 mv for a 312.5 na lsb (0.7 mv read at typical), so 32 codes span 4 sigma of the 2.6 mv offset

* offset inverters: a set bit turns its source on
xmp_offinv0 offsetb0 OFFSET0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv0 offsetb0 OFFSET0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv1 offsetb1 OFFSET1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv1 offsetb1 OFFSET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv2 offsetb2 OFFSET2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv2 offsetb2 OFFSET2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv3 offsetb3 OFFSET3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv3 offsetb3 OFFSET3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static
xmp_offinv4 offsetb4 OFFSET4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static
xmn_offinv4 offsetb4 OFFSET4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static

* offset current, binary sources from the pbias mirror into the 2.08 kohm at the foot of r_cm
* no cascode: the 1.2 v between the trim sources and the cascoded unit moves a 5 ua half-range
* trim by about 1 %, 0.1 mv, and the chosen code absorbs it. Short devices keep the gate area on
* pbias at 160 um2, since pbias charges through its 40/20 diode and sets the bias network's power-up
xmp_off0 poff0 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; w/l 1/16 of the 40/20 unit, 312.5 na; w 2.5 keeps it off the narrow-width effect
xmp_off1 poff1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 1/8 of the unit
xmp_off2 poff2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.42 l=5 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 ; 1/4 of the unit, w set at typical against bit 0 at l 20
xmp_off3 poff3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.09 l=5 ad=1.4761 as=1.4761 pd=10.76 ps=10.76 ; 1/2 of the unit, w set at typical against bit 0
xmp_off4 poff4 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.32 l=5 ad=2.9928 as=2.9928 pd=21.22 ps=21.22 ; one unit, 5 ua, w set at typical against bit 0
xmp_offsw0 cmtrim offsetb0 poff0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l 0.5 for low off leakage at 85 c against the 312 na step
xmp_offsw1 cmtrim offsetb1 poff1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l 0.5 for low off leakage at 85 c against the 312 na step
xmp_offsw2 cmtrim offsetb2 poff2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l 0.5 for low off leakage at 85 c against the 312 na step
xmp_offsw3 cmtrim offsetb3 poff3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l 0.5 for low off leakage at 85 c against the 312 na step
xmp_offsw4 cmtrim offsetb4 poff4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l 0.5 for low off leakage at 85 c against the 312 na step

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
c_w_cmtrim cmtrim VSS 5f

.ends bias
