# Shodac datasheet

Shodac is a 10-bit envelope current modulator for SKY130. It sinks 0 to 20 mA from the source node of an external class-E power amplifier and takes a new code every 12 clocks of a 48 MHz clock, 4 MS/s. A serial charge-redistribution DAC converts each code LSB first with two equal MIM capacitors. A switched-capacitor lossy integrator with a DC gain of 1/8 filters the level, an output hold passes it on once per update, and a V-to-I loop forces it across a 5 ohm sense resistor in the source of an NMOS finger array. The supply draws less than 440 uA at code 0.

```
CODE[9:0] --> sequencer --BIT SHARE XFER RST--> core (dac + integrator + hold) --VOUT--> vtoi --> IOUT
CLK 48 MHz -> sequencer, core                          ^                                |
IREF 5 uA --> bias --VREFRAW--> refbuf --VREF-----------+                          Rsense 5 ohm to PGND
TRIM[3:0], OFFSET[4:0] --> bias --VCM, level shift, bias currents--> core, vtoi
```

The output current follows

    IOUT = P0 + 20 mA x code / 1024

after trim, where the pedestal P0 = 0.65 mA keeps the output array conducting at code 0.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground |
| PGND | supply | 0 V | return of the sense resistor, a pin of its own so that the output current stays off VSS |
| IOUT | output | 0.4 to 1.0 V | current sink, drain of the output array, to the PA's source node |
| IREF | input | 5 uA | reference current into the pin, sunk by an nfet diode to VSS |
| CLK | input | CMOS, 48 MHz | update clock, 12 clocks an update |
| RESETN | input | CMOS | low holds the code at zero while the sequence runs |
| CODE[9:0] | input | CMOS | output code, latched on the falling clock edge in clock 12 |
| TRIM[3:0] | input | CMOS, static | full-scale trim, R_ref x (0.88 + 0.016 x TRIM), reset value 8 |
| OFFSET[4:0] | input | CMOS, static | pedestal trim, VCM about 0.7 mV a step at SENSE (0.14 mA), reset value 16 |

## Update timing

An update is twelve clocks (250 ns). The DAC takes one bit a clock, LSB first, in clocks 1 to 10, the integrator takes the DAC's charge in clock 11 and the DAC is reset in clock 12. The core makes two non-overlapping phases from CLK (phi1 while CLK is high, phi2 while it is low), and every switch closes only inside its own phase.

| Clock | phi1 | phi2 |
|---|---|---|
| 1 to 10 | C1 and Cd discharged, then C1 (bit 1) or Cd (bit 0) charged to VREF | C1 shares its charge with C2 |
| 11 | C1 and Cd discharged, Cd charged | C2 transferred into the integrator |
| 12 | C1 and Cd discharged, Cd charged | C2 and CL reset |

The code is latched on the falling edge in clock 12, half a clock before its LSB is applied. The output hold tracks the integrator from phi1 of clock 1 to before phi2 of clock 11 and holds through the transfer and the reset, so IOUT moves once an update, 12.5 clocks after the latch. Five transfers follow within 1.5 us of a code step, which leaves p^5 = 0.03 % of the step with p = 0.2.

## Trim

Both trims are chosen once at 27 C and 1.8 V and then held.

1. With TRIM = 8 and OFFSET = 16, read IOUT at codes 128 and 1023, each once it has settled (four and five updates).
2. Draw the straight line through both readings. Its value at code 0 gives the offset code (0.14 mA a step toward 0.65 mA), its slope the gain code (1.6 % of full scale a step toward 20 mA at code 1023). Code 0 itself is not used, because it may sit in a dead zone before trim.
3. Apply both codes and read codes 0, 128 and 1023 to confirm. Repeat once if either code is more than one step away.

`python/shodac/trim.py` holds the procedure, and every bench of the modulator uses it.

## Clock stop and power-up

The clock must run whenever RESETN is high, because the reference buffer carries the DAC's average charge and VREF climbs while the DAC draws none. A clock stop is entered with RESETN low and left with RESETN held low for at least 2 us of running clock, while the output stays at its pedestal. After a power-up whose supply rises in 1 us, RESETN must stay low until the supply has been up for 5 us, and no update exceeds 21 mA on the way up. Only the 1 us ramp was run. After a supply ramp of 0.1 us the bias currents take about 2.5 us to come up and the references then settle with time constants near 1 us, so a release 5 us after the supply is up does not settle within 3 us. While RESETN is low after power-up, the output reaches its pedestal only once the references have settled.

