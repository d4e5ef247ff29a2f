import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.compression import OddCubic, compression_sweep, fit_odd_cubic  # noqa: E402
from measure.spectrum import MeasurementError, dbm_to_emf, emf_to_dbm, read_wave  # noqa: E402

CUBIC = OddCubic(a1=5.0, a3=-500.0)


def sweep_module():
    spec = importlib.util.spec_from_file_location("sweep", ROOT / "model" / "sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fit_recovers_cubic_with_three_quarter_factor():
    pins = np.geomspace(3e-3, 0.05, 8)
    fitted = fit_odd_cubic(pins, CUBIC.fundamental(pins))
    assert fitted.a1 == pytest.approx(5.0, rel=1e-9)
    assert fitted.a3 == pytest.approx(-500.0, rel=1e-9)
    assert fitted.a3_relative == pytest.approx(-100.0, rel=1e-9)


def test_cubic_points():
    # Gain down exactly 1 dB at the 1 dB amplitude
    one_db = CUBIC.p1db_amplitude
    assert 20 * math.log10(CUBIC.fundamental(one_db) / (5.0 * one_db)) == pytest.approx(-1.0, abs=1e-9)
    assert one_db == pytest.approx(math.sqrt(0.145 / 100), rel=1e-3)

    # Linear fundamental meets the extrapolated third-order product (3/4) |a3| A^3
    intercept = CUBIC.iip3_amplitude
    assert 5.0 * intercept == pytest.approx(0.75 * 500.0 * intercept ** 3, rel=1e-9)
    assert intercept == pytest.approx(0.11547, rel=1e-4)


def test_sweep_finds_one_db_point():
    levels = np.arange(-40.0, -11.0, 1.0)
    pins = np.array([dbm_to_emf(level) / 2 for level in levels])
    result = compression_sweep(levels, pins, CUBIC.fundamental(pins))

    expected = emf_to_dbm(2 * CUBIC.p1db_amplitude)
    assert result.p1db_dbm == pytest.approx(expected, abs=0.05)
    assert result.levels[result.fitted - 1].dbm >= expected > result.levels[result.fitted - 2].dbm
    assert result.cubic.a3_relative == pytest.approx(-100.0, rel=1e-6)


def test_sweep_short_of_one_db_fails():
    levels = [-40.0, -30.0, -25.0, -20.0]
    pins = [dbm_to_emf(level) / 2 for level in levels]
    with pytest.raises(MeasurementError, match="never reaches"):
        compression_sweep(levels, pins, CUBIC.fundamental(np.array(pins)))


def test_sweep_of_weak_circuit_still_fits():
    # A mixer converting at -30 dB compresses all the same
    weak = OddCubic(a1=0.03, a3=-0.03 * 400.0)
    levels = np.arange(-40.0, -17.0, 2.0)
    pins = np.array([dbm_to_emf(level) / 2 for level in levels])
    result = compression_sweep(levels, pins, weak.fundamental(pins))
    assert result.cubic.a1 == pytest.approx(0.03, rel=1e-6)
    assert result.p1db_dbm == pytest.approx(emf_to_dbm(2 * weak.p1db_amplitude), abs=0.3)


@pytest.mark.parametrize("levels, pins, outputs, message", [
    ([-40, -30], [1e-3, 3e-3], [5e-3, 1.5e-2], "at least 3"),
    ([-40, -30, -35], [1e-3, 3e-3, 2e-3], [5e-3, 1.5e-2, 1e-2], "rise"),
    ([-40, -30, -20], [1e-3, 3e-3, 1e-2], [5e-3, 0.0, 2e-2], "no pin or output"),
    ([-40, -30, -20], [1e-3, float("nan"), 1e-2], [5e-3, 1e-2, 2e-2], "NaN"),
    ([-40, -30, -20], [1e-3, 3e-3], [5e-3, 1e-2, 2e-2], "count"),
])
def test_sweep_rejects_bad_input(levels, pins, outputs, message):
    with pytest.raises(MeasurementError, match=message):
        compression_sweep(levels, pins, outputs)


def soft_limit(peak):
    """Compressive curve that stays positive over the whole staircase."""
    return 5.0 * peak / math.sqrt(1.0 + (peak / 0.05) ** 2)


def test_staircase_windows_match_levels(tmp_path):
    """A synthetic staircase read through the sweep's own windows gives each level's amplitudes back."""
    sweep = sweep_module()
    time = np.arange(0, round(sweep.windows()[-1][1] / 4e-12) + 1) * 4e-12
    pin = np.zeros_like(time)
    output = np.zeros_like(time)
    peaks = [dbm_to_emf(level) / 2 for level in sweep.LEVELS_DBM]
    for (start, stop), peak in zip(sweep.windows(), peaks):
        inside = (time >= start - 2e-9) & (time <= stop)
        pin[inside] = peak * np.sin(2 * np.pi * sweep.F_RF * time[inside])
        output[inside] = soft_limit(peak) * np.cos(2 * np.pi * (sweep.F_RF - sweep.F_LO) * time[inside])

    rows = np.column_stack([time, pin, 0.7 + output / 2, 0.7 - output / 2])
    body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows)
    (tmp_path / sweep.WAVE_NAME).write_text(" time v(rf) v(if_p) v(if_n)\n" + body + "\n")

    result = sweep.measure(read_wave(tmp_path / sweep.WAVE_NAME))
    expected = compression_sweep(sweep.LEVELS_DBM, peaks, [soft_limit(peak) for peak in peaks],
                                 require_point=False, fit_drop_db=sweep.FIT_DROP_DB)
    assert [level.dbm for level in result.levels] == list(sweep.LEVELS_DBM)
    for level, peak in zip(result.levels, peaks):
        assert level.pin == pytest.approx(peak, rel=2e-3)
        assert abs(level.output) == pytest.approx(soft_limit(peak), rel=2e-3)
    assert result.fitted == expected.fitted
    assert result.p1db_dbm == pytest.approx(expected.p1db_dbm, abs=0.02)
    assert result.cubic.a3_relative == pytest.approx(expected.cubic.a3_relative, rel=1e-2)


