import math
import sys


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
