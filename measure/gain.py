import argparse
import math
import sys

import numpy as np

from measure import run
from measure.cycles import (
    CARRIER_BAND,
    MeasurementError,
    amplitudes,
    cycle_mean,
    half_means,
    whole_periods,
)
from measure.waveform import read, resample

IDEAL = 2 / math.pi
NAMES = ["v(in)", "v(sg)", "v(outp)", "v(outn)", "v(amp)"]
MINIMUM_PERIODS = 3


def plateaus(t, amp):
    """(start, end, value) of every stretch over which amp stays constant for two samples or more."""
    amp = np.asarray(amp, dtype=float)
    tolerance = 1e-9 + 1e-6 * np.abs(amp[1:])
    breaks = np.flatnonzero(np.abs(np.diff(amp)) > tolerance)
    starts = np.concatenate(([0], breaks + 1))
    ends = np.concatenate((breaks, [len(amp) - 1]))
    return [(t[first], t[last], amp[first]) for first, last in zip(starts, ends) if last > first]


def nearest(stretches, amplitude):
    if not stretches:
        raise MeasurementError("v(amp) has no plateau")
    return min(stretches, key=lambda stretch: abs(stretch[2] - amplitude))


def settled_periods(t, carrier, plateau, minimum=MINIMUM_PERIODS):
    """Crossings bounding the whole carrier periods in the second half of a plateau."""
    start, end, value = plateau
    try:
        return whole_periods(t, carrier, start + (end - start) / 2, end, minimum)
    except MeasurementError as error:
        raise MeasurementError(f"plateau at {value:g} V: {error}") from None


def load(path, names=NAMES, optional=()):
    wave = read(path, names, scale="time", optional=optional)
    t, columns = resample(wave["time"], {name: wave[name] for name in wave if name != "time"})
    return wave, t, columns


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.gain")
    parser.add_argument("--file", required=True)
    parser.add_argument("--low", type=float, required=True, help="programmed amplitude, V")
    parser.add_argument("--high", type=float, required=True, help="programmed amplitude, V")
    parser.add_argument("--halves", type=float, help="programmed amplitude of the halves check, V")
    args = parser.parse_args(argv)

    wave, t, columns = load(args.file)
    sg = columns["v(sg)"]
    carrier = columns["v(in)"] - sg
    positive = columns["v(outp)"] - sg
    negative = sg - columns["v(outn)"]
    stretches = plateaus(wave["time"], wave["v(amp)"])

    low = nearest(stretches, args.low)
    high = nearest(stretches, args.high)
    if low[2] == high[2]:
        raise MeasurementError(
            f"--low {args.low:g} and --high {args.high:g} both select the plateau at {low[2]:g} V")

    levels = {}
    for key, plateau in (("low", low), ("high", high)):
        crossings = settled_periods(t, carrier, plateau)
        levels[key] = (
            np.mean(amplitudes(t, carrier, crossings)),
            cycle_mean(t, positive, crossings),
            cycle_mean(t, negative, crossings),
        )

    span = levels["high"][0] - levels["low"][0]
    if span == 0:
        raise MeasurementError("the measured carrier amplitudes of the two plateaus are equal")
    figures = []
    for name, column in (("error_pct", 1), ("error_n_pct", 2)):
        slope = (levels["high"][column] - levels["low"][column]) / span
        figures.append((name, (slope / IDEAL - 1) * 100))

    if args.halves is not None:
        crossings = settled_periods(t, carrier, nearest(stretches, args.halves))
        upper, lower = half_means(t, carrier, positive, crossings[0], crossings[-1], CARRIER_BAND)
        average = (upper + lower) / 2
        if average <= 0:
            raise MeasurementError(f"the half-period means {upper:g} and {lower:g} V average to zero or less")
        figures.append(("halves_pct", 100 * abs(upper - lower) / average))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
