"""Tests of the measurement functions on signals with known answers."""

import os
import subprocess

import numpy as np
import pytest

import measure
from conftest import HERE

LSB = measure.LSB
CODES = np.arange(64)


def ideal(offset_codes=0.0, lsb=LSB):
    return (CODES - 31.5 - offset_codes) * lsb


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ngspice listings

def test_table_reads_print_listing():
    values = measure.read_table(os.path.join(HERE, "cases", "print_listing.txt"), "vd")
    assert values.tolist() == [-1e-3, 5e-4, 2e-3]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"), "vd")


def test_table_garbled_row_fails(tmp_path):
    path = write(tmp_path, "vd.txt", "Index   vd\n0\t1.0e-3\n1\tnan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, "vd")


def test_table_gap_fails(tmp_path):
    path = write(tmp_path, "vd.txt", "Index   vd\n0\t1.0e-3\n2\t2.0e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, "vd")


def test_table_other_vector_fails(tmp_path):
    path = write(tmp_path, "vd.txt", "Index   other\n0\t1.0e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, "vd")


def test_columns_real_and_complex(tmp_path):
    text = (" frequency  v(a)  v(a)  i(v1)\n"
            " 1.0e+03  1.0  -2.0  3.0e-06\n"
            " 1.0e+04  0.5  -1.0  4.0e-06\n")
    wave = measure.read_columns(write(tmp_path, "ac.txt", text))
    assert wave["v(a)"][1] == pytest.approx(0.5 - 1.0j)
    assert wave["i(v1)"][0] == pytest.approx(3e-6)
    assert wave["frequency"][1] == pytest.approx(1e4)


def test_columns_short_row_fails(tmp_path):
    path = write(tmp_path, "t.txt", " time vd\n 0 1\n 1\n 2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path)


def test_column_missing_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": np.zeros(3)}, "vd")


def test_scalar(tmp_path):
    path = write(tmp_path, "s.txt", "lower = 2.500000e+01\n")
    assert measure.read_scalar(path, "lower") == 25.0
    with pytest.raises(measure.MeasureError):
        measure.read_scalar(path, "upper")


def test_timing_needs_every_name(tmp_path):
    path = write(tmp_path, "timing.txt", "tup = 2e-06 tdown = 4e-06\n")
    assert measure.timing(path, "tup", "tdown") == {"tup": 2e-6, "tdown": 4e-6}
    with pytest.raises(measure.MeasureError):
        measure.timing(path, "tup", "tend")


# transfer figures

def test_dnl_of_one_wide_step():
    vd = ideal()
    vd[11:] += 0.3 * LSB
    dnl = measure.dnl(vd)
    # the measured span grew by 0.3 LSB over 63 steps
    assert dnl[10] == pytest.approx(1.3 / (1 + 0.3 / 63) - 1, abs=1e-9)
    assert measure.worst(dnl) == pytest.approx(dnl[10])
    assert abs(dnl[0]) < 0.01


def test_dnl_of_narrow_step_is_negative():
    vd = ideal()
    vd[41:] -= 0.4 * LSB
    assert measure.worst(measure.dnl(vd)) == pytest.approx(0.6 / (1 - 0.4 / 63) - 1, abs=1e-9)


def test_dnl_falling_transfer_fails():
    with pytest.raises(measure.MeasureError):
        measure.dnl(-ideal())


def test_transfer_wrong_length_fails():
    with pytest.raises(measure.MeasureError):
        measure.dnl(ideal()[:63])


def test_inl_bow():
    vd = ideal() + 0.5 * LSB * np.sin(np.pi * CODES / 63)
    assert np.max(np.abs(measure.inl(vd))) == pytest.approx(0.5, abs=0.01)


def test_offset_at_mid_scale():
    assert measure.mid_offset(ideal(offset_codes=-2.0)) == pytest.approx(2.0 * LSB)
    assert measure.mid_offset(ideal(offset_codes=3.0)) == pytest.approx(-3.0 * LSB)


def test_code_error_offset_and_gain():
    assert measure.code_error(ideal() + 0.4 * LSB) == pytest.approx(0.4)
    assert measure.code_error(ideal() - 0.4 * LSB) == pytest.approx(0.4)
    # 2 % gain error: 0.63 LSB at the ends
    assert measure.code_error(1.02 * ideal()) == pytest.approx(0.63)
    assert measure.code_error(2.0 * ideal()) == pytest.approx(31.5)


def test_min_step():
    vd = ideal()
    vd[20:] -= 0.45 * LSB
    assert measure.min_step(vd) == pytest.approx(0.55 / (1 - 0.45 / 63))
    vd = ideal()
    vd[50:] -= 1.2 * LSB
    assert measure.min_step(vd) < 0


def test_zero_crossing_known():
    assert measure.zero_crossing(ideal(offset_codes=-6.2)) == pytest.approx(25.3)
    assert measure.zero_crossing(ideal(offset_codes=9.6)) == pytest.approx(41.1)


def test_zero_crossing_absent_or_double_fails():
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing(ideal(offset_codes=40))
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing(-ideal())
    vd = ideal()
    vd[50] = -1e-3
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing(vd)


def test_worst_keeps_sign_either_order():
    assert measure.worst([0.2, -0.7, 0.5]) == -0.7
    assert measure.worst([-0.5, 0.7, 0.2]) == 0.7


# waveforms

def step_response(sign, tau=100e-9, height=10e-3):
    t = np.linspace(0, 2e-6, 20001)
    t_step = 0.5e-6
    v = np.where(t < t_step, 0.0, sign * height * (1 - np.exp(-(t - t_step) / tau)))
    return t, v, t_step


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_first_order_step(sign):
    t, v, t_step = step_response(sign)
    band = 0.5 * LSB
    expected = 100e-9 * np.log(10e-3 / band)
    assert measure.settling_time(t, v, t_step, 2e-6, band) == pytest.approx(expected, rel=0.01)


def test_settling_time_ringing():
    t = np.linspace(0, 3e-6, 30001)
    v = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / 200e-9) * np.cos(2 * np.pi * 5e6 * (t - 1e-6)))
    band = 0.01
    found = measure.settling_time(t, v, 1e-6, 3e-6, band)
    # the envelope reaches 1 % at 200 ns x ln(100) = 921 ns; the last exit is before that
    assert 0.75e-6 < found <= 0.93e-6


def test_settling_window_outside_fails():
    t, v, t_step = step_response(1)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, t_step, 3e-6, 1e-4)


def test_not_settled_fails():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 0.0, 1e-3 * np.sin(2 * np.pi * 20e6 * t))
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, 0.5e-6, 1e-6, 1e-5)


