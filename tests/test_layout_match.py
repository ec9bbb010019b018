# Mirror pair of the drawn match

import pytest

from mirror_probe import ROOT, measure, mirror_box, on_edge, schematic_size

GDS = ROOT / "build" / "layout" / "lunba_match.gds"


@pytest.fixture(scope="module")
def match():
    return measure(GDS)


def test_cex_pair_is_mirrored(match):
    lower, upper = sorted(match["layers"]["MIM"]["polygons"], key=lambda box: box[1])
    print("Cex MIMs: %s and %s" % (upper[:4], lower[:4]))
    width, length = schematic_size("lunba_match", "XCexp")
    assert upper[2] - upper[0] == pytest.approx(width) and upper[3] - upper[1] == pytest.approx(length)
    assert upper[:4] == pytest.approx(mirror_box(lower[:4]), abs=1e-3)
    assert upper[1] > 0 > lower[3]


def test_drawing_is_mirror_symmetric(match):
    for name, shapes in match["layers"].items():
        print("%-10s %3d polygons, %.4f um2 off its mirror" % (name, len(shapes["polygons"]), shapes["asymmetric_um2"]))
        assert shapes["asymmetric_um2"] == pytest.approx(0, abs=1e-6), name

    # keep the two sides' plates apart
    plates = match["layers"]["Metal5"]["polygons"]
    assert len(plates) == 2


def test_ports_on_the_edges(match):
    pins, bbox = match["pins"], match["bbox"]
    print("cell %s, pins %s" % (bbox, pins))
    assert sorted(pins) == ["gn", "gp", "sn", "sp"]
    assert all(len(found) == 1 for found in pins.values())
    for upper, lower in (("gp", "gn"), ("sp", "sn")):
        assert on_edge(pins[upper][0]["box"], bbox, "top")
        assert pins[lower][0]["box"] == pytest.approx(mirror_box(pins[upper][0]["box"]), abs=1e-3)
        assert pins[upper][0]["layer"] == pins[lower][0]["layer"]
    assert pins["gp"][0]["layer"] == "TopMetal1" and pins["sp"][0]["layer"] == "Metal5"
