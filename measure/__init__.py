import math
import os
import re
import sys
from pathlib import Path


def signoff_environment():
    """The run folder, model header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ValueError(f"{missing.args[0]} is not set; run this bench through signoff") from None


# ngspice lines that void a run: its errors, aborted analyses, singular matrices and stalled steps
NGSPICE_FAULT = re.compile(r"\berror\b|aborted|singular|timestep too small", re.I)


def ngspice_faults(lines):
    """The lines of an ngspice log that void its run, stripped."""
    return [line.strip() for line in lines if NGSPICE_FAULT.search(line)]


def run(measure, argv=None):
    """Print the figures of measure(argv), or the reason it failed and no figure at all."""
    try:
        figures = measure(argv)
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0
