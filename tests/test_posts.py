"""Tests of the bench post-processors on synthetic ngspice output."""

import os
import subprocess
import sys

import numpy as np
import pytest

import measure
from conftest import ROOT, run_post

LSB = measure.LSB


def listing(path, name, values):
    rows = "\n".join(f"{i}\t{v:.9e}\t" for i, v in enumerate(values))
    path.write_text(f"Index   {name}\n{'-' * 40}\n{rows}\n")


def columns(path, names, data):
    header = " " + " ".join(f"{n:15s}" for n in names)
    rows = "\n".join(" " + " ".join(f"{x:.8e}" for x in row) for row in np.column_stack(data))
    path.write_text(header + "\n" + rows + "\n")


def transfer(offset_codes=0.0, gain=1.0):
    return (np.arange(64) - 31.5 - offset_codes) * LSB * gain


# dc

def dc_files(folder, vd_codes, dwell=1e-6, tsweep=1e-6):
    t = np.arange(0, tsweep + 64 * dwell + 1e-9, 10e-9)
    code = np.clip(np.floor((t - tsweep) / dwell), 0, 63).astype(int)
    columns(folder / "dc.txt", ["time", "vd"], [t, np.asarray(vd_codes)[code]])
    (folder / "timing.txt").write_text(f"dwell = {dwell} tsweep = {tsweep} tend = {tsweep + 64 * dwell}\n")


def test_dc_post_figures(tmp_path):
    vd = transfer(offset_codes=-3.2)
    vd[32:] += 0.2 * LSB
    dc_files(tmp_path, vd)
    code, figures, err = run_post("dc_post.py", tmp_path)
    assert code == 0, err
    assert figures["offset_mv"] == pytest.approx(1e3 * (3.2 * LSB + 0.1 * LSB), rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(1.2 / (1 + 0.2 / 63) - 1, abs=1e-4)
    assert figures["span_mv"] == pytest.approx(1e3 * 63.2 * LSB, rel=1e-6)


def test_dc_post_reads_each_code_at_its_own_dwell(tmp_path):
    # a transfer read one dwell late would show code 0 twice and a zero first step
    vd = transfer()
    dc_files(tmp_path, vd, dwell=0.5e-6)
    code, figures, err = run_post("dc_post.py", tmp_path)
    assert code == 0, err
    assert figures["dnl_lsb"] < 1e-3
    assert figures["span_mv"] == pytest.approx(1e3 * 63 * LSB, rel=1e-6)


def test_dc_post_garbled_fails(tmp_path):
    dc_files(tmp_path, transfer())
    text = (tmp_path / "dc.txt").read_text().replace("e-03", "e-0x", 1)
    (tmp_path / "dc.txt").write_text(text)
    code, figures, _ = run_post("dc_post.py", tmp_path)
    assert code != 0 and not figures


def test_dc_post_missing_fails(tmp_path):
    code, figures, _ = run_post("dc_post.py", tmp_path)
    assert code != 0 and not figures


# settle

def settle_files(folder, tau_up, tau_down):
    t = np.arange(0, 6e-6 + 1e-9, 2e-9)
    high, low = 63 * LSB / 2, -63 * LSB / 2
    vd = np.full_like(t, low)
    up = (t >= 2e-6) & (t < 4e-6)
    vd[up] = high - (high - low) * np.exp(-(t[up] - 2e-6) / tau_up)
    down = t >= 4e-6
    start = high - (high - low) * np.exp(-2e-6 / tau_up)
    vd[down] = low + (start - low) * np.exp(-(t[down] - 4e-6) / tau_down)
    columns(folder / "settle.txt", ["time", "vd"], [t, vd])
    (folder / "timing.txt").write_text("tup = 2e-06 tdown = 4e-06 tend = 6e-06\n")


@pytest.mark.parametrize("tau_up, tau_down", [(80e-9, 120e-9), (120e-9, 80e-9)])
def test_settle_post_takes_slower_step(tmp_path, tau_up, tau_down):
    settle_files(tmp_path, tau_up, tau_down)
    code, figures, _ = run_post("settle_post.py", tmp_path)
    assert code == 0
    expected = 120e-9 * np.log(63 / 0.5) * 1e6
    assert figures["t_us"] == pytest.approx(expected, rel=0.02)


def test_settle_post_missing_timing_fails(tmp_path):
    settle_files(tmp_path, 80e-9, 80e-9)
    (tmp_path / "timing.txt").write_text("tup = 2e-06\n")
    code, figures, _ = run_post("settle_post.py", tmp_path)
    assert code != 0 and not figures


# loop

def loop_files(folder, side, second_pole):
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    amp = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * second_pole)))
    out_impedance, load = 1e3, 1 / (s * 1e-12)
    v_fb = 1 / (1 + amp + out_impedance / load)
    v_out = v_fb - 1
    ti = (1 + amp) * load / out_impedance
    source = ti / (1 + ti)
    names = ["frequency", f"v(out{side})", f"v(out{side})", f"v(fb{side})", f"v(fb{side})",
             f"i(vinj{side})", f"i(vinj{side})"]
    voltage = [freq, v_out.real, v_out.imag, v_fb.real, v_fb.imag, 0 * freq, 0 * freq]
    current = [freq, 0 * freq, 0 * freq, 0 * freq, 0 * freq, source.real, source.imag]
    columns(folder / f"loop_{side}_voltage.txt", names, voltage)
    columns(folder / f"loop_{side}_current.txt", names, current)
    return measure.loop_figures(freq, amp * load / (load + out_impedance))


