"""measure: figures from ngspice output"""

import math
import os
import re

import numpy as np

LSB = 312.5e-6
CODES = 64


class MeasureError(RuntimeError):
    """A figure that can't be measured from what the simulation wrote."""


def environment(name):
    """A setting that signoff gives a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this bench through signoff")
    return value


def read_table(path, name):
    """Values of one vector from an ngspice 'print' listing (Index / name columns)."""
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from err
    values = {}
    in_table = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["Index", name]:
            in_table = True
            continue
        if in_table and fields and fields[0].isdigit():
            if len(fields) != 2:
                raise MeasureError(f"{path}: unreadable row '{line.strip()}'")
            values[int(fields[0])] = _number(fields[1], path)
    if not values:
        raise MeasureError(f"{path}: no listing of '{name}'")
    if sorted(values) != list(range(len(values))):
        raise MeasureError(f"{path}: rows of '{name}' are missing")
    return np.array([values[i] for i in range(len(values))])


def read_scalar(path, name):
    """One value printed by ngspice as 'name = value'."""
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from err
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one value of '{name}', found {len(found)}")
    return _number(found[0], path)


def read_columns(path):
    """Columns of an ngspice 'wrdata' file written with wr_vecnames and wr_singlescale.
    A complex vector fills two columns of the same name (real, imaginary)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from err
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: row of {len(fields)} values under {len(names)} names")
        rows.append([_number(f, path) for f in fields])
    data = np.array(rows)
    columns = {}
    i = 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            columns[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            if names[i] in columns:
                raise MeasureError(f"{path}: column '{names[i]}' appears twice")
            columns[names[i]] = data[:, i]
            i += 1
    return columns


def column(wave, name):
    """One column of read_columns' result, by name."""
    if name not in wave:
        raise MeasureError(f"no column '{name}' among {sorted(wave)}")
    return wave[name]


def _number(text, path):
    try:
        value = float(text)
    except ValueError as err:
        raise MeasureError(f"{path}: '{text}' is not a number") from err
    if not math.isfinite(value):
        raise MeasureError(f"{path}: non-finite value '{text}'")
    return value


def check_transfer(vd):
    vd = np.asarray(vd, dtype=float)
    if vd.shape != (CODES,):
        raise MeasureError(f"expected {CODES} codes, got {vd.size}")
    if not np.all(np.isfinite(vd)):
        raise MeasureError("transfer holds non-finite values")
    return vd


def span(vd):
    vd = check_transfer(vd)
    return vd[-1] - vd[0]


def measured_lsb(vd):
    step = span(vd) / (CODES - 1)
    if step <= 0:
        raise MeasureError("Vd falls from code 0 to code 63")
    return step


def dnl(vd):
    """Each step's error, in LSB of the measured span."""
    return np.diff(check_transfer(vd)) / measured_lsb(vd) - 1.0


def inl(vd):
    """End-point INL at each code, in LSB of the measured span."""
    vd = check_transfer(vd)
    line = vd[0] + np.arange(CODES) * measured_lsb(vd)
    return (vd - line) / measured_lsb(vd)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def mid_offset(vd):
    """Untrimmed offset: the mean of Vd at codes 31 and 32."""
    vd = check_transfer(vd)
    return 0.5 * (vd[31] + vd[32])


def code_error(vd, lsb=LSB):
    """Worst |Vd - (code - 31.5) LSB| over all codes, in LSB."""
    vd = check_transfer(vd)
    ideal = (np.arange(CODES) - 31.5) * lsb
    return float(np.max(np.abs(vd - ideal)) / lsb)


def min_step(vd):
    """Least step between adjacent codes, in LSB of the measured span."""
    return float(np.min(np.diff(check_transfer(vd))) / measured_lsb(vd))


def zero_crossing(vd):
    """Code at which Vd crosses zero, by linear interpolation between the codes around it."""
    vd = check_transfer(vd)
    below = vd < 0
    if below.all() or not below.any():
        raise MeasureError("Vd does not cross zero inside the code range")
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(crossings) != 1 or np.any(below[crossings[0] + 1:]):
        raise MeasureError("Vd crosses zero more than once")
    k = crossings[0]
    return float(k + (-vd[k]) / (vd[k + 1] - vd[k]))


def trial_crossing(codes, values):
    """Code at which Vd crosses zero, interpolated between the tried codes nearest to zero on
    either side. A code tried twice counts with the mean of its readings."""
    codes = np.asarray(codes, dtype=int)
    values = np.asarray(values, dtype=float)
    if codes.size == 0 or codes.shape != values.shape:
        raise MeasureError("no tried codes, or codes and values of different lengths")
    tried = sorted(set(codes.tolist()))
    means = {code: float(np.mean(values[codes == code])) for code in tried}
    below = [code for code in tried if means[code] < 0]
    above = [code for code in tried if means[code] >= 0]
    if not below or not above:
        raise MeasureError("the tried codes do not bracket Vd's zero crossing")
    lower, upper = max(below), min(above)
    if lower > upper:
        raise MeasureError("Vd is not monotonic over the tried codes")
    return float(lower + (upper - lower) * (-means[lower]) / (means[upper] - means[lower]))


def rising_edges(t, v, threshold, after=None):
    """Times at which v rises through threshold, linearly interpolated, optionally after a time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > threshold
    k = np.nonzero(~above[:-1] & above[1:])[0]
    edges = t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    if after is not None:
        edges = edges[edges > after]
    return edges


def tail_left(last, previous):
    """What is left of a settling tail after the last of two equal intervals, from the changes
    over both: last r / (1 - r) with r = last / previous for a geometric decay, and the sum of
    both changes where the tail is not yet decaying that way (growing, or of changing sign)."""
    last = np.atleast_1d(np.asarray(last, dtype=float))
    previous = np.atleast_1d(np.asarray(previous, dtype=float))
    left = np.abs(last) + np.abs(previous)
    decaying = (last * previous > 0) & (np.abs(last) < np.abs(previous))
    ratio = np.abs(last[decaying]) / np.abs(previous[decaying])
    left[decaying] = np.abs(last[decaying]) * ratio / (1 - ratio)
    return left


def sample(t, v, at):
    """Values of v at the times 'at', linearly interpolated; every time must lie inside t."""
    t = np.asarray(t, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError("a sample time lies outside the simulated time")
    return np.interp(at, t, v)


def settling_time(t, v, t_step, t_end, band):
    """Time from t_step until v last leaves band around its value at t_end. The value at t_end
    stands for the final value, so a wave still moving in the last tenth of the window fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t_step < t_end <= t[-1]:
        raise MeasureError("step window lies outside the simulated time")
    final = float(np.interp(t_end, t, v))
    window = (t >= t_step) & (t <= t_end)
    times = t[window]
    error = v[window] - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # interpolate the last exit from the band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    edge = band if e0 > 0 else -band
    settled = float(t0 + (t1 - t0) * (e0 - edge) / (e0 - e1))
    if settled > t_step + 0.9 * (t_end - t_step):
        raise MeasureError("not settled before the last tenth of the window")
    return settled - t_step


def word(bits, threshold):
    """Integer from logic levels, most significant bit first."""
    value = 0
    for level in bits:
        value = 2 * value + (1 if level > threshold else 0)
    return value


def average(t, v, t0, t1):
    """Time average of v over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("averaging window lies outside the simulated time")
    grid = np.linspace(t0, t1, 2001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t1 - t0))


def loop_gain(tv, ti):
    """Middlebrook's double injection: loop gain from the voltage and current loop gains."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def injection_gains(v_driver, v_load, i_source):
    """Voltage loop gain -V(driver)/V(load) from the voltage run; current loop gain from the
    current run, where i_source is the current through the injection source (load to driver)
    with 1 A injected into the load side."""
    tv = -np.asarray(v_driver, dtype=complex) / np.asarray(v_load, dtype=complex)
    i = np.asarray(i_source, dtype=complex)
    ti = i / (1.0 - i)
    return tv, ti


def loop_figures(freq, t):
    """DC gain in dB, unity-gain frequency and phase margin of a loop gain t(f)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(t)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    k = below[0]
    # interpolate the crossing on log frequency and log magnitude
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 20 * np.log10(magnitude[0]), float(unity), float(180.0 + phase_at)


def figure(name, value):
    """One figure line as signoff reads it."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def timing(path, *names):
    """The named values of the deck's timing line (name = value pairs)."""
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from err
    pairs = dict(re.findall(r"(\w+)\s*=\s*(\S+)", text))
    missing = [name for name in names if name not in pairs]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {name: _number(pairs[name], path) for name in names}