## Electrical characteristics

Every figure comes from `signoff run signoff/shodac.toml` in `.ci/run` on a clean clone of commit 80e6283 (its `spec/table.md`). Transistor figures simulate the whole modulator with the core (dac, integrator, hold) from its extracted layout, capacitance only, and the bias cell, reference buffer and V-to-I converter from their schematics. The corners are tt_027C_1v80, ss_m40C_1v62 (res and cap high) and ff_085C_1v98 (res and cap low), and mismatch samples run at 27 C and 1.8 V with fixed seeds. The bench feeds IREF as 5 uA with 10 Mohm from VDD in parallel, so the pin takes about 5.1 uA, and the untrimmed full scale moves one to one with the reference current. Every row holds at every corner unless its Where column names one, and every row is met as judged. The start-up peak is judged in its restart run only from the RESETN fall on. The run's start from initial conditions, which it leaves out, peaked at 20.157 mA at tt_027C_1v80 (read from the run's saved current), and the bench is still to be mended (`signoff/pending`).

| Characteristic | Limit | Worst | Unit | Where | Range | Source |
|---|---|---|---|---|---|---|
| Whole modulator at typical: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.0201 | % | tt_027C_1v80 |  | transistors, extracted core |
| Whole modulator at every corner: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.1965 | % | ff_085C_1v98 | 2.9028 to 3.1965 | transistors, extracted core |
| Full-scale current after trim, output node at 0.4 V and at 1.0 V | at least 19, at most 21 | 19.726 | mA | ss_m40C_1v62 | 19.726 to 20.142 | transistors, extracted core |
| Full-scale current after trim, each mismatch sample trimmed at 27 C | at least 19, at most 21 | 19.765 | mA | tt_027C_1v80 sample 9 | 19.765 to 20.177 | transistors, extracted core |
| Full-scale current at 0.4 V on the output node against its value at 1.0 V | at most 3 | 0.0447 | % | tt_027C_1v80 | 0.0148 to 0.0447 | transistors, extracted core |
| INL at codes 128, 320, 512, 704 and 1023, endpoint fit, share of full scale | at most 1 | 0.3913 | % | ss_m40C_1v62 | 0.0433 to 0.3913 | transistors, extracted core |
| DAC DNL at 10 bits from the one-hot bit weights, worst mismatch sample, extracted core | at most 0.9 | 0.3128 | LSB | tt_027C_1v80 sample 2 | 0.0254 to 0.3128 | transistors, extracted core |
| Current within 1% of full scale from 1.5 us after a full-scale code step is latched, rising and falling, extracted core | at most 1 | 0.1558 | % | ff_085C_1v98 | 0.0275 to 0.1558 | transistors, extracted core |
| Phase margin of the V-to-I loop with the output array and the PA model | at least 55 | 71.854 | deg | ff_085C_1v98 | 71.854 to 94.115 | transistors, extracted core |
| Phase margin of the integrator OTA in the transfer phase | at least 55 | 60.167 | deg | ff_085C_1v98 | 60.167 to 71.728 | transistors, extracted core |
| Phase margin of the reference buffer with its decoupling capacitor | at least 55 | 94.105 | deg | ss_m40C_1v62 | 94.105 to 95.184 | transistors, extracted core |
| Supply current at zero code, logic included, from a transient | at most 440 | 392.6 | uA | tt_027C_1v80 |  | transistors, extracted core |
| Real-number model against the transistors at codes 128, 320, 512, 704 and 1023, share of full scale | at most 1 | 0.6579 | % | ss_m40C_1v62 | 0.4477 to 0.6579 | model against the transistors |
| SFDR of a 500 kHz envelope tone up to 2 MHz, on the model | at least 45 | 78.12 | dB | tt_027C_1v80 | 78.12 to 78.17 | model (stretch) |
| Full-scale error before trim at typical | at most 3 | 1.54 | % | tt_027C_1v80 |  | transistors, extracted core (stretch), IREF about 5.1 uA |
| Sequencer self-checking testbench around the model: failed checks | at most 0 | 0 |  | tt_027C_1v80 |  | RTL and model, Icarus |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt_027C_1v80 |  | RTL and gate netlist, Icarus |
| Sequencer through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt_027C_1v80 |  | routed netlist |
| Sequencer worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.87 | ns | tt_027C_1v80 |  | routed netlist, OpenSTA |
| Sequencer worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.264 | ns | tt_027C_1v80 |  | routed netlist, OpenSTA |
| Largest output current from zero supply with no initial conditions, and after a 1 us clock stop | at most 21 | 20.159 | mA | ff_085C_1v98 | 19.743 to 20.159 | transistors, extracted core |
| Time from each RESETN release at code 1023 to within 1% of full scale of the final level, supply ramp of 1 us | at most 3 | 1.8309 | us | ss_m40C_1v62 | 0.8514 to 1.8309 | transistors, extracted core |
| Current at codes 0 and 128 within 5% of full scale of its ideal value, each mismatch sample trimmed at 27 C | at most 5 | 3.6171 | % | tt_027C_1v80 sample 7 | 2.4786 to 3.6171 | transistors, extracted core |
| Output current peak to peak within one settled update at codes 512 and 1023, share of full scale | at most 1 | 0.2342 | % | ff_085C_1v98 | 0.0817 to 0.2342 | transistors, extracted core |
| DAC DNL at 10 bits from the one-hot bit weights with mismatch off, extracted core | at most 0.9 | 0.0715 | LSB | ff_085C_1v98 | 0.014 to 0.0715 | transistors, extracted core |
| Crossover of the V-to-I loop at 0.5, 2 and 20 mA, each at 0.4 V and 1.0 V on the output node | at least 1 | 1.5457 | MHz | ff_085C_1v98 | 1.5457 to 14.223 | transistors, extracted core |
| Phase margin of the integrator OTA while it tracks, CF alone in feedback and CH on its output | at least 55 | 73.33 | deg | ff_085C_1v98 | 73.33 to 89.841 | transistors, extracted core |

