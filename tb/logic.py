"""logic: sequencer bench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

CODES = 64
SEQ = os.path.join(ROOT, "rtl", "seq.sv")
BENCH = os.path.join(HERE, "logic", "seq_tb.sv")
ANALOG = os.path.join(HERE, "logic", "analog_model.sv")
RESET = os.path.join(HERE, "logic", "reset_tb.sv")

# latch valid 2 ns after CMPCLK rises; late: 150 ns, inside the clock after the strobe
VALID_NS = 2.0
LATE_NS = 150.0

# comparator noise seed of the first case; each case has its own
SEED = 20250

# crossing c0 of Vd in codes: the whole range, both ends and beyond them
SWEEP = (-2.5, 0.3, 0.8, 1.6, 7.3, 12.7, 19.2, 25.1, 36.6, 44.4, 50.9, 57.3, 61.7, 62.4, 62.9, 63.3, 66.0)

# crossing c0 and comparator offset v, in codes: pass 1 crosses at c0 - v, pass 2 at c0 + v
OFFSETS = (
    (25.1, 2.6),
    (25.1, -2.6),
    (40.3, 6.4),
    (12.2, -9.7),
    (44.3, 17.9),    # c2 = 62 while the last B of pass 2 is 63
    (18.7, -19.2),   # pass 2 ends at 0 while its last B is 1
    (5.3, 8.2),      # pass 1 ends at 0
    (3.2, -6.1),     # pass 2 ends at 0
    (58.4, -7.9),    # pass 1 ends at 63
    (60.2, 5.5),     # pass 2 ends at 63
    (70.0, 2.0),     # both end at 63: N must be 63, not 0
    (-4.0, -1.5),    # both end at 0
)

# the same with the latch valid only in the clock after the strobe
LATE = ((25.1, 2.6), (44.3, 17.9), (12.2, -9.7))

# Noisy cases put each pass's crossing on a code, where noise alone decides that code's trial.
# Every other trial of the pass is a whole LSB or more from the crossing, ten standard deviations
# at the budget of 0.1 LSB rms, so noise moves the pass's result by one code at most. With pass 1
# tying at code a and pass 2 at code b, c1 is a or a - 1 and c2 is b or b - 1; for a + b even, N
# is then c0 or c0 + 1, where c0 = (a + b) / 2. Hence the bound |N - c0| <= 1, which the
# search meets with both passes at their upper codes; the bench also holds each pass within one
# code of its noise-off value, over REPEATS searches.
NOISY = ((25, 25), (38, 44))
REPEATS = 40

# TEST dropped, or RST_N asserted, at a point of the search: 0 settle, 1..12 a strobe, 13 hold
ABORTS = (0, 3, 9, 12, 13)
RESETS = (0, 2, 7, 12, 13)
POINT_CASE = (40.3, -3.4)

NORMAL_CODES = (0, 63, 32, 21, 42, 1, 62, 31, 0)


class LogicError(RuntimeError):
    """A check that could not run."""


def load_model():
    """The project's Python model, model/remnull.py."""
    if not os.path.isfile(os.path.join(ROOT, "model", "remnull.py")):
        raise LogicError(f"{ROOT}/model/remnull.py is missing")
    from model import remnull
    return remnull


@dataclass
class Case:
    kind: str
    name: str
    vd: np.ndarray
    vos: float
    noise: float = 0.0
    valid_ns: float = VALID_NS
    repeats: int = 1
    at: int = 0
    seed: int = SEED
    c1: int = 0
    c2: int = 0
    n: int = 0
    c0: float = 0.0


def search(vd, vos, swap):
    """One pass of the binary search as specified: keep a bit when Q equals SWAP."""
    code = 0
    for k in range(5, -1, -1):
        trial = code | 1 << k
        difference = -vd[trial] if swap else vd[trial]
        q = difference + vos > 0.0
        if q == swap:
            code = trial
    return code


def null_code(c1, c2):
    """Nearest code to the mean crossing, clamped to 63."""
    return min(CODES - 1, (c1 + c2 + 2) >> 1)


def crossing(vd, lsb):
    """Zero crossing of a rising Vd table in codes, extended beyond the ends with the LSB."""
    if vd[0] >= 0.0:
        return -vd[0] / lsb
    if vd[-1] < 0.0:
        return CODES - 1 - vd[-1] / lsb
    upper = int(np.argmax(vd >= 0.0))
    return upper - vd[upper] / (vd[upper] - vd[upper - 1])


