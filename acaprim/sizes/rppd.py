"""rppd arrays signed off"""

RPPD_ARRAYS = {
    # smallest legal array, whose two views stand about 6 ohm either side of 410 ohm
    "rppd_410r_w0p5": dict(width=0.5, segments=1, ohms=410.0, dummies=0),
    # the amplifier's feedback resistor RF
    "rppd_310r_w2": dict(width=2.0, segments=2, ohms=310.0),
    # the amplifier's load RL, two segments in parallel
    "rppd_200r_w4_par": dict(width=4.0, segments=2, ohms=200.0, connection="parallel"),
    # the comparator's 50 kOhm bias resistor
    "rppd_50k_w1": dict(width=1.0, segments=16, ohms=50000.0),
    # the regulator's reference resistor RREF, drawn as the amplifier writes it: two 1 um segments in series
    "rppd_15k4_w1": dict(width=1.0, segments=2, ohms=15400.0),
}
