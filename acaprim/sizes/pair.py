"""common-centroid MOS groups signed off"""

MOS_PAIRS = {
    # smallest legal group: two devices of one minimum finger each, no dummies
    "pair_lvn_min": dict(flavour="sg13_lv", polarity="nmos", width=0.15, length=0.13, fingers=1, units=(2, 2), dummies=0),
    # the regulator's error amplifier: XME1 400 um (A), XME2 200 um (B) and XMTR 200 um (C) on the tail T,
    # in 50 um units of five 10 um fingers
    "pair_hvn_ea": dict(flavour="sg13_hv", polarity="nmos", width=10.0, length=0.45, fingers=5, units=(8, 4, 4)),
}
