import argparse
import math
import sys

import numpy as np

from measure import run
from measure.cycles import (
    CARRIER_BAND,
    MeasurementError,
    amplitudes,
    mean_between,
    rising_crossings,
    whole_periods,
)
from measure.gain import load

IDEAL = 2 / math.pi
LIMIT = 1e-3
TAIL = 20e-6
GAIN_TOLERANCE = 0.05
OFF_FRACTION = 0.10


def settle_instant(t, difference, start):
    """Last time after start at which difference exceeds LIMIT, interpolated, or start if never."""
    over = np.flatnonzero((difference > LIMIT) & (t >= start))
    if len(over) == 0:
        return start
    last = over[-1]
    if last == len(t) - 1:
        return t[last]
    fraction = (difference[last] - LIMIT) / (difference[last] - difference[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last])


def gain_faults(means, expected):
    faults = []
    for label, mean in means.items():
        if abs(mean - expected) > GAIN_TOLERANCE * expected:
            faults.append(
                f"cycle mean of {label} is {mean * 1e3:.3f} mV in the last 20 us,"
                f" {expected * 1e3:.3f} mV expected within 5 %")
    return faults


def wake_times(path, duts):
    """Wake-up time of each dut of one record, by its number, and what kept the others from one."""
    names = ["v(in)", "v(sg)", "v(outp_ref)", "v(outn_ref)"]
    for k in range(1, duts + 1):
        names += [f"v(en_{k})", f"v(outp_{k})", f"v(outn_{k})"]
    _, t, columns = load(path, names)
    sg = columns["v(sg)"]
    carrier = columns["v(in)"] - sg
    end = t[-1]

    # settled level from the whole periods of the last 20 us
    tail = whole_periods(t, carrier, end - TAIL, end)
    expected = IDEAL * np.mean(amplitudes(t, carrier, tail))

    def tail_means(outp, outn):
        return {
            outp + " - sg": mean_between(t, columns[f"v({outp})"] - sg, tail[0], tail[-1]),
            "sg - " + outn: mean_between(t, sg - columns[f"v({outn})"], tail[0], tail[-1]),
        }

    reference_faults = gain_faults(tail_means("outp_ref", "outn_ref"), expected)
    if reference_faults:
        raise MeasurementError("reference: " + "; ".join(reference_faults))

    crossings = rising_crossings(t, carrier, band=CARRIER_BAND)
    times = {}
    faults = []
    for k in range(1, duts + 1):
        enable = columns[f"v(en_{k})"]
        outp = columns[f"v(outp_{k})"]
        outn = columns[f"v(outn_{k})"]
        if enable[-1] <= 0:
            faults.append(f"dut {k}: en_{k} ends at {enable[-1]:g} V, it is never enabled")
            continue
        edges = rising_crossings(t, enable, level=enable[-1] / 2)
        if len(edges) == 0:
            faults.append(f"dut {k}: en_{k} has no rising edge")
            continue
        edge = edges[0]

        # dut off before its edge
        before = crossings[crossings <= edge]
        if len(before) < 2:
            faults.append(f"dut {k}: no whole carrier period before the enable edge")
            continue
        off = mean_between(t, outp - sg, before[-2], before[-1])
        if off >= OFF_FRACTION * expected:
            faults.append(
                f"dut {k}: cycle mean of outp_{k} - sg is {off * 1e3:.3f} mV in the period before"
                f" its edge, so it was already on")
            continue

        difference = np.maximum(np.abs(outp - columns["v(outp_ref)"]),
                                np.abs(outn - columns["v(outn_ref)"]))
        settle = settle_instant(t, difference, edge)
        if end - settle < TAIL * (1 - 1e-9):
            faults.append(
                f"dut {k}: differs from the reference by more than 1 mV until"
                f" {settle * 1e6:.3f} us, only {(end - settle) * 1e6:.3f} us of record follow")
            continue

        dut_faults = gain_faults(tail_means(f"outp_{k}", f"outn_{k}"), expected)
        if dut_faults:
            faults.append(f"dut {k}: " + "; ".join(dut_faults))
            continue
        times[k] = settle - edge

    return times, faults


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wakeup")
    parser.add_argument("--file", action="append", required=True,
                        help="a record of the reference and its duts; repeat for more records")
    parser.add_argument("--duts", type=int, required=True, help="duts in each record")
    args = parser.parse_args(argv)
    if args.duts < 1:
        raise MeasurementError("--duts must be at least 1")

    # duts are numbered on through the records, in the order of --file
    times, faults = {}, []
    for index, path in enumerate(args.file):
        first = index * args.duts
        file_times, file_faults = wake_times(path, args.duts)
        times.update({first + k: value for k, value in file_times.items()})
        faults += [f"{path}: {fault}" if len(args.file) > 1 else fault for fault in file_faults]
    if faults:
        raise MeasurementError("\n".join(faults))
    worst = max(times, key=times.get)
    return [("time_us", times[worst] * 1e6), ("phase_worst", worst)]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
