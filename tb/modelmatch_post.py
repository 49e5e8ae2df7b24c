"""modelmatch_post: the model of one die against its own sweep"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import measure  # noqa: E402
from model import remnull  # noqa: E402

GUARD = 10e-9
FIT_CODES = (10, 53)


def buffer_line(vin, vout, vcm):
    """Offset (output less VCM with the input at VCM) and gain of one buffer from two points."""
    gain = (vout[1] - vout[0]) / (vin[1] - vin[0])
    offset = vout[0] - vcm - gain * (vin[0] - vcm)
    return offset, gain


def parameters(taps, offset_p, gain_p, offset_n, gain_n):
    """The model's parameters of this die, the same at every point of its grid."""
    grid = (len(remnull.TEMPERATURES), len(remnull.SUPPLIES))
    return remnull.Parameters(taps=np.broadcast_to(taps, grid + (remnull.CODES,)),
                              offset_p=offset_p, offset_n=offset_n, gain_p=gain_p,
                              gain_n=gain_n, trip=(0.0, 0.0), noise=0.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "tfit", "tsecond", "dwell",
                           "tsweep", "vcm")
    wave = measure.read_columns(os.path.join(folder, "modelmatch.txt"))
    t = measure.column(wave, "time")
    reads = [times["tfit"] - GUARD, times["tsecond"] - GUARD]

    # read the taps and the buffers at the two fitting codes
    tap_wave = measure.read_columns(os.path.join(folder, "taps.txt"))
    tap_t = measure.column(tap_wave, "time")
    taps = np.array([measure.sample(tap_t, measure.column(tap_wave, f"v(xcore.t{k})"), reads[0])[0]
                     for k in range(remnull.CODES)]) - times["vcm"]
    vp = measure.sample(t, measure.column(wave, "v(xcore.vp)"), reads)
    vn = measure.sample(t, measure.column(wave, "v(xcore.vn)"), reads)
    outp = measure.sample(t, measure.column(wave, "v(outp)"), reads)
    outn = measure.sample(t, measure.column(wave, "v(outn)"), reads)
    for code, p_in, n_in in zip(FIT_CODES, vp, vn):
        tap_p, tap_n = taps[code] + times["vcm"], taps[remnull.CODES - 1 - code] + times["vcm"]
        if abs(p_in - tap_p) > 0.5 * measure.LSB or abs(n_in - tap_n) > 0.5 * measure.LSB:
            raise measure.MeasureError(f"at code {code} the trees do not pass taps {code} and "
                                       f"{remnull.CODES - 1 - code}")
    offset_p, gain_p = buffer_line(vp, outp, times["vcm"])
    offset_n, gain_n = buffer_line(vn, outn, times["vcm"])
    print(f"modelmatch: buffer P offset {1e6 * offset_p:+.2f} uV gain {gain_p:.6f}, "
          f"buffer N offset {1e6 * offset_n:+.2f} uV gain {gain_n:.6f}")

    # build the model's Vd and read the sweep
    p = parameters(taps, offset_p, gain_p, offset_n, gain_n)
    vd_model = remnull.transfer(p, remnull.point(*remnull.TRIM_POINT))
    ends = times["tsweep"] + (np.arange(remnull.CODES) + 1) * times["dwell"] - GUARD
    vd_sweep = measure.check_transfer(measure.sample(t, measure.column(wave, "vd"), ends))
    error = np.abs(measure.check_transfer(vd_model) - vd_sweep) / measure.LSB
    worst = int(np.argmax(error))
    print(f"modelmatch: worst at code {worst}, model {1e3 * vd_model[worst]:+.5f} mV, "
          f"sweep {1e3 * vd_sweep[worst]:+.5f} mV")
    print(measure.figure("offset_p_uv", 1e6 * offset_p))
    print(measure.figure("offset_n_uv", 1e6 * offset_n))
    print(measure.figure("vd_err_lsb", float(error.max())))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as err:
        sys.exit(f"modelmatch_post: {err}")
