"""datasheet: curves of the datasheet from a sign-off run, and the area estimate"""

import argparse
import glob
import json
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
from model import remnull  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (5.0, 3.2)
DPI = 100
SWEEP_GUARD = 10e-9
CODE_BITS = ["v(b5)", "v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]
NULL_BITS = ["v(null5)", "v(null4)", "v(null3)", "v(null2)", "v(null1)", "v(null0)"]

# drawn cells' outlines from layout/draw.py, um
DRAWN = {"buf": (115.4, 199.8), "bias": (30.4, 90.7)}
# schematic cells placed twice in the core
COPIES = {"tree": 2, "buf": 2}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"{folder} is missing: the sign-off run holds no {bench} run at {corner}")
    return folder


def transfer(spec):
    """Transistor sweep and fitted model at tt, from the model bench's run."""
    folder = run_folder(spec, "model", "tt")
    times = measure.timing(os.path.join(folder, "timing.txt"), "dwell", "tsweep")
    wave = measure.read_columns(os.path.join(folder, "dc.txt"))
    ends = times["tsweep"] + (np.arange(measure.CODES) + 1) * times["dwell"] - SWEEP_GUARD
    vd = measure.sample(measure.column(wave, "time"), measure.column(wave, "vd"), ends)
    record = json.load(open(os.path.join(folder, "model_parameters.json")))
    p = remnull.Parameters(taps=record["taps"], offset_p=record["offset_p"], offset_n=record["offset_n"],
                           gain_p=record["gain_p"], gain_n=record["gain_n"], trip=tuple(record["trip"]),
                           noise=record["noise"])
    return vd, remnull.transfer(p, tuple(record["point"]))


def plot_transfer(plt, spec, out):
    vd, model = transfer(spec)
    codes = np.arange(measure.CODES)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    upper.plot(codes, 1e3 * vd, "o", markersize=3, label="transistors")
    upper.plot(codes, 1e3 * model, "-", linewidth=1, label="model")
    upper.set_ylabel("Vd (mV)")
    upper.legend(loc="upper left")
    upper.grid(True, alpha=0.3)
    lower.step(codes[1:], measure.dnl(vd), where="mid", label="transistors")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.grid(True, alpha=0.3)
    figure.suptitle("Vd and DNL at tt, 27 C, 1.8 V")
    save(plt, figure, out, "vd_dnl.png")


def plot_loop(plt, spec, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec, "loop", corner)
        voltage = measure.read_columns(os.path.join(folder, "loop_p_voltage.txt"))
        current = measure.read_columns(os.path.join(folder, "loop_p_current.txt"))
        freq = measure.column(voltage, "frequency").real
        tv, ti = measure.injection_gains(measure.column(voltage, "v(outp)"), measure.column(voltage, "v(fbp)"),
                                         measure.column(current, "i(vinjp)"))
        loop = measure.loop_gain(tv, ti)
        angle = np.degrees(np.unwrap(np.angle(loop)))
        angle -= 360.0 * np.round(angle[0] / 360.0)
        gain.semilogx(freq, 20 * np.log10(np.abs(loop)), label=corner)
        phase.semilogx(freq, angle, label=corner)
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="k", linewidth=0.5)
    gain.legend(fontsize=7)
    gain.grid(True, alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, alpha=0.3)
    figure.suptitle("Buffer P's loop gain into its load")
    save(plt, figure, out, "loop.png")


