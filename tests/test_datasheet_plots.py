import importlib.util
import json
import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "datasheet_plots.py"

specification = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet_plots)

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("conversion", "if_response", "s11", "quiescent", "startup", "noise", "lo_drive", "model")
PLOTS = ("compression", "if_response", "s11", "lo_drive", "two_tone")


def cell_list(*cells, extracted=()):
    text = "* The cells of bench {bench}\n"
    for cell in cells:
        if cell in extracted:
            text += f"* {cell}, extracted by the project\n"
        text += f"* {cell}\n.subckt {cell} vdd vss\n* local wiring\nr1 vdd vss 1k\n.ends\n"
    return text


EXTRACTED_CORE = cell_list("core", "bias", "buffer", extracted=("core",))
SCHEMATIC = cell_list("bias", "buffer", "gm", "bleed", "switch")
NOTE = "bias, buffer: simulated from the SPICE netlist, with no layout extracted"

COMPRESSION = """compression sweep at corner {corner}, RF 2.40 GHz, LO 2.30 GHz
 level dBm     pin mV      IF mV   gain dB  drop dB
""" + "".join(f"{level:10.1f} {pin:10.3f} {pin * 7:10.3f} {gain:9.3f} {17.5 - gain:8.3f}\n" for level, pin, gain in (
    (-40, 3.0, 17.5), (-30, 9.5, 17.4), (-25, 16.9, 17.3), (-20, 30.0, 17.0),
    (-18, 37.8, 16.6), (-16, 47.4, 15.9), (-14, 59.5, 14.8), (-12, 74.6, 13.3),
)) + "p1db_dbm = -17.7\na3_in_phase_per_v2 = -86.1\na3_quadrature_per_v2 = -49.0\n"


def write_run(folder: Path, cells: str = EXTRACTED_CORE, notes=(NOTE,)) -> Path:
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({
        "verdict": "OPEN", "figures": {"spec.if_offset": 4.5},
        "checks": {"spec": {"notes": list(notes)}},
    }))
    values = ["row,where,value,unit,netlist"]
    values += [f"conv_gain,{corner},{17.0 + index},dB,schematic" for index, corner in enumerate(CORNERS)]
    values += ["if_offset,tt sample 1,4.5,mV,schematic", "if_offset,tt sample 2,-1.0,mV,schematic"]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| Conversion gain, RF pin voltage to differential IF, -40 dBm at 2.40 GHz, 100 MHz IF | at least 12 "
        "| 17 | dB | tt | 17 | 19 | met on the schematic |\n")

    for bench in BENCHES:
        for corner in CORNERS:
            run = spec / bench / corner
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(cells.format(bench=bench))
    for index, corner in enumerate(CORNERS):
        quiescent = spec / "quiescent" / corner
        (quiescent / "run.log").write_text(
            f"idd_ma = {5.0 + index:.4e}\nif_dc_v             =  3.6e-01 from=  2.0e-07 to=  2.1e-07\n"
            "x_dc_v              =  3.5e-01 from=  2.0e-07 to=  2.1e-07\n")
        (quiescent / "post.log").write_text("lo_leak_dbv = -41.3\ni_switch_ma = 1.73\n")
        (spec / "lo_drive" / corner / "post.log").write_text(
            "gain_200_db = 14.2\ngain_283_db = 16.4\ngain_400_db = 17.5\ngain_566_db = 17.6\nlo_loss_db = 1.0\n")
        model = spec / "model" / corner
        (model / "command.log").write_text(COMPRESSION.format(corner=corner) + "model_gain_db = 17.1\niip3_dbm = -8.0\n")
        (model / "if_response.txt").write_text("frequency_hz transistor_db model_db\n" + "".join(
            f"{frequency:.6e} {-10 * math.log10(1 + (frequency / 5e8) ** 2):.4f} "
            f"{-10 * math.log10(1 + (frequency / 5.2e8) ** 2):.4f}\n"
            for frequency in (1e6 * 10 ** (step / 10) for step in range(35))) + "3e9 -15.6 -15.3\n")
        (model / "twotone.csv").write_text("frequency_mhz,level_dbv\n" + "".join(
            f"{mhz},{ {100: -20, 110: -20, 90: -70, 120: -70}.get(mhz, -160)}\n" for mhz in range(301)))
        s11 = spec / "s11" / corner
        s11.mkdir(parents=True, exist_ok=True)
        (s11 / "s11.txt").write_text(" frequency       s11_mag_db     \n" + "".join(
            f" {2.40e9 + step * 4.175e6:.8e} {-16 - 0.1 * step:.8e} \n" for step in range(21)))
    return folder


