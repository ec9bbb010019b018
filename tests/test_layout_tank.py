# Mirror pairs of the drawn tank

import pytest

from mirror_probe import ROOT, measure, mirror_box, on_edge, schematic_size

GDS = ROOT / "build" / "layout" / "lunba_tank.gds"

# layers that the two halves of Ct leave unbalanced, each output taking one
# top plate (TopMetal1) and one bottom plate (Metal5); their union is held
PLATE_LAYERS = ("Metal5", "TopMetal1")


@pytest.fixture(scope="module")
def tank():
    return measure(GDS)


def bodies(tank):
    return sorted(tank["layers"]["PolyRes"]["polygons"], key=lambda box: box[1])


def test_load_pair_is_mirrored(tank):
    lower, upper = bodies(tank)
    print("load bodies: %s and %s" % (upper[:4], lower[:4]))
    assert upper[4] and lower[4], "a load body is not a rectangle"
    assert upper[:4] == pytest.approx(mirror_box(lower[:4]), abs=1e-3)
    assert upper[1] > 0 > lower[3]
    assert tank["layers"]["PolyRes"]["asymmetric_um2"] == pytest.approx(0, abs=1e-6)

    # both bodies carry their contacts above and below, never beside
    for body in (upper, lower):
        contacts = [box for box in tank["layers"]["Cont"]["polygons"]
                    if box[0] >= body[0] - 0.1 and box[2] <= body[2] + 0.1]
        assert any(box[3] <= body[1] for box in contacts) and any(box[1] >= body[3] for box in contacts)


def test_mid_joins_the_inner_ends_on_the_axis(tank):
    lower, upper = bodies(tank)
    centre = (upper[0] + upper[2]) / 2
    straps = [box for box in tank["layers"]["Metal1"]["polygons"]
              if box[0] <= centre <= box[2] and box[1] < 0 < box[3]]
    print("Metal1 across the axis at x = %.2f: %s" % (centre, straps))
    assert len(straps) == 1
    strap = straps[0]

    # reach both inner strips and stop short of each body's far end
    assert strap[3] >= upper[1] - 0.5 and strap[1] <= lower[3] + 0.5
    assert strap[3] < upper[1] + 0.1 and strap[1] > lower[3] - 0.1, "mid runs across a load body"
    assert strap[1] == pytest.approx(-strap[3], abs=1e-3)


def test_drawing_is_mirror_symmetric(tank):
    for name, shapes in tank["layers"].items():
        if name in PLATE_LAYERS:
            continue
        print("%-10s %3d polygons, %.4f um2 off its mirror" % (name, len(shapes["polygons"]), shapes["asymmetric_um2"]))
        assert shapes["asymmetric_um2"] == pytest.approx(0, abs=1e-6), name
    print("Metal5 and TopMetal1 together: %.4f um2 off their mirror" % tank["upper_metals_asymmetric_um2"])
    assert tank["upper_metals_asymmetric_um2"] == pytest.approx(0, abs=1e-6)


def test_capacitors_sit_on_the_axis(tank):
    mims = sorted(tank["layers"]["MIM"]["polygons"], key=lambda box: (box[2] - box[0], box[0]))
    sizes = [(round(box[2] - box[0], 3), round(box[3] - box[1], 3)) for box in mims]
    print("MIM sizes: %s" % sizes)
    tuning, mid = schematic_size("lunba_tank", "XCta"), schematic_size("lunba_tank", "XCmid")
    assert sizes == [tuning, tuning, mid]
    for box in mims:
        assert box[1] == pytest.approx(-box[3], abs=1e-3)


def test_ports_on_the_edges(tank):
    pins, bbox = tank["pins"], tank["bbox"]
    print("cell %s, pins %s" % (bbox, pins))
    assert sorted(pins) == ["outn", "outp", "vss"]
    assert all(len(found) == 1 for found in pins.values())
    outp, outn, vss = pins["outp"][0], pins["outn"][0], pins["vss"][0]
    assert on_edge(outp["box"], bbox, "top") and on_edge(outn["box"], bbox, "bottom")
    assert outn["box"] == pytest.approx(mirror_box(outp["box"]), abs=1e-3)
    assert outp["layer"] == outn["layer"]
    assert on_edge(vss["box"], bbox, "left") or on_edge(vss["box"], bbox, "right")
    assert vss["box"][1] <= 0 <= vss["box"][3]
