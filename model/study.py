"""study: yield and feedthrough of remnull from the model over mismatch samples"""

import argparse
import glob
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from model import remnull  # noqa: E402

DRAWS = 2000
SEED = 8
OFFSET_LIMIT = 5e-3
NULL_LIMIT = 1.0
TRIM_LIMIT = 1e-3
FEEDTHROUGH_LIMIT = -45.0


class StudyError(RuntimeError):
    """Samples that can't be studied."""


def load(folder):
    """Fitted parameters of every mismatch sample under a folder of model bench runs, by corner."""
    samples = {}
    paths = sorted(glob.glob(os.path.join(folder, "**", "model_parameters.json"), recursive=True))
    for path in paths:
        try:
            record = json.load(open(path))
            if not record.get("seed"):
                continue
            p = remnull.Parameters(taps=record["taps"], offset_p=record["offset_p"],
                                   offset_n=record["offset_n"], gain_p=record["gain_p"],
                                   gain_n=record["gain_n"], trip=tuple(record["trip"]),
                                   noise=record["noise"])
            at = tuple(record["point"])
        except (OSError, ValueError, KeyError, TypeError) as err:
            raise StudyError(f"{path}: {err}") from err
        samples.setdefault(record["corner"], []).append((record["seed"], p, at))
    if not samples:
        raise StudyError(f"no mismatch samples of the model bench under {folder}")
    return samples


def corner(samples, name):
    found = samples.get(name, [])
    if len(found) < 2:
        raise StudyError(f"the study needs mismatch samples at {name}, found {len(found)}")
    return found


def normal_yield(mean, sigma, low, high):
    """Share of a normal distribution inside [low, high]."""
    if sigma == 0:
        return float(low <= mean <= high)
    cdf = lambda x: 0.5 * (1.0 + math.erf((x - mean) / (sigma * math.sqrt(2.0))))  # noqa: E731
    return cdf(high) - cdf(low)


def untrimmed(samples):
    """Vd at mid-scale, the mean of codes 31 and 32, of each die."""
    return np.array([0.5 * (vd[31] + vd[32]) for vd in (remnull.transfer(p, at) for _, p, at in samples)])


def searches(samples, rng, draws=DRAWS):
    """N - c0 and headroom of every noisy search, and the null codes, for each die."""
    errors, headrooms, codes = [], [], []
    for _, p, at in samples:
        c0 = remnull.crossing(remnull.transfer(p, at))
        die_errors, die_headroom, die_codes = [], [], []
        for _ in range(draws):
            first, second, code = remnull.null_search(p, at, rng)
            die_errors.append(code - c0)
            die_headroom.append(remnull.headroom(first, second))
            die_codes.append(code)
        errors.append(die_errors)
        headrooms.append(die_headroom)
        codes.append(die_codes)
    return np.array(errors), np.array(headrooms), np.array(codes)


def trimmed(samples, codes):
    """Worst |Vd| over supply and temperature of each die, for each of its null codes."""
    worst = np.empty(codes.shape)
    for die, (_, p, _) in enumerate(samples):
        by_code = {code: np.max(np.abs(remnull.residual(p, code))) for code in set(codes[die])}
        worst[die] = [by_code[code] for code in codes[die]]
    return worst


def percent(share):
    return f"{100.0 * share:.2f} %"


def yield_report(samples):
    rng = np.random.default_rng(SEED)
    lines = []

    cold = corner(samples, "ss_cold")
    offsets = untrimmed(cold)
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    lines.append(("untrimmed Vd at ss_cold", f"{len(cold)} dies",
                  f"mean {1e3 * mean:+.3f} mV, sigma {1e3 * sigma:.3f} mV, mean -/+ 3 sigma "
                  f"{1e3 * (mean - 3 * sigma):+.3f} to {1e3 * (mean + 3 * sigma):+.3f} mV, "
                  f"worst {1e3 * offsets[np.argmax(np.abs(offsets))]:+.3f} mV",
                  f"{np.mean(np.abs(offsets) <= OFFSET_LIMIT) * 100:.0f} % of dies within 5 mV; "
                  f"normal fit {percent(normal_yield(mean, sigma, -OFFSET_LIMIT, OFFSET_LIMIT))}"))

    codes_tt = None
    for name in ("tt", "ss_cold", "ff_cold"):
        if name not in samples:
            continue
        dies = corner(samples, name)
        errors, headrooms, codes = searches(dies, rng)
        inside = np.abs(errors) <= NULL_LIMIT
        lines.append((f"N - c0 at {name}", f"{len(dies)} dies x {DRAWS} searches",
                      f"mean {errors.mean():+.3f}, from {errors.min():+.3f} to {errors.max():+.3f} codes; "
                      f"worst die mean {errors.mean(axis=1)[np.argmax(np.abs(errors.mean(axis=1)))]:+.3f}",
                      f"{percent(inside.mean())} of searches within +/-1 code; "
                      f"{np.mean(inside.all(axis=1)) * 100:.0f} % of dies always"))
        saturated = headrooms == 0
        lines.append((f"search headroom at {name}", f"{len(dies)} dies x {DRAWS} searches",
                      f"least {headrooms.min()} codes, median {np.median(headrooms):.0f}",
                      f"{percent(1.0 - saturated.mean())} of searches with headroom >= 1 code"))
        if name == "tt":
            codes_tt = codes

    if codes_tt is not None:
        dies = corner(samples, "tt")
        worst = trimmed(dies, codes_tt)
        lines.append(("trimmed |Vd| over supply and temperature at tt", f"{len(dies)} dies x {DRAWS} searches",
                      f"median {1e3 * np.median(worst):.3f} mV, 99th percentile {1e3 * np.percentile(worst, 99):.3f} mV, "
                      f"worst {1e3 * worst.max():.3f} mV",
                      f"{percent(np.mean(worst <= TRIM_LIMIT))} of trims within 1 mV; "
                      f"{np.mean((worst <= TRIM_LIMIT).all(axis=1)) * 100:.0f} % of dies always"))
    return lines


