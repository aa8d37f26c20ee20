import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import run, signoff_environment
from measure.cycles import MeasurementError, amplitudes, cycle_mean, mean_between, whole_periods
from measure.gain import load
from measure.wakeup import settle_instant, wake_times
from model import fit, long

ROOT = Path(__file__).resolve().parents[1]
LOW = 100e3
HIGH = 500e3
WAKE_AMPLITUDE = 0.1
EDGE = 20e-6

# the macro as in ip/rectifier.spice, with 0 v sources that read the currents into x3 and out
# of x4. they change no node, so the outputs are those of the macro
SPLIT = """.subckt split vdd vss sg in en trim3 trim2 trim1 trim0 outp outn
xbias vdd vss sg en vbn vbp vref vrefp bias
xinput vdd vss en vbn vbp sg in z1 z2 input_pair
xsteer vdd vss en vbn vbp vref vrefp z1 z2 x3s x4s steering
vx3 x3s x3 0
vx4 x4s x4 0
xoutput vdd vss en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn output_pair
.ends split
"""

TRANSISTORS = {
    "include": ".include {header}\n.include {netlist}\n" + SPLIT,
    "control": "",
    "dut": "xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn split",
    "ref": "xref vdd 0 sg inref enref trim3 trim2 trim1 trim0 outp_ref outn_ref split",
    "woken": "xdut vdddut 0 sg in en_1 trim3 trim2 trim1 trim0 outp_1 outn_1 split",
    "currents": "i(v.xdut.vx3) i(v.xdut.vx4) i(vdd)",
    "wake_currents": "i(v.xref.vx3) i(v.xref.vx4) i(v.xdut.vx3) i(v.xdut.vx4) i(vdddut)",
}
MODEL = {
    "include": ".include {card}\n.param vdd = {vdd}\n.param vsg = {vsg}\n",
    "control": "pre_osdi {osdi}\n",
    "dut": "ndut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn fitted",
    "ref": "nref vdd 0 sg inref enref trim3 trim2 trim1 trim0 outp_ref outn_ref fitted",
    "woken": "ndut vdddut 0 sg in en_1 trim3 trim2 trim1 trim0 outp_1 outn_1 fitted",
    "currents": "i(vdd)",
    "wake_currents": "i(vdddut)",
}

# a 100 khz carrier off, then at 10, 50 and 100 mvpeak; 75 and 150 mvpeak at 500 khz
PLATEAUS = {
    LOW: [(0, 0.0), (20e-6, 0.01), (70e-6, 0.05), (120e-6, 0.1)],
    HIGH: [(0, 0.075), (20e-6, 0.15)],
}
STOP = {LOW: 170e-6, HIGH: 41e-6}
SETTLE = {LOW: 20e-6, HIGH: 8e-6}

CARRIER = """carrier at {frequency:g} hz, amplitude plateaus
{include}
.include {root}/ip/trim_code.spice
.include {root}/benches/coil.spice
.include {root}/benches/fixture.spice

vamp amp 0 pwl({amplitude})
bdrive drive sg v = v(amp)*sin(2*3.14159265*{frequency}*time)
xcoil drive in coil

ven ens 0 {{vdd}}
ren ens en 1k
{dut}
cloadp outp 0 2p
cloadn outn 0 2p

.control
{control}save v(in) v(sg) v(outp) v(outn) v(amp) {currents}
tran 5n {stop} 0 20n
set wr_singlescale
set wr_vecnames
wrdata {record} v(in) v(sg) v(outp) v(outn) v(amp) {currents}
.endc
.end
"""

