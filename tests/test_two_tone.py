import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasurementError  # noqa: E402
from measure.two_tone import check_slopes, level  # noqa: E402
from tests.runs import figures, ragged_time, tones, wave_text  # noqa: E402

POST = ROOT / "benches" / "two_tone.py"
F_ONE, F_TWO = 2.40e9, 2.41e9
T_START, T_STOP = 200e-9, 300e-9
# Output of each tone at -30 dBm, and the intercept that sets its products
FUNDAMENTAL = 0.06
IIP3_DBM = -6.5


def products(tone_dbm, iip3_dbm=IIP3_DBM, slope=3.0, lower_offset_db=0.0):
    """Peaks at the output for a chain whose gain is flat: each product lies 2 (IIP3 - P) below its tone."""
    fundamental = FUNDAMENTAL * 10 ** ((tone_dbm + 30) / 20)
    upper = FUNDAMENTAL * 10 ** ((-30 + 30) / 20) * 10 ** (-(iip3_dbm + 30) / 10)
    upper *= 10 ** ((slope * (tone_dbm + 30)) / 20)
    lower = upper * 10 ** (lower_offset_db / 20)
    return {"f1": fundamental, "f2": fundamental, "lower": lower, "upper": upper}


def output(f_lo, peaks, seed=3, floor=1e-7):
    """IF output with each RF tone or product at |f_rf - f_lo|, over a small seeded noise floor."""
    time = ragged_time(150e-9, T_STOP, seed=seed)
    rf = {"f1": F_ONE, "f2": F_TWO, "lower": 2 * F_ONE - F_TWO, "upper": 2 * F_TWO - F_ONE}
    signal = tones(time, [(abs(rf[name] - f_lo), peak, 0.4) for name, peak in peaks.items()])
    signal = signal + np.random.default_rng(seed).normal(0, floor, time.size)
    return time, signal


def write_run(folder, f_lo=2.3e9, waves=None, levels=(-30, -35), made_with=None, **shape):
    made_with = f_lo if made_with is None else made_with
    lines = ["bench two_tone", f"f_lo {f_lo:.6g}", f"f_one {F_ONE:.6g}", f"f_two {F_TWO:.6g}",
             f"t_start {T_START:.6g}", f"t_stop {T_STOP:.6g}"]
    for dbm in levels:
        name = f"wave{dbm}.txt"
        if waves is not None and dbm in waves:
            text = waves[dbm]
        else:
            time, signal = output(made_with, products(dbm, **shape), seed=int(-dbm))
            text = wave_text(time, {"v(rf)": 0 * time, "v(if_p)": 0.4 + signal / 2, "v(if_n)": 0.4 - signal / 2})
        (folder / name).write_text(text)
        lines.append(f"level {dbm} {name}")
    (folder / "params.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_known_intercept_at_both_levels(tmp_path):
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for tag in ("30", "35"):
        assert found[f"iip3_{tag}_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
        assert found[f"floor_margin_{tag}_db"] > 40
    assert found["slope_lower"] == pytest.approx(3.0, abs=0.01)
    assert found["iip3_dbm"] == found["iip3_30_dbm"]


def test_worse_side_is_taken(tmp_path):
    write_run(tmp_path, lower_offset_db=2.0)
    found = figures(run(tmp_path).stdout)
    assert found["iip3_lower_30_dbm"] == pytest.approx(IIP3_DBM - 1.0, abs=0.02)
    assert found["iip3_upper_30_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
    assert found["iip3_30_dbm"] == found["iip3_lower_30_dbm"]


def test_high_side_lo_puts_each_product_on_its_own_side(tmp_path):
    # Under a 2.50 GHz LO the lower RF product lands at 110 MHz and the upper one at 80 MHz
    write_run(tmp_path, f_lo=2.5e9, lower_offset_db=2.0)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["iip3_lower_30_dbm"] == pytest.approx(IIP3_DBM - 1.0, abs=0.02)
    assert found["iip3_upper_30_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)


def test_wrong_if_sign_fails(tmp_path):
    # Products made under the low-side LO and read as if the LO were above the tones: the upper
    # product's bin holds only the floor, and the lower one's holds a fundamental
    write_run(tmp_path, f_lo=2.5e9, made_with=2.3e9)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "over the floor" in result.stderr


def test_products_at_the_floor_fail(tmp_path):
    # A noise of 10 uV a sample leaves about 50 nV in each bin of the window
    time, signal = output(2.3e9, {"f1": 0.06, "f2": 0.06, "lower": 3e-7, "upper": 3e-7}, floor=1e-5)
    with pytest.raises(MeasurementError, match="over the floor"):
        level(time, signal, F_ONE, F_TWO, 2.3e9, T_START, T_STOP, -30)


def test_products_that_do_not_rise_three_for_one_fail(tmp_path):
    write_run(tmp_path, slope=2.0)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not third-order" in result.stderr


def test_one_level_is_not_enough(tmp_path):
    write_run(tmp_path, levels=(-30,))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "need two" in result.stderr


def test_truncated_waveform_fails(tmp_path):
    time, signal = output(2.3e9, products(-35))
    keep = time < 260e-9
    short = wave_text(time[keep], {"v(rf)": 0 * time[keep], "v(if_p)": signal[keep] / 2, "v(if_n)": -signal[keep] / 2})
    write_run(tmp_path, waves={-35: short})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "truncated" in result.stderr


@pytest.mark.parametrize("text, message", [("", "empty"), (" time v(rf) v(if_p) v(if_n)\n", "data rows")])
def test_empty_waveform_fails(tmp_path, text, message):
    write_run(tmp_path, waves={-30: text})
    result = run(tmp_path)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_wave_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "wave-35.txt").unlink()
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_slopes_need_two_levels():
    time, signal = output(2.3e9, products(-30))
    only = level(time, signal, F_ONE, F_TWO, 2.3e9, T_START, T_STOP, -30)
    with pytest.raises(MeasurementError, match="two tone levels"):
        check_slopes([only, only])
    assert math.isfinite(only.smaller_margin_db)
