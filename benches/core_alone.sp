core_alone: integrator loop gain in the transfer phase, drawn core with its ports on bench impedances

vsupply vdd 0 {vdd}

* clock held low, so phi2 is on; xfer is the only enable asserted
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

* stand-ins for the bias cell and the reference buffer
ivcm vdd vcm 5u
rvcm vcm 0 60k
cvcm vcm 0 10p
iint ib 0 5u
vref_source vref_level 0 0.8
rref vref_level vref 10
cref vref 0 40p

xcore vdd 0 clk bit share xfer rst vref vcm vint vintfb sum vout ib core

* v-to-i input on the held output, which only capacitors and an open switch touch
cvout vout 0 75f
vout_level vout_source 0 0.35
rvout vout_source vout 1g

* dc path for the summing node; its own loop through 1 gohm fades below 100 khz
rdc vint sum 1g

* tian probe between the ota output and the feedback plates
vprobe vintfb vint dc 0 ac 0
iprobe 0 vint dc 0 ac 0

* every logic node at its level for the clock held low with xfer latched high, so that the solver
* starts inside the latches' own states; from a partial guess it falls back on stepping, which
* loses them on the extracted core
.nodeset v(xcore.xdac.clock_b)={vdd} v(xcore.xdac.clock)=0 v(xcore.xdac.phi1raw)=0 v(xcore.xdac.phi1b)={vdd}
.nodeset v(xcore.xdac.phi1)=0 v(xcore.xdac.gap1)={vdd} v(xcore.xdac.phi1late)=0 v(xcore.xdac.phi2raw)={vdd}
.nodeset v(xcore.phi2b)=0 v(xcore.phi2)={vdd} v(xcore.xdac.gap2)=0 v(xcore.xdac.phi2late)={vdd}
.nodeset v(xcore.xdac.discharge1)={vdd} v(xcore.xdac.discharge2)=0 v(xcore.xdac.discharge3)={vdd}
.nodeset v(xcore.xdac.discharged)=0 v(xcore.xdac.charge1)={vdd} v(xcore.xdac.charge)=0
.nodeset v(xcore.xdac.bit_q)=0 v(xcore.xdac.bit_qb)={vdd} v(xcore.xdac.xlatchbit.s)=0
.nodeset v(xcore.share_q)=0 v(xcore.xdac.share_qb)={vdd} v(xcore.xdac.xlatchshare.s)=0
.nodeset v(xcore.xdac.xfer_q)={vdd} v(xcore.xdac.xfer_qb)=0 v(xcore.xdac.xlatchxfer.s)={vdd}
.nodeset v(xcore.xdac.rst_q)=0 v(xcore.xdac.rst_qb)={vdd} v(xcore.xdac.xlatchrst.s)=0
.nodeset v(xcore.xdac.c1_release)={vdd} v(xcore.xdac.c1_ground_n)={vdd} v(xcore.xdac.c1_ground)=0
.nodeset v(xcore.xdac.c1_charge_n)={vdd} v(xcore.xdac.c1_charge)=0 v(xcore.xdac.c1_charge_b)={vdd}
.nodeset v(xcore.xdac.cd_release)={vdd} v(xcore.xdac.cd_ground_n)={vdd} v(xcore.xdac.cd_ground)=0
.nodeset v(xcore.xdac.cd_charge_n)={vdd} v(xcore.xdac.cd_charge)=0 v(xcore.xdac.cd_charge_b)={vdd}
.nodeset v(xcore.xdac.share_n)={vdd} v(xcore.xdac.share_on)=0 v(xcore.xdac.share_on_b)={vdd}
.nodeset v(xcore.xdac.transfer_n)=0 v(xcore.transfer)={vdd} v(xcore.xdac.reset_n)={vdd} v(xcore.reset)=0
.nodeset v(xcore.xdac.c2_bottom_ground)=0
.nodeset v(xcore.xhold.xlate.s)=0 v(xcore.xhold.share_late_b)={vdd} v(xcore.xhold.share_late)=0
.nodeset v(xcore.xhold.track_n)={vdd} v(xcore.xhold.track)=0 v(xcore.xhold.trackb)={vdd}
.nodeset v(vint)=0.3 v(sum)=0.3

.control
op
let offset = v(sum) - v(vcm)
let latched = v(xcore.xdac.xfer_q)
let others = max(v(xcore.share_q), v(xcore.xdac.rst_q))
echo "sum is $&offset V from vcm, xfer_q at $&latched V, share_q and rst_q at most $&others V"
if abs(offset) gt 5m
  echo "Error: sum is more than 5 mV from vcm, not the transfer state"
  quit 1
end
if latched lt 1.0
  echo "Error: the xfer latch lost its state"
  quit 1
end
if others gt 0.2
  echo "Error: the share or reset latch lost its state"
  quit 1
end

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 100k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100k 10g

* loop gain from the voltage and current injections
let a = -ac1.i(vprobe)
let b = ac1.v(vint)
let c = -ac2.i(vprobe)
let d = ac2.v(vint)
let loop = (b*c - a*d - b)/(1 + b + a*d - b*c)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
let freq = real(ac2.frequency)

* first unity crossing on a log frequency axis
let n = length(gain)
let k = 1
let cross = 0
while k lt n
  if cross eq 0
    if gain[k] le 1
      let cross = k
    end
  end
  let k = k + 1
end
if cross eq 0
  echo "Error: the loop gain never falls to unity"
  quit 1
end
if gain[0] lt 1
  echo "Error: the loop gain is below unity at 100 kHz"
  quit 1
end
let before = cross - 1
let w = ln(gain[before])/(ln(gain[before]) - ln(gain[cross]))
let crossover = exp(ln(freq[before]) + w*(ln(freq[cross]) - ln(freq[before])))
let phase_cross = phase[before] + w*(phase[cross] - phase[before])
let crossover_mhz = crossover/1e6
let pm_deg = 180 + phase_cross
print crossover_mhz
print pm_deg
.endc
