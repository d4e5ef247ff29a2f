import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasurementError  # noqa: E402
from model import blocks, sweep  # noqa: E402

FREQUENCY = np.logspace(6, np.log10(3e9), 150)

# The listed cells as a signoff netlist gives them
CELLS = """.subckt core vdd vss x
.ends core
.subckt bias vdd vss
.ends bias
.subckt buffer in out
.ends buffer
"""


@pytest.fixture
def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return str(netlist)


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


MIXER_PINS = "vdd vss vdd_bleed rf lo_p lo_n if_p if_n trim0 trim1"
IP_PINS = "vdd vss vdd_bleed rf rfb gate src lo_p lo_n if_p if_n trim0 trim1"


def test_mixer_body_puts_the_ip_instances_in_place_of_the_ip(tmp_path):
    mixer = tmp_path / "downmixer.spice"
    mixer.write_text(f".subckt mixer {MIXER_PINS}\nxip {IP_PINS} ip\nxls src vss coil l=1n\n.ends mixer\n")
    ip = tmp_path / "ip.spice"
    ip.write_text(f".subckt ip {IP_PINS}\n* blocks\nxcore vdd vss x core\n.ends ip\n")
    assert blocks.mixer_body(mixer, ip).splitlines() == ["xcore vdd 0 x core", "xls src 0 coil l=1n"]


def test_mixer_body_refuses_an_ip_wired_to_other_nets(tmp_path):
    mixer = tmp_path / "downmixer.spice"
    mixer.write_text(f".subckt mixer {MIXER_PINS}\nxip {IP_PINS.replace('rfb gate', 'gate rfb')} ip\n.ends mixer\n")
    ip = tmp_path / "ip.spice"
    ip.write_text(f".subckt ip {IP_PINS}\nxcore vdd vss x core\n.ends ip\n")
    with pytest.raises(MeasurementError, match="wires the IP"):
        blocks.mixer_body(mixer, ip)


def test_mixer_body_needs_an_ip(tmp_path):
    mixer = tmp_path / "downmixer.spice"
    mixer.write_text(f".subckt mixer {MIXER_PINS}\nxcore vdd vss x core\n.ends mixer\n")
    ip = tmp_path / "ip.spice"
    ip.write_text(f".subckt ip {IP_PINS}\nxcore vdd vss x core\n.ends ip\n")
    with pytest.raises(MeasurementError, match="no IP instance"):
        blocks.mixer_body(mixer, ip)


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


def test_switch_current_is_averaged_over_whole_lo_periods(cells):
    deck = blocks.switching_deck("header.lib", cells, 0.79, 0.84, 0.34)
    fields = dict(field.split("=") for field in deck.split("avg switching ")[1].split("\n")[0].split())
    periods = (float(fields["to"]) - float(fields["from"])) * blocks.F_LO
    assert periods == pytest.approx(blocks.AVERAGE_PERIODS, abs=1e-6)
    assert "sin(0 0.340000 2.300000e+09)" in deck
    assert "egate_p gate_p common drive 0 0.5" in deck and "egate_n gate_n common drive 0 -0.5" in deck


def test_switching_run_refuses_a_pair_with_no_current(tmp_path, monkeypatch, cells):
    monkeypatch.setattr(blocks, "simulate", lambda folder, name, text: "switch_average = -1.0e-06\n")
    bias = blocks.Bias(x=0.3, out=0.84, gate=0.79)
    with pytest.raises(MeasurementError, match="carry"):
        blocks.switch_current(tmp_path, "header.lib", cells, bias, 0.34)


# Decks take the listed cells from the signoff netlist alone


def test_levels_are_the_project_subcircuits_once(cells):
    text = blocks.levels(cells, ("coil", "ip", "mixer", "downmixer"))
    assert ".include" not in text
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert names == ["coil", "ip", "mixer", "downmixer"]


def test_levels_refuse_a_netlist_without_a_listed_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace(".subckt core vdd vss x\n.ends core\n", ""))
    with pytest.raises(MeasurementError, match="no .subckt core"):
        blocks.levels(str(netlist), ("coil",))


def test_levels_refuse_a_netlist_that_defines_a_project_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + ".subckt mixer a b\n.ends mixer\n")
    with pytest.raises(MeasurementError, match="defines mixer"):
        blocks.levels(str(netlist), ("coil", "ip", "mixer", "downmixer"))


def test_sweep_deck_defines_each_level_once(cells):
    deck = sweep.deck("header.lib", cells, blocks.levels(cells, ("coil", "ip", "mixer", "downmixer")))
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == ["header.lib", cells]
    assert [line.split()[1] for line in deck.splitlines() if line.startswith(".subckt")] == ["coil", "ip", "mixer", "downmixer"]


def test_a_redefined_subcircuit_fails_the_run(tmp_path, monkeypatch):
    log = "Circuit: deck\nWarning: redefinition of .subckt core, ignored\nNote: done\n"
    monkeypatch.setattr(blocks.subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess(arguments, 0, log, ""))
    with pytest.raises(MeasurementError, match="redefinition of .subckt core"):
        blocks.simulate(tmp_path, "sweep", "* deck\n.end\n")


