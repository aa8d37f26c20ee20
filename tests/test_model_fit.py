import math

import numpy as np
import pytest

from measure import model as bench
from model import fit
from tests.records import garble

SG = 0.9
STEP = 5e-9
CURRENTS = ("i(v.xdut.vx3)", "i(v.xdut.vx4)")


def write(path, columns):
    header = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12e", header=header, comments="")
    return path


def programmed(t, plateaus, edge=10e-9):
    times, values = [], []
    for start, value in plateaus:
        if values:
            times.append(start)
            values.append(values[-1])
            start += edge
        times.append(start)
        values.append(value)
    return np.interp(t, times, values)


def lag(t, x, tau):
    if tau == 0:
        return x.copy()
    y = np.zeros_like(x)
    decay = math.exp(-STEP / tau)
    for k in range(1, len(x)):
        y[k] = x[k] + (y[k - 1] - x[k]) * decay
    return y


def front_record(path, frequency, blocks):
    """The macro's carrier run, its currents from half-wave blocks of known gain, dead zone,
    idle current and pole, and its outputs through the output pair's transresistances."""
    stop = bench.STOP[frequency]
    t = np.arange(0, stop + STEP / 2, STEP)
    amp = programmed(t, bench.PLATEAUS[frequency])
    vin = amp * np.sin(2 * math.pi * frequency * t)
    filtered = lag(t, vin, blocks["tau"])
    into3 = blocks["k3"] * np.maximum(filtered - blocks["dead"], 0) + blocks["idle3"]
    out4 = blocks["k4"] * np.maximum(-filtered - blocks["dead"], 0) + blocks["idle4"]
    positive = blocks["zero_p"] + blocks["r3_p"] * into3 + blocks["r4_p"] * out4
    negative = blocks["zero_n"] + blocks["r3_n"] * into3 + blocks["r4_n"] * out4
    return write(path, {
        "time": t, "v(in)": SG + vin, "v(sg)": np.full_like(t, SG), "v(outp)": SG + positive,
        "v(outn)": SG - negative, "v(amp)": amp, "i(v.xdut.vx3)": into3, "i(v.xdut.vx4)": -out4,
    })


def static_record(path, blocks):
    stop = len(bench.STEPS) * bench.STEP
    t = np.arange(0, stop + STEP / 2, STEP)
    into3 = np.zeros_like(t)
    out4 = np.zeros_like(t)
    for k, (current3, current4) in enumerate(bench.STEPS):
        inside = t >= k * bench.STEP + 0.1e-6
        into3[inside] = current3
        out4[inside] = current4
    positive = blocks["zero_p"] + blocks["r3_p"] * into3 + blocks["r4_p"] * out4
    negative = blocks["zero_n"] + blocks["r3_n"] * into3 + blocks["r4_n"] * out4
    return write(path, {"time": t, "v(sg)": np.full_like(t, SG), "v(outp)": SG + positive,
                        "v(outn)": SG - negative})


BLOCKS = {
    "k3": 0.99e-4, "k4": 1.01e-4, "dead": 0.3e-3, "idle3": 2e-9, "idle4": -1e-9, "tau": 80e-9,
    "zero_p": 0.5e-3, "zero_n": -0.2e-3,
    "r3_p": 1.02e4, "r4_p": 1.00e4, "r3_n": 0.98e4, "r4_n": 0.97e4,
}


def fitted(folder, blocks, code=8):
    low = front_record(folder / "low.txt", bench.LOW, blocks)
    high = front_record(folder / "high.txt", bench.HIGH, blocks)
    static = static_record(folder / "static.txt", blocks)
    front = bench.front_figures(bench.carrier_levels(low, bench.LOW, CURRENTS),
                                bench.carrier_levels(high, bench.HIGH, CURRENTS))
    output = bench.output_figures(static)
    wake = (1.0e-6, 0.7e-6, 0.1, 100e3)
    return fit.fit(front, output, code, wake, (170e-6, 40e-9, 2e-4))


def expected_gain(blocks, side, code=8):
    return (blocks[f"r3_{side}"] * blocks["k3"] + blocks[f"r4_{side}"] * blocks["k4"]) / 2 / fit.trim_scale(code)


