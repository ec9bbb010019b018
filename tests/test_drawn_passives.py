# Drawn passive tests

import math
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from lunba.passives import cli as passives
from lunba.passives import draw, geometry, lumped, process
from lunba.wide_metal import close_pairs

ROOT = Path(__file__).resolve().parent.parent

# Nets that each port label must sit on, one set a net
NETS = {
    "lunba_ldeg": [{"a", "b", "ct"}, {"sub"}],
    "lunba_lload": [{"a", "b", "ct"}, {"sub"}],
    "lunba_lgate": [{"a", "b", "ct"}, {"sub"}],
    "lunba_ltrap": [{"a", "b", "ct"}, {"sub"}],
    "lunba_balun": [{"prim", "ref"}, {"sp", "sn", "ct"}, {"sub"}],
}
BALANCED = {"lunba_ldeg": "l", "lunba_lload": "l", "lunba_lgate": "l", "lunba_ltrap": "l", "lunba_balun": "s"}

# Depth of a port pin inside the inductor marker, at most
LANDING_UM = 10.0


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    passives.draw_all(folder)
    result = {}
    for name in passives.DRAWN:
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        result[name] = (layout, passives.load_geometry(ROOT / "passives" / f"{name}.toml"))
    return result


def layer(layout, name, datatype=0):
    return layout.layer(draw.LAYERS[name], datatype)


def spines(layout):
    """Every winding path of the top cell as (conductor, layer, start, end) in um."""
    result = []
    top = layout.top_cell()
    for name in ("TopMetal2", "TopMetal1"):
        for shape in top.shapes(layer(layout, name)).each():
            owner = shape.property(draw.CONDUCTOR_PROPERTY)
            if owner is None:
                continue
            assert shape.is_path(), f"{owner} is drawn as a {shape}"
            points = [(round(p.x, 3), round(p.y, 3)) for p in shape.dpath.each_point()]
            assert len(points) == 2
            result.append((owner, name, points[0], points[1]))
    return result


def length(start, end):
    return abs(end[0] - start[0]) + abs(end[1] - start[1])


@pytest.mark.parametrize("name", passives.DRAWN)
def test_drawn_length_matches_segment_sum(drawn, name):
    layout, passive = drawn[name]
    drawn_um = defaultdict(float)
    for owner, _, start, end in spines(layout):
        drawn_um[owner[0]] += length(start, end)
    for winding in passive.layout.turns:
        model_um = sum(c.length for c in passive.layout.conductors if c.winding == winding)
        print(f"{name} winding {winding}: drawn {drawn_um[winding]:.1f} um, segment sum {model_um:.1f} um")
        assert drawn_um[winding] == pytest.approx(model_um, rel=0.01)


@pytest.mark.parametrize("name", passives.DRAWN)
def test_crossovers_match_model(drawn, name):
    layout, passive = drawn[name]
    top = layout.top_cell()
    underpasses = db.Region()
    for shape in top.shapes(layer(layout, "TopMetal1")).each():
        if shape.property(draw.CONDUCTOR_PROPERTY) is not None:
            underpasses.insert(shape.polygon)
    drawn_count = underpasses.merged().count()
    model_count = sum(passive.layout.crossovers.values())
    print(f"{name}: {drawn_count} underpasses drawn, {model_count} crossovers in the model")
    assert drawn_count == model_count
    assert model_count == sum(c.vias for c in passive.layout.conductors) // 2


def merged_lines(segments):
    """Join touching collinear segments, whatever their layer, into maximal lines."""
    lines = defaultdict(list)
    for start, end in segments:
        axis = 0 if start[1] == end[1] else 1
        lateral = start[1] if axis == 0 else start[0]
        low, high = sorted((start[axis], end[axis]))
        lines[(axis, lateral)].append((low, high))
    result = set()
    for key, spans in lines.items():
        spans.sort()
        low, high = spans[0]
        for next_low, next_high in spans[1:]:
            if next_low <= high:
                high = max(high, next_high)
            else:
                result.add((*key, low, high))
                low, high = next_low, next_high
        result.add((*key, low, high))
    return result


@pytest.mark.parametrize("name", passives.DRAWN)
def test_balanced_halves_are_mirror_images(drawn, name):
    # Compare centre lines only, since one half passes under the other at a crossover
    layout, _ = drawn[name]
    winding = BALANCED[name]
    halves = {1: [], 2: []}
    for owner, _, start, end in spines(layout):
        if owner[0] != winding:
            continue
        half = int(owner[1])
        if half == 1:
            start, end = (-start[0], start[1]), (-end[0], end[1])
        halves[half].append((start, end))
    lines = {half: merged_lines(segments) for half, segments in halves.items()}
    print(f"{name}: {len(lines[1])} and {len(lines[2])} centre lines")
    assert lines[1] and lines[1] == lines[2]


@pytest.mark.parametrize("name", passives.DRAWN)
def test_shield_has_no_closed_loop(drawn, name):
    layout, passive = drawn[name]
    shield = db.Region(layout.top_cell().begin_shapes_rec(layer(layout, "Metal1"))).merged()
    holes = sum(polygon.holes() for polygon in shield.each())
    print(f"{name}: {shield.count()} Metal1 pieces, {holes} holes")
    assert shield.count() == 1
    assert holes == 0

    # The shield's area to the silicon is the model's
    drawn_um2 = shield.area() * 1e-6
    tab_um2 = 2 * lumped.SHIELD_RING_UM**2
    model_um2 = passive.under.strip_capacitance / process.METAL1_SUBSTRATE_F_UM2 + tab_um2
    print(f"{name}: shield {drawn_um2:.0f} um2 drawn, {model_um2:.0f} um2 in the model with the tie tab")
    assert drawn_um2 == pytest.approx(model_um2, rel=1e-3)


