"""Layers and limits of the own layout checks"""

from .. import tech

# Kit layers that acaprim.tech does not carry
LAYERS = dict(tech.LAYERS)
LAYERS.update({
    "nSD.block": (7, 21),
    "IND": (27, 0),
    "PWell.block": (46, 21),
})

METALS = tech.METALS
VIA_BELOW = tech.VIA_BELOW
LOWER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

# LU.b, the largest distance from N+ Activ in the substrate to a contacted substrate tie
TIE_REACH_UM = 20.0


class SpacingRule:
    def __init__(self, name, layers, width, run, space):
        self.name = name
        self.layers = layers
        self.width = width
        self.run = run
        self.space = space


# Wide-metal spacing as the kit states it: a line wider than `width`, beside any metal over a
# parallel run longer than `run`, keeps `space` from it.
WIDE_SPACING = [
    SpacingRule("M1.e", ["Metal1"], 0.3, 1.0, tech.METAL_WIDE_SPACE_UM["Metal1"]),
    SpacingRule("Mn.e", LOWER_METALS, 0.39, 1.0, tech.METAL_WIDE_SPACE_UM["Metal2"]),
    SpacingRule("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    SpacingRule("Mn.f", LOWER_METALS, 10.0, 10.0, 0.6),
    SpacingRule("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Guard ring kinds that a list can name
RING_KINDS = ("ptap", "ntap")

# Shields: ground metal counts as beside a shielded line when it faces the line no farther away than
# this reach or the line's width, whichever is larger
SHIELD_REACH_UM = 2.0
SHIELD_PLANE_DEPTH = 2
