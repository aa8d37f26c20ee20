import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.records import garble

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import curves  # noqa: E402

LONG = CASES / "long_record.csv"
VALUES = """row,where,value,unit,netlist
gain_100k,tt,-0.018,%,schematic
gain_100k,ss_cold,-0.1473,%,schematic
gain_100k,ff_hot,-0.1497,%,schematic
gain_500k,tt,-3.105,%,schematic
gain_500k,ss_cold,-2.9995,%,schematic
gain_500k,ff_hot,-3.2525,%,schematic
gain_1m,tt,-23.8331,%,schematic
gain_1m,ss_cold,-24.1545,%,schematic
gain_1m,ff_hot,-23.6171,%,schematic
"""


def draw(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc/curves.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def wakeup_record(path, edge=3.005e-6, final=1.8, drop=None):
    t = np.arange(0, 10e-6, 5e-9)
    vin = 0.1 * np.sin(2 * math.pi * 100e3 * t)
    columns = {"time": t, "v(in)": 0.9 + vin, "v(sg)": np.full_like(t, 0.9),
               "v(outp_ref)": 0.9 + abs(vin), "v(outn_ref)": 0.9 - abs(vin),
               "v(en_1)": np.interp(t, [0, edge - 5e-9, edge + 5e-9, t[-1]], [0, 0, final, final]),
               "v(outp_1)": np.where(t > edge, 0.9 + abs(vin), 0.9), "v(outn_1)": np.where(t > edge, 0.9 - abs(vin), 0.9)}
    columns.pop(drop, None)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=" ".join(columns), comments="")
    return path


def test_gain_error_against_amplitude_has_the_sign_and_size_of_the_means():
    records = curves.read_long(LONG)
    for corner, gain in (("tt", 2.0), ("ss_cold", 2.0), ("ff_hot", -1.0)):
        errors = curves.gain_errors(records[corner])
        assert [amplitude for amplitude, _ in errors] == pytest.approx(list(range(20, 160, 10)), abs=1e-6)
        assert [error for _, error in errors] == pytest.approx([gain] * 14, abs=1e-3)


def test_windows_average_into_levels_whatever_their_order():
    windows = [(20.01, 13.0, 0), (10.0, 6.0, 0), (19.99, 12.0, 0), (10.0, 7.0, 0)]
    assert np.array(curves.levels(windows)) == pytest.approx(np.array([(10.0, 6.5), (20.0, 12.5)]))
    slope = (12.5 - 6.5) / 10
    assert np.array(curves.gain_errors(windows)) == pytest.approx(np.array([(20.0, (slope / (2 / math.pi) - 1) * 100)]))


def test_long_record_draws_both_plots(tmp_path):
    result = draw("long", LONG, "--run", "test run", "--transfer", tmp_path / "t.png", "--gain", tmp_path / "g.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "t.png").stat().st_size > 0 and (tmp_path / "g.png").stat().st_size > 0


def long_variant(tmp_path, change):
    path = tmp_path / "long.csv"
    path.write_text(change(LONG.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",ideal_mv", ""), "header"),
    (lambda text: text.replace("tt,3,19.9900", "tt,3,19.99x0"), "non-numeric"),
    (lambda text: text.replace("tt,3,19.9900,", "tt,3,"), "fields"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff_hot")), "ff_hot"),
    (lambda text: text.replace("tt,1,", "typical,1,"), "unknown corner"),
    (lambda text: text.replace("tt,1,9.9900,6.487028,6.359832", "tt,1,6.487028,9.9900,6.359832"), "2/pi"),
])
def test_garbled_long_record_fails(tmp_path, change, message):
    path = long_variant(tmp_path, change)
    result = draw("long", path, "--run", "test", "--transfer", tmp_path / "t.png", "--gain", tmp_path / "g.png")
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "t.png").exists()


def test_corner_with_one_level_has_no_gain_error(tmp_path):
    path = long_variant(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("tt,") or ",9.99" in line or ",10.01" in line))
    with pytest.raises(curves.CurveError, match="lower level"):
        curves.gain_errors(curves.read_long(path)["tt"])


def test_wakeup_time_runs_from_the_enable_edge(tmp_path):
    t, traces = curves.wakeup_traces(wakeup_record(tmp_path / "wakeup_0.txt"), 1.8)
    assert t[0] == pytest.approx(-3.005e-6, abs=1e-11)
    assert traces["outp_1"][t < 0] == pytest.approx(0)
    late = t > 1e-6
    assert traces["outp_1"][late] == pytest.approx(traces["outp_ref"][late])
    assert traces["outn_1"][late] == pytest.approx(-traces["outp_ref"][late])


def test_wakeup_draws(tmp_path):
    result = draw("wakeup", wakeup_record(tmp_path / "wakeup_0.txt"), "--run", "test", "--output", tmp_path / "w.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "w.png").stat().st_size > 0


@pytest.mark.parametrize("kind, message", [("dead", "never enabled"), ("column", "v(outn_1)"),
                                           ("garbled", "non-numeric"), ("missing", "no such file")])
def test_broken_wakeup_record_fails(tmp_path, kind, message):
    path = tmp_path / "wakeup_0.txt"
    if kind == "dead":
        wakeup_record(path, final=0.0)
    elif kind == "column":
        wakeup_record(path, drop="v(outn_1)")
    elif kind == "garbled":
        garble(wakeup_record(path), 40)
    result = draw("wakeup", path, "--run", "test", "--output", tmp_path / "w.png")
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "w.png").exists()


def test_frequency_curves_keep_each_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    found = curves.frequency_curves(path)
    assert list(found["tt"][0]) == [100e3, 500e3, 1e6]
    assert list(found["ss_cold"][1]) == [-0.1473, -2.9995, -24.1545]
    assert list(found["ff_hot"][1]) == [-0.1497, -3.2525, -23.6171]
    result = draw("frequency", path, "--run", "test", "--output", tmp_path / "f.png")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("values, message", [
    (VALUES.replace("gain_1m,ff_hot,-23.6171,%,schematic\n", ""), "ff_hot"),
    (VALUES.replace("-3.105", "abc"), "not a number"),
    (VALUES.replace("gain_500k,tt,", "gain_500k,tt sample 1,"), "single corner"),
    (VALUES + "gain_100k,tt,0.1,%,schematic\n", "second value"),
    ("nothing,here\n1,2\n", "not a values.csv"),
])
def test_garbled_values_fail(tmp_path, values, message):
    path = tmp_path / "values.csv"
    path.write_text(values)
    result = draw("frequency", path, "--run", "test", "--output", tmp_path / "f.png")
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "f.png").exists()


def test_missing_values_fail(tmp_path):
    result = draw("frequency", tmp_path / "missing.csv", "--run", "test", "--output", tmp_path / "f.png")
    assert result.returncode != 0 and "missing.csv" in result.stderr
