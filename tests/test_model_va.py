import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CARD = {
    "gain_p": 1.1, "gain_n": 0.9, "dead_p": 1e-3, "dead_n": 2e-3, "offset_p": 1e-3,
    "offset_n": -0.5e-3, "tau_pole": 10e-9, "tau_front": 100e-9, "tau_output": 50e-9,
    "idd_on": 1e-4, "idd_off": 1e-7, "idd_signal": 1e-3, "r_string": 1e4,
}

# three instances on one sg at trim code 3: +50 mV, -50 mV, and +50 mV into 100 kohm loads.
# the second supply is off, so its instance shows the off state
DECK = """model at known inputs
.model fitted rectifier {card}
vdd vdd 0 1.8
vddoff vddoff 0 1.8
vsg sg 0 0.9
vpos pos sg 0.05
vneg neg sg -0.05
ven en 0 pwl(0 0 2u 0 2.001u 1.8)
voff enoff 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 1.8
vt0 trim0 0 1.8
nplus vdd 0 sg pos en trim3 trim2 trim1 trim0 outp1 outn1 fitted
nminus vdd 0 sg neg en trim3 trim2 trim1 trim0 outp2 outn2 fitted
nload vdd 0 sg pos en trim3 trim2 trim1 trim0 outp3 outn3 fitted
rloadp outp3 sg 100k
rloadn outn3 sg 100k
ndark vddoff 0 sg pos enoff trim3 trim2 trim1 trim0 outp4 outn4 fitted
.control
pre_osdi {osdi}
tran 10n 10u
let up1 = v(outp1) - v(sg)
let un1 = v(sg) - v(outn1)
let up2 = v(outp2) - v(sg)
let up3 = v(outp3) - v(sg)
let up4 = v(outp4) - v(sg)
let supply = -i(vdd)
let dark = -i(vddoff)
meas tran up1_end find up1 at=9.9u
meas tran un1_end find un1 at=9.9u
meas tran up2_end find up2 at=9.9u
meas tran up3_end find up3 at=9.9u
meas tran up4_end find up4 at=9.9u
meas tran up1_early find up1 at=2.1u
meas tran supply_end find supply at=9.9u
meas tran dark_end find dark at=9.9u
.endc
.end
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "rectifier.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "rectifier.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    card = " ".join(f"{name}={value}" for name, value in CARD.items())
    (folder / "deck.sp").write_text(DECK.format(card=card, osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def settled(gain, dead, offset, scale=0.95, vin=0.05):
    return offset + gain * scale * (abs(vin) - dead)


def test_each_output_its_own_gain_dead_zone_and_offset(figures):
    assert figures["up1_end"] == pytest.approx(settled(1.1, 1e-3, 1e-3), abs=2e-6)
    assert figures["un1_end"] == pytest.approx(settled(0.9, 2e-3, -0.5e-3), abs=2e-6)


def test_absolute_value_of_either_sign(figures):
    assert figures["up2_end"] == pytest.approx(figures["up1_end"], abs=1e-6)


def test_outputs_behind_the_string_at_the_trim_code(figures):
    string = CARD["r_string"] * 0.95
    assert figures["up3_end"] == pytest.approx(figures["up1_end"] * 100e3 / (100e3 + string), rel=1e-4)


def test_off_at_sg_and_waking(figures):
    assert abs(figures["up4_end"]) < 1e-9
    assert figures["dark_end"] == pytest.approx(CARD["idd_off"], rel=1e-6)
    # 100 ns after the edge both lags are part way
    assert 0.1 * figures["up1_end"] < figures["up1_early"] < 0.9 * figures["up1_end"]


def test_supply_rises_with_the_carrier(figures):
    rectified = 0.5 * ((0.05 - 1e-3) + (0.05 - 2e-3))
    expected = 3 * (CARD["idd_on"] + CARD["idd_signal"] * rectified)
    assert figures["supply_end"] == pytest.approx(expected, rel=1e-4)