def test_known_blocks_recovered(tmp_path):
    parameters = fitted(tmp_path, BLOCKS)
    for side in "pn":
        assert parameters[f"gain_{side}"] == pytest.approx(expected_gain(BLOCKS, side), rel=2e-4)
        assert parameters[f"dead_{side}"] == pytest.approx(BLOCKS["dead"], rel=0.03)
    assert parameters["offset_p"] == pytest.approx(
        BLOCKS["zero_p"] + BLOCKS["r3_p"] * BLOCKS["idle3"] + BLOCKS["r4_p"] * BLOCKS["idle4"], abs=2e-6)
    assert parameters["offset_n"] == pytest.approx(
        BLOCKS["zero_n"] + BLOCKS["r3_n"] * BLOCKS["idle3"] + BLOCKS["r4_n"] * BLOCKS["idle4"], abs=2e-6)
    assert parameters["tau_pole"] == pytest.approx(BLOCKS["tau"], rel=0.02)
    assert parameters["idd_on"] == 170e-6 and parameters["idd_off"] == 40e-9
    magnitude = fit.lag_magnitude(100e3, parameters["tau_pole"])
    assert parameters["idd_signal"] == pytest.approx(2e-4 / (fit.IDEAL * magnitude))
    resistances = [BLOCKS[name] for name in ("r3_p", "r4_p", "r3_n", "r4_n")]
    assert parameters["r_string"] == pytest.approx(np.mean(resistances) / fit.trim_scale(8), rel=1e-6)


def test_outputs_and_halves_not_swapped(tmp_path):
    swapped = dict(BLOCKS, k3=BLOCKS["k4"], k4=BLOCKS["k3"], r3_p=BLOCKS["r3_n"], r4_p=BLOCKS["r4_n"],
                   r3_n=BLOCKS["r3_p"], r4_n=BLOCKS["r4_p"], zero_p=BLOCKS["zero_n"], zero_n=BLOCKS["zero_p"])
    for blocks, folder in ((BLOCKS, tmp_path / "a"), (swapped, tmp_path / "b")):
        folder.mkdir()
        parameters = fitted(folder, blocks)
        for side in "pn":
            assert parameters[f"gain_{side}"] == pytest.approx(expected_gain(blocks, side), rel=2e-4)
        assert parameters["offset_p"] == pytest.approx(blocks["zero_p"], abs=5e-5)
        assert parameters["offset_n"] == pytest.approx(blocks["zero_n"], abs=5e-5)


def test_trim_code_divides_the_gain(tmp_path):
    at_eight = fitted(tmp_path, BLOCKS, code=8)["gain_p"]
    at_zero = fitted(tmp_path, BLOCKS, code=0)["gain_p"]
    assert at_zero / at_eight == pytest.approx(1.0 / 0.92, rel=1e-9)


def test_no_pole_and_no_dead_zone(tmp_path):
    parameters = fitted(tmp_path, dict(BLOCKS, tau=0.0, dead=0.0, idle3=0.0, idle4=0.0))
    assert parameters["tau_pole"] < 5e-9
    assert parameters["dead_p"] < 5e-6


def test_gain_rising_with_frequency_fits_no_pole(tmp_path):
    low = front_record(tmp_path / "low.txt", bench.LOW, BLOCKS)
    high = front_record(tmp_path / "high.txt", bench.HIGH, dict(BLOCKS, k3=1.05e-4, k4=1.07e-4))
    front = bench.front_figures(bench.carrier_levels(low, bench.LOW, CURRENTS),
                                bench.carrier_levels(high, bench.HIGH, CURRENTS))
    output = bench.output_figures(static_record(tmp_path / "static.txt", BLOCKS))
    with pytest.raises(fit.FitError, match="fits no single pole"):
        fit.fit(front, output, 8, (1e-6, 0.7e-6, 0.1, 100e3), (170e-6, 40e-9, 2e-4))


def test_gain_out_of_range_is_an_error(tmp_path):
    with pytest.raises(fit.FitError, match="gain_p"):
        fitted(tmp_path, dict(BLOCKS, k3=3e-4, k4=3e-4))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        bench.carrier_levels(tmp_path / "absent.txt", bench.LOW, CURRENTS)
    path = front_record(tmp_path / "low.txt", bench.LOW, BLOCKS)
    garble(path, 500)
    with pytest.raises(ValueError, match="non-numeric"):
        bench.carrier_levels(path, bench.LOW, CURRENTS)
    short = write(tmp_path / "short.txt", {"time": np.arange(3.0), "v(in)": np.zeros(3)})
    with pytest.raises(ValueError, match="v\\(sg\\)"):
        bench.carrier_levels(short, bench.LOW, CURRENTS)
    with pytest.raises(ValueError, match="no such file"):
        bench.output_figures(tmp_path / "absent.txt")