# as benches/wakeup.sp at the rising zero crossing, the woken macro on a supply of its own
WAKE = """wake-up from the enable edge at a rising zero crossing
{include}
.include {root}/ip/trim_code.spice
.include {root}/benches/coil.spice

vdd vdd 0 {{vdd}}
vdddut vdddut 0 {{vdd}}
vsgsrc sgsrc 0 {{vsg}}
rsg sgsrc sg 5
vtrim3 trim3s 0 {{vdd*floor(trim_code/8)}}
vtrim2 trim2s 0 {{vdd*(floor(trim_code/4)-2*floor(trim_code/8))}}
vtrim1 trim1s 0 {{vdd*(floor(trim_code/2)-2*floor(trim_code/4))}}
vtrim0 trim0s 0 {{vdd*(trim_code-2*floor(trim_code/2))}}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k

bdriveref driveref sg v = {amplitude}*sin(2*3.14159265*100k*time)
xcoilref driveref inref coil
venref ensref 0 {{vdd}}
renref ensref enref 1k
{ref}
cloadpref outp_ref 0 2p
cloadnref outn_ref 0 2p

bdrive drive sg v = {amplitude}*sin(2*3.14159265*100k*time)
xcoil drive in coil
ven ens 0 pwl(0 0 {edge} 0 {edge_end} {{vdd}})
ren ens en_1 1k
{woken}
cloadp outp_1 0 2p
cloadn outn_1 0 2p

.control
{control}save v(in) v(sg) v(outp_ref) v(outn_ref) v(en_1) v(outp_1) v(outn_1) {currents}
tran 5n 50u 0 10n
set wr_singlescale
set wr_vecnames
wrdata {record} v(in) v(sg) v(outp_ref) v(outn_ref) v(en_1) v(outp_1) v(outn_1) {currents}
.endc
.end
"""

# the output pair alone: static currents into x3 and out of x4, then its wake-up with the
# rectified currents of a 100 mvpeak carrier through r from ideal sources
STEPS = [(0, 0), (5e-6, 0), (10e-6, 0), (0, 5e-6), (0, 10e-6)]
STEP = 10e-6
OUTPUT_STATIC = """output pair, static currents
.include {header}
.include {netlist}
.include {root}/ip/trim_code.spice
.include {root}/benches/fixture.spice

ven ens 0 {{vdd}}
ren ens en 1k
ix3 0 x3 pwl({into3})
ix4 x4 0 pwl({out4})
xbias vdd 0 sg en vbn vbp vref vrefp bias
xoutput vdd 0 en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn output_pair
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(sg) v(outp) v(outn)
tran 5n {stop} 0 20n
set wr_singlescale
set wr_vecnames
wrdata output_static.txt v(sg) v(outp) v(outn)
.endc
.end
"""

OUTPUT_WAKE = """output pair, wake-up with ideal rectified currents
.include {header}
.include {netlist}
.include {root}/ip/trim_code.spice
.include {root}/benches/fixture.spice

.subckt outputs vdd vss sg en trim3 trim2 trim1 trim0 outp outn x3 x4
xbias vdd vss sg en vbn vbp vref vrefp bias
xoutput vdd vss en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn output_pair
.ends outputs

venref ensref 0 {{vdd}}
renref ensref enref 1k
bx3ref 0 x3ref i = max({amplitude}*sin(2*3.14159265*100k*time), 0)/10k
bx4ref x4ref 0 i = max(-{amplitude}*sin(2*3.14159265*100k*time), 0)/10k
xref vdd 0 sg enref trim3 trim2 trim1 trim0 outp_ref outn_ref x3ref x4ref outputs
cloadpref outp_ref 0 2p
cloadnref outn_ref 0 2p

* the currents start with en, since a powered-down x3 has nowhere to take them
vgate gate 0 pwl(0 0 {edge} 0 {edge_end} 1)
ven ens 0 pwl(0 0 {edge} 0 {edge_end} {{vdd}})
ren ens en_1 1k
bx3 0 x3 i = v(gate)*max({amplitude}*sin(2*3.14159265*100k*time), 0)/10k
bx4 x4 0 i = v(gate)*max(-{amplitude}*sin(2*3.14159265*100k*time), 0)/10k
xdut vdd 0 sg en_1 trim3 trim2 trim1 trim0 outp_1 outn_1 x3 x4 outputs
cloadp outp_1 0 2p
cloadn outn_1 0 2p

.control
save v(sg) v(en_1) v(outp_ref) v(outn_ref) v(outp_1) v(outn_1)
tran 5n 30u 0 10n
set wr_singlescale
set wr_vecnames
wrdata output_wake.txt v(sg) v(en_1) v(outp_ref) v(outn_ref) v(outp_1) v(outn_1)
.endc
.end
"""

