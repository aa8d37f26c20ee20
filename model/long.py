import argparse
import itertools
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import ngspice_faults, run
from measure.cycles import MeasurementError, amplitudes, cycle_mean, whole_periods
from measure.gain import IDEAL
from measure.waveform import read

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "doc"))
from datasheet_table import simple_table  # noqa: E402

OSDI = ROOT / "build" / "model" / "rectifier.osdi"
FREQUENCY = 100e3

# duty cycle: en and the carrier on for ON, off for OFF, edges at rising zero crossings
ON = 50e-6
OFF = 20e-6
FIRST = 20e-6
SETTLE = 10e-6
EDGE = 10e-9

SHORT_AMPLITUDES = [0.01, 0.05, 0.1, 0.15]
LONG_AMPLITUDES = [round(0.01 * step, 3) for step in range(1, 16)]

# a gain error is taken between windows of at least this carrier and this far apart
GAIN_FLOOR = 0.05
GAIN_SPAN = 0.009
SMALL = 0.01
SMALL_IDEAL = IDEAL * SMALL

VECTORS = "v(in) v(sg) v(outp) v(outn) v(en) v(amp)"

DECK = """long record of the verilog-a model over {windows} duty cycles
.include {card}
.include {root}/benches/coil.spice
.param vdd = {vdd}
.param vsg = {vsg}
.param trim_code = {code}
.include {root}/benches/fixture.spice

vamp amp 0 pwl({amplitude})
bdrive drive sg v = v(amp)*sin(2*3.14159265*{frequency}*time)
xcoil drive in coil

ven ens 0 pwl({enable})
ren ens en 1k
ndut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn fitted
cloadp outp 0 2p
cloadn outn 0 2p

.control
pre_osdi {osdi}
save {vectors}
tran 20n {stop} 0 {step}
set wr_singlescale
set wr_vecnames
* steps at the pwl edges can be under 1 ps, which 9 digits of a time near 0.07 s cannot tell apart
set numdgt=15
wrdata {record} {vectors}
.endc
.end
"""


def schedule(levels, windows):
    """(start, amplitude) of each window, cycling through levels."""
    if windows < 1 or not levels:
        raise MeasurementError("a long record needs at least one window and one amplitude")
    return [(FIRST + k * (ON + OFF), level)
            for k, level in zip(range(windows), itertools.cycle(levels))]


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def waveforms(windows, vdd):
    """PWL points of the carrier amplitude and of en."""
    amplitude = [(0, 0)]
    enable = [(0, 0)]
    for start, level in windows:
        end = start + ON
        amplitude += [(start, 0), (start + EDGE, level), (end, level), (end + EDGE, 0)]
        enable += [(start, 0), (start + EDGE, vdd), (end, vdd), (end + EDGE, 0)]
    return pwl(amplitude), pwl(enable)


def write_deck(path, card, windows, vdd, code, step=50e-9, vsg=0.9):
    amplitude, enable = waveforms(windows, vdd)
    stop = windows[-1][0] + ON + OFF / 2
    path.write_text(DECK.format(
        windows=len(windows), card=card, root=ROOT, vdd=vdd, vsg=vsg, code=code, amplitude=amplitude,
        frequency=FREQUENCY, enable=enable, osdi=OSDI, vectors=VECTORS, stop=stop, step=step,
        record=path.with_suffix(".txt").name))


def simulate(deck):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; make build/model/rectifier.osdi compiles it")
    folder = deck.parent
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    faults = ngspice_faults(log.splitlines())
    if result.returncode != 0 or faults:
        raise MeasurementError(f"{deck.name}: ngspice {faults[0] if faults else 'exited with ' + str(result.returncode)}")
    return folder / (deck.stem + ".txt")


