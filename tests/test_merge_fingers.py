import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

HEADER = ".subckt core d g s vss\n"
FOOTER = ".ends core\n"


def finger(name, drain, gate, source, ad="0.38p", as_="0.68p", w="2u", l="0.13u", model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} vss {model} ad={ad} pd=2.38u as={as_} ps=4.68u "
            f"w={w} l={l} pre_layout=0\n")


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