def feedthrough_report(samples):
    rng = np.random.default_rng(SEED + 1)
    dies = corner(samples, "tt")
    _, _, codes = searches(dies, rng)
    worst = trimmed(dies, codes)
    dbc = 20.0 * np.log10(np.maximum(worst, 1e-12) / remnull.TONE)
    at_trim = np.empty(codes.shape)
    trim = remnull.point(*remnull.TRIM_POINT)
    for die, (_, p, _) in enumerate(dies):
        at_trim[die] = [abs(remnull.residual(p, code)[trim]) for code in codes[die]]
    dbc_trim = 20.0 * np.log10(np.maximum(at_trim, 1e-12) / remnull.TONE)
    lines = [
        ("feedthrough over supply and temperature", f"{len(dies)} dies x {DRAWS} searches",
         f"median {np.median(dbc):.1f} dBc, 99th percentile {np.percentile(dbc, 99):.1f} dBc, worst {dbc.max():.1f} dBc",
         f"{percent(np.mean(dbc <= FEEDTHROUGH_LIMIT))} of trims at or below -45 dBc"),
        ("feedthrough at the trim point, 27 C, 1.8 V", f"{len(dies)} dies x {DRAWS} searches",
         f"median {np.median(dbc_trim):.1f} dBc, worst {dbc_trim.max():.1f} dBc",
         f"{percent(np.mean(dbc_trim <= FEEDTHROUGH_LIMIT))} of trims at or below -45 dBc"),
    ]
    return lines, float(np.percentile(dbc, 50))


def show(title, lines):
    print(f"study: {title}")
    for name, size, figures, result in lines:
        print(f"  {name} ({size}): {figures}; {result}")


def write_rst(path, title, intro, lines, source, name):
    escape = lambda text: text.replace("|", "\\|")  # noqa: E731
    intro = escape(intro)
    lines = [[escape(cell) for cell in row] for row in lines]
    with open(path, "w") as out:
        out.write(".. Generated by model/study.py from the model bench's mismatch samples; do not edit.\n\n")
        out.write(f"{title}\n{'=' * len(title)}\n\n{intro}\n\n")
        out.write(f"The samples are those of ``make studies`` {name}, read from ``{source}``. "
                  "Each figure comes from the model.\n\n")
        out.write(".. list-table::\n   :header-rows: 1\n\n")
        out.write("   * - quantity\n     - samples\n     - distribution\n     - yield\n")
        for row in lines:
            out.write("".join(f"   {'*' if i == 0 else ' '} - {cell}\n" for i, cell in enumerate(row)))
    print(f"study: wrote {path}")


YIELD_INTRO = (
    "Each die is one mismatch sample of the model bench (tb/model_fit.py), whose parameters come "
    "from that sample's block runs: the string with its source and sink over the trim grid, both "
    "buffers' offset and gain over the same grid, and the comparator's trip points and its noise, "
    "an estimate from .noise (the buffers' output noise, which the comparator also sees, is not "
    "drawn). The untrimmed offset is judged at ss_cold, N - c0 and the search "
    "headroom at tt, ss_cold and ff_cold (where the LSB is smallest), and the trimmed residual at "
    "tt, with the die trimmed at 27 C and 1.8 V to the null code of each of its noisy searches.")

FEEDTHROUGH_INTRO = (
    "The carrier feedthrough is the trimmed residual Vd against the 56 mV peak of the IF tone, "
    "20 log10(|Vd| / 56 mV), at the worst point of the trim grid (-40, 27 and 105 C at 1.6, 1.8 "
    "and 1.95 V). Each die is one mismatch sample at tt, trimmed to the null code of each of its "
    "noisy searches. The model bench prints the figure of the typical die without mismatch.")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=("yield", "feedthrough"))
    parser.add_argument("folder", help="folder of the model bench's mismatch runs")
    parser.add_argument("--samples", type=int, help="mismatch samples that each corner must hold")
    parser.add_argument("--rst", help="write the results as a reStructuredText page")
    parser.add_argument("--name", default="", help="the samples' run, for the page")
    args = parser.parse_args()
    samples = load(args.folder)
    print("study: samples " + ", ".join(f"{name} {len(found)}" for name, found in sorted(samples.items())))
    short = [name for name, found in samples.items() if args.samples and len(found) != args.samples]
    if short:
        raise StudyError(f"expected {args.samples} samples at every corner; {', '.join(short)} differ: "
                         "a sample's block runs failed")
    if args.study == "yield":
        title, intro, lines = "Yield study", YIELD_INTRO, yield_report(samples)
    else:
        title, intro = "Feedthrough study", FEEDTHROUGH_INTRO
        lines, _ = feedthrough_report(samples)
    show(title, lines)
    if args.rst:
        write_rst(args.rst, title, intro, lines, args.folder, args.name)


if __name__ == "__main__":
    try:
        main()
    except StudyError as err:
        sys.exit(f"study: {err}")