def test_sample_and_average():
    t = np.linspace(0, 1, 101)
    v = 2 * t
    assert measure.sample(t, v, [0.25, 0.5]).tolist() == pytest.approx([0.5, 1.0])
    assert measure.average(t, v, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(measure.MeasureError):
        measure.sample(t, v, [1.5])
    with pytest.raises(measure.MeasureError):
        measure.average(t, v, 0.5, 1.5)


def test_word_most_significant_first():
    assert measure.word([1.8, 0.0, 1.8, 1.8, 0.0, 0.0], 0.9) == 0b101100
    assert measure.word([0.0, 0.0, 1.8, 1.8, 0.0, 1.8], 0.9) == 0b001101


# loop gain

def two_pole(freq, a0=1e4, p1=100.0, p2=2e6):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_loop_figures_two_pole():
    freq = np.logspace(0, 9, 181)
    gain, unity, margin = measure.loop_figures(freq, two_pole(freq))
    # crossing near 0.84 MHz: margin 90 - atan(0.84 / 2) = 67 deg
    fc = unity
    expected = 180 + np.degrees(np.angle(two_pole(np.array([fc]))))[0]
    assert gain == pytest.approx(80.0, abs=0.01)
    assert abs(two_pole(np.array([fc]))[0]) == pytest.approx(1.0, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 72


def test_loop_figures_low_margin():
    freq = np.logspace(0, 9, 181)
    _, _, margin = measure.loop_figures(freq, two_pole(freq, p2=2e5))
    assert margin < 30


def test_loop_figures_without_crossing_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, two_pole(freq))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, 0.5 * np.ones(31))


def test_double_injection_recovers_divided_loop():
    freq = np.logspace(0, 9, 91)
    amp = two_pole(freq)
    out_impedance = 1e3
    load = 1 / (2j * np.pi * freq * 1e-12)
    # voltage run: V(fb) = 1 + V(out), V(out) = -amp V(fb) - Zo V(fb) / ZL
    v_fb = 1 / (1 + amp + out_impedance / load)
    v_out = v_fb - 1
    # current run: the source current is i = Ti / (1 + Ti), Ti = (1 + amp) ZL / Zo
    ti = (1 + amp) * load / out_impedance
    tv, ti_found = measure.injection_gains(v_out, v_fb, ti / (1 + ti))
    expected = amp * load / (load + out_impedance)
    assert np.allclose(measure.loop_gain(tv, ti_found), expected, rtol=1e-9)


