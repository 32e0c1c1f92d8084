"""Power-up and clock-stop bench: the whole modulator from zero supply with no initial conditions,
then RESETN low across a 1 us clock stop and 2 us after it.

The two parts run as two ngspice runs at once. The power-up run ends where RESETN would fall. The
restart run starts from the settled full-scale state (`.ic`, as every other bench), runs four
updates at code 1023, and then takes RESETN low, stops the clock and restarts it; its current is
judged from its RESETN fall on, the instant at which the power-up run ends."""
import concurrent.futures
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
# updates at full scale from the settled state before RESETN falls in the restart run
SETTLED_UPDATES = 4


def before_rising_edge(time_ns):
    """First instant at or after `time_ns` that lies EDGE_LEAD_NS before a rising clock edge."""
    edges = math.ceil((time_ns + EDGE_LEAD_NS - bench.FIRST_RISING_NS) / bench.CLOCK_NS)
    return bench.FIRST_RISING_NS + edges * bench.CLOCK_NS - EDGE_LEAD_NS


POWERUP_END_NS = FIRST_RELEASE_NS + RELEASE_NS
# restart run: both ends of the stop fall in a low clock phase, one update after RESETN falls
RESET_NS = SETTLED_UPDATES * bench.UPDATE_NS
STOP_NS = before_rising_edge(RESET_NS + bench.UPDATE_NS)
RESTART_NS = STOP_NS + CLOCK_STOP_NS
SECOND_RELEASE_NS = RESTART_NS + RESTART_RESET_NS
END_NS = SECOND_RELEASE_NS + RELEASE_NS
CODE = 1023
BAND_MA = 0.2


def code_lines():
    return "\n".join(f"ecode{bit} code{bit}_source 0 vdd_bench 0 {(CODE >> bit) & 1}" for bit in range(bench.CODE_BITS))


def head(corner, title, gain_code, offset_code):
    """Title, models, cells and pins at the chosen trim codes."""
    return f"""{title} of the whole modulator at {corner.name}, gain {gain_code}, offset {offset_code}
.include {corner.header}
.include {corner.netlist}
.include {bench.ROOT}/cells/shodac.spice
.include {bench.sequencer_view(corner)}
.include {bench.ROOT}/benches/fixture_pins.spice
.param trim={gain_code} offset={offset_code}
"""


def tail(stop_ns, record):
    """The code pins at 1023, the PA node at 1.0 V, and the run, writing IOUT to `record`.txt."""
    return f"""vpa pa_source 0 1.0
{code_lines()}

* keeps the default truncation tolerance, which the d_cosim sequencer would cut to 1
.option xtrtol=7

.control
set num_threads=1
save i(viout) v(xdut.share)
tran 1n {stop_ns:.3f}n
meas tran sequencer_swing pp v(xdut.share)
print sequencer_swing
wrdata {record}.txt i(viout)
.endc
.end
"""


def powerup_deck(corner, gain_code, offset_code):
    return head(corner, "power-up", gain_code, offset_code) + f"""
vsupply vdd_bench 0 pwl(0 0 {RAMP_NS:.1f}n {{vdd}})
vsupply_meter vdd_bench vdd 0

* 48 MHz from the start
vclock clock_source 0 pulse(0 {{vdd}} 10.4167n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50

vreset reset_source 0 pwl(0 0 {FIRST_RELEASE_NS:.1f}n 0 {FIRST_RELEASE_NS + 0.2:.1f}n {{vdd}})
rreset reset_source resetn 1k

""" + tail(POWERUP_END_NS + 1.0, "powerup")


def restart_deck(corner, gain_code, offset_code):
    vref, vcm, fb = modulator.levels(corner, gain_code, offset_code)
    start = modulator.settled_vint(CODE, vref, fb)
    return head(corner, "clock stop and restart", gain_code, offset_code) + f"""
vsupply vdd_bench 0 {{vdd}}
vsupply_meter vdd_bench vdd 0

* 48 MHz, stopped for 1 us while RESETN is low
vclock clock_free 0 pulse(0 {{vdd}} 10.4167n 200p 200p 10.2167n 20.8333n)
bclock clock_source 0 v = (time < {STOP_NS:.4f}n || time > {RESTART_NS:.4f}n) ? v(clock_free) : 0
rclock clock_source clk 50

* as in every bench from a settled state, a reset ends between the first rising and falling edges, so the
* sequencer's count starts and the first falling edge latches the code
vreset reset_source 0 pwl(0 0 15n 0 15.2n {{vdd}} {RESET_NS:.1f}n {{vdd}} {RESET_NS + 0.2:.1f}n 0
+ {SECOND_RELEASE_NS:.1f}n 0 {SECOND_RELEASE_NS + 0.2:.1f}n {{vdd}})
rreset reset_source resetn 1k

.ic v(xdut.vint)={start:.5f} v(xdut.vout)={start:.5f} v(xdut.sum)={vcm:.5f} v(xdut.vref)={vref:.5f}
""" + tail(END_NS + 1.0, "restart")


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


def record(corner, name, end_ns):
    """Time in ns and current in mA that a run wrote, checked to cover the run."""
    data = np.loadtxt(corner.folder / f"{name}.txt", ndmin=2)
    if data.shape[1] < 2 or data[-1, 0] * 1e9 < end_ns:
        raise bench.BenchError(f"{name}.txt does not cover the run")
    return data[:, 0] * 1e9, data[:, 1] * 1e3


def judged_peak(time_ns, current_ma, from_ns):
    """Largest current from `from_ns` on."""
    inside = time_ns >= from_ns
    if not np.any(inside):
        raise bench.BenchError("the record does not reach the judged window")
    return float(np.max(current_ma[inside]))


def measure(corner):
    result = modulator.shared_trim(corner)
    gain_code, offset_code = result.gain, result.offset
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(modulator.simulate, corner, "powerup", powerup_deck(corner, gain_code, offset_code)),
                pool.submit(modulator.simulate, corner, "restart", restart_deck(corner, gain_code, offset_code))]
        for run in runs:
            run.result()

    powerup_ns, powerup_ma = record(corner, "powerup", POWERUP_END_NS)
    restart_ns, restart_ma = record(corner, "restart", END_NS)
    try:
        first = settle_us(powerup_ns, powerup_ma, FIRST_RELEASE_NS, POWERUP_END_NS)
        second = settle_us(restart_ns, restart_ma, SECOND_RELEASE_NS, END_NS)
    except ValueError as error:
        raise bench.BenchError(str(error)) from None
    peaks = [float(np.max(powerup_ma)), judged_peak(restart_ns, restart_ma, RESET_NS)]

    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"power-up peak {peaks[0]:.4f} mA, clock-stop and restart peak {peaks[1]:.4f} mA")
    print(f"peak_ma = {max(peaks):.4f}")
    print(f"settle_us = {first:.4f}")
    print(f"settle_us = {second:.4f}")


if __name__ == "__main__":
    bench.main(measure)
