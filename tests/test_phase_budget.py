import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasurementError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import phase_budget  # noqa: E402

SCRIPT = ROOT / "benches" / "phase_budget.py"


def write_run(root, corner, sink, added, current_ma, phase_deg):
    folder = root / corner / "spec" / "iq_phase_step" / f"{corner}_q_sink_{sink}_x_added_{added}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"idd_ma = 9.7\ni_sw_qp_ma = {current_ma}\n")
    (folder / "post.log").write_text(f"gain_i_db = 16.5\nphase_signed_deg = {phase_deg}\n")


# Slope

@pytest.mark.parametrize("points", [[(0.99, -0.2), (1.01, 0.2)], [(1.01, 0.2), (0.99, -0.2)]])
def test_slope_known_answer_in_either_order(points):
    degrees, current = phase_budget.slope(points)
    assert current == pytest.approx(1.0)
    assert degrees == pytest.approx(0.2)


def test_slope_keeps_the_sign():
    degrees, _ = phase_budget.slope([(0.99, 0.3), (1.01, -0.3)])
    assert degrees == pytest.approx(-0.3)


@pytest.mark.parametrize("points", [[(1.0, 0.1)], [(1.0, 0.1), (1.0, 0.2)], [(0.9, 0.1), (1.0, 0.2), (1.1, 0.3)]])
def test_slope_needs_two_different_steps(points):
    with pytest.raises(MeasurementError):
        phase_budget.slope(points)


@pytest.mark.parametrize("text, value", [("0.0", 0.0), ("30f", 30e-15), ("0.1p", 100e-15)])
def test_farads(text, value):
    assert phase_budget.farads(text) == pytest.approx(value)


def test_farads_refuses_garble():
    with pytest.raises(MeasurementError):
        phase_budget.farads("sixtyf")


# Whole script

def test_table_of_two_corners(tmp_path):
    write_run(tmp_path, "tt", "-8.66u", "60f", 0.8474, -0.1)
    write_run(tmp_path, "tt", "8.66u", "60f", 0.8647, 0.1)
    write_run(tmp_path, "ss_cold", "-8.66u", "0.0", 0.7424, -0.05)
    write_run(tmp_path, "ss_cold", "8.66u", "0.0", 0.7597, 0.05)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {tuple(line.split()[:2]): float(line.split()[-1]) for line in result.stdout.splitlines()[1:]}
    assert rows[("tt", "60")] == pytest.approx(0.2 / 0.0173 * 0.85605 / 100, rel=1e-3)
    assert rows[("ss_cold", "0")] == pytest.approx(0.1 / 0.0173 * 0.75105 / 100, rel=1e-3)


def test_missing_step_fails(tmp_path):
    write_run(tmp_path, "tt", "-8.66u", "60f", 0.8474, -0.1)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "expected 2" in result.stderr


def test_phase_missing_from_a_log_fails(tmp_path):
    write_run(tmp_path, "tt", "-8.66u", "60f", 0.8474, -0.1)
    write_run(tmp_path, "tt", "8.66u", "60f", 0.8647, 0.1)
    next(tmp_path.rglob("post.log")).write_text("gain_i_db = 16.5\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "phase_signed_deg" in result.stderr


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no iq_phase_step runs" in result.stderr
