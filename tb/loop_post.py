"""loop_post: loop gain and phase margin of both buffers"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def buffer_loop(folder, side):
    voltage = measure.read_columns(os.path.join(folder, f"loop_{side}_voltage.txt"))
    current = measure.read_columns(os.path.join(folder, f"loop_{side}_current.txt"))
    out, fb, source = f"v(out{side})", f"v(fb{side})", f"i(vinj{side})"
    freq = measure.column(voltage, "frequency").real
    if len(freq) != len(measure.column(current, "frequency")):
        raise measure.MeasureError("the two injection runs differ in frequency")
    tv, ti = measure.injection_gains(
        measure.column(voltage, out), measure.column(voltage, fb), measure.column(current, source)
    )
    return measure.loop_figures(freq, measure.loop_gain(tv, ti))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    sides = sys.argv[1:] or ["p", "n"]
    for side in sides:
        if side not in ("p", "n"):
            raise measure.MeasureError(f"unknown buffer side '{side}'")
    results = {side: buffer_loop(folder, side) for side in sides}
    for side, (gain, unity, margin) in results.items():
        print(f"loop {side}: {gain:.2f} dB, unity gain at {unity / 1e6:.3f} MHz, {margin:.2f} deg")
    print(measure.figure("gain_db", min(r[0] for r in results.values())))
    print(measure.figure("pm_deg", min(r[2] for r in results.values())))
    print(measure.figure("ugf_mhz", min(r[1] for r in results.values()) / 1e6))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"loop_post: {err}")
