"""Tests of offset_post.py and modelmatch_post.py on synthetic ngspice output."""

import numpy as np
import pytest

import measure
from conftest import run_post

LSB = measure.LSB
VCM = 0.6


def columns(path, names, data):
    header = " " + " ".join(f"{n:15s}" for n in names)
    rows = "\n".join(" " + " ".join(f"{x:.10e}" for x in row) for row in np.column_stack(data))
    path.write_text(header + "\n" + rows + "\n")


# offset

def offset_files(folder, vd31, vd32, dwell=0.5e-6, tstep=1.5e-6):
    t = np.arange(0, tstep + dwell + 1e-12, 5e-9)
    vd = np.where(t < tstep, vd31, vd32)
    columns(folder / "offset.txt", ["time", "vd"], [t, vd])
    (folder / "timing.txt").write_text(f"dwell = {dwell} tstep = {tstep} tend = {tstep + dwell}\n")


@pytest.mark.parametrize("offset", [1.3e-3, -2.4e-3])
def test_offset_is_the_mean_of_codes_31_and_32(tmp_path, offset):
    offset_files(tmp_path, offset - 0.5 * LSB, offset + 0.6 * LSB)
    code, figures, err = run_post("offset_post.py", tmp_path)
    assert code == 0, err
    assert figures["offset_mv"] == pytest.approx(1e3 * (offset + 0.05 * LSB), rel=1e-5)
    assert figures["step_lsb"] == pytest.approx(1.1, rel=1e-6)


def test_codes_read_in_the_wrong_order_fail(tmp_path):
    offset_files(tmp_path, 0.5 * LSB, -0.5 * LSB)
    code, figures, err = run_post("offset_post.py", tmp_path)
    assert code != 0
    assert "step from code 31 to 32" in err


def test_a_step_of_two_codes_fails(tmp_path):
    offset_files(tmp_path, -1.1 * LSB, 1.1 * LSB)
    code, figures, err = run_post("offset_post.py", tmp_path)
    assert code != 0


def test_missing_offset_wave_fails(tmp_path):
    (tmp_path / "timing.txt").write_text("dwell = 5e-07 tstep = 1.5e-06\n")
    code, figures, err = run_post("offset_post.py", tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_offset_wave_fails(tmp_path):
    offset_files(tmp_path, -0.5 * LSB, 0.5 * LSB)
    text = (tmp_path / "offset.txt").read_text().replace("e-", "x-", 3)
    (tmp_path / "offset.txt").write_text(text)
    code, figures, err = run_post("offset_post.py", tmp_path)
    assert code != 0


# modelmatch

TFIT, TSECOND, DWELL, TSWEEP = 1.5e-6, 2.0e-6, 0.5e-6, 3.0e-6


def die_taps(seed=3):
    """Taps of a string with 2 % unit mismatch, less VCM."""
    rng = np.random.default_rng(seed)
    steps = 0.5 * LSB * (1 + 0.02 * rng.standard_normal(63))
    taps = np.concatenate([[0.0], np.cumsum(steps)])
    return taps - 0.5 * (taps[31] + taps[32])


def modelmatch_files(folder, taps, p=(20e-6, 1.0001), n=(-35e-6, 0.9998), sweep_shift=None):
    """A die whose buffers have offset and gain p and n; the sweep is that die's Vd, or
    is built with the N buffer's offset of the other sign when sweep_shift says so."""
    t = np.arange(0, TSWEEP + 64 * DWELL + 1e-12, 10e-9)
    code = np.where(t < TFIT, 10, np.where(t < TSECOND, 53, 0))
    sweep = t >= TSWEEP
    code[sweep] = np.clip(np.floor((t[sweep] - TSWEEP) / DWELL), 0, 63).astype(int)
    vp = VCM + taps[code]
    vn = VCM + taps[63 - code]
    outp = VCM + p[0] + p[1] * (vp - VCM)
    outn = VCM + n[0] + n[1] * (vn - VCM)
    vd = outp - outn
    if sweep_shift is not None:
        vd = np.where(sweep, vd + sweep_shift, vd)
    columns(folder / "modelmatch.txt", ["time", "vd", "v(outp)", "v(outn)", "v(xcore.vp)",
                                         "v(xcore.vn)"], [t, vd, outp, outn, vp, vn])
    tap_names = [f"v(xcore.t{k})" for k in range(64)]
    columns(folder / "taps.txt", ["time"] + tap_names,
            [t] + [np.full_like(t, VCM + tap) for tap in taps])
    (folder / "timing.txt").write_text(f"tfit = {TFIT} tsecond = {TSECOND} dwell = {DWELL} "
                                       f"tsweep = {TSWEEP} vcm = {VCM}\n")


def test_model_of_the_same_die_matches(tmp_path):
    modelmatch_files(tmp_path, die_taps())
    code, figures, err = run_post("modelmatch_post.py", tmp_path)
    assert code == 0, err
    assert figures["vd_err_lsb"] < 1e-4
    assert figures["offset_p_uv"] == pytest.approx(20.0, abs=0.01)
    assert figures["offset_n_uv"] == pytest.approx(-35.0, abs=0.01)


@pytest.mark.parametrize("shift", [70e-6, -70e-6])
def test_a_buffer_offset_the_model_misses_shows_either_way(tmp_path, shift):
    # the sweep's N buffer offset of the other sign moves Vd by 70 uV, 0.224 LSB
    modelmatch_files(tmp_path, die_taps(), sweep_shift=shift)
    code, figures, err = run_post("modelmatch_post.py", tmp_path)
    assert code == 0, err
    assert figures["vd_err_lsb"] == pytest.approx(70e-6 / LSB, rel=1e-3)


def test_another_die_fails_the_row(tmp_path):
    # taps of one die, sweep of another: the row's 0.1 LSB must see it
    modelmatch_files(tmp_path, die_taps(seed=3))
    other = tmp_path / "other"
    other.mkdir()
    modelmatch_files(other, die_taps(seed=4))
    (tmp_path / "taps.txt").write_text((other / "taps.txt").read_text())
    code, figures, err = run_post("modelmatch_post.py", tmp_path)
    if code == 0:
        assert figures["vd_err_lsb"] > 0.1
    else:
        assert "do not pass taps" in err


def test_missing_taps_fail(tmp_path):
    modelmatch_files(tmp_path, die_taps())
    (tmp_path / "taps.txt").unlink()
    code, figures, err = run_post("modelmatch_post.py", tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_sweep_fails(tmp_path):
    modelmatch_files(tmp_path, die_taps())
    text = (tmp_path / "modelmatch.txt").read_text().replace("e-", "q-", 5)
    (tmp_path / "modelmatch.txt").write_text(text)
    code, figures, err = run_post("modelmatch_post.py", tmp_path)
    assert code != 0
