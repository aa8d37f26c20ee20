import numpy as np
import pytest

from measure import headroom
from tests.records import garble

VDD = 1.8
END = 35e-6
CYCLE = 2 * np.pi * 100e3

# replica knees: a copy carries I (1 + 0.1 vds) tanh(vds / s), which falls 1 % under its
# saturation line at vds = s atanh(0.99)
SCALES = {"i1": 0.05, "i2": 0.08, "o1": 0.06, "o2": 0.07}
KNEES = {name: scale * np.arctanh(0.99) for name, scale in SCALES.items()}
GATES = {"i1": 0.6, "i2": 0.7, "o1": 0.65, "o2": 0.75}


def record(path, z_lows=(0.30, 0.40), p_tail=1.5, vst_error=0.010, vstp_error=0.004,
           shunts=((100e-9, 93e-9), (50e-9, 54e-9)), stack_drains=(0.25, 0.30), junction=-4e-9, drop=None):
    t = np.arange(0, END + 1e-12, 5e-9)
    flat = np.ones_like(t)
    swing = np.sin(CYCLE * t)
    cols = {"time": t, "v(in)": 0.9 + 0.15 * swing, "v(sg)": 0.9 * flat, "v(vdd)": VDD * flat}
    # z drains: each dips to its low over the cycle and lower still at idle, which must not count
    idle = t < 5.2e-6
    for k, (node, low) in enumerate(zip(["v(xdut.xinput.xccii1.nz)", "v(xdut.xinput.xccii2.nz)"],
                                        z_lows)):
        cols[node] = np.where(idle, 0.05, low + 0.2 * (1 + np.sin(CYCLE * t + k)))
    for node in ["v(xdut.z1)", "v(xdut.z2)"]:
        cols[node] = 0.9 * flat
    for node in headroom.Z_DEVICES["z_out_n_mv"][2]:
        cols[node] = 0.6 * flat
    for node in headroom.Z_DEVICES["z_out_p_mv"][2]:
        cols[node] = (VDD - 0.5) * flat
    for node in headroom.N_TAILS:
        cols[node] = 0.40 * flat
    for node in headroom.P_TAILS:
        cols[node] = 1.45 * flat
    cols[headroom.P_TAILS[1]] = p_tail * flat
    cols[headroom.N_TAILS[3]] = 0.25 * flat
    for drain, tail, vdsat in headroom.PAIRS:
        cols[drain] = 1.0 * flat
        cols[vdsat] = 0.1 * flat
    cols[headroom.PAIRS[2][0]] = 0.62 * flat   # xccii2.d1: 0.62 - 0.40 - 0.1 = 120 mV
    cols["v(xdut.vref)"] = 0.8 * flat
    cols["v(xdut.xsteer.vst)"] = 0.8 + vst_error * np.where(t > 20e-6, 1.0, 0.2) * flat
    cols["v(xdut.vrefp)"] = 0.65 * flat
    cols["v(xdut.xsteer.vstp)"] = 0.65 + vstp_error * np.where(t > 25e-6, 1.0, 0.2) * flat
    # stacks: vcp of each conveyor 0.25 v and 0.30 v over vss at its lowest, vcn 0.4 v under vdd
    for k, (drain, pfet, vdsat) in enumerate(headroom.STACKS):
        low = VDD - 0.4 if pfet else stack_drains[k // 2]
        cols[drain] = np.where(idle, 0.01, low - 0.05 * swing if not pfet else low + 0.05 * swing)
        cols[vdsat] = 0.12 * flat
    # the junction current peaks at the positive peak only, with the sign that ngspice gives
    cols[headroom.JUNCTION] = junction * np.maximum(swing, 0) ** 4
    for (p, n), (ip, i_n) in zip(headroom.SHUNTS, shunts):
        cols[p] = np.where(idle, ip, 5e-6 * (1 + swing))
        cols[n] = np.where(idle, i_n, 5e-6 * (1 - swing))
    sweep = t / END
    for name in SCALES:
        pfet = name.endswith("2")
        current = 15e-6 * (1 + 0.1 * sweep) * np.tanh(np.maximum(sweep, 1e-9) / SCALES[name])
        cols[f"v(r{name})"] = (VDD - GATES[name] if pfet else GATES[name]) * flat
        cols[f"v(z{name})"] = VDD - sweep if pfet else sweep
        cols[f"i(vz{name})"] = current if pfet else -current
    tap = 0.73 + 0.34 * sweep
    cols["v(tap)"] = tap
    cols["v(ytap)"] = tap - 1e-6 * (5e3 + 3e3 * sweep)
    if drop:
        del cols[drop]
    np.savetxt(path, np.column_stack(list(cols.values())), fmt="%.12e",
               header=" ".join(cols), comments="")
    return path


def run(capsys, path):
    code = headroom.main(["--file", str(path)])
    output = capsys.readouterr()
    return code, {k: float(v) for k, v in (line.split(" = ") for line in output.out.splitlines())}, \
        output.err


def test_known_margins(tmp_path, capsys):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt"))
    assert code == 0
    assert values["z_in_n_mv"] == pytest.approx((0.30 - KNEES["i1"]) * 1e3, abs=1.0)
    assert values["z_in_p_mv"] == pytest.approx((VDD - 0.9 - KNEES["i2"]) * 1e3, abs=1.0)
    assert values["z_out_n_mv"] == pytest.approx((0.6 - KNEES["o1"]) * 1e3, abs=1.0)
    assert values["z_out_p_mv"] == pytest.approx((0.5 - KNEES["o2"]) * 1e3, abs=1.0)
    assert values["tail_mv"] == pytest.approx(100.0, abs=0.01)
    assert values["drain_mv"] == pytest.approx(120.0, abs=0.01)
    assert values["vst_mv"] == pytest.approx(20.0, abs=0.01)
    assert values["stack_mv"] == pytest.approx((0.25 - 0.05 - 0.12) * 1e3, abs=0.1)
    assert values["junction_na"] == pytest.approx(4.0, abs=0.01)
    assert values["shunt_na"] == pytest.approx(7.0, abs=0.01)
    assert values["trim_kohm"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("lows, least", [((0.30, 0.45), 0.30), ((0.45, 0.32), 0.32)])
def test_worst_z_drain_in_either_order(tmp_path, capsys, lows, least):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", z_lows=lows))
    assert code == 0
    assert values["z_in_n_mv"] == pytest.approx((least - KNEES["i1"]) * 1e3, abs=1.0)


def test_pfet_tail_worse_than_nfet(tmp_path, capsys):
    # the pfet tail lies 0.2 v under vdd, 50 mv above its need, under the nfet tail's 100 mv
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", p_tail=VDD - 0.2))
    assert code == 0
    assert values["tail_mv"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("error", [0.012, -0.012])
def test_vst_either_side_of_vref(tmp_path, capsys, error):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", vst_error=error))
    assert code == 0
    assert values["vst_mv"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("vst_error, vstp_error, margin", [(0.004, 0.014, 16.0), (0.014, -0.004, 16.0),
                                                         (0.004, -0.013, 17.0)])
def test_worst_diode_level_either_way(tmp_path, capsys, vst_error, vstp_error, margin):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", vst_error=vst_error,
                                         vstp_error=vstp_error))
    assert code == 0
    assert values["vst_mv"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("drains, least", [((0.25, 0.30), 0.25), ((0.30, 0.22), 0.22)])
def test_worst_stack_in_either_order(tmp_path, capsys, drains, least):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", stack_drains=drains))
    assert code == 0
    assert values["stack_mv"] == pytest.approx((least - 0.05 - 0.12) * 1e3, abs=0.1)


@pytest.mark.parametrize("junction", [-9e-9, 9e-9])
def test_junction_current_either_sign(tmp_path, capsys, junction):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", junction=junction))
    assert code == 0
    assert values["junction_na"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("shunts", [((100e-9, 93e-9), (50e-9, 54e-9)), ((50e-9, 54e-9), (93e-9, 100e-9))])
def test_shunt_in_either_order_and_sign(tmp_path, capsys, shunts):
    code, values, _ = run(capsys, record(tmp_path / "headroom.txt", shunts=shunts))
    assert code == 0
    assert values["shunt_na"] == pytest.approx(7.0, abs=0.01)


def test_missing_column_fails(tmp_path, capsys):
    code, values, error = run(capsys, record(tmp_path / "headroom.txt", drop="v(xdut.xinput.xccii2.nz)"))
    assert code != 0 and values == {} and "v(xdut.xinput.xccii2.nz)" in error


def test_short_record_fails(tmp_path, capsys):
    path = record(tmp_path / "headroom.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]))
    code, values, error = run(capsys, path)
    assert code != 0 and values == {}


def test_garbled_file_fails(tmp_path, capsys):
    path = garble(record(tmp_path / "headroom.txt"), 300)
    code, values, error = run(capsys, path)
    assert code != 0 and values == {} and "non-numeric" in error


def test_missing_file_fails(tmp_path, capsys):
    code, values, error = run(capsys, tmp_path / "none.txt")
    assert code != 0 and values == {} and "no such file" in error
