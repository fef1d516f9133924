import pytest

from iglatchslice import GeneratorError
from iglatchslice.geometry import Label, Layout, Rect
from iglatchslice.magic import read_mag, write_mag


def test_write_then_read_keeps_every_shape(tmp_path):
    layout = Layout("t", 184, 544, [Rect("ndiff", 0, 47, 100, 131), Rect("locali", 10, 0, 44, 300)],
                    [Label("locali", 10, 0, 44, 34, "A", 1, "signal input")],
                    {"FIXED_BBOX": "0 0 184 544"}, {"nsdm": [(0, -38, 184, 203)]})
    path = tmp_path / "t.mag"
    write_mag(layout, path)
    back = read_mag(path)
    assert sorted(r.box() for r in back.rects) == sorted(r.box() for r in layout.rects)
    assert (back.width, back.height) == (184, 544)
    assert back.hints == layout.hints
    assert [(l.text, l.port, l.klass) for l in back.labels] == [("A", 1, "signal input")]
    assert not (tmp_path / "t.mag.partial").exists()


def test_unknown_layer_is_refused(tmp_path):
    layout = Layout("t", 92, 544, [Rect("metal9", 0, 0, 10, 10)])
    with pytest.raises(GeneratorError, match="metal9"):
        write_mag(layout, tmp_path / "t.mag")
    assert not (tmp_path / "t.mag").exists()


@pytest.mark.parametrize("text, message", [
    ("", "not a Magic layout"),
    ("magic\ntech sky130A\nmagscale 1 2\n<< ndiff >>\nrect 0 0 10\n<< end >>\n", "unexpected"),
    ("magic\nmagscale 1 1\n<< end >>\n", "magscale 1 1 is not 1 2"),
    ("magic\n<< ndiff >>\nrect 0 0 10 x\n<< end >>\n", "not a list of whole numbers"),
    ("magic\n<< ndiff >>\nrect 0 0 10 10\n", "no << end >>"),
    ("magic\n<< properties >>\nstring MASKHINTS_NSDM 0 0 10\n<< end >>\n", "whole boxes"),
])
def test_garbled_layout_fails(tmp_path, text, message):
    path = tmp_path / "t.mag"
    path.write_text(text)
    with pytest.raises(GeneratorError, match=message):
        read_mag(path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(GeneratorError, match="cannot read"):
        read_mag(tmp_path / "missing.mag")


def test_reversed_box_fails(tmp_path):
    path = tmp_path / "t.mag"
    path.write_text("magic\n<< ndiff >>\nrect 10 0 0 10\n<< end >>\n")
    with pytest.raises(GeneratorError, match="negative size"):
        read_mag(path)
