# Shodac

Shodac is a 10-bit envelope current modulator for SKY130. It sinks 0 to 20 mA from the source node of an external class-E power amplifier and takes a new code every 12 clocks of a 48 MHz clock (4 MS/s). A serial charge-redistribution DAC converts each code with two equal MIM capacitors, LSB first, so its linearity rests on one capacitor ratio. A switched-capacitor lossy integrator with a DC gain of 1/8 filters the level, an output hold passes it on once per update, and a V-to-I loop forces it across a 5 ohm sense resistor in the source of an NMOS finger array. The technique follows "SC-DAC modulated EER transmitter with a class-E PA" (section II, the pipelined switched-capacitor DAC).

```
CODE[9:0] --> sequencer --BIT SHARE XFER RST--> core (dac + integrator + hold) --VOUT--> vtoi --> IOUT (PA source node)
CLK 48 MHz -> sequencer, core                          ^                                |
IREF 5 uA --> bias --VREFRAW--> refbuf --VREF-----------+                          Rsense 5 ohm to PGND
TRIM[3:0], OFFSET[4:0] --> bias --VCM 0.3 V, level shift FB-SENSE 0.3 V, bias currents--> core, vtoi
```

The full scale is VREF x 1/8 / Rsense = 0.8 V / 8 / 5 ohm = 20 mA. VREF, VCM and the level shift come from one reference current across matched res_generic_po resistors of the same material as Rsense, so the resistor spread cancels in the full scale. The code-0 current is a designed pedestal of 0.65 mA.

## Trim and operation

Two static trims are chosen once at 27 C and 1.8 V and then held.

| Pins | Range | Step | Reset value |
|---|---|---|---|
| TRIM[3:0] | R_ref x (0.88 + 0.016 x TRIM) | 1.6 % of full scale | 8 |
| OFFSET[4:0] | VCM, about -11.2 to +10.5 mV at SENSE | about 0.7 mV (0.14 mA) | 16 |

A first reading at the reset values takes the current at codes 128 and 1023. The offset code follows from the pedestal of the straight line through them and the gain code from its slope, because code 0 itself may sit in a dead zone. A confirming reading at codes 0, 128 and 1023 checks the result against 0.65 mA at code 0 and 20 mA at code 1023. `python/shodac/trim.py` holds the procedure.

RESETN low holds the code register at zero while the sequence keeps running, so the output falls to its pedestal. The clock must run whenever RESETN is high. A clock stop is entered with RESETN low and left with RESETN held low for at least 2 us of running clock, because VREF drifts up while the DAC draws no charge. After a power-up whose supply rises in 1 us, RESETN must stay low until the supply has been up for 5 us. That wait was run with the 1 us ramp only. With a supply that rises in 0.1 us, the bias currents take about 2.5 us to come up and VREF, VREFRAW and VCM then settle with time constants near 1 us, so a release 5 us after the supply is up does not settle within the 3 us of the start-up row. While RESETN is low after power-up, the output reaches its pedestal only once the references have settled.

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| bias | `cells/bias.spice` | VDD VSS IREF TRIM0..3 OFFSET0..4 VREFRAW VCM FB SENSE IBREF IBINT IBVTOI IFEED | cascoded mirrors of IREF into R_ref (trimmed), R_cm with a 5-bit offset current into its foot, and R_ls, three 5 uA sinks, 40 uA reference feed |
| refbuf | `cells/refbuf.spice` | VDD VSS VIN OUT INN IB | folded-cascode follower, compensated by 50 pF of MIM on OUT |
| core | `cells/core.spice` | VDD VSS CLK BIT SHARE XFER RST VREF VCM VINT VINTFB SUM VOUT IB | `dac.spice` (C1, C2, Cd, switches, phase generator, enable latches), `integrator.spice` (two-stage Miller OTA, CF = 2 pF, CL = 7 pF, a dummy on SUM for the transfer switches) and `hold.spice` (5 kohm, transmission gate with dummies, CH = 4 pF) |
| vtoi | `cells/vtoi.spice` | VDD VSS VINT FB SENSE IOUT PGND IB | two-stage Miller OTA with a matched level-shift copy on its reference input, nfet_01v8 finger array, Rsense |
| sequencer | `rtl/sequencer.sv` | CLK RESETN CODE[9:0] BIT SHARE XFER RST | 12-clock update, runs in ngspice through d_cosim and, for the supply-current bench, as kit cells |
| shodac | `cells/shodac.spice` | VDD VSS PGND CLK RESETN CODE0..9 TRIM0..3 OFFSET0..4 IREF IOUT | the whole modulator, loop-break pairs joined |
| model | `model/shodac.sv` | clk resetn code[9:0] trim[3:0] offset[4:0], real iout | real-number model of the whole modulator around the sequencer, parameters read from a file |