def level(vd, lsb, code):
    """Vd at a fractional code, extended beyond the ends with the LSB."""
    if code < 0:
        return vd[0] + code * lsb
    if code > CODES - 1:
        return vd[-1] + (code - CODES + 1) * lsb
    return float(np.interp(code, np.arange(CODES), vd))


def make_case(kind, name, vd, vos, **fields):
    """A case with its noise-off reference."""
    vd = np.asarray(vd, dtype=float)
    if vd.shape != (CODES,):
        raise LogicError(f"case {name}: Vd table of shape {vd.shape}, not {CODES} codes")
    c1 = search(vd, vos, False)
    c2 = search(vd, vos, True)
    return Case(kind, name, vd, vos, c1=c1, c2=c2, n=null_code(c1, c2), **fields)


def cases(model):
    """The case list from the model's parameters."""
    for name in ("vd", "lsb", "cmp_vos", "cmp_noise"):
        if not hasattr(model, name):
            raise LogicError(f"the model's parameters have no '{name}'")
    vd = np.asarray(model.vd, dtype=float)
    lsb = float(model.lsb)
    if not (np.all(np.isfinite(vd)) and np.isfinite([lsb, model.cmp_vos, model.cmp_noise]).all() and lsb > 0):
        raise LogicError("the model's Vd table, LSB, offset or noise is not a finite number")

    def shifted(c0):
        return vd - level(vd, lsb, c0)

    # nominal table and offset
    c0 = crossing(vd, lsb)
    found = [make_case("search", "nominal", vd, model.cmp_vos, c0=c0),
             make_case("search", "nominal_offset_4.3", vd, model.cmp_vos + 4.3 * lsb, c0=c0)]
    # shifted crossings and offsets
    for c0 in SWEEP:
        found.append(make_case("search", f"c0_{c0:g}", shifted(c0), 0.0, c0=c0))
    for c0, v in OFFSETS:
        found.append(make_case("search", f"c0_{c0:g}_v_{v:g}", shifted(c0), v * lsb, c0=c0))
    for c0, v in LATE:
        found.append(make_case("search", f"late_c0_{c0:g}_v_{v:g}", shifted(c0), v * lsb, c0=c0,
                               valid_ns=LATE_NS))
    # ties on codes a and b: Vd(a) + Vos = 0 and Vd(b) - Vos = 0
    for a, b in NOISY:
        table = vd - (vd[a] + vd[b]) / 2
        vos = (vd[b] - vd[a]) / 2
        found.append(make_case("noisy", f"tie_{a}_{b}", table, vos, noise=float(model.cmp_noise),
                               repeats=REPEATS, c0=(a + b) / 2))
    # aborts and resets mid-search
    c0, v = POINT_CASE
    for at in ABORTS:
        found.append(make_case("abort", f"c0_{c0:g}_v_{v:g}", shifted(c0), v * lsb, at=at, c0=c0))
    for at in RESETS:
        found.append(make_case("reset", f"c0_{c0:g}_v_{v:g}", shifted(c0), v * lsb, at=at, c0=c0))
    for index, case in enumerate(found):
        case.seed = SEED + index
    reach(found)
    return found


def reach(found):
    """Fail unless the exact cases end passes at both ends and clamp N."""
    exact = [case for case in found if case.kind == "search"]
    wanted = {
        "pass 1 at 0": any(case.c1 == 0 and case.c2 > 0 for case in exact),
        "pass 2 at 0": any(case.c2 == 0 and case.c1 > 0 for case in exact),
        "pass 1 at 63": any(case.c1 == 63 and case.c2 < 63 for case in exact),
        "pass 2 at 63": any(case.c2 == 63 and case.c1 < 63 for case in exact),
        "both at 63": any(case.c1 == case.c2 == 63 for case in exact),
        "both at 0": any(case.c1 == case.c2 == 0 for case in exact),
    }
    missing = [name for name, met in wanted.items() if not met]
    if missing:
        raise LogicError("the cases no longer reach " + ", ".join(missing) + " with this Vd table")


