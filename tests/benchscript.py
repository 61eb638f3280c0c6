"""Bench script helpers: a bench's own .control block run by ngspice on a synthetic circuit."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def control_block(bench):
    """The bench's .control ... .endc block, as the deck has it."""
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, f"{bench} has no .control block"
    return match.group(0)


def run(tmp_path, circuit, control):
    """ngspice on the synthetic circuit with the bench's script, one thread: (exit code, printed text)."""
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH: the bench scripts cannot be tested")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "synthetic.sp"
    deck.write_text("* synthetic circuit for a bench script\n" + circuit + "\n" + control + ".end\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=120, env=env)
    return done.returncode, done.stdout + done.stderr


def printed(log, name):
    """The last 'name = number' that the script printed, or None."""
    hits = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})", log)
    return float(hits[-1]) if hits else None


def pwl(corners):
    """A PWL(...) value from (time, volt) pairs."""
    return "PWL(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in corners) + ")"


def stop_at(seconds, condition="1"):
    """An element with no solution after the given time (where the condition, an expression of node
    voltages, is true): the transient stops there with 'timestep too small'."""
    return (f"Bstop xstop 0 I = (time > {seconds:.9g}) && ({condition}) ? (v(xstop)*v(xstop) + 1) : 0\n"
            "Rstop xstop 0 1\n")
