pm_integrator: integrator loop gain in the transfer phase and while it tracks, with the bias cell and reference buffer

* one copy of the modulator's analog blocks for each state
* the enable pins only matter to the latches, which the held clock keeps opaque, so the states come from
* the nodesets below
.subckt integrator_loop VDD VSS XFER_LEVEL SHARE_LEVEL
iiref VDD iref dc 5u
riref VDD iref 10meg

* trim code 8, offset code 16
rtrim0 trim0 VSS 1k
rtrim1 trim1 VSS 1k
rtrim2 trim2 VSS 1k
rtrim3 trim3 VDD 1k
roffset0 offset0 VSS 1k
roffset1 offset1 VSS 1k
roffset2 offset2 VSS 1k
roffset3 offset3 VSS 1k
roffset4 offset4 VDD 1k

* clock held low, so phi2 is on
rclock VSS clk 50
rbit bit VSS 1k
rshare SHARE_LEVEL share 1k
rxfer XFER_LEVEL xfer 1k
rrst rst VSS 1k

xbias VDD VSS iref trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset4
+ vrefraw vcm fb sense ibref ibint ibvtoi vref bias
xrefbuf VDD VSS vrefraw vref vref ibref refbuf
xcore VDD VSS clk bit share xfer rst vref vcm vint vintfb sum vout ibint core

* what vtoi hangs on the bias outputs and on vout
* its input is 2 pF of level-shift copy in series with the pair. Its loop is left out, because leakage
* into sum through 1 gohm lifts vint by up to 0.24 V at ff_085C_1v98 in tracking, which rails that loop
* and costs the solver the latch states.
rsense sense VSS 5
rvtoi_bias VDD ibvtoi 100k
cvtoi vout VSS 1p

* wiring between the blocks
cwire_vref vref VSS 60f
cwire_vcm vcm VSS 25f
cwire_vout vout VSS 25f
cwire_sense sense VSS 15f
cwire_fb fb VSS 10f
cwire_enable0 bit VSS 10f
cwire_enable1 share VSS 10f
cwire_enable2 xfer VSS 10f
cwire_enable3 rst VSS 10f

* the held clock stops the dac, so its average charge, 1 pF at 48 MHz, is drawn through a resistor
* without it the 40 uA feed would lift VREF to about 1.5 V
rdac vref VSS 20.833k

* nodes that only capacitors hold get a dc path
* the sum loop through 1 gohm fades below 100 khz
rsum vint sum 1g
rlevel vcm vout 1g

* tian probe between the ota output and the feedback plates
vprobe vintfb vint dc 0 ac 0
iprobe VSS vint dc 0 ac 0

