import math
import os
import sys
from pathlib import Path


def signoff_environment():
    """The run folder, model header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ValueError(f"{missing.args[0]} is not set; run this bench through signoff") from None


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
