"""dc_post: linearity and offset of the dc bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

GUARD = 10e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "dwell", "tsweep")
    wave = measure.read_columns(os.path.join(folder, "dc.txt"))
    ends = times["tsweep"] + (np.arange(measure.CODES) + 1) * times["dwell"] - GUARD
    vd = measure.sample(measure.column(wave, "time"), measure.column(wave, "vd"), ends)
    print("dc: Vd at the end of each code's dwell, from dc.txt")
    print(measure.figure("dnl_lsb", max(abs(x) for x in measure.dnl(vd))))
    print(measure.figure("inl_lsb", max(abs(x) for x in measure.inl(vd))))
    print(measure.figure("offset_mv", 1e3 * measure.mid_offset(vd)))
    print(measure.figure("span_mv", 1e3 * measure.span(vd)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"dc_post: {err}")
