"""Tests of powerup_post.py on synthetic power-up waves."""

import math

import numpy as np
import pytest

import measure
from conftest import run_post

LSB = measure.LSB
RAMP = 10e-6
SWAP = 11.5e-6
END = 12.1e-6
SUPPLY = 1.8
CODE_40 = 8.5 * LSB
NAMES = ["time", "vd", "q", "supply_node", "nw", "nwc", "pb", "nb"]


def wave(final=CODE_40, kick=2e-3, tau=100e-9, q_high=(10.85e-6, 11.85e-6)):
    """Vd held at final + kick until the ramp's end, then settling with time constant tau;
    Q high between the two given times; the bias and wells follow the supply."""
    t = np.arange(0.0, END + 1e-12, 5e-9)
    supply = SUPPLY * np.clip(t / RAMP, 0.0, 1.0)
    vd = final + kick * np.exp(-np.clip(t - RAMP, 0.0, None) / tau)
    q = np.where((t > q_high[0]) & (t < q_high[1]), SUPPLY, 0.0)
    return {"time": t, "vd": vd, "q": q, "supply_node": supply, "nw": supply - 0.55,
            "nwc": supply - 0.55, "pb": supply - 1.0, "nb": np.full_like(t, 0.69)}


def write_reference(folder, level=CODE_40):
    """The second transient's Vd, held at level from an operating point."""
    t = np.arange(0.0, 1e-6 + 1e-12, 5e-9)
    rows = [f" {x:.10e} {level:.10e}" for x in t]
    (folder / "reference.txt").write_text(" time            vd\n" + "\n".join(rows) + "\n")


def write(folder, columns, timing=None, garble=False, reference=CODE_40):
    header = " " + " ".join(f"{name:15s}" for name in NAMES)
    data = np.column_stack([columns[name] for name in NAMES])
    rows = [" " + " ".join(f"{x:.10e}" for x in row) for row in data]
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    (folder / "powerup.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    if timing is None:
        timing = f"tramp = {RAMP} tswap = {SWAP} tend = {END} supply = {SUPPLY} code = 40"
    (folder / "timing.txt").write_text(timing + "\n")
    if reference is not None:
        write_reference(folder, reference)


def test_known_settling_and_decisions(tmp_path):
    write(tmp_path, wave())
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code == 0, err
    # 2 mV decays to 0.5 LSB in tau ln(2 mV / 0.5 LSB)
    assert figures["t_us"] == pytest.approx(0.1 * math.log(2e-3 / (0.5 * LSB)), rel=0.01)
    assert figures["vd_mv"] == pytest.approx(1e3 * CODE_40, rel=1e-4)
    assert figures["level_err_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert figures["wrong_decisions"] == 0


def test_kick_from_below_settles_alike(tmp_path):
    write(tmp_path, wave(kick=-2e-3, tau=200e-9))
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code == 0, err
    assert figures["t_us"] == pytest.approx(0.2 * math.log(2e-3 / (0.5 * LSB)), rel=0.01)


def test_vd_settled_during_the_ramp_gives_zero(tmp_path):
    write(tmp_path, wave(kick=0.0))
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code == 0, err
    assert figures["t_us"] == 0


def test_swapped_decisions_are_both_wrong(tmp_path):
    # Q low after the first decision and high after the second
    columns = wave()
    t = columns["time"]
    columns["q"] = np.where(t > 11.85e-6, SUPPLY, 0.0)
    write(tmp_path, columns)
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code == 0, err
    assert figures["wrong_decisions"] == 2


# a part that comes up 0.7 LSB off, either way, and one that comes up right at another corner's
# LSB (the reference moves with it)
@pytest.mark.parametrize("final, reference, error", [
    (CODE_40 + 0.7 * LSB, CODE_40, 0.7),
    (CODE_40 - 0.7 * LSB, CODE_40, 0.7),
    (-CODE_40, CODE_40, 17.0),
    (1.2 * CODE_40, 1.2 * CODE_40, 0.0),
])
def test_level_error_against_the_reference(tmp_path, final, reference, error):
    write(tmp_path, wave(final=final), reference=reference)
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code == 0, err
    assert figures["level_err_lsb"] == pytest.approx(error, abs=1e-3)


def test_missing_reference_fails(tmp_path):
    write(tmp_path, wave(), reference=None)
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code != 0
    assert "reference.txt" in err


def test_vd_still_moving_fails(tmp_path):
    # drifting by 2 mV/us, Vd leaves the 0.5 LSB band in the window's last tenth
    columns = wave(kick=0.0)
    columns["vd"] = columns["vd"] + 2e3 * np.clip(columns["time"] - RAMP, 0.0, None)
    write(tmp_path, columns)
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code != 0
    assert "not settled" in err


def test_supply_short_of_its_corner_fails(tmp_path):
    columns = wave()
    columns["supply_node"] = 0.9 * columns["supply_node"]
    write(tmp_path, columns)
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code != 0
    assert "VDD ends at" in err


def test_missing_wave_fails(tmp_path):
    write(tmp_path, wave())
    (tmp_path / "powerup.txt").unlink()
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_wave_fails(tmp_path):
    write(tmp_path, wave(), garble=True)
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code != 0
    assert figures == {}


def test_timing_without_code_fails(tmp_path):
    write(tmp_path, wave(), timing=f"tramp = {RAMP} tswap = {SWAP} tend = {END} supply = {SUPPLY}")
    code, figures, err = run_post("powerup_post.py", tmp_path)
    assert code != 0
    assert "code" in err
