import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasurementError  # noqa: E402
from measure.statistics import read_figure, summary  # noqa: E402

SCRIPT = ROOT / "benches" / "mismatch.py"


# Summary

@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [3.0, 5.0, 1.0], [5.0, 1.0, 3.0]])
def test_summary_known_answer_in_any_order(values):
    result = summary(values)
    assert result.count == 3
    assert result.worst == 5.0
    assert result.mean == pytest.approx(3.0)
    assert result.sigma == pytest.approx(2.0)


def test_summary_worst_is_largest_not_largest_magnitude():
    assert summary([-8.0, 2.0]).worst == 2.0


@pytest.mark.parametrize("values", [[31.0, 45.0, 38.0], [45.0, 38.0, 31.0]])
def test_summary_worst_of_a_lower_limit_is_smallest(values):
    assert summary(values, lowest=True).worst == 31.0


@pytest.mark.parametrize("values, message", [
    ([], "need at least 2"),
    ([4.0], "need at least 2"),
    ([4.0, float("nan")], "NaN"),
])
def test_summary_refuses_bad_samples(values, message):
    with pytest.raises(MeasurementError, match=message):
        summary(values)


# Figures in logs

def test_read_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd_avg             =  -4.98e-03 from=  2.0e-07 to=  2.1e-07\nidd_ma = 4.9853720000e+00\n")
    assert read_figure(log, "idd_ma") == pytest.approx(4.985372)


@pytest.mark.parametrize("text, message", [
    ("idd_avg = -4.9e-03\n", "0 times"),
    ("idd_ma = 4.9\nidd_ma = 5.0\n", "2 times"),
    ("idd_ma = 4.9x\n", "not a number"),
    ("idd_ma = nan\n", "not finite"),
])
def test_read_figure_refuses_bad_logs(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_figure(log, "idd_ma")


def test_read_figure_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_figure(tmp_path / "run.log", "idd_ma")


# mismatch.py on a small run folder

def sample_folders(folder, offsets=(2.0, 9.0, 4.0), currents=(4.9, 5.0, 5.1)):
    for number, (offset, current) in enumerate(zip(offsets, currents), start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "post.log").write_text(f"lo_leak_dbv = -48.2\noffset_mv = {offset}\n")
        (sample / "run.log").write_text(f"idd_ma = {current}\n")
    (folder / "tt").mkdir()


def run_script(folder, count):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(count)], capture_output=True, text=True)


def test_script_prints_each_figure(tmp_path):
    sample_folders(tmp_path)
    result = run_script(tmp_path, 3)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:5] for line in result.stdout.splitlines()[1:]}
    assert [float(value) for value in rows["offset_mv"]] == pytest.approx([3, 9.0, 5.0, 3.6056], abs=1e-3)
    assert [float(value) for value in rows["idd_ma"]] == pytest.approx([3, 5.1, 5.0, 0.1], abs=1e-3)


def drop_run_log(folder):
    (folder / "tt_sample_2" / "run.log").unlink()


def garble_offset(folder):
    (folder / "tt_sample_3" / "post.log").write_text("offset_mv = 4.O\n")


@pytest.mark.parametrize("damage, count, message", [
    (None, 4, "3 sample folders, expected 4"),
    (drop_run_log, 3, "missing"),
    (garble_offset, 3, "not a number"),
])
def test_script_refuses_bad_folders(tmp_path, damage, count, message):
    sample_folders(tmp_path)
    if damage:
        damage(tmp_path)
    result = run_script(tmp_path, count)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# The I/Q pair's samples

def iq_sample_folders(folder, rejections=(41.0, 33.5, 52.0), phases=(0.4, 1.7, 0.2)):
    for number, (rejection, phase) in enumerate(zip(rejections, phases), start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "post.log").write_text(
            f"gain_balance_db = 0.05\nphase_error_deg = {phase}\nimage_rejection_db = {rejection}\n"
            f"lo_leak_dbv = -70.0\noffset_mv = 3.0\n")
        (sample / "run.log").write_text("idd_ma = 9.7\n")


def test_script_takes_the_least_image_rejection(tmp_path):
    iq_sample_folders(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "3", "iq_mismatch"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:5] for line in result.stdout.splitlines()[1:]}
    assert float(rows["image_rejection_db"][1]) == pytest.approx(33.5)
    assert float(rows["phase_error_deg"][1]) == pytest.approx(1.7)


def test_script_refuses_an_unknown_bench(tmp_path):
    iq_sample_folders(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "3", "nobench"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
