import math

import pytest

from measure import demo
from tests.test_measure_gain import record


def test_transfer_of_known_gains(tmp_path):
    path = record(tmp_path / "demo.txt", gain_p=1.02, gain_n=0.97)
    _, rows = demo.transfer(path)
    assert [round(row[0], 4) for row in rows] == [0.05, 0.075, 0.1]
    for amplitude, positive, negative in rows:
        assert positive == pytest.approx(1.02 * 2 / math.pi * amplitude, rel=2e-3)
        assert negative == pytest.approx(0.97 * 2 / math.pi * amplitude, rel=2e-3)


def test_missing_record_fails(tmp_path, capsys):
    assert demo.main(["--file", str(tmp_path / "none.txt"), "--png", str(tmp_path / "x.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()
