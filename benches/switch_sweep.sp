switch_sweep: dac switch conductance and phase timing at ss_m40C_1v62

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.option seed=1
.temp -40
.param vdd=1.62
.include ../cells/dac.spice

* c1 node: four units at this corner's mim density plus about 45 ff of switches and wire
vnode_size node_size 0 0
cnode node_size 0 {4*sw_cap_mim_ca*11.18*11.18 + 45f}

vsupply vdd 0 {vdd}

* each switch fully on, both terminals at the sweep voltage and 1 mv apart
vsweep a 0 0
vtg tg a 1m
xtg a tg vdd 0 vdd 0 dac_tg
vground ground a 1m
xground ground vdd a 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
vbottom bottom a 1m
xbottom bottom vdd a 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtransfer transfer a 1m
xtransfer transfer vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsum sum a 1m
xsum sum vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference gate charging c1, drain swept from 0 to vref
vref_source vref 0 1.0
vcharge node 0 0
xcharge vref node vdd 0 vdd 0 dac_tg

* phases from the dac itself, with bit and share high
vclock clock_source 0 pulse(0 {vdd} 2n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50
xdac vdd 0 clk vdd vdd 0 0 vref_phase vintfb sum_phase xf rs dac
vref_phase vref_phase 0 0.9
vintfb vintfb 0 0.35
vsum_phase sum_phase 0 0.3

.control
set num_threads=1

* conductance over 0 to 1.0 v
dc vsweep 0 1.0 0.005
let g_tg = -i(vtg)/1m
let g_ground = -i(vground)/1m
let g_bottom = -i(vbottom)/1m
let g_transfer = -i(vtransfer)/1m
let g_sum = -i(vsum)/1m
let gmin_tg_us = 1e6*vecmin(g_tg)
let g0_ground_us = 1e6*g_ground[0]
let g0_bottom_us = 1e6*g_bottom[0]
let gmin_transfer_0to45_us = 1e6*vecmin(g_transfer[0,90])
let gmin_sum_0to45_us = 1e6*vecmin(g_sum[0,90])
print gmin_tg_us g0_ground_us g0_bottom_us gmin_transfer_0to45_us gmin_sum_0to45_us
let tau_share_ns = 1e9*0.5*@cnode[capacitance]/vecmin(g_tg)
let tau_discharge_ns = 1e9*@cnode[capacitance]/g_ground[0]
print tau_share_ns tau_discharge_ns
wrdata switch_conductance.txt g_tg g_ground g_bottom g_transfer g_sum

* phase timing at the switch gates, second clock; each gap runs from the later gate of one switch to the earlier of the next
tran 20p 46n
meas tran phi2_fall when v(xdac.share_on_b)=0.81 rise=1 td=20n
meas tran phi1_rise when v(xdac.c1_ground)=0.81 rise=1 td=20n
meas tran discharge_fall when v(xdac.c1_ground)=0.81 fall=1 td=20n
meas tran charge_rise when v(xdac.c1_charge)=0.81 rise=1 td=20n
meas tran charge_fall when v(xdac.c1_charge_b)=0.81 rise=1 td=20n
meas tran phi2_rise when v(xdac.share_on)=0.81 rise=1 td=20n
let gap_share_to_ground_ns = 1e9*(phi1_rise - phi2_fall)
let phi1d_ns = 1e9*(discharge_fall - phi1_rise)
let gap_ground_to_reference_ns = 1e9*(charge_rise - discharge_fall)
let phi1c_ns = 1e9*(charge_fall - charge_rise)
let gap_reference_to_share_ns = 1e9*(phi2_rise - charge_fall)
print gap_share_to_ground_ns phi1d_ns gap_ground_to_reference_ns phi1c_ns gap_reference_to_share_ns
let phi1c_s = phi1c_ns*1e-9

* time for c1 to reach vref within 0.1%, and what is left after phi1c, from the swept current
* the sweep stops 1% short of vref, and the tail from there is one time constant set by the end slope
let phi1c_s = phi1c_ns*1e-9
set phi1c_value = "$&phi1c_s"
foreach vr 0.7 0.8 0.9 0.94 1.0
  alter vref_source dc = $vr
  let sweep_stop = $vr*0.99
  let sweep_step = $vr/1000
  dc vcharge 0 $&sweep_stop $&sweep_step
  let current = -i(vref_source)
  let time_to = integ(@cnode[capacitance]/current)
  let last = length(current) - 1
  let g_end = (current[last - 1] - current[last])/(v(node)[last] - v(node)[last - 1])
  let tau_end = @cnode[capacitance]/g_end
  let t01_ns = 1e9*(time_to[last] + tau_end*ln(10))
  let left_pct = exp(-($phi1c_value - time_to[last])/tau_end)
  echo "vref $vr V: 0.1% after $&t01_ns ns, $&left_pct % left at the end of phi1c"
end
.endc

.end
