pm_vtoi: V-to-I loop gain by Tian's method, broken at FB

.param vdd=1.8

* loop fixture
* vac and iac select the voltage or the current injection of the probe at FB
.subckt vtoi_loop VDD VSS offset=0.75m pa=1.0 vac=0 iac=0
iiref VDD iref dc 5u
riref VDD iref 10meg
rtrim0 trim0 VSS 1k
rtrim1 trim1 VSS 1k
rtrim2 trim2 VSS 1k
rtrim3 trim3 VDD 1k
xbias VDD VSS iref trim0 trim1 trim2 trim3 VSS VSS VSS VSS VDD vrefraw vcm fbb sense ibref ibint ibvtoi ifeed bias
xdut VDD VSS vint fbv sense iout pgnd ibvtoi vtoi

* bias outputs of the other blocks
cvrefraw vrefraw VSS 0.1p
ribref VDD ibref 10k
ribint VDD ibint 10k
vfeed ifeed VSS 0.8

* level from vcm
* the bench capacitor makes vint as stiff as the integrator output that drives it in the modulator
vint vint vcm dc {offset}
cvcm vcm VSS 1u

* probe
vinj fbv fbb dc 0 ac {vac}
iinj VSS fbb dc 0 ac {iac}

* pa model
vpa pa VSS {pa}
rpa pa pamid 0.5
lpa pamid iout 1n
cpa iout VSS 20p

* power ground return
rpgnd pgnd pgmid 50m
lpgnd pgmid VSS 1n
.ends

vdd vdd 0 {vdd}
xv_z04 vdd 0 vtoi_loop offset=0.75m pa=0.4 vac=1
xi_z04 vdd 0 vtoi_loop offset=0.75m pa=0.4 iac=1
xv_z10 vdd 0 vtoi_loop offset=0.75m pa=1.0 vac=1
xi_z10 vdd 0 vtoi_loop offset=0.75m pa=1.0 iac=1
xv_t04 vdd 0 vtoi_loop offset=10m pa=0.4 vac=1
xi_t04 vdd 0 vtoi_loop offset=10m pa=0.4 iac=1
xv_t10 vdd 0 vtoi_loop offset=10m pa=1.0 vac=1
xi_t10 vdd 0 vtoi_loop offset=10m pa=1.0 iac=1
xv_f04 vdd 0 vtoi_loop offset=100m pa=0.4 vac=1
xi_f04 vdd 0 vtoi_loop offset=100m pa=0.4 iac=1
xv_f10 vdd 0 vtoi_loop offset=100m pa=1.0 vac=1
xi_f10 vdd 0 vtoi_loop offset=100m pa=1.0 iac=1

.control
set num_threads=1
save v(xv_z04.fbv) v(xv_z04.vint) v(xv_z10.fbv) v(xv_z10.vint) v(xv_t04.fbv) v(xv_t04.vint)
save v(xv_t10.fbv) v(xv_t10.vint) v(xv_f04.fbv) v(xv_f04.vint) v(xv_f10.fbv) v(xv_f10.vint)
op

* regulation check
* a loop that has lost regulation gives a margin of no meaning, so it stops the run with an error
foreach case z04 z10 t04 t10 f04 f10
  let miss = abs(v(xv_{$case}.fbv) - v(xv_{$case}.vint))
  if miss > 5m
    echo "case $case: fb misses vint by $&miss V"
    let halt = regulation_lost
  end
end

save v(xv_z04.fbb) v(xv_z04.fbv) i(v.xi_z04.vinj)
save v(xv_z10.fbb) v(xv_z10.fbv) i(v.xi_z10.vinj)
save v(xv_t04.fbb) v(xv_t04.fbv) i(v.xi_t04.vinj)
save v(xv_t10.fbb) v(xv_t10.fbv) i(v.xi_t10.vinj)
save v(xv_f04.fbb) v(xv_f04.fbv) i(v.xi_f04.vinj)
save v(xv_f10.fbb) v(xv_f10.fbv) i(v.xi_f10.vinj)
ac dec 50 1k 1g

* tian's loop gain and its margin
foreach case z04 z10 t04 t10 f04 f10
  let tv = -v(xv_{$case}.fbb)/v(xv_{$case}.fbv)
  let ti = -(1 + i(v.xi_{$case}.vinj))/i(v.xi_{$case}.vinj)
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(gain)
  let margin = 180 + 180/pi*cph(gain)
  unlet pm_deg
  meas ac pm_deg find margin when gain_db=0 fall=last
  let halt = pm_deg
  let crossing = vecmax(real(frequency)*(gain_db gt 0))
  let low_db = gain_db[0]
  echo "case $case: crossover $&crossing Hz, loop gain $&low_db dB at 1 kHz"
end
.endc
