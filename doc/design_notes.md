# Design notes

Each entry is a failure met while the modulator was built, with its cause and the fix. Figures are from schematic simulations in ngspice unless an entry says extracted.

## Sequencer in d_cosim

The first co-simulation converted the code with its bits reversed. d_cosim hands the first pin of an instance vector to the leftmost bit of the Verilog port, so a descending `[11:0]` port put CLK on bit 11. The wrapper `rtl/sequencer_cosim.sv` now declares ascending vectors and reassembles the code bit by bit.

The sequencer must start from a known count, yet keep running while RESETN is low. The first rising edge of a reset loads clock 12, so the next falling edge latches the code, and the count then runs on. The load is written as the else branch of the count update, so an unknown flag after power-up also loads clock 12 in simulation.

## Simulation time

With a d_cosim instance in the deck, ngspice cuts the truncation tolerance to 1 and takes twice the time points. The decks set `.option xtrtol=7`, which halved the run time of a full-scale transient and moved its current by 0.08%.

The kit-cell sequencer ran at 330 CPU-seconds per simulated microsecond with a 50 ps print step, because the print step also caps the time step. A 1 ns step brought it to 73 s/us.

## Trim

A mismatch sample whose full scale at trim code 8 was 13 % high asked for a code below 0, and the trim search stopped with an error, so the sample gave no figure. The search now takes the end code, and the full-scale row judges what that die gives.

## Benches

The first settling measure took the largest instantaneous deviation of the current from its final average and gave 13.6 % on the rising step. Almost all of it was the glitch that every transfer repeats, when VINT is kicked and the V-to-I loop follows it. The error is now taken against the same phase of the last settled update (`python/shodac/settling.py`), which gives 0.14 % and 0.25 % at typical. The glitch itself stays open.

The dnl bench first failed with an unknown subcircuit, because its cell list left out vtoi, which the whole modulator instantiates. The list now names all four cells.

The pm_refbuf deck first printed `pm_deg = 0` when it found no unity crossing, which a minimum limit would have read as a figure. It now ends in an ngspice error and prints no figure.

## Offset against the gain trim

Two of five mismatch samples of the transfer bench miss the 5 % limit, with 1.70 mA and 1.36 mA at code 0 (8.5 % and 6.8 % of full scale). The offsets of VCM against the level shift and of the two amplifiers appear at SENSE, where 1 mV is 1 % of full scale, and the trim corrects only the gain. No fix is built yet. It needs an offset adjustment apart from the gain trim, which changes the plan.

## Starting state

An `.ic` on VINT alone left the charge on CF undefined, because SUM floats in the operating point. The first update then jumped to 0.68 V and the current to 60 mA. The benches set SUM to VCM as well.

VREF climbs to about 1.5 V whenever the DAC draws no charge, because the 40 uA feed exceeds the 33 uA that the reference buffer can sink. The clock is always running in the benches, and they start VREF from `.ic`.

The runs started from VCM = 0.300 V, while the bias cell gives 0.306 V at typical and follows the resistor corner by up to 15 %. VOUT then began below FB, the V-to-I loop stayed off for two updates, and the code-0 reading of the confirming trim run still carried 0.56 mA of recovery in its window. Every run of the modulator now starts from VREF and VCM taken from an operating point of the bias cell and reference buffer at the run's own corner and codes.

## Bias network and reference buffer

The pfet_01v8 threshold of 1.0 to 1.15 V left no room for cascode bias at 1.62 V. Every PMOS of the bias network and the reference buffer is an lvt device.

The reference buffer's tail came out at 57 uA instead of 48 uA, because the narrow bias diode showed a narrow-width effect. The diode is now one finger of the tail.

At 0.70 V input (fast corner) the tail had too little headroom. The input pair was widened to 80 um, which leaves 0.28 V on the tail at every corner.

## DAC and integrator

The first OTA had little gain, because the 1 to 2 um wide devices showed high narrow-width thresholds and the long input pair left its drain no headroom. Wider units (pfet 4/1, lvt pair 40/1, lvt nfet 2/1) fixed it.

The integrator loop had 52 degrees of margin, because the nulling resistor was below 1/gm2 and left the Miller zero in the right half plane. It is now 5.8 kohm in ten segments with 0.37 pF, which gives 71 to 80 degrees over the corners.

VINT dipped by 65 mV when the transfer switches opened, from the charge of the switches on the VINT side. CL keeps its bottom plates on VINTFB, reset shorts the plates through VINTFB, and the VINT-side transfer switch is a 5 um nfet alone. The dip is now about 40 mV and the start of the transfer still kicks VINT by about 50 mV, so every update leaves a short glitch on the output current.

The MSB came out 2.1 LSB heavy because C2's bottom plate reached ground through a switch while C1's was tied to ground, so the share switch's charge split unevenly between them. C1 and Cd now have the same always-on bottom-plate switch, which brought the error to 0.5 LSB.

The antiphase dummies on the share switch release, when they turn on, a charge set by the two voltages before the share. That is a nonlinear error of 3.2 LSB INL in vdac at typical. Held off, the dummies give 0.24 LSB INL but 1.74 LSB DNL at ff_085C_1v98, so they stay. The systematic DNL with mismatch off is 0.44 to 0.88 LSB over the corners, above its 0.2 LSB budget, and is open.

At ff_085C_1v98 the non-overlap gap was 0.46 ns and the discharge lasted 8.6 time constants. Longer gap and delay inverters give 0.60 ns and 11.7 time constants.

With the default tolerance vdac carried about 0.5 mV of numerical noise, which read as 1.6 LSB of DNL. The dnl bench runs at reltol 1e-4 and skips the first update after reset.

The pm_integrator bench cannot hold the transfer state with the bias cell in the deck. The bias cell needs gmin stepping to find its operating point, and gmin stepping discards the `.nodeset` on the latches. The bench feeds VCM and IB from bench stand-ins of the bias cell and ends in an error when the XFER latch is not set or SUM is more than 5 mV from VCM.

## V-to-I converter

The first OTA crossed over at only 0.52 MHz at the zero-code pedestal. The tail was doubled to 20 uA, the pair widened and the Miller capacitor cut to 0.2 pF, which gives 1.2 MHz or more at every corner.

The input pair ran in triode at ff_085C_1v98 (0.10 V across it), and the pedestal loop gain fell to 8 dB. Its n-well is tied to VDD, so body effect lifts the tail.

The full-scale loop gain was 57 dB. The mirror and the PMOS current sources are now 2 um long. A 2 um second stage cost 13 degrees of margin, so it stays at 1 um, sized against the mirror to remove a 0.5 mV systematic offset.

An early phase-margin run gave 49 degrees because the bench drove VINT from the 63 kohm VCM node. The bench now holds VCM with a large capacitor, so that VINT is as stiff as the integrator output that drives it.

## Output hold

