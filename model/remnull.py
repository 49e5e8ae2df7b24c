"""remnull: behavioural model"""

import math
from dataclasses import dataclass

import numpy as np

CODES = 64
LSB = 312.5e-6
TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (1.6, 1.8, 1.95)
TRIM_POINT = (27.0, 1.8)
TONE = 56e-3


@dataclass
class Parameters:
    """One die at one process corner, from block runs over the trim grid.

    taps[t, s, k]       string tap k less VCM at TEMPERATURES[t], SUPPLIES[s]
    offset_p, offset_n  each buffer's output less VCM with its input at VCM
    gain_p, gain_n      each buffer's small-signal gain about VCM
    trip                comparator input at which Q changes: INA - INB with SWAP low,
                        INB - INA with SWAP high
    noise               comparator input-referred noise, rms
    """

    taps: np.ndarray
    offset_p: np.ndarray
    offset_n: np.ndarray
    gain_p: np.ndarray
    gain_n: np.ndarray
    trip: tuple
    noise: float

    def __post_init__(self):
        grid = (len(TEMPERATURES), len(SUPPLIES))
        self.taps = np.asarray(self.taps, dtype=float)
        if self.taps.shape != grid + (CODES,):
            raise ValueError(f"taps must be {grid + (CODES,)}, not {self.taps.shape}")
        for name in ("offset_p", "offset_n", "gain_p", "gain_n"):
            value = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), grid).copy()
            setattr(self, name, value)
        if len(self.trip) != 2:
            raise ValueError("trip holds one value for each SWAP state")
        if not self.noise >= 0:
            raise ValueError("noise must be zero or positive")


def point(temperature, supply):
    """Index of a grid point."""
    try:
        return TEMPERATURES.index(float(temperature)), SUPPLIES.index(float(supply))
    except ValueError:
        raise ValueError(f"{temperature} C, {supply} V is not on the model's grid "
                         f"({TEMPERATURES} C x {SUPPLIES} V)") from None


def transfer(p, at):
    """Vd at every code: P reads tap k, N reads tap 63 - k, each through its buffer."""
    taps = p.taps[at]
    out_p = p.offset_p[at] + p.gain_p[at] * taps
    out_n = p.offset_n[at] + p.gain_n[at] * taps[::-1]
    return out_p - out_n


def lsb(vd):
    """Mean step of Vd over the whole range."""
    return (vd[-1] - vd[0]) / (CODES - 1)


def dnl(vd):
    """Each step's error in LSB of the mean step."""
    return np.diff(vd) / lsb(vd) - 1.0


def crossing(vd):
    """Code at which Vd crosses zero, interpolated; beyond the ends, extrapolated by the mean step."""
    below = np.nonzero(vd < 0)[0]
    if below.size == 0:
        return -vd[0] / lsb(vd)
    if below[-1] == CODES - 1:
        return CODES - 1 - vd[-1] / lsb(vd)
    k = below[-1]
    return k + (-vd[k]) / (vd[k + 1] - vd[k])


def search(vd, trip, swap, noise=0.0, rng=None):
    """One 6-bit binary search: each trial keeps its bit when Q equals SWAP.
    Q = 1 when Vd exceeds the trip point (SWAP low) or when -Vd does (SWAP high)."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        drawn = rng.normal(0.0, noise) if noise > 0 else 0.0
        signal = vd[trial] if swap == 0 else -vd[trial]
        q = 1 if signal + drawn > trip else 0
        if q == swap:
            code = trial
    return code


def null_code(first, second):
    """Nearest code to the mean crossing, computed in 7 bits and clamped."""
    return min(CODES - 1, (first + second + 2) >> 1)


def null_search(p, at, rng=None):
    """Both passes and the null code: (c1, c2, N). Noise is drawn only when rng is given."""
    vd = transfer(p, at)
    noise = p.noise if rng is not None else 0.0
    first = search(vd, p.trip[0], 0, noise, rng)
    second = search(vd, p.trip[1], 1, noise, rng)
    return first, second, null_code(first, second)


def headroom(first, second):
    """Codes left to the nearer end of the range by either pass."""
    return min(first, second, CODES - 1 - first, CODES - 1 - second)


def residual(p, code):
    """Vd of one code at every grid point after trim: the trimmed residual over supply and temperature."""
    return p.offset_p + p.gain_p * p.taps[:, :, code] - (p.offset_n + p.gain_n * p.taps[:, :, CODES - 1 - code])


def feedthrough_dbc(residual_v, tone=TONE):
    """Carrier feedthrough of a DC residual at the mixer's input against the IF tone's peak."""
    worst = float(np.max(np.abs(residual_v)))
    if worst == 0:
        return -math.inf
    return 20.0 * math.log10(worst / tone)


def nominal():
    """The typical corner at 27 C and 1.8 V without mismatch, from the figures that the model
    bench (tb/model_fit.py) fitted at tt: a linear string, buffers without offset, and the
    comparator's trip point and noise. The logic bench's analog model takes these."""
    step = NOMINAL_LSB / 2
    taps = np.broadcast_to((np.arange(CODES) - 31.5) * step, (len(TEMPERATURES), len(SUPPLIES), CODES))
    p = Parameters(taps=taps, offset_p=0.0, offset_n=0.0, gain_p=1.0, gain_n=1.0,
                   trip=(NOMINAL_TRIP, NOMINAL_TRIP), noise=NOMINAL_NOISE)
    p.vd = transfer(p, point(*TRIM_POINT))
    p.lsb = NOMINAL_LSB
    p.cmp_vos = NOMINAL_TRIP
    p.cmp_noise = NOMINAL_NOISE
    return p


# model bench at tt: lsb_uv 312.17, cmp_trip_mv -0.00103, cmp_noise_lsb 0.04962 (of 312.5 uV)
NOMINAL_LSB = 312.17e-6
NOMINAL_TRIP = -1.03e-6
NOMINAL_NOISE = 0.04962 * LSB
