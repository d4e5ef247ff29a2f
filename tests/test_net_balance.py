import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import net_balance  # noqa: E402
from net_balance import BalanceError  # noqa: E402

HEADER = ".subckt core gate_p gate_n out_p out_n lo_p lo_n x vss\n"
FOOTER = ".ends core\n"


def netlist(*capacitors):
    return HEADER + "".join(f"{line}\n" for line in capacitors) + FOOTER


def balanced(gate="40f", out="80f", lo="10f"):
    return [f"Cw0 gate_p vss {gate}", f"Cw1 gate_n vss {gate}", f"Cw2 out_p vss {out}",
            f"Cw3 out_n vss {out}", f"Cw4 lo_p vss {lo}", f"Cw5 lo_n vss {lo}"]


def figures(text):
    return dict(net_balance.balance(text)[0])


def test_equal_sides_give_zero():
    values = figures(netlist(*balanced()))
    assert values["worst_pair_percent"] == 0
    assert values["gate_p_ff"] == pytest.approx(40)


def test_difference_is_taken_against_the_mean():
    values = figures(netlist(*balanced(), "Cw6 gate_p vss 2f"))
    assert values["gate_p_ff"] == pytest.approx(42)
    assert values["gate_pair_percent"] == pytest.approx(200 * 2 / 82)
    assert values["worst_pair_percent"] == pytest.approx(200 * 2 / 82)


def test_worst_is_the_largest_pair():
    values = figures(netlist(*balanced(), "Cw6 gate_p vss 0.4f", "Cw7 lo_n vss 1f"))
    assert values["worst_pair_percent"] == pytest.approx(values["lo_pair_percent"])
    assert values["lo_pair_percent"] > values["gate_pair_percent"] > 0


def test_coupling_counts_on_both_nets():
    values = figures(netlist(*balanced(), "Cw6 gate_p out_n 3f", "Cw7 out_n gate_p 1e-15"))
    assert values["gate_p_out_n_ff"] == pytest.approx(4)
    assert values["gate_p_ff"] == pytest.approx(44)
    assert values["out_n_ff"] == pytest.approx(84)
    assert values["gate_n_out_p_ff"] == 0


def test_merge_fringe_is_left_out():
    values = figures(netlist(*balanced(), "Cfringe_X1_d gate_p out_p 60f"))
    assert values["worst_pair_percent"] == 0


def test_missing_net_fails():
    with pytest.raises(BalanceError, match="lo_n"):
        net_balance.balance(netlist(*balanced()[:5]))


def test_unreadable_value_fails():
    with pytest.raises(BalanceError, match="value"):
        net_balance.balance(netlist(*balanced(), "Cw6 gate_p vss big"))


