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


def complex_vector(path):
    wave = read(path, scale="frequency")
    frequency = wave.pop("frequency")
    vectors = [name for name, values in wave.items() if np.iscomplexobj(values)]
    if len(wave) != 1 or len(vectors) != 1:
        raise MeasurementError(f"{path}: one complex vector expected, found {' '.join(wave)}")
    return frequency, wave[vectors[0]]


def port_margin(path, resistance, inductance):
    """Phase margin of the source impedance times the input admittance, the return ratio of the
    loop that the coil closes through the input, the least over every unity crossing."""
    frequency, impedance = complex_vector(path)
    ratio = (resistance + 2j * np.pi * frequency * inductance) / impedance
    magnitude = np.log(np.abs(ratio))
    crossings = np.flatnonzero(np.sign(magnitude[:-1]) * np.sign(magnitude[1:]) < 0)
    if len(crossings) == 0:
        raise MeasurementError(f"{path}: |Zs/Zin| never crosses 1 from {frequency[0]:g}"
                               f" to {frequency[-1]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    margins = []
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 - abs((crossing + 180) % 360 - 180))
    return min(margins)


def group(text):
    name, equals, files = text.partition("=")
    files = [item for item in files.split(",") if item]
    if not name or not equals or not files:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE[,FILE...]")
    return name, files


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop")
    parser.add_argument("--group", type=group, action="append", default=[],
                        help="NAME=FILES, least phase margin of the return ratios in FILES")
    parser.add_argument("--port", type=group, action="append", default=[],
                        help="NAME=FILES, least phase margin of the loop that the source closes"
                             " through the input, from input impedances in FILES")
    parser.add_argument("--coil", type=float, nargs=2, metavar=("OHM", "HENRY"),
                        help="series resistance and inductance of the source")
    args = parser.parse_args(argv)
    if not args.group and not args.port:
        raise MeasurementError("nothing to measure: give --group or --port")
    if args.port and not args.coil:
        raise MeasurementError("--port needs --coil")
    figures = [(name, min(phase_margin(path) for path in files)) for name, files in args.group]
    for name, files in args.port:
        figures.append((name, min(port_margin(path, *args.coil) for path in files)))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