The core is drawn by `layout/core.py` (gdstk), clean in Magic DRC and netgen LVS, and every bench of the modulator simulates its extracted netlist (capacitance only). `doc/core_layout.png` shows it.

![core layout](doc/core_layout.png)

## Results

`doc/datasheet.md` describes the modulator as a reference manual, with its electrical characteristics and plots. Every figure below comes from `signoff run signoff/shodac.toml` within `.ci/run` on a clean clone of commit 80e6283. The core (dac, integrator and hold) is simulated from its extracted layout (capacitance only, parallel fingers joined by `python/shodac/merge.py`), and bias, refbuf and vtoi from their schematics, which signoff's status column calls "on the schematic". The corners are tt_027C_1v80, ss_m40C_1v62 (res and cap high) and ff_085C_1v98 (res and cap low), and the mismatch rows use fixed seeds at typical. Every row is met, the untrimmed full-scale error within its stretch limit too, and the run ended SIGNOFF PASS. What stays open is listed in `signoff/pending`: the time of the sign-off, and the start-up peak, whose restart run still judges its current only from its RESETN fall and leaves out its own start from initial conditions (in this run that start peaked at 20.157 mA, at tt_027C_1v80, read from the run's saved current). The model rows compare the real-number model with the transistors, the logic rows come from Icarus and the flow rows from the routed sequencer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator at typical: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.0201 | % | tt_027C_1v80 | 3.0201 | 3.0201 | met on the schematic |
| Whole modulator at every corner: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.1965 | % | ff_085C_1v98 | 2.9028 | 3.1965 | met on the schematic |
| Full-scale current after trim, output node at 0.4 V and at 1.0 V | at least 19, at most 21 | 19.726 | mA | ss_m40C_1v62 | 19.726 | 20.142 | met on the schematic |
| Full-scale current after trim, each mismatch sample trimmed at 27 C | at least 19, at most 21 | 19.765 | mA | tt_027C_1v80 sample 9 | 19.765 | 20.177 | met on the schematic |
| Full-scale current at 0.4 V on the output node against its value at 1.0 V | at most 3 | 0.0447 | % | tt_027C_1v80 | 0.0148 | 0.0447 | met on the schematic |
| INL at codes 128, 320, 512, 704 and 1023, endpoint fit, share of full scale | at most 1 | 0.3913 | % | ss_m40C_1v62 | 0.0433 | 0.3913 | met on the schematic |
| DAC DNL at 10 bits from the one-hot bit weights, worst mismatch sample, extracted core | at most 0.9 | 0.3128 | LSB | tt_027C_1v80 sample 2 | 0.0254 | 0.3128 | met on the schematic |
| Current within 1% of full scale from 1.5 us after a full-scale code step is latched, rising and falling, extracted core | at most 1 | 0.1558 | % | ff_085C_1v98 | 0.0275 | 0.1558 | met on the schematic |
| Phase margin of the V-to-I loop with the output array and the PA model | at least 55 | 71.854 | deg | ff_085C_1v98 | 71.854 | 94.115 | met on the schematic |
| Phase margin of the integrator OTA in the transfer phase | at least 55 | 60.167 | deg | ff_085C_1v98 | 60.167 | 71.728 | met on the schematic |
| Phase margin of the reference buffer with its decoupling capacitor | at least 55 | 94.105 | deg | ss_m40C_1v62 | 94.105 | 95.184 | met on the schematic |
| Supply current at zero code, logic included, from a transient | at most 440 | 392.6 | uA | tt_027C_1v80 | 392.6 | 392.6 | met on the schematic |
| Real-number model against the transistors at codes 128, 320, 512, 704 and 1023, share of full scale | at most 1 | 0.6579 | % | ss_m40C_1v62 | 0.4477 | 0.6579 | met on the schematic |
| SFDR of a 500 kHz envelope tone up to 2 MHz, on the model | at least 45 | 78.12 | dB | tt_027C_1v80 | 78.12 | 78.17 | met on the schematic (stretch) |
| Full-scale error before trim at typical | at most 3 | 1.54 | % | tt_027C_1v80 | 1.54 | 1.54 | met on the schematic (stretch), with IREF about 5.1 uA (5 uA and 10 Mohm from VDD) |
| Sequencer self-checking testbench around the model: failed checks | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Sequencer worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.87 | ns | tt_027C_1v80 | 0.87 | 0.87 | met |
| Sequencer worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.264 | ns | tt_027C_1v80 | 0.264 | 0.264 | met |
| Largest output current from zero supply with no initial conditions, and after a 1 us clock stop | at most 21 | 20.159 | mA | ff_085C_1v98 | 19.743 | 20.159 | met on the schematic |
| Time from each RESETN release at code 1023 to within 1% of full scale of the final level, supply ramp of 1 us | at most 3 | 1.8309 | us | ss_m40C_1v62 | 0.8514 | 1.8309 | met on the schematic |
| Current at codes 0 and 128 within 5% of full scale of its ideal value, each mismatch sample trimmed at 27 C | at most 5 | 3.6171 | % | tt_027C_1v80 sample 7 | 2.4786 | 3.6171 | met on the schematic |
| Output current peak to peak within one settled update at codes 512 and 1023, share of full scale | at most 1 | 0.2342 | % | ff_085C_1v98 | 0.0817 | 0.2342 | met on the schematic |
| DAC DNL at 10 bits from the one-hot bit weights with mismatch off, extracted core | at most 0.9 | 0.0715 | LSB | ff_085C_1v98 | 0.014 | 0.0715 | met on the schematic |
| Crossover of the V-to-I loop at 0.5, 2 and 20 mA, each at 0.4 V and 1.0 V on the output node | at least 1 | 1.5457 | MHz | ff_085C_1v98 | 1.5457 | 14.223 | met on the schematic |
| Phase margin of the integrator OTA while it tracks, CF alone in feedback and CH on its output | at least 55 | 73.33 | deg | ff_085C_1v98 | 73.33 | 89.841 | met on the schematic |

