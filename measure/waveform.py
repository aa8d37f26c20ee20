import math
import os
from pathlib import Path

import numpy as np

DEFAULT_STEP = 5e-9


class WaveformError(ValueError):
    pass


def locate(path):
    path = Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def _parse(path):
    path = locate(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = lines[0][1]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header[0] in header[1:]:
        raise WaveformError(f"{path}: {header[0]} heads several columns (set wr_singlescale)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}"
                " (truncated file?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(values)

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}: {header[0]} does not increase after data row {row} ({scale[row]:g})")
    return path, header, data


def read(path, names=None, scale=None, optional=()):
    """Return the requested vectors of an ngspice wrdata file, and its scale under its own name.

    The file must be written with wr_singlescale and wr_vecnames. A name that heads two adjacent
    columns is a complex vector (real, then imaginary) and is returned as a complex array. With
    names None, every vector is returned. Names in optional are returned only if present.
    """
    path, header, data = _parse(path)
    if scale is not None and header[0].lower() != scale:
        raise WaveformError(f"{path}: the scale is {header[0]}, {scale} is expected")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1

    if names is None:
        return columns

    lookup = {name.lower(): name for name in columns}
    result = {header[0]: columns[header[0]]}
    for name in list(names) + list(optional):
        if name.lower() in lookup:
            result[name] = columns[lookup[name.lower()]]
        elif name not in optional:
            raise WaveformError(f"{path}: no vector {name} (the header holds {' '.join(header)})")
    return result


def resample(t, y, step=DEFAULT_STEP):
    """Interpolate y (an array, or a dict of arrays) linearly onto a uniform grid over t."""
    t = np.asarray(t, dtype=float)
    if step <= 0:
        raise WaveformError(f"resampling step {step} must be positive")
    if len(t) < 2 or t[-1] - t[0] < step:
        raise WaveformError("record is shorter than one resampling step")

    count = int(math.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    grid = t[0] + step * np.arange(count)
    if isinstance(y, dict):
        return grid, {name: np.interp(grid, t, values) for name, values in y.items()}
    return grid, np.interp(grid, t, y)
