"""Tests of the logic bench: its reference, its reading, and faults that it must catch."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import logic
from conftest import HERE, ROOT

LSB = 312.5e-6
CASES = os.path.join(HERE, "cases")


def linear(c0, lsb=LSB):
    """Vd rising one LSB a code, crossing zero at c0."""
    return (np.arange(logic.CODES) - c0) * lsb


def bench(folder, found, seq=logic.SEQ):
    """Failed checks and the output lines of one bench run."""
    failures = logic.run_bench(str(folder), found, LSB, seq=seq)
    return failures, (folder / "seq_tb.log").read_text().splitlines()


def results(lines):
    """c1, c2 and N as the bench read them from NULL, one tuple a search."""
    found = (re.search(r": c1 (\d+) c2 (\d+) N (\d+)", line) for line in lines)
    return [tuple(int(group) for group in match.groups()) for match in found if match]


def patched(folder, old, new):
    """A copy of the sequencer with one slip."""
    text = open(logic.SEQ).read()
    assert old in text
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "seq.sv"
    path.write_text(text.replace(old, new))
    return str(path)


# reference

@pytest.mark.parametrize("c0, v, expected", [
    (27.3, 0.0, (27, 27, 28)),
    (25.1, 2.6, (22, 27, 25)),     # pass 1 at floor(c0 - v), pass 2 at floor(c0 + v)
    (25.1, -2.6, (27, 22, 25)),
    (0.4, 3.0, (0, 3, 2)),         # pass 1 below code 0
    (61.2, 4.5, (56, 63, 60)),     # pass 2 beyond code 63
    (66.0, 0.0, (63, 63, 63)),     # both at 63: 64 clamps to 63
    (-3.0, 0.0, (0, 0, 1)),
])
def test_reference_ends_each_pass_at_the_floor_of_its_crossing(c0, v, expected):
    case = logic.make_case("search", "known", linear(c0), v * LSB)
    assert (case.c1, case.c2, case.n) == expected


def test_crossing_and_level_invert_each_other():
    vd = linear(31.5) * (1 + 0.01 * np.sin(np.arange(logic.CODES)))
    for c0 in (-2.5, 0.3, 25.1, 62.9, 66.0):
        assert logic.crossing(vd - logic.level(vd, LSB, c0), LSB) == pytest.approx(c0, abs=1e-9)


def test_cases_reach_both_ends_and_the_clamp():
    class Model:
        lsb, cmp_vos, cmp_noise, vd = LSB, 0.0, 10e-6, linear(31.5)

    found = logic.cases(Model)
    exact = [(case.c1, case.c2) for case in found if case.kind == "search"]
    assert (63, 63) in exact and (0, 0) in exact
    assert any(c1 == 0 < c2 for c1, c2 in exact) and any(c2 == 0 < c1 for c1, c2 in exact)
    with pytest.raises(logic.LogicError, match="no longer reach"):
        logic.reach([case for case in found if case.c1 < 63])


# bench on the sequencer

def test_bench_reads_a_known_null_code(tmp_path):
    found = [logic.make_case("search", "c0_27.3", linear(27.3), 0.0, c0=27.3)]
    failures, lines = bench(tmp_path, found)
    assert failures == 0
    assert results(lines) == [(27, 27, 28)]
    assert any(line.startswith("pass  normal: CODE 63") for line in lines)


def test_bench_fails_a_wrong_expectation(tmp_path):
    case = logic.make_case("search", "c0_27.3", linear(27.3), 0.0, c0=27.3)
    case.n = 27
    failures, lines = bench(tmp_path, [case])
    assert failures == 1
    assert [line for line in lines if line.startswith("FAIL")] == [
        "FAIL  search c0_27.3: c1 27 c2 27 N 28 (expected 27 27 27)"]


def test_noisy_check_fails_when_noise_is_far_too_large(tmp_path):
    quiet = logic.make_case("noisy", "tie", linear(25.0), 0.0, noise=0.0, repeats=5, c0=25.0)
    loud = logic.make_case("noisy", "tie", linear(25.0), 0.0, noise=3 * LSB, repeats=20, c0=25.0)
    assert bench(tmp_path / "quiet", [quiet])[0] == 0
    assert bench(tmp_path / "loud", [loud])[0] > 0


# faults that the bench must catch

def test_bench_catches_the_planted_keep_rule_fault(tmp_path):
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    shutil.copy(logic.SEQ, tree / "rtl" / "seq.sv")
    with open(os.path.join(HERE, "faults", "seq_keep_rule.patch")) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tree, stdin=patch, check=True)
    found = [logic.make_case("search", "c0_27.3", linear(27.3), 0.0, c0=27.3)]
    failures, lines = bench(tmp_path / "run", found, seq=str(tree / "rtl" / "seq.sv"))
    assert failures > 0
    assert results(lines)[0][:2] == (63, 27)


def test_bench_catches_a_dropped_clamp(tmp_path):
    seq = patched(tmp_path / "rtl", "wire [5:0] nearest = mean[6] ? 6'd63 : mean[5:0];",
                  "wire [5:0] nearest = mean[5:0];")
    found = [logic.make_case("search", "c0_66", linear(66.0), 0.0, c0=66.0)]
    assert bench(tmp_path / "right", found)[0] == 0
    failures, lines = bench(tmp_path / "wrong", found, seq=seq)
    assert failures > 0
    assert results(lines)[0] == (63, 63, 0)


@pytest.mark.parametrize("valid_ns, caught", [(logic.VALID_NS, False), (logic.LATE_NS, True)])
def test_bench_catches_a_read_on_the_edge_that_starts_the_reset(tmp_path, valid_ns, caught):
    # CMPCLK high in clock 9: the slot's closing edge is then the one that ends the strobe
    seq = patched(tmp_path / "rtl", "cmpclk <= (tick == 4'(STROBE - 1));", "cmpclk <= (tick == 4'(STROBE));")
    found = [logic.make_case("search", "c0_25.1", linear(25.1), 2.6 * LSB, c0=25.1, valid_ns=valid_ns)]
    assert bench(tmp_path / "right", found)[0] == 0
    assert (bench(tmp_path / "wrong", found, seq=seq)[0] > 0) == caught


def test_bench_catches_null_not_showing_c1(tmp_path):
    seq = patched(tmp_path / "rtl", "              null_code <= decided;\n              state <= SETTLE;",
                  "              state <= SETTLE;")
    found = [logic.make_case("search", "c0_25.1", linear(25.1), 2.6 * LSB, c0=25.1)]
    failures, lines = bench(tmp_path / "run", found, seq=seq)
    assert failures > 0
    assert results(lines)[0] == (0, 27, 25)


def test_bench_catches_a_synchronous_reset(tmp_path):
    seq = patched(tmp_path / "rtl", "always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)")
    found = [logic.make_case("reset", "c0_25.1", linear(25.1), 0.0, at=3, c0=25.1)]
    failures, lines = bench(tmp_path / "run", found, seq=seq)
    assert failures > 0
    assert any(line.startswith("FAIL  reset c0_25.1 at 3: reset values at once") for line in lines)


def test_reset_test_counts_a_register_left_out_of_reset(tmp_path):
    assert logic.run_reset(str(tmp_path / "right")) == 0
    # DONE left out of the reset branch
    seq = patched(tmp_path / "rtl", "      done <= 1'b0;\n      ten <= 1'b0;\n    end else if",
                  "      ten <= 1'b0;\n    end else if")
    assert logic.run_reset(str(tmp_path / "wrong"), seq=seq) > 0


# driver: a check that can't run must fail

GOOD = ["pass  first", "FAIL  second", "cases run 2, checks 2", "failures = 1"]


def test_reading_a_good_output():
    assert logic.read_failures(GOOD, 2) == 1


@pytest.mark.parametrize("lines, cases", [
    (GOOD[:-1], 2),                                   # no failures line
    (GOOD + ["failures = 1"], 2),                     # two
    (GOOD[:-1] + ["failures = 0"], 2),                # a FAIL line not counted
    (GOOD[:-1] + ["failures = x"], 2),                # unreadable
    (GOOD, 3),                                        # a case not run
    (["pass  first", "cases run 2, checks 2", "failures = 0"], 2),   # a check not printed
])
def test_reading_fails_on_a_broken_output(lines, cases):
    with pytest.raises(logic.LogicError):
        logic.read_failures(lines, cases)


def test_reading_fails_on_a_garbled_log():
    lines = open(os.path.join(CASES, "logic_output_garbled.txt")).read().splitlines()
    with pytest.raises(logic.LogicError, match="failures"):
        logic.read_failures(lines, 1)
    with pytest.raises(logic.LogicError, match="reset_unknowns"):
        logic.read_unknowns(lines)


def test_truncated_parameters_stop_the_bench(tmp_path):
    image = str(tmp_path / "seq_tb.vvp")
    logic.compile_bench(str(tmp_path), "seq_tb", [logic.SEQ, logic.ANALOG, logic.BENCH], image)
    parameters = os.path.join(CASES, "logic_parameters_truncated.txt")
    with pytest.raises(logic.LogicError, match="exited"):
        logic.simulate(str(tmp_path), image, str(tmp_path / "seq_tb.log"), [f"+parameters={parameters}"])


def test_compile_error_fails(tmp_path):
    seq = patched(tmp_path / "rtl", "wire keep = ", "wire keep keep = ")
    found = [logic.make_case("search", "c0_27.3", linear(27.3), 0.0, c0=27.3)]
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.run_bench(str(tmp_path), found, LSB, seq=seq)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    found = [logic.make_case("search", "c0_27.3", linear(27.3), 0.0, c0=27.3)]
    with pytest.raises(logic.LogicError, match="not on PATH"):
        logic.run_bench(str(tmp_path), found, LSB)


def test_command_needs_signoff_dir():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "logic.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "failures =" not in result.stdout


def test_command_prints_two_figures(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "logic.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["failures", "reset_unknowns"]
    assert re.search(r"^failures = \d+\nreset_unknowns = \d+\n$", result.stdout, re.MULTILINE)
