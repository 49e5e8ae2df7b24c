"""model_fit: block runs, the fitted model, and its check against the transistors"""

import json
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import measure  # noqa: E402
from model import remnull  # noqa: E402

SWEEP_GUARD = 10e-9
# the comparator deck bisects its trip point within +/-10 mV in 18 steps (76 nV)
TRIP_RANGE = 10e-3
TRIP_STEP = 2 * TRIP_RANGE / 2 ** 18


def body(path):
    """A bench deck without its title line, for a run of its own with the corner's header."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise measure.MeasureError(f"{path}: {err.strerror}") from err
    return "\n".join(lines[1:]).replace("$ROOT", ROOT) + "\n"


def part(name):
    """A block run's circuit and control, without a title."""
    path = os.path.join(HERE, name)
    try:
        return open(path).read()
    except OSError as err:
        raise measure.MeasureError(f"{path}: {err.strerror}") from err


def write_deck(folder, name, title, text):
    path = os.path.join(folder, f"{name}_run.sp")
    with open(path, "w") as deck:
        deck.write(f"remnull model: {title}\n")
        deck.write(f".include {measure.environment('SIGNOFF_HEADER')}\n")
        deck.write(f".include {measure.environment('SIGNOFF_NETLIST')}\n")
        deck.write(text)
        if ".end" not in text.split():
            deck.write(".end\n")
    return path


def simulate(folder, deck):
    """Run ngspice on one deck; its log, or an error on a failed run."""
    print(f"model: ngspice {os.path.basename(deck)}", flush=True)
    log = deck.replace("_run.sp", "_run.log")
    with open(log, "w") as out:
        returncode = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {returncode}; see {log}")
    if errors:
        raise measure.MeasureError(f"ngspice: {errors[0]}; see {log}")
    return log


def grid_index(temperatures, supplies):
    """Grid indices of each row of a block run, which must visit every point."""
    points = [remnull.point(t, s) for t, s in zip(temperatures, supplies)]
    if sorted(set(points)) != sorted((t, s) for t in range(len(remnull.TEMPERATURES))
                                     for s in range(len(remnull.SUPPLIES))):
        raise measure.MeasureError("the block run did not visit every point of the grid once")
    return points


def read_string(path):
    """Tap voltages less VCM at every grid point."""
    wave = measure.read_columns(path)
    temperatures = measure.column(wave, "temperature_c")
    supplies = measure.column(wave, "supply_v")
    if temperatures.size != len(remnull.TEMPERATURES) * len(remnull.SUPPLIES):
        raise measure.MeasureError(f"{path}: expected 9 grid points, got {temperatures.size}")
    taps = np.empty((len(remnull.TEMPERATURES), len(remnull.SUPPLIES), remnull.CODES))
    vcm = measure.column(wave, "v(vcm)")
    for row, at in enumerate(grid_index(temperatures, supplies)):
        taps[at] = [measure.column(wave, f"v(t{k})")[row] - vcm[row] for k in range(remnull.CODES)]
    return taps


def read_buffers(path):
    """Each buffer's offset at VCM and gain over +/-5 mV at every grid point."""
    wave = measure.read_columns(path)
    temperatures = measure.column(wave, "temperature_c")
    supplies = measure.column(wave, "supply_v")
    size = len(remnull.TEMPERATURES) * len(remnull.SUPPLIES)
    if temperatures.size != 3 * size:
        raise measure.MeasureError(f"{path}: expected 3 inputs at 9 grid points, got {temperatures.size} rows")
    vcm = measure.column(wave, "v(vcm)")
    shape = (len(remnull.TEMPERATURES), len(remnull.SUPPLIES))
    figures = {name: np.empty(shape) for name in ("offset_p", "offset_n", "gain_p", "gain_n")}
    for group, at in enumerate(grid_index(temperatures[::3], supplies[::3])):
        rows = slice(3 * group, 3 * group + 3)
        for side in ("p", "n"):
            vin = measure.column(wave, f"v(in{side})")[rows] - vcm[rows]
            vout = measure.column(wave, f"v(out{side})")[rows] - vcm[rows]
            if not (vin[0] < vin[1] < vin[2] or vin[0] > vin[1] > vin[2]) or abs(vin[1]) > 1e-9:
                raise measure.MeasureError(f"{path}: buffer {side.upper()}'s inputs are not -5 mV, 0, +5 mV about VCM")
            figures[f"gain_{side}"][at] = (vout[2] - vout[0]) / (vin[2] - vin[0])
            figures[f"offset_{side}"][at] = vout[1]
    return figures


