import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import bench, dnl, fit, linearity, modulator, trim

GAIN_CODE = trim.DEFAULT_GAIN
OFFSET_CODE = trim.DEFAULT_OFFSET
SECOND_OFFSET_CODE = 24
FULL_SCALE_A = 20e-3

# the core run: the settling update, code 0, two full-scale updates, then the one-hot codes in the dnl
# bench's order. The fall from full scale tells the integrator's pole from its gain, which the doubling
# codes alone cannot, because vint then grows in proportion to vdac. Full scale spans vint's whole range,
# over which the integrator is not quite linear at ss_m40C_1v62.
CORE_CODES = [0, 0, 1023, 1023] + [1 << bit for bit in range(bench.CODE_BITS)]

# vout about VCM; every point of the sweep needs gmin stepping, so the points are few
VTOI_SWEEP = (-0.01, 0.13, 2e-3)
VTOI_RANGE_A = (0.5e-3, 20e-3)
CROSSOVER_POINT_A = 2e-3

COMPARE_CODES = [128, 320, 512, 704, 1023]
# three updates a code: the first update after reset converts before VREF has settled, and the hold's
# tracking lag, which the model leaves out, is then below 0.05 mA
UPDATES_PER_CODE = 3
# the model starts from its own reset state, so it converts the first code this much longer
MODEL_LEAD_UPDATES = 16

TONE_UPDATES = 1024
TONE_PERIODS = 127
TONE_WARMUP = 32
TONE_TOP_HZ = 2e6
UPDATE_RATE_HZ = 1e9 / bench.UPDATE_NS
LONG_TONE_UPDATES = 8192
LONG_TONE_PERIODS = 1023
RAMP_UPDATES = 3

PARAMETERS = ["vref", "trim_fit", "vcm", "offset_fit", "offset_step", "dac_zero"]
PARAMETERS += [f"dac_weight{bit}" for bit in range(bench.CODE_BITS)]
PARAMETERS += ["int_pole", "int_gain", "int_offset", "hold_offset", "vtoi_gain", "vtoi_zero", "vtoi_crossover",
               "vtoi_floor"]

SOURCES = ["rtl/sequencer.sv", "model/shodac.sv", "model/bench_tb.sv"]
MODEL_FAILURE = re.compile(r"fatal|error|warning", re.I)


def levels(corner):
    """VREF and VCM at the fitted codes, and the VCM change per offset code."""
    vref, vcm = modulator.bias_levels(corner, GAIN_CODE, OFFSET_CODE)
    _, second = modulator.bias_levels(corner, GAIN_CODE, SECOND_OFFSET_CODE)
    step = fit.offset_step([OFFSET_CODE, SECOND_OFFSET_CODE], [vcm, second])
    return dict(vref=vref, trim_fit=GAIN_CODE, vcm=vcm, offset_fit=OFFSET_CODE, offset_step=step)


def tracking(update):
    """Clocks 4 to 10, where vout follows vint and both have settled from the last transfer."""
    return bench.update_start(update) + 3 * bench.CLOCK_NS, bench.update_start(update) + 10 * bench.CLOCK_NS


def holding(update):
    """Clock 12, where vout holds what it tracked."""
    return bench.update_start(update) + 11 * bench.CLOCK_NS, bench.update_start(update) + 12 * bench.CLOCK_NS - 1.0


