import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pins  # noqa: E402


def write(path, shapes, labels, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for layer, box in shapes:
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))
    for extra in range(1, tops):
        layout.create_cell(f"other{extra}")
    layout.write(str(path))
    return str(path)


def test_a_label_gives_its_layer_point_and_shape(tmp_path, capsys):
    gds = write(tmp_path / "block.gds", [(30, (1.0, 2.0, 5.0, 3.0)), (8, (0.0, 0.0, 0.5, 9.0))],
                [(30, "out_p", 4.0, 2.5), (8, "vss", 0.25, 8.0)])
    pins.pins(gds)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["out_p metal3 4.000 2.500 1.000 2.000 5.000 3.000",
                     "vss metal1 0.250 8.000 0.000 0.000 0.500 9.000"]


def test_a_label_on_another_layer_than_its_shape_fails(tmp_path):
    gds = write(tmp_path / "block.gds", [(30, (1.0, 2.0, 5.0, 3.0))], [(10, "out_p", 4.0, 2.5)])
    with pytest.raises(pins.PinError, match="out_p on metal2 lies on no metal2 shape"):
        pins.pins(gds)


def test_a_layout_without_labels_fails(tmp_path):
    gds = write(tmp_path / "block.gds", [(30, (1.0, 2.0, 5.0, 3.0))], [])
    with pytest.raises(pins.PinError, match="no port labels"):
        pins.pins(gds)


def test_two_top_cells_fail(tmp_path):
    gds = write(tmp_path / "block.gds", [(30, (1.0, 2.0, 5.0, 3.0))], [(30, "a", 2.0, 2.5)], tops=2)
    with pytest.raises(pins.PinError, match="2 top cells"):
        pins.pins(gds)


def test_an_unreadable_file_fails(tmp_path):
    path = tmp_path / "block.gds"
    path.write_text("not a layout")
    with pytest.raises(pins.PinError, match="can't be read"):
        pins.pins(str(path))