def test_gain_error_of_known_slope(tmp_path):
    blocks = dict(BLOCKS, tau=0.0, dead=0.0, idle3=0.0, idle4=0.0, zero_p=0.0, zero_n=0.0,
                  k3=1e-4, k4=1e-4, r3_p=1.02e4, r4_p=1.02e4, r3_n=0.97e4, r4_n=0.97e4)
    levels = bench.carrier_levels(front_record(tmp_path / "low.txt", bench.LOW, blocks), bench.LOW)
    errors = bench.gain_error(levels, 0.05, 0.1)
    assert errors["p"] == pytest.approx(2.0, abs=0.02)
    assert errors["n"] == pytest.approx(-3.0, abs=0.02)


def test_dead_zone_inverts_the_rectified_mean():
    for dead in (0.0, 1e-4, 1e-3, 5e-3):
        assert fit.dead_zone(0.01, fit.rectified_mean(0.01, dead)) == pytest.approx(dead, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.dead_zone(0.01, 1.01 * fit.IDEAL * 0.01)
    with pytest.raises(fit.FitError):
        fit.dead_zone(0.01, -1e-6)


def test_pole_of_known_ratio():
    tau = 80e-9
    ratio = fit.lag_magnitude(500e3, tau) / fit.lag_magnitude(100e3, tau)
    assert fit.pole(ratio, 100e3, 500e3) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.pole(1.001, 100e3, 500e3)
    with pytest.raises(fit.FitError):
        fit.pole(ratio, 500e3, 100e3)


def test_wake_lag_round_trip_and_order():
    short, long = fit.settle_tau(0.6e-6, 0.1, 100e3), fit.settle_tau(1.2e-6, 0.1, 100e3)
    assert short < long
    for tau in (short, long):
        assert fit.settle_tau(fit.lag_settle(tau, 0.1, 100e3), 0.1, 100e3) == pytest.approx(tau, rel=0.01)
    # 1 % of a 100 mV peak: about ln 100 time constants, less the sine's dip
    assert 3.5 < 1.2e-6 / long < 4.7
    with pytest.raises(fit.FitError):
        fit.settle_tau(0.0, 0.1, 100e3)


def test_wake_lags_of_blocks_in_either_order():
    for settles in ([1.0e-6, 0.6e-6], [0.6e-6, 1.0e-6]):
        lags = fit.wake_lags(settles, 0.1, 100e3)
        for lag, settle in zip(lags, settles):
            assert fit.lag_settle(lag, 0.1, 100e3) == pytest.approx(settle, abs=0.01e-6)
        together = fit.lags_settle(lags, 0.1, 100e3)
        assert max(settles) < together < sum(settles)


def test_front_settle_of_known_lag(tmp_path):
    t = np.arange(0, 50e-6, STEP)
    wave = np.maximum(0.1 * np.sin(2 * math.pi * 100e3 * t), 0) / 1e4
    tau = 0.2e-6
    woken = wave * np.where(t >= bench.EDGE, 1 - np.exp(-np.clip(t - bench.EDGE, 0, None) / tau), 0)
    path = write(tmp_path / "wake.txt", {
        "time": t, "v(en_1)": np.where(t >= bench.EDGE, 1.8, 0.0),
        "i(v.xref.vx3)": wave, "i(v.xref.vx4)": np.zeros_like(t),
        "i(v.xdut.vx3)": woken, "i(v.xdut.vx4)": np.zeros_like(t)})
    settle = bench.front_settle(path, 1e4)
    assert settle == pytest.approx(fit.lag_settle(tau, 0.1, 100e3), abs=0.06e-6)


def test_out_of_range_parameter_is_an_error():
    parameters = {name: (low + high) / 2 for name, (low, high) in fit.RANGES.items()}
    assert fit.check_ranges(dict(parameters)) == parameters
    with pytest.raises(fit.FitError, match="dead_n"):
        fit.check_ranges(dict(parameters, dead_n=-1e-4))
    with pytest.raises(fit.FitError):
        fit.trim_scale(16)


def test_difference_is_a_magnitude_of_the_worse_output():
    transistors = {"p": -0.2, "n": 0.1}
    assert bench.difference({"p": 0.6, "n": 0.1}, transistors) == pytest.approx(0.8)
    assert bench.difference({"p": -1.0, "n": 0.1}, transistors) == pytest.approx(0.8)
    assert bench.difference({"p": -0.2, "n": -0.5}, transistors) == pytest.approx(0.6)
    assert bench.difference({"p": -0.2, "n": 0.7}, transistors) == pytest.approx(0.6)
