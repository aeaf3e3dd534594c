import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gds_compare  # noqa: E402


def write_layout(path, boxes, labels=(), top="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    child = layout.create_cell("child")
    for (number, datatype), box in boxes:
        child.shapes(layout.layer(number, datatype)).insert(db.Box(*box))
    for (number, datatype), text, x, y in labels:
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(1000, 0)))
    layout.write(str(path))
    return path


BOXES = [((8, 0), (0, 0, 500, 200)), ((10, 0), (0, 0, 200, 900))]
LABELS = [((30, 25), "INP", 100, 100)]


def test_same_layout_passes(tmp_path):
    first = write_layout(tmp_path / "a.gds", BOXES, LABELS)
    second = write_layout(tmp_path / "b.gds", BOXES, LABELS)
    assert gds_compare.compare(str(first), str(second)) == []
    assert gds_compare.main([str(first), str(second)]) == 0


def test_shape_split_in_two_is_the_same_area(tmp_path):
    first = write_layout(tmp_path / "a.gds", BOXES, LABELS)
    split = [((8, 0), (0, 0, 250, 200)), ((8, 0), (250, 0, 500, 200)), ((10, 0), (0, 0, 200, 900))]
    second = write_layout(tmp_path / "b.gds", split, LABELS)
    assert gds_compare.compare(str(first), str(second)) == []


def test_moved_shape_fails_in_both_orders(tmp_path):
    first = write_layout(tmp_path / "a.gds", BOXES, LABELS)
    moved = [((8, 0), (5, 0, 505, 200)), ((10, 0), (0, 0, 200, 900))]
    second = write_layout(tmp_path / "b.gds", moved, LABELS)
    for pair in ((first, second), (second, first)):
        differences = gds_compare.compare(str(pair[0]), str(pair[1]))
        assert len(differences) == 1 and differences[0].startswith("layer 8/0")
    assert gds_compare.main([str(first), str(second)]) == 1


def test_shape_on_another_layer_fails(tmp_path):
    first = write_layout(tmp_path / "a.gds", BOXES, LABELS)
    other = [((8, 0), (0, 0, 500, 200)), ((10, 2), (0, 0, 200, 900))]
    second = write_layout(tmp_path / "b.gds", other, LABELS)
    differences = gds_compare.compare(str(first), str(second))
    assert {line.split(":")[0] for line in differences} == {"layer 10/0", "layer 10/2"}


def test_renamed_or_moved_label_fails(tmp_path):
    first = write_layout(tmp_path / "a.gds", BOXES, LABELS)
    for labels in ([((30, 25), "INN", 100, 100)], [((30, 25), "INP", 100, 110)], [((10, 25), "INP", 100, 100)]):
        second = write_layout(tmp_path / "b.gds", BOXES, labels)
        differences = gds_compare.compare(str(first), str(second))
        assert len(differences) == 2 and all(line.startswith("label only in") for line in differences)


def test_missing_or_garbled_file_fails(tmp_path):
    first = write_layout(tmp_path / "a.gds", BOXES, LABELS)
    with pytest.raises(RuntimeError):
        gds_compare.compare(str(first), str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        gds_compare.compare(str(first), str(garbled))
