import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, kit_fringe  # noqa: E402

# fringe per side and per metre of width at ng = 1, as the kit sets it
FRINGE = {"sg13_lv_nmos": 2e-10, "sg13_lv_pmos": 1e-10}
HEADER = ".subckt core d g s vss\n"
FOOTER = ".ends core\n"


def finger(name, drain, gate, source, ad="0.38p", as_="0.68p", w="2u", l="0.13u", model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} vss {model} ad={ad} pd=2.38u as={as_} ps=4.68u "
            f"w={w} l={l} pre_layout=0\n")


def merge(text):
    return merge_fingers.merge(text, FRINGE)


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_device():
    text = HEADER + finger("X0", "d", "g", "s") + finger("X1", "d", "g", "s") + finger("X2", "d", "g", "s") + FOOTER
    merged, fingers, count = merge(text)
    assert (fingers, count) == (3, 1)
    [device] = devices(merged)
    values = params(device)
    assert float(values["w"]) == pytest.approx(6e-6)
    assert values["ng"] == "3"
    assert float(values["ad"]) == pytest.approx(3 * 0.38e-12)
    assert float(values["as"]) == pytest.approx(3 * 0.68e-12)


def test_reversed_finger_brings_its_drain_area_to_the_source():
    text = HEADER + finger("X0", "d", "g", "s", ad="1p", as_="2p") + finger("X1", "s", "g", "d", ad="1p", as_="2p") + FOOTER
    merged, _, count = merge(text)
    assert count == 1
    values = params(devices(merged)[0])
    assert float(values["ad"]) == pytest.approx(3e-12)
    assert float(values["as"]) == pytest.approx(3e-12)


def test_unequal_fingers_in_both_orders():
    first = finger("X0", "d", "g", "s", ad="1p", as_="4p") + finger("X1", "d", "g", "s", ad="2p", as_="8p")
    second = finger("X1", "d", "g", "s", ad="2p", as_="8p") + finger("X0", "d", "g", "s", ad="1p", as_="4p")
    for body in (first, second):
        values = params(devices(merge(HEADER + body + FOOTER)[0])[0])
        assert float(values["ad"]) == pytest.approx(3e-12)
        assert float(values["as"]) == pytest.approx(12e-12)


@pytest.mark.parametrize("other", [
    finger("X1", "d", "g2", "s"),
    finger("X1", "d", "g", "s2"),
    finger("X1", "d", "g", "s", l="0.5u"),
    finger("X1", "d", "g", "s", model="sg13_lv_pmos"),
])
def test_devices_that_differ_stay_apart(other):
    merged, _, count = merge(HEADER + finger("X0", "d", "g", "s") + other + FOOTER)
    assert count == 2
    assert len(devices(merged)) == 2


def test_other_lines_pass_through():
    capacitor = "Cw0 d g 1.5e-16\n"
    resistor = "X9 a b vss rsil l=39.78u w=0.5u\n"
    merged, _, _ = merge(HEADER + capacitor + resistor + finger("X0", "d", "g", "s") + FOOTER)
    assert capacitor.strip() in merged.splitlines()
    assert resistor.strip() in merged.splitlines()
    assert merged.splitlines()[0] == HEADER.strip()
    assert merged.splitlines()[-1] == FOOTER.strip()


@pytest.mark.parametrize("text", [
    "",
    HEADER + FOOTER,
    HEADER + "X0 d g s vss sg13_lv_nmos ad=0.38p w=2u l=0.13u\n" + FOOTER,
    HEADER + "X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=two l=0.13u\n" + FOOTER,
    HEADER + "X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u ng\n" + FOOTER,
])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def capacitors(text):
    return {fields[0]: (fields[1], fields[2], float(fields[3]))
            for fields in (line.split() for line in text.splitlines()) if fields and fields[0].startswith("Cfringe")}


