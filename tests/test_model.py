import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))
import measure  # noqa: E402
import model_fit  # noqa: E402
from model import remnull  # noqa: E402

GRID = (len(remnull.TEMPERATURES), len(remnull.SUPPLIES))
TT = remnull.point(27, 1.8)


def linear(lsb=312.5e-6, shift=0.0, **buffers):
    """A die whose string is exact, Vd crossing zero at code 31.5 + shift by buffer P's offset."""
    taps = (np.arange(remnull.CODES) - 31.5) * lsb / 2
    settings = dict(offset_p=0.0, offset_n=0.0, gain_p=1.0, gain_n=1.0, trip=(0.0, 0.0), noise=0.0)
    settings.update(buffers)
    settings["offset_p"] = settings["offset_p"] - shift * lsb
    return remnull.Parameters(taps=np.broadcast_to(taps, GRID + (remnull.CODES,)), **settings)


# the model's equations

def test_linear_string_gives_the_nominal_transfer():
    vd = remnull.transfer(linear(), TT)
    assert vd[0] == pytest.approx(-31.5 * 312.5e-6)
    assert vd[63] == pytest.approx(31.5 * 312.5e-6)
    assert remnull.lsb(vd) == pytest.approx(312.5e-6)
    assert np.max(np.abs(remnull.dnl(vd))) < 1e-9


def test_buffer_offsets_enter_with_their_signs():
    vd = remnull.transfer(linear(offset_p=1e-3, offset_n=0.25e-3), TT)
    assert 0.5 * (vd[31] + vd[32]) == pytest.approx(0.75e-3)


def test_buffer_gain_scales_the_step():
    vd = remnull.transfer(linear(gain_p=0.5, gain_n=0.5), TT)
    assert remnull.lsb(vd) == pytest.approx(156.25e-6)


def test_crossing_is_interpolated():
    assert remnull.crossing(remnull.transfer(linear(shift=-11.2), TT)) == pytest.approx(20.3)
    assert remnull.crossing(remnull.transfer(linear(shift=40), TT)) == pytest.approx(71.5)


def test_search_returns_the_floor_of_the_crossing_and_n_rounds_up():
    p = linear(shift=-11.2)
    assert remnull.null_search(p, TT) == (20, 20, 21)


def test_comparator_trip_point_cancels_in_n():
    p = linear(shift=-11.2, trip=(3 * 312.5e-6, 3 * 312.5e-6))
    assert remnull.null_search(p, TT) == (23, 17, 21)
    p = linear(shift=-11.2, trip=(-3 * 312.5e-6, -3 * 312.5e-6))
    assert remnull.null_search(p, TT) == (17, 23, 21)


def test_both_passes_at_the_top_clamp_to_63():
    p = linear(shift=40)
    first, second, code = remnull.null_search(p, TT)
    assert (first, second, code) == (63, 63, 63)
    assert remnull.headroom(first, second) == 0


def test_headroom_takes_the_nearer_end_in_either_order():
    assert remnull.headroom(5, 40) == 5
    assert remnull.headroom(40, 5) == 5
    assert remnull.headroom(60, 30) == 3
    assert remnull.headroom(30, 60) == 3


def test_noise_spreads_n_only_with_a_generator():
    p = linear(shift=-11.0, noise=0.3 * 312.5e-6)
    assert remnull.null_search(p, TT) == remnull.null_search(p, TT)
    rng = np.random.default_rng(1)
    codes = {remnull.null_search(p, TT, rng)[2] for _ in range(200)}
    assert len(codes) > 1


def test_feedthrough_of_the_residual():
    assert remnull.feedthrough_dbc(np.array([5.6e-3, -0.1e-3])) == pytest.approx(-20.0)
    assert remnull.feedthrough_dbc(np.array([-0.1e-3, -0.56e-3])) == pytest.approx(-40.0)
    assert remnull.feedthrough_dbc(np.array([0.315e-3])) == pytest.approx(-45.0, abs=0.01)


def test_residual_follows_temperature():
    p = linear()
    scale = np.array([0.944, 1.0, 1.075])[:, None, None]
    p.taps = p.taps * scale
    trimmed = remnull.residual(p, 32)
    assert trimmed[0, 1] == pytest.approx(0.944 * 156.25e-6)
    assert trimmed[2, 1] == pytest.approx(1.075 * 156.25e-6)


