full-scale code steps, rising and falling, each held 3 us
.include $ROOT/cells/shodac.spice
.include $ROOT/cells/sequencer_cosim.spice
.include $ROOT/benches/fixture.spice

vpa pa_source 0 1.0

* code 0, then 1023 latched at 520.83 ns, then 0 latched at 3520.83 ns
vcode0 code0_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode1 code1_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode2 code2_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode3 code3_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode4 code4_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode5 code5_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode6 code6_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode7 code7_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode8 code8_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)
vcode9 code9_source 0 pwl(0 0 395.833n 0 396.033n {vdd} 3395.833n {vdd} 3396.033n 0)

* the integrator starts at the pedestal of typical, 3.25 mV above the level shift there, so the V-to-I
* amplifier starts in regulation at typical; elsewhere the first updates settle from it, before the step
.ic v(xdut.vint)=0.30981 v(xdut.vout)=0.30981 v(xdut.sum)=0.3 v(xdut.vref)=0.8

* keeps the default truncation tolerance, which the d_cosim sequencer would cut to 1 and so double the run time
.option xtrtol=7

.control
set num_threads=1
save i(viout) v(xdut.share)
tran 1n 6795n

* the error against the mean of the last update is taken by python/shodac/settling.py
wrdata settling.txt i(viout) v(xdut.share)
.endc
.end
