"""Synthetic time grids and post.py runs shared by the test files."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"


def ragged_time(t_start, t_stop, seed=1):
    """Uneven steps of 1 to 5 ps, as ngspice takes them."""
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int((t_stop - t_start) / 1e-12))
    time = t_start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_stop], t_stop)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def tones(time, parts):
    """Sum of peak * cos(2 pi f t + phase) over (f, peak, phase)."""
    return sum(peak * np.cos(2 * np.pi * frequency * time + phase) for frequency, peak, phase in parts)


def wave_text(time, columns):
    names = " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows)
    return f" time {names}\n{body}\n"
