# Own layout checks

The own checks judge what the kit's DRC and LVS in `signoff` do not: guard rings and shields, and two rules that the project holds in its own code, LU.b and the wide-metal spacing rules. They read a built GDS with `klayout.db`, flatten its single top cell, and take the cell's list of guarded devices and shielded nets from `build/checks/CELL.json`, which the build writes from `Subcircuit.lists`.

## Running

```
python3 -m acaprim.checks --lists build/checks build/gds/*.gds
```

You give the folder of lists once and any number of GDS files. Each cell's list is found by the name of its top cell. Every result is printed as it is found, one line per check, and each violation is printed on its own line with its place in µm:

```
npn_c8_x4: lu_b, 10 N+ regions, 1 tie, farthest 4.650 um from a tie at (6.475, 1.280)
m1e_space_below: VIOLATION M1.e Metal1 at (0.419, 1.500) um: 0.219 um beside a line wider than 0.3 um over a run of 1.010 um, needs 0.22 um
```

Each cell ends with PASS, FAIL or NOT CHECKED, and the run ends with a count of each.

| exit status | meaning |
|---|---|
| 0 | every cell passed |
| 1 | at least one violation, every input read |
| 2 | an input could not be judged: a missing or unreadable GDS, a missing or malformed list, or a list entry that names a device prefix or net not in the layout |

The checks run under plain `python3` with the `klayout` module from PyPI. They need no PDK.

## Checks

| check | layers | fails when |
|---|---|---|
| lu_b | N+ Activ (Activ under neither pSD nor the nSD block, outside NWell and the PWell block), substrate ties (P+ Activ in the substrate with a Cont on it) | any point of N+ Activ lies more than 20 µm from the nearest tie, measured in a straight line |
| wide_space M1.e | Metal1 | metal closer than 0.22 µm to a line wider than 0.3 µm over a parallel run longer than 1 µm |
| wide_space Mn.e | Metal2 to Metal5 | metal closer than 0.24 µm to a line wider than 0.39 µm over a run longer than 1 µm |
| wide_space M1.f, Mn.f | Metal1 to Metal5 | metal closer than 0.6 µm to a line wider than 10 µm over a run longer than 10 µm |
| wide_space TM2.bR | TopMetal2 (134/0) outside IND | metal closer than 5 µm to a line wider than 5 µm over a run longer than 50 µm |
| guard | Activ, the implant (pSD for ptap, NWell for ntap), Metal1, and the tie Activ that they make | the tie Activ has no hole that holds a listed device, the inside of that hole can be reached from outside the cell without crossing one of the other layers, or a side of the ring carries no contact under Metal1 |
| shield | the net's metal, the ground net's metal on the same layer, two layers below and on the listed cover metal | part of a side of the line has no ground facing it within 2 µm (or the line's width, where that is larger) with no other metal between, or part of the line has no ground plane under it or no ground cover over it |

LU.b reports the farthest N+ point of the cell and every N+ region that has a point beyond 20 µm, at that point. The distance is found exactly to 0.1 nm by halving the N+ region into trapezoids until the bound on each meets the farthest point found. Note that the kit's own LU.b is more lenient, because it grows the ties by an octagon and passes any N+ shape that touches the grown ties. A shape that starts 19 µm from a tie and ends 23 µm from it passes the kit's deck and fails here.

The spacing rules find wide lines as the kit does, by shrinking and regrowing the metal by half the width, and count a run from one database unit above the limit. A spacing equal to the limit passes. Each rule reports the smallest spacing to a wide line over a long enough run within twice its limit, so a clean cell still shows how close it comes.

A guard-ring check leaves the listed devices' own shapes out of the ring layers, so that the substrate ring drawn inside an npn13G2 PCell does not count. The ring is the innermost polygon of tie Activ with a hole that holds the device's Activ. Each other layer is closed when the free space from the edge of the cell does not reach the inside of that hole. Metal1 that only covers the device therefore closes nothing, while Metal1 that joins the ring across a break closes it. A break of up to 0.2 µm is located and printed, and the tie's hole is found by closing such a break. A wider one is reported as no closed ring, and the other layers are then judged around the device's Activ alone.

A shielded line's ends are taken to be its edges no longer than its width. Every other edge needs ground beside it along its whole length.

## Lists

| key | entry | meaning |
|---|---|---|
| guarded | `{"devices": PREFIX, "ring": "ptap"}` or `"ntap"` | every instance whose cell name starts with PREFIX lies inside a closed ring of that kind |
| shielded | `{"net": LABEL, "layer": METAL, "ground": LABEL, "cover": METAL}` | the net labelled LABEL on METAL has ground beside it, a ground plane two metal layers below it and a ground cover on the cover metal, which must lie above METAL |

An empty list (`{}`) guards and shields nothing. LU.b and the spacing rules run on every cell.

## Tests

`tests/test_checks.py` writes its cases with `tests/cases/make_check_cases.py` into a temporary folder, holds each check just past each of its limits on both sides, and runs every check on the cells that `acaprim/build.py` builds.

```
python3 -m pytest -q -s tests/test_checks.py
```
