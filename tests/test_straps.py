import shutil
import subprocess
from pathlib import Path

import pytest

DRAW = Path(__file__).resolve().parents[1] / "layout" / "draw.tcl"


def strap_drop(current_ma, segments):
    """The layout scripts' strap_drop procedure, run by tclsh on a made-up strap."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    script = f"source {{{DRAW}}}\nputs [strap_drop {current_ma} {{{segments}}}]\n"
    result = subprocess.run([tclsh, "/dev/stdin"], input=script, capture_output=True, text=True, check=True)
    squares, ohms, drop = result.stdout.strip().rsplit(maxsplit=2)
    return squares, float(ohms), float(drop)


def test_one_layer():
    squares, ohms, drop = strap_drop(2.0, "{metal3 100 2}")
    assert squares == "{metal3 50.0}"
    assert ohms == pytest.approx(50 * 0.103)
    assert drop == pytest.approx(2.0 * 50 * 0.103)


def test_layers_add_by_their_own_sheet_resistance():
    squares, ohms, drop = strap_drop(1.5, "{metal7 60 3} {metal1 3 1} {metal7 30 3} {metal6 10 2}")
    assert squares == "{metal7 30.0 metal1 3.0 metal6 5.0}"
    assert ohms == pytest.approx(30 * 0.0145 + 3 * 0.135 + 5 * 0.021)
    assert drop == pytest.approx(1.5 * ohms)


def test_unknown_layer_fails():
    with pytest.raises(subprocess.CalledProcessError):
        strap_drop(1.0, "{poly 10 1}")
