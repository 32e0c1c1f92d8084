dac_timing: dac switch conductance, phase timing and c1 settling at the corner

* sharing node: four units at this corner's mim density, 55 ff of switches and wire
vnode_size node_size 0 0
cnode node_size 0 {4*sw_cap_mim_ca*11.18*11.18 + 55f}

vsupply vdd 0 {vdd}
bhalf half 0 v=0.5*v(vdd)
bhigh high 0 v=0.9*v(vdd)

* each switch fully on, both terminals at the sweep voltage and 1 mv apart; plain devices, so that the
* deck also runs with the extracted core, which holds no dac_tg
vsweep a 0 0
vwell well 0 1.0
vshare share_tg a 1m
xsharen a vdd share_tg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; share switch of the dac
xsharep a 0 share_tg well sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; share switch of the dac
vcharge charge_tg a 1m
xchargen a vdd charge_tg 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; reference gate of the dac
xchargep a 0 charge_tg well sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; reference gate of the dac
vground ground a 1m
xground ground vdd a 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; ground switch of the dac
vtransfer transfer a 1m
xtransfer transfer vdd a 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; transfer switch of the dac

* phases from the dac itself; bit 1 in the second clock, bit 0 in the third, share enabled throughout
vclock clock_source 0 pulse(0 {vdd} 2n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50
vbit bit_source 0 pwl(0 0 12.9n 0 13.1n {vdd} 33.7n {vdd} 33.9n 0)
rbit bit_source bit 1k
vshare_enable share_source 0 {vdd}
rshare share_source share 1k
vref_source vref_raw 0 1.0
rref vref_raw vref 2
cref vref 0 50p
xcore vdd 0 clk bit share 0 0 vref vcm vint vint sum vout ib core
* integrator idle at vcm; 1 gohm gives sum a dc path
vcm vcm 0 0.3
iint ib 0 5u
rdc vint sum 1g
cvout vout 0 85f
.nodeset v(vint)=0.3 v(sum)=0.3

.control
set num_threads=1

* conductance over 0 to 1.0 v
dc vsweep 0 1.0 0.005
let g_share = -i(vshare)/1m
let g_charge = -i(vcharge)/1m
let g_ground = -i(vground)/1m
let g_transfer = -i(vtransfer)/1m
let c_node = @cnode[capacitance]
let gmin_share_us = 1e6*vecmin(g_share)
let g_charge_end_us = 1e6*g_charge[200]
let g0_ground_us = 1e6*g_ground[0]
let gmin_transfer_0to45_us = 1e6*vecmin(g_transfer[0,90])
let tau_share_ns = 1e9*0.5*c_node/vecmin(g_share)
let tau_discharge_ns = 1e9*c_node/g_ground[0]
print gmin_share_us g_charge_end_us g0_ground_us gmin_transfer_0to45_us tau_share_ns tau_discharge_ns

* each gap runs from the later gate of one switch to the earlier gate of the next
tran 20p 66n
meas tran share_off_1 when v(xcore.xdac.share_on_b)=v(half) rise=1 td=20n
meas tran ground_on_1 when v(xcore.xdac.c1_ground)=v(half) rise=1 td=20n
meas tran ground_off_1 when v(xcore.xdac.c1_ground)=v(half) fall=1 td=20n
meas tran charge_on when v(xcore.xdac.c1_charge)=v(half) rise=1 td=20n
meas tran charge_closing when v(xcore.xdac.c1_charge)=v(high) fall=1 td=20n
meas tran charge_off when v(xcore.xdac.c1_charge_b)=v(half) rise=1 td=20n
meas tran share_on_1 when v(xcore.xdac.share_on)=v(half) rise=1 td=20n
* c1 is read 0.1 ns before the reference gate starts to close, ahead of its feedthrough
let read_end = charge_closing - 0.1n
meas tran c1_end find v(xcore.xdac.c1top) at=$&read_end
meas tran vref_end find v(vref) at=$&read_end
meas tran share_off_2 when v(xcore.xdac.share_on_b)=v(half) rise=1 td=40n
meas tran ground_on_2 when v(xcore.xdac.c1_ground)=v(half) rise=1 td=40n
meas tran ground_off_2 when v(xcore.xdac.c1_ground)=v(half) fall=1 td=40n
meas tran share_on_2 when v(xcore.xdac.share_on)=v(half) rise=1 td=40n
let gap_share_to_ground_ns = 1e9*(ground_on_1 - share_off_1)
let gap_reference_to_share_ns = 1e9*(share_on_1 - charge_off)
let gap_ground_to_share_ns = 1e9*(share_on_2 - ground_off_2)
let gap_share_to_ground_zero_ns = 1e9*(ground_on_2 - share_off_2)
let phi1d_ns = 1e9*(ground_off_1 - ground_on_1)
let phi1c_ns = 1e9*(charge_off - charge_on)
let phi1d_tau = phi1d_ns/dc1.tau_discharge_ns
let c1_error_pct = 100*(vref_end - c1_end)/vref_end
print gap_share_to_ground_ns gap_reference_to_share_ns gap_ground_to_share_ns gap_share_to_ground_zero_ns
print phi1d_ns phi1c_ns phi1d_tau c1_error_pct
.endc

.end
