import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "doc")]
from measure.cycles import rising_crossings  # noqa: E402
from measure.waveform import read  # noqa: E402
from results_table import CORNERS, view  # noqa: E402

SCRIPT = "doc/curves.py"
IDEAL = 2 / math.pi
FREQUENCY_ROWS = [("gain_100k", 100e3), ("gain_500k", 500e3), ("gain_1m", 1e6)]
WAKEUP_NAMES = ["v(sg)", "v(en_1)", "v(outp_ref)", "v(outn_ref)", "v(outp_1)", "v(outn_1)"]
LONG_COLUMNS = ["corner", "window", "amplitude_mv", "mean_p_mv", "mean_n_mv", "ideal_mv"]
GAIN_FROM_MV = 20.0
LEVEL_GAP_MV = 0.5


class CurveError(ValueError):
    pass


def corner_values(path, names):
    """{row: {corner: value}} of the named rows of a values.csv, one value a corner."""
    found = {name: {} for name in names}
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    with stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CurveError(f"{path}: not a values.csv of signoff")
        for number, line in enumerate(reader, 2):
            if line["row"] not in found:
                continue
            corner = (line["where"] or "").replace(",", " ").split()
            if len(corner) != 1 or corner[0] not in CORNERS:
                raise CurveError(f"{path}:{number}: {line['where']!r} is not a single corner of {', '.join(CORNERS)}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CurveError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: value {line['value']!r} is not finite")
            if corner[0] in found[line["row"]]:
                raise CurveError(f"{path}:{number}: a second value of {line['row']} at {corner[0]}")
            found[line["row"]][corner[0]] = value
    for name, values in found.items():
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise CurveError(f"{path}: row {name} has no value at {', '.join(missing)}")
    return found


def frequency_curves(path):
    """{corner: (frequencies, gain errors in %)}."""
    found = corner_values(path, [name for name, _ in FREQUENCY_ROWS])
    return {corner: (np.array([frequency for _, frequency in FREQUENCY_ROWS]),
                     np.array([found[name][corner] for name, _ in FREQUENCY_ROWS]))
            for corner in CORNERS}


def wakeup_traces(path, vdd):
    """Time after the enable edge and each output less sg, in V."""
    wave = read(path, WAKEUP_NAMES, scale="time")
    t = wave["time"]
    enable = wave["v(en_1)"]
    if enable[-1] < 0.9 * vdd:
        raise CurveError(f"{path}: v(en_1) ends at {enable[-1]:g} V, under 0.9 vdd, so the dut is never enabled")
    edges = rising_crossings(t, enable, level=vdd / 2)
    if len(edges) == 0:
        raise CurveError(f"{path}: v(en_1) never rises through {vdd / 2:g} V")
    sg = wave["v(sg)"]
    traces = {name[2:-1]: wave[name] - sg for name in WAKEUP_NAMES[2:]}
    return t - edges[0], traces


