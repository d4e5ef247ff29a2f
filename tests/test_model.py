import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tests.runs import figures  # noqa: E402

BINARY = ROOT / "build" / "model" / "downmixer"
CASES = ROOT / "tests" / "cases"

FIGURES = ["gain_db", "lo_leak_dbv", "pole1_mhz", "pole2_mhz", "pole3_mhz", "bandwidth_mhz",
           "iip3_lower_dbm", "iip3_upper_dbm", "iip3_dbm"]

# Tolerances, dB. The square wave sampled 32 times per LO period has a fundamental 0.03 dB
# below 4/pi, and the bilinear sections fall about 0.07 dB faster than analog poles at the LO.
GAIN_TOLERANCE_DB = 0.1
LO_LEAK_TOLERANCE_DB = 0.15
IIP3_TOLERANCE_DB = 0.05
BANDWIDTH_TOLERANCE_MHZ = 1.0


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "build/model/downmixer"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return BINARY


def run(binary, *arguments):
    return subprocess.run([str(binary), *map(str, arguments)], capture_output=True, text=True)


def printed(binary, case):
    result = run(binary, CASES / case)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert sorted(found) == sorted(FIGURES)
    return found


def parameters(case):
    """Scalars, poles and table of a case file."""
    scalars, poles, table = {}, [], []
    for line in (CASES / case).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        key, values = words[0], [float(word) for word in words[1:]]
        if key == "pole":
            poles.append(values[0])
        elif key == "table":
            table.append(values)
        else:
            scalars[key] = values[0]
    return scalars, poles, np.array(table)


def response(poles, frequency):
    """|H| of the analog poles"""
    return math.prod(1 / math.hypot(1, frequency / pole) for pole in poles)


