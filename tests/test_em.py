# Field-solver check tests, without a solver run

import math

import klayout.db as db
import numpy as np
import pytest

from lunba.passives import cli as passives
from lunba.passives import em, process

ROOT = em.ROOT


@pytest.fixture(scope="module")
def stack():
    return em.read_stack()


def test_stack_heights(stack):
    print("check the metal and via heights read from the kit's EM cross-section")
    layers = stack.layers
    assert layers["Metal1"].bottom == pytest.approx(process.METAL1.height_um)
    assert layers["Metal5"].bottom == pytest.approx(process.METAL5.height_um)
    assert layers["TopMetal1"].bottom == pytest.approx(process.TOPMETAL1.height_um)
    assert layers["TopMetal2"].bottom == pytest.approx(process.TOPMETAL2.height_um)
    assert layers["TopMetal2"].thickness == pytest.approx(3.0)
    assert layers["TopMetal1"].thickness == pytest.approx(2.0)
    assert layers["TopVia2"].bottom == pytest.approx(layers["TopMetal1"].top)
    assert layers["TopVia2"].top == pytest.approx(layers["TopMetal2"].bottom)
    assert layers["TopVia1"].bottom == pytest.approx(layers["Metal5"].top)
    assert layers["TopVia1"].top == pytest.approx(layers["TopMetal1"].bottom)


def test_stack_materials(stack):
    print("check conductivities, permittivities and the passivation slab")
    assert stack.conductivity["TopMetal2"] == pytest.approx(1 / (11e-3 * 3e-6))
    assert stack.conductivity["TopMetal1"] == pytest.approx(1 / (18e-3 * 2e-6))
    assert stack.via_ohm["TopVia2"] == pytest.approx(process.TOPVIA2_OHM)
    names = [d.name for d in stack.dielectrics]
    assert names == ["silicon", "oxide", "passivation", "air"]
    silicon, oxide, cover, air = stack.dielectrics
    assert silicon.conductivity == pytest.approx(1 / process.SUBSTRATE_OHM_M)
    assert silicon.permittivity == pytest.approx(process.EPSILON_SI)
    assert oxide.permittivity == pytest.approx(4.1, abs=0.02)
    assert oxide.top == pytest.approx(stack.layers["TopMetal2"].top)
    assert cover.top - cover.bottom == pytest.approx(1.9)
    assert 4.1 < cover.permittivity < 6.6


def test_xs_rejects_unknown_line():
    print("check that an unparsed cross-section line fails")
    with pytest.raises(em.EmError, match="cannot parse"):
        em.read_xs('mask_TM2 = layer("134/0")\ntm2 = mask(mask_TM2).grow(3)\netch(1)\n')
    layers, deposits = em.read_xs('t = 1.5\nmask_A = layer("8/0")\nz = z + t\na = mask(mask_A).grow(t/3)\n'
                                  'p = deposit(0.4, 0.4)\n')
    assert layers[(8, 0)] == (1.5, 0.5)
    assert deposits == [("p", 1.5, 0.4)]


def test_one_port_l_and_q():
    print("check L and Q of a known one-port impedance")
    frequency = 2.45e9
    z = 1.5 + 1j * 2 * math.pi * frequency * 1.8e-9
    l, q = em.one_port(z, frequency)
    assert l == pytest.approx(1.8)
    assert q == pytest.approx(2 * math.pi * frequency * 1.8e-9 / 1.5)


def test_s_to_z_round_trip():
    print("check that Z survives a round trip through S")
    z = np.array([[[10 + 30j, 2 - 5j], [2 - 5j, 12 + 28j]]])
    eye = np.eye(2)
    s = np.array([(m - 50 * eye) @ np.linalg.inv(m + 50 * eye) for m in z])
    assert np.allclose(em.s_to_z(s), z)


def test_inductor_difference_of_two_ports():
    print("check the differential impedance from two ports to ground")
    frequency = 2.45e9
    omega = 2 * math.pi * frequency
    half = 0.5 + 1j * omega * 1.0e-9
    mutual = 0.05 + 1j * omega * 0.1e-9
    z = np.array([[[half, mutual], [mutual, half]]])
    eye = np.eye(2)
    s = np.array([(m - 50 * eye) @ np.linalg.inv(m + 50 * eye) for m in z])
    rows = em.solver_figures(s, "inductor", [frequency])
    assert rows[frequency]["L"] == pytest.approx(1.8)
    assert rows[frequency]["Q"] == pytest.approx((omega * 1.8e-9) / 0.9)


def test_lumped_inductor_matches_port_q():
    print("check the model side of an inductor against its own port Q")
    model = passives.load_geometry(ROOT / "passives" / "lunba_ldeg.toml")
    rows = em.lumped_figures(model, "inductor")
    assert rows[2.45e9]["Q"] == pytest.approx(model.port_q("a", "b", passives.OPEN))


def test_lumped_balun_figures():
    print("check the balun figures of the model from its Z matrix")
    model = passives.load_geometry(ROOT / "passives" / "lunba_balun.toml")
    rows = em.lumped_figures(model, "balun")
    figures = rows[2.45e9]
    z = model.impedance("prim", "ref", ("ref", "sub"))
    assert figures["Qp"] == pytest.approx(z.imag / z.real)
    assert figures["Qp"] == pytest.approx(model.port_q("prim", "ref", passives.OPEN))
    assert figures["Qs"] == pytest.approx(model.port_q("sp", "sn", passives.OPEN))
    assert 0 < figures["k"] < 1
    s = model.s_parameters([2.45e9], passives.GROUNDED)
    assert figures["IL"] == pytest.approx(float(em.mixedmode.il_min_db(s)[0]))


