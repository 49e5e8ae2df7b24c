"""Tests of the comparator benches' own measurement, run on an ideal stub comparator."""

import os
import re
import subprocess

import pytest

from conftest import HERE, ROOT

STUB = os.path.join(HERE, "cases", "stub_cmp.sp")


def run_deck(tmp_path, bench, stub_params):
    lines = open(os.path.join(ROOT, "tb", bench)).read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith("XDUT "):
            line = f"{line} {stub_params}"
        body.append(line)
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.8 vcm=0.6", f".include {STUB}"] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("params, wrong, well", [
    ("", 0, 0.0),
    # 50 uV of offset flips the 30 uV slots that it opposes: five of them one way, two the other
    ("offset=50u well=40n", 5, 40.0),
    ("offset=-50u well=-25n", 2, 25.0),
    # an inverted comparator gets every slot wrong
    ("polarity=-1", 13, 0.0),
])
def test_cmpcheck_counts_wrong_decisions(tmp_path, params, wrong, well):
    figures = run_deck(tmp_path, "cmpcheck.sp", params)
    assert figures["wrong_decisions"] == wrong
    assert figures["well_na"] == pytest.approx(well, abs=0.01)


@pytest.mark.parametrize("offset_mv", [0.3, -1.2, 2.6])
def test_cmpoffset_finds_known_offset(tmp_path, offset_mv):
    figures = run_deck(tmp_path, "cmpoffset.sp", f"offset={offset_mv}m")
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=0.002)
    assert figures["width_uv"] < 1.0


def test_cmpoffset_inverted_comparator_ends_at_the_range(tmp_path):
    figures = run_deck(tmp_path, "cmpoffset.sp", "polarity=-1")
    assert abs(figures["vos_mv"]) > 9.9