@pytest.mark.parametrize("pole_p, pole_n", [(2e6, 6e6), (6e6, 2e6)])
def test_loop_post_takes_lower_buffer(tmp_path, pole_p, pole_n):
    p = loop_files(tmp_path, "p", pole_p)
    n = loop_files(tmp_path, "n", pole_n)
    code, figures, err = run_post("loop_post.py", tmp_path)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(min(p[2], n[2]), abs=0.01)
    assert figures["gain_db"] == pytest.approx(min(p[0], n[0]), abs=0.01)


def test_loop_post_missing_run_fails(tmp_path):
    loop_files(tmp_path, "p", 2e6)
    code, figures, _ = run_post("loop_post.py", tmp_path)
    assert code != 0 and not figures


# top

TTEST, TDROP, DWELL = 1e-6, 17.4e-6, 0.45e-6
TSWEEP = TDROP + 1e-6
TQUIET = TSWEEP + 64 * DWELL
T_DONE = TTEST + 15.3e-6
SLOT_STARTS = [TTEST + 1.3e-6 + k * 1e-6 for k in range(6)] + [TTEST + 8.3e-6 + k * 1e-6 for k in range(6)]


def search_codes(crossing, offset_codes, swap):
    """Trial codes of one ideal binary search and its result, for a comparator offset in codes."""
    trial, tried = 0, []
    for k in range(5, -1, -1):
        code = trial | (1 << k)
        tried.append(code)
        # pass 1 keeps a bit while Vd plus the offset is below zero; the swapped pass sees -offset
        seen = code - crossing + (-offset_codes if swap else offset_codes)
        if seen < 0:
            trial = code
    return tried, trial


def top_files(folder, crossing, offset_codes=0.0, supply_ma=0.4, done=True, sweep=True, tau=None,
              n=None):
    tend = TQUIET + 0.6e-6 if sweep else TDROP
    t = np.arange(0, tend + 1e-9, 10e-9)
    tried1, c1 = search_codes(crossing, offset_codes, False)
    tried2, c2 = search_codes(crossing, offset_codes, True)
    if n is None:
        n = min(63, (c1 + c2 + 2) >> 1)
    code = np.full(t.shape, 32.0)
    cmpclk = np.zeros_like(t)
    for start, tried in zip(SLOT_STARTS, tried1 + tried2):
        code[(t >= start) & (t < start + 1e-6)] = tried
        cmpclk[(t >= start + 0.8e-6) & (t < start + 0.9e-6)] = 1.8
    code[(t >= T_DONE) & (t < TSWEEP + 50e-9)] = n
    swept = (t >= TSWEEP + 50e-9) & (t < TQUIET + 50e-9)
    code[swept] = np.floor((t[swept] - TSWEEP - 50e-9) / DWELL)
    code[t >= TQUIET + 50e-9] = 0
    vd = (code - crossing) * LSB
    if tau is not None:
        # first-order tail after every change of code in the sweep
        steps = TSWEEP + 50e-9 + np.arange(64) * DWELL
        for k, step in enumerate(steps[1:], start=1):
            after = (t >= step) & (t < step + DWELL)
            vd[after] -= LSB * np.exp(-(t[after] - step) / tau)
    word = np.zeros_like(t)
    word[(t >= T_DONE - 8e-6) & (t < T_DONE - 1e-6)] = c1
    word[(t >= T_DONE - 1e-6) & (t < T_DONE)] = c2
    word[(t >= T_DONE) & (t < TDROP)] = n
    null_bits = [1.8 * ((word.astype(int) >> k) & 1) for k in range(5, -1, -1)]
    code_bits = [1.8 * ((code.astype(int) >> k) & 1) for k in range(5, -1, -1)]
    done_level = 1.8 * ((t >= T_DONE) & (t < TDROP) & done)
    names = (["time", "vd", "supply_current", "v(done)"] + [f"v(null{k})" for k in range(5, -1, -1)]
             + ["v(cmpclk)"] + [f"v(b{k})" for k in range(5, -1, -1)])
    columns(folder / "top.txt", names,
            [t, vd, np.full_like(t, supply_ma * 1e-3), done_level] + null_bits + [cmpclk] + code_bits)
    (folder / "timing.txt").write_text(
        f"dwell = {DWELL} tsweep = {TSWEEP} tquiet = {TQUIET} ttest = {TTEST} tdrop = {TDROP} "
        f"tend = {tend} supply = 1.8 sweep = {1 if sweep else 0}\n")
    return c1, c2, n