The drawn core alone (`signoff run signoff/core.toml`, same CI run) passed DRC, LVS, extraction and both of its rows, and LVS caught the planted layout fault. The three other planted faults were caught in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the integrator OTA in the transfer phase, drawn core alone, bias and reference from bench stand-ins | at least 55 | 59.936 | deg | ff_085C_1v98 | 59.936 | 72.332 | met |
| Largest difference between the extracted capacitances of the C1 top, vdac and Cd top nodes, vdac less twice its coupling to C1 top | at most 0.3 | 0.0496 | fF | tt_027C_1v80 | 0.0496 | 0.0496 | met |

`signoff run signoff/slow_hot.toml` (same CI run) holds the whole modulator to the same limits with slow transistors at 85 C and 1.62 V, res and cap high, a crossing that the three corners above leave out and where the integrator once failed (`doc/design_notes.md`). It ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator, slow and hot at the low supply: every stepped code within 5% of full scale of its ideal current | at most 5 | 2.7345 | % | ss_085C_1v62 | 2.7345 | 2.7345 | met on the schematic |
| Full-scale current after trim, slow and hot at the low supply, output node at 0.4 V and at 1.0 V | at least 19, at most 21 | 19.923 | mA | ss_085C_1v62 | 19.923 | 19.929 | met on the schematic |
| Full-scale current at 0.4 V on the output node against its value at 1.0 V, slow and hot at the low supply | at most 3 | 0.0312 | % | ss_085C_1v62 | 0.0312 | 0.0312 | met on the schematic |
| INL at codes 128, 320, 512, 704 and 1023, endpoint fit, slow and hot at the low supply | at most 1 | 0.0434 | % | ss_085C_1v62 | 0.0434 | 0.0434 | met on the schematic |
| Output current peak to peak within one settled update at codes 512 and 1023, slow and hot at the low supply | at most 1 | 0.0536 | % | ss_085C_1v62 | 0.0468 | 0.0536 | met on the schematic |

