import numpy as np
import pytest

from measure import trimsteps
from tests.records import garble

SG = 0.9
STEP = 2e-6


def record(path, outp_errors=None, outn_errors=None, reverse_outn=False, codes=16):
    """Both outputs follow the taps exactly, but for the given errors (code: fraction of R)."""
    t = np.arange(0, 2 * codes * STEP, 5e-9)
    index = (t // STEP).astype(int)
    code = index % codes
    vin = np.where(index < codes, 0.1, -0.1)
    columns = {"time": t, "v(in)": SG + vin, "v(sg)": np.full_like(t, SG)}

    def taps(errors, codes_seen):
        values = np.array([trimsteps.tap(k) for k in codes_seen])
        for k, error in (errors or {}).items():
            values = np.where(codes_seen == k, values + error, values)
        return values

    # a string whose tree takes its bits in reverse order
    outn_codes = np.array([int(f"{k:04b}"[::-1], 2) for k in code]) if reverse_outn else code
    columns["v(outp)"] = SG + 0.97 * np.abs(vin) * taps(outp_errors, code)
    columns["v(outn)"] = SG - 0.99 * np.abs(vin) * taps(outn_errors, outn_codes)
    for bit in range(4):
        columns[f"v(trim{bit})"] = 1.8 * ((code >> bit) & 1)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e",
               header=" ".join(columns), comments="")
    return path


def run(capsys, path):
    code = trimsteps.main(["--file", str(path)])
    output = capsys.readouterr()
    return code, dict(line.split(" = ") for line in output.out.splitlines()), output.err


def test_exact_taps(tmp_path, capsys):
    code, values, _ = run(capsys, record(tmp_path / "trimsteps.txt"))
    assert code == 0
    assert float(values["step_error_pct"]) == pytest.approx(0, abs=1e-6)


def test_reversed_bits_on_outn(tmp_path, capsys):
    # normalised at code 8, which reads tap 1: code 3 (tap 12) is worst, 1.04 / 0.93 - 0.95
    code, values, _ = run(capsys, record(tmp_path / "trimsteps.txt", reverse_outn=True))
    assert code == 0
    assert float(values["step_error_pct"]) == pytest.approx((1.04 / 0.93 - 0.95) * 100, abs=0.01)
    assert values["code_worst"] == "3"


@pytest.mark.parametrize("outp, outn, worst", [(0.005, 0.003, 3), (0.003, 0.005, 12)])
def test_worst_in_either_order(tmp_path, capsys, outp, outn, worst):
    path = record(tmp_path / "trimsteps.txt", outp_errors={3: outp}, outn_errors={12: outn})
    code, values, _ = run(capsys, path)
    assert code == 0
    assert float(values["step_error_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert values["code_worst"] == str(worst)


def test_missing_codes_fail(tmp_path, capsys):
    code, values, error = run(capsys, record(tmp_path / "trimsteps.txt", codes=8))
    assert code != 0 and values == {} and "no settled step" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = garble(record(tmp_path / "trimsteps.txt"), 500)
    code, values, error = run(capsys, path)
    assert code != 0 and values == {} and "non-numeric" in error


def test_missing_file_fails(tmp_path, capsys):
    code, values, error = run(capsys, tmp_path / "none.txt")
    assert code != 0 and values == {} and "no such file" in error
