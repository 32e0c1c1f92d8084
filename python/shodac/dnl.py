from . import bench, linearity, modulator, trim

SHARE = "share"
READ_AFTER_CLOCK11_NS = 8.0
OFFSET_CODE = trim.DEFAULT_OFFSET

# the vtoi input seen from vout: the 2 pF level-shift copy in series with the input pair, and the wire
VTOI_INPUT_FF = 1000.0
VOUT_WIRE_FF = 25.0


def vdac_node(corner):
    """The drawn core is flat, so its extracted netlist names the node xdac_vdac."""
    text = corner.netlist.read_text()
    return "xcore.xdac_vdac" if "xdac_vdac" in text else "xcore.xdac.vdac"


def tolerance(corner):
    """Every run, mismatch sample or corner, needs reltol 1e-4: at the default tolerance the
    Newton error of the nodes charged to VREF, about 1e-3 of VREF, reaches vdac through the shares
    and read up to 1.1 LSB on a sample whose DNL is 0.04 LSB."""
    return "* sub-LSB readings need a tighter tolerance than the default\n.option reltol=1e-4"


def read_time(update):
    """In phi1 of clock 11, after the last share switch has opened."""
    return bench.update_start(update) + 10 * bench.CLOCK_NS + READ_AFTER_CLOCK11_NS


def deck(corner, title, schedule, samples):
    """Bias cell, reference buffer, core and sequencer, with vdac read at `samples` (name, at_ns)."""
    trim_code = trim.DEFAULT_GAIN
    vref, vcm = modulator.bias_levels(corner, trim_code, OFFSET_CODE)
    settled = modulator.settled_vint(schedule[0][1], vref, vcm)
    code_resistors = "\n".join(f"rcode{bit} code{bit}_source code{bit} 1k" for bit in range(bench.CODE_BITS))
    codes = " ".join(f"code{bit}" for bit in range(bench.CODE_BITS))
    vdac = vdac_node(corner)
    measures = "\n".join(f"meas tran {name} find v({vdac}) at={at:.4f}n" for name, at in samples)
    prints = " ".join([name for name, _ in samples] + ["sequencer_swing"])
    stop_ns = samples[-1][1] + 1.0
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {bench.sequencer_view(corner)}

{modulator.supplies_and_bias(trim_code, OFFSET_CODE)}

* 48 MHz, first rising edge at 10.4 ns
vclock clock_source 0 pulse(0 {{vdd}} 10.4167n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50

* reset ends between the first rising and falling edges, so the first falling edge latches the code
vreset reset_source 0 pwl(0 0 15n 0 15.2n {{vdd}})
rreset reset_source resetn 1k

{bench.code_sources(schedule)}
{code_resistors}

xcore vdd 0 clk bit share xfer rst vref vcm vint vint sum vout ibint core
xsequencer vdd 0 clk resetn {codes} bit share xfer rst sequencer

* vout drives only the vtoi input pair
cvout vout 0 {VTOI_INPUT_FF + VOUT_WIRE_FF:g}f

* estimated wiring between the blocks, as in the whole modulator
cwire_vref vref 0 60f
cwire_vcm vcm 0 25f
cwire_sense sense 0 15f
cwire_fb fb 0 10f
cwire_enable0 bit 0 10f
cwire_enable1 share 0 10f
cwire_enable2 xfer 0 10f
cwire_enable3 rst 0 10f

.ic v(vint)={settled:.5f} v(vout)={settled:.5f} v(sum)={vcm:.5f} v(vref)={vref:.5f}
* keeps the default truncation tolerance, which the d_cosim sequencer would cut to 1
.option xtrtol=7
{tolerance(corner)}

.control
set num_threads=1
save v({vdac}) v({SHARE})
tran 1n {stop_ns:.3f}n
{measures}
meas tran sequencer_swing pp v({SHARE})
print {prints}
.endc
.end
"""


def measure(corner):
    # the first update after reset only settles the reference and is not read
    codes = [0, 0] + [1 << bit for bit in range(bench.CODE_BITS)]
    schedule = [(0.0, codes[0])]
    samples = []
    for update, code in enumerate(codes):
        if update:
            schedule.append((bench.latch(update) - bench.UPDATE_NS / 2, code))
            samples.append((f"vdac{update}", read_time(update)))

    text = deck(corner, f"dac one-hot codes at {corner.name}", schedule, samples)
    figures = bench.run(corner, "onehot", text)
    bench.sequencer_moved(figures, corner.vdd)
    readings = bench.need(figures, *[name for name, _ in samples])

    weights = linearity.bit_weights(readings[0], readings[1:])
    dnl = linearity.dnl_lsb(weights)
    for bit, value in enumerate(dnl):
        print(f"bit {bit}: weight {weights[bit] * 1e3:.5f} mV, dnl {value:+.4f} LSB")
    print(f"dnl_lsb = {abs(linearity.worst(dnl)):.4f}")


if __name__ == "__main__":
    bench.main(measure)