The drawn core alone (`signoff run signoff/core.toml` in the same CI run) passed DRC, LVS and extraction, LVS caught the planted layout fault, and its two rows read as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the integrator OTA in the transfer phase, drawn core alone, bias and reference from bench stand-ins | at least 55 | 59.936 | deg | ff_085C_1v98 | 59.936 | 72.332 | met |
| Largest difference between the extracted capacitances of the C1 top, vdac and Cd top nodes, vdac less twice its coupling to C1 top | at most 0.3 | 0.0496 | fF | tt_027C_1v80 | 0.0496 | 0.0496 | met |

The same limits hold with slow transistors at 85 C and 1.62 V, res and cap high (`signoff run signoff/slow_hot.toml` in the same CI run, SIGNOFF PASS, first table below), and the function limit with fast transistors at -40 C and 1.98 V, res and cap low (`signoff run signoff/fast_cold.toml` in the same CI run, SIGNOFF PASS, second table), where code 0 reads 0.711 mA. At the other crossings of -40 and 85 C with 1.62 and 1.98 V the fullscale and transfer benches, run once on commit f0193b1 (`make crossings`, extracted core, other blocks from their schematics), met every limit, with function errors of 2.58 to 3.55 % and full scale from 19.63 to 20.14 mA. From 1.62 to 1.98 V code 0 rises by 0.03 to 0.14 mA in these runs and those of the design notes ("Pedestal against the supply").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator, slow and hot at the low supply: every stepped code within 5% of full scale of its ideal current | at most 5 | 2.7345 | % | ss_085C_1v62 | 2.7345 | 2.7345 | met on the schematic |
| Full-scale current after trim, slow and hot at the low supply, output node at 0.4 V and at 1.0 V | at least 19, at most 21 | 19.923 | mA | ss_085C_1v62 | 19.923 | 19.929 | met on the schematic |
| Full-scale current at 0.4 V on the output node against its value at 1.0 V, slow and hot at the low supply | at most 3 | 0.0312 | % | ss_085C_1v62 | 0.0312 | 0.0312 | met on the schematic |
| INL at codes 128, 320, 512, 704 and 1023, endpoint fit, slow and hot at the low supply | at most 1 | 0.0434 | % | ss_085C_1v62 | 0.0434 | 0.0434 | met on the schematic |
| Output current peak to peak within one settled update at codes 512 and 1023, slow and hot at the low supply | at most 1 | 0.0536 | % | ss_085C_1v62 | 0.0468 | 0.0536 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator, fast and cold at the high supply: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.5548 | % | ff_m40C_1v98 | 3.5548 | 3.5548 | met on the schematic |