# the trapezoidal rule rings on the 0 v sources' currents from sample to sample; a 100 ns
# average removes it and keeps the wake-up, which takes about a microsecond
SMOOTHING = 100e-9


# fitted parameters as printed, fit_NAME_UNIT in the datasheet's units
PRINTED = [(name, "_" + unit.lower().replace("/", "_per_") if unit else "", scale)
           for name, _, unit, scale in long.PARAMETERS]


def plateau_pwl(plateaus, edge=10e-9):
    points = []
    for start, value in plateaus:
        if points:
            points.append((start, points[-1][1]))
            start += edge
        points.append((start, value))
    return " ".join(f"{time:.9g} {value:g}" for time, value in points)


def edge_times():
    return f"{EDGE:.9g}", f"{EDGE + 1e-9:.9g}"


def views(environment):
    header, netlist, card, osdi, vdd, vsg = environment
    return (
        {key: value.format(header=header, netlist=netlist) for key, value in TRANSISTORS.items()},
        {key: value.format(card=card, vdd=vdd, vsg=vsg, osdi=osdi) for key, value in MODEL.items()},
    )


def write_carrier(folder, name, view, frequency):
    deck = folder / f"{name}.sp"
    deck.write_text(CARRIER.format(
        frequency=frequency, include=view["include"], root=ROOT,
        amplitude=plateau_pwl(PLATEAUS[frequency]), dut=view["dut"], control=view["control"],
        currents=view["currents"], stop=f"{STOP[frequency]:.9g}", record=f"{name}.txt"))
    return deck


def write_wake(folder, name, view):
    deck = folder / f"{name}.sp"
    edge, edge_end = edge_times()
    deck.write_text(WAKE.format(
        include=view["include"], root=ROOT, amplitude=WAKE_AMPLITUDE, ref=view["ref"],
        woken=view["woken"], edge=edge, edge_end=edge_end, control=view["control"],
        currents=view["wake_currents"], record=f"{name}.txt"))
    return deck


def write_output(folder, header, netlist):
    into3 = [(0, 0)]
    out4 = [(0, 0)]
    for k, (current3, current4) in enumerate(STEPS[1:], 1):
        start = k * STEP
        into3 += [(start, into3[-1][1]), (start + 0.1e-6, current3)]
        out4 += [(start, out4[-1][1]), (start + 0.1e-6, current4)]
    static = folder / "output_static.sp"
    static.write_text(OUTPUT_STATIC.format(
        header=header, netlist=netlist, root=ROOT, into3=long.pwl(into3), out4=long.pwl(out4),
        stop=f"{len(STEPS) * STEP:.9g}"))
    edge, edge_end = edge_times()
    wake = folder / "output_wake.sp"
    wake.write_text(OUTPUT_WAKE.format(
        header=header, netlist=netlist, root=ROOT, amplitude=WAKE_AMPLITUDE, edge=edge,
        edge_end=edge_end))
    return static, wake


# block figures

def plateau_windows(t, carrier, frequency):
    """Whole periods of each plateau after its settling time, by programmed amplitude."""
    windows = {}
    plateaus = PLATEAUS[frequency]
    ends = [start for start, _ in plateaus[1:]] + [STOP[frequency]]
    for (start, value), end in zip(plateaus, ends):
        if value == 0:
            windows[value] = (start + (end - start) / 2, end)
            continue
        try:
            windows[value] = whole_periods(t, carrier, start + SETTLE[frequency], end, 2)
        except MeasurementError as error:
            raise MeasurementError(f"plateau at {value * 1e3:g} mVpeak: {error}") from None
    return windows


def carrier_levels(path, frequency, extra=()):
    """Per plateau: measured amplitude and cycle means of outp - sg, sg - outn and extras."""
    names = ["v(in)", "v(sg)", "v(outp)", "v(outn)", "v(amp)", *extra]
    _, t, columns = load(path, names)
    sg = columns["v(sg)"]
    carrier = columns["v(in)"] - sg
    signals = {"p": columns["v(outp)"] - sg, "n": sg - columns["v(outn)"]}
    signals.update({name: columns[name] for name in extra})
    levels = {}
    for value, window in plateau_windows(t, carrier, frequency).items():
        if value == 0:
            start, end = window
            levels[value] = (0.0, {key: mean_between(t, y, start, end) for key, y in signals.items()})
        else:
            levels[value] = (float(np.mean(amplitudes(t, carrier, window))),
                             {key: cycle_mean(t, y, window) for key, y in signals.items()})
    return levels


