zero-code supply current with the sequencer as kit cells
.include $ROOT/cells/shodac.spice
.include $ROOT/build/rtl/sequencer_gates.spice
.include $ROOT/benches/fixture.spice

* KLU in place of the default solver, because the kit-cell sequencer makes a large matrix and the run
* then takes a third less time
.option klu

vpa pa_source 0 1.0
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
vcode5 code5_source 0 0
vcode6 code6_source 0 0
vcode7 code7_source 0 0
vcode8 code8_source 0 0
vcode9 code9_source 0 0

* the integrator starts at the pedestal, above the level shift, so the V-to-I amplifier starts in regulation
.ic v(xdut.vint)=0.30325 v(xdut.vout)=0.30325 v(xdut.sum)=0.3 v(xdut.vref)=0.8

.control
set num_threads=1
save i(vsupply_meter)

* one update after reset to settle, then eight updates averaged
* every update from the first on reads within 0.2 uA of the mean, so one settling update is enough
tran 1n 2282n
meas tran supply avg i(vsupply_meter) from=281.25n to=2281.25n
let idd = supply * 1e6
echo "idd_ua = $&idd"
.endc
.end
