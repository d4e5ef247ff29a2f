import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasurementError  # noqa: E402
from model import blocks  # noqa: E402

FREQUENCY = np.logspace(6, np.log10(3e9), 150)


def test_mixer_body_brings_the_core_pins_to_the_top():
    body = blocks.mixer_body()
    assert "xcore vdd 0 vdd_bleed rf rfb gate src lo_p lo_n out_p out_n vgm vbp x gate_p gate_n core" in body
    assert "xbias vdd 0 0 0 vgm vbp vbn bias" in body
    assert "vss" not in body and "trim" not in body and ".subckt" not in body


def test_mixer_body_refuses_changed_pins(tmp_path):
    netlist = tmp_path / "downmixer.spice"
    netlist.write_text(".subckt mixer vdd vss rf lo_p lo_n if_p if_n\nxcore vdd vss core\n.ends mixer\n")
    with pytest.raises(MeasurementError, match="pins changed"):
        blocks.mixer_body(netlist)


def test_three_poles_come_back_from_their_response():
    poles = [300e6, 700e6, 2e9]
    response = blocks.Response(FREQUENCY, blocks.pole_response(FREQUENCY, 420.0, poles))
    gain, fitted = blocks.fit_poles(response)
    assert gain == pytest.approx(420.0, rel=1e-3)
    assert fitted == pytest.approx(poles, rel=1e-2)
    assert blocks.fit_error_db(response, gain, fitted, 10e6, 150e6) < 0.01


def test_bandwidth_of_one_pole_is_the_pole():
    response = blocks.Response(FREQUENCY, blocks.pole_response(FREQUENCY, 100.0, [250e6]))
    assert response.bandwidth() == pytest.approx(250e6, rel=1e-2)


def test_bandwidth_needs_the_response_to_fall():
    response = blocks.Response(FREQUENCY, blocks.pole_response(FREQUENCY, 100.0, [1e12]))
    with pytest.raises(MeasurementError, match="within 3 dB"):
        response.bandwidth()


@pytest.mark.parametrize("text, message", [
    ("frequency other\n1 2\n3 4\n", "header"),
    ("frequency value\n1 2\n3 x\n", "not numeric"),
    ("frequency value\n1 2\n3 nan\n", "non-finite"),
    ("frequency value\n1 2\n3\n", "fields"),
    ("frequency value\n1 2\n", "rows"),
])
def test_table_reader_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "load.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        blocks.read_table(path, ("frequency", "value"))


def test_printed_values_are_read_and_missing_ones_named():
    log = "v(x) = 3.0e-01\npin_re = 4.7e-01\n"
    assert blocks.printed(log, ("v(x)", "pin_re"), "run") == {"v(x)": 0.3, "pin_re": 0.47}
    with pytest.raises(MeasurementError, match="no pair_re"):
        blocks.printed(log, ("v(x)", "pair_re"), "run")


def test_switch_current_is_averaged_over_whole_lo_periods():
    deck = blocks.switching_deck("header.lib", "cells.spice", 0.79, 0.84, 0.34)
    fields = dict(field.split("=") for field in deck.split("avg switching ")[1].split("\n")[0].split())
    periods = (float(fields["to"]) - float(fields["from"])) * blocks.F_LO
    assert periods == pytest.approx(blocks.AVERAGE_PERIODS, abs=1e-6)
    assert "sin(0 0.340000 2.300000e+09)" in deck
    assert "egate_p gate_p common drive 0 0.5" in deck and "egate_n gate_n common drive 0 -0.5" in deck


def test_switching_run_refuses_a_pair_with_no_current(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", lambda folder, name, text: "switch_average = -1.0e-06\n")
    bias = blocks.Bias(x=0.3, out=0.84, gate=0.79)
    with pytest.raises(MeasurementError, match="carry"):
        blocks.switch_current(tmp_path, "header.lib", "cells.spice", bias, 0.34)