def slope(levels, low, high, key):
    (a_low, low_means), (a_high, high_means) = levels[low], levels[high]
    if a_high == a_low:
        raise MeasurementError("two plateaus of one measured amplitude")
    return (high_means[key] - low_means[key]) / (a_high - a_low)


def gain_error(levels, low, high):
    """Gain error in % of both outputs, from the slope of their cycle means, against 2/pi."""
    return {side: (slope(levels, low, high, side) / fit.IDEAL - 1) * 100 for side in ("p", "n")}


def difference(model, transistors):
    """Largest magnitude, over both outputs, of the model's gain error less the transistors'."""
    return max(abs(model[side] - transistors[side]) for side in ("p", "n"))


def front_figures(low_levels, high_levels):
    into3, out4 = "i(v.xdut.vx3)", "i(v.xdut.vx4)"

    def half(levels, low, high):
        return (math.pi * slope(levels, low, high, into3), -math.pi * slope(levels, low, high, out4))

    gain3, gain4 = half(low_levels, 0.05, 0.1)
    high_gain3, high_gain4 = half(high_levels, 0.075, 0.15)
    idle, small = low_levels[0.0][1], low_levels[0.01]
    return fit.Front(
        frequency=LOW, high_frequency=HIGH, gain3=gain3, gain4=gain4, high_gain3=high_gain3,
        high_gain4=high_gain4, idle3=idle[into3], idle4=-idle[out4], small_amplitude=small[0],
        small3=small[1][into3], small4=-small[1][out4])


def output_figures(path):
    """Least-squares transresistances and zero-current outputs of the static steps."""
    _, t, columns = load(path, ["v(sg)", "v(outp)", "v(outn)"])
    sg = columns["v(sg)"]
    rows, positive, negative = [], [], []
    for k, (current3, current4) in enumerate(STEPS):
        end = (k + 1) * STEP
        rows.append([1.0, current3, current4])
        positive.append(mean_between(t, columns["v(outp)"] - sg, end - 2e-6, end))
        negative.append(mean_between(t, sg - columns["v(outn)"], end - 2e-6, end))
    matrix = np.array(rows)
    (zero_p, r3_p, r4_p), *_ = np.linalg.lstsq(matrix, np.array(positive), rcond=None)
    (zero_n, r3_n, r4_n), *_ = np.linalg.lstsq(matrix, np.array(negative), rcond=None)
    return fit.Output(zero_p=zero_p, zero_n=zero_n, r3_p=r3_p, r4_p=r4_p, r3_n=r3_n, r4_n=r4_n)


def front_settle(path, resistance):
    """Settling instant after the edge of the woken macro's currents into x3 and out of x4,
    against the reference's, as a difference at the output through resistance."""
    names = ["v(en_1)", "i(v.xref.vx3)", "i(v.xref.vx4)", "i(v.xdut.vx3)", "i(v.xdut.vx4)"]
    _, t, columns = load(path, names)
    difference = ((columns["i(v.xdut.vx3)"] - columns["i(v.xdut.vx4)"])
                  - (columns["i(v.xref.vx3)"] - columns["i(v.xref.vx4)"]))
    width = max(1, int(round(SMOOTHING / (t[1] - t[0]))))
    smooth = np.convolve(difference, np.ones(width) / width, mode="same")
    return settle_instant(t, np.abs(smooth) * resistance, EDGE) - EDGE


def output_settle(path):
    _, t, columns = load(path, ["v(outp_ref)", "v(outn_ref)", "v(outp_1)", "v(outn_1)"])
    return max(settle_instant(t, np.abs(columns[f"v(out{side}_1)"] - columns[f"v(out{side}_ref)"]), EDGE)
               for side in ("p", "n")) - EDGE


