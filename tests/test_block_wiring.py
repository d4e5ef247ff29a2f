import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import block_wiring  # noqa: E402
from net_balance import BalanceError  # noqa: E402

NETS = ("vgm", "vbp", "vbn", "out_p", "out_n", "vdd", "vss")


def netlist(path, name, capacitance_ff):
    lines = [f".subckt {name} a"] + [f"C{index} {net} vss {value}f" for index, (net, value) in
                                     enumerate(capacitance_ff.items())] + [".ends"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.fixture
def blocks(tmp_path):
    bias = netlist(tmp_path / "bias.spice", "bias", {"vgm": 10, "vbp": 20, "vbn": 5, "vdd": 30})
    core = netlist(tmp_path / "core.spice", "core", {"vgm": 4, "vbp": 6, "out_p": 100, "out_n": 100, "vdd": 40})
    buffer = netlist(tmp_path / "buffer.spice", "buffer", {"vbn": 7, "in_p": 20, "in_n": 21, "vdd": 10})
    return bias, core, buffer


def ip_netlist(tmp_path, capacitance_ff):
    return netlist(tmp_path / "ip.spice", "ip", capacitance_ff)


def run(capsys, *paths):
    status = block_wiring.main(["block_wiring.py", *paths])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_added_wiring_is_the_ip_less_its_blocks(tmp_path, blocks, capsys):
    ip = ip_netlist(tmp_path, {"vgm": 20, "vbp": 40, "vbn": 15, "out_p": 130, "out_n": 131, "vdd": 200})
    status, figures = run(capsys, ip, *blocks)
    assert status == 0
    assert float(figures["vgm_added_ff"]) == pytest.approx(6.0)
    assert float(figures["out_p_added_ff"]) == pytest.approx(10.0)
    assert float(figures["out_n_added_ff"]) == pytest.approx(10.0)
    assert float(figures["vdd_added_ff"]) == pytest.approx(120.0)
    assert float(figures["vss_ff"]) > 0
    assert float(figures["out_pair_percent"]) == pytest.approx(200.0 / 261.0, abs=1e-4)
    assert set(figures) == {f"{net}{suffix}" for net in NETS for suffix in ("_ff", "_added_ff")} | {"out_pair_percent"}


def test_the_out_pair_is_judged_in_both_orders(tmp_path, blocks, capsys):
    for first, second in ((130, 140), (140, 130)):
        ip = ip_netlist(tmp_path, {"vgm": 20, "vbp": 40, "vbn": 15, "out_p": first, "out_n": second, "vdd": 200})
        status, figures = run(capsys, ip, *blocks)
        assert status == 0
        assert float(figures["out_pair_percent"]) == pytest.approx(200.0 * 10 / 270, abs=1e-4)


def test_a_net_missing_from_the_ip_fails(tmp_path, blocks, capsys):
    ip = ip_netlist(tmp_path, {"vgm": 20, "vbp": 40, "out_p": 130, "out_n": 131, "vdd": 200})
    assert block_wiring.main(["block_wiring.py", ip, *blocks]) == 1
    assert "no wiring capacitance on vbn" in capsys.readouterr().err


def test_a_net_missing_from_a_block_fails(tmp_path, blocks, capsys):
    bias, core, _ = blocks
    buffer = netlist(tmp_path / "short.spice", "buffer", {"vbn": 7, "in_p": 20, "vdd": 10})
    ip = ip_netlist(tmp_path, {"vgm": 20, "vbp": 40, "vbn": 15, "out_p": 130, "out_n": 131, "vdd": 200})
    assert block_wiring.main(["block_wiring.py", ip, bias, core, buffer]) == 1
    assert "buffer netlist has no wiring capacitance on in_n" in capsys.readouterr().err


def test_a_garbled_capacitor_fails(tmp_path, blocks, capsys):
    ip = tmp_path / "ip.spice"
    ip.write_text(".subckt ip a\nC1 vgm vss twenty\n.ends\n")
    assert block_wiring.main(["block_wiring.py", str(ip), *blocks]) == 1
    assert "twenty" in capsys.readouterr().err


def test_a_missing_file_fails(tmp_path, blocks, capsys):
    assert block_wiring.main(["block_wiring.py", str(tmp_path / "none.spice"), *blocks]) == 1


def test_wrong_arguments_fail(blocks):
    assert block_wiring.main(["block_wiring.py", *blocks]) == 2
