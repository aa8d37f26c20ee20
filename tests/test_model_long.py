import math

import numpy as np
import pytest

from model import long
from tests.records import garble

SG = 0.9
STEP = 10e-9


def record(path, windows, gain=1.0, offset=0.0):
    """A long record of an ideal rectifier of this gain and output offset, on while en is."""
    stop = windows[-1][0] + long.ON + long.OFF / 2
    t = np.arange(0, stop, STEP)
    amplitude = np.zeros_like(t)
    for start, level in windows:
        amplitude[(t >= start) & (t < start + long.ON)] = level
    on = amplitude > 0
    carrier = amplitude * np.sin(2 * math.pi * long.FREQUENCY * t)
    rectified = np.where(on, offset + gain * np.abs(carrier), 0.0)
    columns = {"time": t, "v(in)": SG + carrier, "v(sg)": np.full_like(t, SG),
               "v(outp)": SG + rectified, "v(outn)": SG - rectified,
               "v(en)": np.where(on, 1.8, 0.0), "v(amp)": amplitude}
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e",
               header=" ".join(columns), comments="")
    return path


def test_schedule_cycles_levels_on_zero_crossings():
    windows = long.schedule([0.01, 0.05], 5)
    assert [level for _, level in windows] == [0.01, 0.05, 0.01, 0.05, 0.01]
    period = 1 / long.FREQUENCY
    for start, _ in windows:
        assert (start / period) == pytest.approx(round(start / period), abs=1e-9)


def test_window_means_of_known_gain(tmp_path):
    windows = long.schedule(long.SHORT_AMPLITUDES, 8)
    means = long.window_means(record(tmp_path / "long.txt", windows, gain=1.02), windows)
    for (amplitude, positive, negative), (_, level) in zip(means, windows):
        assert amplitude == pytest.approx(level, rel=1e-3)
        assert positive == pytest.approx(1.02 * long.IDEAL * level, rel=2e-3)
        assert negative == pytest.approx(positive, rel=1e-9)
    figures = dict(long.figures(means))
    assert figures["long_gain_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["long_mean_10mv_mv"] == pytest.approx(1.02 * 20 / math.pi, rel=3e-3)


def test_offset_cancels_in_gain_but_not_in_small_mean(tmp_path):
    windows = long.schedule(long.SHORT_AMPLITUDES, 4)
    means = long.window_means(record(tmp_path / "long.txt", windows, offset=0.4e-3), windows)
    figures = dict(long.figures(means))
    assert figures["long_gain_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["long_mean_10mv_mv"] == pytest.approx(20 / math.pi + 0.4, abs=0.02)


def test_worst_output_in_both_orders():
    ideal = long.IDEAL
    good = [(0.05, ideal * 0.05, ideal * 0.05), (0.1, ideal * 0.1, ideal * 0.1)]
    low_p = [(a, p * 0.97 if a > 0.06 else p, n) for a, p, n in good]
    low_n = [(a, p, n * 1.01 if a > 0.06 else n) for a, p, n in good]
    assert long.worst(long.gain_errors(low_p)) == pytest.approx(-6.0, abs=1e-6)
    assert long.worst(long.gain_errors(low_n)) == pytest.approx(2.0, abs=1e-6)
    assert long.worst([1.0, -3.0, 2.0]) == -3.0
    assert long.worst([-1.0, 3.0, -2.0]) == 3.0


def test_small_windows_worst_either_side():
    ideal = long.SMALL_IDEAL
    above = [(0.01, ideal + 0.3e-3, ideal - 0.1e-3), (0.1, 0.0, 0.0)]
    below = [(0.01, ideal + 0.1e-3, ideal - 0.3e-3), (0.1, 0.0, 0.0)]
    assert long.figures(above + [(0.05, 0.0, 0.0)])[1][1] == pytest.approx(ideal * 1e3 + 0.3)
    assert long.figures(below + [(0.05, 0.0, 0.0)])[1][1] == pytest.approx(ideal * 1e3 - 0.3)


def test_record_without_its_windows_fails(tmp_path):
    windows = long.schedule(long.SHORT_AMPLITUDES, 4)
    path = record(tmp_path / "long.txt", windows)
    with pytest.raises(ValueError, match="window at"):
        long.window_means(path, windows + [(windows[-1][0] + 10 * long.ON, 0.1)])
    with pytest.raises(ValueError, match="no such file"):
        long.window_means(tmp_path / "absent.txt", windows)
    garble(path, 40)
    with pytest.raises(ValueError, match="non-numeric"):
        long.window_means(path, windows)


def test_no_pairs_or_no_small_window_fails():
    with pytest.raises(ValueError, match="no two windows"):
        long.gain_errors([(0.01, 0.0, 0.0), (0.1, 0.06, 0.06)])
    with pytest.raises(ValueError, match="no window at 10"):
        long.small_means([(0.05, 0.0, 0.0)])


def test_results_file_names_commit_and_model(tmp_path):
    path = tmp_path / "long.csv"
    long.write_results(path, [("tt", [(0.01, 0.0062, 0.0063)])], "abc1234")
    text = path.read_text()
    assert "commit abc1234" in text and "made by the model" in text
    assert text.splitlines()[-1] == "tt,1,10.0000,6.2000,6.3000,6.3662"


def test_trim_code_line(tmp_path):
    path = tmp_path / "trim_code.spice"
    path.write_text("* written by make trim\n.param trim_code = 9\n")
    assert long.trim_code(path) == 9
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        long.trim_code(path)


def test_corners_of_a_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\nparams = {vsg = 0.9}\n'
                    '[[corner]]\nname = "ss_cold"\nvdd = 1.62\nparams = {vsg = 0.9}\n')
    assert long.corners(path) == {"tt": (1.8, 0.9), "ss_cold": (1.62, 0.9)}
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(ValueError, match="no corners"):
        long.corners(path)
    with pytest.raises(ValueError, match="no corners"):
        long.corners(tmp_path / "absent.toml")


def test_card_parameters_and_table(tmp_path):
    values = {name: 0.5 for name, *_ in long.PARAMETERS}
    card = tmp_path / "fitted.spice"
    card.write_text("* fitted\n.model fitted rectifier "
                    + " ".join(f"{name}={value}" for name, value in dict(values, dead_p=2e-4).items()) + "\n")
    assert long.card_parameters(card)["dead_p"] == 2e-4
    table = tmp_path / "fit.rst"
    printed = [("long_gain_pct_tt", 0.25), ("long_mean_10mv_mv_tt", 6.1)]
    long.write_table(table, {"tt": card}, printed, "abc1234")
    text = table.read_text()
    assert "commit abc1234" in text
    line = next(line for line in text.splitlines() if line.startswith("dead_p "))
    assert line.split()[-1] == "0.2"
    card.write_text(".model fitted rectifier gain_p=1.0\n")
    with pytest.raises(ValueError, match="no gain_n"):
        long.card_parameters(card)
    card.write_text(".model fitted rectifier gain_p=x\n")
    with pytest.raises(ValueError, match="not name=number"):
        long.card_parameters(card)