* every logic node at its level for the clock held low, and the bias levels, so that the solver starts
* inside the latches' own states. From a partial guess it falls back on gmin stepping, which loses them.
.nodeset v(xcore.xdac.clock_b)={vdd} v(xcore.xdac.clock)=0
.nodeset v(xcore.xdac.phi1raw)=0 v(xcore.xdac.phi1b)={vdd}
.nodeset v(xcore.xdac.phi1)=0 v(xcore.xdac.gap1)={vdd}
.nodeset v(xcore.xdac.phi1late)=0 v(xcore.xdac.phi2raw)={vdd}
.nodeset v(xcore.phi2b)=0 v(xcore.phi2)={vdd}
.nodeset v(xcore.xdac.gap2)=0 v(xcore.xdac.phi2late)={vdd}
.nodeset v(xcore.xdac.discharge1)={vdd} v(xcore.xdac.discharge2)=0
.nodeset v(xcore.xdac.discharge3)={vdd} v(xcore.xdac.discharged)=0
.nodeset v(xcore.xdac.charge1)={vdd} v(xcore.xdac.charge)=0
.nodeset v(xcore.xdac.bit_q)=0 v(xcore.xdac.bit_qb)={vdd}
.nodeset v(xcore.xdac.xlatchbit.s)=0
.nodeset v(xcore.xdac.rst_q)=0 v(xcore.xdac.rst_qb)={vdd}
.nodeset v(xcore.xdac.xlatchrst.s)=0
.nodeset v(xcore.xdac.c1_release)={vdd} v(xcore.xdac.c1_ground_n)={vdd}
.nodeset v(xcore.xdac.c1_ground)=0 v(xcore.xdac.c1_charge_n)={vdd}
.nodeset v(xcore.xdac.c1_charge)=0 v(xcore.xdac.c1_charge_b)={vdd}
.nodeset v(xcore.xdac.cd_release)={vdd} v(xcore.xdac.cd_ground_n)={vdd}
.nodeset v(xcore.xdac.cd_ground)=0 v(xcore.xdac.cd_charge_n)={vdd}
.nodeset v(xcore.xdac.cd_charge)=0 v(xcore.xdac.cd_charge_b)={vdd}
.nodeset v(xcore.xdac.reset_n)={vdd} v(xcore.reset)=0
.nodeset v(iref)={guess_iref} v(xbias.ncas)={guess_ncas} v(xbias.pbias)={guess_pbias}
.nodeset v(xbias.pcas)={guess_pcas} v(vcm)={guess_vcm} v(vrefraw)={guess_vrefraw}
.nodeset v(vref)={guess_vref} v(fb)={guess_fb} v(sense)={guess_sense} v(ibint)={guess_ibint}
.nodeset v(ibref)={guess_ibref} v(ibvtoi)={guess_ibvtoi} v(xrefbuf.nbias)={guess_refbuf_nbias}
.nodeset v(xrefbuf.ncas)={guess_refbuf_ncas} v(xrefbuf.pcas)={guess_refbuf_pcas}
.nodeset v(xrefbuf.tail)={guess_refbuf_tail} v(xrefbuf.mirror)={guess_refbuf_mirror}
.nodeset v(xrefbuf.folda)={guess_refbuf_folda} v(xrefbuf.foldb)={guess_refbuf_foldb}
.nodeset v(xcore.xint.tail)={guess_int_tail} v(xcore.xint.diode)={guess_int_diode}
.nodeset v(xcore.xint.first)={guess_int_first}
.nodeset v(sum)={guess_vcm} v(xcore.xdac.c1top)=0 v(xcore.xdac.cdtop)=0
.nodeset v(xcore.xdac.xc1ground.mid)=0 v(xcore.xdac.xcdground.mid)=0
.nodeset v(xcore.xdac.xcdhold.mid)={vdd-0.5} v(xcore.xdac.xreset.mid)={vdd-0.5}
.ends

* bias levels at typical for the first pass
.param guess_iref=0.74 guess_ncas=1.05 guess_pbias=0.99 guess_pcas=0.71 guess_vcm=0.3
.param guess_vrefraw=0.82 guess_vref=0.82 guess_fb=0.31 guess_sense=0.007 guess_ibint=0.62
.param guess_ibref=1.15 guess_ibvtoi=0.59 guess_refbuf_nbias=0.65 guess_refbuf_ncas=0.95
.param guess_refbuf_pcas=0.92 guess_refbuf_tail=0.3 guess_refbuf_mirror=0.69 guess_refbuf_folda=1.45
.param guess_refbuf_foldb=1.45 guess_int_tail=1.0 guess_int_diode=0.61 guess_int_first=0.62
.param guess_tracking_vint=0.3 guess_tracking_cltop=0.3

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xtransfer vdd 0 high 0 integrator_loop
xtracking vdd 0 0 high integrator_loop

* transfer, clock 11: xfer latched, share and hold open
.nodeset v(xtransfer.xcore.share_q)=0 v(xtransfer.xcore.xdac.share_qb)={vdd}
.nodeset v(xtransfer.xcore.xdac.xlatchshare.s)=0
.nodeset v(xtransfer.xcore.xdac.xfer_q)={vdd} v(xtransfer.xcore.xdac.xfer_qb)=0
.nodeset v(xtransfer.xcore.xdac.xlatchxfer.s)={vdd}
.nodeset v(xtransfer.xcore.xdac.share_n)={vdd} v(xtransfer.xcore.xdac.share_on)=0
.nodeset v(xtransfer.xcore.xdac.share_on_b)={vdd}
.nodeset v(xtransfer.xcore.xdac.transfer_n)=0 v(xtransfer.xcore.transfer)={vdd}
.nodeset v(xtransfer.xcore.xdac.c2_bottom_ground)=0
.nodeset v(xtransfer.xcore.xhold.xlate.s)=0 v(xtransfer.xcore.xhold.share_late_b)={vdd}
.nodeset v(xtransfer.xcore.xhold.share_late)=0
.nodeset v(xtransfer.xcore.xhold.track_n)={vdd} v(xtransfer.xcore.xhold.track)=0
.nodeset v(xtransfer.xcore.xhold.trackb)={vdd}
.nodeset v(xtransfer.xcore.xdac.xshare.mid)={vdd-0.5} v(xtransfer.xcore.xdac.xtransfer.mid)=0
.nodeset v(xtransfer.xcore.xdac.xc2bottom.mid)=0
.nodeset v(xtransfer.xcore.xdac.vdac)={guess_vcm} v(xtransfer.xcore.xdac.c2bottom)={guess_vcm}
.nodeset v(xtransfer.vint)={guess_vcm} v(xtransfer.vout)={guess_vcm} v(xtransfer.xcore.xhold.held)={guess_vcm}
.nodeset v(xtransfer.xcore.xint.cltop)={guess_vcm}

