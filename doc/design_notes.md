# Design notes

Each entry is a failure met while the first cut of the modulator was built at typical, with its cause and the fix. Figures are from schematic simulations in ngspice.

## Sequencer in d_cosim

The first co-simulation converted the code with its bits reversed. d_cosim hands the first pin of an instance vector to the leftmost bit of the Verilog port, so a descending `[11:0]` port put CLK on bit 11. The wrapper `rtl/sequencer_cosim.sv` now declares ascending vectors and reassembles the code bit by bit.

The sequencer must start from a known count, yet keep running while RESETN is low. The first rising edge of a reset loads clock 12, so the next falling edge latches the code, and the count then runs on. The load is written as the else branch of the count update, so an unknown flag after power-up also loads clock 12 in simulation.

## Simulation time

With a d_cosim instance in the deck, ngspice cuts the truncation tolerance to 1 and takes twice the time points. The decks set `.option xtrtol=7`, which halved the run time of a full-scale transient and moved its current by 0.08%.

The kit-cell sequencer ran at 330 CPU-seconds per simulated microsecond with a 50 ps print step, because the print step also caps the time step. A 1 ns step brought it to 73 s/us.

## Starting state

An `.ic` on VINT alone left the charge on CF undefined, because SUM floats in the operating point. The first update then jumped to 0.68 V and the current to 60 mA. The benches set SUM to VCM as well.

VREF climbs to about 1.5 V whenever the DAC draws no charge, because the 40 uA feed exceeds the 33 uA that the reference buffer can sink. The clock is always running in the benches, and they start VREF from `.ic`.

## Bias network and reference buffer

The pfet_01v8 threshold of 1.0 to 1.15 V left no room for cascode bias at 1.62 V. Every PMOS of the bias network and the reference buffer is an lvt device.

The reference buffer's tail came out at 57 uA instead of 48 uA, because the narrow bias diode showed a narrow-width effect. The diode is now one finger of the tail.

At 0.70 V input (fast corner) the tail had too little headroom. The input pair was widened to 80 um, which leaves 0.28 V on the tail at every corner.

## V-to-I converter

The first OTA crossed over at only 0.52 MHz at the zero-code pedestal. The tail was doubled to 20 uA, the pair widened and the Miller capacitor cut to 0.2 pF, which gives 1.2 MHz or more at every corner.

The input pair ran in triode at ff_085C_1v98 (0.10 V across it), and the pedestal loop gain fell to 8 dB. Its n-well is tied to VDD, so body effect lifts the tail.

The full-scale loop gain was 57 dB. The mirror and the PMOS current sources are now 2 um long. A 2 um second stage cost 13 degrees of margin, so it stays at 1 um, sized against the mirror to remove a 0.5 mV systematic offset.

An early phase-margin run gave 49 degrees because the bench drove VINT from the 63 kohm VCM node. The bench now holds VCM with a large capacitor, so that VINT is as stiff as the integrator output that drives it.