def test_merged_device_gets_back_the_fringe_of_its_fingers():
    text = HEADER + finger("X0", "d", "g", "s") + finger("X1", "d", "g", "s") + finger("X2", "d", "g", "s") + FOOTER
    merged, _, _ = merge(text)
    # three single fingers carry 3 x 2 um of fringe a side, the merged device a third of it
    expected = 2e-10 * 6e-6 * (1 - 1 / 3)
    found = capacitors(merged)
    assert set(found) == {"Cfringe_X0_s", "Cfringe_X0_d"}
    assert found["Cfringe_X0_s"][:2] == ("g", "s")
    assert found["Cfringe_X0_d"][:2] == ("g", "d")
    assert found["Cfringe_X0_s"][2] == pytest.approx(expected, rel=1e-5)
    assert found["Cfringe_X0_d"][2] == pytest.approx(expected, rel=1e-5)


def test_pmos_fringe_is_its_own():
    body = "".join(finger(f"X{index}", "d", "g", "s", model="sg13_lv_pmos") for index in range(4))
    found = capacitors(merge(HEADER + body + FOOTER)[0])
    assert found["Cfringe_X0_s"][2] == pytest.approx(1e-10 * 8e-6 * 0.75, rel=1e-5)


def test_fringe_grows_with_the_finger_count_in_both_orders():
    small = HEADER + finger("X0", "a", "g", "s") + finger("X1", "a", "g", "s") + FOOTER
    large = HEADER + "".join(finger(f"X{index}", "a", "g", "s") for index in range(10)) + FOOTER
    two = capacitors(merge(small)[0])["Cfringe_X0_s"][2]
    ten = capacitors(merge(large)[0])["Cfringe_X0_s"][2]
    assert two == pytest.approx(2e-10 * 4e-6 * 0.5, rel=1e-5)
    assert ten == pytest.approx(2e-10 * 20e-6 * 0.9, rel=1e-5)
    assert ten > two


def test_single_finger_and_diode_side_get_no_capacitor():
    single = capacitors(merge(HEADER + finger("X0", "d", "g", "s") + FOOTER)[0])
    assert single == {}
    diode = HEADER + finger("X0", "g", "g", "s") + finger("X1", "g", "g", "s") + FOOTER
    assert set(capacitors(merge(diode)[0])) == {"Cfringe_X0_s"}


def test_merged_devices_keep_pre_layout_gate_capacitance():
    text = HEADER + finger("X0", "d", "g", "s") + finger("X1", "d", "g", "s") + FOOTER
    values = params(devices(merge(text)[0])[0])
    assert values["pre_layout"] == "1"


def test_device_without_a_known_fringe_fails():
    with pytest.raises(NetlistError):
        merge_fingers.merge(HEADER + finger("X0", "d", "g", "s", model="sg13_lv_pmos") + FOOTER,
                            {"sg13_lv_nmos": 2e-10})


CARD = """.model sg13g2_lv_nmos_psp psp103va type = +1
+ cfrw          =  '2e-16 / ng'
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ cfrw          =  '((1-rfmode)*2e-16)/ng'
.model sg13g2_lv_pmos_psp psp103va type = -1
+ cfrw          =  '1e-16 / ng'
"""


def test_fringe_is_read_from_the_kit_card(tmp_path):
    path = tmp_path / "parm.lib"
    path.write_text(CARD)
    fringe = kit_fringe(path)
    assert fringe["sg13_lv_nmos"] == pytest.approx(2e-10)
    assert fringe["sg13_lv_pmos"] == pytest.approx(1e-10)


@pytest.mark.parametrize("card", [
    "",
    CARD.replace("'2e-16 / ng'", "'2e-16'"),
    CARD.replace(".model sg13g2_lv_pmos_psp psp103va", ".model other psp103va"),
    CARD + "+ cfrw = '3e-16 / ng'\n",
])
def test_garbled_kit_card_fails(tmp_path, card):
    path = tmp_path / "parm.lib"
    path.write_text(card)
    with pytest.raises(NetlistError):
        kit_fringe(path)


def test_installed_kit_sets_the_fringe_that_the_merge_adds_back():
    fringe = kit_fringe()
    assert fringe["sg13_lv_nmos"] == pytest.approx(2e-10)
    assert fringe["sg13_lv_pmos"] == pytest.approx(1e-10)
