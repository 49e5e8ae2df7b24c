"""dc_post: linearity and offset of the dc bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vd = measure.read_table(os.path.join(folder, "vd.txt"), "vd")
    print("dc: Vd at 64 codes read from vd.txt")
    print(measure.figure("dnl_lsb", max(abs(x) for x in measure.dnl(vd))))
    print(measure.figure("inl_lsb", max(abs(x) for x in measure.inl(vd))))
    print(measure.figure("offset_mv", 1e3 * measure.mid_offset(vd)))
    print(measure.figure("span_mv", 1e3 * measure.span(vd)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"dc_post: {err}")
