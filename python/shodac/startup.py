"""Power-up and clock-stop bench: the whole modulator from zero supply with no initial conditions."""
import math

import numpy as np

from . import bench, modulator, settling

RAMP_NS = 1000.0
# the bias network settles with time constants near 1 us, so RESETN waits 5 us after the ramp
FIRST_RELEASE_NS = 6000.0
# each release leaves the 3 us settling limit and one more update for the final level
RELEASE_NS = 3000.0 + bench.UPDATE_NS
CLOCK_STOP_NS = 1000.0
RESTART_RESET_NS = 2000.0
EDGE_LEAD_NS = 0.6


def before_rising_edge(time_ns):
    """First instant at or after `time_ns` that lies EDGE_LEAD_NS before a rising clock edge."""
    edges = math.ceil((time_ns + EDGE_LEAD_NS - bench.FIRST_RISING_NS) / bench.CLOCK_NS)
    return bench.FIRST_RISING_NS + edges * bench.CLOCK_NS - EDGE_LEAD_NS


RESET_NS = FIRST_RELEASE_NS + RELEASE_NS
# both ends of the stop fall in a low clock phase, one update after RESETN falls
STOP_NS = before_rising_edge(RESET_NS + bench.UPDATE_NS)
RESTART_NS = STOP_NS + CLOCK_STOP_NS
SECOND_RELEASE_NS = RESTART_NS + RESTART_RESET_NS
END_NS = SECOND_RELEASE_NS + RELEASE_NS
CODE = 1023
BAND_MA = 0.2


def deck(corner, gain_code, offset_code):
    codes = "\n".join(f"ecode{bit} code{bit}_source 0 vdd_bench 0 {(CODE >> bit) & 1}" for bit in range(bench.CODE_BITS))
    return f"""start-up of the whole modulator at {corner.name}, gain {gain_code}, offset {offset_code}
.include {corner.header}
.include {corner.netlist}
.include {bench.ROOT}/cells/shodac.spice
.include {bench.sequencer_view(corner)}
.include {bench.ROOT}/benches/fixture_pins.spice
.param trim={gain_code} offset={offset_code}

vsupply vdd_bench 0 pwl(0 0 {RAMP_NS:.1f}n {{vdd}})
vsupply_meter vdd_bench vdd 0

* 48 MHz from the start, stopped for 1 us while RESETN is low
vclock clock_free 0 pulse(0 {{vdd}} 10.4167n 200p 200p 10.2167n 20.8333n)
bclock clock_source 0 v = (time < {STOP_NS:.4f}n || time > {RESTART_NS:.4f}n) ? v(clock_free) : 0
rclock clock_source clk 50

vreset reset_source 0 pwl(0 0 {FIRST_RELEASE_NS:.1f}n 0 {FIRST_RELEASE_NS + 0.2:.1f}n {{vdd}}
+ {RESET_NS:.1f}n {{vdd}} {RESET_NS + 0.2:.1f}n 0 {SECOND_RELEASE_NS:.1f}n 0 {SECOND_RELEASE_NS + 0.2:.1f}n {{vdd}})
rreset reset_source resetn 1k

vpa pa_source 0 1.0
{codes}

* keeps the default truncation tolerance, which the d_cosim sequencer would cut to 1
.option xtrtol=7

.control
set num_threads=1
save i(viout) v(xdut.share)
tran 1n {END_NS:.3f}n
meas tran sequencer_swing pp v(xdut.share)
print sequencer_swing
wrdata startup.txt i(viout)
.endc
.end
"""


def settle_us(time_ns, current_ma, release_ns, end_ns, band_ma=BAND_MA):
    """Time from `release_ns` until the current last left the band of `band_ma` about its mean
    over the last update before `end_ns`."""
    final = settling.mean_over(time_ns, current_ma, end_ns - bench.UPDATE_NS, end_ns)
    window = (time_ns >= release_ns) & (time_ns <= end_ns)
    outside = np.abs(current_ma[window] - final) > band_ma
    if not np.any(window):
        raise ValueError("the record does not cover the release")
    if outside[-1]:
        raise ValueError(f"the current never settled within {band_ma} mA of its final level")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float((time_ns[window][last + 1] - release_ns) / 1000.0)


def measure(corner):
    result = modulator.shared_trim(corner)
    gain_code, offset_code = result.gain, result.offset
    modulator.simulate(corner, "startup", deck(corner, gain_code, offset_code))

    data = np.loadtxt(corner.folder / "startup.txt", ndmin=2)
    if data.shape[1] < 2 or data[-1, 0] * 1e9 < END_NS - 1.0:
        raise bench.BenchError("startup.txt does not cover the run")
    time_ns, current_ma = data[:, 0] * 1e9, data[:, 1] * 1e3
    try:
        first = settle_us(time_ns, current_ma, FIRST_RELEASE_NS, RESET_NS)
        second = settle_us(time_ns, current_ma, SECOND_RELEASE_NS, END_NS)
    except ValueError as error:
        raise bench.BenchError(str(error)) from None

    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"peak_ma = {np.max(current_ma):.4f}")
    print(f"settle_us = {first:.4f}")
    print(f"settle_us = {second:.4f}")


if __name__ == "__main__":
    bench.main(measure)