The first hold closed at phi1 of clock 1, 2 ns after the reset switches of clock 12 opened. Their charge still moved VINT by 20 mV at that moment, so VOUT took a 1 mV step at every update and IOUT carried 0.23 mA (1.15 % of full scale) peak to peak at code 1023. A latch that copies the share enable during phi2 now holds the switch open until phi2 of clock 1, when VINT has settled, and the ripple fell to 0.17 % at typical.

With the switch alone between VINT and CH, the integrator OTA saw 4 pF when the hold closed. Its tracking loop rang, and VOUT overshot a full-scale step by 18 mV (3.6 mA at IOUT). A 5 kohm res_generic_po in series with the switch isolates the OTA from CH above 8 MHz and turns each update into a 20 ns exponential at VOUT, so the step no longer overshoots.

## Start-up

The first start-up run from zero supply never drew any output current. The cascode gate of the reference diode comes from a mirror of the reference itself, so with no current anywhere the cascode stayed off and the IREF pin rose to 50 V in the bench. Every earlier bench had found the working state through its operating point. A diode-connected nfet from IREF to the cascode gate now lifts it until the reference conducts, and is reverse biased by about 0.3 V afterwards. The bias network then settles with time constants near 1 us (VCM and VREFRAW through their decoupling), so RESETN must stay low for 5 us after the supply has risen.

## Share switch without dummies

With mismatch off the dnl bench gave 0.49 LSB at typical. Above about 0.5 V the channel of the share switch's dummy pfet added about 45 fF to each sharing node while it was on, which bent vdac. A share switch between two equal nodes draws its channel charge from both as it closes and returns half to each as it opens, so the dummies were removed. Without them the fast corner read 1.66 LSB, because lvt nfets leak several nanoamps at 85 C once a node nears 0 V, so every nfet on the sharing nodes is now a regular-Vt device. That halved the switch conductance near 0.75 V at ss_m40C_1v62 (514 uS), and the pfets of the switches now sit in an n-well on VREF, which removes their body effect and restores 991 uS.

The n+ junctions on each node lose about 3 fF from 0 V to VREF/2, and each femtofarad there costs about 0.24 LSB at the MSB. A 5 um charge nfet and a 3 um transfer nfet keep each node within 0.7 fF. A 20 um charge pfet left C1 0.096 % short at ss_m40C_1v62 and a 30 um one raised the gain by 1.1 %, so 24 um was chosen. The systematic DNL is now 0.054, 0.084 and 0.078 LSB at tt, ss and ff.

The dnl bench read 0.096 LSB at ss_m40C_1v62 while VREF was still settling from its nominal `.ic`, because the switch wells on VREF couple its movement into the nodes. The bench now starts VREF from an operating point of the bias cell and buffer under the DAC's average load. Every looser simulator setting that was tried moved the readings by more than 0.02 LSB (reltol 2e-4, trtol 15, bypass, chgtol), so the bench keeps reltol 1e-4.

## V-to-I amplifier

The first cut's amplifier offset was 2.99 mV at one sigma, because a 40 um2 lvt pfet pair alone gives 2.4 mV (10.9 mV um) and the 16 um2 mirror added as much again. A 480 um2 pair with a 48 um2 mirror still gave 1.02 mV, since the mirror's gm was 0.62 of the pair's. The pair is now 640 um2 a device and the mirror 72 um2 with l = 6 um, on a 25 uA tail, for 0.76 mV over 20 samples. The larger devices put the mirror pole near 17 to 30 MHz and cut the full-scale margin to 50 degrees at ff_085C_1v98, which a 0.54 pF Miller capacitor with a 10 kohm nulling resistor restored to 73 degrees.

The larger pair puts about 0.9 pF on FB. Fast steps of SENSE reach FB through the 2 pF bypass of R_ls, divided by that capacitance, and the rest follows through R_ls with a 170 ns tail, so a full-scale code step overshot by 1.3 mA and dipped 2 mA below its level at the next update. A larger bypass made the tail slower and broke settling. The same network, with no current in it, now sits in front of the reference input, so both inputs see the same division and the step is monotonic.

Hand mismatch runs without the kit's spinit drew different samples and read optimistic offsets. The kit's spinit must be copied as `.spiceinit` for such runs.

## Drawn core

The first array had the top-plate stubs of one column cross between rows and short C1 to Cd, and the met3 via pads were wider than the 0.4 um lanes. Each row's straps are offset by 0.75 um, and the lanes and their shields are 0.5 um wide. vdac came out 1.6 fF above the other two sharing nodes because only its row had no share-switch half and carried a jumper. The share switch and its off twin are now split half per row, and a table of lane trims leaves 0.007 fF between the three nodes (extracted).

A via stack on a well tie touched the VOUT bus and shorted it to VDD, which LVS found. The tie now has its own bus height.

Logic laid out in tall rows 40 to 60 um from the switches left C1 7 % short of VREF at the end of phi1 at ss_m40C_1v62, extracted, because the wiring slowed the discharge and charge delay chain. Moving the logic beside the switch rows brought this to 2.1 %.

## Integrator amplifier at 40 um2

Mirror loads of 40 um2 a side, with a second stage of the same unit to keep the systematic offset out, put a large gate capacitance on the first-stage node, and the old compensation left 31 to 55 degrees in the transfer phase. The load units are now 13.4/1 lvt devices in weak inversion, 10 uA moved from the second stage into the tail, and the Miller capacitor and nulling resistor were retuned. A nulling resistor above about 4 kohm flattens the loop gain near the crossover at ss_m40C_1v62 and took the margin down to 29 degrees.

On the drawn core the fast corner lost 11 degrees (62.1 to 50.9), mostly to 92 fF of capacitor bottom plate on VINTFB. An 18 um Miller capacitor (0.65 pF) restored 61.5 degrees at ff_085C_1v98, extracted.

The offset of this amplifier is still about 3 mV at one sigma by the kit's mismatch constants (2.4 mV from the 40 um2 lvt pair, 1.8 mV from the load referred to the input), against the 1 mV planned. A pair near 300 um2 a device would be needed, which loads SUM. The offset trim spans about 2.4 sigma of the total offset at SENSE, and the error on mismatch is judged on the fullscale samples.

## Phase-margin decks on the extracted core

The integrator margin deck first held both states in one deck, each copy of bias, buffer and core inside a subcircuit. The extracted core is flat, so its inner nets are named xdac_share_qb rather than xdac.share_qb, and signoff renames probes only under a top-level instance. The nodesets inside the copies failed with a syntax error. The transfer and tracking states are now two flat decks (pm_integrator and pm_tracking). pm_vtoi no longer reads the hold switch's gate: a closed hold would tie VOUT to the pedestal, so the check on the current reached at each point covers it.

The bias cell and buffer in these decks need two operating points. From typical guesses the solver fell back on gmin stepping at ss and ff and flipped the enable latches, so a first pass finds the bias levels and a second starts from them with every latch set. With the real V-to-I converter in the integrator deck, the leakage into SUM through 1 Gohm (about 240 pA at ff_085C_1v98) lifted VINT by 0.24 V in tracking and railed that loop, so the deck carries the converter's input capacitance and its loads on the bias outputs instead.

