"""Tests of tmuxleak_post on synthetic mux readings."""

import pytest

from conftest import run_post

# Levels of the inputs in the reading copy, as the deck sets them about VCM
LEVELS = [7.5e-3, -7.5e-3, 2.5e-3, -2.5e-3]
CODES = [(s1, s0) for s1 in (0, 1) for s0 in (0, 1)]


def leak_line(s1, s0, pad, currents):
    values = " ".join(f"i{k}={i:.6g}" for k, i in enumerate(currents))
    return f"leak s1={s1} s0={s0} pad={pad} {values}"


def read_line(s1, s0, read, offset):
    """The pad less each input, the pad at input 'read' plus offset."""
    pad = LEVELS[read] + offset
    values = " ".join(f"e{k}={pad - level:.6g}" for k, level in enumerate(LEVELS))
    return f"read s1={s1} s0={s0} {values}"


def mux_file(folder, leaks=None, reads=None, offset=-1e-6, drop=None):
    """A run's file: leaks maps (s1, s0, pad) to currents, reads maps (s1, s0) to the input read."""
    lines = ["* tmuxleak: input currents in A with the mux off, pad less each input in V with it on"]
    for s1, s0 in CODES:
        for pad in (0, 1):
            currents = (leaks or {}).get((s1, s0, pad), [1e-12, 2e-12, -1e-12, 3e-12])
            lines.append(leak_line(s1, s0, pad, currents))
        read = (reads or {}).get((s1, s0), 2 * s1 + s0)
        lines.append(read_line(s1, s0, read, offset))
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    (folder / "tmuxleak.txt").write_text("\n".join(lines) + "\n")


def test_tmuxleak_post_known_leak(tmp_path):
    mux_file(tmp_path, leaks={(1, 0, 1): [2e-12, -0.35e-9, 1e-12, 4e-12]})
    code, figures, err = run_post("tmuxleak_post.py", tmp_path)
    assert code == 0, err
    assert figures["leak_na"] == pytest.approx(0.35, rel=1e-4)
    assert figures["read_uv"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)])
def test_tmuxleak_post_takes_worst(tmp_path, first, second):
    # the worst of two inputs, at either pad level, in either order
    mux_file(tmp_path, leaks={(0, 0, 0): [first, 0, 0, 0], (1, 1, 1): [0, 0, 0, -second]})
    code, figures, err = run_post("tmuxleak_post.py", tmp_path)
    assert code == 0, err
    assert figures["leak_na"] == pytest.approx(1e9 * max(first, second), rel=1e-4)


def test_tmuxleak_post_wrong_input_fails(tmp_path):
    # selection 2 wired to input 3
    mux_file(tmp_path, reads={(1, 0): 3})
    code, figures, err = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures
    assert "selection 2 reads input 3" in err


def test_tmuxleak_post_dead_switch_fails(tmp_path):
    # a mux that never conducts leaves the pad at 0 V, 0.6 V from every input
    lines = ["leak s1=%d s0=%d pad=%d i0=0 i1=0 i2=0 i3=0" % (s1, s0, pad)
             for s1, s0 in CODES for pad in (0, 1)]
    lines += ["read s1=%d s0=%d %s" % (s1, s0, " ".join(f"e{k}={-0.6 - level:.6g}"
                                                       for k, level in enumerate(LEVELS)))
              for s1, s0 in CODES]
    (tmp_path / "tmuxleak.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("offset, passes", [(-2.9e-6, True), (-3.2e-6, False), (3.2e-6, False)])
def test_tmuxleak_post_reading_limit(tmp_path, offset, passes):
    mux_file(tmp_path, offset=offset)
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert (code == 0) == passes
    assert bool(figures) == passes


def test_tmuxleak_post_close_levels_fail(tmp_path):
    # inputs 1 mV apart cannot tell a switch on the wrong input from one reading 1 mV off
    mux_file(tmp_path)
    text = (tmp_path / "tmuxleak.txt").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("read"):
            words = line.split()
            e2 = float(words[5].split("=")[1])
            words[6] = f"e3={e2 + 1e-3:.6g}"
            line = " ".join(words)
        lines.append(line)
    (tmp_path / "tmuxleak.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("drop", ["leak s1=1 s0=0 pad=1", "read s1=0 s0=1"])
def test_tmuxleak_post_missing_state_fails(tmp_path, drop):
    mux_file(tmp_path, drop=drop)
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures


def test_tmuxleak_post_missing_file_fails(tmp_path):
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures


def test_tmuxleak_post_garbled_fails(tmp_path):
    mux_file(tmp_path)
    text = (tmp_path / "tmuxleak.txt").read_text().replace("i1=2e-12", "i1=2e-1x", 1)
    (tmp_path / "tmuxleak.txt").write_text(text)
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures


def test_tmuxleak_post_missing_input_fails(tmp_path):
    mux_file(tmp_path)
    text = (tmp_path / "tmuxleak.txt").read_text().replace(" i3=3e-12", "", 1)
    (tmp_path / "tmuxleak.txt").write_text(text)
    code, figures, _ = run_post("tmuxleak_post.py", tmp_path)
    assert code != 0 and not figures