def test_double_injection_on_a_known_circuit(tmp_path):
    subprocess.run(["ngspice", "-b", os.path.join(HERE, "cases", "known_loop.sp")],
                   cwd=tmp_path, check=True, capture_output=True)
    voltage = measure.read_columns(str(tmp_path / "known_voltage.txt"))
    current = measure.read_columns(str(tmp_path / "known_current.txt"))
    freq = voltage["frequency"].real
    tv, ti = measure.injection_gains(voltage["v(out)"], voltage["v(fb)"], current["i(vinj)"])
    found = measure.loop_figures(freq, measure.loop_gain(tv, ti))
    s = 2j * np.pi * freq
    load = 10e3 / (1 + s * 10e3 * 1e-12)
    expected = measure.loop_figures(freq, two_pole(freq) * load / (load + 1e3))
    assert found[0] == pytest.approx(expected[0], abs=0.05)
    assert found[1] == pytest.approx(expected[1], rel=0.01)
    assert found[2] == pytest.approx(expected[2], abs=0.3)


def test_trial_crossing_between_nearest_tried_codes():
    codes = [32, 16, 24, 28, 26, 27, 32, 16, 24, 20, 22, 23]
    values = [(c - 26.4) * LSB for c in codes]
    assert measure.trial_crossing(codes, values) == pytest.approx(26.4, abs=1e-9)


def test_trial_crossing_over_a_gap_and_in_either_order():
    # tried codes 23 and 27 only around the crossing: a line between them
    codes, values = [27, 23, 40], [0.3e-3, -0.9e-3, 5e-3]
    assert measure.trial_crossing(codes, values) == pytest.approx(23 + 4 * 0.9 / 1.2, abs=1e-9)
    assert measure.trial_crossing(codes[::-1], values[::-1]) == pytest.approx(26.0, abs=1e-9)


def test_trial_crossing_averages_a_code_tried_twice():
    codes, values = [30, 31, 31], [-0.2e-3, 0.1e-3, 0.3e-3]
    assert measure.trial_crossing(codes, values) == pytest.approx(30 + 0.2 / 0.4, abs=1e-9)


@pytest.mark.parametrize("codes, values", [
    ([10, 20], [-1e-3, -2e-3]),           # never crosses
    ([10, 20], [1e-3, -1e-3]),            # falls with the code
    ([], []),
    ([10, 20], [1e-3]),
])
def test_trial_crossing_fails_without_bracket(codes, values):
    with pytest.raises(measure.MeasureError):
        measure.trial_crossing(codes, values)


def test_rising_edges_interpolated_and_after():
    t = np.arange(0, 1e-6, 10e-9)
    v = np.where((t % 200e-9) >= 100e-9, 1.8, 0.0)
    edges = measure.rising_edges(t, v, 0.9)
    assert edges == pytest.approx([95e-9, 295e-9, 495e-9, 695e-9, 895e-9], abs=1e-12)
    assert measure.rising_edges(t, v, 0.9, after=300e-9) == pytest.approx([495e-9, 695e-9, 895e-9])
    # falling edges are not rising ones
    assert measure.rising_edges(t, 1.8 - v, 0.9)[0] == pytest.approx(195e-9, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_left_of_an_exponential(sign):
    # a tail of 0.1 at the read decaying with 80 ns, seen over two 50 ns intervals
    tau, interval, left = 80e-9, 50e-9, 0.1
    at = sign * left * np.exp(-np.array([0.0, interval, 2 * interval]) / -tau)
    last, previous = at[0] - at[1], at[1] - at[2]
    assert measure.tail_left(last, previous)[0] == pytest.approx(left, rel=1e-9)


def test_tail_left_not_decaying_takes_both_changes():
    # a tail that grows, or changes sign, gets the sum of both changes
    assert measure.tail_left([0.03, 0.02], [0.01, -0.05]) == pytest.approx([0.04, 0.07])
    assert measure.tail_left([0.0], [0.0]) == pytest.approx([0.0])
