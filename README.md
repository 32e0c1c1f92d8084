# Shodac

Shodac is a 10-bit envelope current modulator for SKY130. It sinks 0 to 20 mA from the source node of an external class-E power amplifier and takes a new code every 12 clocks of a 48 MHz clock (4 MS/s). A serial charge-redistribution DAC converts each code with two equal MIM capacitors, LSB first, so its linearity rests on one capacitor ratio. A switched-capacitor lossy integrator with a DC gain of 1/8 holds the level, and a V-to-I loop forces it across a 5 ohm sense resistor in the source of an NMOS finger array. The technique follows "SC-DAC modulated EER transmitter with a class-E PA" (section II, the pipelined switched-capacitor DAC).

```
CODE[9:0] --> sequencer --BIT SHARE XFER RST--> core (dac + integrator) --VINT--> vtoi --> IOUT (PA source node)
CLK 48 MHz -> sequencer, core                        ^                             |
IREF 5 uA --> bias --VREFRAW--> refbuf --VREF---------+                       Rsense 5 ohm to PGND
TRIM[3:0] --> bias --VCM 0.3 V, level shift FB-SENSE 0.3 V, bias currents--> core, vtoi
```

The full scale is VREF x 1/8 / Rsense = 0.8 V / 8 / 5 ohm = 20 mA. VREF, VCM and the level shift come from one reference current across matched res_generic_po resistors of the same material as Rsense, so the resistor spread cancels in the full scale. A 4-bit trim on the reference resistor spans -12 % to +12 % in 1.6 % steps and is chosen at 27 C and 1.8 V.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice by `signoff run signoff/shodac.toml` within `.ci/run` on a clean clone of commit 87d03c6, which ended SIGNOFF OPEN (an earlier run on commit 6b1d8e4 gave the same table). The corners are tt_027C_1v80, ss_m40C_1v62 (res and cap high) and ff_085C_1v98 (res and cap low), and the mismatch rows use fixed seeds at typical. The rows without a figure have no bench yet. Every binding row that misses or has no figure is listed in `signoff/pending`, and the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator at typical: every stepped code within 5% of full scale of its ideal current | at most 5 | 2.8823 | % | tt_027C_1v80 | 2.8823 | 2.8823 | met on the schematic |
| Whole modulator at every corner: every stepped code within 5% of full scale of its ideal current | at most 5 | 3.6913 | % | ff_085C_1v98 | 2.2772 | 3.6913 | met on the schematic |
| Full-scale current after trim, output node at 0.4 V and at 1.0 V | at least 19, at most 21 | 20.12 | mA | ss_m40C_1v62 | 20.013 | 20.12 | met on the schematic |
| Full-scale current after trim, each mismatch sample trimmed at 27 C | at least 19, at most 21 | 20.164 | mA | tt_027C_1v80 sample 4 | 19.898 | 20.164 | met on the schematic |
| Full-scale current at 0.4 V on the output node against its value at 1.0 V | at most 3 | 0.2255 | % | ss_m40C_1v62 | 0.013 | 0.2255 | met on the schematic |
| INL at codes 128, 320, 512, 704 and 1023, endpoint fit, share of full scale | at most 1 | 0.655 | % | ff_085C_1v98 | 0.2701 | 0.655 | met on the schematic |
| DAC DNL at 10 bits from the one-hot bit weights, worst mismatch sample, extracted core | at most 0.9 | 0.6517 | LSB | tt_027C_1v80 sample 6 | 0.3373 | 0.6517 | met on the schematic |
| Current within 1% of full scale from 1.5 us after a full-scale code step is latched, rising and falling, extracted core | at most 1 | 0.3198 | % | ff_085C_1v98 | 0.1092 | 0.3198 | met on the schematic |
| Phase margin of the V-to-I loop with the output array and the PA model | at least 55 | 71.964 | deg | tt_027C_1v80 | 71.964 | 86.674 | met on the schematic |
| Phase margin of the integrator OTA in the transfer phase | at least 55 | 71.056 | deg | ff_085C_1v98 | 71.056 | 80.4 | met on the schematic |
| Phase margin of the reference buffer with its decoupling capacitor | at least 55 | 94.225 | deg | ss_m40C_1v62 | 94.225 | 95.326 | met on the schematic |
| Supply current at zero code, logic included, from a transient | at most 440 | 350.05 | uA | tt_027C_1v80 | 350.05 | 350.05 | met on the schematic |
| Real-number model against the transistors at codes 128, 320, 512, 704 and 1023, share of full scale | at most 1 |  | % |  |  |  | not measured |
| SFDR of a 500 kHz envelope tone up to 2 MHz, on the model | at least 45 |  | dB |  |  |  | not measured (stretch) |
| Full-scale error before trim at typical | at most 3 | 4.6696 | % | tt_027C_1v80 | 4.6696 | 4.6696 | missed on the schematic (stretch) |
| Sequencer self-checking testbench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup and hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst setup and hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Every stepped code within 5% of full scale of its ideal current, each mismatch sample trimmed at 27 C | at most 5 | 8.5154 | % | tt_027C_1v80 sample 2 | 1.3457 | 8.5154 | missed on the schematic |

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| bias | `cells/bias.spice` | VDD VSS IREF TRIM0..3 VREFRAW VCM FB SENSE IBREF IBINT IBVTOI IFEED | cascoded mirrors of IREF into R_ref (trimmed), R_cm and R_ls, three 5 uA sinks, 40 uA reference feed |
| refbuf | `cells/refbuf.spice` | VDD VSS VIN OUT INN IB | folded-cascode follower, compensated by 50 pF of MIM on OUT |
| core | `cells/core.spice` | VDD VSS CLK BIT SHARE XFER RST VREF VCM VINT VINTFB SUM IB | `dac.spice` (C1, C2, Cd, switches, phase generator, enable latches) and `integrator.spice` (two-stage Miller OTA, CF, CL) |
| vtoi | `cells/vtoi.spice` | VDD VSS VINT FB SENSE IOUT PGND IB | two-stage Miller OTA, 240 um nfet_01v8 array, Rsense |
| sequencer | `rtl/sequencer.sv` | CLK RESETN CODE[9:0] BIT SHARE XFER RST | 12-clock update, runs in ngspice through d_cosim and, for the supply-current bench, as kit cells |
| shodac | `cells/shodac.spice` | VDD VSS PGND CLK RESETN CODE0..9 TRIM0..3 IREF IOUT | the whole modulator, loop-break pairs joined |

