import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.quadrature import (  # noqa: E402
    Pair, gain_balance_db, image_rejection_db, lo_leak_dbv, offset_mv, pair_conversion, phase_error_deg,
    worse_channel, wrap_degrees,
)
from measure.spectrum import MeasurementError  # noqa: E402
from tests.runs import POST, figures, ragged_time, run_post, tones, wave_text  # noqa: E402

F_LO = 2.3e9
F_RF = 2.4e9
PIN_PEAK = 5e-3
IF_PEAK = 30e-3
# RF source phase, which every channel phase carries
RF_PHASE = 0.7
WINDOW = (200e-9, 210e-9)
GAIN_ERROR_DB = 0.3
PHASE_ERROR_DEG = 2.0


def sideband_rejection_db(ratio, error_deg):
    """Wanted over image sideband of the complex IF I - jQ, on a uniform grid of one IF period.

    With I = cos(wt) and Q = cos(wt + 90 degrees) the complex IF is exp(jwt), so the wanted
    sideband is the positive frequency and the image the negative one.
    """
    angle = 2 * np.pi * np.arange(4096) / 4096
    channel_i = np.cos(angle + 0.4)
    channel_q = ratio * np.cos(angle + 0.4 + np.radians(90 + error_deg))
    complex_if = channel_i - 1j * channel_q
    wanted = abs(np.mean(complex_if * np.exp(-1j * angle)))
    image = abs(np.mean(complex_if * np.exp(1j * angle)))
    return 20 * math.log10(wanted / image)


def channels(time, lead_deg, ratio=1.0, rf_phase=RF_PHASE):
    """RF pin, and I and Q IF tones with Q ahead of I by lead_deg."""
    pin = tones(time, [(F_RF, PIN_PEAK, rf_phase), (F_LO, 1e-3, 0.0)])
    phase = rf_phase + 0.4
    output_i = tones(time, [(F_RF - F_LO, IF_PEAK, phase), (F_LO, 4e-3, 0.0)])
    output_q = tones(time, [(F_RF - F_LO, ratio * IF_PEAK, phase + math.radians(lead_deg)), (F_LO, 3e-3, 1.0)])
    return pin, output_i, output_q


# Phase, balance and image rejection