def test_read_s(tmp_path):
    print("check that a Palace port-S.csv is read into S matrices")
    folder = tmp_path / "postpro"
    folder.mkdir()
    lines = ["f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.), |S[2][1]| (dB), arg(S[2][1]) (deg.), "
             "|S[1][2]| (dB), arg(S[1][2]) (deg.), |S[2][2]| (dB), arg(S[2][2]) (deg.)"]
    for ghz in em.FREQUENCIES_GHZ:
        lines.append(f"{ghz}, -0.5, 150.0, -20.0, 10.0, -20.0, 10.0, -0.6, 140.0")
    (folder / "port-S.csv").write_text("\n".join(lines) + "\n")
    frequency, s = em.read_s(folder, 2)
    assert frequency[1] == pytest.approx(2.45e9)
    assert abs(s[0, 1, 0]) == pytest.approx(0.1)
    assert np.angle(s[0, 0, 0], deg=True) == pytest.approx(150.0)


def test_read_s_missing_column(tmp_path):
    print("check that a port-S.csv short of a column fails")
    folder = tmp_path / "postpro"
    folder.mkdir()
    text = "f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.)\n" + "".join(
        f"{ghz}, -0.5, 150.0\n" for ghz in em.FREQUENCIES_GHZ)
    (folder / "port-S.csv").write_text(text)
    with pytest.raises(em.EmError, match="1 of 4"):
        em.read_s(folder, 2)


def _pin(cell, layout, layer, name, box):
    pin = layout.layer(layer[0], em.PIN_DATATYPE)
    label = layout.layer(layer[0], em.LABEL_DATATYPE)
    cell.shapes(pin).insert(box)
    centre = box.center()
    cell.shapes(pin).insert(db.DText(name, db.DTrans(centre.x, centre.y)))
    cell.shapes(label).insert(db.DText(name, db.DTrans(centre.x, centre.y)))


def test_read_drawing_and_vias(tmp_path):
    print("check pins and via arrays read from a small drawing")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lunba_test")
    top = layout.layer(*em.GDS["TopMetal2"])
    cell.shapes(top).insert(db.DBox(0, 0, 12, 40))
    vias = layout.layer(*em.GDS["TopVia2"])
    for x in range(3):
        for y in range(2):
            cell.shapes(vias).insert(db.DBox(1 + 1.8 * x, 1 + 1.8 * y, 1.9 + 1.8 * x, 1.9 + 1.8 * y))
    _pin(cell, layout, em.GDS["TopMetal2"], "a", db.DBox(0, 35, 12, 40))
    path = tmp_path / "lunba_test.gds"
    layout.write(str(path))

    drawing = em.read_drawing(path, "lunba_test")
    assert drawing.pins["a"].layer == "TopMetal2"
    assert drawing.pins["a"].box == pytest.approx((0, 35, 12, 40))
    clusters = em._via_clusters(drawing.regions["TopVia2"], drawing.dbu)
    assert [count for _, count in clusters] == [6]
    with pytest.raises(em.EmError, match="top cells"):
        em.read_drawing(path, "lunba_other")


def test_read_drawing_label_mismatch(tmp_path):
    print("check that a pin without its label fails")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lunba_test")
    pin = layout.layer(134, em.PIN_DATATYPE)
    cell.shapes(pin).insert(db.DBox(0, 0, 5, 5))
    cell.shapes(pin).insert(db.DText("a", db.DTrans(2, 2)))
    label = layout.layer(134, em.LABEL_DATATYPE)
    cell.shapes(label).insert(db.DText("b", db.DTrans(2, 2)))
    path = tmp_path / "lunba_test.gds"
    layout.write(str(path))
    with pytest.raises(em.EmError, match="differ"):
        em.read_drawing(path, "lunba_test")


def test_difference_flags():
    print("check the flag limits at 2.45 GHz")
    row = em._row("lunba_ldeg", "shield", "Q", 2.45e9, 16.0, 14.0, 14.2)
    assert row["flag"] == "over"
    row = em._row("lunba_ldeg", "shield", "L", 2.45e9, 1.80, 1.75, 1.76)
    assert row["flag"] == ""
    row = em._row("lunba_balun", "shield", "k", 2.45e9, 0.80, 0.76, 0.76)
    assert row["flag"] == "over"
    row = em._row("lunba_ldeg", "shield", "Q", 1e9, 16.0, 10.0, 10.0)
    assert row["flag"] == ""


def test_palace_config_units(stack, tmp_path):
    print("check the mesh unit, conductivities and uncracked shield sheets written for Palace")
    materials = [{"Attributes": [1], "Permittivity": 1.0, "Conductivity": stack.conductivity["TopMetal2"],
                  "name": "TopMetal2"}]
    impedance = [{"Attributes": [2], "Rs": stack.sheet_ohm["Metal1"], "name": "strip"}]
    model = em.Model3d(tmp_path / "test.msh", materials, [3], impedance, [4], [(1, "a", "-Z", 5)])
    config = em.palace_config(model, tmp_path)
    assert config["Model"]["L0"] == 1e-6
    assert config["Model"]["CrackInternalBoundaryElements"] is False
    assert config["Domains"]["Materials"][0]["Conductivity"] == pytest.approx(1 / (11e-3 * 3e-6))
    assert config["Boundaries"]["Impedance"] == [{"Attributes": [2], "Rs": pytest.approx(0.11)}]
    assert config["Boundaries"]["PEC"] == {"Attributes": [3]}
    assert config["Boundaries"]["LumpedPort"][0]["Attributes"] == [5]


def test_unknowns_from_log():
    print("check the unknown count read from a Palace log")
    log = "Assembling system matrices, number of global unknowns:\n H1 (p = 1): 38390, ND (p = 1): 255762, RT (p = 1): 434148\n"
    assert em.unknowns(log) == 255762
    assert em.unknowns("no system here") is None
