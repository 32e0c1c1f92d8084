from . import bench, trim

VREF_NOMINAL = 0.8
VCM_NOMINAL = 0.3
INTEGRATOR_GAIN = 1.0 / 8.0
SETTLE_UPDATES = 7


def settled_vint(code, trim_code):
    """Integrator output for a held code, used as the starting state."""
    return VCM_NOMINAL + INTEGRATOR_GAIN * vref(trim_code) * code / 1024


def vref(trim_code):
    return VREF_NOMINAL * trim.scale(trim_code)


def deck(corner, title, *, trim_code, schedule, pa, stop_ns, windows, at_trim_point, samples=(), node=None,
         reltol=None):
    """Whole modulator in the bench fixture; `windows` are (name, from_ns, to_ns) averages of the
    PA source current, `samples` are (name, at_ns) readings of `node`."""
    settings = ""
    if at_trim_point:
        settings = f".temp {bench.TRIM_TEMP:g}\n.param vdd={bench.TRIM_VDD:g}\n"
    first_code = schedule[0][1]
    measures = "\n".join(
        f"meas tran {name} avg i(vpa) from={start:.4f}n to={end:.4f}n" for name, start, end in windows)
    measures += "".join(f"\nmeas tran {name} find v({node}) at={at:.4f}n" for name, at in samples)
    measures += "\nmeas tran sequencer_swing pp v(xdut.share)"
    prints = "\n".join(f"print {name}" for name in [w[0] for w in windows] + [s[0] for s in samples]
                       + ["sequencer_swing"])
    tolerance = f"\n* sub-LSB readings need a tighter tolerance than the default\n.option reltol={reltol:g}" if reltol else ""
    saved = "i(vpa) v(xdut.share)" + (f" v({node})" if samples else "")
    return f"""{title}
.include {corner.header}
{settings}.include {corner.netlist}
.include {bench.ROOT}/cells/shodac.spice
.include {bench.sequencer_view(corner)}
.include {bench.ROOT}/benches/fixture.spice
.param trim={trim_code}

vpa pa_source 0 {pa}
{bench.code_sources(schedule)}

.ic v(xdut.vint)={settled_vint(first_code, trim_code):.5f} v(xdut.vout)={settled_vint(first_code, trim_code):.5f} v(xdut.sum)={VCM_NOMINAL} v(xdut.vref)={vref(trim_code):.5f}
* keeps the default truncation tolerance, which the d_cosim sequencer would cut to 1
.option xtrtol=7{tolerance}

.control
set num_threads=1
save {saved}
tran 1n {stop_ns:.3f}n
{measures}
{prints}
.endc
.end
"""


def simulate(corner, name, text):
    """One run of a deck from `deck`, failed when the sequencer never moved."""
    figures = bench.run(corner, name, text)
    bench.sequencer_moved(figures, min(corner.vdd, bench.TRIM_VDD))
    return figures


def currents_ma(figures, names):
    """Averages of i(vpa) turned into the current sunk at IOUT, in mA."""
    return [-1000.0 * value for value in bench.need(figures, *names)]


def trim_search(corner):
    """Trim at 27 C and 1.8 V with the corner's process and sample: a run at the default code,
    a confirming run at the chosen code, and a third only if the confirming run points elsewhere."""
    end = bench.update_start(SETTLE_UPDATES)
    window = [("fs", end - bench.UPDATE_NS, end)]
    measured = {}

    def full_scale(trim_code):
        text = deck(corner, f"full scale at trim {trim_code}, 27 C, 1.8 V", trim_code=trim_code,
                    schedule=[(0.0, 1023)], pa="1.0", stop_ns=end + 1, windows=window, at_trim_point=True)
        figures = simulate(corner, f"trim{trim_code}", text)
        measured[trim_code] = currents_ma(figures, ["fs"])[0]
        return measured[trim_code]

    untrimmed = full_scale(trim.DEFAULT_CODE)
    chosen = trim.choose(untrimmed, trim.DEFAULT_CODE)
    if chosen not in measured:
        again = trim.choose(full_scale(chosen), chosen)
        if again not in measured:
            full_scale(again)
    return trim.nearest(measured), measured