def core(corner, vref):
    """The dac, integrator and hold from one run of the dnl bench's deck, at its tolerance for the
    corners: dac_zero and the weights from vdac in phi1 of clock 11, the integrator and the hold from
    the mean of vint while tracked and of vout while held. The default tolerance put the LSB weight
    0.38 mV low at ff_085C_1v98, half its size, which the weight check refuses."""
    schedule = [(0.0, CORE_CODES[0])]
    samples = []
    for update, code in enumerate(CORE_CODES):
        if update:
            schedule.append((bench.latch(update) - bench.UPDATE_NS / 2, code))
            samples.append((f"vdac{update}", dnl.read_time(update)))
    text = dnl.deck(corner, f"core steps and one-hot codes at {corner.name}", schedule, samples)

    last = len(CORE_CODES) - 1
    # the run stops in clock 11 of the last update, so that update has no hold reading
    extra = [f"meas tran vint{update} avg v(vint) from={tracking(update)[0]:.4f}n to={tracking(update)[1]:.4f}n"
             for update in range(last + 1)]
    extra += [f"meas tran vout{update} avg v(vout) from={holding(update)[0]:.4f}n to={holding(update)[1]:.4f}n"
              for update in range(1, last)]
    extra.append(f"meas tran vcm_mean avg v(vcm) from={bench.update_start(1):.4f}n to={dnl.read_time(last):.4f}n")
    names = [line.split()[2] for line in extra]
    extra += [f"print {name}" for name in names]
    extra.append(f"wrdata core_waves.txt v(vint) v(vout) v({dnl.vdac_node(corner)})")
    if text.count("\nsave v(") != 1 or text.count("\n.endc") != 1:
        raise bench.BenchError("the dnl deck no longer has one save line and one control block")
    text = text.replace("\nsave v(", "\nsave v(vint) v(vout) v(vcm) v(")
    text = text.replace("\n.endc", "\n" + "\n".join(extra) + "\n.endc")

    figures = bench.run(corner, "core", text)
    bench.sequencer_moved(figures, corner.vdd)
    vdac = np.array(bench.need(figures, *[f"vdac{update}" for update in range(1, last + 1)]))
    vint = np.array(bench.need(figures, *[f"vint{update}" for update in range(last + 1)]))
    vout = np.array(bench.need(figures, *[f"vout{update}" for update in range(1, last)]))
    (vcm,) = bench.need(figures, "vcm_mean")

    one_hot = [vdac[CORE_CODES.index(1 << bit) - 1] for bit in range(bench.CODE_BITS)]
    dac_zero, weights = fit.dac(vdac[0], one_hot, vref)
    # vint of update u + 1 is the result of the transfer of update u
    pole, gain, offset = fit.integrator(vint[1:last] - vcm, vdac[:-1], vint[2:] - vcm)
    parameters = dict(dac_zero=dac_zero, int_pole=pole, int_gain=gain, int_offset=offset,
                      hold_offset=fit.hold_offset(vout, vint[1:last], vint[:last - 1]))
    parameters.update({f"dac_weight{bit}": weight for bit, weight in enumerate(weights)})
    return parameters


def vtoi_static(corner, vcm):
    """iout against vout over the loop's range, from a .dc sweep of the vtoi cell on the bias cell."""
    start, stop, step = [round(vcm + VTOI_SWEEP[0], 4), round(vcm + VTOI_SWEEP[1], 4), VTOI_SWEEP[2]]
    text = f"""vtoi static transfer at {corner.name}
.include {corner.header}
.include {corner.netlist}

vsupply vdd 0 {{vdd}}
iref_source vdd iref 5u
riref_shunt vdd iref 10meg
{modulator.static_pins("trim", GAIN_CODE, modulator.TRIM_BITS)}
{modulator.static_pins("offset", OFFSET_CODE, modulator.OFFSET_BITS)}

xbias vdd 0 iref {" ".join(f"trim{bit}" for bit in range(modulator.TRIM_BITS))}
+ {" ".join(f"offset{bit}" for bit in range(modulator.OFFSET_BITS))} vrefraw vcm fb sense ibref ibint ibvtoi vref bias
xrefbuf vdd 0 vrefraw vref vref ibref refbuf
xvtoi vdd 0 vout fb sense iout_pin pgnd ibvtoi vtoi

* the dac's average charge, as in the bias level run
rdac vref 0 {{1/((4*sw_cap_mim_ca*11.18*11.18 + 50f)*48e6)}}
* the integrator's bias input
rint_bias vdd ibint 100k

vvout vout 0 0.3
vpa pa_source 0 1.0
rpa pa_source pa_feed 0.5
viout pa_feed iout_pin 0
rpgnd pgnd 0 50m

.control
set num_threads=1
dc vvout {start} {stop} {step}
wrdata vtoi_static.txt i(viout)
let points = length(v(vout))
print points
.endc
.end
"""
    figures = bench.run(corner, "vtoi_static", text)
    (points,) = bench.need(figures, "points")
    data = np.loadtxt(corner.folder / "vtoi_static.txt", ndmin=2)
    if data.shape[0] != int(points) or data.shape[1] < 2:
        raise bench.BenchError("vtoi_static.txt does not hold the sweep")
    vout, iout = data[:, 0], data[:, 1]
    low, high = VTOI_RANGE_A
    inside = (iout >= low) & (iout <= high)
    if iout.max() < high or iout.min() > low:
        raise bench.BenchError(f"the sweep reached {iout.min() * 1e3:.3f} to {iout.max() * 1e3:.3f} mA only")
    gain, zero = fit.line(vout[inside], iout[inside])
    straight = gain * (vout[inside] - zero)
    print(f"vtoi: {inside.sum()} points, largest departure from the line {np.abs(iout[inside] - straight).max() * 1e6:.2f} uA")
    return dict(vtoi_gain=gain, vtoi_zero=zero, vtoi_floor=0.0)


