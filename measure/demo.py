import argparse
import math
import sys

import numpy as np

from measure.cycles import MeasurementError, amplitudes, cycle_mean
from measure.gain import load, plateaus, settled_periods

IDEAL = 2 / math.pi


def transfer(path):
    """Carrier amplitude at in and the cycle means of both outputs on every plateau of amp."""
    wave, t, columns = load(path)
    sg = columns["v(sg)"]
    carrier = columns["v(in)"] - sg
    rows = []
    for plateau in plateaus(wave["time"], wave["v(amp)"]):
        crossings = settled_periods(t, carrier, plateau, minimum=2)
        rows.append((float(np.mean(amplitudes(t, carrier, crossings))),
                     cycle_mean(t, columns["v(outp)"] - sg, crossings),
                     cycle_mean(t, sg - columns["v(outn)"], crossings)))
    if not rows:
        raise MeasurementError(f"{path}: no plateau of v(amp)")
    return wave, rows


def plot(wave, rows, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    t = wave["time"] * 1e6
    sg = wave["v(sg)"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 6), dpi=100)
    top.plot(t, (wave["v(in)"] - sg) * 1e3, color="0.7", linewidth=0.6, label="in - sg")
    top.plot(t, (wave["v(outp)"] - sg) * 1e3, linewidth=0.6, label="outp - sg")
    top.plot(t, (wave["v(outn)"] - sg) * 1e3, linewidth=0.6, label="outn - sg")
    top.set_xlabel("time (us)")
    top.set_ylabel("mV")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)

    amplitude = np.array([row[0] for row in rows]) * 1e3
    line = np.linspace(0, amplitude.max() * 1.05, 2)
    bottom.plot(line, IDEAL * line, color="0.7", label="2/pi x amplitude")
    bottom.plot(amplitude, np.array([row[1] for row in rows]) * 1e3, "o", label="outp - sg")
    bottom.plot(amplitude, np.array([row[2] for row in rows]) * 1e3, "x", label="sg - outn")
    bottom.set_xlabel("carrier amplitude at in (mVpeak)")
    bottom.set_ylabel("cycle mean (mV)")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.demo")
    parser.add_argument("--file", required=True)
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)
    try:
        wave, rows = transfer(args.file)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("amplitude_mv  outp_mean_mv  outn_mean_mv  error_p_pct  error_n_pct")
    for amplitude, positive, negative in rows:
        print(f"{amplitude * 1e3:12.3f}  {positive * 1e3:12.4f}  {negative * 1e3:12.4f}"
              f"  {(positive / (IDEAL * amplitude) - 1) * 100:11.3f}"
              f"  {(negative / (IDEAL * amplitude) - 1) * 100:11.3f}")
    plot(wave, rows, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