* tracking, clocks 1 to 10: share latched, xfer low, hold closed
.nodeset v(xtracking.xcore.share_q)={vdd} v(xtracking.xcore.xdac.share_qb)=0
.nodeset v(xtracking.xcore.xdac.xlatchshare.s)={vdd}
.nodeset v(xtracking.xcore.xdac.xfer_q)=0 v(xtracking.xcore.xdac.xfer_qb)={vdd}
.nodeset v(xtracking.xcore.xdac.xlatchxfer.s)=0
.nodeset v(xtracking.xcore.xdac.share_n)=0 v(xtracking.xcore.xdac.share_on)={vdd}
.nodeset v(xtracking.xcore.xdac.share_on_b)=0
.nodeset v(xtracking.xcore.xdac.transfer_n)={vdd} v(xtracking.xcore.transfer)=0
.nodeset v(xtracking.xcore.xdac.c2_bottom_ground)={vdd}
.nodeset v(xtracking.xcore.xhold.xlate.s)={vdd} v(xtracking.xcore.xhold.share_late_b)=0
.nodeset v(xtracking.xcore.xhold.share_late)={vdd}
.nodeset v(xtracking.xcore.xhold.track_n)=0 v(xtracking.xcore.xhold.track)={vdd}
.nodeset v(xtracking.xcore.xhold.trackb)=0
.nodeset v(xtracking.xcore.xdac.xshare.mid)=0 v(xtracking.xcore.xdac.xtransfer.mid)={vdd-0.5}
.nodeset v(xtracking.xcore.xdac.xc2bottom.mid)={vdd-0.5} v(xtracking.xcore.xhold.xtrack.mid)=0
.nodeset v(xtracking.xcore.xdac.vdac)=0 v(xtracking.xcore.xdac.c2bottom)=0

* in tracking the leakage into sum through 1 gohm can move vint by a few hundred mV at ff_085C_1v98.
* The first pass usually ends with every switch on sum open, as in tracking, so its vint is the guess.
.nodeset v(xtracking.vint)={guess_tracking_vint} v(xtracking.vout)={guess_tracking_vint}
.nodeset v(xtracking.xcore.xhold.held)={guess_tracking_vint} v(xtracking.xcore.xint.cltop)={guess_tracking_cltop}

.control
set num_threads=1

* the first pass finds the bias levels, and gmin stepping may lose the latch states on the way
* the second starts from those levels with every latch set, and needs no stepping
op
let guess = v(xtransfer.iref)
alterparam guess_iref = $&guess
let guess = v(xtransfer.xbias.ncas)
alterparam guess_ncas = $&guess
let guess = v(xtransfer.xbias.pbias)
alterparam guess_pbias = $&guess
let guess = v(xtransfer.xbias.pcas)
alterparam guess_pcas = $&guess
let guess = v(xtransfer.vcm)
alterparam guess_vcm = $&guess
let guess = v(xtransfer.vrefraw)
alterparam guess_vrefraw = $&guess
let guess = v(xtransfer.vref)
alterparam guess_vref = $&guess
let guess = v(xtransfer.fb)
alterparam guess_fb = $&guess
let guess = v(xtransfer.sense)
alterparam guess_sense = $&guess
let guess = v(xtransfer.ibint)
alterparam guess_ibint = $&guess
let guess = v(xtransfer.ibref)
alterparam guess_ibref = $&guess
let guess = v(xtransfer.ibvtoi)
alterparam guess_ibvtoi = $&guess
let guess = v(xtransfer.xrefbuf.nbias)
alterparam guess_refbuf_nbias = $&guess
let guess = v(xtransfer.xrefbuf.ncas)
alterparam guess_refbuf_ncas = $&guess
let guess = v(xtransfer.xrefbuf.pcas)
alterparam guess_refbuf_pcas = $&guess
let guess = v(xtransfer.xrefbuf.tail)
alterparam guess_refbuf_tail = $&guess
let guess = v(xtransfer.xrefbuf.mirror)
alterparam guess_refbuf_mirror = $&guess
let guess = v(xtransfer.xrefbuf.folda)
alterparam guess_refbuf_folda = $&guess
let guess = v(xtransfer.xrefbuf.foldb)
alterparam guess_refbuf_foldb = $&guess
let guess = v(xtransfer.xcore.xint.tail)
alterparam guess_int_tail = $&guess
let guess = v(xtransfer.xcore.xint.diode)
alterparam guess_int_diode = $&guess
let guess = v(xtransfer.xcore.xint.first)
alterparam guess_int_first = $&guess
let guess = v(xtracking.vint)
alterparam guess_tracking_vint = $&guess
let guess = v(xtracking.xcore.xint.cltop)
alterparam guess_tracking_cltop = $&guess
reset
op