def test_no_capacitors_fails():
    with pytest.raises(BalanceError):
        net_balance.balance(HEADER + FOOTER)


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(netlist(*balanced(), "Cw6 out_n vss 4f"))
    assert net_balance.main(["net_balance.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "worst_pair_percent = 4.8780" in printed


def test_command_fails_on_a_missing_file(tmp_path):
    assert net_balance.main(["net_balance.py", str(tmp_path / "none.spice")]) == 1


BUFFER_HEADER = ".subckt buffer vdd vss in_p in_n if_p if_n vbn\n"
BUFFER_FOOTER = ".ends buffer\n"


def buffer_netlist(*capacitors):
    return BUFFER_HEADER + "".join(f"{line}\n" for line in capacitors) + BUFFER_FOOTER


def buffer_balanced(input_ff="1f", gate="20f", output="50f"):
    return [f"Cw0 in_p vss {input_ff}", f"Cw1 in_n vss {input_ff}", f"Cw2 gate_p vss {gate}",
            f"Cw3 gate_n vss {gate}", f"Cw4 if_p vss {output}", f"Cw5 if_n vss {output}"]


def test_buffer_equal_sides_give_zero():
    values = figures(buffer_netlist(*buffer_balanced()))
    assert values["worst_pair_percent"] == 0
    assert values["if_n_ff"] == pytest.approx(50)
    assert "lo_pair_percent" not in values


def test_buffer_unequal_sides_in_both_orders():
    more_p = figures(buffer_netlist(*buffer_balanced(), "Cw6 gate_p vss 0.5f"))
    more_n = figures(buffer_netlist(*buffer_balanced(), "Cw6 gate_n vss 0.5f"))
    assert more_p["gate_pair_percent"] == pytest.approx(200 * 0.5 / 40.5)
    assert more_n["gate_pair_percent"] == pytest.approx(200 * 0.5 / 40.5)
    assert more_p["gate_p_ff"] == pytest.approx(20.5)
    assert more_n["gate_n_ff"] == pytest.approx(20.5)


def test_buffer_worst_is_the_largest_pair_in_both_orders():
    input_worse = figures(buffer_netlist(*buffer_balanced(), "Cw6 in_n vss 0.1f", "Cw7 if_p vss 1f"))
    output_worse = figures(buffer_netlist(*buffer_balanced(), "Cw6 in_p vss 0.01f", "Cw7 if_n vss 2f"))
    assert input_worse["worst_pair_percent"] == pytest.approx(200 * 0.1 / 2.1)
    assert input_worse["in_pair_percent"] > input_worse["if_pair_percent"] > 0
    assert output_worse["worst_pair_percent"] == pytest.approx(200 * 2 / 102)
    assert output_worse["if_pair_percent"] > output_worse["in_pair_percent"] > 0


def test_buffer_crossed_coupling_counts_on_both_nets():
    values = figures(buffer_netlist(*buffer_balanced(), "Cw6 gate_p if_n 2f"))
    assert values["gate_p_if_n_ff"] == pytest.approx(2)
    assert values["gate_n_if_p_ff"] == 0
    assert values["if_n_ff"] == pytest.approx(52)
    assert values["gate_pair_percent"] == pytest.approx(200 * 2 / 42)


def test_buffer_missing_net_fails():
    with pytest.raises(BalanceError, match="if_n"):
        net_balance.balance(buffer_netlist(*buffer_balanced()[:5]))


def test_unknown_cell_fails():
    text = ".subckt bias vdd vss vbn\n" + "".join(f"{line}\n" for line in buffer_balanced()) + ".ends\n"
    with pytest.raises(BalanceError, match="bias"):
        net_balance.balance(text)


def test_two_known_cells_fail():
    with pytest.raises(BalanceError, match="exactly one"):
        net_balance.balance(netlist(*balanced()) + buffer_netlist(*buffer_balanced()))


def test_command_prints_buffer_figures(tmp_path, capsys):
    path = tmp_path / "buffer.spice"
    path.write_text(buffer_netlist(*buffer_balanced(), "Cw6 if_n vss 1f"))
    assert net_balance.main(["net_balance.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "worst_pair_percent = 1.9802" in printed
    assert "if_p_vbn_ff = 0.0000" in printed


IQ_NETS = ("x_ip", "x_in", "x_qp", "x_qn", "out_i_p", "out_i_n", "out_q_p", "out_q_n",
           "gate_i_p", "gate_i_n", "gate_q_p", "gate_q_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n",
           "gate_p", "gate_n")


def iq_netlist(*extra):
    lines = [f"Cw{index} {net} vss 50f" for index, net in enumerate(IQ_NETS)]
    return (".subckt iq_core " + " ".join(IQ_NETS) + " vss\n"
            + "".join(f"{line}\n" for line in (*lines, *extra)) + ".ends iq_core\n")


def test_iq_core_equal_nets_give_zero():
    values = figures(iq_netlist())
    assert values["worst_pair_percent"] == 0
    assert values["x_ip_x_qp_pair_percent"] == 0
    assert values["out_i_pair_percent"] == 0


def test_iq_core_figure_names_are_unique():
    names = [name for name, _ in net_balance.balance(iq_netlist())[0]]
    assert len(names) == len(set(names))
    assert names.count("x_ip_ff") == 1


def test_iq_core_q_channel_against_i():
    values = figures(iq_netlist("Cw99 x_qp vss 1.5f"))
    assert values["x_ip_x_qp_pair_percent"] == pytest.approx(200 * 1.5 / 101.5)
    assert values["x_qp_x_qn_pair_percent"] == pytest.approx(200 * 1.5 / 101.5)
    assert values["x_ip_x_in_pair_percent"] == 0
    assert values["worst_pair_percent"] == pytest.approx(200 * 1.5 / 101.5)


def test_iq_core_lo_coupling_to_outputs():
    values = figures(iq_netlist("Cw99 lo_q_p out_q_n 0.2f"))
    assert values["lo_q_p_out_q_n_ff"] == pytest.approx(0.2)
    assert values["lo_q_n_out_q_p_ff"] == 0
    assert values["lo_i_p_out_i_n_ff"] == 0


def test_iq_core_missing_pair_net_fails():
    text = iq_netlist().replace("Cw17 gate_n vss 50f\n", "")
    with pytest.raises(BalanceError, match="gate_n"):
        net_balance.balance(text)