## Plots

The plots are drawn by `make plots` (`python/shodac/plots.py`) from the run folders of the CI run on commit 80e6283, extracted core.

![transfer](transfer.png)

The transfer bench's six codes after trim at each corner, and their deviation from the endpoint line. The ss_m40C_1v62 curve bows by 0.39 % of full scale. The model fit finds part of that bow in the integrator, which is slightly nonlinear at that corner.

![dnl](dnl.png)

DNL at each bit's major code step from the one-hot weights, with mismatch off.

![settling](settling.png)

The settling bench's step from code 0 to 1023 and back at the reset trim codes. The first 0.8 us settle the run from its initial conditions and are not judged.

![loop gains](loops.png)

Loop gains of the reference buffer and of the integrator in its transfer and tracking states at tt_027C_1v80, extracted core with the schematic bias cell and buffer, from the pm_refbuf, pm_integrator and pm_tracking runs of the same CI run. The margins are 94.6, 69.4 and 80.8 degrees.

## Layout and logic

The core (dac, integrator and hold) is drawn by `layout/core.py`, clean in Magic DRC and netgen LVS, and the modulator's benches simulate its extracted netlist (capacitance only). The bias cell, reference buffer and V-to-I converter are simulated from their schematics.

![core layout](core_layout.png)

The sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`). A self-checking testbench runs it with the model below and checks BIT, SHARE, XFER and RST clock by clock and the output level of every update for codes 0, 1, 512, 1023 and a seeded random set, and a reset test counts unknown outputs on the RTL and on its gate netlist from every power-up state of its count. The kit's stock OpenROAD flow places and routes it on sky130_fd_sc_hd at 48 MHz (`flow/`), and OpenSTA times the routed netlist at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, one corner at a time.

![routed sequencer](sequencer_routed.png)

## Model

`model/shodac.sv` is a real-number model of the whole modulator around the sequencer. It converts the bits that the sequencer's enables shift in with the ten measured bit weights, steps the integrator once an update with its pole and gain, holds the output through clocks 11 and 12, and follows the held level with a first-order V-to-I response. The model bench fits every parameter at the run's corner from short block runs (the bias levels and one offset step from operating points, the weights, integrator and hold from one run of the core, the V-to-I gain and zero from a DC sweep and its crossover from an AC run) and compares the model with the whole modulator's transistors at codes 128, 320, 512, 704 and 1023.

The parameters below were fitted at tt_027C_1v80 in the CI run on commit 80e6283, at the reset trim codes (gain 8, offset 16).

| Parameter | Fitted | Nominal |
|---|---|---|
| vref | 0.7825 V | 0.8 V |
| vcm | 0.3059 V | 0.3 V |
| offset_step | 0.715 mV | 0.65 mV |
| dac_zero | -0.00576 of VREF | 0 |
| dac_weight0 to dac_weight9 | 0.000985 to 0.503782 of VREF | 2^k / 1024 |
| int_pole | 0.1919 | 0.2 |
| int_gain | 0.12322 | 0.125 |
| int_offset | 4.54 mV | 0 |
| hold_offset | -0.055 mV | 0 |
| vtoi_gain | 0.1971 A/V | 0.2 A/V |
| vtoi_zero | 0.30664 V | 0.3 V |
| vtoi_crossover | 4.77 MHz at 2 mA | |

Two records run on the model with these parameters, outside CI (`make model-linearity`, `make model-tone`; here `python3 -m shodac.model weights`, `linearity` and `tone` on the parameter file and the dnl bench's log at tt_027C_1v80 of that CI run, so the ten weights are the dnl bench's at reltol 1e-4). Over all 1024 codes, each held three updates, the worst INL is 0.021 LSB (at code 240) and the worst DNL 0.014 LSB (from code 255). A 499.5 kHz full-scale tone over 8192 updates gives an SFDR of 83.7 dB up to 2 MHz. Both come from the extracted bit weights and leave out what the model does not hold (the hold's tracking lag, the integrator's nonlinearity at ss_m40C_1v62 and the V-to-I converter's curvature), so the transistor INL in the table above is the figure to design with.