def window_means(path, windows):
    """(amplitude, mean of outp - sg, mean of sg - outn) of every window's settled periods.

    The record is read at ngspice's own steps, since a 5 ns grid over a thousand windows would
    not fit in memory. At steps of 50 ns the peaks read about 0.01 % low.
    """
    columns = read(path, VECTORS.split(), scale="time")
    t = columns["time"]
    sg = columns["v(sg)"]
    carrier = columns["v(in)"] - sg
    results = []
    for start, level in windows:
        try:
            crossings = whole_periods(t, carrier, start + SETTLE, start + ON - SETTLE / 20, 2)
        except MeasurementError as error:
            raise MeasurementError(f"window at {start * 1e6:.1f} us: {error}") from None
        results.append((float(np.mean(amplitudes(t, carrier, crossings))),
                        cycle_mean(t, columns["v(outp)"] - sg, crossings),
                        cycle_mean(t, sg - columns["v(outn)"], crossings)))
    return results


def worst(values):
    """The value furthest from zero; the first of equals."""
    if not values:
        raise MeasurementError("nothing to take a worst of")
    return max(values, key=abs)


def gain_errors(means):
    """Gain error in %, against 2/pi, between every two windows of GAIN_FLOOR and more whose
    amplitudes differ by GAIN_SPAN and more, for each output."""
    large = [row for row in means if row[0] >= GAIN_FLOOR]
    errors = []
    for first, second in itertools.combinations(large, 2):
        span = second[0] - first[0]
        if abs(span) < GAIN_SPAN:
            continue
        for column in (1, 2):
            errors.append(((second[column] - first[column]) / span / IDEAL - 1) * 100)
    if not errors:
        raise MeasurementError(
            f"no two windows of {GAIN_FLOOR * 1e3:g} mVpeak and more lie {GAIN_SPAN * 1e3:g} mV apart")
    return errors


def small_means(means, tolerance=0.2e-3):
    """Means in mV of both outputs over the windows at SMALL."""
    found = [value * 1e3 for row in means if abs(row[0] - SMALL) <= tolerance for value in row[1:]]
    if not found:
        raise MeasurementError(f"no window at {SMALL * 1e3:g} mVpeak")
    return found


def figures(means):
    return [("long_gain_pct", worst(gain_errors(means))),
            ("long_mean_10mv_mv", SMALL_IDEAL * 1e3 + worst([m - SMALL_IDEAL * 1e3 for m in small_means(means)]))]


def record(folder, card, vdd, code, windows, levels, step=50e-9, vsg=0.9):
    """Simulate the fitted model over the windows and return each window's means."""
    plan = schedule(levels, windows)
    deck = folder / "long.sp"
    write_deck(deck, card, plan, vdd, code, step, vsg)
    return window_means(simulate(deck), plan)


