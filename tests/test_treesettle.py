"""Tests of treesettle_post on synthetic tree outputs."""

import numpy as np
import pytest

import measure
from conftest import run_post

LSB = measure.LSB
BAND = 0.1 * LSB
STEP = 63 * LSB / 2
TUP, TDOWN, TEND = 2e-6, 4e-6, 6e-6


def tail(t, start, size, tau):
    """A first-order approach to zero from size at start, zero before it."""
    after = t >= start
    out = np.zeros_like(t)
    out[after] = size * np.exp(-(t[after] - start) / tau)
    return out


def output(t, low, sign, tau_up, tau_down, step=STEP):
    """A tree output that moves by sign * step at TUP and back at TDOWN."""
    high = low + sign * step
    v = np.full_like(t, low)
    v[t >= TUP] = high
    v[t >= TDOWN] = low
    return v - tail(t, TUP, sign * step, tau_up) + tail(t, TDOWN, sign * step, tau_down)


def write(folder, vp, vn, t, timing=f"tup = {TUP} tdown = {TDOWN} tend = {TEND}"):
    header = " time            v(vp)           v(vn)          "
    rows = "\n".join(f" {a:.8e} {b:.10e} {c:.10e}" for a, b, c in zip(t, vp, vn))
    (folder / "treesettle.txt").write_text(header + "\n" + rows + "\n")
    (folder / "timing.txt").write_text(timing + "\n")


def grid():
    return np.arange(0, TEND + 1e-12, 1e-9)


def settling(tau, size=STEP):
    return tau * np.log(size / BAND)


@pytest.mark.parametrize("taus, slowest", [
    ((20e-9, 30e-9, 25e-9, 40e-9), 40e-9),
    ((40e-9, 30e-9, 25e-9, 20e-9), 40e-9),
    ((20e-9, 45e-9, 25e-9, 30e-9), 45e-9),
    ((20e-9, 30e-9, 50e-9, 25e-9), 50e-9),
])
def test_treesettle_post_takes_slowest(tmp_path, taus, slowest):
    t = grid()
    vp = output(t, 0.595, 1, taus[0], taus[1])
    vn = output(t, 0.605, -1, taus[2], taus[3])
    write(tmp_path, vp, vn, t)
    code, figures, err = run_post("treesettle_post.py", tmp_path)
    assert code == 0, err
    assert figures["t_us"] == pytest.approx(1e6 * settling(slowest), rel=0.01)


def test_treesettle_post_known_time(tmp_path):
    # 40 ns from 9.84 mV to 31.25 uV is 5.75 time constants, 0.230 us
    t = grid()
    write(tmp_path, output(t, 0.595, 1, 40e-9, 40e-9), output(t, 0.605, -1, 10e-9, 10e-9), t)
    code, figures, err = run_post("treesettle_post.py", tmp_path)
    assert code == 0, err
    assert figures["t_us"] == pytest.approx(0.2302, abs=0.002)


def test_treesettle_post_ringing_counts_last_exit(tmp_path):
    # a ring that leaves the band late is settled only after its last exit
    t = grid()
    vp = output(t, 0.595, 1, 20e-9, 20e-9)
    vp += np.where((t > TUP + 300e-9) & (t < TUP + 310e-9), 2 * BAND, 0.0)
    write(tmp_path, vp, output(t, 0.605, -1, 20e-9, 20e-9), t)
    code, figures, err = run_post("treesettle_post.py", tmp_path)
    assert code == 0, err
    assert figures["t_us"] == pytest.approx(0.310, abs=0.002)


def test_treesettle_post_unsettled_fails(tmp_path):
    # a tail of 0.5 us still moves by far more than the band at the end of the dwell
    t = grid()
    write(tmp_path, output(t, 0.595, 1, 0.5e-6, 20e-9), output(t, 0.605, -1, 20e-9, 20e-9), t)
    code, figures, err = run_post("treesettle_post.py", tmp_path)
    assert code != 0 and not figures
    assert "still moving" in err


@pytest.mark.parametrize("drift, fails", [(20e-6, True), (10e-6, False)])
def test_treesettle_post_slow_drift(tmp_path, drift, fails):
    # a drift of 20 uV a microsecond moves the last half microsecond of a dwell by 10 uV,
    # more than a quarter of the band; one of 10 uV a microsecond stays within it
    t = grid()
    vn = output(t, 0.605, -1, 20e-9, 20e-9) + drift * t / 1e-6
    write(tmp_path, output(t, 0.595, 1, 20e-9, 20e-9), vn, t)
    code, figures, _ = run_post("treesettle_post.py", tmp_path)
    assert (code != 0 and not figures) if fails else code == 0


@pytest.mark.parametrize("sign_p, sign_n, step", [
    (1, -1, 0.0),          # dead trees: nothing moves, so nothing settles late
    (-1, -1, STEP),        # P moves the wrong way
    (1, 1, STEP),          # N moves the wrong way
    (1, -1, 0.4 * STEP),   # a step far short of the string's span
    (1, -1, 2 * STEP),     # a step twice the span
])
def test_treesettle_post_wrong_step_fails(tmp_path, sign_p, sign_n, step):
    t = grid()
    write(tmp_path, output(t, 0.595, sign_p, 20e-9, 20e-9, step),
          output(t, 0.605, sign_n, 20e-9, 20e-9, step), t)
    code, figures, _ = run_post("treesettle_post.py", tmp_path)
    assert code != 0 and not figures


def test_treesettle_post_missing_fails(tmp_path):
    code, figures, _ = run_post("treesettle_post.py", tmp_path)
    assert code != 0 and not figures


def test_treesettle_post_missing_column_fails(tmp_path):
    t = grid()
    write(tmp_path, output(t, 0.595, 1, 20e-9, 20e-9), output(t, 0.605, -1, 20e-9, 20e-9), t)
    text = (tmp_path / "treesettle.txt").read_text().replace("v(vn)", "v(vx)", 1)
    (tmp_path / "treesettle.txt").write_text(text)
    code, figures, _ = run_post("treesettle_post.py", tmp_path)
    assert code != 0 and not figures


def test_treesettle_post_garbled_fails(tmp_path):
    t = grid()
    write(tmp_path, output(t, 0.595, 1, 20e-9, 20e-9), output(t, 0.605, -1, 20e-9, 20e-9), t)
    text = (tmp_path / "treesettle.txt").read_text().replace("e-01", "e-0x", 1)
    (tmp_path / "treesettle.txt").write_text(text)
    code, figures, _ = run_post("treesettle_post.py", tmp_path)
    assert code != 0 and not figures


def test_treesettle_post_missing_timing_fails(tmp_path):
    t = grid()
    write(tmp_path, output(t, 0.595, 1, 20e-9, 20e-9), output(t, 0.605, -1, 20e-9, 20e-9), t,
          timing=f"tup = {TUP} tend = {TEND}")
    code, figures, _ = run_post("treesettle_post.py", tmp_path)
    assert code != 0 and not figures
