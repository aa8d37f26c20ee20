from pathlib import Path

import numpy as np
import pytest

from measure.waveform import WaveformError, read, resample

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(in)           v(sg)\n"


def test_reads_transient_as_written_by_ngspice():
    wave = read(CASES / "wrdata_tran.txt", ["v(in)", "v(outp)"], scale="time")
    assert list(wave) == ["time", "v(in)", "v(outp)"]
    assert wave["time"][1] == pytest.approx(1e-9)
    assert wave["v(in)"][1] == pytest.approx(0.900062832)
    assert wave["v(outp)"][4] == pytest.approx(0.450251326)


def test_reads_ac_pairs_as_complex():
    wave = read(CASES / "wrdata_ac.txt", scale="frequency")
    assert list(wave) == ["frequency", "v(mid)", "v(in)"]
    assert wave["v(mid)"][0] == pytest.approx(3.94768591e-05 + 6.28293727e-03j)
    assert wave["v(in)"][2] == 1


def test_relative_to_signoff_dir(tmp_path, monkeypatch):
    (tmp_path / "run.txt").write_text(HEADER + "0 1 2\n1e-9 3 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert list(read("run.txt", ["v(sg)"])["v(sg)"]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 1 2\n1e-9 3 4\n", "no header"),
    (HEADER + "0 1 2\n1e-9 3 4\n2e-9 5\n", "truncated"),
    (HEADER + "0 1 2\n1e-9 3 x4\n", "non-numeric"),
    (HEADER + "0 1 2\n1e-9 nan 4\n", "non-finite"),
    (HEADER + "0 1 2\n2e-9 3 4\n1e-9 3 4\n", "does not increase"),
    (HEADER + "0 1 2\n0 3 4\n", "does not increase"),
    (HEADER + "0 1 2\n", "at least 2"),
    (" time v(in) time v(sg)\n0 1 0 2\n1e-9 3 1e-9 4\n", "wr_singlescale"),
])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read(path, ["v(in)"])


def test_missing_vector_and_wrong_scale_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(HEADER + "0 1 2\n1e-9 3 4\n")
    with pytest.raises(WaveformError, match="no vector v\\(outp\\)"):
        read(path, ["v(in)", "v(outp)"])
    with pytest.raises(WaveformError, match="frequency is expected"):
        read(path, ["v(in)"], scale="frequency")
    assert "v(amp)" not in read(path, ["v(in)"], optional=["v(amp)"])


def test_resample_is_uniform_and_linear():
    t = np.array([0, 3e-9, 20e-9, 21e-9])
    grid, values = resample(t, {"y": 2 * t / 1e-9 + 1})
    assert np.allclose(grid, np.arange(5) * 5e-9, rtol=0, atol=1e-18)
    assert np.allclose(values["y"], [1, 11, 21, 31, 41])
