"""dacdnl_post: linearity of the string's mirror-image tap difference"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Hold the halves and the span to the string's working range
# A dead sink leaves the lower half at VCM, and D then steps evenly over half the span: scaled
# to its own span it would pass. The span's range is the model's LSB range, 238 to 400 uV
# (model_lsb), times the 63 steps, rounded out.
HALVES_AGREE = 0.10
SPAN_RANGE = (15e-3, 26e-3)


def read_taps(path):
    """VCM and the taps T0 to T63 from the deck's print listing."""
    centre = measure.read_scalar(path, "v(vcm)")
    taps = np.array([measure.read_scalar(path, f"v(t{k})") for k in range(measure.CODES)])
    return centre, taps


def halves(centre, taps):
    """Drops of the upper half, T63 - VCM, and of the lower, VCM - T0; both must be alive."""
    upper, lower = taps[-1] - centre, centre - taps[0]
    if upper <= 0 or lower <= 0:
        raise measure.MeasureError(
            f"the string carries no current in one half: T63 - VCM {1e3 * upper:.4g} mV, "
            f"VCM - T0 {1e3 * lower:.4g} mV")
    if max(upper, lower) > (1 + HALVES_AGREE) * min(upper, lower):
        raise measure.MeasureError(
            f"the halves disagree by more than {100 * HALVES_AGREE:.0f} %: T63 - VCM "
            f"{1e3 * upper:.4g} mV, VCM - T0 {1e3 * lower:.4g} mV")
    return upper, lower


def difference(taps):
    """D[k] = T[k] - T[63 - k], from -span / 2 to +span / 2."""
    return taps - taps[::-1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    centre, taps = read_taps(os.path.join(folder, "taps.txt"))
    upper, lower = halves(centre, taps)
    d = difference(taps)
    span = measure.span(d)
    if not SPAN_RANGE[0] <= span <= SPAN_RANGE[1]:
        raise measure.MeasureError(
            f"the span of D, {1e3 * span:.4g} mV, lies outside {1e3 * SPAN_RANGE[0]:.0f} to "
            f"{1e3 * SPAN_RANGE[1]:.0f} mV")
    print("dacdnl: the mirror-image tap difference from the operating point in taps.txt")
    print(measure.figure("dnl_lsb", max(abs(x) for x in measure.dnl(d))))
    print(measure.figure("span_mv", 1e3 * span))
    print(measure.figure("upper_mv", 1e3 * upper))
    print(measure.figure("lower_mv", 1e3 * lower))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"dacdnl_post: {err}")