@pytest.mark.parametrize("name", passives.DRAWN)
def test_port_labels_sit_on_their_nets(drawn, name):
    layout, _ = drawn[name]
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    regions = {}
    for metal in ("Metal1", "Metal5", "TopMetal1", "TopMetal2"):
        regions[metal] = extractor.make_layer(layer(layout, metal), metal)
        labels = extractor.make_text_layer(layer(layout, metal, draw.PIN), metal + ".pin")
        extractor.connect(regions[metal])
        extractor.connect(regions[metal], labels)
    for via in ("TopVia1", "TopVia2"):
        regions[via] = extractor.make_layer(layer(layout, via), via)
        extractor.connect(regions[via])
    extractor.connect(regions["TopVia1"], regions["Metal5"])
    extractor.connect(regions["TopVia1"], regions["TopMetal1"])
    extractor.connect(regions["TopVia2"], regions["TopMetal1"])
    extractor.connect(regions["TopVia2"], regions["TopMetal2"])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(name)
    nets = [net.name for net in circuit.each_net() if net.name]
    found = [set(part for part in label.split(",")) for label in nets]
    print(f"{name}: nets {sorted(nets)}")
    assert sorted(map(sorted, found)) == sorted(map(sorted, NETS[name]))
    assert sum(1 for _ in circuit.each_net()) == len(NETS[name])


@pytest.mark.parametrize("name", passives.DRAWN)
def test_marker_encloses_the_coil(drawn, name):
    layout, _ = drawn[name]
    top = layout.top_cell()
    marker = db.Region(top.begin_shapes_rec(layout.layer(draw.INDUCTOR, 0))).merged()
    assert marker.count() == 1
    for metal in ("TopMetal2", "TopMetal1", "Metal5", "TopVia1", "TopVia2"):
        outside = db.Region(top.begin_shapes_rec(layer(layout, metal))) - marker
        assert outside.is_empty(), f"{metal} out of the marker at {outside.bbox()}"

    # each port of a winding lies within LANDING_UM of the marker's edge, where
    # the balun's primary pins sit under the end of the secondary's bus
    reach = round(LANDING_UM / layout.dbu)
    for metal in ("TopMetal2", "TopMetal1", "Metal5"):
        for pin in db.Region(top.shapes(layer(layout, metal, draw.PIN))).each():
            assert (db.Region(pin) - marker).is_empty()
            assert not (db.Region(pin).sized(reach) - marker).is_empty(), f"{metal} pin {pin} is deep in the marker"


@pytest.mark.parametrize("name", passives.DRAWN)
def test_wide_windings_keep_their_space(drawn, name):
    layout, _ = drawn[name]
    found = close_pairs(layout)
    print(f"{name}: {len(found)} gaps under 5 um beside a wide line outside the marker")
    assert found == []

    # the same windings without the marker have such gaps, which the marker exempts
    copy = db.Layout()
    copy.assign(layout)
    copy.clear_layer(copy.layer(draw.INDUCTOR, 0))
    unmarked = close_pairs(copy)
    print(f"{name}: {len(unmarked)} such gaps without the marker")
    assert unmarked


def test_crossing_resistance_is_the_hand_sum():
    # Load inductor: one underpass a half, 3 pitches of TopMetal1 and two arrays of 5 x 10 vias
    passive = passives.load_geometry(ROOT / "passives" / "lunba_lload.toml")
    width, pitch = 10.0, 12.0
    vias = geometry.via_count(width, 2 * width)
    expected = process.TOPMETAL1.sheet_ohm * 3 * pitch / width + 2 * process.TOPVIA2_OHM / vias
    for branch in passive.branches:
        print(f"{branch.name}: crossing {branch.rdc_crossing * 1e3:.2f} mohm, hand {expected * 1e3:.2f} mohm")
        assert vias == 50
        assert branch.rdc_crossing == pytest.approx(expected, rel=1e-9)


def test_via_arrays_as_modelled(drawn):
    layout, passive = drawn["lunba_lload"]
    count = layout.top_cell().shapes(layer(layout, "TopVia2")).size()
    arrays = sum(c.vias for c in passive.layout.conductors) + len(passive.layout.vias)
    print(f"lunba_lload: {count} TopVia2 drawn in {arrays} arrays")
    extras = sum(geometry.via_count(v.side) for v in passive.layout.vias if v.upper == "TopMetal2")
    assert count == sum(c.vias for c in passive.layout.conductors) * geometry.via_count(10.0, 20.0) + extras


def test_squeezed_geometry_is_not_drawn(tmp_path):
    passive = passives.make("squeezed", "interleaved", 450, 10, 2, "2:3", 2, strict=False)
    print("compressed", passive.layout.compressed)
    assert passive.layout.compressed
    with pytest.raises(geometry.GeometryError):
        draw.draw(passive, tmp_path / "squeezed.gds")
    with pytest.raises(geometry.GeometryError):
        passives.make("strict", "interleaved", 450, 10, 2, "2:3", 2)
    assert math.isfinite(passives.figures(passive)["k"])
