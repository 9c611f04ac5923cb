include = "signoff/primitives.limits.toml"

[vars]
built = "build"

[library]
cells = ["rppd_410r_w0p5", "rppd_310r_w2", "rppd_200r_w4_par", "rppd_50k_w1", "rppd_15k4_w1"]
layout = "$built/gds/{cell}.gds"
schematic = "$built/spice/{cell}.spice"
parasitics = "rc"
