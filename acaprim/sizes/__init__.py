"""Primitive cells built and signed off in signoff/primitives.toml"""

from .array import MOS_ARRAYS
from .cmim import CMIM_ARRAYS
from .guard import GUARD_RINGS
from .mirror import MIRRORS
from .npn import NPN_ARRAYS, NPN_BENCH_MA_PER_EMITTER
from .pair import MOS_PAIRS
from .rppd import RPPD_ARRAYS
from .shield import SHIELDED_LINES

# generator module in acaprim.layout (and its function), and the cells it draws
PRIMITIVES = {
    "npn_array": NPN_ARRAYS,
    "rppd_array": RPPD_ARRAYS,
    "cmim_array": CMIM_ARRAYS,
    "mos_mirror": MIRRORS,
    "mos_array": MOS_ARRAYS,
    "mos_pair": MOS_PAIRS,
    "guard_ring": GUARD_RINGS,
    "shielded_line": SHIELDED_LINES,
}

__all__ = ["CMIM_ARRAYS", "GUARD_RINGS", "MIRRORS", "MOS_ARRAYS", "MOS_PAIRS", "NPN_ARRAYS", "NPN_BENCH_MA_PER_EMITTER", "PRIMITIVES",
           "RPPD_ARRAYS", "SHIELDED_LINES", "cells"]


def cells():
    return [name for table in PRIMITIVES.values() for name in table]
