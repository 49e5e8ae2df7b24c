import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from model import remnull, study  # noqa: E402

GRID = (len(remnull.TEMPERATURES), len(remnull.SUPPLIES))
TT = remnull.point(27, 1.8)


def die(shift=0.0, trip=0.0, noise=0.0, drift=0.0):
    """An exact string; buffer P's offset puts the crossing at 31.5 + shift and grows by drift per grid column."""
    taps = np.broadcast_to((np.arange(64) - 31.5) * 156.25e-6, GRID + (64,))
    offset = -shift * 312.5e-6 + drift * (np.arange(3)[:, None] - 1) * np.ones(GRID)
    return remnull.Parameters(taps=taps, offset_p=offset, offset_n=0.0, gain_p=1.0, gain_n=1.0,
                              trip=(trip, trip), noise=noise)


def save(folder, name, corner, seed, p):
    record = {"corner": corner, "seed": seed, "point": list(TT), "taps": p.taps.tolist(),
              "trip": list(p.trip), "noise": p.noise}
    for key in ("offset_p", "offset_n", "gain_p", "gain_n"):
        record[key] = getattr(p, key).tolist()
    os.makedirs(folder / name, exist_ok=True)
    (folder / name / "model_parameters.json").write_text(json.dumps(record))


def test_normal_yield_known_answers():
    assert study.normal_yield(0.0, 1.0, -1.0, 1.0) == pytest.approx(0.6827, abs=1e-4)
    assert study.normal_yield(0.0, 1.0, -3.0, 3.0) == pytest.approx(0.9973, abs=1e-4)
    assert study.normal_yield(2.0, 1.0, -1.0, 1.0) == pytest.approx(0.1573, abs=1e-4)
    assert study.normal_yield(0.5, 0.0, -1.0, 1.0) == 1.0


def test_untrimmed_offset_of_each_die():
    dies = [(1, die(shift=-4.0), TT), (2, die(shift=2.0), TT)]
    assert study.untrimmed(dies) == pytest.approx([1.25e-3, -0.625e-3])


def test_searches_without_noise_give_the_rounded_up_crossing():
    errors, headrooms, codes = study.searches([(1, die(shift=-11.2), TT)], np.random.default_rng(1), draws=3)
    assert codes.tolist() == [[21, 21, 21]]
    assert errors == pytest.approx(np.full((1, 3), 0.7))
    assert headrooms.tolist() == [[20, 20, 20]]


def test_trimmed_residual_takes_the_worst_grid_point():
    p = die(shift=-11.2, drift=0.2e-3)
    worst = study.trimmed([(1, p, TT)], np.array([[21, 20]]))
    assert worst[0, 0] == pytest.approx(0.7 * 312.5e-6 + 0.2e-3)
    assert worst[0, 1] == pytest.approx(0.3 * 312.5e-6 + 0.2e-3)


def test_load_groups_samples_by_corner_and_skips_nominal_runs(tmp_path):
    save(tmp_path, "tt", "tt", None, die())
    save(tmp_path, "tt_sample_1", "tt", "11", die(shift=1.0))
    save(tmp_path, "tt_sample_2", "tt", "12", die(shift=-1.0))
    save(tmp_path, "ss_cold_sample_1", "ss_cold", "21", die())
    samples = study.load(str(tmp_path))
    assert len(samples["tt"]) == 2
    assert len(samples["ss_cold"]) == 1
    with pytest.raises(study.StudyError):
        study.corner(samples, "ss_cold")
    with pytest.raises(study.StudyError):
        study.corner(samples, "ff_cold")


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(study.StudyError):
        study.load(str(tmp_path))
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "model_parameters.json").write_text('{"corner": "tt", "seed": "3", "taps": [1, 2]}')
    with pytest.raises(study.StudyError):
        study.load(str(tmp_path))


def test_feedthrough_study_on_known_dies(tmp_path):
    dies = [(1, die(shift=-11.2), TT), (2, die(shift=-11.4), TT)]
    lines, median = study.feedthrough_report({"tt": dies})
    # N = 21 for both: residuals of 0.7 and 0.9 LSB, -48.2 and -46.0 dBc
    expected = [20 * np.log10(x * 312.5e-6 / 56e-3) for x in (0.7, 0.9)]
    assert median == pytest.approx(np.mean(expected))
    assert lines[0][3].startswith("100.00 %")
    louder = [(1, die(shift=-11.2, drift=0.3e-3), TT), (2, die(shift=-11.2, drift=-0.3e-3), TT)]
    lines, median = study.feedthrough_report({"tt": louder})
    assert median == pytest.approx(20 * np.log10((0.7 * 312.5e-6 + 0.3e-3) / 56e-3))
    assert lines[0][3].startswith("0.00 %")