def read_trip(path):
    """Trip points with SWAP low and high; one at the end of the bisection's range is unknown."""
    trips = (measure.read_scalar(path, "trip_swap0"), measure.read_scalar(path, "trip_swap1"))
    for swap, trip in enumerate(trips):
        if abs(trip) > TRIP_RANGE - TRIP_STEP:
            raise measure.MeasureError(f"{path}: the trip point with SWAP {'high' if swap else 'low'} "
                                       f"ends the bisection at {1e3 * trip:+.3f} mV, its range's end")
    return trips


def fit(folder):
    """Block runs at this corner and the model's parameters from them."""
    simulate(folder, write_deck(folder, "string", "string", part("model_string.sp")))
    simulate(folder, write_deck(folder, "buffer", "buffers", part("model_buffer.sp")))
    comparator = simulate(folder, write_deck(folder, "cmp", "comparator trip points and noise", part("model_cmp.sp")))
    figures = read_buffers(os.path.join(folder, "model_buffer.txt"))
    return remnull.Parameters(taps=read_string(os.path.join(folder, "model_string.txt")),
                              trip=read_trip(comparator),
                              noise=measure.read_scalar(comparator, "noise_v"),
                              **figures)


def sweep(folder):
    """Vd of the whole core at every code: the dc bench's transient, read as dc_post reads it."""
    simulate(folder, write_deck(folder, "sweep", "transistor sweep", body(os.path.join(HERE, "dc.sp"))))
    times = measure.timing(os.path.join(folder, "timing.txt"), "dwell", "tsweep")
    wave = measure.read_columns(os.path.join(folder, "dc.txt"))
    ends = times["tsweep"] + (np.arange(measure.CODES) + 1) * times["dwell"] - SWEEP_GUARD
    return measure.sample(measure.column(wave, "time"), measure.column(wave, "vd"), ends)


def model_error(vd_model, vd_transistor):
    """Worst |model - transistors| over all codes, in LSB of the nominal 312.5 uV."""
    vd_model = measure.check_transfer(vd_model)
    vd_transistor = measure.check_transfer(vd_transistor)
    return float(np.max(np.abs(vd_model - vd_transistor)) / measure.LSB)


def save(folder, p, at):
    """The fitted parameters, for the studies that gather mismatch samples."""
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED") or None,
              "point": list(at), "taps": p.taps.tolist(), "trip": list(p.trip), "noise": p.noise}
    for name in ("offset_p", "offset_n", "gain_p", "gain_n"):
        record[name] = getattr(p, name).tolist()
    with open(os.path.join(folder, "model_parameters.json"), "w") as out:
        json.dump(record, out)


def main():
    folder = measure.environment("SIGNOFF_DIR")
    corner = measure.environment("SIGNOFF_CORNER")
    at = remnull.point(measure.environment("SIGNOFF_TEMP"), measure.environment("SIGNOFF_VDD"))
    p = fit(folder)
    save(folder, p, at)

    vd = remnull.transfer(p, at)
    first, second, code = remnull.null_search(p, at)
    print(f"model: LSB {1e6 * remnull.lsb(vd):.2f} uV, crossing at code {remnull.crossing(vd):.3f}, "
          f"searches end at {first} and {second}, null code {code}")
    print(f"model: buffers' gain {p.gain_p[at]:.6f} and {p.gain_n[at]:.6f}, "
          f"comparator trip {1e6 * p.trip[0]:+.2f} / {1e6 * p.trip[1]:+.2f} uV, noise {1e6 * p.noise:.2f} uV rms")
    print(measure.figure("lsb_uv", 1e6 * remnull.lsb(vd)))
    print(measure.figure("dnl_lsb", float(np.max(np.abs(remnull.dnl(vd))))))
    print(measure.figure("offset_mv", 1e3 * 0.5 * (vd[31] + vd[32])))
    print(measure.figure("cmp_trip_mv", 1e3 * max(p.trip, key=abs)))
    print(measure.figure("cmp_noise_lsb", p.noise / measure.LSB))
    print(measure.figure("null_err_codes", code - remnull.crossing(vd)))
    print(measure.figure("headroom_codes", remnull.headroom(first, second)))

    # the transistor sweep and the trimmed residual belong to the typical corner's rows
    if corner == "tt" and not os.environ.get("SIGNOFF_SEED"):
        trimmed = remnull.residual(p, code)
        print(f"model: trimmed residual with code {code} over the grid from "
              f"{1e3 * trimmed.min():+.4f} to {1e3 * trimmed.max():+.4f} mV")
        print(measure.figure("feedthrough_dbc", remnull.feedthrough_dbc(trimmed)))
        vd_transistor = sweep(folder)
        print(measure.figure("vd_err_lsb", model_error(vd, vd_transistor)))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as err:
        sys.exit(f"model: {err}")
