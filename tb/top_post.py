"""top_post: transfer, power and null search of the whole circuit"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NULL_BITS = ["v(null5)", "v(null4)", "v(null3)", "v(null2)", "v(null1)", "v(null0)"]
CODE_BITS = ["v(b5)", "v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]
SLOT = 1e-6
PASS = 7 * SLOT
GUARD = 10e-9
QUIET = 0.5e-6
# the tail left at each read is extrapolated from Vd's changes over the last two 50 ns
LAG = 50e-9
# each trial is read this long before its comparator clock rises
BEFORE_DECISION = 20e-9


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
    if t_done + SLOT / 4 > times["tdrop"]:
        raise measure.MeasureError("DONE rose too late to read N before TEST falls")
    # NULL shows c2 for the slot before DONE and c1 through the pass before that
    c2 = null_word(wave, t_done - SLOT / 2, threshold)
    c1 = null_word(wave, t_done - SLOT - PASS / 2, threshold)
    n = null_word(wave, t_done + SLOT / 4, threshold)
    return t_done, c1, c2, n


def trials(wave, times, t_done):
    """Code and Vd of every trial of both searches, read just before its decision."""
    t = measure.column(wave, "time")
    threshold = times["supply"] / 2
    edges = measure.rising_edges(t, measure.column(wave, "v(cmpclk)"), threshold, after=times["ttest"])
    edges = edges[edges < t_done]
    if len(edges) != 12:
        raise measure.MeasureError(f"expected 12 decisions before DONE, found {len(edges)}")
    at = edges - BEFORE_DECISION
    bits = np.array([measure.sample(t, measure.column(wave, name), at) for name in CODE_BITS])
    codes = [measure.word(bits[:, k], threshold) for k in range(len(at))]
    return codes, measure.sample(t, measure.column(wave, "vd"), at)


def sweep(wave, times):
    """Vd at the end of each code's dwell, and the largest tail left there, in LSB."""
    t = measure.column(wave, "time")
    ends = times["tsweep"] + (np.arange(measure.CODES) + 1) * times["dwell"] - GUARD
    vd = measure.sample(t, measure.column(wave, "vd"), ends)
    before = measure.sample(t, measure.column(wave, "vd"), ends - LAG)
    earlier = measure.sample(t, measure.column(wave, "vd"), ends - 2 * LAG)
    return vd, max(measure.tail_left(vd - before, before - earlier)) / measure.LSB


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"),
                           "dwell", "tsweep", "ttest", "tdrop", "tend", "supply", "sweep")
    wave = measure.read_columns(os.path.join(folder, "top.txt"))
    t = measure.column(wave, "time")

    t_done, c1, c2, n = search(wave, times)
    codes, values = trials(wave, times, t_done)
    from_trials = measure.trial_crossing(codes, values)
    print(f"null search: c1 {c1}, c2 {c2}, N {n}, DONE at {t_done * 1e6:.2f} us")
    print("trials: " + ", ".join(f"{c} ({v * 1e3:+.4f} mV)" for c, v in zip(codes, values)))
    print(f"zero crossing from the trials: {from_trials:.3f}")

    if times["sweep"] > 0.5:
        vd, lag = sweep(wave, times)
        for code, value in enumerate(vd):
            print(f"code {code:2d}  Vd {value * 1e3:+8.4f} mV")
        crossing = measure.zero_crossing(vd)
        print(f"zero crossing from the sweep: {crossing:.3f}")
        current = measure.average(t, measure.column(wave, "supply_current"),
                                  times["tend"] - QUIET, times["tend"] - GUARD)
        print(measure.figure("code_err_lsb", measure.code_error(vd)))
        print(measure.figure("min_step_lsb", measure.min_step(vd)))
        print(measure.figure("settle_lsb", lag))
        print(measure.figure("power_mw", 1e3 * current * times["supply"]))
    else:
        crossing = from_trials
        print("mismatch sample: no sweep, the crossing comes from the trials")

    print(measure.figure("null_err_codes", n - crossing))
    print(measure.figure("headroom_codes", min(c1, c2, 63 - c1, 63 - c2)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"top_post: {err}")
