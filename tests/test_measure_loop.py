import math

import numpy as np
import pytest

from measure import loop

DC_GAIN = 1000.0
P1 = 2 * math.pi * 1e3


def write(path, frequency, ratio, name="t"):
    rows = np.column_stack((frequency, ratio.real, ratio.imag))
    np.savetxt(path, rows, fmt="%.10e", header=f"frequency {name} {name}", comments="")
    return path


def second_order(path, p2, gain=DC_GAIN, stop=1e9):
    frequency = np.logspace(1, math.log10(stop), int(50 * (math.log10(stop) - 1)) + 1)
    s = 2j * math.pi * frequency
    return write(path, frequency, gain / ((1 + s / P1) * (1 + s / p2)))


def analytic_margin(p2):
    # |T| = 1 solves a quadratic in w^2
    b = 1 / P1**2 + 1 / p2**2
    c = 1 - DC_GAIN**2
    a = 1 / (P1**2 * p2**2)
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(w / P1) + math.atan(w / p2))


def run(capsys, *argv):
    code = loop.main(list(argv))
    output = capsys.readouterr()
    return code, dict(line.split(" = ") for line in output.out.splitlines()), output.err


def test_second_order_margin(tmp_path):
    p2 = 2 * math.pi * 1e6
    expected = analytic_margin(p2)
    assert 40 < expected < 60
    assert loop.phase_margin(second_order(tmp_path / "loop.txt", p2)) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_group_takes_the_worst_file(tmp_path, capsys, order):
    names = {}
    for scale in order:
        names[scale] = second_order(tmp_path / f"loop{scale}.txt", 2 * math.pi * 1e6 * scale)
    files = ",".join(str(names[scale]) for scale in order)
    single = str(names[3])
    code, values, _ = run(capsys, "--group", f"pm_input_deg={files}", "--group", f"pm_output_deg={single}")
    assert code == 0
    assert float(values["pm_input_deg"]) == pytest.approx(analytic_margin(2 * math.pi * 1e6), abs=0.1)
    assert float(values["pm_output_deg"]) == pytest.approx(analytic_margin(2 * math.pi * 3e6), abs=0.1)
    assert list(values) == ["pm_input_deg", "pm_output_deg"]


@pytest.mark.parametrize("options, message", [
    ({"gain": 0.5}, "no gain"),
    ({"stop": 1e5}, "no crossover"),
    ({"gain": -DC_GAIN}, "near 0 is expected"),
])
def test_loop_without_a_crossover_fails(tmp_path, capsys, options, message):
    good = second_order(tmp_path / "good.txt", 2 * math.pi * 1e6)
    bad = second_order(tmp_path / "bad.txt", 2 * math.pi * 1e6, **options)
    code, values, error = run(capsys, "--group", f"pm_input_deg={good},{bad}")
    assert code != 0 and values == {}
    assert message in error


def port(path, p2, resistance=1003.14, inductance=100e-6):
    # an input whose admittance times the source impedance is the second-order return ratio
    frequency = np.logspace(1, 9, 401)
    s = 2j * math.pi * frequency
    ratio = DC_GAIN / ((1 + s / P1) * (1 + s / p2))
    return write(path, frequency, (resistance + s * inductance) / ratio, name="z_port")


def test_port_margin(tmp_path, capsys):
    p2 = 2 * math.pi * 1e6
    path = port(tmp_path / "port.txt", p2)
    code, values, _ = run(capsys, "--port", f"m={path}", "--coil", "1003.14", "100e-6")
    assert code == 0
    assert float(values["m"]) == pytest.approx(analytic_margin(p2), abs=0.5)


def test_port_takes_the_worst_file_in_either_order(tmp_path, capsys):
    good = port(tmp_path / "good.txt", 2 * math.pi * 3e6)
    bad = port(tmp_path / "bad.txt", 2 * math.pi * 0.3e6)
    expected = analytic_margin(2 * math.pi * 0.3e6)
    for files in (f"{good},{bad}", f"{bad},{good}"):
        code, values, _ = run(capsys, "--port", f"m={files}", "--coil", "1003.14", "100e-6")
        assert code == 0 and float(values["m"]) == pytest.approx(expected, abs=0.5)


def test_port_without_crossing_fails(tmp_path, capsys):
    frequency = np.logspace(1, 9, 401)
    path = write(tmp_path / "port.txt", frequency, 1e12 + 0j * frequency, name="z_port")
    code, values, error = run(capsys, "--port", f"m={path}", "--coil", "1003.14", "100e-6")
    assert code != 0 and values == {} and "never crosses" in error


def test_port_needs_the_coil(tmp_path, capsys):
    path = port(tmp_path / "port.txt", 2 * math.pi * 1e6)
    code, values, error = run(capsys, "--port", f"m={path}")
    assert code != 0 and values == {} and "--coil" in error