# Drain-to-gate feedback runs

def if_wave(path, numerator, denominator, ratio):
    """Columns with IF tones whose phasors stand in this ratio, on a 5 ps grid to the run's end."""
    time = np.arange(0, round((blocks.IF_SETTLE + 1 / blocks.F_IF) / 5e-12) + 1) * 5e-12
    below = 0.02 * np.cos(2 * np.pi * blocks.F_IF * time + 0.3) + 0.1 * np.sin(2 * np.pi * blocks.F_LO * time)
    above = abs(ratio) * 0.02 * np.cos(2 * np.pi * blocks.F_IF * time + 0.3 + np.angle(ratio))
    body = "\n".join(f"{moment:.6e} {a:.9e} {b:.9e}" for moment, a, b in zip(time, above, below))
    path.write_text(f" time {numerator} {denominator}\n{body}\n")


def test_if_ratio_is_read_from_the_last_if_period(tmp_path):
    path = tmp_path / "coupling.txt"
    ratio = 0.054 * np.exp(1j * np.radians(10))
    if_wave(path, "gate", "drain", ratio)
    found = blocks.if_ratio(path, "gate", "drain", "coupling")
    assert abs(found) == pytest.approx(0.054, rel=1e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(10, abs=0.2)


def test_if_ratio_refuses_a_swapped_sign(tmp_path):
    path = tmp_path / "gate.txt"
    if_wave(path, "difference", "gate", -5e-3)
    with pytest.raises(MeasurementError, match="not in phase"):
        blocks.if_ratio(path, "difference", "gate", "gate")


def test_if_ratio_refuses_a_missing_column(tmp_path):
    path = tmp_path / "coupling.txt"
    if_wave(path, "gate", "drain_voltage", 0.05)
    with pytest.raises(MeasurementError, match="no column drain"):
        blocks.if_ratio(path, "gate", "drain", "coupling")


def test_gate_run_adds_the_if_to_the_lo_at_both_gates(cells):
    deck = blocks.gate_deck("header.lib", cells, 0.79, 0.84, 0.30)
    assert "vlo lo 0 dc 0 sin(0 0.300000 2.300000e+09)" in deck
    assert f"vintermediate drive lo dc 0 sin(0 {blocks.IF_GATE:.6e} 1.000000e+08)" in deck
    assert "egate_p gate_p common drive 0 0.5" in deck and "egate_n gate_n common drive 0 -0.5" in deck
    assert "vhold_p out_p 0 dc 0.840000" in deck and "vhold_n out_n 0 dc 0.840000" in deck


def test_coupling_run_drives_the_lo_pins_and_not_the_gates(cells):
    deck = blocks.coupling_deck("header.lib", cells)
    assert "rlo_p lo_emf_p lo_p 50" in deck and "rlo_n lo_emf_n lo_n 50" in deck
    assert "gate_p common" not in deck and "vhold" not in deck
    assert f"iinject_p 0 out_p dc 0 sin(0 {blocks.IF_CURRENT / 2:.6e} 1.000000e+08)" in deck


def test_load_run_needs_the_drain_columns(tmp_path, monkeypatch, cells):
    monkeypatch.setattr(blocks, "simulate", lambda folder, name, text: "")
    (tmp_path / "load.txt").write_text("frequency response_re response_im\n1e6 400 0\n2e6 399 -1\n")
    bias = blocks.Bias(x=0.3, out=0.84, gate=0.79)
    with pytest.raises(MeasurementError, match="header"):
        blocks.load_response(tmp_path, "header.lib", cells, bias, 1.7e-3, 0.3)


def test_one_drain_pole_comes_back_from_its_response():
    response = blocks.Response(FREQUENCY, blocks.pole_response(FREQUENCY, 430.0, [480e6]))
    resistance, poles = blocks.fit_poles(response, count=1)
    assert resistance == pytest.approx(430.0, rel=1e-3)
    assert poles == pytest.approx([480e6], rel=1e-2)


# RF common mode and the loads with the LO running

BIAS = blocks.Bias(x=0.3, out=0.84, gate=0.79)


def test_held_conversion_holds_each_drain_at_its_bias(cells):
    deck = blocks.conversion_deck("header.lib", cells, BIAS, 0.30, "held", "conversion_held")
    assert "vhold_p out_p 0 dc 0.840000" in deck and "vhold_n out_n 0 dc 0.840000" in deck
    assert "vlo lo 0 dc 0 sin(0 0.300000 2.300000e+09)" in deck
    assert "egate_p gate_p common lo 0 0.5" in deck and "egate_n gate_n common lo 0 -0.5" in deck
    assert f"vrf emf 0 sin(0 {blocks.RF_EMF:.6e} 2.400000e+09)" in deck
    assert "wrdata conversion_held.txt pin current" in deck


def test_tied_conversion_leaves_the_drains_free_in_common_mode(cells):
    deck = blocks.conversion_deck("header.lib", cells, BIAS, 0.30, "tied", "conversion_tied")
    assert "vhold_p out_p tie 0" in deck and "vhold_n out_n tie 0" in deck
    assert " dc 0.840000" not in deck
    with pytest.raises(ValueError, match="held or tied"):
        blocks.drain_holds("open", 0.84)


def test_gate_common_mode_source_starts_at_its_phasor():
    text = blocks.ideal_gates(0.79, 0.30, 1.5e-3 * np.exp(1j * np.radians(80)))
    assert "vgate_common common base sin(0 1.500000e-03 2.400000e+09 0 0 170.0000)" in text
    # no dc value, so the operating point takes the sine's start and the run has no step
    assert "common base dc" not in text


def test_gate_common_run_drives_the_lo_pins_with_the_drains_tied(cells):
    deck = blocks.gate_common_deck("header.lib", cells)
    assert "rlo_p lo_emf_p lo_p 50" in deck and "vhold_p out_p tie 0" in deck
    assert "egate_p" not in deck
    assert "let common = (v(gate_p) + v(gate_n)) / 2" in deck


def test_switching_load_injects_what_its_reference_shows(cells):
    deck = blocks.switching_load_deck("header.lib", cells, BIAS, 0.30)
    assert f"iinject_p 0 out_p dc 0 sin(0 {blocks.IF_CURRENT / 2:.6e} 1.000000e+08)" in deck
    assert f"iinject_n 0 out_n dc 0 sin(0 {-blocks.IF_CURRENT / 2:.6e} 1.000000e+08)" in deck
    assert f"vreference reference 0 dc 0 sin(0 {blocks.IF_CURRENT:.6e} 1.000000e+08)" in deck
    assert "egate_p gate_p common lo 0 0.5" in deck and "vhold" not in deck


def conversion_wave(path, current):
    """A pin tone of 3 mV and an IF current of this phasor against the pin's phasor."""
    time = np.arange(0, round((blocks.IF_SETTLE + 1 / blocks.F_IF) / 5e-12) + 1) * 5e-12
    pin = 3e-3 * np.cos(2 * np.pi * blocks.F_RF * time)
    wave = abs(current) * 3e-3 * np.cos(2 * np.pi * blocks.F_IF * time + np.angle(current))
    common = 1.8e-3 * np.cos(2 * np.pi * blocks.F_RF * time + 1.3)
    body = "\n".join(f"{moment:.6e} {a:.9e} {b:.9e} {c:.9e}" for moment, a, b, c in zip(time, pin, wave, common))
    path.write_text(f" time pin current common\n{body}\n")


def fake_runs(monkeypatch, currents):
    def simulate(folder, name, text):
        conversion_wave(folder / f"{name}.txt", currents.get(name, 0.02))
        return ""
    monkeypatch.setattr(blocks, "simulate", simulate)


def test_common_mode_ratios_come_from_three_conversion_runs(tmp_path, monkeypatch, cells):
    currents = {"conversion_held": 0.021, "conversion_tied": 0.024 * np.exp(0.1j),
                "conversion_gates": 0.023 * np.exp(0.2j)}
    fake_runs(monkeypatch, currents)
    common = blocks.common_mode(tmp_path, "header.lib", cells, BIAS, 0.30)
    assert common.drain == pytest.approx(0.024 / 0.021, rel=1e-3)
    assert common.gate == pytest.approx(0.023 / 0.024, rel=1e-3)
    assert common.gate_amplitude == pytest.approx(1.8e-3, rel=1e-3)


def test_common_mode_refuses_a_conversion_in_opposite_phase(tmp_path, monkeypatch, cells):
    fake_runs(monkeypatch, {"conversion_held": 0.021, "conversion_tied": -0.024})
    with pytest.raises(MeasurementError, match="not in phase"):
        blocks.common_mode(tmp_path, "header.lib", cells, BIAS, 0.30)


def test_switching_load_reads_both_impedances_against_the_injected_current(tmp_path, monkeypatch, cells):
    def simulate(folder, name, text):
        time = np.arange(0, round((blocks.IF_SETTLE + 1 / blocks.F_IF) / 5e-12) + 1) * 5e-12
        injected = blocks.IF_CURRENT * np.sin(2 * np.pi * blocks.F_IF * time)
        drain = 365 * blocks.IF_CURRENT * np.sin(2 * np.pi * blocks.F_IF * time - 0.2)
        response = 300 * blocks.IF_CURRENT * np.sin(2 * np.pi * blocks.F_IF * time - 0.5)
        body = "\n".join(f"{moment:.6e} {a:.9e} {b:.9e} {c:.9e}"
                         for moment, a, b, c in zip(time, drain, response, injected))
        (folder / "switching_load.txt").write_text(f" time drain response injected\n{body}\n")
        return ""
    monkeypatch.setattr(blocks, "simulate", simulate)
    drain, response = blocks.switching_load(tmp_path, "header.lib", cells, BIAS, 0.30)
    assert abs(drain) == pytest.approx(365, rel=1e-3) and np.angle(drain) == pytest.approx(-0.2, abs=1e-3)
    assert abs(response) == pytest.approx(300, rel=1e-3)
