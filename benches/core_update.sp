core_update: dac and integrator through six updates at typical

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.option seed=1
.temp 27
.param vdd=1.8
.include ../cells/core.spice

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10.4167n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50

* enables as the sequencer sends them, 0.5 ns after their clock edge
* codes 1023, 1023, 512, 1, 0, 1023, after one reset clock
vbit bit_source 0 pwl(0.0000n 0 21.3334n 0 21.5334n {vdd} 229.6667n {vdd} 229.8667n 0
+ 271.3334n 0 271.5334n {vdd} 479.6667n {vdd} 479.8667n 0 708.8334n 0 709.0334n {vdd}
+ 729.6667n {vdd} 729.8667n 0 771.3334n 0 771.5334n {vdd} 792.1667n {vdd} 792.3667n 0
+ 1271.3334n 0 1271.5334n {vdd} 1479.6667n {vdd} 1479.8667n 0)
rbit bit_source bit 1k
vshare share_source 0 pulse(0 {vdd} 31.7500n 200p 200p 208.1333n 250n)
rshare share_source share 1k
vxfer xfer_source 0 pulse(0 {vdd} 239.5833n 200p 200p 20.6333n 250n)
rxfer xfer_source xfer 1k
vrst rst_source 0 pulse(0 {vdd} 10.9167n 200p 200p 20.6333n 250n)
rrst rst_source rst 1k

vref_source vref_raw 0 0.8
rref vref_raw vref 10
vcm vcm 0 0.3
iint ib 0 5u

xcore vdd 0 clk bit share xfer rst vref vcm vint vint sum vout ib core
* vtoi input and wiring on vint
cload vint 0 75f
* dc path for the operating point, 1 gohm leaks 6 uv an update
rdc vint sum 1g

.nodeset v(xcore.xdac.xfer_q)=0 v(xcore.xdac.share_q)=0 v(xcore.xdac.rst_q)=0
.nodeset v(vint)=0.3 v(sum)=0.3

.control
set num_threads=1
* vdac is read to 0.1 lsb, which the default reltol does not reach
option reltol=1e-4
save v(vint) v(xcore.xdac.vdac) v(xcore.xdac.c1top) i(vsupply) i(vref_source)
tran 0.1n 1531n

* vdac in phi1 of clock 11, c1 at the end of that phi1, vint around the transfer
meas tran vdac1 find v(xcore.xdac.vdac) at=244.583n
meas tran c1left1 find v(xcore.xdac.c1top) at=249.700n
meas tran vintend1 find v(vint) at=260.317n
meas tran vinthold1 find v(vint) at=270.533n
meas tran vintlow1 min v(vint) from=260.417n to=270.833n
meas tran vintbefore1 find v(vint) at=244.583n
meas tran vdac2 find v(xcore.xdac.vdac) at=494.583n
meas tran c1left2 find v(xcore.xdac.c1top) at=499.700n
meas tran vintend2 find v(vint) at=510.317n
meas tran vinthold2 find v(vint) at=520.533n
meas tran vintlow2 min v(vint) from=510.417n to=520.833n
meas tran vintbefore2 find v(vint) at=494.583n
meas tran vdac3 find v(xcore.xdac.vdac) at=744.583n
meas tran c1left3 find v(xcore.xdac.c1top) at=749.700n
meas tran vintend3 find v(vint) at=760.317n
meas tran vinthold3 find v(vint) at=770.533n
meas tran vintlow3 min v(vint) from=760.417n to=770.833n
meas tran vintbefore3 find v(vint) at=744.583n
meas tran vdac4 find v(xcore.xdac.vdac) at=994.583n
meas tran c1left4 find v(xcore.xdac.c1top) at=999.700n
meas tran vintend4 find v(vint) at=1010.317n
meas tran vinthold4 find v(vint) at=1020.533n
meas tran vintlow4 min v(vint) from=1010.417n to=1020.833n
meas tran vintbefore4 find v(vint) at=994.583n
meas tran vdac5 find v(xcore.xdac.vdac) at=1244.583n
meas tran c1left5 find v(xcore.xdac.c1top) at=1249.700n
meas tran vintend5 find v(vint) at=1260.317n
meas tran vinthold5 find v(vint) at=1270.533n
meas tran vintlow5 min v(vint) from=1260.417n to=1270.833n
meas tran vintbefore5 find v(vint) at=1244.583n
meas tran vdac6 find v(xcore.xdac.vdac) at=1494.583n
meas tran c1left6 find v(xcore.xdac.c1top) at=1499.700n
meas tran vintend6 find v(vint) at=1510.317n
meas tran vinthold6 find v(vint) at=1520.533n
meas tran vintlow6 min v(vint) from=1510.417n to=1520.833n
meas tran vintbefore6 find v(vint) at=1494.583n