* both states at vcm, each latch in its own state
let valid = 1
foreach state transfer tracking
  let offset = v(x{$state}.sum) - v(x{$state}.vcm)
  let xfer_q = v(x{$state}.xcore.xdac.xfer_q)
  let share_q = v(x{$state}.xcore.share_q)
  let rst_q = v(x{$state}.xcore.xdac.rst_q)
  let track = v(x{$state}.xcore.xhold.track)
  echo "$state: sum $&offset V from vcm, xfer_q $&xfer_q V, share_q $&share_q V, rst_q $&rst_q V, track $&track V"
  if abs(offset) gt 5m
    echo "Error: $state: sum is more than 5 mV from vcm"
    let valid = 0
  end
  if rst_q gt 0.2
    echo "Error: $state: the reset latch lost its state"
    let valid = 0
  end
end
if v(xtransfer.xcore.xdac.xfer_q) lt v(vdd) - 0.2 or v(xtransfer.xcore.share_q) gt 0.2
  echo "Error: transfer: the xfer or share latch lost its state"
  let valid = 0
end
if v(xtransfer.xcore.xhold.track) gt 0.2
  echo "Error: transfer: the hold switch is not open"
  let valid = 0
end
if v(xtracking.xcore.xdac.xfer_q) gt 0.2 or v(xtracking.xcore.share_q) lt v(vdd) - 0.2
  echo "Error: tracking: the xfer or share latch lost its state"
  let valid = 0
end
if v(xtracking.xcore.xhold.track) lt v(vdd) - 0.2
  echo "Error: tracking: the hold switch is not closed"
  let valid = 0
end
if valid eq 0
  quit 1
end

alter v.xtransfer.vprobe acmag=1
alter v.xtracking.vprobe acmag=1
ac dec 50 100k 10g
set voltage_plot = $curplot
alter v.xtransfer.vprobe acmag=0
alter v.xtracking.vprobe acmag=0
alter i.xtransfer.iprobe acmag=1
alter i.xtracking.iprobe acmag=1
ac dec 50 100k 10g
set current_plot = $curplot

let first = 1
foreach state transfer tracking

  * loop gain from the voltage and current injections
  let a = -{$voltage_plot}.i(v.x{$state}.vprobe)
  let b = {$voltage_plot}.v(x{$state}.vint)
  let c = -{$current_plot}.i(v.x{$state}.vprobe)
  let d = {$current_plot}.v(x{$state}.vint)
  let loop = (b*c - a*d - b)/(1 + b + a*d - b*c)
  let gain = abs(loop)
  let phase = 180/pi*cph(loop)
  let freq = real({$current_plot}.frequency)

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
    echo "Error: $state: the loop gain never falls to unity"
    quit 1
  end
  if gain[0] lt 1
    echo "Error: $state: the loop gain is below unity at 100 kHz"
    quit 1
  end
  let before = cross - 1
  let w = ln(gain[before])/(ln(gain[before]) - ln(gain[cross]))
  let crossover = exp(ln(freq[before]) + w*(ln(freq[cross]) - ln(freq[before])))
  let phase_cross = phase[before] + w*(phase[cross] - phase[before])
  let crossover_mhz = crossover/1e6
  let gain_db = db(gain[0])
  let margin = 180 + phase_cross
  echo "$state: crossover $&crossover_mhz MHz, loop gain $&gain_db dB at 100 kHz"
  if first eq 1
    echo "pm_deg = $&margin"
  else
    echo "pm_tracking_deg = $&margin"
  end
  let first = 0
end
.endc
