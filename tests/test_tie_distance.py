import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import tie_distance  # noqa: E402


def build(ndiff=(), ties=(), wells=(), bare_ptap=(), pmos=()):
    """A layout in um: N+ boxes, contacted ties, NWell boxes, P+ boxes with no contact, P+ in a well."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layers = {name: layout.layer(*pair) for name, pair in (
        ("activ", tie_distance.ACTIV), ("psd", tie_distance.PSD),
        ("nwell", tie_distance.NWELL), ("cont", tie_distance.CONT))}

    def box(name, x1, y1, x2, y2):
        top.shapes(layers[name]).insert(db.DBox(x1, y1, x2, y2))

    for area in ndiff:
        box("activ", *area)
    for x1, y1, x2, y2 in ties:
        box("activ", x1, y1, x2, y2)
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        box("cont", x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)
    for area in wells:
        box("nwell", *area)
    for x1, y1, x2, y2 in bare_ptap:
        box("activ", x1, y1, x2, y2)
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    for x1, y1, x2, y2 in pmos:
        box("activ", x1, y1, x2, y2)
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        box("cont", x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)
        box("nwell", x1 - 1, y1 - 1, x2 + 1, y2 + 1)
    return layout, top


def largest(layout, top):
    ndiff, ties = tie_distance.regions(layout, top)
    return tie_distance.largest_distance(ndiff, ties, layout.dbu)[0]


def write(tmp_path, layout):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def test_tie_at_19_um_passes():
    distance = largest(*build(ndiff=[(0, 0, 1, 1)], ties=[(20, 0, 21, 1)]))
    assert distance == pytest.approx(20.0, abs=0.02)
    distance = largest(*build(ndiff=[(0, 0, 1, 1)], ties=[(19, 0, 20, 1)]))
    assert distance == pytest.approx(19.0, abs=0.02)
    assert distance <= 20


def test_tie_at_21_um_fails_the_limit():
    distance = largest(*build(ndiff=[(0, 0, 1, 1)], ties=[(21, 0, 22, 1)]))
    assert distance == pytest.approx(21.0, abs=0.02)
    assert distance > 20


def test_strip_tied_at_one_end_counts_its_far_end():
    # A kit check that looks for any part within 20 um passes this strip; its far end is 71 um away.
    distance = largest(*build(ndiff=[(0, 0, 70, 1)], ties=[(-2, 0, -1, 1)]))
    assert distance == pytest.approx(71.0, abs=0.02)


def test_distance_is_euclidean():
    distance = largest(*build(ndiff=[(0, 0, 0.5, 0.5)], ties=[(3.5, 4.5, 4.5, 5.5)]))
    assert distance == pytest.approx(((3.5) ** 2 + (4.5) ** 2) ** 0.5, abs=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_area_wins_in_either_order(order):
    areas = [(0, 0, 1, 1), (0, 20, 1, 21)]
    ties = [(5, 0, 6, 1)]
    ndiff = areas if order == 0 else areas[::-1]
    distance = largest(*build(ndiff=ndiff, ties=ties))
    assert distance == pytest.approx((5 ** 2 + 20 ** 2) ** 0.5, abs=0.02)


def test_second_tie_shortens_the_distance():
    one = largest(*build(ndiff=[(0, 0, 30, 1)], ties=[(-2, 0, -1, 1)]))
    two = largest(*build(ndiff=[(0, 0, 30, 1)], ties=[(-2, 0, -1, 1), (31, 0, 32, 1)]))
    assert one == pytest.approx(31.0, abs=0.02)
    assert two == pytest.approx(16.0, abs=0.02)


def test_well_areas_are_left_out():
    layout = build(ndiff=[(0, 0, 1, 1), (50, 0, 51, 1)], ties=[(3, 0, 4, 1)], wells=[(49, -1, 52, 2)])
    assert largest(*layout) == pytest.approx(3.0, abs=0.02)


def test_uncontacted_or_well_p_plus_is_no_tie():
    distance = largest(*build(ndiff=[(0, 0, 1, 1)], ties=[(30, 0, 31, 1)],
                              bare_ptap=[(3, 0, 4, 1)], pmos=[(0, 5, 1, 6)]))
    assert distance == pytest.approx(30.0, abs=0.02)


def test_no_tie_fails():
    with pytest.raises(tie_distance.TieError, match="no substrate tie"):
        largest(*build(ndiff=[(0, 0, 1, 1)]))


def test_no_n_plus_fails():
    with pytest.raises(tie_distance.TieError, match="no N\\+ active"):
        largest(*build(ties=[(0, 0, 1, 1)]))


def test_file_round_trip(tmp_path):
    path = write(tmp_path, build(ndiff=[(0, 0, 1, 1)], ties=[(12, 0, 13, 1)])[0])
    distance, _ = tie_distance.measure(path)
    assert distance == pytest.approx(12.0, abs=0.02)


def test_missing_file_fails(tmp_path, capsys):
    assert tie_distance.main(["tie_distance.py", str(tmp_path / "absent.gds")]) != 0
    assert "can't be read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    assert tie_distance.main(["tie_distance.py", str(path)]) != 0


def test_main_prints_the_figure(tmp_path, capsys):
    path = write(tmp_path, build(ndiff=[(0, 0, 1, 1)], ties=[(7, 0, 8, 1)])[0])
    assert tie_distance.main(["tie_distance.py", str(path)]) == 0
    assert "largest_um = 7.00" in capsys.readouterr().out


def test_layout_must_be_the_netlist_cell(tmp_path):
    path = write(tmp_path, build(ndiff=[(0, 0, 1, 1)], ties=[(7, 0, 8, 1)])[0])
    right = tmp_path / "right.spice"
    right.write_text("* extracted\n.subckt case a b\n.ends\n")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text("* extracted\n.subckt other a b\n.ends\n")
    assert tie_distance.measure(path, right)[0] == pytest.approx(7.0, abs=0.02)
    with pytest.raises(tie_distance.TieError, match="does not define"):
        tie_distance.measure(path, wrong)
    with pytest.raises(tie_distance.TieError, match="can't be read"):
        tie_distance.measure(path, tmp_path / "absent.spice")
