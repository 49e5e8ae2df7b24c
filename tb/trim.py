"""trim: residual Vd after trim at 27 C, 1.8 V, over supply and temperature"""

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402

# supply-major, then temperature, for the lower and then the upper code
SUPPLIES = (1.6, 1.8, 1.95)
TEMPERATURES = (-40, 27, 105)


def write_deck(folder):
    parts = [
        measure.environment("SIGNOFF_HEADER"),
        measure.environment("SIGNOFF_NETLIST"),
        os.path.join(ROOT, "tb", "fixture.sp"),
        os.path.join(ROOT, "tb", "static.sp"),
        os.path.join(ROOT, "cir", "core.sp"),
        os.path.join(HERE, "trim.sp"),
    ]
    for part in parts:
        if not os.path.isfile(part):
            raise measure.MeasureError(f"{part} is missing")
    path = os.path.join(folder, "trim_run.sp")
    with open(path, "w") as deck:
        deck.write("remnull trim: search at 27 C and residual sweep\n")
        for part in parts:
            deck.write(f".include {part}\n")
        deck.write(".end\n")
    return path


def simulate(folder, deck):
    """Run ngspice on the deck, keeping its log and printing its progress lines as they come."""
    print(f"trim: ngspice {deck}", flush=True)
    log = os.path.join(folder, "trim_run.log")
    errors = []
    with open(log, "w") as out:
        # line-buffer ngspice's output so that each read shows as it is made
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            out.write(line)
            if line.startswith("trim:"):
                print(line.rstrip(), flush=True)
            if line.lstrip().lower().startswith("error"):
                errors.append(line.strip())
        returncode = process.wait()
    if returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {returncode}; see {log}")
    if errors:
        raise measure.MeasureError(f"ngspice: {errors[0]}; see {log}")


def residual(folder):
    """Zero crossing at 27 C, 1.8 V and the worst |Vd| of both codes around it."""
    search = os.path.join(folder, "trim_search.txt")
    lower = measure.read_scalar(search, "lower")
    upper = measure.read_scalar(search, "upper")
    vd_lower = measure.read_scalar(search, "vd_lower")
    vd_upper = measure.read_scalar(search, "vd_upper")
    adjacent = 0 <= lower and upper == lower + 1 and upper <= measure.CODES - 1
    if not adjacent or not vd_lower < 0 <= vd_upper:
        raise measure.MeasureError(
            f"the search ended at codes {lower:g} and {upper:g} with Vd {vd_lower:.3e} and {vd_upper:.3e} V, "
            "which do not bracket the zero crossing")
    crossing = lower + (-vd_lower) / (vd_upper - vd_lower)
    values = measure.read_table(os.path.join(folder, "trim_residual.txt"), "residual")
    if values.size != 2 * len(SUPPLIES) * len(TEMPERATURES):
        raise measure.MeasureError(f"expected 18 residuals, got {values.size}")
    values = values.reshape(2, len(SUPPLIES), len(TEMPERATURES))
    for pair, code in enumerate((int(lower), int(upper))):
        for s, supply in enumerate(SUPPLIES):
            row = "  ".join(f"{t:4d} C {values[pair, s, k] * 1e3:+7.4f} mV" for k, t in enumerate(TEMPERATURES))
            print(f"code {code:2d} at {supply:.2f} V: {row}")
    return crossing, float(np.max(np.abs(values)))


def main():
    folder = measure.environment("SIGNOFF_DIR")
    simulate(folder, write_deck(folder))
    crossing, worst = residual(folder)
    print(f"trim: zero crossing at code {crossing:.3f} at 27 C, 1.8 V")
    print(measure.figure("resid_mv", 1e3 * worst))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"trim: {err}")