def read_long(path):
    """{corner: [(amplitude, mean of outp - sg, mean of sg - outn), ...]} in mV, one per window."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise CurveError(f"{path}: no header line")
    header = [field.strip() for field in lines[0][1].split(",")]
    if header != LONG_COLUMNS:
        raise CurveError(f"{path}:{lines[0][0]}: header {','.join(header)!r}, {','.join(LONG_COLUMNS)!r} expected")

    found = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(LONG_COLUMNS):
            raise CurveError(f"{path}:{number}: {len(fields)} fields where the header has {len(LONG_COLUMNS)}")
        corner = fields[0]
        if corner not in CORNERS:
            raise CurveError(f"{path}:{number}: unknown corner {corner!r}")
        try:
            amplitude, positive, negative, ideal = (float(field) for field in fields[2:])
        except ValueError:
            raise CurveError(f"{path}:{number}: non-numeric field in {line!r}") from None
        if not all(math.isfinite(value) for value in (amplitude, positive, negative, ideal)) or amplitude <= 0:
            raise CurveError(f"{path}:{number}: non-finite or non-positive amplitude in {line!r}")
        # ideal_mv must be 2/pi amplitude_mv; a mismatch means shifted or swapped columns
        if abs(ideal - IDEAL * amplitude) > 0.01 * IDEAL * amplitude + 1e-3:
            raise CurveError(f"{path}:{number}: ideal_mv {ideal:g} is not 2/pi times amplitude_mv {amplitude:g}")
        found.setdefault(corner, []).append((amplitude, positive, negative))

    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise CurveError(f"{path}: no window at {', '.join(missing)}")
    return found


def levels(windows, gap=LEVEL_GAP_MV):
    """Windows grouped into carrier levels: (amplitude, mean of outp - sg) averaged over each."""
    ordered = sorted(windows)
    groups = [[ordered[0]]]
    for window in ordered[1:]:
        if window[0] - groups[-1][-1][0] > gap:
            groups.append([])
        groups[-1].append(window)
    return [(float(np.mean([window[0] for window in group])), float(np.mean([window[1] for window in group])))
            for group in groups]


def gain_errors(windows, start=GAIN_FROM_MV):
    """Gain error in % of outp from each level of start and above to the next lower level."""
    steps = levels(windows)
    errors = [(high[0], ((high[1] - low[1]) / (high[0] - low[0]) / IDEAL - 1) * 100)
              for low, high in zip(steps[:-1], steps[1:]) if high[0] >= start - LEVEL_GAP_MV]
    if not errors:
        raise CurveError(f"no carrier level of {start:g} mVpeak or more has a lower level below it")
    return errors


def figure(title):
    plot, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.tick_params(labelsize=8)
    return plot, axes


def save(plot, axes, run, output):
    axes.legend(fontsize=7)
    plot.text(0.99, 0.01, f"{run}, {SCRIPT}", ha="right", va="bottom", fontsize=6, color="0.4")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(output)
    pyplot.close(plot)


def draw_frequency(args):
    curves = frequency_curves(args.values)
    plot, axes = figure(f"Gain error after trim, {view(args.config)}")
    for corner, (frequency, error) in curves.items():
        axes.plot(frequency / 1e3, error, "o-", label=corner)
    axes.set_xscale("log")
    axes.set_xticks([100, 500, 1000], ["100", "500", "1000"])
    axes.set_xlabel("carrier frequency (kHz)", fontsize=8)
    axes.set_ylabel("gain error (%)", fontsize=8)
    save(plot, axes, args.run, args.output)


def draw_wakeup(args):
    t, traces = wakeup_traces(args.record, args.vdd)
    shown = (t >= -args.before * 1e-6) & (t <= args.after * 1e-6)
    if np.count_nonzero(shown) < 2:
        raise CurveError(f"{args.record}: no record from {args.before:g} us before to {args.after:g} us after the edge")
    plot, axes = figure(f"Wake-up at {args.corner}, 100 mVpeak, {view(args.config)}")
    for name, color, label in (("outp_ref", "0.6", "reference"), ("outn_ref", "0.6", None),
                               ("outp_1", "C0", "outp"), ("outn_1", "C1", "outn")):
        axes.plot(t[shown] * 1e6, traces[name][shown] * 1e3, color=color, linewidth=0.8, label=label)
    axes.axvline(0, color="0.3", linewidth=0.5, linestyle=":")
    axes.set_xlabel("time after the en edge (us)", fontsize=8)
    axes.set_ylabel("output - sg (mV)", fontsize=8)
    save(plot, axes, args.run, args.output)


def draw_long(args):
    records = read_long(args.record)
    errors = {corner: gain_errors(records[corner]) for corner in CORNERS}

    plot, axes = figure("Cycle mean of outp - sg, Verilog-A model, long records")
    top = max(window[0] for windows in records.values() for window in windows)
    axes.plot([0, top], [0, IDEAL * top], color="0.6", linewidth=0.8, label="2/pi x amplitude")
    for corner in CORNERS:
        steps = levels(records[corner])
        axes.plot([step[0] for step in steps], [step[1] for step in steps], "o", markersize=3, label=corner)
    axes.set_xlabel("carrier amplitude at in (mVpeak)", fontsize=8)
    axes.set_ylabel("cycle mean (mV)", fontsize=8)
    save(plot, axes, args.run, args.transfer)

    plot, axes = figure("Gain error of outp against amplitude, Verilog-A model")
    for corner in CORNERS:
        axes.plot([error[0] for error in errors[corner]], [error[1] for error in errors[corner]], "o-",
                  markersize=3, label=corner)
    axes.set_xlabel("carrier amplitude at in (mVpeak)", fontsize=8)
    axes.set_ylabel("gain error to the next lower level (%)", fontsize=8)
    save(plot, axes, args.run, args.gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {SCRIPT}")
    commands = parser.add_subparsers(dest="curve", required=True)

    frequency = commands.add_parser("frequency", help="gain error against carrier frequency")
    frequency.add_argument("values", help="spec/values.csv of a signoff run of the configuration")
    frequency.add_argument("--config", default="signoff/rectifier.toml")
    frequency.add_argument("--output", default="doc/gain_frequency.png")
    frequency.set_defaults(draw=draw_frequency)

    wakeup = commands.add_parser("wakeup", help="outputs after the enable edge")
    wakeup.add_argument("record", help="wakeup_0.txt of a signoff run of the wakeup bench")
    wakeup.add_argument("--corner", default="tt")
    wakeup.add_argument("--vdd", type=float, default=1.8, help="supply of the record's corner, V")
    wakeup.add_argument("--before", type=float, default=1.0, help="us shown before the edge")
    wakeup.add_argument("--after", type=float, default=6.0, help="us shown after the edge")
    wakeup.add_argument("--config", default="signoff/rectifier.toml")
    wakeup.add_argument("--output", default="doc/wakeup.png")
    wakeup.set_defaults(draw=draw_wakeup)

    long = commands.add_parser("long", help="transfer curve and gain error against amplitude")
    long.add_argument("record", help="long records of the model, one line a window")
    long.add_argument("--transfer", default="doc/transfer.png")
    long.add_argument("--gain", default="doc/gain_amplitude.png")
    long.set_defaults(draw=draw_long)

    for command in (frequency, wakeup, long):
        command.add_argument("--run", required=True, help='the run that made the input, e.g. "CI run of commit abc1234"')
    args = parser.parse_args(argv)
    try:
        args.draw(args)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
