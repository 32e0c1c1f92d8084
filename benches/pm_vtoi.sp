pm_vtoi: V-to-I loop gain by Tian's method, broken at FB, inside the bias cell, reference buffer and core

.param vdd=1.8

* modulator around the loop
* vac and iac select the voltage or the current injection of the probe at FB
.subckt vtoi_loop VDD VSS PA LEVEL vac=0 iac=0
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

* clock held high, so phi1 stays on and the share latch is transparent with SHARE low, which opens the hold
rclock VDD clk 50
rbit bit VSS 1k
rshare share VSS 1k
rxfer xfer VSS 1k
rrst rst VSS 1k

xbias VDD VSS iref trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset4
+ vrefraw vcm fbb sense ibref ibint ibvtoi vref bias
xrefbuf VDD VSS vrefraw vref vref ibref refbuf
xcore VDD VSS clk bit share xfer rst vref vcm vint vint sum vout ibint core
xvtoi VDD VSS vout fbv sense iout pgnd ibvtoi vtoi

* wiring between the blocks
cwire_vref vref VSS 60f
cwire_vcm vcm VSS 25f
cwire_vout vout VSS 25f
cwire_sense sense VSS 15f
cwire_fb fbv VSS 10f
cwire_enable0 bit VSS 10f
cwire_enable1 share VSS 10f
cwire_enable2 xfer VSS 10f
cwire_enable3 rst VSS 10f

* the held clock stops the dac, so its average charge, 1 pF at 48 MHz, is drawn through a resistor
* without it the 40 uA feed would lift VREF to about 1.5 V
rdac vref VSS 20.833k

* nodes that only capacitors hold get a dc path
* sum follows vint, so the integrator sits at vcm
rsum vint sum 1g
rlevel LEVEL vout 1g

* probe
vinj fbv fbb dc 0 ac {vac}
iinj VSS fbb dc 0 ac {iac}

* pa model
vmeter PA pafeed dc 0
rpa pafeed pamid 0.5
lpa pamid iout 1n
cpa iout VSS 20p

* power ground return
rpgnd pgnd pgmid 50m
lpgnd pgmid VSS 1n
.ends

vdd vdd 0 {vdd}
vpa pa 0 dc 1.0
vlevel bench_level 0 dc 0.4
xv vdd 0 pa bench_level vtoi_loop vac=1
xi vdd 0 pa bench_level vtoi_loop iac=1

.control
set num_threads=1
set keepopinfo
save v(vdd) v(bench_level) i(v.xv.vmeter) v(xv.sense) v(xv.fbb) v(xv.fbv) v(xv.vout)
save v(xv.xvtoi.gate) i(v.xi.vinj)

* level shift, sense resistance and the offset between the bench level and sense, read at 10 to 30 mA
* each point then starts from what the last one read, so it usually needs one operating point
op
let shift = v(xv.fbb) - v(xv.sense)
let rtotal = v(xv.sense)/(i(v.xv.vmeter) + 5u)
let drop = v(bench_level) - shift - v(xv.sense)
set shift = "$&shift"
set rtotal = "$&rtotal"
set drop = "$&drop"
echo "level shift $shift V"

foreach target 20e-3 2e-3 0.5e-3
  foreach pa 1.0 0.4
    alter @vpa[dc] = $pa
    let level = $shift + ($target + 5u)*$rtotal + $drop
    set level = "$&level"

    * the operating point that each ac run keeps gives the current reached; one more run if it is 1% off
    set reached = 0
    foreach attempt 1 2
      if $reached = 0
        alter @vlevel[dc] = $level
        ac dec 40 1k 1g
        set sweep = $curplot
        setplot previous
        let iout = i(v.xv.vmeter)
        if abs(iout/$target - 1) < 0.01
          set reached = 1
        else
          let level = $level + ($target - iout)*$rtotal
          set level = "$&level"
        end
      end
    end
    let rtotal = v(xv.sense)/(iout + 5u)
    let drop = $level - $shift - v(xv.sense)
    set rtotal = "$&rtotal"
    set drop = "$&drop"

    * regulation, and the current reached
    let valid = 1
    let miss = abs(v(xv.fbv) - v(xv.vout))
    let iout_ma = 1000*iout
    let gate = v(xv.xvtoi.gate)
    echo "point $target A at $pa V: iout $&iout_ma mA, gate $&gate V, fb misses vout by $&miss V"
    if miss > 5m
      echo "Error: the loop has lost regulation"
      let valid = 0
      let halt = regulation_lost
    end
    * a closed hold would tie vout to vint at the pedestal, 0.15 mA or more from every target, so the
    * current check also shows that the hold is open
    if abs(iout/$target - 1) > 0.05
      echo "Error: the bench level missed the current, or the hold is closed"
      let valid = 0
      let halt = current_missed
    end
    set valid = "$&valid"
    setplot $sweep

    * tian's loop gain
    let tv = -v(xv.fbb)/v(xv.fbv)
    let ti = -(1 + i(v.xi.vinj))/i(v.xi.vinj)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let magnitude = mag(loop)
    let phase = 180/pi*cph(loop)
    let freq = real(frequency)

    * unity crossings, interpolated on a log frequency axis; the margin is the worst of them
    let count = length(magnitude)
    let crossings = 0
    let crossover = 0
    let pm = 360
    let k = 1
    while k < count
      if magnitude[k-1] >= 1 and magnitude[k] < 1
        let x = ln(magnitude[k-1])/(ln(magnitude[k-1]) - ln(magnitude[k]))
        let margin = 180 + phase[k-1] + x*(phase[k] - phase[k-1])
        if crossings = 0
          let crossover = exp(ln(freq[k-1]) + x*(ln(freq[k]) - ln(freq[k-1])))
        end
        if margin < pm
          let pm = margin
        end
        let crossings = crossings + 1
      end
      let k = k + 1
    end
    let low_db = db(magnitude[0])
    echo "point $target A at $pa V: loop gain $&low_db dB at 1 kHz, $&crossings unity crossings"
    if crossings = 0 or magnitude[0] < 1
      echo "Error: no unity crossing"
      let halt = no_crossing_found
    else
      if $valid = 1
        let crossover_mhz = crossover/1e6
        echo "pm_deg = $&pm"
        echo "crossover_mhz = $&crossover_mhz"
      end
    end
  end
end
.endc
