"""Tests of the trim bench's search and sweep, run on an ideal stub core, and of its reading."""

import os

import numpy as np
import pytest

import measure
import trim
from conftest import HERE, ROOT

LSB = measure.LSB
STUB = os.path.join(HERE, "cases", "stub_trim_core.sp")
SUPPLIES = np.array(trim.SUPPLIES)
TEMPERATURES = np.array(trim.TEMPERATURES)
SUPPLY_GAIN = 1e-3
TEMPERATURE_GAIN = -2e-6


def run_bench(tmp_path, crossing, lsb=LSB):
    """Run tb/trim.sp on the stub core with the given transfer; return the trim folder."""
    stub = open(STUB).read()
    stub = stub.replace("crossing=27.3 lsb=312.5u", f"crossing={crossing} lsb={lsb}")
    (tmp_path / "stub.sp").write_text(stub)
    parts = [os.path.join(ROOT, "tb", "fixture.sp"), os.path.join(ROOT, "tb", "static.sp"),
             str(tmp_path / "stub.sp"), os.path.join(ROOT, "tb", "trim.sp")]
    deck = tmp_path / "deck.sp"
    deck.write_text("trim on a stub core\n.param vdd=1.8 vcm=0.6\n"
                    + "".join(f".include {part}\n" for part in parts) + ".end\n")
    trim.simulate(str(tmp_path), str(deck))
    return str(tmp_path)


def stub_vd(code, crossing, lsb=LSB):
    """Vd of the stub core at every supply and temperature, supply-major."""
    return ((code - crossing) * lsb + SUPPLY_GAIN * (SUPPLIES[:, None] - 1.8)
            + TEMPERATURE_GAIN * (TEMPERATURES[None, :] - 27)).ravel()


@pytest.mark.parametrize("crossing, lsb, lower", [
    (27.3, LSB, 27),          # from code 32 downwards
    (40.7, 0.9 * LSB, 40),    # upwards
    (26.99, LSB, 26),         # 3 uV above zero counts as above it
    (45.5, 0.3 * LSB, 45),    # a slope far below the nominal LSB
    (0.4, 1.2 * LSB, 0),      # at the lower end
    (62.6, LSB, 62),          # at the upper end
])
def test_bench_finds_codes_and_sweeps_both(tmp_path, crossing, lsb, lower):
    folder = run_bench(tmp_path, crossing, lsb)
    search = os.path.join(folder, "trim_search.txt")
    assert measure.read_scalar(search, "lower") == lower
    assert measure.read_scalar(search, "upper") == lower + 1
    expected = np.concatenate([stub_vd(lower, crossing, lsb), stub_vd(lower + 1, crossing, lsb)])
    values = measure.read_table(os.path.join(folder, "trim_residual.txt"), "residual")
    assert values == pytest.approx(expected, abs=1e-9)
    found, worst = trim.residual(folder)
    assert found == pytest.approx(crossing, abs=1e-5)
    assert worst == pytest.approx(np.max(np.abs(expected)), abs=1e-9)


@pytest.mark.parametrize("crossing", [-0.5, 63.8])
def test_bench_without_crossing_fails(tmp_path, crossing):
    with pytest.raises(measure.MeasureError):
        run_bench(tmp_path, crossing)


def search_file(folder, lower, upper, vd_lower, vd_upper):
    (folder / "trim_search.txt").write_text(
        f"lower = {lower:.6e}\nupper = {upper:.6e}\nvd_lower = {vd_lower:.6e}\nvd_upper = {vd_upper:.6e}\n")


def residual_file(folder, values):
    rows = "\n".join(f"{i}\t{v:.9e}\t" for i, v in enumerate(values))
    (folder / "trim_residual.txt").write_text(f"Index   residual\n{'-' * 40}\n{rows}\n")


@pytest.mark.parametrize("lower, upper, vd_lower, vd_upper", [
    (-1, 0, -0.1 * LSB, 0.9 * LSB),   # below code 0
    (63, 64, -0.1 * LSB, 0.0),        # above code 63
])
def test_residual_codes_out_of_range_fail(tmp_path, lower, upper, vd_lower, vd_upper):
    search_file(tmp_path, lower, upper, vd_lower, vd_upper)
    residual_file(tmp_path, np.zeros(18))
    with pytest.raises(measure.MeasureError):
        trim.residual(str(tmp_path))


def test_residual_garbled_fails(tmp_path):
    search_file(tmp_path, 27, 28, -0.1 * LSB, 0.9 * LSB)
    residual_file(tmp_path, np.zeros(18))
    text = (tmp_path / "trim_residual.txt").read_text().replace("0.000000000e+00", "0.0000x0000e+00", 1)
    (tmp_path / "trim_residual.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        trim.residual(str(tmp_path))


@pytest.mark.parametrize("name", ["trim_search.txt", "trim_residual.txt"])
def test_residual_missing_file_fails(tmp_path, name):
    search_file(tmp_path, 27, 28, -0.1 * LSB, 0.9 * LSB)
    residual_file(tmp_path, np.zeros(18))
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        trim.residual(str(tmp_path))
