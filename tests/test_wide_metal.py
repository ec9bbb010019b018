# Wide TopMetal2 spacing, on drawn cases with known answers

import klayout.db as db
import pytest

from lunba.wide_metal import WideMetalError, close_pairs, close_pairs_in


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, cell, x1, y1, x2, y2, layer=(134, 0)):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def lines(width, gap, run, other_width=None):
    """Two horizontal lines of one run, the lower one `width` wide."""
    layout, cell = canvas()
    box(layout, cell, 0, 0, run, width)
    box(layout, cell, 0, width + gap, run, width + gap + (other_width or width))
    return layout, cell


def test_wide_lines_too_close_are_found():
    found = close_pairs(*lines(10, 2, 100))
    print("10 um lines 2 um apart over 100 um:", found)
    assert len(found) == 1
    assert found[0][1] == pytest.approx(2.0)
    assert found[0][0] == pytest.approx((0, 10, 100, 12))


@pytest.mark.parametrize("gap, count", [(4.99, 1), (5.0, 0), (6.0, 0)])
def test_gap_at_the_limit(gap, count):
    assert len(close_pairs(*lines(10, gap, 100))) == count


@pytest.mark.parametrize("width, other, count", [(5.0, 5.0, 0), (5.01, 5.0, 1), (5.0, 5.01, 1), (4.0, 2.0, 0), (20.0, 2.0, 1)])
def test_one_wide_line_is_enough(width, other, count):
    found = close_pairs(*lines(width, 2, 100, other))
    print(f"{width} um beside {other} um:", len(found))
    assert len(found) == count


@pytest.mark.parametrize("run, count", [(40, 0), (50, 0), (50.01, 1), (60, 1)])
def test_run_over_the_limit(run, count):
    assert len(close_pairs(*lines(10, 2, run))) == count


def test_gap_inside_one_polygon_is_found():
    # Two 10 um arms joined at one end, as two turns of a spiral are
    layout, cell = canvas()
    box(layout, cell, 0, 0, 100, 10)
    box(layout, cell, 0, 12, 100, 22)
    box(layout, cell, 100, 0, 110, 22)
    found = close_pairs(layout, cell)
    print("arms of one polygon:", found)
    assert len(found) == 1 and found[0][1] == pytest.approx(2.0)


def test_inductor_marker_exempts_its_lines_only():
    layout, cell = lines(10, 2, 100)
    box(layout, cell, -5, -5, 105, 27, layer=(27, 0))
    assert close_pairs(layout, cell) == []

    # A wide line outside the marker beside a coil's line inside it
    layout, cell = lines(10, 2, 100)
    box(layout, cell, -5, 11, 105, 27, layer=(27, 0))
    assert len(close_pairs(layout, cell)) == 1


def test_missing_metal_fails(tmp_path):
    layout, cell = canvas()
    box(layout, cell, 0, 0, 100, 10, layer=(126, 0))
    with pytest.raises(WideMetalError):
        close_pairs(layout, cell)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    with pytest.raises(WideMetalError):
        close_pairs_in(path, "nocell")
    with pytest.raises(RuntimeError):
        close_pairs_in(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[:100])
    with pytest.raises(RuntimeError):
        close_pairs_in(garbled)