## Offset taps

With the new amplifier and VCM at the old top of R_cm, code 0 gave 0.753 mA at typical (schematic, whole modulator at code 0 in a hand deck). The mirror now feeds the top of 31 taps of 100 ohm, and tap 16 sits 103 ohm below the old 60 kohm, which gives 0.649 mA. Each offset code moves the pedestal by 0.1005 mA.

## Power-up

The start-up bench found 29.6 mA during the supply ramp, at 0.73 us. While VDD rises, VINT and VOUT float near 0.1 to 0.25 V, and VCM and the level shift have no current yet, so the V-to-I loop asks for VOUT over 5 ohm as soon as its amplifier has a bias. Two 3.5 pF MIM units from the amplifier's bias line to VDD hold its PMOS devices off until the 5 uA bias has charged them, about 1 us, and the peak in the first 3 us fell to 0.21 mA.

## Drawn core against the changed DAC

After the DAC lost its share-switch dummies and gained regular-Vt nfets on the sharing nodes, pfet wells on VREF and 5 um and 24 um charge switches, the drawn core no longer matched it (82 against 89 nfet_01v8, 20 against 10 lvt nfets in LVS). The extracted netlist then kept the layout's own net names, so the nodesets of the core-alone deck failed with a syntax error and the sharing bench found no capacitance on its nodes. The switch rows were redrawn, with the pfet wells tied to VREF, and both benches ran unchanged once LVS matched.

## Extracted timing of the phase logic

Wiring of 25 to 40 fF on phi1, phi1b, phi2 and phi2b roughly doubled the phase-logic delays at ss_m40C_1v62. The gaps grew to 2.3 ns and phi1d to 4.0 ns, which left phi1c at 3.75 ns and C1 2.2 % short. Shorter channels in the gap inverter (0.4 um), the discharge chain and the charge stage bring the extracted core to gaps of 1.24, 0.76 and 0.56 ns, phi1d of 19, 14 and 10.5 time constants, and C1 within 0.093 % of VREF at the end of phi1c, at ss, tt and ff. The core schematic alone, without that wiring, now has gaps of 0.2 ns at ff, so only the extracted core is judged.

## Bench log check

The first dnl run on the extracted core failed its log check on "Dynamic gmin stepping failed", although ngspice's true gmin stepping then completed the operating point. A stepping failure now counts as trouble only when no stepping of the same point completes within the next lines; a test covers both cases.

## Simulation time of the drawn core

The extracted core runs about 1.7 times slower than its schematic (90 against 54 CPU-s for 600 ns of the settling deck on a loaded machine). Dropping the 372 coupling capacitors under 0.1 fF, 0.8 % of the wiring capacitance, changed nothing, so the cost is in the devices. The idle bench runs on the KLU solver (463 s instead of 791 s, same time points and figure), but on the whole modulator with the co-simulated sequencer KLU takes 28 % more Newton iterations and is slower. Looser tolerances moved the full scale by 0.05 to 0.5 mA. The dnl bench keeps reltol 1e-4 at the corners, where the systematic DNL is judged against 0.2 LSB, and runs its mismatch samples at the default tolerance, which took 2.7 to 3.6 minutes a sample in the sign-off run, against 9.9 minutes for the typical corner at reltol 1e-4. On the schematic core the default tolerance moved the reading by 0.05 LSB. On the extracted core one sample read 6.53 LSB at the default tolerance and 6.97 LSB at reltol 1e-4 in a hand run, which may include a different mismatch draw, so the tolerance of the samples must be checked again once the coupling below is removed.

The layout draws most transistors as several fingers, and Magic extracts each finger as a device, so the extracted core carries 325 transistors where 187 distinct devices exist. `python/shodac/merge.py` joins fingers that share model, length, gate, body and both channel ends into one device with the widths, finger counts and junction areas added, and leaves every capacitor as extracted. The modulator's benches simulate that netlist (signoff's `extracted` key), which cut 600 ns of the settling deck from 91 to 65 CPU-s and moved the integrator margin by 0.13 degrees. A joined device draws one mismatch sample for its whole area, which is what the fingers together give.

The first sign-off run on the drawn core spent 15 to 33 minutes on each full-scale run, because half of the trim searches ran a second confirming run. Its codes differed from the first choice by one step, which is the rounding of the two-point estimate. A second confirming run now follows only when the first points more than one code away.

The start-up windows were 2.75 us, shorter than the 3 us that settle_us may reach. They are now 3 us and one update.

## Crossed corners

These runs used the circuits of commit 9e04600 (unchanged since 5a9a2b9) with the extracted core before its fingers were joined. Each block's shortest bench was run once outside CI at four crossings that the specification's ranges allow (`make crossed BENCH=name`, `benches/crossed.toml`, extracted core): ss at -40 C and 1.62 V with res and cap low, ff at 85 C and 1.62 V with res and cap high and low, and ss at 85 C and 1.98 V with res and cap high. Nothing failed.

| Bench | Worst figure | Where | Limit |
|---|---|---|---|
| pm_refbuf | 94.4 deg | ss_m40C_1v62_rlow | 55 deg |
| pm_vtoi | 72.2 deg, 1.38 MHz at 0.5 mA | ff_085C_1v62_rlow | 55 deg, 1 MHz |
| pm_integrator | 62.1 deg | ff_085C_1v62_rlow | 55 deg |
| pm_tracking | 74.1 deg | ff_085C_1v62_rlow | 55 deg |
| dac_timing | gap 0.76 ns, phi1d 10.9 tau, C1 0.023 % short | ss_085C_1v98_rhigh, ff_085C_1v62_rhigh | 0.5 ns, 10 tau, 0.1 % |

The same benches on the schematic core before the offset taps and the drawn core gave the same picture (pm_vtoi 72.2 deg and pm_integrator 62.3 deg worst, both at ff_085C_1v62_rlow).

## Coupling between the sharing nodes

The first dnl run on the extracted core read 6.9 LSB at tt_027C_1v80 with mismatch off, against 0.06 LSB on the schematic, and 6.2 to 7.3 LSB on every mismatch sample. The one-hot weights grow by 2.0135 a bit instead of 2, which is a ratio error of 1.35 % per share. The extracted netlist holds 7.3 fF between c1top and vdac, mostly the interdigitated drain and source strips of the share switch halves and the partner bus that runs beside each node bus in the switch rows. A coupling capacitance Cc between the two nodes stores no charge across a share, because the share shorts it, but while C1 is discharged and recharged in phi1 it moves charge onto the floating C2 node. At the next share C1 then acts as C1 + Cc and C2 as C2 - Cc, a ratio error of 2 Cc / Cu (1.46 %), and the MSB weight comes out 6 to 8 LSB too large. The sharing_nodes row compares only each node's total capacitance, so it did not see this.

