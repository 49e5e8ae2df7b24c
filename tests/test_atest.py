"""Tests of the test-pad bench's own measurement, run on an ideal stub core."""

import os
import re
import subprocess

import pytest

from conftest import HERE, ROOT

LSB = 312.5e-6
STUB = os.path.join(HERE, "cases", "stub_core.sp")


def run_atest(tmp_path, params="", stub_text=None, edit=None):
    """Run tb/atest.sp on the stub core with its parameters, and with one text of the deck
    replaced by another if edit is given; return the exit code, the output and the figures."""
    stub = open(STUB).read() if stub_text is None else stub_text
    stub_path = tmp_path / "stub_core.sp"
    stub_path.write_text(stub)
    text = open(os.path.join(ROOT, "tb", "atest.sp")).read()
    if edit is not None:
        assert edit[0] in text
        text = text.replace(*edit)
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if line == ".include $ROOT/cir/core.sp":
            line = f".include {stub_path}"
        elif line.startswith("XCORE "):
            line = f"{line} {params}"
        body.append(line.replace("$ROOT", ROOT))
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.8 vcm=0.6"] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, output, {name: float(value) for name, value in figures.items()}


def test_quiet_mux_reads_no_disturbance(tmp_path):
    code, output, figures = run_atest(tmp_path)
    assert code == 0, output[-2000:]
    assert figures["disturb_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drift_lsb"] == pytest.approx(0.0, abs=1e-6)


# Each selection's own shift, with the worst first in one case and last in the other; a figure
# read at a wrong state or selection lands under another name and fails
@pytest.mark.parametrize("shifts, worst", [
    ({"t63": -9.0e-6, "t0": 3.0e-6, "vp": 25.0e-6, "vn": -12.0e-6}, 25.0e-6),
    ({"t63": 4.0e-6, "t0": -40.0e-6, "vp": -6.0e-6, "vn": 15.0e-6}, 40.0e-6),
])
def test_disturbance_of_each_selection_and_the_worst(tmp_path, shifts, worst):
    params = (f"vdshift0={shifts['t63']} vdshift1={shifts['t0']} "
              f"vdshift2={shifts['vp']} vdshift3={shifts['vn']}")
    code, output, figures = run_atest(tmp_path, params)
    assert code == 0, output[-2000:]
    for node, shift in shifts.items():
        assert figures[f"{node}_disturb_lsb"] == pytest.approx(abs(shift) / LSB, abs=1e-4)
    assert figures["disturb_lsb"] == pytest.approx(worst / LSB, abs=1e-4)


def test_disabled_states_that_differ_count_against_every_selection(tmp_path):
    code, output, figures = run_atest(tmp_path, "laterdrift=20u")
    assert code == 0, output[-2000:]
    for node in ("t63", "t0", "vp", "vn"):
        assert figures[f"{node}_disturb_lsb"] == pytest.approx(20e-6 / LSB, abs=1e-4)


@pytest.mark.parametrize("node_shift, pad_low", [(-3e-6, 1.5e-6), (7e-6, -2e-6)])
def test_pad_reading_and_node_shift_keep_their_signs(tmp_path, node_shift, pad_low):
    code, output, figures = run_atest(tmp_path, f"nodeshift={node_shift} padlow={pad_low}")
    assert code == 0, output[-2000:]
    for node in ("t63", "t0", "vp", "vn"):
        assert figures[f"{node}_error_uv"] == pytest.approx(-1e6 * pad_low, abs=0.15)
        assert figures[f"{node}_shift_uv"] == pytest.approx(1e6 * node_shift, abs=0.15)


def test_core_without_a_read_node_prints_no_reading(tmp_path):
    stub = open(STUB).read().replace("T63", "TOP")
    code, output, figures = run_atest(tmp_path, stub_text=stub)
    assert code != 0 or re.search(r"error", output, re.IGNORECASE)
    assert "t63_error_uv" not in figures
    assert "t63_shift_uv" not in figures


def test_short_transient_prints_no_figure(tmp_path):
    code, output, figures = run_atest(tmp_path, edit=("tend={6*dwell}", "tend={5.5*dwell}"))
    assert code != 0 or re.search(r"error", output, re.IGNORECASE)
    assert "disturb_lsb" not in figures
    assert "drift_lsb" not in figures
