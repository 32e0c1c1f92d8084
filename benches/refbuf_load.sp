refbuf_load: reference buffer with the switched dac load over temperature and supply

* run from benches/ with plain ngspice, typical models
.param vdd=1.8
.param period=20.8333n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/refbuf.spice

* fixture
vdd VDD 0 {vdd}
iref 0 IREF 5u
riref IREF 0 10meg
rtrim0 TRIM0 0 1k
rtrim1 TRIM1 0 1k
rtrim2 TRIM2 0 1k
rtrim3 TRIM3 VDD 1k

* bias network and buffer, loop closed as in the top level
xbias VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 0 0 0 0 VDD VREFRAW VCM FB SENSE IBREF VDD VDD VREF bias
xbuf VDD 0 VREFRAW VREF VREF IBREF refbuf
rsense SENSE 0 5

* phases, discharge 2 ns then charge 6 ns in every clock
vphid phid 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 1.6n {period})
vphic phic 0 pulse(0 {vdd} 2.9n 0.2n 0.2n 5.6n {period})
vphicb phicb 0 pulse({vdd} 0 2.9n 0.2n 0.2n 5.6n {period})

* dac unit load, 1 pF with a transmission gate to VREF and a ground switch
xcu top 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; bottom plate on ground, its parasitic is shorted
xsw_n VREF phic top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw_p VREF phicb top VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw_d top phid 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* switch wiring estimate
cw_top top 0 10f

* without the dac load the buffer cannot sink the whole feed, so the
* operating point puts VREF near 1.5 V; start the transient near its level
.ic v(VREF)=0.8

.control
set num_threads=1

* levels at the corner's own supply and temperature
op
let shift = v(FB) - v(SENSE)
echo levels at the corner: VREFRAW $&v(VREFRAW) VCM $&v(VCM) level shift $&shift
destroy all

* five points: three temperatures at 1.8 V, then 27 C at the two supply ends
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let supplies = vector(2)
let supplies[0] = 1.62
let supplies[1] = 1.98
let ratio = vector(5)
let level = vector(5)
let k = 0
while k < 5
  if k < 3
    alterparam vdd = 1.8
    let t = temps[k]
  else
    let supply = supplies[k-3]
    alterparam vdd = $&supply
    let t = 27
  end
  reset
  option temp = $&t
  tran 0.05n 2.0u 1.5u
  let sample = 95 * 20.8333e-9 + 8.6e-9
  meas tran vref_end find v(VREF) at=$&sample
  meas tran vraw find v(VREFRAW) at=$&sample
  meas tran vref_avg avg v(VREF) from=1.5u to=1.99999u
  let level[k] = vref_end
  let ratio[k] = vref_end / vraw
  echo point $&k temp $&t vdd $&@vdd[dc] vref_end $&vref_end vrefraw $&vraw vref_avg $&vref_avg
  destroy
  let k = k + 1
end
let drift = 100 * (ratio / ratio[1] - 1)
let level_drift = 100 * (level / level[1] - 1)
echo VREF/VREFRAW at end of phi1c against 27 C 1.8 V, percent: $&drift
echo VREF at end of phi1c against 27 C 1.8 V, percent: $&level_drift
.endc
.end
