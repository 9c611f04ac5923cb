"""strapped MOS arrays signed off"""

MOS_ARRAYS = {
    # smallest legal array: one minimum finger, at the current that its strip allows
    "array_lvn_min": dict(flavour="sg13_lv", polarity="nmos", width=0.15, length=0.13, fingers=1, milliamps=0.1),
    # The regulator's pass device XMP, 900 um in 90 fingers of 10 um. Fingers of 20 um would put
    # 0.44 mA on a strip at 10 mA, above the 0.36 mA of a 0.16 um Metal1 line.
    "pass_hvp_w900": dict(flavour="sg13_hv", polarity="pmos", width=10.0, length=0.4, fingers=10, columns=3, rows=3, milliamps=15.0),
}