def wake_time(path):
    times, faults = wake_times(path, 1)
    if faults:
        raise MeasurementError("; ".join(faults))
    return times[1]


def idle_supply(path, column, start, end):
    _, t, columns = load(path, [column])
    return -mean_between(t, columns[column], start, end)


def write_card(path, parameters):
    text = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    path.write_text(
        "* fitted by the model bench (python3 -m measure.model) at this corner\n"
        f".model fitted rectifier {text}\n")


def figures(folder, header, netlist, vdd, vsg):
    card = folder / "fitted.spice"
    transistors, model = views((header, netlist, card, long.OSDI, vdd, vsg))

    # transistor runs
    static, output_wake = write_output(folder, header, netlist)
    records = {}
    for name, deck in (("low", write_carrier(folder, "transistors_low", transistors, LOW)),
                       ("high", write_carrier(folder, "transistors_high", transistors, HIGH)),
                       ("wake", write_wake(folder, "transistors_wake", transistors)),
                       ("static", static), ("output_wake", output_wake)):
        records[name] = long.simulate(deck)

    currents = ("i(v.xdut.vx3)", "i(v.xdut.vx4)")
    low = carrier_levels(records["low"], LOW, currents + ("i(vdd)",))
    high = carrier_levels(records["high"], HIGH, currents)
    output = output_figures(records["static"])
    resistance = (output.r3_p + output.r4_p + output.r3_n + output.r4_n) / 4
    code = long.trim_code()
    wake = (front_settle(records["wake"], resistance), output_settle(records["output_wake"]),
            WAKE_AMPLITUDE, LOW)
    supply = (-low[0.0][1]["i(vdd)"], idle_supply(records["wake"], "i(vdddut)", 10e-6, EDGE),
              -slope(low, 0.05, 0.1, "i(vdd)"))

    parameters = fit.fit(front_figures(low, high), output, code, wake, supply)
    write_card(card, parameters)

    # the same runs on the model
    model_low = carrier_levels(long.simulate(write_carrier(folder, "model_low", model, LOW)), LOW)
    model_high = carrier_levels(long.simulate(write_carrier(folder, "model_high", model, HIGH)), HIGH)
    model_wake = long.simulate(write_wake(folder, "model_wake", model))

    gains = {
        "tran": gain_error(low, 0.05, 0.1), "model": gain_error(model_low, 0.05, 0.1),
        "tran_500k": gain_error(high, 0.075, 0.15), "model_500k": gain_error(model_high, 0.075, 0.15),
    }
    means = long.record(folder, card, vdd, code, 20, long.SHORT_AMPLITUDES, vsg=vsg)

    result = [
        ("gain_diff_pp", difference(gains["model"], gains["tran"])),
        ("gain_diff_500k_pp", difference(gains["model_500k"], gains["tran_500k"])),
        *long.figures(means),
    ]
    for key, errors in gains.items():
        result += [(f"{key}_p_pct", errors["p"]), (f"{key}_n_pct", errors["n"])]

    # a macro that does not wake to its expected level has no wake-up time, so its row gets no
    # figure and fails, while the other rows keep theirs
    try:
        wakes = {"tran": wake_time(records["wake"]), "model": wake_time(model_wake)}
    except MeasurementError as error:
        print(f"note: no wake-up time, so wakeup_diff_us is not printed: {error}", file=sys.stderr)
    else:
        result += [("wakeup_diff_us", abs(wakes["model"] - wakes["tran"]) * 1e6),
                   ("wakeup_tran_us", wakes["tran"] * 1e6), ("wakeup_model_us", wakes["model"] * 1e6)]
    result += [(f"fit_{name}{suffix}", parameters[name] * scale) for name, suffix, scale in PRINTED]
    return result


def measure(argv):
    if argv:
        raise MeasurementError(f"unexpected arguments {' '.join(argv)}")
    folder, header, netlist = signoff_environment()
    try:
        vdd, vsg = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VSG"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD and SIGNOFF_VSG must be set to numbers") from None
    try:
        return figures(folder, header, netlist, vdd, vsg)
    except (fit.FitError, OSError) as error:
        raise MeasurementError(str(error)) from None


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