def write_results(path, rows, commit, printed=()):
    """The long record of each corner, one line a window."""
    lines = [
        "# long records of the verilog-a model (model/rectifier.va), fitted at each corner by the",
        f"# model bench, written by make long (python3 -m model.long) on commit {commit}. every",
        "# figure here was made by the model, none by the transistors",
        *(f"# {name} = {value:.4f}" for name, value in printed),
        "corner,window,amplitude_mv,mean_p_mv,mean_n_mv,ideal_mv",
    ]
    for corner, means in rows:
        for window, (amplitude, positive, negative) in enumerate(means, 1):
            lines.append(f"{corner},{window},{amplitude * 1e3:.4f},{positive * 1e3:.4f},"
                         f"{negative * 1e3:.4f},{IDEAL * amplitude * 1e3:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


# the fitted parameters as the datasheet lists them
PARAMETERS = [
    ("gain_p", "fitted gain of outp at code 8 over 0.92 + 0.01 k", "", 1),
    ("gain_n", "fitted gain of outn, as gain_p", "", 1),
    ("dead_p", "dead zone of outp, on vin", "mV", 1e3),
    ("dead_n", "dead zone of outn, on vin", "mV", 1e3),
    ("offset_p", "outp - sg with no carrier", "mV", 1e3),
    ("offset_n", "sg - outn with no carrier", "mV", 1e3),
    ("tau_pole", "pole on vin", "ns", 1e9),
    ("tau_front", "wake-up lag of the input side", "ns", 1e9),
    ("tau_output", "wake-up lag of the output pair", "ns", 1e9),
    ("idd_on", "supply current, enabled, no carrier", "uA", 1e6),
    ("idd_off", "supply current, en low", "nA", 1e9),
    ("idd_signal", "rise of the supply current with the rectified carrier", "uA/mV", 1e3),
    ("r_string", "tap string at code 8 over 0.92 + 0.01 k, the outputs' resistance", "kOhm", 1e-3),
]


def card_parameters(path):
    """{name: value} of the .model line of a fitted card."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.startswith(".model fitted rectifier ")]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if len(lines) != 1:
        raise MeasurementError(f"{path}: one line '.model fitted rectifier ...' expected")
    parameters = {}
    for field in lines[0][3:]:
        name, _, value = field.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: {field!r} is not name=number") from None
    missing = [name for name, *_ in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return parameters


def write_table(path, cards, printed, commit):
    """reStructuredText table of the fitted parameters and the long records' figures."""
    names = list(cards)
    fitted = {corner: card_parameters(card) for corner, card in cards.items()}
    header = ["Parameter", "Meaning", "Unit", *names]
    lines = [[name, meaning, unit, *(f"{fitted[corner][name] * scale:.4g}" for corner in names)]
             for name, meaning, unit, scale in PARAMETERS]
    figures = dict(printed)
    for name, meaning, unit in (("long_gain_pct", "long record, worst gain error between windows of 50 mVpeak and more", "%"),
                                ("long_mean_10mv_mv", "long record, worst cycle mean of the 10 mVpeak windows", "mV")):
        lines.append([name, meaning, unit, *(f"{figures[f'{name}_{corner}']:.4g}" for corner in names)])
    Path(path).write_text(
        f".. written by make long (python3 -m model.long) on commit {commit}, from the cards that\n"
        ".. the model bench fitted at each corner and the model's records over 1000 duty cycles\n\n"
        + simple_table(header, lines) + "\n")


def corners(path):
    """{corner: (vdd, vsg)} of a limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        return {corner["name"]: (float(corner["vdd"]), float(corner["params"]["vsg"]))
                for corner in data["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: no corners with vdd and vsg ({error})") from None


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.long")
    parser.add_argument("--card", action="append", required=True, metavar="CORNER=FILE",
                        help="fitted model card of a corner, from the model bench")
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "rectifier.limits.toml"))
    parser.add_argument("--windows", type=int, default=1000)
    parser.add_argument("--folder", default="build/long")
    parser.add_argument("--write", required=True, help="results file")
    parser.add_argument("--table", help="reStructuredText table of the fitted parameters")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    supplies = corners(args.corners)
    cards = {}
    for item in args.card:
        corner, _, card = item.partition("=")
        if corner not in supplies or not card:
            raise MeasurementError(f"--card {item}: CORNER=FILE with a corner of {args.corners}")
        cards[corner] = Path(card).resolve()

    rows, printed = [], []
    code = trim_code()
    for corner, card in cards.items():
        folder = Path(args.folder) / corner
        folder.mkdir(parents=True, exist_ok=True)
        vdd, vsg = supplies[corner]
        means = record(folder, card, vdd, code, args.windows, LONG_AMPLITUDES, vsg=vsg)
        rows.append((corner, means))
        printed += [(f"{name}_{corner}", value) for name, value in figures(means)]
    write_results(args.write, rows, args.commit, printed)
    if args.table:
        write_table(args.table, cards, printed, args.commit)
    return printed


def trim_code(path=ROOT / "ip" / "trim_code.spice"):
    for line in Path(path).read_text().splitlines():
        fields = line.replace("=", " = ").split()
        if fields[:3] == [".param", "trim_code", "="] and len(fields) == 4:
            return int(fields[3])
    raise MeasurementError(f"{path}: no .param trim_code = N line")


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
