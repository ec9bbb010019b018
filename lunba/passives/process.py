# SG13G2 back-end figures

from dataclasses import dataclass

EPSILON_0 = 8.8541878128e-12
MU_0 = 1.25663706212e-6


@dataclass(frozen=True)
class Metal:
    name: str
    sheet_ohm: float
    thickness_um: float
    tc1: float
    height_um: float


# SG13G2 Process Specification Rev. 1.2, section 2.13 (typical sheet
# resistance, temperature coefficient) and section 2.16 (thickness). The
# height is the bottom of the layer above the active surface, summed from
# the section 2.16 isolator and metal thicknesses, plus 0.4 um of shallow
# trench because the passives sit over field oxide.
TOPMETAL2 = Metal("TopMetal2", 11e-3, 3.0, 3.8e-3, 11.23)
TOPMETAL1 = Metal("TopMetal1", 18e-3, 2.0, 3.7e-3, 6.43)
METAL5 = Metal("Metal5", 88e-3, 0.49, 3.5e-3, 5.09)

METALS = {metal.name: metal for metal in (TOPMETAL2, TOPMETAL1, METAL5)}

# Metal1 of the patterned ground shield, same sections. Its height is the
# shallow trench plus the isolator below Metal1, its top 0.42 um higher.
METAL1 = Metal("Metal1", 110e-3, 0.42, 3.4e-3, 1.04)

# Metal1 to substrate area capacitance (section 2.17)
METAL1_SUBSTRATE_F_UM2 = 37e-18

# Substrate resistivity RSBLK, 50 ohm cm (section 2.13), and the relative
# permittivity of silicon (section 1.1, Fig. 1.1.2)
SUBSTRATE_OHM_M = 0.50
EPSILON_SI = 11.9

# Relative permittivity of the back-end oxide, from the TopMetal2 to
# TopMetal1 area capacitance (13 aF/um2 across 2.8 um, section 2.17).
EPSILON_R = 4.1

# TopVia2 resistance per via (section 2.14)
TOPVIA2_OHM = 1.1

# Largest DC current for 11 years at 105 C (section 2.15), in mA per um of
# width for lines wider than 0.3 um and in mA per via
DENSITY_REFERENCE_C = 105.0
DENSITY_MA_PER_UM = {"Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
VIA_MA = {"TopVia1": 1.4, "TopVia2": 10.0}


def metal(name):
    try:
        return METALS[name]
    except KeyError:
        raise ValueError(f"unknown metal {name!r}, expected one of {sorted(METALS)}") from None