def emf_peak(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def decibels(ratio):
    return 20 * math.log10(ratio)


def fundamental(table, column, peak):
    """Peak of the LO fundamental of a table curve driven by a sine of this peak, held at the ends"""
    angle = np.linspace(0, 2 * np.pi, 200_000, endpoint=False)
    curve = np.interp(peak * np.sin(angle), table[:, 0], table[:, column])
    return 2 * np.mean(curve * np.sin(angle))


# Conversion gain

def test_square_gain_follows_two_over_pi(binary):
    scalars, poles, _ = parameters("square.txt")
    intermediate = scalars["rf_frequency"] - scalars["lo_frequency"]
    expected = scalars["transconductance"] * (2 / math.pi) * scalars["transimpedance"] * response(poles, intermediate)
    assert printed(binary, "square.txt")["gain_db"] == pytest.approx(decibels(expected), abs=GAIN_TOLERANCE_DB)


@pytest.mark.parametrize("case", ["tanh.txt", "narrow_tanh.txt"])
def test_tanh_gain_follows_the_table_fundamental(binary, case):
    scalars, poles, table = parameters(case)
    intermediate = scalars["rf_frequency"] - scalars["lo_frequency"]
    mixing = fundamental(table, 2, scalars["gate_ratio"] * scalars["lo_emf"]) / 2
    expected = scalars["transconductance"] * mixing * scalars["transimpedance"] * response(poles, intermediate)
    assert printed(binary, case)["gain_db"] == pytest.approx(decibels(expected), abs=GAIN_TOLERANCE_DB)


# Drain-to-gate feedback

def loop_gain(scalars, frequency):
    """Loop gain of the drain-to-gate feedback through the drain pole, negative feedback taken as +T"""
    return (scalars["gate_transconductance"] * scalars["gate_coupling"] * scalars["drain_resistance"]
            / (1 + 1j * frequency / scalars["drain_pole"]))


def test_feedback_divides_the_gain_by_one_plus_the_loop_gain(binary):
    scalars, poles, _ = parameters("feedback.txt")
    intermediate = scalars["rf_frequency"] - scalars["lo_frequency"]
    assert abs(loop_gain(scalars, 0)) == pytest.approx(1.0)
    open_loop = scalars["transconductance"] * (2 / math.pi) * scalars["transimpedance"] * response(poles, intermediate)
    expected = open_loop / abs(1 + loop_gain(scalars, intermediate))
    # about 5.9 dB below the open loop, where a twice stronger loop would give 9.4 dB and positive feedback +13 dB
    assert printed(binary, "feedback.txt")["gain_db"] == pytest.approx(decibels(expected), abs=GAIN_TOLERANCE_DB)


def test_feedback_leaves_the_lo_leakage(binary):
    assert printed(binary, "feedback.txt")["lo_leak_dbv"] == pytest.approx(
        printed(binary, "square.txt")["lo_leak_dbv"], abs=0.01)


# RF common mode at the drains and gates, the signal's load with the LO running

def test_common_mode_and_switching_load_scale_the_signal(binary):
    scalars, _, _ = parameters("common_mode.txt")
    ratio = scalars["drain_common_mode"] * scalars["gate_common_mode"] * scalars["switching_load"]
    assert printed(binary, "common_mode.txt")["gain_db"] == pytest.approx(
        printed(binary, "square.txt")["gain_db"] + decibels(ratio), abs=0.01)


def test_common_mode_and_switching_load_leave_the_lo_leakage(binary):
    assert printed(binary, "common_mode.txt")["lo_leak_dbv"] == pytest.approx(
        printed(binary, "square.txt")["lo_leak_dbv"], abs=0.01)


# LO leakage

def test_square_lo_leak_follows_four_over_pi(binary):
    scalars, poles, _ = parameters("square.txt")
    peak = scalars["switch_current"] * (4 / math.pi) * scalars["transimpedance"] * response(poles, scalars["lo_frequency"])
    found = printed(binary, "square.txt")["lo_leak_dbv"]
    assert found == pytest.approx(decibels(peak / math.sqrt(2)), abs=LO_LEAK_TOLERANCE_DB)


def test_tanh_lo_leak_follows_the_table_fundamental(binary):
    scalars, poles, table = parameters("tanh.txt")
    steering = fundamental(table, 1, scalars["gate_ratio"] * scalars["lo_emf"])
    peak = scalars["switch_current"] * steering * scalars["transimpedance"] * response(poles, scalars["lo_frequency"])
    found = printed(binary, "tanh.txt")["lo_leak_dbv"]
    assert found == pytest.approx(decibels(peak / math.sqrt(2)), abs=LO_LEAK_TOLERANCE_DB)


# Two-tone intercept

@pytest.mark.parametrize("case", ["square.txt", "tanh.txt", "quadrature.txt"])
def test_iip3_follows_the_cubic(binary, case):
    scalars, poles, _ = parameters(case)
    # The products carry the quadrature part in full
    a3 = complex(scalars["a3_in_phase"], scalars["a3_quadrature"])
    level = scalars["two_tone_level"]
    intercept = 10 * math.log10((math.sqrt(4 / (3 * abs(a3))) / scalars["pin_ratio"]) ** 2 / (8 * 50) / 1e-3)

    # The fundamental also carries 9/4 a3 A^3 of the cubic, and each side sees the IF slope
    # between its tone and its product.
    pin = scalars["pin_ratio"] * emf_peak(level)
    compression = decibels(abs(1 + 9 / 4 * a3 * pin ** 2)) / 2
    f_lo, first, second = scalars["lo_frequency"], scalars["rf_frequency"], scalars["second_frequency"]
    def slope(tone, product):
        return (decibels(response(poles, tone - f_lo)) - decibels(response(poles, product - f_lo))) / 2

    lower = intercept + compression + slope(first, 2 * first - second)
    upper = intercept + compression + slope(second, 2 * second - first)
    found = printed(binary, case)
    assert found["iip3_lower_dbm"] == pytest.approx(lower, abs=IIP3_TOLERANCE_DB)
    assert found["iip3_upper_dbm"] == pytest.approx(upper, abs=IIP3_TOLERANCE_DB)
    assert found["iip3_dbm"] == min(found["iip3_lower_dbm"], found["iip3_upper_dbm"])
    assert found["iip3_dbm"] == pytest.approx(intercept, abs=0.3)


# Poles

def test_poles_are_printed_back_in_order(binary):
    found = printed(binary, "square.txt")
    assert [found[f"pole{index}_mhz"] for index in (1, 2, 3)] == pytest.approx([350, 900, 2500])


def test_bandwidth_is_the_three_poles_minus_3_db(binary):
    _, poles, _ = parameters("square.txt")
    low, high = 0.0, min(poles)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if response(poles, middle) ** 2 > 0.5 else (low, middle)
    found = printed(binary, "square.txt")
    assert found["bandwidth_mhz"] == pytest.approx(low / 1e6, abs=BANDWIDTH_TOLERANCE_MHZ)
    assert found["bandwidth_mhz"] < found["pole1_mhz"]


# A circuit that barely converts

def test_faint_circuit_still_prints(binary):
    found = printed(binary, "faint.txt")
    assert found["gain_db"] < -200
    assert all(math.isfinite(value) for value in found.values())


# Spectrum

def test_spectrum_holds_both_tones_and_products(binary, tmp_path):
    spectrum = tmp_path / "spectrum.csv"
    result = run(binary, CASES / "tanh.txt", spectrum)
    assert result.returncode == 0, result.stderr
    with spectrum.open() as file:
        rows = list(csv.reader(file))
    assert rows[0] == ["frequency_mhz", "level_dbv"]
    levels = {int(frequency): float(level) for frequency, level in rows[1:]}
    assert sorted(levels) == list(range(301))
    band = sorted(range(50, 151), key=lambda megahertz: levels[megahertz], reverse=True)
    assert sorted(band[:4]) == [90, 100, 110, 120]


# Error exits

@pytest.mark.parametrize("case, message", [
    ("missing_key.txt", "missing key a3_in_phase"),
    ("repeated_key.txt", "lo_emf repeated"),
    ("unknown_key.txt", "unknown key lo_phase"),
    ("non_numeric.txt", "is not a number"),
    ("non_finite.txt", "is not finite"),
    ("two_poles.txt", "pole needs three lines"),
    ("four_poles.txt", "pole repeated"),
    ("negative_pole.txt", "pole must be positive"),
    ("zero_sample_rate.txt", "sample_rate must be positive"),
    ("sample_rate_off_lo.txt", "whole multiple of lo_frequency"),
    ("short_table.txt", "needs at least 5"),
    ("uneven_table.txt", "not uniform"),
    ("decreasing_table.txt", "do not increase"),
    ("missing_feedback.txt", "missing key gate_transconductance"),
    ("negative_coupling.txt", "gate_coupling must not be negative"),
    ("zero_drain_resistance.txt", "drain_resistance must be positive"),
    ("negative_drain_pole.txt", "drain_pole must be positive"),
    ("garbled_coupling.txt", "is not a number"),
    ("missing_common_mode.txt", "missing key gate_common_mode"),
    ("zero_common_mode.txt", "drain_common_mode must be positive"),
    ("negative_switching_load.txt", "switching_load must be positive"),
])
def test_bad_file_exits_with_a_message(binary, case, message):
    result = run(binary, CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file_and_usage(binary, tmp_path):
    assert run(binary, tmp_path / "absent.txt").returncode != 0
    usage = run(binary)
    assert usage.returncode != 0
    assert "usage" in usage.stderr
