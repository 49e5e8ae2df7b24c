"""tmuxleak_post: the test mux's input leakage when off, once every selection reads its input"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

INPUTS = 4
CODES = [(s1, s0) for s1 in (0, 1) for s0 in (0, 1)]

# Read within 3 uV, from input levels at least 2.5 mV apart
READ_LIMIT = 3e-6
LEVEL_SPACING = 2.5e-3


def fields(line, path):
    """The name=value pairs of one line, values as numbers."""
    pairs = re.findall(r"(\w+)=(\S+)", line)
    words = line.split()[1:]
    if len(pairs) != len(words):
        raise measure.MeasureError(f"{path}: unreadable line '{line.strip()}'")
    return {name: measure._number(value, path) for name, value in pairs}


def read_file(path):
    """Leak lines by (s1, s0, pad) and read lines by (s1, s0)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise measure.MeasureError(f"{path}: {err.strerror}") from err
    leaks, reads = {}, {}
    for line in lines:
        kind = line.split()[0] if line.split() else ""
        if kind in ("", "*"):
            continue
        values = fields(line, path)
        if kind == "leak":
            key = (values.pop("s1"), values.pop("s0"), values.pop("pad"))
            names = [f"i{k}" for k in range(INPUTS)]
            target = leaks
        elif kind == "read":
            key = (values.pop("s1"), values.pop("s0"))
            names = [f"e{k}" for k in range(INPUTS)]
            target = reads
        else:
            raise measure.MeasureError(f"{path}: unknown line '{line.strip()}'")
        if sorted(values) != names:
            raise measure.MeasureError(f"{path}: expected {', '.join(names)} in '{line.strip()}'")
        if key in target:
            raise measure.MeasureError(f"{path}: '{line.strip()}' repeats a state")
        target[key] = np.array([values[name] for name in names])
    return leaks, reads


def check_reads(reads):
    """Fail unless every selection reads its own input, the inputs being told apart."""
    worst = 0.0
    for s1, s0 in CODES:
        if (s1, s0) not in reads:
            raise measure.MeasureError(f"no reading with selection {2 * s1 + s0}")
        errors = reads[(s1, s0)]
        selected = 2 * s1 + s0
        # the pad less each input: differences between inputs are the inputs' own spacing
        spacing = np.abs(errors[:, None] - errors[None, :])[~np.eye(INPUTS, dtype=bool)]
        if spacing.min() < LEVEL_SPACING:
            raise measure.MeasureError(
                f"inputs lie {spacing.min() * 1e3:.3f} mV apart with selection {selected}")
        error = abs(errors[selected])
        nearest = int(np.argmin(np.abs(errors)))
        if nearest != selected:
            raise measure.MeasureError(f"selection {selected} reads input {nearest}")
        if error > READ_LIMIT:
            raise measure.MeasureError(
                f"selection {selected} reads its input {error * 1e6:.2f} uV off")
        print(f"tmuxleak: selection {selected} reads its input {errors[selected] * 1e6:+.3f} uV off")
        worst = max(worst, error)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    leaks, reads = read_file(os.path.join(folder, "tmuxleak.txt"))
    worst_read = check_reads(reads)
    missing = [key for key in [(s1, s0, pad) for s1, s0 in CODES for pad in (0, 1)]
               if key not in leaks]
    if missing:
        raise measure.MeasureError(f"no leakage with selection and pad {missing[0]}")
    currents = np.array(list(leaks.values()))
    for k in range(INPUTS):
        print(f"tmuxleak: input {k} draws at most {np.max(np.abs(currents[:, k])) * 1e12:.2f} pA")
    print(measure.figure("leak_na", float(np.max(np.abs(currents))) * 1e9))
    print(measure.figure("read_uv", worst_read * 1e6))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as err:
        sys.exit(f"tmuxleak_post: {err}")
