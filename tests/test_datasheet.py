import csv
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import datasheet  # noqa: E402
import measure  # noqa: E402


def test_device_area_known_sum():
    # nfet 1 + 1.16, pfet m=2 of 4 + 2.32 (mult only scales mismatch), poly 28.5, MIM 200; wires nothing
    area = datasheet.device_area(os.path.join(HERE, "cases", "area_cell.sp"))
    assert area == pytest.approx(2.16 + 2 * 6.32 + 28.5 + 200)


def write_values(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)


def test_characteristics_take_min_typical_and_max(tmp_path):
    rows = [(name, "tt", 1.0, "x", "schematic") for name, _, _ in datasheet.CHARACTERISTICS]
    rows += [("dnl", "ss_cold sample 2", 0.3, "LSB", "schematic"), ("dnl", "ff_hot", -0.2, "LSB", "schematic")]
    rows = [r for r in rows if r[:2] != ("dnl", "tt")] + [("dnl", "tt", 0.05, "LSB", "schematic")]
    values = tmp_path / "values.csv"
    write_values(values, rows)
    out = tmp_path / "table.rst"
    datasheet.characteristics(str(values), "run X", str(out))
    text = out.read_text()
    block = text.split("   * - DNL, worst code\n")[1].split("   * -")[0]
    assert block.split("\n")[:4] == ["     - -0.2", "     - 0.05", "     - 0.3", "     - LSB"]
    assert "3 runs at ff_hot, ss_cold, tt" in block
    assert "run X" in text


def test_characteristics_fail_on_a_missing_row_or_file(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("dnl", "tt", 0.05, "LSB", "schematic")])
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(str(values), "run X", str(tmp_path / "t.rst"))
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(str(tmp_path / "none.csv"), "run X", str(tmp_path / "t.rst"))
    values.write_text("a,b\n1,2\n")
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(str(values), "run X", str(tmp_path / "t.rst"))