def write_parameters(path, lsb, found, normal_codes=NORMAL_CODES):
    """The bench's parameter file: records read by seq_tb.sv with $fscanf."""
    with open(path, "w") as out:
        out.write(f"lsb {lsb:.17e}\n")
        out.write(f"normal {len(normal_codes)} " + " ".join(str(code) for code in normal_codes) + "\n")
        for case in found:
            out.write(f"case {case.kind} {case.name} {case.vos:.17e} {case.noise:.17e} {case.valid_ns:g} "
                      f"{case.repeats} {case.at} {case.seed} {case.c1} {case.c2} {case.n} {case.c0:.6f}\n")
            for start in range(0, CODES, 8):
                out.write(" ".join(f"{value:.17e}" for value in case.vd[start:start + 8]) + "\n")
        out.write(f"end {len(found)}\n")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def compile_bench(folder, top, sources, image):
    """Compile with iverilog; any error or unsupported construct fails."""
    sources = [os.path.abspath(source) for source in sources]
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"{source} is missing")
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", os.path.abspath(image)] + sources
    print(f"logic: iverilog {top}", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    for line in messages.splitlines():
        print(f"logic: {line}", flush=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog {top} exited with {result.returncode}")
    if "sorry" in messages:
        raise LogicError(f"iverilog {top} does not support a construct it was given")


def simulate(folder, image, log, arguments=()):
    """Run vvp, keeping its log and echoing each line as it comes."""
    command = [tool("vvp"), "-n", os.path.abspath(image)] + list(arguments)
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    print(f"logic: vvp {os.path.basename(image)}", flush=True)
    lines = []
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, text=True, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        for line in process.stdout:
            out.write(line)
            lines.append(line.rstrip("\n"))
            # the figures are printed once, by this script
            if " = " not in line:
                print(f"logic: {line.rstrip()}", flush=True)
        returncode = process.wait()
    if returncode != 0:
        raise LogicError(f"vvp {os.path.basename(image)} exited with {returncode}; see {log}")
    return lines


def read_count(lines, name):
    """The one 'name = N' line of a bench's output."""
    pattern = re.compile(rf"^{re.escape(name)} = (\d+)$")
    found = [int(match.group(1)) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise LogicError(f"{len(found)} '{name} = N' lines in the bench output, not one")
    return found[0]


def read_failures(lines, cases_written):
    """Failed checks, cross-checked against the FAIL lines and the cases run."""
    failures = read_count(lines, "failures")
    failed = sum(1 for line in lines if line.startswith("FAIL"))
    if failed != failures:
        raise LogicError(f"the bench reports {failures} failures but prints {failed} FAIL lines")
    pattern = re.compile(r"^cases run (\d+), checks (\d+)$")
    summary = [match for match in map(pattern.match, lines) if match]
    if len(summary) != 1:
        raise LogicError("no 'cases run' line in the bench output")
    cases_run, checks = int(summary[0].group(1)), int(summary[0].group(2))
    if cases_run != cases_written:
        raise LogicError(f"the bench ran {cases_run} of {cases_written} cases")
    printed = sum(1 for line in lines if line.startswith(("pass ", "FAIL ")))
    if printed != checks or checks == 0:
        raise LogicError(f"the bench counts {checks} checks but prints {printed}")
    return failures


def read_unknowns(lines):
    """Unknown output bits, cross-checked against the FAIL lines."""
    unknowns = read_count(lines, "reset_unknowns")
    if any(line.startswith("FAIL") for line in lines) != (unknowns > 0):
        raise LogicError("the reset test's FAIL lines disagree with its count")
    if not any(line.startswith("pass ") or line.startswith("FAIL ") for line in lines):
        raise LogicError("the reset test printed no checks")
    return unknowns


def run_bench(folder, found, lsb, seq=SEQ):
    """Failed checks of the self-checking bench on the given cases."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    parameters = os.path.join(folder, "logic_parameters.txt")
    write_parameters(parameters, lsb, found)
    image = os.path.join(folder, "seq_tb.vvp")
    compile_bench(folder, "seq_tb", [seq, ANALOG, BENCH], image)
    lines = simulate(folder, image, os.path.join(folder, "seq_tb.log"), [f"+parameters={parameters}"])
    return read_failures(lines, len(found))


def run_reset(folder, seq=SEQ):
    """Unknown output bits after reset."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "reset_tb.vvp")
    compile_bench(folder, "reset_tb", [seq, RESET], image)
    lines = simulate(folder, image, os.path.join(folder, "reset_tb.log"))
    return read_unknowns(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: SIGNOFF_DIR is not set: run this bench through signoff, or set it to a folder")
    try:
        model = load_model().nominal()
        print(f"logic: model LSB {model.lsb * 1e6:.1f} uV, Vos {model.cmp_vos * 1e6:.1f} uV, "
              f"noise {model.cmp_noise * 1e6:.1f} uV rms", flush=True)
        found = cases(model)
        failures = run_bench(folder, found, float(model.lsb))
        unknowns = run_reset(folder)
    except LogicError as err:
        sys.exit(f"logic: {err}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
