"""powerup_post: settling of Vd and the comparator's decisions after power-up"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.5 * measure.LSB
GUARD = 10e-9
# decisions: CLK rises 0.8 us and 1.8 us after the ramp, Q is read 100 ns after CLK falls
DECISIONS = ((1.0e-6, False), (2.0e-6, True))
WELL_BAND = 10e-3


def expected_q(code, swap):
    """Q as the comparator should decide: the sign of Vd with SWAP low, inverted with SWAP high."""
    positive = code > 31
    return positive != swap


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = measure.timing(os.path.join(folder, "timing.txt"), "tramp", "tswap", "tend", "supply",
                           "code")
    code = int(times["code"])
    wave = measure.read_columns(os.path.join(folder, "powerup.txt"))
    t = measure.column(wave, "time")
    vd = measure.column(wave, "vd")
    q = measure.column(wave, "q")
    ramp_end, end = times["tramp"], times["tend"] - GUARD

    # check that the supply reached its corner value
    supply = float(measure.sample(t, measure.column(wave, "supply_node"), end)[0])
    print(f"powerup: VDD {supply:.4f} V at the end, corner value {times['supply']:.4f} V")
    if abs(supply - times["supply"]) > 0.01:
        raise measure.MeasureError(f"VDD ends at {supply:.4f} V, not at {times['supply']:.4f} V")

    # report the bias and well levels, each below VDD or above ground as it is set
    for name, below_supply in (("nw", True), ("nwc", True), ("pb", True), ("nb", False)):
        level = measure.column(wave, name)
        settled = measure.settling_time(t, level, ramp_end, end, WELL_BAND)
        final = float(measure.sample(t, level, end)[0])
        if below_supply:
            shown = f"VDD - {name.upper()} {supply - final:.4f} V"
        else:
            shown = f"{name.upper()} {final:.4f} V"
        print(f"powerup: {shown}, within 10 mV of it {settled * 1e6:.3f} us after the ramp")

    # settle Vd to its code's value, before the swap switch kicks it
    before_swap = times["tswap"] - GUARD
    settled = measure.settling_time(t, vd, ramp_end, before_swap, BAND)
    final = float(measure.sample(t, vd, before_swap)[0])
    nominal = (code - 31.5) * measure.LSB
    print(f"powerup: code {code}, Vd {final * 1e3:.4f} mV (nominal {nominal * 1e3:.4f} mV), "
          f"within 0.5 LSB {settled * 1e6:.3f} us after the ramp")
    if settled == 0.0:
        # report the supply at which Vd had already come up
        since = measure.settling_time(t, vd, t[0], before_swap, BAND)
        level = float(measure.sample(t, measure.column(wave, "supply_node"), since)[0])
        print(f"powerup: Vd within 0.5 LSB from {since * 1e6:.3f} us into the ramp on, "
              f"at VDD {level:.3f} V")

    # compare with the same code from an operating point
    reference_wave = measure.read_columns(os.path.join(folder, "reference.txt"))
    reference_t = measure.column(reference_wave, "time")
    reference = float(measure.sample(reference_t, measure.column(reference_wave, "vd"),
                                     reference_t[-1])[0])
    level_error = (final - reference) / measure.LSB
    print(f"powerup: Vd from an operating point {reference * 1e3:.4f} mV, the powered-up Vd "
          f"{level_error:+.4f} LSB from it")

    # count the decisions that disagree with the code
    threshold = times["supply"] / 2
    wrong = 0
    for delay, swap in DECISIONS:
        level = float(measure.sample(t, q, ramp_end + delay)[0])
        want = expected_q(code, swap)
        right = (level > threshold) == want
        wrong += 0 if right else 1
        print(f"powerup: decision at {delay * 1e6:.1f} us after the ramp, SWAP {int(swap)}: "
              f"Q {level:.3f} V, expected {int(want)}, {'right' if right else 'wrong'}")

    print(measure.figure("t_us", 1e6 * settled))
    print(measure.figure("vd_mv", 1e3 * final))
    print(measure.figure("level_err_lsb", abs(level_error)))
    print(measure.figure("wrong_decisions", wrong))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"powerup_post: {err}")
