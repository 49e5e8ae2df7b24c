"""Tests of the comparator layout script's own helpers, and of licon.15 on every drawn cell."""

import importlib
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "layout"))

import klayout.db as db  # noqa: E402

import cmp  # noqa: E402
from devices import LAYERS, Sheet, gate, series  # noqa: E402


def centroid(strips, name):
    places = [k for k, (_, low, high) in enumerate(strips)
              if low.startswith(name) or high.startswith(name)]
    return sum(places) / len(places)


def test_interleave_is_common_centroid():
    chains = {"A": series("RA", 8, 10, "NA", "VSS"), "B": series("RB", 8, 10, "NB", "VSS")}
    strips, _ = cmp.interleave("ABBAABBA", chains, 2)
    assert centroid(strips, "RA") == centroid(strips, "RB") == 7.5


def test_interleave_keeps_each_chain_in_order():
    chains = {"A": series("RA", 4, 10, "NA", "VSS"), "B": series("RB", 4, 12, "NB", "VSS")}
    strips, _ = cmp.interleave("AB", chains, 4)
    assert strips[:4] == chains["A"]
    assert strips[4:] == chains["B"]


def test_interleave_bridges_only_strips_apart():
    # A sits at 0, 1, 6 to 9, 14, 15: its joins from 1 to 6 and from 9 to 14 need tracks
    chains = {"A": series("RA", 8, 10, "NA", "VSS"), "B": series("RB", 8, 10, "NB", "VSS")}
    _, bridges = cmp.interleave("ABBAABBA", chains, 2)
    assert sorted(bridges) == [("RA_2", "bot"), ("RA_6", "bot"), ("RB_4", "bot")]


def test_interleave_bridges_on_the_shared_side():
    # B's two strips lie apart, joined at their tops
    chains = {"A": series("RA", 2, 10, "NA", "VSS"), "B": series("RB", 2, 10, "NB", "VSS")}
    _, bridges = cmp.interleave("BAAB", chains, 1)
    assert bridges == [("RB_1", "top")]


def test_interleave_refuses_a_count_mismatch():
    chains = {"A": series("RA", 3, 10, "NA", "VSS"), "B": series("RB", 4, 10, "NB", "VSS")}
    with pytest.raises(ValueError):
        cmp.interleave("AB", chains, 4)


def test_row_refuses_a_strip_rising_beside_a_short_gate():
    sheet = Sheet("probe")
    island = ["D", gate("G", "top"), "S"]
    with pytest.raises(ValueError):
        cmp.row(sheet, "n", 0, 0, 1, 0.15, [island], top=["G", "D"], bottom=["S"], ring="S")


def test_row_widens_a_short_bar():
    sheet = Sheet("probe")
    island = ["D", gate("G", "bot"), "S"]
    cmp.row(sheet, "n", 0, 0, 1, 0.15, [island], top=["D", "S"], bottom=["G"], ring="S")
    poly = sheet.cell.shapes(sheet.layers["poly"])
    widths = sorted(round(shape.dbox.width(), 3) for shape in poly.each())
    assert widths[-1] == cmp.BAR_POLY


def test_row_leaves_a_long_bar():
    sheet = Sheet("probe")
    island = ["D", gate("G", "bot"), "S"]
    cmp.row(sheet, "n", 0, 0, 1, 0.5, [island], top=["D", "S"], bottom=["G"], ring="S")
    poly = sheet.cell.shapes(sheet.layers["poly"])
    assert max(round(shape.dbox.width(), 3) for shape in poly.each()) == 0.5


# licon.15: NPC encloses every licon on poly by 0.1 um. The kit's KLayout deck that signoff's
# drc runs (sky130A_mr.drc) has no such rule; the kit's sky130A.lydrc has it among its FEOL
# rules, and Magic's tech file grows NPC 0.1 um round each poly contact.
NPC_ENCLOSURE = 0.1


def npc_shortfalls(sheet):
    """Licons on poly that NPC encloses by less than 0.1 um, and how many licons on poly."""
    cell = sheet.cell
    layout = sheet.layout

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    poly_licon = region("licon") & region("poly")
    npc = region("npc")
    short = npc.enclosing_check(poly_licon, round(NPC_ENCLOSURE / layout.dbu))
    return short.count() + (poly_licon - npc).count(), poly_licon.count()


def licon_in_npc(npc_width):
    sheet = Sheet("probe")
    sheet.box("poly", -0.135, -0.135, 0.135, 0.135)
    sheet.via("licon", 0, 0, 0.17)
    sheet.box("npc", -npc_width / 2, -0.185, npc_width / 2, 0.185)
    return sheet


def test_npc_shortfalls_counts_a_narrow_npc():
    assert npc_shortfalls(licon_in_npc(0.37)) == (0, 1)
    assert npc_shortfalls(licon_in_npc(0.31))[0] > 0


def test_npc_shortfalls_counts_a_licon_out_of_npc():
    sheet = Sheet("probe")
    sheet.box("poly", -0.135, -0.135, 0.135, 0.135)
    sheet.via("licon", 0, 0, 0.17)
    assert npc_shortfalls(sheet) == (1, 1)


def test_row_widens_the_npc_of_a_short_bar():
    sheet = Sheet("probe")
    island = ["D", gate("G", "bot"), "S"]
    cmp.row(sheet, "n", 0, 0, 1, 0.15, [island], top=["D", "S"], bottom=["G"], ring="S")
    short, contacts = npc_shortfalls(sheet)
    assert contacts == 1
    assert short == 0


@pytest.mark.parametrize("name", ["bias", "buf", "cmp", "dac", "tmux", "tree"])
def test_npc_encloses_every_poly_licon_of_a_drawn_cell(name):
    sheet = importlib.import_module(name).draw()
    short, contacts = npc_shortfalls(sheet)
    assert contacts > 0
    assert short == 0
