"""top_post: transfer, power and null search of the whole circuit"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NULL_BITS = ["v(null5)", "v(null4)", "v(null3)", "v(null2)", "v(null1)", "v(null0)"]
SLOT = 1e-6
PASS = 7 * SLOT
GUARD = 10e-9
QUIET = 0.5e-6


def null_word(wave, at, threshold):
    t = measure.column(wave, "time")
    levels = [measure.sample(t, measure.column(wave, name), at)[0] for name in NULL_BITS]
    return measure.word(levels, threshold)


def search(wave, times):
    """c1, c2 and N read from NULL around the rising edge of DONE."""
    t = measure.column(wave, "time")
    threshold = times["supply"] / 2
    after = (t > times["ttest"]) & (measure.column(wave, "v(done)") > threshold)
    if not after.any():
        raise measure.MeasureError("DONE never rose in test mode")
    t_done = t[np.argmax(after)]
    # NULL shows c2 for the slot before DONE and c1 through the pass before that
    c2 = null_word(wave, t_done - SLOT / 2, threshold)
    c1 = null_word(wave, t_done - SLOT - PASS / 2, threshold)
    n = null_word(wave, min(t_done + SLOT / 4, t[-1]), threshold)
    return t_done, c1, c2, n


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "dwell", "tsweep", "ttest", "supply")
    wave = measure.read_columns(os.path.join(folder, "top.txt"))
    t = measure.column(wave, "time")

    # Vd at the end of each code's dwell
    ends = times["tsweep"] + (np.arange(measure.CODES) + 1) * times["dwell"] - GUARD
    vd = measure.sample(t, measure.column(wave, "vd"), ends)
    for code, value in enumerate(vd):
        print(f"code {code:2d}  Vd {value * 1e3:+8.4f} mV")
    crossing = measure.zero_crossing(vd)

    quiet_end = times["ttest"] - GUARD
    current = measure.average(t, measure.column(wave, "supply_current"), quiet_end - QUIET, quiet_end)

    t_done, c1, c2, n = search(wave, times)
    print(f"null search: c1 {c1}, c2 {c2}, N {n}, DONE at {t_done * 1e6:.2f} us, zero crossing {crossing:.3f}")

    print(measure.figure("code_err_lsb", measure.code_error(vd)))
    print(measure.figure("min_step_lsb", measure.min_step(vd)))
    print(measure.figure("power_mw", 1e3 * current * times["supply"]))
    print(measure.figure("null_err_codes", n - crossing))
    print(measure.figure("headroom_codes", min(c1, c2, 63 - c1, 63 - c2)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"top_post: {err}")