@pytest.mark.parametrize("angle, expected", [
    (0.0, 0.0), (-90.0, -90.0), (270.0, -90.0), (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (-179.5, -179.5),
])
def test_wrap_degrees(angle, expected):
    assert wrap_degrees(angle) == pytest.approx(expected)


def test_wrap_refuses_non_finite():
    with pytest.raises(MeasurementError, match="not finite"):
        wrap_degrees(math.nan)


def test_phase_error_of_exact_phasors():
    assert phase_error_deg(1.0 + 0j, 1j) == 0.0
    assert phase_error_deg(1.0 + 0j, -1j) == 180.0
    assert phase_error_deg(1j, 1.0 + 0j) == 180.0
    # A common rotation of both channels cancels
    turn = complex(math.cos(2.0), math.sin(2.0))
    assert phase_error_deg(0.5 * turn, 0.5j * turn * complex(math.cos(0.1), math.sin(0.1))) == pytest.approx(
        math.degrees(0.1))


def test_phase_error_needs_both_tones():
    with pytest.raises(MeasurementError, match="no IF tone"):
        phase_error_deg(0j, 1j)


def test_gain_balance_is_a_magnitude():
    assert gain_balance_db(15.5, 15.2) == pytest.approx(0.3)
    assert gain_balance_db(15.2, 15.5) == pytest.approx(0.3)


@pytest.mark.parametrize("lead_deg, expected_deg", [(90.0, 0.0), (-90.0, 180.0)])
@pytest.mark.parametrize("order", ["in_order", "swapped"])
def test_perfect_pair(lead_deg, expected_deg, order):
    time = ragged_time(195e-9, 210e-9, seed=11)
    pin, output_i, output_q = channels(time, lead_deg)
    if order == "swapped":
        output_i, output_q = output_q, output_i
        expected_deg = 180.0 - expected_deg

    pair = pair_conversion(time, pin, output_i, output_q, F_RF, F_LO, *WINDOW)

    assert pair.gain_i_db == pytest.approx(20 * math.log10(IF_PEAK / PIN_PEAK), abs=0.01)
    assert pair.gain_balance_db == pytest.approx(0.0, abs=1e-3)
    assert pair.phase_error_deg == pytest.approx(expected_deg, abs=0.01)
    if expected_deg == 0.0:
        assert pair.image_rejection_db > 60
    else:
        assert pair.image_rejection_db < -60


@pytest.mark.parametrize("rf_phase", [0.0, 1.9, -2.8])
def test_rf_source_phase_cancels(rf_phase):
    time = ragged_time(195e-9, 210e-9, seed=12)
    pin, output_i, output_q = channels(time, 90.0 + PHASE_ERROR_DEG, rf_phase=rf_phase)
    pair = pair_conversion(time, pin, output_i, output_q, F_RF, F_LO, *WINDOW)
    assert pair.phase_signed_deg == pytest.approx(PHASE_ERROR_DEG, abs=0.01)


def test_high_side_lo_reads_the_given_tone_as_wanted():
    # RF below the LO, where the wanted Q IF lags the I IF on a scope
    f_lo = 2.5e9
    time = ragged_time(195e-9, 210e-9, seed=13)
    pin = tones(time, [(F_RF, PIN_PEAK, RF_PHASE)])
    output_i = tones(time, [(f_lo - F_RF, IF_PEAK, -RF_PHASE)])
    output_q = tones(time, [(f_lo - F_RF, IF_PEAK, -RF_PHASE - math.radians(90 + PHASE_ERROR_DEG))])

    pair = pair_conversion(time, pin, output_i, output_q, F_RF, f_lo, *WINDOW)

    assert pair.phase_signed_deg == pytest.approx(PHASE_ERROR_DEG, abs=0.01)


def test_unbounded_rejection_is_left_to_the_caller():
    assert image_rejection_db(1.0, 0.0) == math.inf
    assert image_rejection_db(1.0, math.pi) == -math.inf


@pytest.mark.parametrize("ratio, phase", [(0.0, 0.0), (-1.0, 0.0), (math.nan, 0.0), (math.inf, 0.0), (1.0, math.nan)])
def test_rejection_refuses_bad_input(ratio, phase):
    with pytest.raises(MeasurementError):
        image_rejection_db(ratio, phase)


@pytest.mark.parametrize("balance_db, error_deg", [
    (GAIN_ERROR_DB, 0.0),
    (0.0, PHASE_ERROR_DEG),
    (GAIN_ERROR_DB, PHASE_ERROR_DEG),
    (-GAIN_ERROR_DB, -PHASE_ERROR_DEG),
    (GAIN_ERROR_DB, 180.0 - PHASE_ERROR_DEG),
])
def test_known_rejection(balance_db, error_deg):
    ratio = 10 ** (balance_db / 20)
    expected = sideband_rejection_db(ratio, error_deg)
    assert image_rejection_db(ratio, math.radians(error_deg)) == pytest.approx(expected, abs=1e-6)

    time = ragged_time(195e-9, 210e-9, seed=14)
    pin, output_i, output_q = channels(time, 90.0 + error_deg, ratio)
    pair = pair_conversion(time, pin, output_i, output_q, F_RF, F_LO, *WINDOW)

    assert pair.gain_q_db - pair.gain_i_db == pytest.approx(balance_db, abs=1e-3)
    assert pair.gain_balance_db == pytest.approx(abs(balance_db), abs=1e-3)
    assert pair.phase_signed_deg == pytest.approx(error_deg, abs=0.01)
    assert pair.phase_error_deg == pytest.approx(abs(error_deg), abs=0.01)
    assert pair.image_rejection_db == pytest.approx(expected, abs=0.05)


def test_gain_and_phase_errors_figures():
    # 0.3 dB and 2 degrees leave about 32.2 dB
    assert sideband_rejection_db(10 ** (GAIN_ERROR_DB / 20), PHASE_ERROR_DEG) == pytest.approx(32.198, abs=1e-3)


# Worse channel

@pytest.mark.parametrize("value_i, value_q, expected", [
    (3.0, 4.0, ("Q", 4.0)),
    (4.0, 3.0, ("I", 4.0)),
    (-60.0, -45.0, ("Q", -45.0)),
    (-45.0, -60.0, ("I", -45.0)),
    (2.0, 2.0, ("I", 2.0)),
])
def test_worse_channel(value_i, value_q, expected):
    assert worse_channel(value_i, value_q) == expected


def test_worse_channel_refuses_non_finite():
    with pytest.raises(MeasurementError, match="finite"):
        worse_channel(1.0, math.nan)


def test_offset_and_leak_of_a_channel():
    time = ragged_time(195e-9, 210e-9, seed=15)
    output = -4e-3 + tones(time, [(F_LO, 10e-3, 0.4), (2 * F_LO, 5e-3, 0.0)])
    assert offset_mv(time, output, *WINDOW) == pytest.approx(4.0, abs=1e-3)
    assert lo_leak_dbv(time, output, F_LO, *WINDOW) == pytest.approx(20 * math.log10(10e-3 / math.sqrt(2)), abs=0.01)


# Bad waveforms

def test_truncated_waveform():
    time = ragged_time(195e-9, 206e-9, seed=16)
    pin, output_i, output_q = channels(time, 90.0)
    with pytest.raises(MeasurementError, match="truncated"):
        pair_conversion(time, pin, output_i, output_q, F_RF, F_LO, *WINDOW)


def test_empty_waveform():
    empty = np.array([])
    with pytest.raises(MeasurementError, match="at least 2"):
        pair_conversion(empty, empty, empty, empty, F_RF, F_LO, *WINDOW)


def test_non_finite_waveform():
    time = ragged_time(195e-9, 210e-9, seed=17)
    pin, output_i, output_q = channels(time, 90.0)
    output_q[len(time) // 2] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        pair_conversion(time, pin, output_i, output_q, F_RF, F_LO, *WINDOW)


def test_missing_if_tone():
    time = ragged_time(195e-9, 210e-9, seed=18)
    pin, output_i, _ = channels(time, 90.0)
    with pytest.raises(MeasurementError, match="no IF tone"):
        pair_conversion(time, pin, output_i, 0 * time, F_RF, F_LO, *WINDOW)


# post.py on I/Q run folders

def write_folder(folder, bench, time, pin, output_i, output_q, params):
    columns = {
        "v(rf_p)": 0.6 + pin / 2, "v(rf_n)": 0.6 - pin / 2,
        "v(if_i_p)": 0.78 + output_i / 2, "v(if_i_n)": 0.78 - output_i / 2,
        "v(if_q_p)": 0.78 + output_q / 2, "v(if_q_n)": 0.78 - output_q / 2,
    }
    (folder / "wave.txt").write_text(wave_text(time, columns))
    (folder / "params.txt").write_text(f"bench {bench}\n{params}")


# Offset and LO leakage peak of each channel, in V
IDLE = {"I": (3e-3, 10e-3), "Q": (-4e-3, 6e-3)}


def idle_expected(idle):
    offsets = {name: abs(offset) * 1e3 for name, (offset, _) in idle.items()}
    leaks = {name: 20 * math.log10(peak / math.sqrt(2)) for name, (_, peak) in idle.items()}
    return {
        "offset_i_mv": offsets["I"], "offset_q_mv": offsets["Q"], "offset_mv": max(offsets.values()),
        "lo_leak_i_dbv": leaks["I"], "lo_leak_q_dbv": leaks["Q"], "lo_leak_dbv": max(leaks.values()),
    }


def idle_tones(time, idle, name):
    offset, peak = idle[name]
    return offset + tones(time, [(F_LO, peak, 0.4 if name == "I" else 1.3), (2 * F_LO, 5e-3, 0.0)])


def conversion_folder(folder, idle=IDLE, bench="iq_conversion", stop=210e-9):
    ratio = 10 ** (GAIN_ERROR_DB / 20)
    time = ragged_time(195e-9, stop, seed=21)
    pin = tones(time, [(F_RF, PIN_PEAK, RF_PHASE), (F_LO, 1e-3, 0.0)])
    phase = RF_PHASE + 1.1
    output_i = idle_tones(time, idle, "I") + tones(time, [(F_RF - F_LO, IF_PEAK, phase)])
    output_q = idle_tones(time, idle, "Q") + tones(
        time, [(F_RF - F_LO, ratio * IF_PEAK, phase + math.radians(90 + PHASE_ERROR_DEG))])
    write_folder(folder, bench, time, pin, output_i, output_q,
                 f"f_lo {F_LO}\nf_rf {F_RF}\nt_start 200e-9\nt_stop {stop}\n")
    gain = 20 * math.log10(IF_PEAK / PIN_PEAK)
    return {
        "gain_i_db": gain, "gain_q_db": gain + GAIN_ERROR_DB, "gain_balance_db": GAIN_ERROR_DB,
        "phase_signed_deg": PHASE_ERROR_DEG, "phase_error_deg": PHASE_ERROR_DEG,
        "image_rejection_db": sideband_rejection_db(ratio, PHASE_ERROR_DEG),
    } | idle_expected(idle)


def mismatch_folder(folder, idle=IDLE):
    return conversion_folder(folder, idle, bench="iq_mismatch")


# IF peaks at 10 and 150 MHz per channel
RESPONSE = {"I": (30e-3, 20e-3), "Q": (28e-3, 24e-3)}


def if_response_folder(folder, peaks=RESPONSE):
    time = ragged_time(195e-9, 300e-9, seed=22)
    rf = (2.31e9, 2.45e9)
    pin = tones(time, [(rf[0], PIN_PEAK, 0.0), (rf[1], PIN_PEAK, 0.5)])
    outputs = {
        name: tones(time, [(rf[0] - F_LO, peaks[name][0], 0.1 + lead), (rf[1] - F_LO, peaks[name][1], 0.9 + lead)])
        for name, lead in (("I", 0.0), ("Q", math.pi / 2))
    }
    write_folder(folder, "iq_if_response", time, pin, outputs["I"], outputs["Q"],
                 f"f_lo {F_LO}\nf_rf {rf[0]}\nf_rf {rf[1]}\nt_start 200e-9\nt_stop 300e-9\n")
    gains = {name: [20 * math.log10(peak / PIN_PEAK) for peak in peaks[name]] for name in peaks}
    droops = {name: abs(gains[name][0] - gains[name][1]) for name in gains}
    return {
        "gain_i_10_db": gains["I"][0], "gain_i_150_db": gains["I"][1],
        "gain_q_10_db": gains["Q"][0], "gain_q_150_db": gains["Q"][1],
        "droop_i_db": droops["I"], "droop_q_db": droops["Q"], "droop_db": max(droops.values()),
    }


def quiescent_folder(folder, idle=IDLE):
    time = ragged_time(195e-9, 210e-9, seed=23)
    write_folder(folder, "iq_quiescent", time, 0 * time, idle_tones(time, idle, "I"), idle_tones(time, idle, "Q"),
                 f"f_lo {F_LO}\nt_start 200e-9\nt_stop 210e-9\n")
    return idle_expected(idle)


def swapped(table):
    return {"I": table["Q"], "Q": table["I"]}


@pytest.mark.parametrize("bench, swap", [
    (conversion_folder, False),
    (conversion_folder, True),
    (mismatch_folder, False),
    (if_response_folder, False),
    (if_response_folder, True),
    (quiescent_folder, False),
    (quiescent_folder, True),
])
def test_post_iq_folders(tmp_path, bench, swap):
    table = RESPONSE if bench is if_response_folder else IDLE
    expected = bench(tmp_path, swapped(table) if swap else table)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == set(expected)
    for name, value in expected.items():
        tolerance = 0.05 if name == "image_rejection_db" else 0.02
        assert found[name] == pytest.approx(value, abs=tolerance), name


def test_post_worse_channel_follows_a_swap(tmp_path):
    # I leaks more and Q sits further off zero; swapped, the per-channel figures change places
    assert IDLE["I"][1] > IDLE["Q"][1] and abs(IDLE["Q"][0]) > abs(IDLE["I"][0])
    found = []
    for idle in (IDLE, swapped(IDLE)):
        quiescent_folder(tmp_path, idle)
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        found.append(figures(result.stdout))
    before, after = found
    assert before["lo_leak_dbv"] == pytest.approx(before["lo_leak_i_dbv"])
    assert before["offset_mv"] == pytest.approx(before["offset_q_mv"])
    assert after["lo_leak_dbv"] == pytest.approx(after["lo_leak_q_dbv"])
    assert after["offset_mv"] == pytest.approx(after["offset_i_mv"])


def test_post_swapped_q_sideband(tmp_path):
    conversion_folder(tmp_path)
    text = (tmp_path / "wave.txt").read_text()
    # Q's pins exchanged turn its IF half a turn
    text = text.replace("v(if_q_p) v(if_q_n)", "v(if_q_n) v(if_q_p)", 1)
    (tmp_path / "wave.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["phase_error_deg"] == pytest.approx(180 - PHASE_ERROR_DEG, abs=0.02)
    assert found["image_rejection_db"] == pytest.approx(-sideband_rejection_db(10 ** (GAIN_ERROR_DB / 20),
                                                                               PHASE_ERROR_DEG), abs=0.05)


def load_post():
    spec = importlib.util.spec_from_file_location("post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("phase_deg", [0.0, 180.0])
def test_post_refuses_unbounded_rejection(phase_deg):
    perfect = Pair(gain_i_db=15.0, gain_q_db=15.0, ratio=1.0, phase_signed_deg=phase_deg)
    with pytest.raises(MeasurementError, match="unbounded"):
        load_post().bounded_rejection(perfect)


def cut_mid_row(folder):
    text = (folder / "wave.txt").read_text()
    (folder / "wave.txt").write_text(text[: len(text) // 2 + 7])


def short_run(folder):
    conversion_folder(folder, stop=206e-9)
    params = (folder / "params.txt").read_text()
    (folder / "params.txt").write_text(params.replace("t_stop 2.06e-07", "t_stop 210e-9"))


def empty_wave(folder):
    (folder / "wave.txt").write_text("")


def non_finite(folder):
    lines = (folder / "wave.txt").read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[5] = "inf"
    lines[len(lines) // 2] = " ".join(fields)
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def drop_last_column(folder):
    lines = (folder / "wave.txt").read_text().splitlines()
    (folder / "wave.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")


def edit_params(old, new):
    def edit(folder):
        params = (folder / "params.txt").read_text()
        assert old in params
        (folder / "params.txt").write_text(params.replace(old, new))
    return edit


@pytest.mark.parametrize("bench, damage, message", [
    (conversion_folder, cut_mid_row, "truncated"),
    (conversion_folder, short_run, "truncated"),
    (conversion_folder, empty_wave, "empty"),
    (conversion_folder, non_finite, "NaN or infinite"),
    (conversion_folder, drop_last_column, "no column v(if_q_n)"),
    (conversion_folder, edit_params("f_rf 2400000000.0\n", "f_rf 2.4e9\nf_rf 2.45e9\n"), "needs 1 f_rf"),
    (conversion_folder, edit_params("f_lo", "f_loq"), "unknown key 'f_loq'"),
    (mismatch_folder, drop_last_column, "no column v(if_q_n)"),
    (mismatch_folder, edit_params("f_rf 2400000000.0\n", ""), "needs 1 f_rf"),
    (if_response_folder, cut_mid_row, "truncated"),
    (if_response_folder, non_finite, "NaN or infinite"),
    (if_response_folder, edit_params("f_rf 2450000000.0\n", ""), "needs 2 f_rf"),
    (if_response_folder, edit_params("f_rf 2450000000.0", "f_rf 2.33e9"), "expects IF tones at 10 and 150 MHz"),
    (quiescent_folder, empty_wave, "empty"),
    (quiescent_folder, non_finite, "NaN or infinite"),
    (quiescent_folder, drop_last_column, "no column v(if_q_n)"),
    (quiescent_folder, edit_params("t_start", "f_rf 2.4e9\nt_start"), "needs 0 f_rf"),
    (quiescent_folder, edit_params("t_stop", "t_end 1e-9\nt_stop"), "unknown key 't_end'"),
])
def test_post_iq_bad_folders(tmp_path, bench, damage, message):
    bench(tmp_path)
    damage(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 1, result.stderr
    assert message in result.stderr
    assert figures(result.stdout) == {}
