.subckt refbuf VDD VSS VIN OUT INN IB

* bias from the 5 ua sunk at IB
xmp_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; vsg near 0.65 v, keeps IB high for the bias sink
xmp_bn nbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14.4 l=2 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96 ; 6 ua, 1.2 x the IB diode
xmn_bn nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; one finger of the tail
xmp_bnc ncas IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2.5 ua
xmn_bnc ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low w/l sets the mirror vds near 0.25 v
xmn_bpc pcas nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=2 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 ; 3 ua
xmp_bpc pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; low w/l sets the source vds near 0.35 v

* input pair and tail
xmn_tail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=2 nf=8 ad=9.86 as=12.325 pd=70.32 ps=87.9 ; 48 ua, vdsat near 0.11 v under the pair at 0.7 v input
xmn_inp folda VIN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; weak inversion for gm, 24 ua
xmn_inn foldb INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; weak inversion for gm, 24 ua

* folding sources and cascodes
xmp_srca folda IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=81.6 l=2 nf=8 ad=11.832 as=14.79 pd=83.92 ps=104.9 ; 34 ua, 6.8 x the IB diode
xmp_srcb foldb IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=81.6 l=2 nf=8 ad=11.832 as=14.79 pd=83.92 ps=104.9 ; 34 ua, 6.8 x the IB diode
xmp_casa mirror pcas folda VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 ua at low vov
xmp_casb OUT pcas foldb VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 ua at low vov

* wide-swing mirror
xmn_mira mira mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=2 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 ; 10 ua at vov near 0.12 v
xmn_mirb mirb mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=2 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 ; 10 ua at vov near 0.12 v
xmn_casa mirror ncas mira VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; low vov cascode
xmn_casb OUT ncas mirb VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; low vov cascode

* decoupling and compensation, 28 x 1.8 pf
* bottom plates on vss, so their parasitic is shorted
xc_out0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out13 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out14 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out15 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out16 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out17 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out18 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out19 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out20 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out21 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out22 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out23 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out24 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out25 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out26 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole
xc_out27 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; sets the dominant pole

* wire loads
c_w_nbias nbias VSS 5f
c_w_ncas ncas VSS 5f
c_w_pcas pcas VSS 5f
c_w_tail tail VSS 5f
c_w_folda folda VSS 5f
c_w_foldb foldb VSS 5f
c_w_mirror mirror VSS 5f
c_w_mira mira VSS 5f
c_w_mirb mirb VSS 5f

.ends refbuf