* vdac against vref x code / 1024, in lsb
let lsb = 0.8/1024
let vdac_err_lsb_1023 = vdac2/lsb - 1023
let vdac_err_lsb_512 = vdac3/lsb - 512
let vdac_err_lsb_1 = vdac4/lsb - 1
let vdac_err_lsb_0 = vdac5/lsb
print vdac_err_lsb_1023 vdac_err_lsb_512 vdac_err_lsb_1 vdac_err_lsb_0

* c1 left after a zero-bit phi1 that follows a 0.8 v share
let c1_residue_uv = 1e6*c1left2
print c1_residue_uv

* update equation with p = 1/3, error in % of the 100 mv full scale
let p = 1/3
let pred2 = 0.3 + p*(vintbefore2 - 0.3) + (1 - p)*vdac2/8
let pred3 = 0.3 + p*(vintbefore3 - 0.3) + (1 - p)*vdac3/8
let pred4 = 0.3 + p*(vintbefore4 - 0.3) + (1 - p)*vdac4/8
let pred5 = 0.3 + p*(vintbefore5 - 0.3) + (1 - p)*vdac5/8
let pred6 = 0.3 + p*(vintbefore6 - 0.3) + (1 - p)*vdac6/8
let update_err_pct_2 = 1000*(vinthold2 - pred2)
let update_err_pct_3 = 1000*(vinthold3 - pred3)
let update_err_pct_4 = 1000*(vinthold4 - pred4)
let update_err_pct_5 = 1000*(vinthold5 - pred5)
let update_err_pct_6 = 1000*(vinthold6 - pred6)
print update_err_pct_2 update_err_pct_3 update_err_pct_4 update_err_pct_5 update_err_pct_6

* transfer settling, the part of the update error that scales with the step
let step3 = vinthold3 - vintbefore3
let step4 = vinthold4 - vintbefore4
let step6 = vinthold6 - vintbefore6
let settle_pct_3 = 100*(vinthold3 - pred3 - vinthold2 + pred2)/step3
let settle_pct_4 = 100*(vinthold4 - pred4 - vinthold2 + pred2)/step4
let settle_pct_6 = 100*(vinthold6 - pred6 - vinthold2 + pred2)/step6
print settle_pct_3 settle_pct_4 settle_pct_6

* vint at the end of phi2 against the held value, and the dip as the transfer switches open
let phi2_end_mv_3 = 1000*(vintend3 - vinthold3)
let phi2_end_mv_4 = 1000*(vintend4 - vinthold4)
let phi2_end_mv_6 = 1000*(vintend6 - vinthold6)
let dip_mv_3 = 1000*(vinthold3 - vintlow3)
let dip_mv_6 = 1000*(vinthold6 - vintlow6)
print phi2_end_mv_3 phi2_end_mv_4 phi2_end_mv_6 dip_mv_3 dip_mv_6

* supply and reference current over the last update
meas tran idd_avg avg i(vsupply) from=1281.25n to=1531.25n
meas tran iref_avg avg i(vref_source) from=1281.25n to=1531.25n
let idd_ua = -1e6*idd_avg
let iref_ua = -1e6*iref_avg
print idd_ua iref_ua
rusage totcputime
.endc

.end