The partner bus was moved above the diffusion and the share switch's drain and source strips were left in li with one met1 pad each, on their own node's bus. That took the coupling to 3.4 fF and the dnl reading at tt_027C_1v80 to 3.04 LSB, 0.9 LSB a femtofarad as expected. Extracting single devices in Magic showed what remains. The li strips of a switch finger face each other across the gate with about 0.064 fF a micrometre of nfet width and 0.045 fF a micrometre of lvt pfet width, so the 10 um nfet and 30 um pfet of the share switch hold about 2 fF between their terminals however they are folded. Wider spacing between the strips and the gate saved 0.4 fF only. Shielding the array's stub crossings with a met3 plate over met2 lanes saved 0.02 fF, so it was not kept. The switch cannot shrink, because it must settle the share within phi2 at ss_m40C_1v62.

The coupling is therefore balanced rather than removed. Since it acts as Cc moved from C2 to C1, vdac carries 2 Cc more capacitance to ground than c1top, on a met3 plate over a VSS met2 plate above the switch rows (11.5 by 3 um), with the lane stubs retuned. Both the coupling and the plate are wiring that Magic extracts, so the balance holds at every corner of the simulation. The sharing bench now prints the coupling and compares c1top with vdac less twice the coupling (coupling 3.37 fF, effective difference 0.05 fF). The dnl bench then read 0.019 LSB at tt_027C_1v80 with mismatch off (`signoff sim signoff/shodac.toml dnl --corner tt_027C_1v80 --samples 0`, extracted core).

## Tolerance of the dnl samples

The mismatch samples of the dnl bench ran at the default reltol of 1e-3 to save time. On the balanced layout they read 0.10 to 1.13 LSB on the first ten samples, while the corners, at reltol 1e-4, read 0.02 to 0.08 LSB. Sample 4 (1.13 LSB) read 0.043 LSB when its deck was run again at reltol 1e-4. The error comes from the nodes that are charged to VREF: Newton's tolerance leaves them about 1e-3 of VREF off when their switch opens, and the shares carry that into vdac, so it is not a small share of each reading but up to a whole LSB. Every dnl run now uses reltol 1e-4, which takes about 2.3 times as long (7.1 against 3.1 CPU-minutes a sample at tt). The random DNL that the earlier schematic samples showed (0.3 to 0.7 LSB) was most likely the same numerical error.

## Where the simulation time goes

The time points of a modulator run sit in the first 5 ns after each clock edge, at steps of 0.05 to 0.2 ns. The PA model does not set the step: without its two inductors (a diagnostic deck only) the accepted and rejected points were the same. A 5 ns maximum step saved 3 % of the points and moved a reading by 0.0045 mA, and Gear integration took 46 % more points, so neither was kept. The static VCM tap multiplexer of the bias cell, 62 pass nfets and 20 inverter devices, adds 450 of the 2098 circuit equations and costs about 42 % of every modulator and dnl run at the same time points (50.6 against 30.0 CPU-s for 530 ns of the trim deck with the tree replaced by a resistor in a diagnostic copy). A pedestal trim with fewer devices, such as a 5-bit current into R_cm, is the next step for the CI time. At reltol 1e-4, loosening trtol from 7 to 70 moved the dnl reading at tt from 0.019 to 0.234 LSB, so the dnl readings need both the tight tolerance and the default step control.

The start-up bench releases RESETN while VREF is still about 2.7 % low and rising with a time constant near 1 us, which is why settle_us is 1.61 us after the first release and 0.87 us after the restart. The 5 us wait after power-up therefore stays. The full scale at 0.4 V is read on the third update after the PA step, which agrees with the fourth within 0.002 mA at all three corners. The trim readings keep their updates: code 0 from `.ic` still moves 0.024 mA between its second and third update, code 128 needs four after its step and code 1023 five.

## Integrator amplifier, second attempt at 1 mV

The kit models mismatch as a threshold shift alone, with 10.89 mV um for pfet_01v8_lvt, 5.456 for nfet_01v8_lvt and 3.356 for nfet_01v8, so the 40 um2 amplifier read 2.62 mV at one sigma on the schematic and 2.14 mV on the drawn core (30 samples of a new operating-point deck). A second cut with a 480/1 lvt pair, regular-Vt 12/2 loads, a 2.6 pF Miller capacitor and a 2.6 kohm nulling resistor read 0.835 mV (schematic) and 0.901 mV (drawn), with margins of 64 to 87 degrees and function, INL and ripple at tt of 3.37 %, 0.17 % and 0.12 % on the drawn core. Its loop crosses over at 14 to 18 MHz instead of 45 to 53 MHz, because the pair's 0.8 pF of gate brings the mirror pole down to 54 to 68 MHz, and that is far from the 80 MHz that lets the transfer settle within phi2. INL at tt rose from 0.06 % to 0.18 %, which points at the slower transfer, and the core-alone deck lost its operating point at ss_m40C_1v62. The cut was not taken into the design because only tt had been run on the whole modulator. The next attempt keeps the transfer speed: a larger tail current for the larger pair, or the offset taken out by the trim range instead of the amplifier (a wider tap range).

## Model parameter reader

In Icarus 13 a `case` on a string variable failed at run time ("VVP ERROR: %cmp/u operand width mismatch"). The reading task stopped, yet the simulation went on with the nominal parameters and exited 0. Associative arrays are not supported either. The reader now looks each name up in a list through a chain of comparisons, the rtl and model benches fail on any error or fatal line of Icarus, and tests give the model a bad, a partial and a missing parameter file.

## Reset of the sequencer's count

The update count has no reset, because the sequence must keep running while RESETN is low. On the gate netlist from an all-unknown start, SHARE, XFER and RST therefore stay unknown, while the RTL passes only because Icarus takes an unknown `armed` flop as false. In silicon the count powers up in one of its 16 states, and 12 to 15 wrap to 0 at the next edge, so the phase of the sequence at release is arbitrary as after any reset of arbitrary length. The reset test therefore starts the gate netlist and the RTL from each of the 32 states of `armed` and the count and counts unknown outputs in every run, and the RTL also from all-unknown. The testbench's own reference first kept the last code through a reset, so the expected level stayed at full scale (30 failures in its first run), and now converts zero in reset as the sequencer does.

## Fitting the model

The hold follows vint with a time constant near 40 ns, longer at ss, and the model switches at once, so it reads 0.24 to 0.84 mA high in the update after a code step. The model bench holds each compared code for three updates. In phi1 of clock 11 vint sits 0.13 to 0.17 mV above its tracking value, because the hold switch opens then, so the fit takes vint as its mean over clocks 4 to 10 and vout as its mean over clock 12. With doubling one-hot codes alone vint grows in proportion to vdac and the pole cannot be told from the gain (a fit with only a final fall from 512 to 0 gave 0.227 and 0.1269 and missed code 1023 by 0.41 mA), so the core run steps to full scale first. That step also covers the integrator's slight nonlinearity at ss_m40C_1v62, where a fit up to code 512 left code 1023 0.35 mA low. At the default tolerance the LSB weight read half its size at ff_085C_1v98, so the core run uses the dnl bench's reltol 1e-4. The V-to-I sweep needs gmin stepping at every point, so it runs in 2 mV steps about VCM. The model leaves out the hold's tracking lag and the integrator's curvature, which leaves about 0.1 mA at ss.

