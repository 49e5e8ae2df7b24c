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
    datasheet.characteristics(str(values), "run X", str(out), "extracted")
    text = out.read_text()
    block = text.split("   * - DNL, worst code\n")[1].split("   * -")[0]
    assert block.split("\n")[:4] == ["     - -0.2", "     - 0.05", "     - 0.3", "     - LSB"]
    assert "3 runs at ff_hot, ss_cold, tt" in block
    assert "run X" in text


def test_characteristics_fail_on_a_missing_row_or_file(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("dnl", "tt", 0.05, "LSB", "schematic")])
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(str(values), "run X", str(tmp_path / "t.rst"), "extracted")
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(str(tmp_path / "none.csv"), "run X", str(tmp_path / "t.rst"), "extracted")
    values.write_text("a,b\n1,2\n")
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(str(values), "run X", str(tmp_path / "t.rst"), "extracted")


def config(path, text):
    path.write_text(text)
    return str(path)


def test_label_extracted_when_every_cell_is_drawn(tmp_path):
    path = config(tmp_path / "a.toml", '[library]\ncells = ["bias", "buf"]\nlayout = "build/gds/{cell}.gds"\n')
    assert datasheet.netlist_label(path) == "extracted"


def test_label_names_drawn_and_schematic_cells(tmp_path):
    path = config(tmp_path / "b.toml", '[library]\ncells = ["bias", "dac", "buf"]\n\n'
                  '[[cell]]\nname = "buf"\nlayout = "build/gds/buf.gds"\n\n'
                  '[[cell]]\nname = "bias"\nlayout = "build/gds/bias.gds"\n')
    assert datasheet.netlist_label(path) == "extracted bias, buf; schematic dac"
    path = config(tmp_path / "c.toml", '[library]\ncells = ["dac"]\n')
    assert datasheet.netlist_label(path) == "schematic"


def test_label_of_the_project_configuration():
    assert datasheet.netlist_label(os.path.join(ROOT, "signoff", "remnull.toml")) == "extracted"


def test_label_fails_on_a_missing_or_broken_configuration(tmp_path):
    with pytest.raises(measure.MeasureError):
        datasheet.netlist_label(str(tmp_path / "none.toml"))
    with pytest.raises(measure.MeasureError):
        datasheet.netlist_label(config(tmp_path / "d.toml", "[library\n"))
    with pytest.raises(measure.MeasureError):
        datasheet.netlist_label(config(tmp_path / "e.toml", "[library]\n"))


def test_model_rows_name_the_netlist(tmp_path):
    rows = [(name, "tt", 1.0, "x", "configured") for name, _, _ in datasheet.CHARACTERISTICS]
    values = tmp_path / "values.csv"
    write_values(values, rows)
    out = tmp_path / "table.rst"
    datasheet.characteristics(str(values), "run X", str(out), "extracted")
    block = out.read_text().split("   * - Model against the transistors, worst code\n")[1].split("   * -")[0]
    assert "model against extracted" in block
    block = out.read_text().split("   * - Power, test mode off, 1.8 V, 27 C\n")[1].split("   * -")[0]
    assert "extracted; tt" in block
