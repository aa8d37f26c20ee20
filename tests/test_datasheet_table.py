import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402

CONFIG = "tests/cases/datasheet.toml"
VALUES = CASES / "datasheet_values.csv"
PENDING = CASES / "datasheet_pending"
RUN = "CI run of commit abc1234"

SHEET = """Datasheet
=========

Characteristics
---------------

.. begin characteristics
old text
.. end characteristics

Wake-up
-------

.. begin rows wake gain
.. end rows
"""


def generate(tmp_path, values=VALUES, pending=PENDING, sheet=SHEET):
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(sheet)
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc/datasheet_table.py"), "--run", RUN, "--datasheet", str(datasheet),
         "--pending", str(pending), f"{CONFIG}={values}"],
        capture_output=True, text=True, cwd=ROOT)
    return result, datasheet.read_text()


def corner_table(text, corner):
    """{row: cells} of the table under a corner's heading."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{corner}: "))
    table = {}
    borders = 0
    for line in lines[start + 2:]:
        if line.startswith("="):
            borders += 1
            if borders == 3:
                break
        elif borders == 2:
            cells = re.split(r"\s{2,}", line.strip())
            table[cells[0]] = cells[1:]
    return table


def test_figures_land_under_their_corners(tmp_path):
    result, text = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "old text" not in text
    tables = {corner: corner_table(text, corner) for corner in ("tt", "ss_cold", "ff_hot")}
    assert tables["tt"]["gain"] == ["+/-2 %", "-0.5", "extracted pair", "gain100", "datasheet"]
    assert tables["ss_cold"]["gain"][1] == "1.25"
    assert tables["ff_hot"]["gain"][1] == "0.75"
    assert tables["ss_cold"]["wake"][1] == "1.728"


def test_corner_headings_come_from_the_configuration(tmp_path):
    _, text = generate(tmp_path)
    assert "tt: tt transistors, 1.8 V, 27 C" in text
    assert "ss_cold: ss transistors, 1.62 V, -40 C, high resistors and high capacitors" in text


def test_swapped_corners_swap_the_figures(tmp_path):
    lines = VALUES.read_text().splitlines()
    swapped = [line.replace("gain,tt,", "gain,TEMP,").replace("gain,ss_cold,", "gain,tt,").replace("gain,TEMP,", "gain,ss_cold,")
               for line in lines]
    values = tmp_path / "swapped.csv"
    values.write_text("\n".join(swapped) + "\n")
    _, plain = generate(tmp_path)
    _, text = generate(tmp_path, values)
    assert text != plain
    assert corner_table(text, "tt")["gain"][1] == "1.25"
    assert corner_table(text, "ss_cold")["gain"][1] == "-0.5"


def test_order_of_the_records_does_not_matter(tmp_path):
    lines = VALUES.read_text().splitlines()
    values = tmp_path / "reversed.csv"
    values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    _, plain = generate(tmp_path)
    _, text = generate(tmp_path, values)
    assert text == plain
    assert corner_table(text, "tt")["spread"][1] == "-0.4 to 0.3 (3 samples)"


def test_rows_only_at_their_own_corners(tmp_path):
    _, text = generate(tmp_path)
    assert "idle" in corner_table(text, "tt") and "spread" in corner_table(text, "tt")
    for corner in ("ss_cold", "ff_hot"):
        assert "idle" not in corner_table(text, corner) and "spread" not in corner_table(text, corner)


def test_model_row_reads_pending_with_the_model_view(tmp_path):
    _, text = generate(tmp_path)
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert corner_table(text, corner)["agreement"] == ["at most 1 pp", "pending", "model", "model", "datasheet"]


def test_run_and_script_are_named_above_the_tables(tmp_path):
    _, text = generate(tmp_path)
    block = " ".join(text.split(".. begin characteristics")[1].split("tt: ")[0].split())
    assert RUN in block and "doc/datasheet_table.py" in block


def test_rows_block_gives_each_row_across_the_corners(tmp_path):
    _, text = generate(tmp_path)
    block = text.split(".. begin rows wake gain")[1].split(".. end rows")[0]
    cells = {line.split()[0]: re.split(r"\s{2,}", line) for line in block.splitlines() if line[:4] in ("wake", "gain")}
    assert cells["wake"] == ["wake", "at most 2 us", "1.181", "1.728", "0.9422", "extracted pair"]
    assert cells["gain"] == ["gain", "+/-2 %", "-0.5", "1.25", "0.75", "extracted pair"]
    assert list(cells) == ["wake", "gain"]


def test_row_without_figure_must_be_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("model   not built\n")
    result, text = generate(tmp_path, pending=pending)
    assert result.returncode != 0 and "agreement" in result.stderr
    assert text == SHEET


def test_figure_missing_at_one_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line + "\n" for line in VALUES.read_text().splitlines() if not line.startswith("wake,ss_cold")))
    result, text = generate(tmp_path, values)
    assert result.returncode != 0 and "wake" in result.stderr and "ss_cold" in result.stderr
    assert text == SHEET


@pytest.mark.parametrize("values", [
    "nothing,here\n1,2\n",
    "row,where,value,unit,netlist\ngain,nocorner,1,%,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,abc,%,schematic\n",
    "row,where,value,unit,netlist\nother,tt,1,%,schematic\n",
])
def test_garbled_values_fail(tmp_path, values):
    path = tmp_path / "values.csv"
    path.write_text(values)
    result, text = generate(tmp_path, path)
    assert result.returncode != 0 and result.stderr.startswith("error:")
    assert text == SHEET


def test_missing_values_fail(tmp_path):
    result, text = generate(tmp_path, tmp_path / "missing.csv")
    assert result.returncode != 0 and "missing.csv" in result.stderr
    assert text == SHEET


@pytest.mark.parametrize("sheet", [
    SHEET.replace(".. end characteristics\n", ""),
    SHEET.replace(".. begin characteristics\n", ""),
    SHEET.replace("rows wake gain", "rows wake nothing"),
    SHEET + "\n.. begin characteristics\n.. end characteristics\n",
])
def test_broken_markers_fail(tmp_path, sheet):
    result, text = generate(tmp_path, sheet=sheet)
    assert result.returncode != 0 and result.stderr.startswith("error:")
    assert text == sheet


def test_second_run_gives_the_same_text(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    entries, known = datasheet_table.collect([(CONFIG, VALUES)], {"agreement"})
    once = datasheet_table.fill(SHEET, entries, known, RUN)
    assert datasheet_table.fill(once, entries, known, RUN) == once
