"""offset_post: untrimmed Vd at mid-scale"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

GUARD = 10e-9

# Bound the step from code 31 to 32, in nominal LSB
# The corners move the LSB by -18 to +23 %; a step outside these bounds means the codes did not
# reach the trees, or came in the wrong order.
STEP_BOUNDS = (0.5, 2.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "dwell", "tstep")
    wave = measure.read_columns(os.path.join(folder, "offset.txt"))
    ends = [times["tstep"] - GUARD, times["tstep"] + times["dwell"] - GUARD]
    vd31, vd32 = measure.sample(measure.column(wave, "time"), measure.column(wave, "vd"), ends)
    step = (vd32 - vd31) / measure.LSB
    print("offset: Vd at the end of codes 31 and 32, from offset.txt")
    if not STEP_BOUNDS[0] <= step <= STEP_BOUNDS[1]:
        raise measure.MeasureError(f"the step from code 31 to 32 is {step:.3g} LSB, outside "
                                   f"{STEP_BOUNDS[0]} to {STEP_BOUNDS[1]}")
    print(measure.figure("vd31_mv", 1e3 * vd31))
    print(measure.figure("vd32_mv", 1e3 * vd32))
    print(measure.figure("step_lsb", step))
    print(measure.figure("offset_mv", 1e3 * 0.5 * (vd31 + vd32)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"offset_post: {err}")
