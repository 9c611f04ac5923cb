# acaprim

acaprim is a Python library that draws layout primitives for the IHP SG13G2 process and the wideband receive path built from them. Each primitive is a function that takes its parameters and returns a KLayout cell together with the matching SPICE subcircuit, written from the same parameters. Devices are the kit's own PCells (library SG13_dev); arrays, dummies, ties and routing are drawn with `klayout.db`.

| primitive | module | state |
|---|---|---|
| npn13G2 array | `acaprim/layout/npn_array.py` | signed off in `signoff/primitives.toml` |
| rppd array | `acaprim/layout/rppd_array.py` | signed off |
| cap_cmim array | `acaprim/layout/cmim_array.py` | signed off |
| common-centroid MOS mirror | `acaprim/layout/mos_mirror.py` | signed off |
| guard ring | `acaprim/layout/guard_ring.py` | signed off |
| shielded line | `acaprim/layout/shielded_line.py` | signed off |
| single MOS array (the amplifier's pass device) | `acaprim/layout/mos_array.py` | signed off |
| common-source matched group (the error amplifier) | `acaprim/layout/mos_pair.py` | signed off |

The project's own layout checks (LU.b, wide-metal spacing, guard rings and shields) are in `acaprim/checks/`, and the figures of merit that the benches report (S-parameters, bandwidth, K, NF, intercept and compression points) are in `acaprim.rf`, described in `doc/rf.rst`. The shield isolation bench also solves the drawn cross-section with `acaprim.xsection` (`doc/xsection.rst`), because Magic cannot see coupling past a grounded line. The receive path (a 50 Ω shunt-feedback HBT amplifier and a StrongARM slicer) is listed in `signoff/receive_path.toml`. The amplifier is drawn from the primitives by `make build` (`build/gds/wideband_amp.gds`). `signoff/amplifier_layout.toml` holds its layout to the kit's DRC, LVS and extraction with wire resistance, holds the rows of its sp and supply benches on the extracted netlist, and plants the two feedback faults. `signoff/receive_path.toml` holds the schematic, written by `make build` into `build/spice/wideband_amp.spice`, to every amplifier row at the five corners (the items `ROW/schematic`), because the transient benches on the extracted netlist take longer than CI allows; the rows themselves stay open, and `study/extracted/run.py` gives every row's figure on the extracted netlist. The amplifier's sizing, its netlist in two supply forms and its benches are in `acaprim/amp/` and `benches/amp/`, and the supply-form study in `study/supply_forms/`, described in `doc/amplifier.rst`. What is still open stands in `signoff/pending`, a row each with its reason.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, and KLayout 0.30, ngspice 45, Magic, Netgen and `signoff` on your PATH. The Python packages are listed in `requirements.txt` (KLayout's Python module, NumPy, SciPy and scikit-fem for the cross-section field solve, pytest, and scikit-rf for the tests), and `make` installs them when one is missing.

```
make        # build every GDS and netlist into build/, run the unit tests, the own checks and every sign-off configuration
make test   # the unit tests
```

`make build` alone writes `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/checks/CELL.json` for every cell in `acaprim/sizes/`. It also writes the amplifier's netlist from the sizing code. `make checks` runs the own layout checks on them, and `make signoff` runs `signoff run` on each configuration and prints `signoff/pending`.

## Sign-off

The project needs the sign-off tool `signoff`, which runs the kit's DRC, LVS through Magic and Netgen, parasitic extraction and the project's benches, and holds each figure against the locked specification in `signoff/*.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout

| folder | contents |
|---|---|
| `acaprim/` | the library: `tech.py` (layers, rules, device limits), `layout/` (one file a primitive), `sizes/`, `checks/`, `spice.py`, `bench.py`, `wiring.py` |
| `benches/` | the benches that `signoff` runs |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere, `tests/faults/` the planted faults |
| `doc/` | the design review table, the changes to the plan, the primitive guide, the amplifier, the figures of merit and the cross-section field solve |
| `study/` | schematic sketches run to check the plan |
