import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

# Symbol, the SPICE file that defines its subcircuit
SUBCIRCUITS = {"ip": ROOT / "netlist" / "ip.spice", "downmixer": ROOT / "netlist" / "downmixer.spice"}

PIN = re.compile(r"^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$", re.M)


def subcircuit_pins(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {name}")


def symbol_pins(name):
    """Pins of a symbol as (sim_pinnumber, name, dir)."""
    pins = []
    for attributes in PIN.findall((ROOT / "symbols" / f"{name}.sym").read_text()):
        fields = dict(item.split("=", 1) for item in attributes.split())
        pins.append((int(fields["sim_pinnumber"]), fields["name"], fields.get("dir")))
    return sorted(pins)


@pytest.fixture
def xschem(tmp_path):
    """Netlists a case with the kit's rc file and the symbols folder, under a HOME of its own."""
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    # the kit's rc file appends this to the library path, as an integrator would use it
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(ROOT / "symbols"))

    def netlist(case):
        assert shutil.which("xschem"), "xschem is not installed"
        assert XSCHEMRC.is_file(), f"no xschem rc file at {XSCHEMRC}"
        out = tmp_path / "out"
        out.mkdir(exist_ok=True)
        result = subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
             "-o", str(out), "-N", f"{case}.spice", str(CASES / f"{case}.sch")],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        # continuation lines joined
        return (out / f"{case}.spice").read_text().replace("\n+", " ").splitlines()

    return netlist


@pytest.mark.parametrize("name", SUBCIRCUITS)
def test_symbol_pins_are_the_subcircuit_pins(name):
    pins = symbol_pins(name)
    assert [number for number, _, _ in pins] == list(range(1, len(pins) + 1))
    assert [pin for _, pin, _ in pins] == subcircuit_pins(SUBCIRCUITS[name], name)
    assert all(direction in ("in", "out", "inout") for _, _, direction in pins)


@pytest.mark.parametrize("name", SUBCIRCUITS)
def test_instance_calls_the_subcircuit_in_its_pin_order(name, xschem):
    lines = xschem(f"{name}_symbol")
    calls = [line.split() for line in lines if line.lower().startswith("x1 ")]
    assert len(calls) == 1, lines
    assert calls[0][-1] == name
    assert calls[0][1:-1] == subcircuit_pins(SUBCIRCUITS[name], name)
    # the integrator's include defines the subcircuit, so the netlist must not
    assert not any(line.lower().startswith(f".subckt {name} ") for line in lines)
