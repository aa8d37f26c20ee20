import argparse
import sys

import numpy as np

from measure import run
from measure.cycles import MeasurementError
from measure.waveform import read


def phase_margin(path):
    """180 degrees plus the phase of the return ratio where its magnitude first falls through 1."""
    wave = read(path, scale="frequency")
    frequency = wave.pop("frequency")
    vectors = [name for name, values in wave.items() if np.iscomplexobj(values)]
    if len(wave) != 1 or len(vectors) != 1:
        raise MeasurementError(f"{path}: one complex return ratio expected, found {' '.join(wave)}")
    ratio = wave[vectors[0]]

    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasurementError(
            f"{path}: |T| is {magnitude[0]:.4g} at {frequency[0]:g} Hz, the loop has no gain")
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # T = -v(return)/v(injected) must start near +A0, so a phase near 180 means the sign is wrong
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"{path}: phase of T is {phase[0]:.1f} deg at {frequency[0]:g} Hz, near 0 is expected")

    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasurementError(
            f"{path}: |T| is still {magnitude[-1]:.4g} at {frequency[-1]:g} Hz, no crossover")
    index = below[0]
    level = np.log(magnitude[index - 1 : index + 1])
    fraction = level[0] / (level[0] - level[1])
    crossover = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + crossover


def group(text):
    name, equals, files = text.partition("=")
    files = [item for item in files.split(",") if item]
    if not name or not equals or not files:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE[,FILE...]")
    return name, files


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop")
    parser.add_argument("--group", type=group, action="append", required=True)
    args = parser.parse_args(argv)
    return [(name, min(phase_margin(path) for path in files)) for name, files in args.group]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
