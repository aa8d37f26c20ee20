import argparse
import sys

import numpy as np

from measure import run
from measure.cycles import MeasurementError, amplitudes, cycle_mean
from measure.gain import load, plateaus, settled_periods

REFERENCE = 0.010


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.small")
    parser.add_argument("--file", required=True)
    args = parser.parse_args(argv)

    wave, t, columns = load(args.file, ["v(in)", "v(sg)", "v(outp)"], optional=["v(amp)"])
    if "v(amp)" in wave:
        stretches = plateaus(wave["time"], wave["v(amp)"])
        if not stretches:
            raise MeasurementError("v(amp) has no plateau")
        plateau = stretches[-1]
    else:
        plateau = (t[0], t[-1], REFERENCE)

    sg = columns["v(sg)"]
    carrier = columns["v(in)"] - sg
    crossings = settled_periods(t, carrier, plateau)
    amplitude = np.mean(amplitudes(t, carrier, crossings))
    mean = cycle_mean(t, columns["v(outp)"] - sg, crossings)
    return [("mean_mv", 1000 * mean * REFERENCE / amplitude)]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
