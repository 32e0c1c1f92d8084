pm_refbuf: reference buffer follower loop with its decoupling capacitor

* fixture
vdd VDD 0 {vdd}
iref VDD IREF 5u
riref VDD IREF 10meg

* trim code 8, offset code 16
rtrim0 TRIM0 0 1k
rtrim1 TRIM1 0 1k
rtrim2 TRIM2 0 1k
rtrim3 TRIM3 VDD 1k
roffset0 OFFSET0 0 1k
roffset1 OFFSET1 0 1k
roffset2 OFFSET2 0 1k
roffset3 OFFSET3 0 1k
roffset4 OFFSET4 VDD 1k

* bias network, the buffer and their next stages
xbias VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4
+ VREFRAW VCM FB SENSE IBREF VDD VDD VREF bias
xbuf VDD 0 VREFRAW VREF INN IBREF refbuf
rsense SENSE 0 5

* average dac load, 1/(1 pF x 48 MHz), the 40 uA feed comes from IFEED
rdac VREF 0 20.833k

* loop broken between OUT and INN, voltage and current injection
vprobe INN VREF dc 0 ac 1
iprobe 0 VREF dc 0 ac 0

.control
set num_threads=1
op
set settled = 1
if abs(v(VREF) - v(VREFRAW)) > 0.05
  echo operating point off: VREF $&v(VREF) VREFRAW $&v(VREFRAW)
  set settled = 0
  let stop_here = operating_point_failed
end

ac dec 40 10 1g
let vret = v(VREF)
let vfwd = v(INN)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ifwd = -i(vprobe)
let gain_v = -ac1.vret / ac1.vfwd
let gain_i = (1 - ifwd) / ifwd
let loop = (gain_v * gain_i - 1) / (gain_v + gain_i + 2)

* first unity crossing, with the phase interpolated in log frequency
let magnitude = mag(loop)
let phase = cph(loop) * 180 / pi
wrdata loop.txt magnitude phase
let freq = real(frequency)
let count = length(magnitude)
let k = 1
let found = 0
while k < count
  if found = 0
    if magnitude[k-1] >= 1 and magnitude[k] < 1
      let x = ln(magnitude[k-1]) / (ln(magnitude[k-1]) - ln(magnitude[k]))
      let crossing = exp(ln(freq[k-1]) + x * (ln(freq[k]) - ln(freq[k-1])))
      let pm = 180 + phase[k-1] + x * (phase[k] - phase[k-1])
      let found = $settled
    end
  end
  let k = k + 1
end
if found = 0
  echo no unity crossing or no valid operating point
  let stop_here = no_crossing_found
else
  let dc_gain = magnitude[0]
  let crossover_mhz = crossing/1e6
  echo dc loop gain $&dc_gain
  echo pm_deg = $&pm
  echo crossover_mhz = $&crossover_mhz
end
.endc
.end
