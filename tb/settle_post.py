"""settle_post: settling time of the full-scale code steps"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.5 * measure.LSB
GUARD = 10e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "tup", "tdown", "tend")
    wave = measure.read_columns(os.path.join(folder, "settle.txt"))
    t, vd = measure.column(wave, "time"), measure.column(wave, "vd")
    rise = measure.settling_time(t, vd, times["tup"], times["tdown"] - GUARD, BAND)
    fall = measure.settling_time(t, vd, times["tdown"], times["tend"] - GUARD, BAND)
    print(f"settle: 0 -> 63 in {rise * 1e6:.3f} us, 63 -> 0 in {fall * 1e6:.3f} us")
    print(measure.figure("t_us", 1e6 * max(rise, fall)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"settle_post: {err}")
