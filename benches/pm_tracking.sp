pm_tracking: integrator loop gain while it tracks, CF alone in feedback and CH through the hold switch

vdd vdd 0 {vdd}

iiref vdd iref dc 5u
riref vdd iref 10meg

* trim code 8, offset code 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k
roffset0 offset0 0 1k
roffset1 offset1 0 1k
roffset2 offset2 0 1k
roffset3 offset3 0 1k
roffset4 offset4 vdd 1k

* clock held low, so phi2 is on; the enables only matter to the latches, which the held clock keeps
* opaque, so the tracking state of clocks 1 to 10 comes from the nodesets below
rclock 0 clk 50
rbit bit 0 1k
rshare vdd share 1k
rxfer 0 xfer 1k
rrst rst 0 1k

xbias vdd 0 iref trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset4
+ vrefraw vcm fb sense ibref ibint ibvtoi vref bias
xrefbuf vdd 0 vrefraw vref vref ibref refbuf
xcore vdd 0 clk bit share xfer rst vref vcm vint vintfb sum vout ibint core

* what vtoi hangs on the bias outputs and on vout
* its input is 2 pF of level-shift copy in series with the pair. Its loop is left out, because leakage
* into sum through 1 gohm lifts vint by up to 0.24 V at ff_085C_1v98 in tracking, which rails that loop
* and costs the solver the latch states.
rsense sense 0 5
rvtoi_bias vdd ibvtoi 100k
cvtoi vout 0 1p

* wiring between the blocks
cwire_vref vref 0 60f
cwire_vcm vcm 0 25f
cwire_vout vout 0 25f
cwire_sense sense 0 15f
cwire_fb fb 0 10f
cwire_enable0 bit 0 10f
cwire_enable1 share 0 10f
cwire_enable2 xfer 0 10f
cwire_enable3 rst 0 10f

* the held clock stops the dac, so its average charge, 1 pF at 48 MHz, is drawn through a resistor
* without it the 40 uA feed would lift VREF to about 1.5 V
rdac vref 0 20.833k

* nodes that only capacitors hold get a dc path
* the sum loop through 1 gohm fades below 100 khz
rsum vint sum 1g
rlevel vcm vout 1g

* tian probe between the ota output and the feedback plates
vprobe vintfb vint dc 0 ac 0
iprobe 0 vint dc 0 ac 0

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

* tracking, clocks 1 to 10: share latched, xfer low, hold closed
.nodeset v(xcore.share_q)={vdd} v(xcore.xdac.share_qb)=0
.nodeset v(xcore.xdac.xlatchshare.s)={vdd}
.nodeset v(xcore.xdac.xfer_q)=0 v(xcore.xdac.xfer_qb)={vdd}
.nodeset v(xcore.xdac.xlatchxfer.s)=0
.nodeset v(xcore.xdac.share_n)=0 v(xcore.xdac.share_on)={vdd}
.nodeset v(xcore.xdac.share_on_b)=0
.nodeset v(xcore.xdac.transfer_n)={vdd} v(xcore.transfer)=0
.nodeset v(xcore.xdac.c2_bottom_ground)={vdd}
.nodeset v(xcore.xhold.xlate.s)={vdd} v(xcore.xhold.share_late_b)=0
.nodeset v(xcore.xhold.share_late)={vdd}
.nodeset v(xcore.xhold.track_n)=0 v(xcore.xhold.track)={vdd}
.nodeset v(xcore.xhold.trackb)=0
.nodeset v(xcore.xdac.xshare.mid)=0 v(xcore.xdac.xtransfer.mid)={vdd-0.5}
.nodeset v(xcore.xdac.xc2bottom.mid)={vdd-0.5} v(xcore.xhold.xtrack.mid)=0
.nodeset v(xcore.xdac.vdac)=0 v(xcore.xdac.c2bottom)=0

* in tracking the leakage into sum through 1 gohm can move vint by a few hundred mV at ff_085C_1v98.
* The first pass usually ends with every switch on sum open, as in tracking, so its vint is the guess.
.nodeset v(vint)={guess_tracking_vint} v(vout)={guess_tracking_vint}
.nodeset v(xcore.xhold.held)={guess_tracking_vint} v(xcore.xint.cltop)={guess_tracking_cltop}

