import argparse
import sys

import numpy as np

from measure import run
from measure.cycles import MeasurementError
from measure.waveform import read

CODES = 16
NOMINAL = 8
SETTLED = (0.70, 0.95)  # part of each step that is averaged, clear of the next edge
SHORTEST = 1e-6  # steps below this are edges, not codes
BITS = ["v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


def tap(code):
    """String resistance at a code, in units of R."""
    return 0.92 + 0.01 * code


def steps(t, codes, signs):
    """Stretches of constant code and input sign, as (start, end, code, sign)."""
    change = np.flatnonzero((np.diff(codes) != 0) | (np.diff(signs) != 0)) + 1
    bounds = np.concatenate(([0], change, [len(t)]))
    return [(t[a], t[b - 1], int(codes[a]), int(signs[a])) for a, b in zip(bounds[:-1], bounds[1:])
            if b - a > 1]


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.trimsteps")
    parser.add_argument("--file", required=True)
    args = parser.parse_args(argv)

    wave = read(args.file, ["v(in)", "v(sg)", "v(outp)", "v(outn)"] + BITS, scale="time")
    t = wave["time"]
    high = np.max([np.max(wave[bit]) for bit in BITS])
    if high <= 0:
        raise MeasurementError("the trim pins never rise")
    codes = sum((wave[bit] > high / 2).astype(int) << (3 - k) for k, bit in enumerate(BITS))
    vin = wave["v(in)"] - wave["v(sg)"]
    signs = np.sign(vin).astype(int)

    # ratio of each output to the input, averaged over the settled end of each step
    ratios = {}
    for start, end, code, sign in steps(t, codes, signs):
        if sign == 0 or end - start < SHORTEST:
            continue
        if (code, sign) in ratios:
            raise MeasurementError(f"code {code} is set twice at one input sign")
        span = end - start
        inside = (t >= start + SETTLED[0] * span) & (t <= start + SETTLED[1] * span)
        level = np.mean(np.abs(vin[inside]))
        outp = np.mean(wave["v(outp)"][inside] - wave["v(sg)"][inside]) / level
        outn = np.mean(wave["v(sg)"][inside] - wave["v(outn)"][inside]) / level
        ratios[(code, sign)] = (outp, outn)

    missing = [f"{code} at {'+' if sign > 0 else '-'}" for sign in (1, -1) for code in range(CODES)
               if (code, sign) not in ratios]
    if missing:
        raise MeasurementError("no settled step for code " + ", ".join(missing))

    # each ratio against the nominal code's, so that the gain error cancels
    worst, worst_code = 0.0, None
    for sign in (1, -1):
        nominal = ratios[(NOMINAL, sign)]
        for code in range(CODES):
            for output in range(2):
                error = abs(ratios[(code, sign)][output] / nominal[output] * tap(NOMINAL) - tap(code))
                if error > worst:
                    worst, worst_code = error, code
    return [("step_error_pct", worst * 100), ("code_worst", worst_code if worst_code is not None else NOMINAL)]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
