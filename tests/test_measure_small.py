import math

import numpy as np
import pytest

from measure import small

SG = 0.9


def write(path, columns):
    header = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=header, comments="")


def record(path, amplitude, gain=1.0, offset=0.0, stepped=True):
    t = np.sort(np.random.default_rng(3).uniform(0, 120e-6, 18000))
    t[0] = 0
    amp = np.where(t < 40e-6, 0.05, amplitude) if stepped else np.full_like(t, amplitude)
    vin = amp * np.sin(2 * math.pi * 100e3 * t + 1.0)
    columns = {"time": t, "v(in)": SG + vin, "v(sg)": np.full_like(t, SG),
               "v(outp)": SG + gain * np.abs(vin) + offset}
    if stepped:
        columns["v(amp)"] = amp
    write(path, columns)
    return path


def mean_mv(capsys, path):
    assert small.main(["--file", str(path)]) == 0
    name, _, value = capsys.readouterr().out.strip().partition(" = ")
    assert name == "mean_mv"
    return float(value)


def test_ideal_rectifier_at_10_mv(tmp_path, capsys):
    assert mean_mv(capsys, record(tmp_path / "small.txt", 0.010)) == pytest.approx(20 / math.pi, abs=0.01)


def test_scaled_to_10_mv_offset_kept(tmp_path, capsys):
    path = record(tmp_path / "small.txt", 0.012, offset=0.0005, stepped=False)
    assert mean_mv(capsys, path) == pytest.approx(20 / math.pi + 0.5 * 10 / 12, abs=0.01)


def test_dead_output_and_too_short_a_plateau(tmp_path, capsys):
    path = record(tmp_path / "small.txt", 0.010, gain=0.0)
    assert mean_mv(capsys, path) == pytest.approx(0, abs=1e-6)

    lines = path.read_text().splitlines()
    short = [line for line in lines[1:] if float(line.split()[0]) < 90e-6]
    path.write_text("\n".join(lines[:1] + short))
    assert small.main(["--file", str(path)]) != 0
    assert capsys.readouterr().out == ""