## Code 0 at the fast corner

In the CI run on commit 268dc5a the transfer bench read code 0 with 0.51 mA peak to peak within its last update at ff_085C_1v98, against 0.024 and 0.030 mA at tt and ss. A hand rerun of that run's deck up to 1.1 us, with its own `.spiceinit` and IOUT, VOUT, VINT and VREF written out, shows why. The `.ic` sets VINT, VOUT, SUM and VREF but leaves the V-to-I converter to its own start, and at ff the array stays cut off (IOUT near 0.2 uA) for the first two updates while VOUT already sits at its level (0.2838 V, 1 mV peak to peak). In the third update, which the bench reads, IOUT is still rising from 0.28 mA to 0.79 mA, so the reading of 0.653 mA is not settled. Settled, code 0 would read about 0.77 to 0.79 mA, or 3.9 % of full scale against the 5 % limit of the function rows, where the run printed 3.27 % at ff. The first code needs more updates, or an `.ic` that starts the V-to-I loop conducting, before the reading counts. The bench now holds it for five updates (below, under the second pass on sign-off time).

## Model linearity record

The first 1024-code record on the model read a DNL of 0.80 LSB at the step from code 0, because code 0 was read three updates after the model's reset state, before it had settled. Code 0 now first settles for as many updates as in the comparison, and the record reads 0.019 LSB.

## Loop gain of the reference buffer

The loop-gain plot drawn for the datasheet shows the reference buffer's loop gain flat at about 20 dB below 100 kHz (the pm_refbuf deck prints a DC loop gain of 9.6, 10.7 and 11.8 at ss, tt and ff), where a folded-cascode follower would be expected near 60 dB. An operating point of the bias level deck of the CI run at tt gives VREF 0.7875 V against VREFRAW 0.7853 V, 2.2 mV apart, so the whole modulator does not show the 9 % error that a loop gain of 10 would leave. Either the deck's loop break reads the gain low or the buffer's DC accuracy comes from elsewhere, and that has not been found. It must be settled before the reference buffer is drawn.

Worked out since from the deck and the cell: the buffer is a single-stage folded cascode whose output is VREF itself, and the DAC charges about 1 pF from VREF every clock, which the deck loads as 20.8 kohm to ground. That load, not the cascodes, sets the buffer's output resistance, so the loop gain is about gm x 20.8 kohm (the pair at 24 uA in weak inversion, near 0.6 mS), 10 to 12. The 40 uA feed from the bias cell carries the average load, so the output stands at about 40 uA x 20.8 kohm = 0.833 V before the loop acts, and the loop only corrects the difference from VREFRAW: (0.833 - 0.785) / (1 + 10.7) = 4 mV, where 2.2 mV was read. The buffer's DC accuracy therefore rests on the feed matching the DAC's charge, which both scale with IREF and with the MIM capacitance only through the load, and the trim at 27 C takes out what is left. With no load at all (an operating point of the bias cell and buffer without the DAC) the feed lifts VREF to 1.44 V, so the buffer must not run without its DAC.

## Offset trim by current

