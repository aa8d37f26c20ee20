import math

import numpy as np
import pytest

from measure import wakeup

SG = 0.9
END = 60e-6


def write(path, columns):
    header = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=header, comments="")


def record(path, duts):
    """duts: (edge, tau, kind) with kind "settles", "dead" or "early"."""
    t = np.concatenate((np.arange(0, END, 4e-9), [END]))
    vin = 0.1 * np.sin(2 * math.pi * 100e3 * t + 0.5)
    rectified = np.abs(vin)
    columns = {"time": t, "v(in)": SG + vin, "v(sg)": np.full_like(t, SG),
               "v(outp_ref)": SG + rectified, "v(outn_ref)": SG - rectified}

    for k, (edge, tau, kind) in enumerate(duts, 1):
        # error of 50 mV decaying from the edge, so it falls through 1 mV at tau ln 50
        error = 0.05 * np.exp(-np.clip(t - edge, 0, None) / tau)
        on = t >= edge
        if kind == "dead":
            on = np.zeros_like(on)
        elif kind == "early":
            on, error = np.ones_like(on), 0 * t
        columns[f"v(en_{k})"] = np.interp(t, [0, edge - 1e-9, edge + 1e-9, END], [0, 0, 1.8, 1.8])
        columns[f"v(outp_{k})"] = np.where(on, SG + rectified + error, SG)
        columns[f"v(outn_{k})"] = np.where(on, SG - rectified - error, SG)
    write(path, columns)
    return path


def run(capsys, path, duts):
    code = wakeup.main(["--file", str(path), "--duts", str(duts)])
    output = capsys.readouterr()
    values = dict(line.split(" = ") for line in output.out.splitlines())
    return code, values, output.err


@pytest.mark.parametrize("taus, worst", [((0.3e-6, 0.5e-6), 2), ((0.5e-6, 0.3e-6), 1)])
def test_known_settling_time_and_worst_phase(tmp_path, capsys, taus, worst):
    path = record(tmp_path / "wakeup.txt", [(23.3e-6, taus[0], "settles"), (27.1e-6, taus[1], "settles")])
    code, values, _ = run(capsys, path, 2)
    assert code == 0
    assert float(values["time_us"]) == pytest.approx(0.5 * math.log(50), abs=0.01)
    assert values["phase_worst"] == str(worst)


@pytest.mark.parametrize("kind, message", [("dead", "record follow"), ("early", "already on")])
def test_dut_that_never_wakes_or_is_already_on_fails(tmp_path, capsys, kind, message):
    path = record(tmp_path / "wakeup.txt", [(23.3e-6, 0.3e-6, "settles"), (27.1e-6, 0.3e-6, kind)])
    code, values, error = run(capsys, path, 2)
    assert code != 0 and values == {}
    assert "dut 2" in error and message in error and "dut 1" not in error


def test_low_reference_fails(tmp_path, capsys):
    path = record(tmp_path / "wakeup.txt", [(23.3e-6, 0.3e-6, "settles")])
    lines = path.read_text().splitlines()
    rows = np.loadtxt(lines[1:])
    rows[:, 3] = SG + 0.9 * (rows[:, 3] - SG)
    write(path, dict(zip(lines[0].split(), rows.T)))
    code, values, error = run(capsys, path, 1)
    assert code != 0 and values == {}
    assert error.startswith("error: reference")


@pytest.mark.parametrize("taus, worst", [((0.3e-6, 0.5e-6), 2), ((0.5e-6, 0.3e-6), 1)])
def test_worst_over_records_in_either_order(tmp_path, capsys, taus, worst):
    first = record(tmp_path / "first.txt", [(23.3e-6, taus[0], "settles")])
    second = record(tmp_path / "second.txt", [(25.8e-6, taus[1], "settles")])
    code = wakeup.main(["--file", str(first), "--file", str(second), "--duts", "1"])
    output = capsys.readouterr()
    values = dict(line.split(" = ") for line in output.out.splitlines())
    assert code == 0
    assert float(values["time_us"]) == pytest.approx(0.5 * math.log(50), abs=0.01)
    assert values["phase_worst"] == str(worst)


def test_record_whose_dut_never_wakes_fails_the_whole(tmp_path, capsys):
    first = record(tmp_path / "first.txt", [(23.3e-6, 0.3e-6, "settles")])
    second = record(tmp_path / "second.txt", [(25.8e-6, 0.3e-6, "dead")])
    code = wakeup.main(["--file", str(first), "--file", str(second), "--duts", "1"])
    output = capsys.readouterr()
    assert code != 0 and output.out == ""
    assert "second.txt" in output.err