def loop_deck(text, corner):
    """The pm_vtoi deck cut down to 2 mA with the PA node at 1.0 V, on the corner's models."""
    title, body = text.split("\n", 1)
    edits = [(".param vdd=1.8\n", ""), ("foreach target 20e-3 2e-3 0.5e-3", f"foreach target {CROSSOVER_POINT_A:g}"),
             ("foreach pa 1.0 0.4", "foreach pa 1.0")]
    for old, new in edits:
        if body.count(old) != 1:
            raise bench.BenchError(f"benches/pm_vtoi.sp no longer holds '{old.strip()}'")
        body = body.replace(old, new)
    return f"{title} at {CROSSOVER_POINT_A * 1e3:g} mA only\n.include {corner.header}\n.include {corner.netlist}\n{body}"


def vtoi_loop(corner):
    """Crossover of the V-to-I loop at 2 mA, used as the model's first-order bandwidth."""
    text = loop_deck((bench.ROOT / "benches" / "pm_vtoi.sp").read_text(), corner)
    figures = bench.run(corner, "vtoi_loop", text)
    crossover_mhz, margin = bench.need(figures, "crossover_mhz", "pm_deg")
    print(f"vtoi loop at {CROSSOVER_POINT_A * 1e3:g} mA: crossover {crossover_mhz:.3f} MHz, margin {margin:.2f} deg")
    return dict(vtoi_crossover=crossover_mhz * 1e6)


def parameter_text(parameters, corner_name):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise bench.BenchError(f"parameters missing: {missing}, unknown: {unknown}")
    for name in PARAMETERS:
        if not np.isfinite(parameters[name]):
            raise bench.BenchError(f"parameter {name} is not a number")
    lines = [f"# fitted from block runs at {corner_name}"]
    lines += [f"{name} {parameters[name]:.9g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def block_parameters(corner, pool):
    """Every fitted parameter; the core run and the V-to-I runs need only the bias levels, so they
    run side by side in `pool`."""
    parameters = levels(corner)
    core_run = pool.submit(core, corner, parameters["vref"])
    parameters.update(vtoi_static(corner, parameters["vcm"]))
    parameters.update(vtoi_loop(corner))
    parameters.update(core_run.result())
    return parameters


def compile_model(folder, sources=None, defines=()):
    target = pathlib.Path(folder).resolve() / "model.vvp"
    files = [str(bench.ROOT / source) for source in SOURCES] if sources is None else [str(path) for path in sources]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [f"-D{name}" for name in defines] + files,
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise bench.BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:2000]}")
    return target