def test_points_off_the_grid_are_refused():
    with pytest.raises(ValueError):
        remnull.point(85, 1.8)
    with pytest.raises(ValueError):
        linear(trip=(0.0,))


# the bench's readers

def write_table(path, names, rows):
    with open(path, "w") as out:
        for row in [names] + rows:
            out.write(" ".join(str(x) for x in row) + "\n")


def grid_rows():
    return [(t, s) for t in remnull.TEMPERATURES for s in remnull.SUPPLIES]


def test_string_reader_takes_taps_about_vcm(tmp_path):
    names = ["temperature_c", "supply_v", "v(vcm)"] + [f"v(t{k})" for k in range(64)]
    rows = [[t, s, 0.6] + [0.6 + (k - 31.5) * 156e-6 * (1 + t / 1000) for k in range(64)] for t, s in grid_rows()]
    path = tmp_path / "model_string.txt"
    write_table(path, names, rows[::-1])
    taps = model_fit.read_string(str(path))
    assert taps[remnull.point(105, 1.6)][63] == pytest.approx(31.5 * 156e-6 * 1.105)
    assert taps[remnull.point(-40, 1.95)][0] == pytest.approx(-31.5 * 156e-6 * 0.96)


def test_string_reader_needs_every_point(tmp_path):
    names = ["temperature_c", "supply_v", "v(vcm)"] + [f"v(t{k})" for k in range(64)]
    rows = [[t, s, 0.6] + [0.6] * 64 for t, s in grid_rows()]
    rows[3] = rows[2]
    path = tmp_path / "model_string.txt"
    write_table(path, names, rows)
    with pytest.raises(measure.MeasureError):
        model_fit.read_string(str(path))


def test_buffer_reader_takes_offset_and_gain(tmp_path):
    names = ["temperature_c", "supply_v", "v(vcm)", "v(inp)", "v(outp)", "v(inn)", "v(outn)"]
    rows = []
    for t, s in grid_rows():
        for x in (-5e-3, 0.0, 5e-3):
            rows.append([t, s, 0.6, 0.6 + x, 0.6 + 2e-6 + 0.999 * x, 0.6 - x, 0.6 - 7e-6 - 0.5 * x])
    path = tmp_path / "model_buffer.txt"
    write_table(path, names, rows)
    figures = model_fit.read_buffers(str(path))
    assert figures["offset_p"][TT] == pytest.approx(2e-6)
    assert figures["offset_n"][TT] == pytest.approx(-7e-6)
    assert figures["gain_p"][TT] == pytest.approx(0.999)
    assert figures["gain_n"][TT] == pytest.approx(0.5)


def test_missing_or_garbled_block_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_fit.read_string(str(tmp_path / "none.txt"))
    path = tmp_path / "model_buffer.txt"
    path.write_text("temperature_c supply_v v(vcm)\n27 1.8 zero\n")
    with pytest.raises(measure.MeasureError):
        model_fit.read_buffers(str(path))
    log = tmp_path / "cmp.log"
    log.write_text("trip_swap0 = 1e-6\n")
    with pytest.raises(measure.MeasureError):
        model_fit.read_trip(str(log))


def test_model_error_is_the_worst_code_in_either_order():
    reference = (np.arange(64) - 31.5) * 312.5e-6
    other = reference.copy()
    other[10] += 31.25e-6
    other[50] -= 62.5e-6
    assert model_fit.model_error(other, reference) == pytest.approx(0.2)
    assert model_fit.model_error(reference, other) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        model_fit.model_error(reference[:63], reference[:63])


def test_trip_point_at_the_bisections_end_fails(tmp_path):
    log = tmp_path / "cmp.log"
    log.write_text("trip_swap0 = -4.2e-4\ntrip_swap1 = 3.1e-4\n")
    assert model_fit.read_trip(str(log)) == pytest.approx((-4.2e-4, 3.1e-4))
    log.write_text("trip_swap0 = 0.00999996\ntrip_swap1 = 3.1e-4\n")
    with pytest.raises(measure.MeasureError):
        model_fit.read_trip(str(log))
    log.write_text("trip_swap0 = 1e-6\ntrip_swap1 = -0.00999996\n")
    with pytest.raises(measure.MeasureError):
        model_fit.read_trip(str(log))
