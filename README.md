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

RESULTS_PLACEHOLDER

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

Every bench drives the modulator through the same fixture (`benches/fixture.spice`): the clock through 50 ohm with 200 ps edges, IREF as 5 uA with 10 Mohm in parallel, PGND through 50 mohm and 1 nH, the PA model as a 0.4 to 1.0 V source through 0.5 ohm and 1 nH with 20 pF on IOUT, and static pins through 1 kohm. Runs start from a settled state (`.ic` on VINT, SUM and VREF). The CPU times below are user seconds of one `signoff sim signoff/shodac.toml BENCH --corner tt_027C_1v80 --samples 0` each, on this machine with other runs in parallel. Together they come to 43 CPU-minutes for one corner. The whole sign-off run, with three corners, 10 full-scale samples, 20 DNL samples and 5 transfer samples, is estimated at about 330 CPU-minutes, above the 150 CPU-minutes that the plan allowed.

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

The command benches are Python (`python/shodac`). fullscale and transfer choose the trim at 27 C and 1.8 V from one full-scale transient at trim code 8 and a confirming run, then hold it at the corner. The settling error is the largest deviation of the current, from 1.5 us after the code is latched, from the same phase of its last settled update, so the glitch that every update repeats is not counted as settling.

## Use

`make typical` runs the whole modulator at tt_027C_1v80 (the transfer bench: trim, then codes 0 to 1023). `make test` runs the Python tests (pytest). `make signoff` runs every check.

The project needs `signoff`, the sign-off command of this machine image, besides ngspice, Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/shodac.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs the packages it uses, builds everything, runs the tests and runs `signoff run` on each configuration.

## Documents

`doc/design_notes.md` records each design failure with its cause and fix, and `doc/design_review.rst` the review cases of the plan and the runs that cover them.
