"""SG13G2 layers, rules and device limits."""

import math

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}

# Drawing grid and database unit
DBU_UM = 0.001
GRID_UM = 0.005

# Design rules (SG13G2 layout rules, main deck)
METAL_WIDTH_UM = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
METAL_SPACE_UM = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
# wide-line spacing (M1.e, Mn.e): lines over 0.3 um (Metal1) or 0.39 um wide, run over 1 um
METAL_WIDE_SPACE_UM = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}
# Cut size, space, space in arrays of more than 3 rows and 3 columns (V1.b1 to V4.b1), and the
# enclosure drawn on both metals (TV1.d for TopVia1, TV2.c and TV2.d for TopVia2)
VIAS = {
    "Via1": dict(size=0.19, space=0.22, array_space=0.29, enclosure=0.05),
    "Via2": dict(size=0.19, space=0.22, array_space=0.29, enclosure=0.05),
    "Via3": dict(size=0.19, space=0.22, array_space=0.29, enclosure=0.05),
    "Via4": dict(size=0.19, space=0.22, array_space=0.29, enclosure=0.05),
    "TopVia1": dict(size=0.42, space=0.42, array_space=0.42, enclosure=0.42),
    "TopVia2": dict(size=0.9, space=1.06, array_space=1.06, enclosure=0.5),
}
VIA_ENCLOSURE_UM = 0.05
ACTIV_SPACE_UM = 0.21

# Kit device figures (SG13G2 Process Specification)
NPN_EMITTER_WIDTH_UM = 0.07
NPN_EMITTER_LENGTHS_UM = (0.9,)
NPN_NX_RANGE = (1, 10)
NPN_MAX_IC_PER_EMITTER_MA = 3.0
HBT_VCE_MAX_V = 1.4
LV_TERMINAL_MAX_V = 1.32
RPPD_CURRENT_DENSITY_MA_PER_UM = 1.2

# rppd: the kit's PCell limits and the model card (resistors_mod.lib, typical)
RPPD_MIN_WIDTH_UM = 0.5
RPPD_MIN_LENGTH_UM = 0.5
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
# The subcircuit widens the body by 6 nm and the r3_cmc card's xw adds another 6 nm.
RPPD_WIDTH_BIAS_UM = 0.012
# An extracted rppd (postsim=1) loses rqrc from each head, because the extraction adds the
# head's contacts. Magic gives each poly contact cut 15 ohm, cut on a 0.34 um pitch along
# the PCell's contact bar, which is inset 0.07 um from each side.
RPPD_POSTSIM_HEAD_OHM_UM = 4.5
RPPD_CUT_OHM = 15.0
RPPD_CUT_UM = 0.16
RPPD_CUT_PITCH_UM = 0.34
RPPD_CUT_INSET_UM = 0.07

# Both views carry the same body on the drawn l and w. The schematic's heads are the card's end
# term rzspec / w (35 ohm um), which includes the contacts. The extracted netlist keeps the card
# with postsim=1, whose heads are (rzspec - rqrc) / w, and Magic's cut resistance stands as a
# resistor at each port and inside each series joint. Nothing is counted twice, because postsim
# takes off exactly the card's contact share before Magic adds its own. The two contact figures
# disagree on narrow heads, though (9 ohm from rqrc against 15 ohm for the single cut of a 0.5 um
# head), so the length is sized to the mean of both views, and each view then stands about
# 6 ohm from the asked value at 0.5 um.


def rppd_body_ohm(width_um, length_um):
    return RPPD_SHEET_OHM * length_um / (width_um + RPPD_WIDTH_BIAS_UM)


def rppd_head_cuts(width_um):
    return int((width_um - 2 * RPPD_CUT_INSET_UM - RPPD_CUT_UM) / RPPD_CUT_PITCH_UM + 1e-6) + 1


def rppd_head_ohm(width_um, extracted):
    """One head's end resistance, as the schematic or the extracted netlist carries it."""
    if not extracted:
        return RPPD_HEAD_OHM_UM / width_um
    return (RPPD_HEAD_OHM_UM - RPPD_POSTSIM_HEAD_OHM_UM) / width_um + RPPD_CUT_OHM / rppd_head_cuts(width_um)


def rppd_segment_ohm(width_um, length_um):
    """One straight segment as the kit's model gives it in a schematic, body and both heads."""
    return rppd_body_ohm(width_um, length_um) + 2 * rppd_head_ohm(width_um, extracted=False)


def rppd_segment_extracted_ohm(width_um, length_um):
    """One straight segment after extraction: the postsim model and both heads' contact cuts."""
    return rppd_body_ohm(width_um, length_um) + 2 * rppd_head_ohm(width_um, extracted=True)


def rppd_segment_sized_ohm(width_um, length_um):
    """The mean of the schematic and the extracted segment, which the length is sized to."""
    return (rppd_segment_ohm(width_um, length_um) + rppd_segment_extracted_ohm(width_um, length_um)) / 2


def rppd_segment_length(width_um, ohm):
    """Body length on the drawing grid that puts the mean of both views at the asked resistance."""
    body = ohm - rppd_segment_sized_ohm(width_um, 0.0)
    length = body * (width_um + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET_OHM
    return round(length / GRID_UM) * GRID_UM if length > 0 and math.isfinite(length) else length


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6
