import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.lo_drive import DriveLevel, drive_gains, drive_loss_db, staircase_windows  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402
from tests.runs import figures, ragged_time, run_post  # noqa: E402

EMFS = [0.2, 0.283, 0.4, 0.566]
# IF peak over RF pin peak in each window, unequal so that a swapped window shows
RATIOS = [2.0, 4.5, 5.6, 6.0]
PIN_PEAK = 5e-3
WINDOWS = staircase_windows(200e-9, 210e-9, 30e-9, 4)


def staircase(stop=300e-9, ratios=RATIOS):
    """RF pin and differential IF, with each window's gain holding from just after the previous window."""
    time = ragged_time(195e-9, stop)
    gain = np.full_like(time, ratios[0])
    for (_, previous_stop), ratio in zip(WINDOWS, ratios[1:]):
        gain[time > previous_stop + 1e-9] = ratio
    pin = PIN_PEAK * np.cos(2 * np.pi * 2.4e9 * time + 0.3)
    output = 0.01 + gain * PIN_PEAK * np.cos(2 * np.pi * 1e8 * time + 1.2) + 2e-3 * np.cos(2 * np.pi * 2.3e9 * time)
    return time, pin, output


# Windows

def test_windows_follow_the_step():
    assert WINDOWS[0] == pytest.approx((200e-9, 210e-9))
    assert WINDOWS[3] == pytest.approx((290e-9, 300e-9))


@pytest.mark.parametrize("arguments, message", [
    ((210e-9, 200e-9, 30e-9, 4), "empty"),
    ((200e-9, 210e-9, 5e-9, 4), "overlap"),
    ((200e-9, 210e-9, 30e-9, 0), "at least one"),
    ((200e-9, float("nan"), 30e-9, 4), "finite"),
])
def test_windows_refuse_bad_staircase(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        staircase_windows(*arguments)


# Gains and loss

def test_gain_of_each_level():
    time, pin, output = staircase()
    levels = drive_gains(time, pin, output, 2.4e9, 2.3e9, EMFS, WINDOWS)

    assert [level.emf for level in levels] == EMFS
    for level, ratio in zip(levels, RATIOS):
        assert level.gain_db == pytest.approx(20 * math.log10(ratio), abs=0.02)


def test_loss_is_gain_at_nominal_minus_gain_three_db_lower():
    time, pin, output = staircase()
    levels = drive_gains(time, pin, output, 2.4e9, 2.3e9, EMFS, WINDOWS)
    assert drive_loss_db(levels, 0.4) == pytest.approx(20 * math.log10(5.6 / 4.5), abs=0.02)


def test_loss_picks_levels_by_emf_not_position():
    levels = [DriveLevel(0.283, 10.0), DriveLevel(0.4, 12.5), DriveLevel(0.566, 13.0)]
    assert drive_loss_db(levels, 0.4) == pytest.approx(2.5)
    # More LO giving less gain is a negative loss
    levels = [DriveLevel(0.283, 12.5), DriveLevel(0.4, 10.0)]
    assert drive_loss_db(levels, 0.4) == pytest.approx(-2.5)


def test_loss_needs_both_levels():
    with pytest.raises(MeasurementError, match="0.2832"):
        drive_loss_db([DriveLevel(0.2, 8.0), DriveLevel(0.4, 12.0)], 0.4)


def test_gains_refuse_truncated_staircase():
    time, pin, output = staircase(stop=295e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        drive_gains(time, pin, output, 2.4e9, 2.3e9, EMFS, WINDOWS)


@pytest.mark.parametrize("emfs, message", [
    (EMFS[:3], "3 LO levels against 4 windows"),
    ([0.566, 0.4, 0.283, 0.2], "rise"),
    ([0.2, 0.283, -0.4, 0.566], "positive"),
    ([], "no LO levels"),
])
def test_gains_refuse_bad_levels(emfs, message):
    time, pin, output = staircase()
    with pytest.raises(MeasurementError, match=message):
        drive_gains(time, pin, output, 2.4e9, 2.3e9, emfs, WINDOWS)


# post.py on a small run folder

PARAMS = ("bench lo_drive\nf_lo 2.3e9\nf_rf 2.4e9\nt_start 200e-9\nt_stop 210e-9\nt_step 30e-9\n"
          "lo_emf 0.2\nlo_emf 0.283\nlo_emf 0.4\nlo_emf 0.566\n")


def lo_drive_folder(folder, stop=300e-9):
    time, pin, output = staircase(stop)
    rows = np.column_stack([time, pin, 0.38 + output / 2, 0.38 - output / 2])
    body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows)
    (folder / "wave.txt").write_text(" time v(rf) v(if_p) v(if_n)\n" + body + "\n")
    (folder / "params.txt").write_text(PARAMS)


def test_post_lo_drive(tmp_path):
    lo_drive_folder(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {f"gain_{round(emf * 1e3)}_db": 20 * math.log10(ratio) for emf, ratio in zip(EMFS, RATIOS)}
    expected["lo_loss_db"] = 20 * math.log10(5.6 / 4.5)
    found = figures(result.stdout)
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.02), name


def replace_params(old, new):
    def damage(folder):
        (folder / "params.txt").write_text(PARAMS.replace(old, new))
    return damage


def cut_wave(folder):
    lo_drive_folder(folder, stop=280e-9)


@pytest.mark.parametrize("damage, message", [
    (replace_params("lo_emf 0.566\n", ""), "past the last of 3 windows"),
    (replace_params("t_step 30e-9\n", ""), "needs t_step"),
    (replace_params("t_step 30e-9", "t_step 3O"), "not a number"),
    (replace_params("lo_emf 0.283", "lo_emf 0.25"), "0.2832"),
    (replace_params("t_step", "t_stp"), "unknown key"),
    (cut_wave, "truncated"),
])
def test_post_lo_drive_bad_folders(tmp_path, damage, message):
    lo_drive_folder(tmp_path)
    damage(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}
