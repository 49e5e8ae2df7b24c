"""Tests of the string bench's post-processor on synthetic operating points."""

import numpy as np
import pytest

from conftest import run_post

CENTRE = 0.6
UNIT = 156.25e-6


def string_taps(units=None, upper=1.0, lower=1.0):
    """Taps of a string whose unit k (T[k - 1] to T[k]) drops units[k] UNIT.

    upper and lower scale the drops above and below VCM, as a source and sink current would.
    The centre unit from T31 to T32 is split at VCM.
    """
    drops = np.ones(64) if units is None else np.asarray(units, dtype=float)
    taps = np.zeros(64)
    taps[31] = CENTRE - 0.5 * drops[32] * UNIT * lower
    taps[32] = CENTRE + 0.5 * drops[32] * UNIT * upper
    for k in range(30, -1, -1):
        taps[k] = taps[k + 1] - drops[k + 1] * UNIT * lower
    for k in range(33, 64):
        taps[k] = taps[k - 1] + drops[k] * UNIT * upper
    return taps


def write_taps(folder, taps, centre=CENTRE, skip=None):
    lines = [f"v(vcm) = {centre:.10e}"]
    lines += [f"v(t{k}) = {v:.10e}" for k, v in enumerate(taps) if k != skip]
    (folder / "taps.txt").write_text("\n".join(lines) + "\n")


def one_unit(k, error):
    units = np.ones(64)
    units[k] += error
    return units


def expected_dnl(error):
    # the unit enters two steps of D; the span grows by twice its error
    return (2 + error) * 63 / (2 * (63 + error)) - 1


def test_dacdnl_ideal_string(tmp_path):
    write_taps(tmp_path, string_taps())
    code, figures, err = run_post("dacdnl_post.py", tmp_path)
    assert code == 0, err
    assert figures["dnl_lsb"] < 1e-6
    assert figures["span_mv"] == pytest.approx(126 * UNIT * 1e3, rel=1e-6)
    assert figures["upper_mv"] == pytest.approx(31.5 * UNIT * 1e3, rel=1e-5)
    assert figures["lower_mv"] == pytest.approx(31.5 * UNIT * 1e3, rel=1e-5)


@pytest.mark.parametrize("error", [0.2, 0.4, -0.2])
def test_dacdnl_known_answer(tmp_path, error):
    # 0.2 and 0.4 tell a factor of 2 apart; -0.2 gives the magnitude of a short step
    write_taps(tmp_path, string_taps(one_unit(50, error)))
    code, figures, err = run_post("dacdnl_post.py", tmp_path)
    assert code == 0, err
    assert figures["dnl_lsb"] == pytest.approx(abs(expected_dnl(error)), rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_dacdnl_takes_worst_step(tmp_path, first, second):
    units = np.ones(64)
    units[10] += first
    units[40] += second
    write_taps(tmp_path, string_taps(units))
    code, figures, err = run_post("dacdnl_post.py", tmp_path)
    assert code == 0, err
    lsb = 2 * (63 + first + second) / 63
    assert figures["dnl_lsb"] == pytest.approx((2 + 0.3) / lsb - 1, rel=1e-4)


@pytest.mark.parametrize("upper, lower", [(1.08, 1.0), (1.0, 1.08)])
def test_dacdnl_halves_within_ten_percent_pass(tmp_path, upper, lower):
    write_taps(tmp_path, string_taps(upper=upper, lower=lower))
    code, figures, err = run_post("dacdnl_post.py", tmp_path)
    assert code == 0, err
    assert figures["upper_mv"] / figures["lower_mv"] == pytest.approx(upper / lower, rel=1e-5)


@pytest.mark.parametrize("upper, lower", [(1.12, 1.0), (1.0, 1.12)])
def test_dacdnl_halves_apart_fail(tmp_path, upper, lower):
    write_taps(tmp_path, string_taps(upper=upper, lower=lower))
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("upper, lower", [(1.0, 0.0), (0.0, 1.0)])
def test_dacdnl_dead_sink_or_source_fails(tmp_path, upper, lower):
    # one half sits at VCM; D then steps evenly over half the span
    write_taps(tmp_path, string_taps(upper=upper, lower=lower))
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures


def test_dacdnl_reversed_string_fails(tmp_path):
    write_taps(tmp_path, string_taps()[::-1])
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("scale", [0.5, 1.5])
def test_dacdnl_span_out_of_range_fails(tmp_path, scale):
    # 9.8 and 29.5 mV, outside 15 to 26 mV, with both halves alike
    write_taps(tmp_path, string_taps(upper=scale, lower=scale))
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures


def test_dacdnl_missing_fails(tmp_path):
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures


def test_dacdnl_missing_tap_fails(tmp_path):
    write_taps(tmp_path, string_taps(), skip=17)
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures


def test_dacdnl_garbled_fails(tmp_path):
    write_taps(tmp_path, string_taps())
    text = (tmp_path / "taps.txt").read_text().replace("v(t40) = 6", "v(t40) = x", 1)
    (tmp_path / "taps.txt").write_text(text)
    code, figures, _ = run_post("dacdnl_post.py", tmp_path)
    assert code != 0 and not figures
