Primitives
==========

Each primitive is a Python function that draws one cell into a ``klayout.db`` layout and returns the cell together with its SPICE subcircuit, written from the same parameters. The kit's devices are placed as SG13_dev PCells, so a generator must run inside ``klayout -zz -r`` with ``KLAYOUT_PATH`` set to ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout``. Everything else (pitches, dummies, ties, straps and buses) is drawn by the generator. A parameter outside its limit raises ``acaprim.params.ParameterError``, which names the parameter and the limit, before anything is drawn.

To build every cell that the project signs off, run ``make build``. It writes ``build/gds/CELL.gds``, ``build/spice/CELL.spice`` and the cell's list for the own layout checks, ``build/checks/CELL.json``, for each entry of ``acaprim/sizes/``.

npn13G2 array
-------------

.. code-block:: python

   from acaprim.layout import base
   from acaprim.layout.npn_array import npn_array

   layout = base.new_layout()
   cell, circuit = npn_array(layout, "q1", count=1, nx=4)
   layout.write("q1.gds")
   open("q1.spice", "w").write(circuit.text())

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - ``count``
     - active devices
     - 1 or more
   * - ``nx``
     - emitters of each device
     - 1 to 10 (the PCell's range)
   * - ``emitter_length``
     - emitter length in µm
     - 0.9 only, because npn13G2 has a fixed 0.07 x 0.9 µm emitter
   * - ``dummies``
     - dummy devices at each end, with C, B and E on VSS
     - 0 or more, default 1
   * - ``terminals``
     - ``"parallel"`` (ports C B E VSS) or ``"separate"`` (ports C1 B1 E1 C2 ... VSS)
     - default ``"parallel"``

The devices stand on one pitch, 0.6 µm apart ring to ring, inside a ptap guard ring 0.78 µm wide whose Metal1 carries the VSS label. The ring is the array's only substrate tie, and the dummies are tied to its lower side. In a paralleled array the collector strips are joined by Metal1 and Metal2 plates above the row, the base strips by plates below it, and the emitters by a bus of Metal2 under plates of Metal3 to TopMetal1. The E label sits on Metal5 at the centre of the bus. In an array with separate terminals every device keeps its own strips and labels.

rppd array
----------

.. code-block:: python

   from acaprim.layout.rppd_array import rppd_array

   cell, circuit = rppd_array(layout, "rf", width=2.0, segments=2, ohms=310.0)

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - ``width``
     - segment width in µm
     - at least 0.5 µm, on the 5 nm grid
   * - ``segments``
     - active segments
     - 1 or more
   * - ``ohms``
     - asked resistance of the whole array
     - must need segments of at least 0.5 µm
   * - ``length``
     - segment length in µm, in place of ``ohms``
     - at least 0.5 µm, on the 5 nm grid
   * - ``connection``
     - ``"series"`` or ``"parallel"``
     - default ``"series"``
   * - ``dummies``
     - dummy segments at each end, both heads on VSS
     - 0 or more, default 1

The ports are A, B and VSS. Segments are straight (b = 0) and stand side by side, 0.9 µm apart body to body. Series segments are joined head to head in Metal1, alternating between the two ends. Parallel segments have both ends joined. Two VSS straps run beyond the heads, with a tab from every dummy head, and meet a ptap1 tie at the left of the row.

The segment length is found from the kit's rppd model card so that the mean of the schematic and the extracted resistance equals the asked value, and the sign-off row ``rppd_value`` holds the worse of the two views to 2 %. An extracted rppd uses the model's postsim form, which takes 4.5 Ω·µm off each head, and Magic adds 15 Ω for each poly contact cut in the head's contact bar. The kit's model counts 9 Ω for the contacts of a 0.5 µm head where Magic gives 15 Ω, so a 0.5 µm segment reads about 12 Ω more extracted than in the schematic, and each view stands about 6 Ω from the asked value. Nothing is counted twice, because the postsim form drops exactly the model's own contact share. The subcircuit's title line gives both typical values.

cap_cmim array
--------------

.. code-block:: python

   from acaprim.layout.cmim_array import cmim_array

   cell, circuit = cmim_array(layout, "cc", rows=2, columns=2, farads=2e-12)

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - ``rows``, ``columns``
     - units in the grid
     - 1 or more
   * - ``unit``
     - side of one square unit in µm
     - 2.4 to 75 µm, on the 5 nm grid
   * - ``farads``
     - asked capacitance of the whole array, in place of ``unit``
     - must need a unit within the limits
   * - ``dummies``
     - a ring of dummy units with both plates on VSS
     - default ``False``

The ports are PLUS (the top plate, TopMetal1) and MINUS (the bottom plate, Metal5), and VSS where there are dummies. The units share one Metal5 plate and their top plates are bridged on TopMetal1. The unit side is found from the model card's area and edge terms (1.5 fF/µm² and 40 aF/µm). The kit's PCell accepts 1.14 µm, but below 2.4 µm its top plate breaks TM1.a, so 2.4 µm is the smallest unit. Magic adds the fringe from the top plate's edges to Metal5, which the sizing leaves out, so a single 2.4 µm unit extracts 2.3 % high.

MOS current mirror
------------------

.. code-block:: python

   from acaprim.layout.mos_mirror import mos_mirror

   cell, circuit = mos_mirror(layout, "sink", flavour="sg13_lv", polarity="nmos", width=5.0, length=0.5, fingers=5, ratio=10)

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - ``flavour``
     - ``"sg13_lv"`` or ``"sg13_hv"``
     -
   * - ``polarity``
     - ``"nmos"`` or ``"pmos"``
     -
   * - ``width``, ``length``
     - one finger, in µm
     - the kit's PCell limits, on the grid
   * - ``fingers``
     - fingers of one unit
     - 1 or more
   * - ``ratio``
     - N of a 1:N mirror, the output being N units
     - 1 or more
   * - ``pattern``
     - the unit order, for example ``"BABBAB"``
     - N B for every A, and symmetric about the centre
   * - ``dummies``
     - dummy units at each end, every terminal on the source rail
     - 0 or more, default 1

The units stand in one row in a common-centroid order. The reference is one unit when N is even (BAB, BBABB) and two when N is odd (ABBA, BABBBBAB). The order is written into the subcircuit's title and as a text on layer 63/0 in the cell. The ports are REF (the diode-connected reference), OUT, S and, for nmos, VSS. Sources go to a 2 µm rail stacked up to TopMetal1 and labelled there, because a narrower rail labelled on Metal1 left the 1:10 sink 2 % low after extraction. An nmos mirror has a ptap row and a ptap guard ring on VSS. A pmos mirror has an ntap row and an ntap ring whose well covers the whole mirror, on S.

Strapped MOS array
------------------

.. code-block:: python

   from acaprim.layout.mos_array import mos_array

   cell, circuit = mos_array(layout, "pass", flavour="sg13_hv", polarity="pmos", width=10.0, length=0.4, fingers=10,
                             columns=3, rows=3, milliamps=10.0)

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - ``flavour``, ``polarity``
     - as for the mirror
     -
   * - ``width``, ``length``
     - one finger, in µm
     - the mirror's limits
   * - ``fingers``
     - fingers of one unit
     - 1 to 100
   * - ``columns``, ``rows``
     - units in a row, and rows
     - 1 to 20 each, default 1
   * - ``milliamps``
     - DC current that the straps are sized for
     - above 0 and at most 100 mA, and at most 0.18 mA for each finger

A large device is drawn as rows of equal units, all in parallel. In each row the gates of a unit are joined by a poly bar above it and contacted over the source strips onto a Metal2 gate track. The drain strips rise past that track into a drain rail of Metal1 and Metal2, and the source strips drop into a source rail of the same kind below the row. The row's bulk tie runs under its source rail, so that no device is far from a tie in a tall array. The gate tracks end on a Metal3 trunk at the left, the source rails on a trunk of Metal3 and Metal4 beside the rows, and the drain rails on the same kind of trunk at the right.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - D
     - drain trunk, labelled on Metal4
   * - G
     - gate trunk, labelled on Metal3
   * - S
     - source trunk, labelled on Metal4, and for pmos the n-well
   * - VSS
     - nmos only, the ptap ties and the ring

The rails and trunks are sized from ``milliamps`` by the maximum DC currents of the SG13G2 process specification (section 2.15, 11 years at 105 °C). These are 1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5 and 0.4 mA for each via. A rail carries its row's share at the trunk, and a trunk carries the whole current. Rails are at least 2 µm high and trunks at least 2 µm wide, and the generator stops if the Via2 cuts where a rail meets its trunk cannot carry the row's share. The PCells draw 0.16 µm source and drain strips, which the specification holds to 0.36 mA, and an inner strip feeds the fingers on both of its sides from one end. A ``milliamps`` above 0.18 mA times the number of fingers is therefore refused.

An nmos array has ptap ties on VSS and a ptap guard ring. A pmos array has ntap ties on S and an ntap ring whose well covers the whole array, so the well is tied to the source.

The regulator's pass device XMP is ``pass_hvp_w900``, 90 fingers of 10 µm in three rows of three units, sized for 10 mA. The amplifier's netlist writes it as 45 fingers of 20 µm, which the generator does not draw because a 20 µm finger is beyond its limit and would put 0.44 mA on a strip. Note that LVS merges parallel devices and ignores ``ng``, so the line ``XMP VREG PG VCC VCC sg13_hv_pmos w=900u l=0.4u ng=45`` matches the cell as it is. Write ``ng=90`` if you want the schematic to simulate the drawn fingers.

Common-centroid MOS group
-------------------------

.. code-block:: python

   from acaprim.layout.mos_pair import mos_pair

   cell, circuit = mos_pair(layout, "ea", flavour="sg13_hv", polarity="nmos", width=10.0, length=0.45, fingers=5,
                            units=(8, 4, 4))

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - ``flavour``, ``polarity``, ``width``, ``length``, ``fingers``
     - one unit, as for the mirror
     -
   * - ``units``
     - unit count of each device, in the order A, B, C, D (E and F with a common gate)
     - 2 to 4 devices (6 with a common gate), each 1 or more, 64 units in all, at most one odd count
   * - ``order``
     - the unit order, for example ``"ABCAACBA"``
     - each device's count, and symmetric about the centre
   * - ``dummies``
     - dummy units at each end, every terminal on S
     - 0 or more, default 1
   * - ``gates``
     - ``"own"`` (a gate port for each device) or ``"common"`` (one gate port G for all)
     - default ``"own"``, which takes 2 to 4 devices, while ``"common"`` takes 2 to 6

Two to four devices that share a source and have their own gates and drains are built from equal units in one row. With a common gate, up to six devices share one gate track, which suits a mirror with several outputs such as the regulator's PMOS units on P. The default order gives each half of the row half of every device's units, spread evenly, and mirrors it into the other half, so every device's centroid is the row's centre. A device with an odd count takes the middle unit. Two odd counts cannot be placed about the centre, so you must double the counts. The order is written into the subcircuit's title and as a text on layer 63/0.

Each unit's gates are joined above it and rise on Metal1 to their device's gate track, and its drains rise past the gate tracks to the device's drain track. The Metal2 tracks are 0.6 µm wide on a 0.9 µm pitch, the gates of A, B, C and D first and then their drains. The sources go down to a 2 µm rail stacked from Metal1 to Metal3 and labelled on Metal3 in the middle of the row. Ties and the guard ring are drawn as for the mirror.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - DA, GA, DB, GB, ...
     - drain and gate of each device, on its Metal2 track
   * - G
     - the common gate, on its Metal2 track, in place of GA, GB, ...
   * - S
     - the common source, and for pmos the n-well
   * - VSS
     - nmos only, the ptap tie and the ring

The regulator's error amplifier is ``pair_hvn_ea``, 50 µm units (five fingers of 10 µm at 0.45 µm) in the order ABCAABCAACBAACBA. A is XME1 (400 µm, drain NA, gate VREG), B is XME2 (200 µm, drain EO, gate VR) and C is XMTR (200 µm, drain NA, gate SO). The amplifier joins DA and DC at NA. LVS matches the amplifier's three lines as they are written, because parallel units merge and the shorted dummies are dropped.

Guard ring
----------

``guard_ring.ring(layout, cell, box, width=0.3, kind="ptap", filled=False)`` draws a closed tie ring around ``box`` (left, bottom, right, top in µm) into an existing cell: Activ and Metal1 on the same four sides, a contact row around the whole loop, and pSD for a ptap ring or NWell for an ntap ring (over the whole box when ``filled``). It returns the ring's outer edge and its four Metal1 sides, which you connect and label. The npn arrays, the mirrors, the MOS arrays and the MOS groups are drawn inside such rings.

``guard_ring(layout, name, box_width, box_height, width, kind)`` is the standalone cell. Because the sign-off LVS refuses a cell without a device, the ring holds the kit's antenna diode (dantenna in a ptap ring, dpantenna in an ntap ring, port D). Its substrate or well side reaches the ring's port only through the ring, so LVS also shows that the ring is a tie.

Shielded line
-------------

``shielded_line(layout, name, layer, width, length, gap, shield_width=None, aggressor=False)`` draws a straight line on ``layer`` (Metal3 to TopMetal1) between grounded side lines at ``gap``, over a ground plane two metals below and under a ground cover one metal above. Via fences on a 2 µm pitch join each side line to a strip under it, the strip to the plane, and the side line to the cover, and ptap ties sit under both ends of the plane. The side lines must be wide enough to hold the cuts of both fences, so ``shield_width`` is at least 0.29 µm on Metal3 and Metal4, 1.26 µm on Metal5 and 1.9 µm on TopMetal1 (TopVia2 with its enclosure). The plane and the cover are at most 30 µm wide, the width above which the kit asks for slits.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - A
     - the shielded line, labelled at its near end
   * - VSS
     - side lines, plane, cover and substrate ties
   * - AGG
     - with ``aggressor``, a line of the same width 2 µm outside the outer edge of the shield, outside the plane and the cover

Each line ends on the drain of an off sg13_lv NMOS, which gives LVS its device and each far end its own node. The cell lists A as shielded, with its cover metal, for the own shield check.

The isolation bench drives the aggressor from a 50 Ω source, terminates every other end in 50 Ω and reads the victim's worse end at 10 GHz. Magic's extraction couples a wire's sidewall only to its nearest neighbour, so it cannot see coupling past a grounded line between two wires. The bench therefore also solves the drawn cross-section at the middle of the line with ``acaprim.xsection`` (described in ``doc/xsection.rst``) and uses the larger of the extracted and the solved coupling between A and AGG in both of its decks. Because the extraction returns every capacitor to VSS at the VSS pin itself, the second deck spreads the capacitance over ten sections and returns it to the VSS label through the VSS metal's resistance, extracted with ``acaprim/wiring.py``. The figure is the worse of the two decks. Inductance is not modelled.

Without the cover, the side lines alone bought only about 10 dB. The solve gave 1.13 fF of coupling on ``shield_m3_w1_l300_agg`` and 2.05 fF on ``shield_tm1_w4_l500_agg``, where Magic gave 0.014 fF and none, and the bench then read 54.0 dB and 49.1 dB, below the 60 dB of the specification. With the cover the solve gives 0.0005 fF and 0.014 fF, so the figure is now set by the VSS metal's resistance and not by the direct coupling. The fault ``shield_cover_removed`` takes the cover away again and must fail the isolation row, which it does at 49.1 dB.

Own layout checks
-----------------

``make checks`` runs ``python3 -m acaprim.checks --lists build/checks build/gds/*.gds`` on every built cell. It checks LU.b, the wide-metal spacing rules, the guard rings and the shields, and takes each cell's guarded devices and shielded nets from the list that its generator writes. ``acaprim/checks/README.md`` describes each check.

Two faults are planted by ``signoff`` in a copy of the project, each a patch in ``tests/faults/``. With the npn arrays' guard ring removed, the guard-ring check must fail. With the shielded lines' side lines, cover and fences removed, the shield check must fail.

Signed-off sizes
----------------

The figures below come from ``signoff run signoff/primitives.toml`` on this machine, which ended in SIGNOFF PASS. The rows ``rppd_value`` and ``cmim_value`` are judged at tt only, and ``npn_spread``, ``mirror_ratio`` and ``shield_isolation`` at tt, slow_cold and fast_hot, where the worst corner is given. Every cell is clean in the kit's DRC deck, matches its schematic in LVS and is extracted with parasitics "rc", except the MIM arrays and the standalone rings, which use "c".

.. list-table::
   :header-rows: 1

   * - cell
     - parameters
     - use
     - figure
   * - ``npn_c1_x1``
     - count 1, nx 1, no dummies
     - smallest legal array
     - one device, spread 0
   * - ``npn_c1_x4``
     - count 1, nx 4
     - the amplifier's Q1 and Q2
     - one device, spread 0
   * - ``npn_c2_x2_sep``
     - count 2, nx 2, separate terminals
     - a matched pair
     - spread below 0.001 %
   * - ``npn_c8_x4``
     - count 8, nx 4
     - a large paralleled device
     - spread 0.64 % (slow_cold)
   * - ``rppd_410r_w0p5``
     - 410 Ω, one 0.5 µm segment, no dummies
     - smallest legal array
     - 416.1 Ω extracted, 404.1 Ω in the schematic, 1.48 %
   * - ``rppd_310r_w2``
     - 310 Ω, two series 2 µm segments
     - the amplifier's feedback resistor RF
     - 311.1 Ω extracted, 309.1 Ω in the schematic, 0.37 %
   * - ``rppd_200r_w4_par``
     - 200 Ω, two parallel 4 µm segments
     - the amplifier's load RL
     - 201.1 Ω extracted, 199.9 Ω in the schematic, 0.53 %
   * - ``rppd_50k_w1``
     - 50 kΩ, sixteen series 1 µm segments
     - the comparator's bias resistor
     - 50.02 kΩ extracted, 50.00 kΩ in the schematic, 0.045 %
   * - ``rppd_15k4_w1``
     - 15.4 kΩ, two series 1 µm segments
     - the regulator's reference resistor RREF
     - 15.401 kΩ extracted, 15.398 kΩ in the schematic, 0.011 %
   * - ``cmim_min``
     - one 2.4 µm unit
     - smallest legal array
     - 9.23 fF against 9.02 fF computed, 2.3 % above
   * - ``cmim_2p``
     - 2 pF, 2 x 2 units
     - the comparator's AC coupling
     - 2.009 pF, 0.43 % above
   * - ``cmim_2p_ring``
     - 2 pF, 2 x 2 units, dummy ring
     - the matched threshold capacitor
     - 2.009 pF, 0.43 % above
   * - ``cmim_50p``
     - 50 pF, 2 x 5 units
     - the regulator's decoupling
     - 50.06 pF, 0.12 % above
   * - ``cmim_70p``
     - 70 pF, 1 x 13 units
     - Q2's collector decoupling CB2
     - 70.08 pF, 0.11 % above
   * - ``mirror_lvn_min``
     - sg13_lv nmos, 0.15/0.13 µm, 1:1, no dummies
     - smallest legal mirror
     - 0.0005 % at 3 µA
   * - ``mirror_lvn_r10``
     - sg13_lv nmos, 5/0.5 µm x 5, 1:10
     - the follower's sink
     - 0.19 % at 450 µA in (slow_cold)
   * - ``mirror_hvp_r4``
     - sg13_hv pmos, 2/0.5 µm x 2, 1:4
     - the regulator's legs
     - 0.0002 % at 20 µA
   * - ``mirror_hvn_r3``
     - sg13_hv nmos, 1/0.45 µm x 2, 1:3
     - a thick-oxide sink
     - 0.0045 % at 40 µA (slow_cold)
   * - ``mirror_lvp_r8``
     - sg13_lv pmos, 4/1 µm x 8, 1:8, two dummies
     - a large mirror
     - 0.033 % at 160 µA
   * - ``array_lvn_min``
     - sg13_lv nmos, one 0.15/0.13 µm finger, 0.1 mA
     - smallest legal array
     - DRC and LVS, 116 µm²
   * - ``pass_hvp_w900``
     - sg13_hv pmos, 10/0.4 µm x 10, 3 x 3 units, 10 mA
     - the regulator's pass device XMP
     - DRC and LVS, 2060 µm²
   * - ``pair_lvn_min``
     - sg13_lv nmos, 0.15/0.13 µm, 2:2 units, no dummies
     - smallest legal group
     - DRC and LVS, 93 µm²
   * - ``pair_hvn_ea``
     - sg13_hv nmos, 10/0.45 µm x 5, 8:4:4 units
     - the regulator's error amplifier XME1, XME2 and XMTR
     - DRC and LVS, 2088 µm²
   * - ``ring_ptap_min``, ``ring_ntap_min``
     - 1.38 µm box, 0.3 µm wide
     - smallest legal rings
     - DRC and LVS
   * - ``ring_ptap_npn_c1_x4``, ``ring_ntap_npn_c1_x4``
     - 37.95 x 8.76 µm box, 0.78 µm wide
     - around an Nx 4 device
     - DRC and LVS
   * - ``ring_ptap_large``, ``ring_ntap_large``
     - 100 x 50 µm box, 1.5 µm wide
     - large rings
     - DRC and LVS
   * - ``shield_m3_min``
     - Metal3, 0.2 µm wide, 2 µm long, 0.21 µm gap
     - smallest legal line
     - DRC and LVS
   * - ``shield_m3_w1_l300``, ``shield_m3_w1_l300_agg``
     - Metal3, 1 µm wide, 300 µm long, 1 µm gap
     - the AC-coupled comparator input
     - isolation 70.2 dB (slow_cold)
   * - ``shield_tm1_w4_l500``, ``shield_tm1_w4_l500_agg``
     - TopMetal1, 4 µm wide, 500 µm long, 2 µm gap
     - a long line
     - isolation 72.7 dB (slow_cold)

``cmim_70p`` is one row of thirteen units because the amplifier writes CB2 as thirteen 59.86 µm units, and LVS holds the merged area and perimeter each to 1 %. A grid of other units would match the area but not the perimeter. ``rppd_15k4_w1`` has the two 29.695 µm segments of the amplifier's RREF.

The mirror bench forces the reference current into REF and holds OUT at REF's voltage. The sg13_lv mirrors run from the corner's 1.2 V supply and the sg13_hv mirrors from 2.5 V scaled by the same corner factor. The bench currents are given per µm of reference width in ``acaprim/sizes/mirror.py``.

Spread bench
------------

The spread of an npn array is measured with every active device at a common Vbe at the pins, chosen at each corner so that the mean current is 1 mA per emitter, with the collectors 1 V above the emitters. Magic extracts no resistance in the wires to an npn13G2, so the bench extracts the wiring itself with ``klayout.pex`` from the built GDS (``acaprim/wiring.py``), using the sheet and via resistances of the kit's Magic extraction rules. The wiring follows the resistor corner, high metal at wcs and low metal at bcs. The devices and their sizes are those of the extracted netlist that ``signoff`` hands the bench.

Before the buses were widened to full-height plates up to TopMetal1, the eight-device array read 4.5 % at tt, most of it from the emitter bus.
