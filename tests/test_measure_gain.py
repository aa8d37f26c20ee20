import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import gain

SG = 0.9
ROOT = Path(__file__).resolve().parents[1]


def write(path, columns):
    header = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=header, comments="")


def record(path, levels=(0.05, 0.075, 0.1), plateau=80e-6, gain_p=1.0, gain_n=1.0,
           offset=0.0, positive_half=1.0, negative_half=1.0):
    # uneven steps, as ngspice writes them
    steps = np.random.default_rng(7).uniform(2e-9, 20e-9, size=int(len(levels) * plateau / 5e-9))
    t = np.concatenate(([0], np.cumsum(steps)))
    t = t[t <= len(levels) * plateau]

    corners, values = [], []
    for index, level in enumerate(levels):
        corners += [index * plateau + (10e-9 if index else 0), (index + 1) * plateau]
        values += [level, level]
    amp = np.interp(t, corners, values)
    vin = amp * np.sin(2 * math.pi * 100e3 * t + 0.3)
    rectified = np.where(vin > 0, positive_half, negative_half) * np.abs(vin)

    write(path, {
        "time": t,
        "v(in)": SG + vin,
        "v(sg)": np.full_like(t, SG),
        "v(outp)": SG + gain_p * rectified + offset,
        "v(outn)": SG - gain_n * rectified - offset,
        "v(amp)": amp,
    })
    return path


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def run(capsys, *argv):
    code = gain.main(list(argv))
    output = capsys.readouterr()
    return code, figures(output.out), output.err


def test_gain_error_with_offset(tmp_path, capsys):
    path = record(tmp_path / "gain.txt", gain_p=1.02, gain_n=0.97, offset=0.004)
    code, values, _ = run(capsys, "--file", str(path), "--low", "0.05", "--high", "0.1")
    assert code == 0
    assert values["error_pct"] == pytest.approx(2.0, abs=0.05)
    assert values["error_n_pct"] == pytest.approx(-3.0, abs=0.05)
    assert "halves_pct" not in values


@pytest.mark.parametrize("positive_half, negative_half", [(1.0, 0.9), (0.9, 1.0)])
def test_halves_is_a_magnitude(tmp_path, capsys, positive_half, negative_half):
    path = record(tmp_path / "gain.txt", positive_half=positive_half, negative_half=negative_half)
    code, values, _ = run(capsys, "--file", str(path), "--low", "0.05", "--high", "0.1",
                          "--halves", "0.1")
    assert code == 0
    assert values["halves_pct"] == pytest.approx(100 * 0.1 / 0.95, abs=0.05)


def test_module_runs_in_signoff_dir(tmp_path):
    record(tmp_path / "gain.txt", gain_p=0.99)
    result = subprocess.run(
        [sys.executable, "-m", "measure.gain", "--file", "gain.txt", "--low", "0.05", "--high", "0.1"],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["error_pct"] == pytest.approx(-1.0, abs=0.05)


@pytest.mark.parametrize("options, message", [
    ({"plateau": 20e-6}, "at least 3"),
    ({"levels": (0.05, 0.1)}, "both select"),
    ({"levels": (0.0, 0.0)}, "both select"),
])
def test_unusable_plateaus_fail(tmp_path, capsys, options, message):
    path = record(tmp_path / "gain.txt", **options)
    low = "0.09" if "levels" in options else "0.05"
    code, values, error = run(capsys, "--file", str(path), "--low", low, "--high", "0.1")
    assert code != 0 and values == {}
    assert message in error


def test_carrier_without_crossings_fails(tmp_path, capsys):
    path = record(tmp_path / "gain.txt")
    columns = np.loadtxt(path, skiprows=1)
    columns[:, 1] = SG
    write(path, dict(zip(["time", "v(in)", "v(sg)", "v(outp)", "v(outn)", "v(amp)"], columns.T)))
    code, values, error = run(capsys, "--file", str(path), "--low", "0.05", "--high", "0.1")
    assert code != 0 and values == {}
    assert "no rising crossings" in error


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled"])
def test_damaged_file_gives_no_figure(tmp_path, capsys, damage):
    path = record(tmp_path / "gain.txt")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "truncated":
        path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]))
    else:
        lines[500] = lines[500].replace("e", "#", 1)
        path.write_text("\n".join(lines))
    code, values, error = run(capsys, "--file", str(path), "--low", "0.05", "--high", "0.1")
    assert code != 0 and values == {}
    assert "gain.txt" in error