* bias levels at typical for the first pass
.param guess_iref=0.74 guess_ncas=1.05 guess_pbias=0.99 guess_pcas=0.71 guess_vcm=0.3
.param guess_vrefraw=0.82 guess_vref=0.82 guess_fb=0.31 guess_sense=0.007 guess_ibint=0.62
.param guess_ibref=1.15 guess_ibvtoi=0.59 guess_refbuf_nbias=0.65 guess_refbuf_ncas=0.95
.param guess_refbuf_pcas=0.92 guess_refbuf_tail=0.3 guess_refbuf_mirror=0.69 guess_refbuf_folda=1.45
.param guess_refbuf_foldb=1.45 guess_int_tail=1.0 guess_int_diode=0.61 guess_int_first=0.62
.param guess_tracking_vint=0.3 guess_tracking_cltop=0.3

.control
set num_threads=1

* the first pass finds the bias levels, and gmin stepping may lose the latch states on the way
* the second starts from those levels with every latch set, and needs no stepping
op
let guess = v(iref)
alterparam guess_iref = $&guess
let guess = v(xbias.ncas)
alterparam guess_ncas = $&guess
let guess = v(xbias.pbias)
alterparam guess_pbias = $&guess
let guess = v(xbias.pcas)
alterparam guess_pcas = $&guess
let guess = v(vcm)
alterparam guess_vcm = $&guess
let guess = v(vrefraw)
alterparam guess_vrefraw = $&guess
let guess = v(vref)
alterparam guess_vref = $&guess
let guess = v(fb)
alterparam guess_fb = $&guess
let guess = v(sense)
alterparam guess_sense = $&guess
let guess = v(ibint)
alterparam guess_ibint = $&guess
let guess = v(ibref)
alterparam guess_ibref = $&guess
let guess = v(ibvtoi)
alterparam guess_ibvtoi = $&guess
let guess = v(xrefbuf.nbias)
alterparam guess_refbuf_nbias = $&guess
let guess = v(xrefbuf.ncas)
alterparam guess_refbuf_ncas = $&guess
let guess = v(xrefbuf.pcas)
alterparam guess_refbuf_pcas = $&guess
let guess = v(xrefbuf.tail)
alterparam guess_refbuf_tail = $&guess
let guess = v(xrefbuf.mirror)
alterparam guess_refbuf_mirror = $&guess
let guess = v(xrefbuf.folda)
alterparam guess_refbuf_folda = $&guess
let guess = v(xrefbuf.foldb)
alterparam guess_refbuf_foldb = $&guess
let guess = v(xcore.xint.tail)
alterparam guess_int_tail = $&guess
let guess = v(xcore.xint.diode)
alterparam guess_int_diode = $&guess
let guess = v(xcore.xint.first)
alterparam guess_int_first = $&guess
let guess = v(vint)
alterparam guess_tracking_vint = $&guess
let guess = v(xcore.xint.cltop)
alterparam guess_tracking_cltop = $&guess
reset
op

* sum at vcm, each latch in its own state
let offset = v(sum) - v(vcm)
let xfer_q = v(xcore.xdac.xfer_q)
let share_q = v(xcore.share_q)
let track = v(xcore.xhold.track)
echo "sum $&offset V from vcm, xfer_q $&xfer_q V, share_q $&share_q V, track $&track V"
if abs(offset) gt 5m
  echo "Error: sum is more than 5 mV from vcm"
  quit 1
end
if v(xcore.xdac.rst_q) gt 0.2
  echo "Error: the reset latch lost its state"
  quit 1
end
if v(xcore.xdac.xfer_q) gt 0.2 or v(xcore.share_q) lt v(vdd) - 0.2
  echo "Error: the xfer or share latch lost its state"
  quit 1
end
if v(xcore.xhold.track) lt v(vdd) - 0.2
  echo "Error: the hold switch is not closed"
  quit 1
end

alter vprobe acmag=1
ac dec 50 100k 10g
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100k 10g
set current_plot = $curplot

* loop gain from the voltage and current injections
let a = -{$voltage_plot}.i(vprobe)
let b = {$voltage_plot}.v(vint)
let c = -{$current_plot}.i(vprobe)
let d = {$current_plot}.v(vint)
let loop = (b*c - a*d - b)/(1 + b + a*d - b*c)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
wrdata loop.txt gain phase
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
let gain_db = db(gain[0])
let pm_deg = 180 + phase_cross
echo "crossover $&crossover_mhz MHz, loop gain $&gain_db dB at 100 kHz"
print pm_deg
.endc
.end
