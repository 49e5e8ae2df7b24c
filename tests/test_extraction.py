"""Tests of the drawn cells' extraction and of the make targets that build it."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

# The buffer's input pair, as layout/buf.py draws it: 48 fingers and two end dummies, 26.25 um
# wide, between 27 TAIL strips 0.30 um long, the outer two the dummies' own
PAIR_STRIPS = 27
STRIP_AREA = 0.30 * 26.25


def extracted(cell):
    """The merged extraction of one cell, built by make if it is missing or stale."""
    result = subprocess.run(["make", "-s", f"build/extracted_merged/{cell}.spice"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return open(os.path.join(ROOT, "build", "extracted_merged", f"{cell}.spice")).read()


def devices(text):
    """Each device line: nodes, model and parameters."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()[1:]
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words if "=" not in word]
        found.append((nodes[:-1], nodes[-1], params))
    return found


def test_pair_tail_junction_is_counted_once():
    print("extraction: buffer pair's source junction against its drawn strips")
    pair = [(nodes, params) for nodes, model, params in devices(extracted("buf"))
            if "fet" in model and nodes[1] in ("INP", "INM")]
    assert len(pair) == 2, pair
    tail = {nodes[2] for nodes, _ in pair}
    assert len(tail) == 1
    area = sum(float(params["as"]) * float(params.get("m", 1)) for _, params in pair)
    drawn = PAIR_STRIPS * STRIP_AREA
    print(f"extraction: TAIL junction {area:.1f} um2 of {drawn:.1f} um2 drawn")
    assert 0.85 * drawn <= area <= drawn


def test_no_shorted_dummy_is_kept():
    for cell in ("buf", "bias"):
        for nodes, model, params in devices(extracted(cell)):
            if "fet" in model:
                assert len(set(nodes[:3])) > 1, f"{cell}: shorted device {nodes} kept"


def test_sim_builds_the_extraction_in_a_fresh_clone(tmp_path):
    # make sim in a clone with no build folder must draw and extract every cell first
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", ROOT, str(clone)], check=True)
    for path in ("layout", "Makefile", "cir", "rtl"):
        source = os.path.join(ROOT, path)
        target = clone / path
        if os.path.isdir(source):
            shutil.rmtree(target, ignore_errors=True)
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    assert not (clone / "build").exists()
    result = subprocess.run(["make", "-n", "sim"], cwd=clone, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    cells = sorted(re.sub(r"\.py$", "", name) for name in os.listdir(clone / "layout")
                   if name.endswith(".py") and name != "devices.py")
    assert len(cells) >= 2
    for cell in cells:
        assert f"layout/{cell}.py" in result.stdout
        assert f"CELLS={cell} " in result.stdout
    assert result.stdout.index("layout/extract.tcl") < result.stdout.index("signoff sim")
