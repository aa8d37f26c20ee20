import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

P = "sky130_fd_pr__pfet_01v8_lvt"
N = "sky130_fd_pr__nfet_01v8"

# two fingers of one device, the second drawn with drain and source the other way round; a third
# finger of another length; a finger of another gate; a resistor and a wire capacitor
NETLIST = f"""* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vdd {P} ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X1 b g a vdd {P} ad=3 pd=8 as=5 ps=10 w=4 l=0.5
X2 a g b vdd {P} ad=1 pd=4 as=1 ps=4 w=4 l=1
X3 a b vss vss {N} ad=1 pd=4 as=1 ps=4 w=2 l=1
X4 a r1 vss sky130_fd_pr__res_high_po_5p73 l=43
Cw0 a b 1.5e-15
.ends cell
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_their_mean_sizes():
    merged = instances(merge_fingers.merge(NETLIST))
    assert [line[0] for line in merged] == ["X0", "X2", "X3", "X4"]
    first = merged[0]
    # drain a, source b: net a has X0's ad=1 and X1's as=5, net b X0's as=2 and X1's ad=3
    assert first[1:6] == ["a", "g", "b", "vdd", P]
    assert first[6:] == ["ad=3", "pd=7", "as=2.5", "ps=7", "w=4", "l=0.5", "mult=2", "m=2"]
    # a single finger keeps its sizes and has no multiplier
    assert merged[1][6:] == ["ad=1", "pd=4", "as=1", "ps=4", "w=4", "l=1"]


def test_drain_and_source_are_turned_in_both_orders():
    swapped = NETLIST.replace("X0 a g b", "X0 b g a").replace("X1 b g a", "X1 a g b")
    first = instances(merge_fingers.merge(swapped))[0]
    # net a now has X0's as=2 and X1's ad=3, net b X0's ad=1 and X1's as=5
    assert first[1:4] == ["a", "g", "b"]
    assert first[6:10] == ["ad=2.5", "pd=7", "as=3", "ps=7"]


def test_other_lines_are_kept():
    text = merge_fingers.merge(NETLIST, "cell.spice")
    assert text.splitlines()[0].startswith("* written by layout/merge_fingers.py from cell.spice")
    assert "Cw0 a b 1.5e-15" in text and "X4 a r1 vss sky130_fd_pr__res_high_po_5p73 l=43" in text
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("broken", [
    NETLIST.replace("w=4 l=0.5\nX1", "w=4 l=0.5 nf=2\nX1"),
    NETLIST.replace("ad=3 pd=8", "ad=x pd=8"),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("Cw0 a b 1.5e-15", "+ more"),
    "* no subcircuit\n",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()