def run_model(folder, name, codes, parameter_file, gain_code=GAIN_CODE, offset_code=OFFSET_CODE):
    """Mean output current in amperes over each update's window, one code per update."""
    folder = pathlib.Path(folder).resolve()
    compiled = folder / "model.vvp"
    if not compiled.is_file():
        raise bench.BenchError(f"{compiled} is missing; compile the model first")
    code_file = folder / f"{name}.codes"
    means_file = folder / f"{name}.means"
    code_file.write_text("".join(f"{int(code)}\n" for code in codes))
    if means_file.exists():
        means_file.unlink()
    done = subprocess.run(["vvp", "-n", str(compiled), f"+parameters={parameter_file}", f"+codes={code_file}",
                           f"+means={means_file}", f"+trim={gain_code}", f"+offset={offset_code}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines() if MODEL_FAILURE.search(line)]
    if done.returncode != 0 or trouble or not means_file.is_file():
        raise bench.BenchError(f"model run {name}: exit {done.returncode}; {'; '.join(trouble[:3])}")
    data = np.loadtxt(means_file, ndmin=2)
    if data.shape != (len(codes), 3) or not np.array_equal(data[:, 1], np.asarray(codes)):
        raise bench.BenchError(f"model run {name} wrote {data.shape[0]} means for {len(codes)} codes")
    return data[:, 2]


def sequence():
    return [(code, UPDATES_PER_CODE) for code in COMPARE_CODES]


def model_codes(steps, lead):
    codes = [steps[0][0]] * lead
    for code, updates in steps:
        codes += [code] * updates
    return codes


def transistor_codes(corner):
    """Held output current of the whole modulator's transistors at the five codes."""
    transistors, _, _ = modulator.read_codes(corner, "modulator", sequence(), GAIN_CODE, OFFSET_CODE,
                                             at_trim_point=False)
    return transistors


def compare(corner, parameter_file, transistors):
    """Held output current at the five codes, transistors against the model on the same schedule."""
    steps = sequence()
    means = run_model(corner.folder, "compare", model_codes(steps, MODEL_LEAD_UPDATES), parameter_file)
    last = np.cumsum([updates for _, updates in steps]) - 1 + MODEL_LEAD_UPDATES
    model_ma = means[last] * 1e3
    transistor_ma = np.array([transistors[code] for code in COMPARE_CODES])
    for code, ours, theirs in zip(COMPARE_CODES, model_ma, transistor_ma):
        print(f"code {code}: model {ours:.4f} mA, transistors {theirs:.4f} mA, difference {ours - theirs:+.4f} mA")
    error, _ = fit.error_pct(model_ma, transistor_ma, FULL_SCALE_A * 1e3)
    return error


def tone(folder, parameter_file, name="tone", updates=TONE_UPDATES, periods=TONE_PERIODS, warmup=TONE_WARMUP):
    """SFDR of a full-scale coherent tone on the model up to 2 MHz, and its spectrum."""
    codes = fit.tone_codes(updates, periods, warmup)
    means = run_model(folder, name, codes, parameter_file)[warmup:]
    top = int(TONE_TOP_HZ / UPDATE_RATE_HZ * updates)
    return fit.sfdr_db(means, periods, top), fit.spectrum(means)


def measure(corner):
    # the whole modulator's run needs nothing from the block runs, so it runs beside them: up to three
    # ngspice runs at once, which keeps this bench, the one that the planted fault reruns, short
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        modulator_run = pool.submit(transistor_codes, corner)
        parameters = block_parameters(corner, pool)
        transistors = modulator_run.result()
    parameter_file = corner.folder / "model.par"
    parameter_file.write_text(parameter_text(parameters, corner.name))
    for name in PARAMETERS:
        print(f"parameter {name} {parameters[name]:.6g}")

    compile_model(corner.folder)
    print(f"error_pct = {compare(corner, parameter_file, transistors):.4f}")
    sfdr, _ = tone(corner.folder, parameter_file)
    print(f"tone at {TONE_PERIODS / TONE_UPDATES * UPDATE_RATE_HZ / 1e3:.2f} kHz, {TONE_UPDATES} updates")
    print(f"sfdr_db = {sfdr:.2f}")


def linearity_record(parameter_file, table):
    """Every code from 0 to 1023 on the model, each held long enough to settle."""
    folder = table.parent
    compile_model(folder)
    # code 0 first settles from the model's reset state, as in the comparison
    codes = np.concatenate([np.zeros(MODEL_LEAD_UPDATES, dtype=int), np.repeat(np.arange(fit.CODES), RAMP_UPDATES)])
    means = run_model(folder, "ramp", codes, parameter_file.resolve())
    currents = means[MODEL_LEAD_UPDATES + RAMP_UPDATES - 1::RAMP_UPDATES]
    inl, dnl = fit.code_linearity(currents)
    lsb_pct = (currents[-1] - currents[0]) / (fit.CODES - 1) / FULL_SCALE_A * 100
    rows = np.column_stack([np.arange(fit.CODES), currents * 1e3, inl, np.append(np.nan, dnl)])
    np.savetxt(table, rows, delimiter=",", fmt=["%d", "%.6f", "%.4f", "%.4f"], header="code,iout_ma,inl_lsb,dnl_lsb",
               comments="")
    worst_inl, worst_dnl = linearity.worst(inl), linearity.worst(dnl)
    print(f"inl_lsb = {worst_inl:.4f} at code {int(np.argmax(np.abs(inl)))}")
    print(f"dnl_lsb = {worst_dnl:.4f} from code {int(np.argmax(np.abs(dnl)))}")
    print(f"inl_pct = {abs(worst_inl) * lsb_pct:.4f}")
    print(f"dnl_pct = {abs(worst_dnl) * lsb_pct:.4f}")


def tone_record(parameter_file, table):
    folder = table.parent
    compile_model(folder)
    sfdr, amplitude = tone(folder, parameter_file.resolve(), "long_tone", LONG_TONE_UPDATES, LONG_TONE_PERIODS)
    frequency = np.arange(amplitude.size) / LONG_TONE_UPDATES * UPDATE_RATE_HZ
    level = 20 * np.log10(np.maximum(amplitude, 1e-15) / amplitude[LONG_TONE_PERIODS])
    np.savetxt(table, np.column_stack([frequency, amplitude * 1e3, level]), delimiter=",", fmt=["%.1f", "%.6e", "%.3f"],
               header="frequency_hz,amplitude_ma,level_dbc", comments="")
    print(f"tone at {frequency[LONG_TONE_PERIODS] / 1e3:.2f} kHz, {LONG_TONE_UPDATES} updates")
    print(f"sfdr_db = {sfdr:.2f}")


WEIGHT_LINE = re.compile(r"^bit (\d+): weight ([-+0-9.eE]+) mV, dnl ")


def dnl_weights(log_text):
    """The ten bit weights in volts, LSB first, that the dnl bench printed."""
    found = {}
    for line in log_text.splitlines():
        match = WEIGHT_LINE.match(line.strip())
        if match:
            bit = int(match.group(1))
            if bit in found:
                raise bench.BenchError(f"the dnl log gives bit {bit} twice")
            found[bit] = float(match.group(2)) * 1e-3
    if sorted(found) != list(range(bench.CODE_BITS)):
        raise bench.BenchError(f"the dnl log gives the weights of bits {sorted(found)}, not 0 to 9")
    weights = np.array([found[bit] for bit in range(bench.CODE_BITS)])
    try:
        linearity.bit_weights(0.0, weights)
    except ValueError as error:
        raise bench.BenchError(f"the dnl log's weights: {error}") from None
    return weights


def with_dnl_weights(parameter_text, weights, source):
    """A parameter file with its ten DAC weights replaced by the dnl bench's, as fractions of its VREF."""
    lines, vref = [], None
    for line in parameter_text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "vref":
            vref = float(fields[1])
        if len(fields) == 2 and fields[0].startswith("dac_weight"):
            continue
        lines.append(line)
    if vref is None or not vref > 0:
        raise bench.BenchError("the parameter file gives no positive vref")
    lines.append(f"# dac weights from {source}, at reltol 1e-4")
    lines += [f"dac_weight{bit} {weight / vref:.9g}" for bit, weight in enumerate(weights)]
    return "\n".join(lines) + "\n"


def record_weights(arguments):
    """Parameters for the long records: the model bench's, with the dnl bench's weights."""
    log, parameter_file, out = (pathlib.Path(argument) for argument in arguments)
    weights = dnl_weights(log.read_text(errors="replace"))
    out.write_text(with_dnl_weights(parameter_file.read_text(), weights, log))


def record(arguments):
    kind, parameter_file, table = arguments
    table = pathlib.Path(table)
    table.parent.mkdir(parents=True, exist_ok=True)
    {"linearity": linearity_record, "tone": tone_record}[kind](pathlib.Path(parameter_file), table)


if __name__ == "__main__":
    if len(sys.argv) == 1:
        bench.main(measure)
    elif len(sys.argv) == 5 and sys.argv[1] == "weights":
        try:
            record_weights(sys.argv[2:])
        except (bench.BenchError, ValueError, OSError) as error:
            print(f"weights failed: {error}", file=sys.stderr)
            sys.exit(1)
    elif len(sys.argv) == 4 and sys.argv[1] in ("linearity", "tone"):
        try:
            record(sys.argv[1:])
        except (bench.BenchError, ValueError, OSError) as error:
            print(f"record failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        print("usage: python3 -m shodac.model [linearity|tone PARAMETERS TABLE.csv | weights DNL_LOG PARAMETERS OUT]",
              file=sys.stderr)
        sys.exit(2)