`signoff run signoff/fast_cold.toml` (same CI run) holds the whole modulator's function row with fast transistors at -40 C and 1.98 V, res and cap low, the crossing where the pedestal once rose past the limit because the charge that the transfer switches leave on SUM followed the supply (`doc/design_notes.md`). It ended SIGNOFF PASS, with code 0 at 0.711 mA.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator, fast and cold at the high supply: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.5548 | % | ff_m40C_1v98 | 3.5548 | 3.5548 | met on the schematic |

## Benches

Every bench drives the modulator through the same fixture (`benches/fixture.spice`): the clock through 50 ohm with 200 ps edges, IREF as 5 uA with 10 Mohm from VDD in parallel, so that the pin takes about 5.1 uA, PGND through 50 mohm and 1 nH, the PA model as a 0.4 to 1.0 V source through 0.5 ohm and 1 nH with 20 pF on IOUT, and static pins through 1 kohm. The untrimmed full scale moves one to one with the reference current, so the error before trim is stated for that 5.1 uA. Runs start from a settled state (`.ic` on VINT, VOUT, SUM and VREF, with VREF, VCM and the level shift FB from an operating point of the bias cell at the run's corner and codes, and VINT and VOUT at FB plus the pedestal), except the start-up bench's power-up run, which starts from zero supply. Two benches start otherwise: the dnl bench, which reads the DAC's own node, puts VINT at VCM plus the pedestal, and the settling deck holds one fixed `.ic` (the pedestal level at typical) at every corner and lets its first updates settle before the step. The command benches are Python (`python/shodac`). The trims of a die are chosen once at 27 C and 1.8 V from one transient at the reset codes and a confirming run, then held at the corner: the first of fullscale, transfer and startup to reach a corner or sample runs the search, and the others read its outcome (`build/signoff/shodac/spec/trim/`, keyed by everything the search reads). The start-up bench runs its power-up and its clock stop as two ngspice runs at once, and the model bench up to three, so that the planted fault on the model row, which signoff reruns two runs at a time, stays short.

The minutes below are ngspice minutes of each run of the CI sign-off on commit 758ed1b (the time from each deck's writing to the end of its log, added over a run's decks), with up to eight runs in parallel on eight cores, one ngspice thread each, so they stand for CPU-minutes on a loaded machine. A trim search is counted in the run that made it, so fullscale, transfer and startup show it at some corners and not at others. Each budget allows about 10 % over the slowest run of its bench. The whole `.ci/run` took 66.8 minutes of wall time and 392 CPU-minutes of user time: the spec check of `signoff/shodac.toml` 48.9 minutes and about 404 ngspice minutes, its planted faults 10.6 minutes (two rounds of the model bench), and `signoff/slow_hot.toml` 6.7 minutes. That is over the 60 minutes and over the 330 CPU-minutes that the budgets may add up to. On a machine about 2.9 times faster per thread, `.ci/run` on a clean clone of commit 80e6283 took 34.5 minutes of wall time and 157 CPU-minutes of user time (spec check 1083 s, planted faults 347 s, `signoff/fast_cold.toml` 343 s, `signoff/slow_hot.toml` 278 s). `signoff/fast_cold.toml` is one trim search and one transfer run alone on the machine, so its whole time adds to the wall time; its budget below is that run scaled by 2.9 with 10 % over. The time therefore depends on the machine, and the machines that have run this CI differ by up to three times, so the time of the sign-off stays open in `signoff/pending`. The 23 dnl runs at reltol 1e-4 take 134 of the 404 minutes (`doc/design_notes.md`).

| Bench | Kind | Prints | Runs | Minutes a run | Budget a run | Budget |
|---|---|---|---|---|---|---|
| startup | command | peak_ma, settle_us after each RESETN release | 3 | 18.7 to 24.0 (two runs at once, 10.1 to 12.9 of wall time) | 26.5 | 80 |
| transfer | command | inl_pct, error_pct at codes 0 to 1023, ripple_pct at 512 and 1023 | 3 | 7.3 without the trim search, 12.6 to 12.7 with it | 14 | 42 |
| fullscale | command | fs_ma at 1.0 V and 0.4 V, headroom_pct, untrimmed_error_pct, error_pct at codes 0 and 128 | 3 + 10 samples | 0 to 7.8 (samples 5.0 to 6.5) | 8.6, samples 7.2 | 98 |
| dnl | command | dnl_lsb from the ten one-hot weights, vdac in phi1 of clock 11 | 3 + 20 samples | 5.2 to 8.2 | 9 | 207 |
| model | command | error_pct at five codes, sfdr_db on the model | 3 + 3 for the fault | 19.8 to 20.6 (up to three runs at once, 11.8 to 12.9 of wall time) | 22.7 | 136 |
| settling | deck and script | error_pct, rising and falling full-scale step | 3 | 6.5 to 10.5 | 11.5 | 35 |
| idle | deck | idd_ua at code 0 with the sequencer as kit cells | 1 | 12.3 | 13.5 | 14 |
| pm_vtoi | deck | pm_deg, crossover_mhz at 0.5, 2 and 20 mA, PA node at 0.4 V and 1.0 V | 3 + 3 for the fault | 1.3 to 2.0 | 2.2 | 13 |
| pm_integrator, pm_tracking, pm_refbuf | deck | pm_deg | 9 | 0.0 to 0.1 | 0.2 | 2 |
| flow | command, no corners | route_violations, slack_slow_ns, slack_fast_ns | 1 | 3.6 (wall) | 4 | 4 |
| rtl | command, no corners | failures, unknown_outputs | 1 + 1 for the fault | 0.2 (wall) | 0.5 | 1 |
| slow_hot transfer, fullscale | command | as transfer and fullscale | 2 | 3.6, and 4.3 with the trim search (two runs on the machine) | 5 | 10 |
| fast_cold transfer | command | as transfer | 1 | 5.7 with the trim search, alone on the faster machine (CI on commit 80e6283) | 18 | 18 |
| total | | | | | | 660 |

`signoff run signoff/core.toml` (DRC, LVS, extraction, core_alone at three corners, sharing, the layout fault) takes under a minute.

## Crossed corners

Each block's shortest bench was run once outside CI at crossings of process, supply, temperature and passives that the specification allows (`make crossed BENCH=name`), on an earlier cut of the circuits, and nothing failed. The fullscale and transfer benches were run once on commit f0193b1 at the nine crossings of -40 and 85 C with 1.62 and 1.98 V that the three signed-off corners and `signoff/slow_hot.toml` leave out (`make crossings`; ff_m40C_1v98 is now signed off as well, in `signoff/fast_cold.toml`), with the core from its extracted layout and bias, refbuf and vtoi from their schematics, as in the sign-off. Every figure is within its limit: 19.63 to 20.14 mA at full scale, 0.12 % worst INL (tt_085C_1v62), 0.037 % worst headroom loss, 0.21 % worst ripple, and a function error of 2.58 to 3.55 %, the worst at ff_m40C_1v98, where code 0 reads 0.711 mA. `doc/design_notes.md` lists every figure.

## Use

`make` builds the sequencer views and the model, draws the core and extracts it. `make test` runs the Python tests (pytest), `make typical` runs the transfer bench at tt_027C_1v80, `make signoff` runs the four sign-off configurations, `make crossed BENCH=name` runs one bench at the crossed corners of `benches/crossed.toml`, and `make crossings` runs fullscale and transfer at the crossings of the temperature and supply ends that the signed-off corners leave out. `make rtl` runs the sequencer's testbench and reset test, `make flow` the OpenROAD flow, `make model-linearity` and `make model-tone` the long records on the model, and `make plots`, `make layout-png` and `make flow-png` redraw the pictures in `doc/` from the last sign-off run. The `python` target installs the packages that the scripts import (numpy, pytest, gdstk), and `plots` installs matplotlib.

The project needs `signoff`, the sign-off command of this machine image, besides ngspice, Icarus Verilog, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/shodac.toml` judges every row of the specification on the extracted core, and `signoff run signoff/core.toml` judges the drawn core alone (DRC, LVS, extraction, its phase margin and the sharing-node capacitances, and the planted layout fault). Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds everything, runs the tests and runs `signoff run` on each configuration.

## Documents

`doc/design_notes.md` records each design failure with its cause and fix, and `doc/design_review.rst` the review cases of the plan and of the first cut, with the runs that cover them.