The VCM tap multiplexer of the bias cell (a five-level tree of 62 nfets with ten inverters, 82 devices) carried no current, but every one of its devices was evaluated at every solver iteration, and device evaluation takes about two thirds of a modulator run (ngspice's `acct` on 600 ns of the trim deck: 18.4 s of 27.3 s in the load). The offset trim is now a 5-bit current: binary pfet sources of 1/16 to one 5 uA unit from the bias cell's pbias mirror, each behind a pfet switch, feed a resistor at the foot of R_cm, and VCM is the top of R_cm. The eight 5 uA units of the reference feed became one device of the same total width. The bias cell went from 134 to 58 transistors, and the first trim deck of the fullscale bench at typical, with the kit's spinit, ran in 144.6 CPU-s against 202.7 before (29 % less); at the same codes the two cells read 3.5653 against 3.5614 mA at code 128 and 21.3218 against 21.3137 mA at code 1023. Device bypass (`.option bypass=1`) saved another 15 % but moved the code-128 reading by 0.15 mA, so it is not used.

The trim resistor first got 1/32 of a unit for its LSB source (W = 1.25 um); the narrow-width effect made that source 10 % strong, and the step from code 15 to 16 was 0.34 mV against 0.57 mV for code 0 to 1. The sources then took 1/16 to one unit at L = 20 um (W = 2.5 to 40 um), which added 1550 um2 of gate to pbias. pbias charges through its 40/20 diode, near 30 uS, and sets how fast the bias network comes up: in a whole `signoff run` of the working tree the start-up bench at ss_m40C_1v62 read 0 mA at code 0 just before the first release and IOUT still rising by 0.05 mA an update at the end of the release window, so its settle_us of 2.59 us was read against a level that had not settled. The sources are now short (L = 20, 10 and 5 um for bits 0, 1 and 2 to 4, W at least 2.42 um, 160 um2 of gate), and the widths of bits 2 to 4 are set at typical against bit 0. Operating points of the bias cell with the reference buffer read 0.715 mV a code at typical (code 15 to 16: 0.705 mV), 0.745 and 0.676 mV at ss and ff (code 15 to 16: 0.658 and 0.593 mV), and VCM 306.01 mV at code 16 at typical.

The step is about 0.7 mV rather than the planned 0.5 mV. The offsets at SENSE sum to about 2.6 mV at one sigma on the drawn core (the integrator amplifier gives 2.1 mV against the planned 1 mV, see above), so 32 steps (-11.4 to +10.7 mV about code 16 at typical) span four sigma, where 0.5 mV steps covered three and left sample 9 of the CI on commit 268dc5a beyond code 0. This is the third attempt at the error on mismatch, and the CI run on commit ddff9b5 met it on all ten samples (3.49 % worst, sample 3). With 0.65 mV steps (the 1/16-to-one-unit sources at L = 20 um) all ten samples of the whole `signoff run` of the working tree met it, 3.55 % worst at code 0 or 128. The half step leaves 0.07 mA of pedestal error, inside the 0.5 to 0.8 mA that the V-to-I loop's crossover is checked for.

## Sign-off time, second pass

The landing CI of commit 7b72d5e did not finish within two hours: the spec check alone took 5679 s, and the planted faults ran after it. Its run order shows why the wall time exceeded the CPU time over eight: signoff queues runs in the order of the rows, the specification's rows first, so the three start-up runs (26 minutes each) began 57 minutes in and ran for the last 17 minutes beside little else. Besides the offset trim above:

- fullscale, transfer and startup each ran their own trim search at every corner, three times the same two runs for one die. The first of them now runs it and writes the outcome beside the bench folders under a key of everything the search reads (corner, header with its mismatch seed, netlist without comment lines, top level, fixture, sequencer, the Python of the search); the others wait on a lock and read it. The confirming run always holds full scale for three updates at 0.4 V on the PA node, which the fullscale bench needs at typical. `signoff sim` of transfer, fullscale and startup at ff_085C_1v98 ran one search (6 minutes) for the three.
- The model bench runs the whole modulator's five codes beside its block runs, and its core run beside the V-to-I runs, up to three ngspice runs at once. signoff reruns a planted fault's row two runs at a time, so the fault on the model row ran its three corners in two rounds (18.5 minutes after a 56-minute spec check in a whole `signoff run` of the working tree at 20:14, 4445 s and 424 CPU-minutes in all). The model's core run was then moved to the default tolerance (223 CPU-s for its 14 updates at typical, against 529 CPU-s at reltol 1e-4), with the long linearity record taking its ten weights from the dnl bench at typical instead (`make model-linearity` runs both benches and `python3 -m shodac.model weights` joins them). At ss_m40C_1v62 that read 0.77 % against 0.63 %, but at ff_085C_1v98 the LSB weight came out half its size again, the weight check refused the readings, and the CI run on commit 4d35f5d ended with model_agreement unmeasured there. The core run is back at reltol 1e-4; the records keep the dnl bench's weights.
- The start-up bench runs its power-up and its clock stop as two ngspice runs at once: the power-up run from zero supply to the end of the first release's window (9.25 us), and the restart run from the settled full-scale state (`.ic`, four updates at code 1023), through RESETN low, the 1 us clock stop and the release 2 us after the restart. The restart run's peak counts from its RESETN fall, the instant at which the power-up run ends; before it the run settles from its initial conditions, a stretch that the power-up run covers with the real history. The start-up runs are queued last in the spec check, and the two halves end it about 6 minutes sooner than the single 15.75 us run.
- The start-up rows come first among the project's own rows, so the start-up runs are queued before the dnl corners and the tracking margin.
- Tried and not kept: `.option bypass=1` (15 % faster, moved the code-128 reading by 0.15 mA); abstol 1e-11 and vntol 1e-5 (no change in run time, 129 to 132 CPU-s for the same deck). The dnl reading needs reltol 1e-4: sample 4 read 0.181 LSB at 1e-4 and 0.197, 0.169 and 0.133 LSB at 2e-4, 3e-4 and 5e-4; sample 2 read 0.287 LSB at 1e-4 and 0.662 LSB at 3e-4, so the looser tolerances misread by up to 0.38 LSB while saving only about a quarter of the run (282 against about 400 CPU-s).

The CI run on a clean clone of commit ddff9b5 took 59.5 minutes of wall time and 371 CPU-minutes (spec check 47.1 minutes, about 381 ngspice minutes; planted faults 11.7 minutes), and both configurations ended SIGNOFF PASS. The start-up runs began 36 minutes in and took 9.3 to 11.7 minutes; the model fault still takes two rounds. The landing CI of 268dc5a ran its spec check about 10 % slower than the same check here, so the wall time has no margin.

The transfer bench now holds its first code, 0, for five updates. In a `signoff sim` of the transfer bench at ff_085C_1v98 it read 0.7251 mA with 0.0172 mA peak to peak within the read update (0.51 mA before), and an error of 3.63 % of full scale against the 5 % limit.

## Reference resistor against the reset code

The untrimmed full scale read 6.57 % high at typical (21.31 mA at code 1023 at the reset gain code 8, CI on commit 268dc5a), and the trim chose gain code 5 at typical and ff and 4 at ss, all in the lower half of the range. R_ref and its four trim segments are now 0.945 of their first lengths (151.2 kohm nominal, 2.419 kohm a step), so the reset code sits near the trimmed value and the trim keeps room both ways over corners and mismatch. An operating point of the bias cell with the reference buffer and its DAC load at typical gives VREF 0.7825 V at code 8. In the CI run on commit ddff9b5 the untrimmed full scale read 0.31 % from 20 mA at typical (stretch limit 3 %), and the fullscale bench's trims chose gain codes 7 to 9 and offset codes 5 to 21 over the three corners and ten samples.

The first restart run started with RESETN high. The sequencer's count has no reset (see the reset of the sequencer's count above), so in the co-simulation it stayed unknown until RESETN first fell, and IOUT sat flat at the `.ic` level (19.54 mA with 1 uA peak to peak at ss_m40C_1v62) for the four updates before the stop, which the SHARE-swing check of the whole run did not catch. The run now starts with the short reset of every bench's fixture, ending between the first rising and falling clock edges. In the same run the power-up half read 0 mA at code 0 just before the first release at ss_m40C_1v62: 5 us after the supply the pedestal has not formed yet at the cold corner, and the release then starts the V-to-I loop from cutoff; settle_us there was 1.92 us.

## Start of the restart run

Read back from the CI run on commit ddff9b5: the restart run starts from the same `.ic` as the other benches, which puts VINT and VOUT at the nominal full-scale level, and the integrator then moves to its true level. Before its RESETN fall, the part that the bench does not judge, IOUT peaks at 21.117 mA at ss_m40C_1v62 (19.989 at tt, 20.370 at ff), above the 21 mA of startup_peak, while the judged part from the RESETN fall on peaks at 20.144 mA there. The overshoot comes from the initial conditions, not from any event at the pins, but leaving it out is what lets the row read as met at ss, so the bench must not rest on it. The mend is to start the restart run at code 0 from its `.ic`, step to 1023 as a real code step and judge the whole run; it is not made yet and stands in `signoff/pending` as startup_restart_start. In the CI run on commit 758ed1b, whose runs start VINT from FB, the left-out stretch peaked at 20.248 mA at ff_085C_1v98.

## Slow and hot at the low supply

The signed-off corners pair slow transistors with -40 C and fast ones with 85 C, and the crossed runs took slow and hot only at 1.98 V, with the short benches alone, so no run of the whole modulator had slow transistors at 85 C and 1.62 V. There, with res and cap high, `signoff run signoff/slow_hot.toml` on commit 4477ff7 read 22.34 mA at code 1023 (limit 19 to 21 mA), an INL of 2.27 % and a function error of 11.56 %.

The reset switch of CL, two 2 um lvt fingers between the CL top plate and VINTFB, conducts at VINT, 0.37 to 0.50 V at that corner because VCM follows the high poly resistors, so its gate has little overdrive at 1.62 V and 85 C. It left CL at about a tenth of its voltage after the 9 ns reset phase (-26 mV at code 1023 on the extracted core). The integrator then leaked less in each update and its gain grew with the code, since the switch's drive falls as VINT rises.

