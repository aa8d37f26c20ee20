import pytest

from measure import trim100
from measure.cycles import MeasurementError


@pytest.mark.parametrize("error_pct, code", [
    (0.0, 8),      # 1 / 1.00 = 0.92 + 0.08
    (-2.0, 10),    # 1 / 0.98 = 1.0204, tap 10
    (2.0, 6),      # 1 / 1.02 = 0.9804, tap 6: the sign matters
    (-1.0, 9),
    (1.0, 7),
    (-10.0, 15),   # beyond the string: held at the last tap
    (10.0, 0),     # and at the first
])
def test_choose_code(error_pct, code):
    assert trim100.choose_code(error_pct) == code


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -100.0])
def test_choose_code_refuses_no_gain(bad):
    with pytest.raises(MeasurementError):
        trim100.choose_code(bad)


def test_write_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_pct = -0.1742\nerror_n_pct = 0.7350\ncode = 10\nuntrimmed_pct = -2.1337\n")
    out = tmp_path / "trim_code.spice"
    assert trim100.write_code(log, out) == [("code", 10)]
    text = out.read_text()
    assert text.startswith("* written by make trim")
    assert text.splitlines()[-1] == ".param trim_code = 10"


@pytest.mark.parametrize("content", [
    None,                         # missing
    "",                           # empty
    "error_pct = -0.17\n",        # truncated before the code
    "code = ten\n",               # garbled
    "code = 16\n",                # no such tap
    "code = 3\ncode = 4\n",       # two runs in one log
])
def test_write_code_refuses_bad_log(tmp_path, content):
    log = tmp_path / "command.log"
    if content is not None:
        log.write_text(content)
    out = tmp_path / "trim_code.spice"
    with pytest.raises(MeasurementError):
        trim100.write_code(log, out)
    assert not out.exists()


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim100.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
