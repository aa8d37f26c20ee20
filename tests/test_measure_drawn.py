import math

import numpy as np
import pytest

from measure import drawn
from measure.cycles import MeasurementError

# a cut of the flat extraction: two fingers on x3, one device on each other node, a nulling
# resistor ending on x3 and a cascode with x3 on its drain, which must stay
EXTRACTED = """* output_pair, extracted
.subckt output_pair vdd vss en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn
X257 xccii3_load x3 tail3 tail3 sky130_fd_pr__pfet_01v8_lvt ad=1.6 pd=8.8 as=0.8 ps=4.4 w=4 l=0.5
X676 tail3 x3 xccii3_load tail3 sky130_fd_pr__pfet_01v8_lvt ad=0.8 pd=4.4
+ as=1.6 ps=8.8 w=4 l=0.5
X600 tail4 x4 xccii4_load vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=1
X68 xturn3_load hold3 tailturn3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X481 xturn4_load hold4 tailturn4 tailturn4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X443 net_62_55_68_35 x3 vss sky130_fd_pr__res_high_po_0p35 l=9.5
X513 x3 xccii3_cascode xccii3_lowx vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8
Cw1 x3 hold3 1e-15
.ends

.subckt bias vdd vss sg en vbn vbp vref vrefp
.ends bias
"""

SCHEMATIC = """.subckt output_pair vdd vss en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn
xccii3 vdd vss en enb vbn vbp vrefp x3 x3 drive3 top6 copy3 tail3 conveyor_sink
xturn3 vdd vss en enb vbn vbp vref hold3 hold3 turn3 top5 copyturn3 tailturn3 conveyor_source
xccii4 vdd vss en enb vbn vbp vref x4 x4 drive4 top5 copy4 tail4 conveyor_source
xturn4 vdd vss en enb vbn vbp vref hold4 hold4 turn4 top6 copyturn4 tailturn4 conveyor_sink
xcopy3 low3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
.ends output_pair
"""


def test_extraction_opens_the_gates_on_each_held_node():
    text, extra, moved = drawn.open_loops(EXTRACTED)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "output_pair_open"]
    assert extra == ["hold3", "hold4", "fb_x3", "fb_x4", "fb_hold3", "fb_hold4"]
    assert lines[0].split()[-6:] == extra
    assert moved == {"x3": 2, "x4": 1, "hold3": 1, "hold4": 1}
    gates = {line.split()[0]: line.split()[2] for line in lines[1:] if line.startswith("X")}
    assert gates["X257"] == gates["X676"] == "fb_x3"
    assert gates["X600"] == "fb_x4" and gates["X68"] == "fb_hold3" and gates["X481"] == "fb_hold4"
    # the resistor, the cascode's drain and the wiring stay on x3
    assert gates["X443"] == "x3" and gates["X513"] == "xccii3_cascode"
    assert "X513 x3 " in text and "Cw1 x3 hold3" in text
    # continuation joined, parameters kept
    assert "ad=0.8 pd=4.4 as=1.6 ps=8.8 w=4 l=0.5" in text
    assert ".subckt bias" not in text and lines[-1] == ".ends output_pair_open"


def test_schematic_opens_the_fb_pins_and_keeps_x():
    text, _, moved = drawn.open_loops(SCHEMATIC)
    assert moved == {"x3": 1, "x4": 1, "hold3": 1, "hold4": 1}
    fields = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert fields["xccii3"][8:10] == ["x3", "fb_x3"]
    assert fields["xturn4"][8:10] == ["hold4", "fb_hold4"]
    assert fields["xcopy3"][2] == "drive3"


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "0 subcircuits named output_pair"),
    (EXTRACTED + EXTRACTED, "2 subcircuits named output_pair"),
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
    (EXTRACTED.replace("X481 xturn4_load hold4", "X481 xturn4_load other"), "no inverting input found on hold4"),
])
def test_a_netlist_without_the_loops_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        drawn.open_loops(text)


def write(path, frequency, ratio):
    rows = np.column_stack((frequency, ratio.real, ratio.imag))
    np.savetxt(path, rows, fmt="%.10e", header="frequency t t", comments="")


def second_order(folder, name, level, p2):
    frequency = np.logspace(0, 9, 181)
    s = 2j * math.pi * frequency
    write(folder / f"{name}_{level}.txt", frequency, 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / p2)))


def test_margins_take_the_worst_level_and_loop(tmp_path, capsys):
    # every loop at p2 = 3 mhz except turn4's -0.15 level at 1 mhz, which is the worst of all
    for _, name in drawn.LOOPS:
        for level in drawn.LEVELS:
            p2 = 2 * math.pi * (1e6 if (name, level) == ("turn4", "-0.15") else 3e6)
            second_order(tmp_path, name, level, p2)
    assert drawn.main(["--results", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(values) == ["pm_drawn_deg", "pm_ccii3_deg", "pm_ccii4_deg", "pm_turn3_deg", "pm_turn4_deg"]
    assert float(values["pm_drawn_deg"]) == float(values["pm_turn4_deg"])
    assert 40 < float(values["pm_turn4_deg"]) < float(values["pm_ccii3_deg"]) - 15


def test_a_missing_return_ratio_fails(tmp_path, capsys):
    for _, name in drawn.LOOPS:
        for level in drawn.LEVELS:
            second_order(tmp_path, name, level, 2 * math.pi * 3e6)
    (tmp_path / "turn3_0.15.txt").unlink()
    assert drawn.main(["--results", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_outside_signoff_it_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert drawn.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