def test_top_post_figures(tmp_path):
    c1, c2, n = top_files(tmp_path, crossing=25.1 + 0.4, offset_codes=0.8)
    code, figures, err = run_post("top_post.py", tmp_path)
    assert code == 0, err
    assert figures["code_err_lsb"] == pytest.approx(6.4 - 0.4, abs=1e-3)
    assert figures["min_step_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(0.72, rel=1e-3)
    assert figures["null_err_codes"] == pytest.approx(n - 25.5, abs=1e-3)
    assert figures["headroom_codes"] == min(c1, c2, 63 - c1, 63 - c2)
    assert figures["settle_lsb"] < 1e-6


@pytest.mark.parametrize("offset_codes", [-4.3, 4.3])
def test_top_post_headroom_either_order(tmp_path, offset_codes):
    c1, c2, n = top_files(tmp_path, crossing=31.5, offset_codes=offset_codes)
    assert c1 != c2
    code, figures, err = run_post("top_post.py", tmp_path)
    assert code == 0, err
    assert figures["headroom_codes"] == min(c1, c2, 63 - c1, 63 - c2)
    assert figures["null_err_codes"] == pytest.approx(n - 31.5, abs=1e-3)


@pytest.mark.parametrize("crossing, offset_codes", [(40.3, 2.6), (12.7, -1.4), (31.5, 0.0)])
def test_top_post_sample_takes_crossing_from_trials(tmp_path, crossing, offset_codes):
    c1, c2, n = top_files(tmp_path, crossing=crossing, offset_codes=offset_codes, sweep=False)
    code, figures, err = run_post("top_post.py", tmp_path)
    assert code == 0, err
    assert "code_err_lsb" not in figures and "power_mw" not in figures
    assert figures["null_err_codes"] == pytest.approx(n - crossing, abs=1e-3)


def test_top_post_wrong_null_shows(tmp_path):
    # a null code two codes high must show as an error of two codes more
    c1, c2, n = top_files(tmp_path, crossing=30.2, n=None)
    top_files(tmp_path, crossing=30.2, n=n + 2)
    code, figures, err = run_post("top_post.py", tmp_path)
    assert code == 0, err
    assert figures["null_err_codes"] == pytest.approx(n + 2 - 30.2, abs=1e-3)


@pytest.mark.parametrize("tau", [50e-9, 85e-9, 150e-9])
def test_top_post_settle_lag(tmp_path, tau):
    top_files(tmp_path, crossing=31.5, tau=tau)
    code, figures, err = run_post("top_post.py", tmp_path)
    assert code == 0, err
    # what is left of a 1 LSB step at the read, 10 ns before the dwell ends
    left = np.exp(-(DWELL - 50e-9 - 10e-9) / tau)
    assert figures["settle_lsb"] == pytest.approx(left, rel=0.05)


def test_top_post_without_done_fails(tmp_path):
    top_files(tmp_path, crossing=31.5, done=False)
    code, figures, _ = run_post("top_post.py", tmp_path)
    assert code != 0 and not figures


def test_top_post_missing_timing_value_fails(tmp_path):
    top_files(tmp_path, crossing=31.5)
    (tmp_path / "timing.txt").write_text((tmp_path / "timing.txt").read_text().replace("sweep = 1", ""))
    code, figures, _ = run_post("top_post.py", tmp_path)
    assert code != 0 and not figures


# trim

def trim_files(folder, lower, upper, vd_lower, vd_upper, residuals):
    (folder / "trim_search.txt").write_text(
        f"lower = {lower:.6e}\nupper = {upper:.6e}\nvd_lower = {vd_lower:.6e}\nvd_upper = {vd_upper:.6e}\n")
    listing(folder / "trim_residual.txt", "residual", residuals)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_residual_worst_of_both_codes(tmp_path, sign):
    values = np.linspace(-0.2e-3, 0.3e-3, 18)
    values[4 if sign > 0 else 13] = sign * 0.85e-3
    trim_files(tmp_path, 25, 26, -0.1 * LSB, 0.9 * LSB, values)
    import trim
    crossing, worst = trim.residual(str(tmp_path))
    assert crossing == pytest.approx(25.1)
    assert worst == pytest.approx(0.85e-3)


@pytest.mark.parametrize("lower, upper, vd_lower, vd_upper", [
    (25, 27, -0.1 * LSB, 1.9 * LSB),   # not adjacent
    (25, 26, 0.1 * LSB, 0.9 * LSB),    # both above zero
    (25, 26, -0.9 * LSB, -0.1 * LSB),  # both below zero
])
def test_trim_search_not_bracketing_fails(tmp_path, lower, upper, vd_lower, vd_upper):
    trim_files(tmp_path, lower, upper, vd_lower, vd_upper, np.zeros(18))
    import trim
    with pytest.raises(measure.MeasureError):
        trim.residual(str(tmp_path))


def test_trim_residual_short_sweep_fails(tmp_path):
    trim_files(tmp_path, 25, 26, -0.1 * LSB, 0.9 * LSB, np.zeros(17))
    import trim
    with pytest.raises(measure.MeasureError):
        trim.residual(str(tmp_path))


def test_trim_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "trim.py")], env=env,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "resid_mv" not in result.stdout
