"""treesettle_post: settling time of both trees' outputs after the select steps"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.1 * measure.LSB
GUARD = 10e-9

# Hold the last half microsecond of a dwell within a quarter of the band
FLAT_TIME = 0.5e-6
FLAT_SHARE = 0.25

# Expect each tree to move by half the full-scale Vd, 63 taps of 156 uV, within a factor 1.5
STEP = 63 * measure.LSB / 2
STEP_TOLERANCE = 1.5

# Name each tree's output and the sign of its move on the step from code 0 to 63
TREES = {"vp": ("v(vp)", 1), "vn": ("v(vn)", -1)}


def final_value(t, v, t_start, t_end):
    """The value at the end of a dwell, once its last part is shown to be flat."""
    flat_start = t_end - FLAT_TIME
    if flat_start <= t_start:
        raise measure.MeasureError("the dwell is shorter than its flat part")
    part = (t >= flat_start) & (t <= t_end)
    if np.count_nonzero(part) < 3:
        raise measure.MeasureError("too few points in the last part of a dwell")
    movement = float(np.max(v[part]) - np.min(v[part]))
    if movement > FLAT_SHARE * BAND:
        raise measure.MeasureError(
            f"still moving by {movement * 1e6:.2f} uV in the last {FLAT_TIME * 1e6:.2f} us of a dwell")
    return float(np.interp(t_end, t, v))


def check_step(name, before, after, sign):
    """Fail unless a tree moved by about half the full scale, the right way."""
    moved = sign * (after - before)
    if not STEP / STEP_TOLERANCE <= moved <= STEP * STEP_TOLERANCE:
        raise measure.MeasureError(
            f"{name} moved by {sign * moved * 1e3:+.3f} mV, not {sign * STEP * 1e3:+.2f} mV")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "tup", "tdown", "tend")
    wave = measure.read_columns(os.path.join(folder, "treesettle.txt"))
    t = measure.column(wave, "time")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time does not rise")
    tup, tdown, tend = times["tup"], times["tdown"], times["tend"]
    if not 0 < tup < tdown < tend:
        raise measure.MeasureError("the steps are not in order")
    windows = {"up": (tup, tdown - GUARD), "down": (tdown, tend - GUARD)}
    slowest = 0.0
    for tree, (name, sign) in TREES.items():
        v = measure.column(wave, name)
        start = final_value(t, v, 0.0, tup - GUARD)
        finals = {step: final_value(t, v, *window) for step, window in windows.items()}
        check_step(f"{tree} on the step up", start, finals["up"], sign)
        check_step(f"{tree} on the step down", finals["up"], finals["down"], -sign)
        for step, window in windows.items():
            settled = measure.settling_time(t, v, window[0], window[1], BAND)
            print(f"treesettle: {tree} {step}: {1e3 * (finals[step] - v[0]):+.3f} mV from the "
                  f"start, settled in {settled * 1e6:.4f} us")
            slowest = max(slowest, settled)
    print(measure.figure("t_us", 1e6 * slowest))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"treesettle_post: {err}")