A reset switch four times as wide cleared CL to -0.2 mV, but VINT still bowed by -1.24 % of its span at code 512. These figures come from hand runs of the core with the bias cell, reference buffer and sequencer at reltol 1e-4, VINT averaged over clocks 4 to 10 of the last update of each code. At the default tolerance the same runs scattered by about 0.3 % and could not rank the candidates. In each transfer C2 and CL trade their charge (at code 1023 about 0.84 pC each way), C2's through its transfer switches and the amplifier and CL's through the 4 um switch to SUM, and at this corner that exchange was still moving at the end of the transfer phase (SUM 20 mV off at code 1023, CL top plate 11 mV from SUM). Widening the C2 transfer and bottom-plate switches instead left -0.36 %. A CL-to-SUM switch of 12 um gave -0.055 %, and 16 um gave -0.016 % there, +0.019 % at tt_027C_1v80, +0.045 % at ff_085C_1v98 and -0.28 % at ss_m40C_1v62, where the 4 um switch gave -0.28 % as well. Both CL switches are now 16 um in eight fingers, the transfer phase margin at ff_085C_1v98 moved from 61.6 to 60.6 degrees, and the drawn core stays clean in DRC and LVS.

The wider switch leaves about 4 mV more channel charge on SUM at the end of each transfer, so the offset codes moved 3 to 6 codes down and the error before trim at typical rose to 3.0 %. It also exposed a fault of the benches. They started VINT at VCM plus the pedestal, which now lay below FB. The V-to-I amplifier then started railed and recovered only after several updates, so the 27 C trim run read 0.002 mA at code 0 and the transfer bench 0.22 mA with 0.41 mA peak to peak in its read update at ss_085C_1v62. The whole-modulator runs now start VINT from FB of the bias operating point plus the pedestal (the dnl bench, which reads the DAC's own node, still starts it from VCM), and R_cm is shorter (its last piece 176 um long), which lowers VCM by 4.4 mV at typical and brings the corners back to offset codes 16, 19 and 11 at tt, ss and ff (`signoff sim` of fullscale on the working tree).

In the CI run on a clean clone of commit 758ed1b, `signoff/slow_hot.toml` read 19.70 mA at full scale, an INL of 0.036 %, a function error of 1.95 % and 0.059 % of ripple at ss_085C_1v62, and the three signed-off corners kept every row (INL 0.38 % at ss_m40C_1v62 against 0.71 % before, transfer-phase margin 60.6 degrees at ff_085C_1v98, 60.4 degrees on the drawn core alone). The error before trim at typical read 1.34 %, against 0.31 % before the repair, within its 3 % stretch limit. The worst DNL sample moved from 0.29 to 0.37 LSB, because the mismatch draws follow the device list of the extracted core, which the new fingers changed.

### Crossings of temperature and supply

After the repair the fullscale and transfer benches were run once at the crossings of -40 and 85 C with 1.62 and 1.98 V that the signed-off corners leave out, passives paired with the process as at those corners (`make crossings` on commit 758ed1b, extracted core, bias cell, reference buffer and V-to-I converter from their schematics). Trims were chosen at 27 C and 1.8 V and held.

| Crossing | Gain, offset code | Full scale at 1.0 V, 0.4 V (mA) | Headroom (%) | INL (%) | Function error (%) | Code 0 (mA) | Ripple (%) |
|---|---|---|---|---|---|---|---|
| tt_m40C_1v62 | 9, 16 | 19.67, 19.67 | 0.001 | 0.007 | 2.38 | 0.476 | 0.120 |
| tt_m40C_1v98 | 9, 16 | 20.27, 20.27 | 0.018 | 0.055 | 4.37 | 0.873 | 0.140 |
| tt_085C_1v62 | 9, 16 | 19.83, 19.83 | 0.005 | 0.114 | 2.00 | 0.401 | 0.095 |
| tt_085C_1v98 | 9, 16 | 20.30, 20.30 | 0.000 | 0.017 | 4.24 | 0.847 | 0.160 |
| ss_m40C_1v98 | 9, 19 | 20.12, 20.12 | 0.001 | 0.119 | 3.92 | 0.783 | 0.126 |
| ss_085C_1v98_rhigh | 9, 19 | 20.00, 20.01 | 0.039 | 0.066 | 3.63 | 0.725 | 0.152 |
| ff_m40C_1v62 | 8, 11 | 19.43, 19.43 | 0.021 | 0.414 | 2.76 | 0.396 | 0.092 |
| ff_m40C_1v98 | 8, 11 | 20.22, 20.22 | 0.002 | 0.041 | 5.07 | 1.014 | 0.215 |
| ff_085C_1v62_rlow | 8, 11 | 19.71, 19.70 | 0.016 | 0.029 | 1.47 | 0.294 | 0.145 |

Every full scale, INL, headroom and ripple figure is within its limit. The function error misses its 5 % limit at ff_m40C_1v98, where code 0 reads 1.014 mA, 5.07 % of full scale against an ideal 0 mA. The pedestal rises with the supply at every process, by about 0.4 mA from 1.62 to 1.98 V, so the 0.65 mA trimmed at 1.8 V leaves little room at 1.98 V. A `signoff sim` of the transfer bench on the circuits of commit cc82baf, before the repair, read 0.949 mA and 4.74 % there (and 0.799 mA at tt_m40C_1v98, 0.523 mA at tt_085C_1v62), so the wider CL switch added about 0.07 mA to a margin that was already thin. Its cause and repair follow in "Pedestal against the supply" below.

## Power-up wait and reference current

The power-up rule of 5 us rested on the start-up bench alone, whose supply rises in 1 us. In hand runs of the whole modulator outside CI with a supply that rose in 0.1 us (IREF rising with it, no initial conditions, code 1023 and the corner's trims at the pins, RESETN released 5 us after the supply was up), VREF was still 9 to 15 % below its later value at the release at tt_027C_1v80, ss_m40C_1v62 and ff_085C_1v98, the output sat near 0 mA rather than at its pedestal, and the current then took 3.4 us (tt) and 3.7 us (ss) to stay within 1 % of full scale of its settled level. After the fast ramp the bias currents need about 2.5 us to come up, and VREF, VREFRAW and VCM then settle with time constants near 1 us. With a 5 us ramp the same release settled within 1.2 us at typical. The README, the datasheet and the start-up row now name the 1 us ramp, and say that the output reaches its pedestal with RESETN low only once the references have settled. No circuit was changed.

The bench fixture's 10 Mohm beside the 5 uA source runs from VDD, so IREF is about 5.1 uA in every bench, and the untrimmed full scale follows the reference current one to one. In hand runs at tt_027C_1v80 with TRIM 8 and OFFSET 16, code 1023 read 19.92 mA with the fixture, 19.52 mA (2.4 %) with exactly 5 uA and 19.25 mA (3.75 %, beyond the 3 % stretch limit) with the 10 Mohm returned to VSS. The error before trim is stated for the fixture's current, and the documents say so.

## Pedestal against the supply

`signoff/fast_cold.toml` runs the transfer bench at ff, -40 C and 1.98 V with res and cap low and judges its function row. On the working tree of commit a92a426 it read 5.0726 % (limit 5), code 0 at 1.0145 mA, and stood in `signoff/pending` until the repair.

Cause. The two transfer switches on SUM, the 16 um CL switch and the 4 um C2 bottom-plate switch (lvt, 20 um of gate), leave channel charge and gate feedthrough on SUM as TRANSFER falls, and both follow the gate swing, which is VDD. The offset trim takes that charge out at 1.8 V only. In hand runs of the schematic core alone at ff and -40 C (VCM 0.243 V and VREF 0.66 V from sources, an ideal 5 uA into IB), moving one gate driver at a time onto a fixed 1.8 V rail left 0.47 of the 3.35 mV by which VINT less VCM rose from 1.62 to 1.98 V when it was the TRANSFER driver, 2.81 mV when it was the RESET driver and 3.39 mV when it was the C2 bottom-plate gate. Those runs sampled VINT 20.5 ns into the update, which lies in the reset kick (see attempt 1), so they rank the drivers rather than give the level. The extracted core moved by less than the schematic, 1.37 mV at the same sample.

Fix. An lvt dummy with both ends on SUM, driven by its own inverter from TRANSFER so that it closes only after the switches open, takes charge back from SUM. The switches also draw their channel from the whole transfer network as they close (SUM, CL and C2 in parallel between SUM and VINTFB), and CF keeps a fifth of that, so with an even split at turn-off the charge on SUM cancels at 3/8 of the switches' width rather than half, for the channel and the overlap terms alike.

1. A 5 um dummy, set to null VINT at the sample 20.5 ns into the update in runs of the extracted core alone (0.02 mV from 1.62 to 1.98 V, from 1.37 mV), read 4.14 % at ff_m40C_1v98 in the transfer bench (`signoff sim`, working tree), code 0 at 0.829 mA against 0.578 mA at ff_m40C_1v62. A whole-modulator run of the same code-0 updates at both supplies, with VINT, VCM, VOUT, FB and SENSE saved, put the remaining rise on the integrator: VINT less VCM, averaged over the held update, rose 0.95 mV, VCM less the level shift 0.11 mV and VOUT less VINT 0.01 mV. The sample lay in the reset kick, where VINT swings by 10 to 20 mV. Between the reset and the next transfer, where the hold takes its level, VINT still rose by 0.56 mV.
2. The width was then set on VINT averaged from 60 to 200 ns into the update, after the reset kick, in runs of the extracted core alone at ff and -40 C: from 1.62 to 1.98 V it rose 1.92 mV with no dummy, 0.56 mV at 5 um, -0.02 mV at 7 um and -0.60 mV at 9 um. The 7 um dummy (two 3.5 um fingers) read 3.55 % at ff_m40C_1v98, code 0 at 0.711 mA against 0.590 mA at 1.62 V, and 3.02, 2.90 and 3.20 % at the signed-off corners and 2.73 % at ss_085C_1v62 (`signoff sim`, working tree).

The dummy lowers the integrator's offset by about 6 mV at 27 C and 1.8 V (10.2 to 3.9 mV at typical in the core-alone runs), so the last piece of R_cm is now 224 um long and VCM reads 305.9 mV at code 16 at typical (299.8 mV before). The trims then chose offset codes 16, 17 and 15 at tt, ss and ff. The drawn core carries the dummy and its inverter (2 um pfet, 1 um nfet) in a row of their own left of the CL switches, the dummy's strips joined to the SUM line in met3 and its gate fed in met4, and it is clean in DRC and LVS. Two faults of the first drawing were met on the way. A met2 link from the dummy's SUM bus to the CL row's SUM bus ran through the via stack of that row's substrate tie, and LVS found SUM shorted to VSS; the dummy's strips now rise to the SUM line in met3 instead. The inverter's VDD, VSS and TRANSFERB buses sat 0.15 um apart in height over single-gate devices whose strips lie 0.44 um apart, and KLayout and Magic found met2 spacing below 0.14 um; the buses now sit 0.5 um apart.

After the repair the fullscale and transfer benches were run at the same nine crossings (`make crossings` on commit f0193b1, extracted core, bias cell, reference buffer and V-to-I converter from their schematics). Trims were chosen at 27 C and 1.8 V and held.

| Crossing | Gain, offset code | Full scale at 1.0 V, 0.4 V (mA) | Headroom (%) | INL (%) | Function error (%) | Code 0 (mA) | Ripple (%) |
|---|---|---|---|---|---|---|---|
| tt_m40C_1v62 | 9, 16 | 19.76, 19.76 | 0.000 | 0.014 | 2.81 | 0.563 | 0.117 |
| tt_m40C_1v98 | 9, 16 | 19.96, 19.96 | 0.018 | 0.030 | 2.99 | 0.597 | 0.139 |
| tt_085C_1v62 | 9, 16 | 20.02, 20.02 | 0.002 | 0.120 | 2.58 | 0.517 | 0.087 |
| tt_085C_1v98 | 9, 16 | 20.14, 20.14 | 0.000 | 0.044 | 3.27 | 0.655 | 0.157 |
| ss_m40C_1v98 | 9, 17 | 19.95, 19.95 | 0.003 | 0.091 | 3.24 | 0.647 | 0.111 |
| ss_085C_1v98_rhigh | 9, 17 | 19.98, 19.99 | 0.037 | 0.035 | 3.34 | 0.668 | 0.154 |
| ff_m40C_1v62 | 8, 15 | 19.63, 19.63 | 0.022 | 0.047 | 2.95 | 0.590 | 0.087 |
| ff_m40C_1v98 | 8, 15 | 19.89, 19.90 | 0.002 | 0.055 | 3.55 | 0.711 | 0.210 |
| ff_085C_1v62_rlow | 8, 15 | 20.00, 20.00 | 0.015 | 0.066 | 2.63 | 0.525 | 0.149 |

Every figure is within its limit. From 1.62 to 1.98 V code 0 now rises by 0.03 to 0.14 mA at each process and temperature (the ends that the crossings lack taken from the signed-off corners and ss_085C_1v62 in the runs of attempt 2), against about 0.4 mA before, and the largest function error, 3.55 % at ff_m40C_1v98, is the pedestal there (0.711 mA, 3.55 % of full scale against an ideal 0 mA). The error before trim at the reset codes read 1.54 % at tt, 2.42 % at ss and 0.19 % at ff in these runs.

In the CI run on a clean clone of commit 80e6283 every configuration ended SIGNOFF PASS. `signoff/fast_cold.toml` read 3.55 % (code 0 at 0.711 mA), `signoff/slow_hot.toml` 2.73 % with 19.92 mA at full scale, and the signed-off corners 2.90 to 3.20 %. Against the CI run on commit 758ed1b, the transfer-phase margin at ff_085C_1v98 moved from 60.60 to 60.17 degrees (59.94 on the drawn core alone, from 60.37), the worst INL from 0.38 to 0.39 % (ss_m40C_1v62), the worst DNL sample from 0.37 to 0.31 LSB (the mismatch draws follow the device list, which the three new devices changed), settling from 0.158 to 0.156 %, ripple from 0.235 to 0.234 %, the supply current at code 0 from 392.5 to 392.6 uA, the start-up peak from 20.25 to 20.16 mA, and the error before trim at typical from 1.34 to 1.54 %. The restart run's left-out start peaked at 20.157 mA at tt_027C_1v80, against 20.248 mA before.