def plot_settle(plt, spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(spec, "settle", corner)
        times = measure.timing(os.path.join(folder, "timing.txt"), "tup", "tdown", "tend")
        wave = measure.read_columns(os.path.join(folder, "settle.txt"))
        t = measure.column(wave, "time")
        window = (t >= times["tup"] - 0.1e-6) & (t <= times["tup"] + 1.0e-6)
        axis.plot(1e6 * (t[window] - times["tup"]), 1e3 * measure.column(wave, "vd")[window], label=corner)
    axis.set_xlabel("time after the code step (us)")
    axis.set_ylabel("Vd (mV)")
    axis.set_title("Full-scale step, code 0 to 63")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    save(plt, figure, out, "settle.png")


def plot_search(plt, spec, out):
    folder = run_folder(spec, "top", "tt")
    times = measure.timing(os.path.join(folder, "timing.txt"), "ttest", "tdrop", "supply")
    wave = measure.read_columns(os.path.join(folder, "top.txt"))
    t = measure.column(wave, "time")
    window = (t >= times["ttest"] - 1e-6) & (t <= times["tdrop"])
    threshold = times["supply"] / 2
    weights = 2 ** np.arange(5, -1, -1)
    code = sum(w * (measure.column(wave, name) > threshold) for w, name in zip(weights, CODE_BITS))
    null = sum(w * (measure.column(wave, name) > threshold) for w, name in zip(weights, NULL_BITS))
    micro = 1e6 * (t[window] - times["ttest"])
    figure, (codes, signals) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    codes.step(micro, code[window], where="post", label="B")
    codes.step(micro, null[window], where="post", label="NULL")
    codes.set_ylabel("code")
    codes.legend(fontsize=7)
    codes.grid(True, alpha=0.3)
    signals.plot(micro, measure.column(wave, "v(cmpclk)")[window] / times["supply"], label="CMPCLK")
    signals.plot(micro, measure.column(wave, "v(done)")[window] / times["supply"] + 1.2, label="DONE")
    signals.set_yticks([])
    signals.set_xlabel("time after TEST rises (us)")
    signals.legend(fontsize=7, loc="upper left")
    figure.suptitle("Null search at tt")
    save(plt, figure, out, "search.png")


def plot_trim(plt, spec, out):
    folders = sorted(glob.glob(os.path.join(spec, "trim", "tt_sample_*")))
    if not folders:
        raise measure.MeasureError(f"no trim samples under {spec}")
    figure, axis = plt.subplots(figsize=SIZE)
    temperatures = np.array([-40, 27, 105])
    styles = {0: ":", 1: "-", 2: "--"}
    for folder in folders:
        values = measure.read_table(os.path.join(folder, "trim_residual.txt"), "residual").reshape(2, 3, 3)
        worse = values[np.argmax(np.max(np.abs(values), axis=(1, 2)))]
        for supply in range(3):
            axis.plot(temperatures, 1e3 * worse[supply], styles[supply], color="C0", alpha=0.4, linewidth=0.8)
    axis.axhline(1.0, color="r", linewidth=0.8)
    axis.axhline(-1.0, color="r", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("trimmed Vd (mV)")
    axis.set_title(f"Residual after trim at 27 C, 1.8 V: {len(folders)} dies at tt\n"
                   "1.6 V dotted, 1.8 V solid, 1.95 V dashed")
    axis.grid(True, alpha=0.3)
    save(plt, figure, out, "trim.png")


def save(plt, figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path}")


def device_area(path):
    """Drawn area of a schematic's devices in um2: MOSFET gates and diffusion, resistors, capacitors."""
    area = 0.0
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 3:
            continue
        values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), "")
        w, length = float(values.get("w", 0)), float(values.get("l", 0))
        count = float(values.get("m", 1)) * float(values.get("mult", 1))
        if "fet" in model:
            area += count * (w * length + float(values.get("ad", 0)) + float(values.get("as", 0)))
        elif "res" in model or "cap" in model:
            area += count * w * length
    return area


def area_estimate():
    """Drawn cells from their outlines; the others from their device area, scaled by the ratio of
    outline to device area that the drawn cells came to."""
    drawn = sum(w * h for w, h in DRAWN.values())
    devices = sum(device_area(os.path.join(ROOT, "cir", f"{cell}.sp")) for cell in DRAWN)
    factor = drawn / devices
    print(f"area: the drawn cells take {factor:.2f} times their devices' area")
    rows = []
    for cell in ("bias", "dac", "tree", "buf", "cmp", "tmux"):
        copies = COPIES.get(cell, 1)
        if cell in DRAWN:
            width, height = DRAWN[cell]
            rows.append((cell, copies, width * height * copies, "drawn"))
        else:
            devices = device_area(os.path.join(ROOT, "cir", f"{cell}.sp"))
            rows.append((cell, copies, factor * devices * copies, "estimate"))
    for cell, copies, area, source in rows:
        print(f"area: {cell:5s} x{copies}  {area:9.0f} um2  {source}")
    print(f"area: analog in all {sum(r[2] for r in rows):.0f} um2")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run of signoff/remnull.toml (holds spec/)")
    parser.add_argument("--out", default=HERE, help="folder for the PNG files")
    args = parser.parse_args()
    spec = os.path.join(args.run, "spec")
    if not os.path.isdir(spec):
        raise measure.MeasureError(f"{spec} is missing")
    plt = pyplot()
    plot_transfer(plt, spec, args.out)
    plot_loop(plt, spec, args.out)
    plot_settle(plt, spec, args.out)
    plot_search(plt, spec, args.out)
    plot_trim(plt, spec, args.out)
    area_estimate()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"datasheet: {err}")