def test_sweep_short_of_one_db_still_fits_when_asked():
    levels = [-40, -30, -20]
    pins = [dbm_to_emf(level) / 2 for level in levels]
    result = compression_sweep(levels, pins, CUBIC.fundamental(np.array(pins)), require_point=False)
    assert result.p1db_dbm is None
    assert result.fitted == 3
    assert result.cubic.a3_relative == pytest.approx(CUBIC.a3_relative, rel=1e-6)


# Third order in quadrature (AM-PM)

TURNING = OddCubic(a1=5.0 * np.exp(0.7j), a3=-500.0 * np.exp(0.7j) * np.exp(0.6j))


def test_fit_recovers_quadrature_part():
    pins = np.geomspace(3e-3, 0.05, 8)
    fitted = fit_odd_cubic(pins, TURNING.fundamental(pins))
    assert fitted.a3_relative == pytest.approx(-100.0 * np.exp(0.6j), rel=1e-9)
    # The gain's magnitude shows only the in-phase part, the products the whole
    assert fitted.iip3_amplitude == pytest.approx(CUBIC.iip3_amplitude, rel=1e-9)
    assert fitted.p1db_amplitude > CUBIC.p1db_amplitude


def test_complex_p1db_is_where_the_magnitude_falls_1_db():
    one_db = TURNING.p1db_amplitude
    gain = abs(TURNING.fundamental(one_db)) / (abs(TURNING.a1) * one_db)
    assert 20 * math.log10(gain) == pytest.approx(-1.0, abs=1e-9)


def test_fit_stops_at_its_own_drop():
    # A fifth order that expands pulls a cubic fitted up to the 1 dB point away from a3
    levels = np.arange(-40.0, -9.0, 2.0)
    pins = np.array([dbm_to_emf(level) / 2 for level in levels])
    outputs = CUBIC.fundamental(pins) + 5.0 * 1e4 * pins ** 5
    wide = compression_sweep(levels, pins, outputs)
    narrow = compression_sweep(levels, pins, outputs, fit_drop_db=0.25)
    assert narrow.fitted < wide.fitted
    assert narrow.p1db_dbm == wide.p1db_dbm
    assert abs(narrow.cubic.a3_relative.real + 100) < abs(wide.cubic.a3_relative.real + 100)
    drops = [narrow.drop_db(level) for level in narrow.levels]
    assert drops[narrow.fitted - 1] >= 0.25 > drops[narrow.fitted - 2]


def test_staircase_keeps_the_phase_that_the_if_loses(tmp_path):
    """Under the low-side LO the IF carries the RF's phase, so a gain that turns with level comes out
    as the fitted a3's quadrature part, whatever phase the LO and the chain add."""
    sweep = sweep_module()
    time = np.arange(0, round(sweep.windows()[-1][1] / 4e-12) + 1) * 4e-12
    pin = np.zeros_like(time)
    output = np.zeros_like(time)
    peaks = [dbm_to_emf(level) / 2 for level in sweep.LEVELS_DBM]
    turn = -100.0 * np.exp(-0.6j)
    for (start, stop), peak in zip(sweep.windows(), peaks):
        inside = (time >= start - 2e-9) & (time <= stop)
        gain = 5.0 * np.exp(1.1j) * (1 + 0.75 * turn * peak ** 2)
        pin[inside] = peak * np.cos(2 * np.pi * sweep.F_RF * time[inside] + 0.3)
        output[inside] = np.real(gain * peak * np.exp(1j * (2 * np.pi * (sweep.F_RF - sweep.F_LO) * time[inside] + 0.3)))

    rows = np.column_stack([time, pin, 0.7 + output / 2, 0.7 - output / 2])
    body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows)
    (tmp_path / sweep.WAVE_NAME).write_text(" time v(rf) v(if_p) v(if_n)\n" + body + "\n")

    result = sweep.measure(read_wave(tmp_path / sweep.WAVE_NAME))
    assert result.cubic.a3_relative == pytest.approx(turn, rel=2e-2)
