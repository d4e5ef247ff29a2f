import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coil_pins  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(capsys, *paths):
    status = coil_pins.main(["coil_pins.py", *map(str, paths)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_pins_on_one_edge_give_their_span(capsys):
    status, out, _ = run(capsys, CASES / "coil_pins_good.lef")
    assert status == 0
    lines = out.splitlines()
    assert lines[:4] == [
        "rf: left edge, y from 36.905 to 39.905 um",
        "rfb: left edge, y from 31.905 to 34.905 um",
        "gate: left edge, y from 7.000 to 9.000 um",
        "src: left edge, y from 2.000 to 4.000 um",
    ]
    assert lines[4] == "span_um = 37.905"


def test_pins_on_two_edges_fail(capsys):
    status, out, err = run(capsys, CASES / "coil_pins_two_edges.lef")
    assert status == 1
    assert "span_um" not in out
    assert "rf bottom, rfb right, gate left, src left" in err


def test_missing_pin_fails(capsys):
    status, out, err = run(capsys, CASES / "coil_pins_missing.lef")
    assert status == 1
    assert "span_um" not in out
    assert "no PIN gate" in err


def test_garbled_lef_fails(capsys):
    status, out, err = run(capsys, CASES / "coil_pins_garbled.lef")
    assert status == 1
    assert "span_um" not in out
    assert "line 36" in err


def test_unreadable_lef_fails(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "none.lef")
    assert status == 1
    assert "can't be read" in err


def test_pin_inside_the_macro_fails(tmp_path, capsys):
    text = (CASES / "coil_pins_good.lef").read_text()
    path = tmp_path / "inside.lef"
    path.write_text(text.replace("RECT -14.500 2.000 -12.500 4.000", "RECT 5.500 2.000 7.500 4.000"))
    status, _, err = run(capsys, path)
    assert status == 1
    assert "PIN src touches no edge" in err


def test_span_along_the_bottom_edge():
    text = (CASES / "coil_pins_good.lef").read_text()
    for old, new in (("-14.500 36.905 -12.500 39.905", "10.000 -65.100 14.000 -63.100"),
                     ("-14.500 31.905 -12.500 34.905", "20.000 -65.100 24.000 -63.100"),
                     ("-14.500 7.000 -12.500 9.000", "30.000 -65.100 32.000 -63.100"),
                     ("-14.500 2.000 -12.500 4.000", "40.000 -65.100 42.500 -63.100")):
        text = text.replace(old, new)
    edge, extent, span = coil_pins.place(text)
    assert edge == "bottom"
    assert extent["src"] == (40.0, 42.5)
    assert span == pytest.approx(32.5)


def test_two_macros_fail():
    text = (CASES / "coil_pins_good.lef").read_text()
    with pytest.raises(coil_pins.LefError, match="2 macros"):
        coil_pins.place(text + "MACRO other\nEND other\n")


def test_pins_are_ports_of_the_netlists_subcircuit(tmp_path, capsys):
    netlist = tmp_path / "ip.spice"
    netlist.write_text(".subckt ip vdd vss rf rfb\n+ gate src\nr1 rf rfb 1\n.ends\n")
    status, out, _ = run(capsys, CASES / "coil_pins_good.lef", netlist)
    assert status == 0
    assert "span_um = 37.905" in out


def test_pin_that_the_subcircuit_lacks_fails(tmp_path, capsys):
    netlist = tmp_path / "ip.spice"
    netlist.write_text(".subckt ip vdd vss rf rfb gate\n.ends\n")
    status, _, err = run(capsys, CASES / "coil_pins_good.lef", netlist)
    assert status == 1
    assert "src is not a port of subcircuit ip" in err


def test_netlist_of_another_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias vdd vss rf rfb gate src\n.ends\n")
    status, _, err = run(capsys, CASES / "coil_pins_good.lef", netlist)
    assert status == 1
    assert "no subcircuit ip" in err
