import fcntl
import hashlib
import json
import pathlib
import threading

from . import bench, trim

INTEGRATOR_GAIN = 1.0 / 8.0
FULL_SCALE_MA = 20.0
SENSE_OHM = 5.0
TRIM_BITS = 4
OFFSET_BITS = 5

# first code settled from .ic, each later code held for enough transfers to leave p^4 or less
TRIM_STEPS = [(trim.LOW_CODE, 3), (trim.HIGH_CODE, 5)]
CONFIRM_STEPS = [(0, 3), (trim.LOW_CODE, 4), (trim.HIGH_CODE, 5)]
# the confirming run then holds 1023 with the PA node at 0.4 V, for the full scale at low headroom
LOW_PA_UPDATES = 3


def settled_vint(code, vref_volts, zero_volts):
    """Integrator output for a held code, used as the starting state, from `zero_volts`: FB, the
    level that gives zero current, in the whole-modulator runs, and VCM in the dnl bench, which reads
    the DAC's own node. It includes the pedestal, because a start below the level shift rails the
    V-to-I amplifier, which then takes several updates to recover at the pedestal current."""
    return zero_volts + trim.PEDESTAL_MA * SENSE_OHM * 1e-3 + INTEGRATOR_GAIN * vref_volts * code / 1024


def static_pins(name, code, bits):
    lines = []
    for bit in range(bits):
        level = (code >> bit) & 1
        lines.append(f"v{name}{bit} {name}{bit}_source 0 {{{level}*vdd}}")
        lines.append(f"r{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return "\n".join(lines)


def supplies_and_bias(gain_code, offset_code):
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    offsets = " ".join(f"offset{bit}" for bit in range(OFFSET_BITS))
    return f"""vsupply vdd 0 {{vdd}}
iref_source vdd iref 5u
riref_shunt vdd iref 10meg

{static_pins("trim", gain_code, TRIM_BITS)}
{static_pins("offset", offset_code, OFFSET_BITS)}

xbias vdd 0 iref {trims} {offsets} vrefraw vcm fb sense ibref ibint ibvtoi vref bias
xrefbuf vdd 0 vrefraw vref vref ibref refbuf

* what vtoi would hang on the bias outputs: the sense resistor and its bias diode
rsense sense 0 5
rvtoi_bias vdd ibvtoi 100k"""


def corner_settings(at_trim_point):
    if not at_trim_point:
        return ""
    return f".temp {bench.TRIM_TEMP:g}\n.param vdd={bench.TRIM_VDD:g}\n"


_LEVELS = {}
_LEVELS_LOCK = threading.Lock()


def levels(corner, gain_code, offset_code, at_trim_point=False):
    """VREF, VCM and FB at zero output current, with the average load of the dac, from an operating
    point of the bias cell and the reference buffer. Runs start from them, because VCM follows the
    resistor corner by up to 15 %. Each set of codes is run once a bench, and one run at a time,
    because the model bench runs the whole modulator beside its block runs in the same folder."""
    key = (str(corner.folder), gain_code, offset_code, at_trim_point)
    with _LEVELS_LOCK:
        if key not in _LEVELS:
            _LEVELS[key] = _run_levels(corner, gain_code, offset_code, at_trim_point)
        return _LEVELS[key]


def bias_levels(corner, gain_code, offset_code, at_trim_point=False):
    """VREF and VCM, as `levels` gives them."""
    return levels(corner, gain_code, offset_code, at_trim_point)[:2]


def _run_levels(corner, gain_code, offset_code, at_trim_point):
    text = f"""bias levels at {corner.name}, gain {gain_code}, offset {offset_code}
.include {corner.header}
{corner_settings(at_trim_point)}.include {corner.netlist}

{supplies_and_bias(gain_code, offset_code)}

* the dac charges one sharing node to vref every clock
rdac vref 0 {{1/((4*sw_cap_mim_ca*11.18*11.18 + 50f)*48e6)}}

.control
set num_threads=1
op
let vref_settled = v(vref)
let vcm_settled = v(vcm)
let fb_settled = v(fb)
print vref_settled vcm_settled fb_settled
.endc
.end
"""
    return tuple(bench.need(bench.run(corner, "levels", text), "vref_settled", "vcm_settled", "fb_settled"))


def held(update):
    """One update of the held output: from phi2 of clock 1 of the next update, VOUT shows the
    result of the transfer in clock 11 of `update` until the hold closes again one update later."""
    begin = bench.update_start(update + 1) + bench.CLOCK_NS / 2
    return begin, begin + bench.UPDATE_NS


def steps(sequence):
    """Code schedule and reading windows for [(code, updates), ...]; each window is the held
    output of the last update of its code. Returns schedule, windows, stop time."""
    schedule, windows, first = [], [], 0
    for code, updates in sequence:
        if updates < 1:
            raise bench.BenchError("every code needs at least one update")
        schedule.append((0.0 if not first else bench.latch(first) - bench.UPDATE_NS / 2, code))
        windows.append((code, *held(first + updates - 1)))
        first += updates
    return schedule, windows, windows[-1][2] + 1.0


def deck(corner, title, *, gain_code, offset_code, schedule, pa, stop_ns, at_trim_point,
         averages=(), ripples=(), samples=(), node=None, reltol=None):
    """Whole modulator in the bench fixture. `averages` and `ripples` are (name, from_ns, to_ns)
    means and peak-to-peak values of the current into IOUT, `samples` (name, at_ns) readings of `node`."""
    trim.scale(gain_code)
    trim.check_offset(offset_code)
    settings = corner_settings(at_trim_point)
    # vint starts from the level shift rather than vcm, because the integrator's own offset, which
    # the offset trim takes out through vcm, would otherwise start vout below fb at a low code
    vref_volts, vcm_volts, fb_volts = levels(corner, gain_code, offset_code, at_trim_point)
    start = settled_vint(schedule[0][1], vref_volts, fb_volts)
    measures = [f"meas tran {name} avg i(viout) from={begin:.4f}n to={end:.4f}n" for name, begin, end in averages]
    measures += [f"meas tran {name} pp i(viout) from={begin:.4f}n to={end:.4f}n" for name, begin, end in ripples]
    measures += [f"meas tran {name} find v({node}) at={at:.4f}n" for name, at in samples]
    measures.append("meas tran sequencer_swing pp v(xdut.share)")
    names = [item[0] for item in (*averages, *ripples, *samples)] + ["sequencer_swing"]
    prints = "\n".join(f"print {name}" for name in names)
    tolerance = f"\n* sub-LSB readings need a tighter tolerance than the default\n.option reltol={reltol:g}" if reltol else ""
    saved = "i(viout) v(xdut.share)" + (f" v({node})" if samples else "")
    return f"""{title}
.include {corner.header}
{settings}.include {corner.netlist}
.include {bench.ROOT}/cells/shodac.spice
.include {bench.sequencer_view(corner)}
.include {bench.ROOT}/benches/fixture.spice
.param trim={gain_code} offset={offset_code}

vpa pa_source 0 {pa}
{bench.code_sources(schedule)}

.ic v(xdut.vint)={start:.5f} v(xdut.vout)={start:.5f} v(xdut.sum)={vcm_volts:.5f} v(xdut.vref)={vref_volts:.5f}
* keeps the default truncation tolerance, which the d_cosim sequencer would cut to 1
.option xtrtol=7{tolerance}

.control
set num_threads=1
save {saved}
tran 1n {stop_ns:.3f}n
{chr(10).join(measures)}
{prints}
.endc
.end
"""


def simulate(corner, name, text):
    """One run of a deck from `deck`, failed when the sequencer never moved."""
    figures = bench.run(corner, name, text)
    bench.sequencer_moved(figures, min(corner.vdd, bench.TRIM_VDD))
    return figures


def milliamps(figures, names):
    return [1000.0 * value for value in bench.need(figures, *names)]


def read_codes(corner, name, sequence, gain_code, offset_code, *, at_trim_point, low_pa_updates=0):
    """Held output current in mA at each code of [(code, updates), ...] with the PA node at 1.0 V,
    and the ripple (peak to peak within the same update) of each. With `low_pa_updates`, the PA
    node then steps to 0.4 V while the last code is held, and the current of the last of those
    updates is returned as well (else None)."""
    schedule, windows, stop = steps(sequence)
    averages = [(f"code{code}", begin, end) for code, begin, end in windows]
    ripples = [(f"ripple{code}", begin, end) for code, begin, end in windows]
    pa = "1.0"
    if low_pa_updates:
        turn = windows[-1][2]
        low = held(sum(updates for _, updates in sequence) + low_pa_updates - 1)
        averages.append(("pa_low", *low))
        pa = f"pwl(0 1.0 {turn:.3f}n 1.0 {turn + 20.0:.3f}n 0.4)"
        stop = low[1] + 1.0
    text = deck(corner, f"{name} at gain {gain_code}, offset {offset_code}", gain_code=gain_code,
                offset_code=offset_code, schedule=schedule, pa=pa, stop_ns=stop,
                at_trim_point=at_trim_point, averages=averages, ripples=ripples)
    figures = simulate(corner, name, text)
    codes = [code for code, _, _ in windows]
    currents = milliamps(figures, [name for name, _, _ in averages])
    ripple = milliamps(figures, [name for name, _, _ in ripples])
    low_pa = currents.pop() if low_pa_updates else None
    return dict(zip(codes, currents)), dict(zip(codes, ripple)), low_pa


class Trim:
    """Outcome of a trim search: the chosen codes, the readings at the default codes, and the
    confirming run at the chosen codes (with its reading at 0.4 V on the PA node, if asked)."""

    def __init__(self, codes, untrimmed, confirmed, low_pa):
        self.gain, self.offset = codes
        self.untrimmed = untrimmed
        self.confirmed = confirmed
        self.low_pa = low_pa


def trim_search(corner, low_pa_updates=LOW_PA_UPDATES):
    """Gain and offset codes at 27 C and 1.8 V with the corner's process and sample: a run at the
    default codes reads codes 128 and 1023, and a confirming run at the chosen codes reads 0, 128
    and 1023, then holds 1023 while the PA node steps to 0.4 V. A second confirming run follows only
    if the first points more than one code away in either trim, because a one-code move is the
    rounding of the two-point estimate."""
    default = (trim.DEFAULT_GAIN, trim.DEFAULT_OFFSET)
    first, _, _ = read_codes(corner, "trim_default", TRIM_STEPS, *default, at_trim_point=True)
    confirmed, low = {}, {}
    codes = trim.choose(first, *default)
    while codes not in confirmed and len(confirmed) < 2:
        confirmed[codes], _, low[codes] = read_codes(corner, f"trim_{codes[0]}_{codes[1]}", CONFIRM_STEPS, *codes,
                                                     at_trim_point=True, low_pa_updates=low_pa_updates)
        again = trim.choose(confirmed[codes], *codes)
        if max(abs(again[0] - codes[0]), abs(again[1] - codes[1])) <= 1:
            break
        codes = again
    chosen = trim.best(confirmed)
    return Trim(chosen, first, confirmed[chosen], low[chosen])


def trim_key(corner):
    """What a trim search depends on: the corner, the text of every file its decks read (the
    header carries the process and the mismatch seed), and the schedule of its runs."""
    digest = hashlib.sha256()
    files = [corner.header, corner.netlist, bench.ROOT / "cells/shodac.spice", bench.ROOT / "benches/fixture.spice",
             bench.ROOT / "cells/sequencer_cosim.spice", bench.ROOT / "build/rtl" / bench.COSIM_FILE,
             pathlib.Path(__file__), pathlib.Path(trim.__file__), pathlib.Path(bench.__file__)]
    for path in files:
        digest.update(str(path.name).encode())
        data = pathlib.Path(path).read_bytes()
        if path.suffix == ".spice":
            # comment lines change no simulation; signoff's netlist names the bench in its first line
            data = b"\n".join(line for line in data.splitlines() if not line.lstrip().startswith(b"*"))
        digest.update(data)
    digest.update(repr((corner.name, TRIM_STEPS, CONFIRM_STEPS, LOW_PA_UPDATES, trim.DEFAULT_GAIN,
                        trim.DEFAULT_OFFSET)).encode())
    return digest.hexdigest()[:20]


def shared_trim(corner):
    """The trim of one die at one corner, run once for every bench that needs it.

    fullscale, transfer and startup all trim the same die at 27 C and 1.8 V. The first of them to
    ask runs the search in its own folder and writes the outcome beside the benches' folders, under
    a key of everything the search reads; the others wait on the lock and read it. A search that
    fails writes nothing, so the next bench runs its own."""
    store = corner.folder.parent.parent / "trim"
    store.mkdir(parents=True, exist_ok=True)
    key = trim_key(corner)
    result_file = store / f"{corner.name}_{key}.json"
    with open(store / f"{corner.name}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_file.is_file():
            stored = json.loads(result_file.read_text())
            print(f"trim of {corner.name} read from {result_file}, searched in {stored['folder']}")
            return trim_from_record(stored)
        result = trim_search(corner)
        record = dict(folder=str(corner.folder), gain=result.gain, offset=result.offset, low_pa=result.low_pa,
                      untrimmed={str(code): value for code, value in result.untrimmed.items()},
                      confirmed={str(code): value for code, value in result.confirmed.items()})
        partial = result_file.with_suffix(".part")
        partial.write_text(json.dumps(record, indent=1))
        partial.replace(result_file)
        print(f"trim of {corner.name} searched here and written to {result_file}")
        return result


def trim_from_record(record):
    try:
        untrimmed = {int(code): float(value) for code, value in record["untrimmed"].items()}
        confirmed = {int(code): float(value) for code, value in record["confirmed"].items()}
        codes = (int(record["gain"]), int(record["offset"]))
        low_pa = float(record["low_pa"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise bench.BenchError(f"stored trim is unreadable: {error!r}") from None
    trim.scale(codes[0])
    trim.check_offset(codes[1])
    if set(confirmed) != {code for code, _ in CONFIRM_STEPS} or set(untrimmed) != {code for code, _ in TRIM_STEPS}:
        raise bench.BenchError("stored trim lacks a reading")
    return Trim(codes, untrimmed, confirmed, low_pa)
