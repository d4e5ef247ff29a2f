import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import (  # noqa: E402
    MeasurementError, amplitude, dbm_to_emf, dbv_rms, emf_to_dbm, if_frequency, iip3_dbm, mean, parse_wave,
    phasor, read_wave, two_tone, worst,
)
from tests.runs import figures, ragged_time, run_post, tones, wave_text  # noqa: E402


# Tone amplitude

def test_tone_amplitude_phase_and_mean():
    time = ragged_time(190e-9, 210e-9)
    signal = 0.2 + tones(time, [(1e8, 0.3, 0.7), (2.3e9, 0.05, 0.0), (2.4e9, 0.02, 1.0)])

    found = phasor(time, signal, 1e8, 200e-9, 210e-9)
    assert abs(found) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(found) == pytest.approx(0.7, abs=2e-3)
    assert amplitude(time, signal, 2.3e9, 200e-9, 210e-9) == pytest.approx(0.05, rel=5e-3)
    assert mean(time, signal, 200e-9, 210e-9) == pytest.approx(0.2, abs=1e-4)


def test_decibel_conversions():
    assert dbv_rms(1.0) == pytest.approx(-3.0103, abs=1e-4)
    assert dbm_to_emf(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert emf_to_dbm(dbm_to_emf(-13.7)) == pytest.approx(-13.7)


def test_window_must_hold_whole_periods():
    time = ragged_time(0, 20e-9)
    signal = tones(time, [(1e8, 0.3, 0.0)])
    with pytest.raises(MeasurementError, match="whole number"):
        amplitude(time, signal, 1e8, 2e-9, 17e-9)


# IF frequency sign and intermodulation

def test_if_frequency_sign():
    assert if_frequency(2.40e9, 2.30e9) == pytest.approx(1e8)
    assert if_frequency(2.40e9, 2.50e9) == pytest.approx(-1e8)


def intermodulation(f_lo, f1, f2, peaks):
    """IF output carrying each named RF tone or product at |f_rf - f_lo| with the given peak."""
    time = ragged_time(195e-9, 300e-9, seed=3)
    rf = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
    return time, tones(time, [(abs(rf[name] - f_lo), peak, 0.3) for name, peak in peaks.items()])


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_high_side_lo_keeps_products_on_their_rf_side(order):
    # High-side LO: lower RF product 2.39 GHz lands at 110 MHz, upper 2.42 GHz at 80 MHz
    peaks = {"f1": 0.2, "f2": 0.1, "lower": 4e-3, "upper": 1e-3}
    time, output = intermodulation(2.5e9, 2.40e9, 2.41e9, peaks)
    tones_in = (2.40e9, 2.41e9) if order == "rising" else (2.41e9, 2.40e9)

    result = two_tone(time, output, *tones_in, 2.5e9, 200e-9, 300e-9, tone_dbm=-30)

    assert result.f1.rf_hz == 2.40e9 and result.f1.if_hz == pytest.approx(1.0e8)
    assert result.lower.rf_hz == pytest.approx(2.39e9) and result.lower.if_hz == pytest.approx(1.1e8)
    assert result.upper.if_hz == pytest.approx(0.8e8)
    for name, peak in peaks.items():
        assert getattr(result, name).amplitude == pytest.approx(peak, rel=5e-3)


def test_low_side_lo_products():
    peaks = {"f1": 0.2, "f2": 0.1, "lower": 4e-3, "upper": 1e-3}
    time, output = intermodulation(2.3e9, 2.40e9, 2.41e9, peaks)

    result = two_tone(time, output, 2.41e9, 2.40e9, 2.3e9, 200e-9, 300e-9, tone_dbm=-30)

    assert result.lower.if_hz == pytest.approx(0.9e8)
    assert result.upper.if_hz == pytest.approx(1.2e8)
    for name, peak in peaks.items():
        assert getattr(result, name).amplitude == pytest.approx(peak, rel=5e-3)


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("stronger", ["lower", "upper"])
def test_iip3_takes_the_worse_side(order, stronger):
    weaker = "upper" if stronger == "lower" else "lower"
    peaks = {"f1": 0.2, "f2": 0.1, stronger: 4e-3, weaker: 1e-3}
    time, output = intermodulation(2.3e9, 2.40e9, 2.41e9, peaks)
    tones_in = (2.40e9, 2.41e9) if order == "rising" else (2.41e9, 2.40e9)

    result = two_tone(time, output, *tones_in, 2.3e9, 200e-9, 300e-9, tone_dbm=-30)

    # Each product against the fundamental on its own side
    fundamental = {"lower": peaks["f1"], "upper": peaks["f2"]}
    expected = {side: -30 + 10 * math.log10(fundamental[side] / peaks[side]) for side in ("lower", "upper")}
    assert result.iip3_lower_dbm == pytest.approx(expected["lower"], abs=0.05)
    assert result.iip3_upper_dbm == pytest.approx(expected["upper"], abs=0.05)
    assert result.worst_side == stronger
    assert result.iip3_dbm == pytest.approx(expected[stronger], abs=0.05)


def test_iip3_formula_and_worst():
    assert iip3_dbm(-30, 0.1, 1e-3) == pytest.approx(-10.0)
    assert worst({"lower": -3.0, "upper": 2.0}) == ("lower", -3.0)
    assert worst({"upper": 2.0, "lower": -3.0}) == ("lower", -3.0)
    assert worst({"lower": 2.0, "upper": -3.0}) == ("upper", -3.0)


def test_products_on_one_if_are_refused():
    # LO midway between the tones folds f1 and f2 onto one IF
    time, output = intermodulation(2.405e9, 2.40e9, 2.41e9, {"f1": 0.1})
    with pytest.raises(MeasurementError, match="same IF"):
        two_tone(time, output, 2.40e9, 2.41e9, 2.405e9, 200e-9, 300e-9, tone_dbm=-30)


# Bad input

def test_truncated_waveform():
    time = ragged_time(190e-9, 206e-9)
    signal = tones(time, [(1e8, 0.3, 0.0)])
    with pytest.raises(MeasurementError, match="truncated"):
        amplitude(time, signal, 1e8, 200e-9, 210e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(rf)\n", "data rows"),
    (" time v(rf)\n0 0.1\n1e-12 abc\n2e-12 0.3\n", "not numeric"),
    (" time v(rf)\n0 0.1\n1e-12 nan\n2e-12 0.3\n", "NaN"),
    (" time v(rf)\n0 0.1\n1e-12 0.2 0.4\n2e-12 0.3\n", "fields"),
    (" time v(rf)\n0 0.1\n1e-12 0.2\n2e-12\n", "fields"),
    (" time v(rf)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n", "does not increase"),
    (" time v(rf)\n0 0.1\n1e-12 0.2\n1e-12 0.3\n", "does not increase"),
    ("0 0.1\n1e-12 0.2\n", "header"),
    (" time v(rf)\n0 0.1\n1e-12 0.2\n2e-12 0.3", "incomplete"),
])
def test_garbled_or_empty_waveform(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_wave(text)


def test_missing_wave_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wave(tmp_path / "wave.txt")


# post.py on small run folders

def conversion_folder(folder, if_peak=30e-3, stop=210e-9):
    time = ragged_time(195e-9, stop, seed=5)
    rf = tones(time, [(2.4e9, 5e-3, 0.2), (2.3e9, 1e-3, 0.0)])
    differential = tones(time, [(1e8, if_peak, 1.1), (2.3e9, 4e-3, 0.0)])
    columns = {"v(rf)": rf, "v(if_p)": 0.78 + differential / 2, "v(if_n)": 0.78 - differential / 2}
    (folder / "wave.txt").write_text(wave_text(time, columns))
    (folder / "params.txt").write_text("bench conversion\nf_lo 2.3e9\nf_rf 2.4e9\nt_start 200e-9\nt_stop 210e-9\n")


def if_response_folder(folder):
    time = ragged_time(195e-9, 300e-9, seed=6)
    rf = tones(time, [(2.31e9, 5e-3, 0.0), (2.45e9, 5e-3, 0.5)])
    differential = tones(time, [(1e7, 30e-3, 0.1), (1.5e8, 20e-3, 0.9)])
    columns = {"v(rf)": rf, "v(if_p)": 0.78 + differential / 2, "v(if_n)": 0.78 - differential / 2}
    (folder / "wave.txt").write_text(wave_text(time, columns))
    (folder / "params.txt").write_text(
        "bench if_response\nf_lo 2.3e9\nf_rf 2.31e9\nf_rf 2.45e9\nt_start 200e-9\nt_stop 300e-9\n")


def quiescent_folder(folder):
    time = ragged_time(195e-9, 210e-9, seed=7)
    differential = 3e-3 + tones(time, [(2.3e9, 10e-3, 0.4), (4.6e9, 5e-3, 0.0)])
    columns = {"v(rf)": 0 * time, "v(if_p)": 0.78 + differential / 2, "v(if_n)": 0.78 - differential / 2}
    (folder / "wave.txt").write_text(wave_text(time, columns))
    (folder / "params.txt").write_text("bench quiescent\nf_lo 2.3e9\nt_start 200e-9\nt_stop 210e-9\n")


@pytest.mark.parametrize("bench, expected", [
    (conversion_folder, {"gain_db": 20 * math.log10(30 / 5)}),
    (if_response_folder, {"gain_10_db": 20 * math.log10(6), "gain_150_db": 20 * math.log10(4),
                          "droop_db": 20 * math.log10(1.5)}),
    (quiescent_folder, {"lo_leak_dbv": 20 * math.log10(10e-3 / math.sqrt(2)), "offset_mv": 3.0}),
])
def test_post_good_folders(tmp_path, bench, expected):
    bench(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.02), name


def garble_values(folder):
    lines = (folder / "wave.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def cut_mid_row(folder):
    text = (folder / "wave.txt").read_text()
    (folder / "wave.txt").write_text(text[: len(text) // 2 + 7])


def drop_wave(folder):
    (folder / "wave.txt").unlink()


def empty_wave(folder):
    (folder / "wave.txt").write_text("")


def unknown_bench(folder):
    params = (folder / "params.txt").read_text()
    (folder / "params.txt").write_text(params.replace("bench conversion", "bench conversoin"))


def missing_stop(folder):
    params = (folder / "params.txt").read_text()
    (folder / "params.txt").write_text(params.replace("t_stop 210e-9\n", ""))


def odd_window(folder):
    params = (folder / "params.txt").read_text()
    (folder / "params.txt").write_text(params.replace("t_stop 210e-9", "t_stop 207e-9"))


@pytest.mark.parametrize("damage, message", [
    (garble_values, "not numeric"),
    (cut_mid_row, "truncated"),
    (drop_wave, "missing"),
    (empty_wave, "empty"),
    (unknown_bench, "unknown bench"),
    (missing_stop, "missing t_stop"),
    (odd_window, "whole number"),
])
def test_post_bad_folders(tmp_path, damage, message):
    conversion_folder(tmp_path)
    damage(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_post_short_run(tmp_path):
    conversion_folder(tmp_path, stop=206e-9)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert figures(result.stdout) == {}