RESETN low holds the code register at zero while the sequence keeps running, so the output falls to its zero-code level. The first rising clock edge of a reset puts the sequence at clock 12, and the next falling edge latches the code.

## Benches

Every bench drives the modulator through the same fixture (`benches/fixture.spice`): the clock through 50 ohm with 200 ps edges, IREF as 5 uA with 10 Mohm in parallel, PGND through 50 mohm and 1 nH, the PA model as a 0.4 to 1.0 V source through 0.5 ohm and 1 nH with 20 pF on IOUT, and static pins through 1 kohm. Runs start from a settled state (`.ic` on VINT, SUM and VREF). The CPU times below are user seconds of one `signoff sim signoff/shodac.toml BENCH --corner tt_027C_1v80 --samples 0` each, on this machine with other runs in parallel. Together they come to 43 CPU-minutes for one corner. The specification check of the whole sign-off run, with three corners, 10 full-scale samples, 20 DNL samples and 5 transfer samples, took 52 and 58 minutes on eight cores in two runs, above the 30-minute aim.

| Bench | Kind | Prints | CPU at typical |
|---|---|---|---|
| fullscale | command | fs_ma (IOUT at 1.0 V and 0.4 V), headroom_pct, untrimmed_error_pct | 332 s |
| transfer | command | inl_pct, error_pct at codes 0, 128, 320, 512, 704, 1023 | 630 s |
| dnl | command | dnl_lsb from the ten one-hot weights, vdac in phi1 of clock 11 | 389 s |
| settling | deck and post script | error_pct, rising and falling full-scale step | 333 s |
| pm_vtoi | deck | pm_deg at zero code, 10 % and full scale, IOUT at 0.4 V and 1.0 V | 9 s |
| pm_integrator | deck | pm_deg in the transfer phase | 4 s |
| pm_refbuf | deck | pm_deg with the decoupling capacitor | 3 s |
| idle | deck | idd_ua at code 0 with the sequencer as kit cells | 856 s |

The command benches are Python (`python/shodac`). fullscale and transfer choose the trim at 27 C and 1.8 V from one full-scale transient at trim code 8 and a confirming run, then hold it at the corner. The error before trim is taken at code 8, the reset value nearest to the nominal reference resistor (scale 1.008). The settling error is the largest deviation of the current, from 1.5 us after the code is latched, from the same phase of its last settled update, so the glitch that every update repeats is not counted as settling.

## Use

`make typical` runs the whole modulator at tt_027C_1v80 (the transfer bench: trim, then codes 0 to 1023). `make test` runs the Python tests (pytest). `make signoff` runs every check.

The project needs `signoff`, the sign-off command of this machine image, besides ngspice, Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/shodac.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs the packages it uses, builds everything, runs the tests and runs `signoff run` on each configuration.

## Documents

`doc/design_notes.md` records each design failure with its cause and fix, and `doc/design_review.rst` the review cases of the plan and the runs that cover them.
