"""Tests of the comparator benches' own measurement, run on an ideal stub comparator."""

import os
import re
import subprocess

import pytest

from conftest import HERE, ROOT

STUB = os.path.join(HERE, "cases", "stub_cmp.sp")
STUB_BUF = os.path.join(HERE, "cases", "stub_buf.sp")


def run_deck(tmp_path, bench, stub_params, stubs=(STUB,)):
    lines = open(os.path.join(ROOT, "tb", bench)).read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith("XDUT "):
            line = f"{line} {stub_params}"
        body.append(line)
    deck = tmp_path / "deck.sp"
    includes = [f".include {stub}" for stub in stubs]
    deck.write_text("\n".join([lines[0], ".param vdd=1.8 vcm=0.6"] + includes + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


# cmpcheck drives the comparator through two buffers: the test replaces both with ideal
# followers (stub_buf.sp), so that the stub comparator sees the bench's inputs exactly.
@pytest.mark.parametrize("params, wrong, well", [
    ("", 0, 0.0),
    # 50 uV of offset flips the 30 uV and 39 uV slots that it opposes: six one way, three the other
    ("offset=50u well=40n", 6, 40.0),
    ("offset=-50u well=-25n", 3, 25.0),
    # an inverted comparator gets all 17 slots wrong
    ("polarity=-1", 17, 0.0),
])
def test_cmpcheck_counts_wrong_decisions(tmp_path, params, wrong, well):
    figures = run_deck(tmp_path, "cmpcheck.sp", params, stubs=(STUB, STUB_BUF))
    assert figures["wrong_decisions"] == wrong
    assert figures["well_na"] == pytest.approx(well, abs=0.01)


@pytest.mark.parametrize("offset_mv", [0.3, -1.2, 2.6])
def test_cmpoffset_finds_known_offset(tmp_path, offset_mv):
    figures = run_deck(tmp_path, "cmpoffset.sp", f"offset={offset_mv}m")
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=0.003)
    assert figures["width_uv"] == pytest.approx(20e3 / 2 ** 12, rel=1e-6)


def test_cmpoffset_inverted_comparator_ends_at_the_range(tmp_path):
    figures = run_deck(tmp_path, "cmpoffset.sp", "polarity=-1")
    assert abs(figures["vos_mv"]) > 9.9
