import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "gain"
figure = "g.e"
unit = "%"
min = -2.0
max = 2.0

[[spec]]
name = "offset"
figure = "o.v"
unit = "mV"
max = 4.0
samples = 3
statistic = "sigma"
"""

CONFIG = """include = "{limits}"

[library]
cells = ["core", "pair"]

[[cell]]
name = "pair"
layout = "pair.gds"

[[spec]]
name = "spread"
figure = "g.s"
unit = "%"
min = -2.0
max = 2.0
samples = 3

[[spec]]
name = "model"
figure = "m.d"
unit = "pp"
max = 1.0
"""

VALUES = """row,where,value,unit,netlist
gain,tt,-0.0166,%,layout
gain,ss_cold,-0.144,%,layout
gain,ff_hot,0.149,%,layout
offset,"tt, sigma of 3 samples",2.62,mV,layout
spread,tt seed=2,0.47,%,layout
spread,tt seed=1,-0.5,%,layout
spread,tt seed=3,0.1,%,layout
"""


def files(tmp_path, values=VALUES):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    csv = tmp_path / "values.csv"
    csv.write_text(values)
    pending = tmp_path / "pending"
    pending.write_text("config:spec:model      not built\nmodel   not built\n")
    return config, csv, pending


def test_table_in_row_order_with_samples_and_sigma(tmp_path):
    config, csv, pending = files(tmp_path)
    text = results_table.table([(config, csv)], results_table.pending_rows(pending))
    lines = text.splitlines()
    assert [line.split(" | ")[0][2:] for line in lines[2:]] == ["gain", "offset", "spread", "model"]
    assert lines[2] == "| gain | +/-2 % | extracted pair | -0.0166 | -0.144 | 0.149 |"
    assert lines[3] == "| offset | at most 4 mV | extracted pair | sigma 2.62 (sigma of 3 samples) |  |  |"
    # the worst sample either way, whatever the order of the records
    assert lines[4] == "| spread | +/-2 % | extracted pair | -0.5 to 0.47 (3 samples) |  |  |"
    assert lines[5] == "| model | at most 1 pp | extracted pair | pending |  |  |"


def test_row_without_figure_must_be_pending(tmp_path):
    config, csv, _ = files(tmp_path)
    with pytest.raises(ValueError, match="model"):
        results_table.table([(config, csv)], set())


@pytest.mark.parametrize("values", ["nothing,here\n1,2\n", "row,where,value,unit,netlist\ngain,nocorner,1,%,layout\n",
                                    "row,where,value,unit,netlist\ngain,tt,abc,%,layout\n"])
def test_garbled_values_fail(tmp_path, values):
    config, csv, pending = files(tmp_path, values)
    result = subprocess.run([sys.executable, str(ROOT / "doc/results_table.py"), "--pending", str(pending),
                             f"{config}={csv}"], capture_output=True, text=True)
    assert result.returncode != 0 and "error" in result.stderr and result.stdout == ""


def test_missing_values_file_fails(tmp_path):
    config, _, pending = files(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "doc/results_table.py"), "--pending", str(pending),
                             f"{config}={tmp_path / 'missing.csv'}"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_view_of_a_configuration(tmp_path):
    whole = tmp_path / "whole.toml"
    whole.write_text('[library]\ncells = ["pair"]\nlayout = "{cell}.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["pair"]\n')
    assert results_table.view(whole) == "extracted"
    assert results_table.view(plain) == "schematic"


def test_rows_of_the_model_bench_read_model(tmp_path):
    config, csv, pending = files(tmp_path, VALUES + "model,tt,0.01,pp,layout\n")
    config.write_text(config.read_text().replace('figure = "m.d"', 'figure = "model.gain_diff_pp"'))
    lines = results_table.table([(config, csv)], set()).splitlines()
    assert lines[5] == "| model | at most 1 pp | model | 0.01 |  |  |"
    assert lines[2].split(" | ")[2] == "extracted pair"


POINTS = """row,where,value,unit,netlist
gain,tt temp=85 vdd=1.62,-3.4,%,layout
gain,tt temp=-40 vdd=1.98,-1.1,%,layout
gain,ss_cold temp=-40 vdd=1.98,-0.7,%,layout
gain,ss_cold temp=85 vdd=1.62,-2.9,%,layout
offset,"tt, sigma of 3 samples",2.62,mV,layout
spread,tt seed=1,-0.5,%,layout
"""


def test_operating_points_show_both_ends_with_their_points(tmp_path):
    # the lowest value comes first in one corner's records and last in the other's
    config, csv, pending = files(tmp_path, POINTS)
    lines = results_table.table([(config, csv)], results_table.pending_rows(pending)).splitlines()
    assert lines[2] == ("| gain | +/-2 % | extracted pair | -3.4 (temp=85 vdd=1.62) to -1.1 (temp=-40 vdd=1.98) | "
                        "-2.9 (temp=85 vdd=1.62) to -0.7 (temp=-40 vdd=1.98) |  |")
    assert lines[4] == "| spread | +/-2 % | extracted pair | -0.5 (seed=1) |  |  |"


@pytest.mark.parametrize("values", ["gain,tt,-3.4,%,layout\ngain,tt,-1.1,%,layout\n",
                                    "gain,tt temp=85,-3.4,%,layout\ngain,tt temp=85,-1.1,%,layout\n",
                                    "gain,tt temp=85,-3.4,%,layout\ngain,tt sample 2,-1.1,%,layout\n"])
def test_several_values_of_no_kind_fail(tmp_path, values):
    config, csv, pending = files(tmp_path, "row,where,value,unit,netlist\n" + values)
    with pytest.raises(ValueError, match="neither samples nor distinct operating points"):
        results_table.figures(csv)