def draw(run: Path, out: Path):
    return subprocess.run([sys.executable, str(SCRIPT), "--run", str(run), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def png_size(path: Path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Marks

def test_extracted_core_is_marked_beside_the_schematic_cells(tmp_path):
    run = datasheet_plots.Run(write_run(tmp_path / "run"))
    assert run.mark("conversion") == "extracted core with schematic bias and buffer"


def test_a_run_with_no_layout_is_schematic(tmp_path):
    folder = write_run(tmp_path / "run", SCHEMATIC, ("bias, buffer, gm, bleed, switch: simulated from the SPICE netlist",))
    assert datasheet_plots.Run(folder).mark("s11") == "schematic"


def test_an_extracted_cell_without_its_netlist_fails(tmp_path):
    folder = write_run(tmp_path / "run", cell_list("bias", "buffer") + "* core, extracted by the project\n")
    with pytest.raises(datasheet_plots.DataError, match="no .subckt"):
        datasheet_plots.Run(folder).mark("conversion")


def test_cells_that_disagree_with_the_note_fail(tmp_path):
    folder = write_run(tmp_path / "run", notes=("bias: simulated from the SPICE netlist",))
    with pytest.raises(datasheet_plots.DataError, match="disagree"):
        datasheet_plots.Run(folder).mark("conversion")


def test_values_column_of_schematic_is_not_copied(tmp_path):
    run = datasheet_plots.Run(write_run(tmp_path / "run"))
    table = "\n".join(datasheet_plots.results_table(run))
    row = next(line for line in table.splitlines() if line.startswith("| Conversion gain"))
    assert row.split("|")[3:6] == [" 17.00 ", " 18.00 ", " 19.00 "]
    assert row.endswith("| met | extracted core with schematic bias and buffer |")
    assert "| IF offset without trim, worst of 30 samples (mV) | at most 30 | 4.50 |" in table
    assert "| Two-tone IIP3 (dBm) | at least -10 | not run | not run | not run | not in the run's table | model |" in table


# Columns

def test_s11_columns_are_read(tmp_path):
    write_run(tmp_path / "run")
    columns = datasheet_plots.read_columns(tmp_path / "run/spec/s11/tt/s11.txt", ("frequency", "s11_mag_db"), 2)
    assert len(columns["frequency"]) == 21
    assert columns["s11_mag_db"][20] == pytest.approx(-18.0)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency s11\n2.4e9 -10\n2.5e9 -11\n", "header"),
    ("frequency s11_mag_db\n2.4e9 -10\n2.5e9\n", "columns"),
    ("frequency s11_mag_db\n2.4e9 -10\n2.5e9 nan\n", "not finite"),
    ("frequency s11_mag_db\n2.4e9 -10\n2.5e9 low\n", "not a number"),
    ("frequency s11_mag_db\n2.5e9 -10\n2.4e9 -11\n", "does not increase"),
    ("frequency s11_mag_db\n2.4e9 -10\n", "at least 2"),
])
def test_garbled_columns_fail(tmp_path, text, message):
    path = tmp_path / "s11.txt"
    path.write_text(text)
    with pytest.raises(datasheet_plots.DataError, match=message):
        datasheet_plots.read_columns(path, ("frequency", "s11_mag_db"), 2)


# Whole script

def test_every_plot_is_drawn_at_its_size(tmp_path):
    result = draw(write_run(tmp_path / "run"), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = tmp_path / "out" / f"datasheet_{name}.png"
        assert png_size(path) == (500, 340)
        assert path.stat().st_size < 60_000
    assert "| Conversion gain (dB) | 17.10 | 17.10 | 17.10 | model |" in result.stdout


@pytest.mark.parametrize("missing, plot", [
    ("spec/s11/ss_cold/s11.txt", "s11"),
    ("spec/model/ff_hot/if_response.txt", "if_response"),
    ("spec/model/tt/twotone.csv", "two_tone"),
])
def test_a_missing_file_fails_and_names_it(tmp_path, missing, plot):
    run = write_run(tmp_path / "run")
    (run / missing).unlink()
    result = draw(run, tmp_path / "out")
    assert result.returncode == 1
    assert missing in result.stderr
    assert not (tmp_path / "out" / f"datasheet_{plot}.png").exists()
    assert (tmp_path / "out" / "datasheet_compression.png").exists()


def test_a_band_not_covered_fails(tmp_path):
    run = write_run(tmp_path / "run")
    path = run / "spec/s11/tt/s11.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:11]) + "\n")
    result = draw(run, tmp_path / "out")
    assert result.returncode == 1
    assert "not over" in result.stderr


def test_an_unmarked_model_figure_fails(tmp_path):
    run = write_run(tmp_path / "run")
    with open(run / "spec/model/tt/command.log", "a") as log:
        log.write("mystery_db = 3.0\n")
    result = draw(run, tmp_path / "out")
    assert result.returncode == 1
    assert "mystery_db" in result.stderr


def test_a_missing_report_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "report.json").unlink()
    result = draw(run, tmp_path / "out")
    assert result.returncode == 1
    assert "report.json does not exist" in result.stderr
