pm_integrator: integrator loop gain in the transfer phase

vsupply vdd 0 {vdd}

* clock held low, so phi2 stays on and the phi1 latches hold
vclock clock_source 0 0
rclock clock_source clk 50
vbit bit_source 0 0
rbit bit_source bit 1k
vshare share_source 0 0
rshare share_source share 1k
vxfer xfer_source 0 {vdd}
rxfer xfer_source xfer 1k
vrst rst_source 0 0
rrst rst_source rst 1k

* vcm and the integrator bias current from bench stand-ins of the bias cell
* with the bias cell itself the operating point needs gmin stepping, which flips the latches
ivcm vdd vcm 5u
rvcm vcm 0 60k
cvcm vcm 0 10p
iint ib 0 5u
vref_source vref_raw 0 0.8
rref vref_raw vref 10

xcore vdd 0 clk bit share xfer rst vref vcm vint vintfb sum vout ib core

* vtoi input and wiring on vint
cload vint 0 75f

* 1 gohm gives sum a dc path, and its local loop fades below 100 khz
rdc vint sum 1g

* tian probe between the ota output and the feedback plates
vprobe vintfb vint dc 0 ac 0
iprobe 0 vint dc 0 ac 0

* the phi1 latches are opaque with the clock low, so their states are set here
.nodeset v(xcore.xdac.xfer_q)={vdd} v(xcore.xdac.share_q)=0 v(xcore.xdac.rst_q)=0
.nodeset v(vint)=0.3 v(sum)=0.3

.control
op
let offset = v(sum) - v(vcm)
let xfer_state = v(xcore.xdac.xfer_q)
echo "sum sits $&offset V from vcm, xfer_q at $&xfer_state V"
if abs(offset) gt 5m
  echo "Error: sum is more than 5 mV from vcm, the operating point is not the transfer state"
  quit 1
end
if xfer_state lt 1.0
  echo "Error: the xfer latch did not hold its set state"
  quit 1
end

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 100k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100k 10g

* loop gain from both injections
let a = -ac1.i(vprobe)
let b = ac1.v(vint)
let c = -ac2.i(vprobe)
let d = ac2.v(vint)
let loop = (b*c - a*d - b)/(1 + b + a*d - b*c)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
let freq = real(ac2.frequency)

* first unity crossing, interpolated on a log frequency axis
let n = length(gain)
let k = 1
let found = 0
while k lt n
  if found eq 0
    if gain[k] le 1
      let found = k
    end
  end
  let k = k + 1
end
if found eq 0
  echo "Error: the loop gain never falls to unity"
  quit 1
end
if gain[0] lt 1
  echo "Error: the loop gain is below unity at the lowest frequency"
  quit 1
end
let lo = found - 1
let w = ln(gain[lo])/(ln(gain[lo]) - ln(gain[found]))
let crossover = exp(ln(freq[lo]) + w*(ln(freq[found]) - ln(freq[lo])))
let phase_cross = phase[lo] + w*(phase[found] - phase[lo])
let gain_100k = 20*log10(gain[0])
echo "crossover $&crossover Hz, loop gain $&gain_100k dB at 100 kHz"
let pm_deg = 180 + phase_cross
print pm_deg
.endc
