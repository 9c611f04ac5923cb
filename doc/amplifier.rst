Wideband amplifier
==================

The amplifier is a resistive shunt-feedback common-emitter stage (Q1, npn13G2 of Nx 10) followed by an emitter follower (Q2, Nx 4), fed from a local regulated rail VREG. Its netlist is written by ``acaprim.amp.cell`` from the sizing in ``acaprim.amp.sizing``, so that a change of target changes every value that depends on it, and its layout is drawn from the same sizing (Layout, below).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IN
     - input
     - 50 Ω RF input, DC level set inside
   * - OUT
     - output
     - 50 Ω RF output, DC level set inside
   * - VCC
     - supply
     - 2.5 V rail
   * - VSS
     - supply
     - the core's ground and the substrate
   * - VSSR
     - supply
     - the regulator's return, with its own pad and bond wire; only VREG's decoupling connects to it

You write the netlist of either supply form with::

   python3 -m acaprim.amp.cell regulated > wideband_amp.spice
   python3 -m acaprim.amp.cell filtered > wideband_amp_filtered.spice

Sizing
------

``python3 -m acaprim.amp.sizing`` prints the sized values and the predictions at the five corners of the specification. The small-signal part uses the hybrid-pi elements of the reference lecture, "High-frequency amplifiers: properties, transistor model and post-layout analysis" (section 1.2, eq. 17), with the card's emitter resistance, base resistance and knee current read from the kit's npn13G2 card, because eq. 17 alone reads 17 % high at 4.5 mA on Nx 4. RF and RL are solved for an S21 of 14.8 dB with an input match, 0.5 dB above what the extracted layout keeps at wcs_hot (design review L11), RE1 and the level-shift pull-up RP follow from the DC loop, and RC2 centres Q2's Vce at 1.05 V over the corners. Every resistor is drawn as rppd segments of the sized length. The sizing refuses a result that puts any HBT's Vce above 1.4 V or more than 3 mA through one emitter at any corner, and names the device, the corner and the value.

.. list-table:: Sized values at tt (``python3 -m acaprim.amp.sizing``)
   :header-rows: 1

   * - element
     - value
   * - RF
     - 351 Ω, OUT to IN, two series segments
   * - RL
     - 116 Ω, VREG to Q1's collector
   * - RE1
     - 6.8 Ω, five parallel segments
   * - RP
     - 696 Ω, VREG to IN (the level shift)
   * - RC2
     - 103 Ω, with 70 pF of cap_cmim to VSS
   * - Q1, Q2
     - npn13G2 of Nx 10 and Nx 4, 5.5 and 4.4 mA
   * - OUT sink
     - 5.9 mA, sg13_lv NMOS, 58 units mirrored from NBIAS

The level shift is the current that RP pulls from VREG into IN. It flows through RF towards OUT and drops about 0.6 Vbe, which puts Q1's collector near 1.45 Vbe. Because the regulator makes VREG proportional to a Vbe, this current tracks Vbe, so Q1's Vce stays within 1.4 V when cold and OUT stays above the sink's saturation when hot. The sizing predicts Q1's Vce of 1.15 to 1.28 V and OUT of 0.36 to 0.39 V. Its tests compare the predicted gm, S21 and Q1's Vce with an ngspice operating point and ``sp`` run at tt (0.4 % on gm, 0.4 dB on S21, 0.3 mV on Vce1), and Vbe with the model at -20, 27 and 85 °C.

While VREG rises at power-up, Q1 stays off until IN reaches a Vbe, and its collector follows VREG. Without help, Q1's Vce would peak at about 1.66 Vbe (1.44 V at wcs_cold) while VREG passes 1.4 to 1.7 V. A start-up switch in the core avoids this. An hv PMOS (W 40 µm) with 300 Ω in its source feeds up to about 0.6 mA from VREG into IN, so that Q1 turns on earlier and holds its collector lower. The switch opens when VREG reaches 2.35 times the Vbe of a detector npn13G2 (XQD, Nx 1) on a divider of VREG, whose collector current is mirrored by two hv PMOS onto the switch's gate. VREG settles at 2.5 Vbe, so the switch is off at the operating point and leaves only its drain capacitance on IN. At tt it carries 0.5 mA at 74 % of VREG and less than 1 nA at 95 % (``tests/test_amp_sizing.py``). With the board's DC blocks (10 nF or more into 50 Ω) on the RF ports, IN stays low after the switch opens, so Q1 stays off and its Vce rises above 1.4 V towards VREG until the input block has charged, and the supply current settles only then.

Supply forms
------------

Two supply forms are drawn with the same core and the same ports.

The regulated form (``wideband_regulator``, the baseline) makes VREG from VCC with an sg13_hv PMOS pass device of W 900 µm and L 0.4 µm and 50 pF of cap_cmim to VSSR. Its reference is a Vbe/R cell: two matched hv NMOS source followers put the Vbe of a diode-connected npn13G2 across a 15.4 kΩ rppd, so the reference current is about 50 µA. A start-up transistor pulls the PMOS mirror's gate down until the bias mirror conducts. VR is 2.5 Vbe from two stacked Vbe multipliers, which keeps each HBT's Vce near 0.95 V and makes VR nearly independent of the mirror's output conductance. A 40 kΩ and 2 pF low-pass on VR gives the soft start. The pass gate is driven by an npn13G2 emitter follower (Nx 8) whose collector is on VCC and whose error-amplifier load returns to VCC, so the gate follows VCC's ripple. The follower's sink is a 0.4 mA copy of the reference current under an hv NMOS driven from VR, so the pass gate stays on its 20 kΩ pull-up until the soft start has brought VR up. The fast error amplifier is an hv NMOS pair with unequal halves (W 400 µm on VREG, 200 µm on VR) and a 2.4 kΩ load to VCC, and a slow OTA that integrates onto 1 pF steers tail current past the output half, so that VREG equals VR at DC where its range allows. While the rail is in dropout on a slow ramp the error amplifier pulls the pass gate far below VCC, so a diode across its load bounds the swing to one Vbe, and an 800 Ω rppd in the follower's collector takes up about 0.3 V of the rest. The sink is a current copy rather than a source resistor because it must keep its current with the pass gate near VSS. The pull-up returns through the same resistor, so its current lowers the follower's collector also while the gate slews down with the follower cut off. The pass device's width and the follower's size set how far the error amplifier's output sits below VCC, and with it the fast path's gain and the rail's impedance from 10 to 100 MHz. The best-case corners, where the pass device needs the least gate drive, set them, because a rail of 25 Ω there let Q2's collector current reach IN through RP and pulled K below 1.

The filtered form (``wideband_filtered``, the alternative) has the same reference and bias but no loop: VREG is VCC less the drop in a 53 Ω rppd, decoupled by 50 pF of cap_cmim to VSSR, and the core's own ripple cancellation between RL and RP is all the rejection it adds.

The study
---------

The study runs every amplifier bench on both forms at the five corners of the specification, the way ``signoff`` runs a command bench, and the regulator's loop gain on the regulated form::

   python3 study/supply_forms/run.py

It writes ``study/supply_forms/results.csv`` and ``study/supply_forms/results.md``, whose table is copied below. It takes about 28 minutes on 2 cores, so it runs outside CI.

.. include:: supply_forms_table.rst

Benches
-------

Each bench in ``benches/amp/`` is a ``signoff`` command bench: it includes the corner's header and the netlist, runs one ngspice thread, prints its figures as ``name = value`` and exits non-zero when a simulation fails or an output cannot be read. Every operating-point bench also fails when the reference current is below half of its design value of 50 µA.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - sp
     - ``sp`` from 10 MHz to 40 GHz, and a separately terminated ``.ac`` in the same deck
     - s21_1g_db, bw3db_ghz (from the gain maximum), s21_xcheck_db, k_min, det_max, s11_max_8g_db
   * - noise
     - ``.noise`` with the 50 Ω source held at 290 K
     - nf_5g_db, and the level-shift pull-up's share
   * - supply
     - operating point
     - ivcc_ma
   * - startup
     - VCC ramps of 10 ns (20 ps steps) and 1 ms (100 ns steps), held 2 µs
     - op_ratio (reference current, VREG and supply current at the end of each ramp), settle_ns
   * - soa
     - operating point and both ramps
     - vce_max_v, vce_min_v, lv_max_v, ic_per_emitter_ma, rppd_ma_per_um, ref_ratio, with a listing of every sg13_lv device and HBT
   * - amp_psrr
     - ``.ac`` from 1 kHz to 1 GHz and a 0.97 GHz tone, with 1 nH and 0.1 Ω on VCC, VSS and VSSR, the RF ports returned to board ground, VSS and VSSR linked by 100 Ω (and once by 10 Ω), and 0.3 pF from die VCC to die VSS (and once without)
     - ac_min_db, tone_db, beside i_q2_ma and s21_1g_db

The RF ports of the ramps that the startup and soa benches share are DC-blocked by 10 pF rather than by the board's 1 µF, because a 1 µF block charges through 50 Ω for about 50 µs and holds Q1 off meanwhile, so the supply current at the end of a ramp would measure the block and not the amplifier. The real board's blocks are a case for the datasheet.

The S-parameter rows (s21_1g, bandwidth, s21_crosscheck, k_min, det_max and s11_8g) are referred to the die's VSS as the RF ground, as on a wafer probe: the sp bench ties VSS and both 50 Ω ports to the same ground, with no package. In amp_psrr's package (the table above), where the RF ports return to board ground behind the 1 nH bond wire in VSS, the amplifier is not unconditionally stable and misses the gain and bandwidth rows. amp_psrr prints that package's S21 at 1 GHz beside the rejection but holds it to no row, and no run of the present netlist records K or the bandwidth in it, so no figure is given.

Compression and intercept
-------------------------

Two more command benches in ``benches/amp/`` measure the amplifier's large-signal figures at 1 GHz between 50 Ω ports. Their rows in the specification are stretch rows, so ``signoff`` prints them but they gate nothing. Like the other benches, each checks the reference current at the operating point and exits non-zero when a simulation or a measurement fails. Input powers are the available power of the 50 Ω source.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
     - row
   * - compress
     - one ``.tran`` whose 1 GHz drive steps through 23 levels from -40 to -6 dBm, 10 ns each, with the output read over the second half of each step
     - op1db_dbm
     - OP1dB at least -3 dBm
   * - twotone
     - one ``.tran`` with tones at 0.99 and 1.01 GHz of -35 dBm each, read from 20 to 120 ns
     - oip3_dbm, iip3_dbm
     - OIP3 at least 5 dBm

The compression bench takes the small-signal gain from its first level and interpolates the 1 dB point between the two levels around it, and a sweep that never compresses by 1 dB fails. The two-tone bench prints all four powers and the intercept of each side, while its figures compare the smaller tone with the larger IM3 product. The maximum step of both decks is a hundredth of the shortest period.

The two benches use different DC blocks. The drive of the compression bench shifts the DC level at IN, and a 1 µF block would take most of a millisecond to follow it, so its ports are blocked by 50 pF (3.2 Ω at 1 GHz). The two tones barely move the bias, so that bench keeps 1 µF. A small block there would present about 160 Ω at the 20 MHz beat and read OIP3 0.2 dB low.

``tests/test_amp_stretch.py`` runs both benches on a memoryless cubic stand-in (``tests/cases/amp_stretch_cubic.spice``) and compares them with the closed forms. OP1dB, OIP3 and every tone power agree within 0.05 dB, also when a series resonator tilts the response so that each IM3 product in turn lies on the worse side.

OP1dB misses its stretch row at every corner (the table under Sign-off). The OUT sink's headroom is the likely limit (design review V7).

Sign-off
--------

The amplifier enters ``signoff/receive_path.toml`` as the cell ``wideband_amp`` with the ports IN, OUT, VCC, VSS and VSSR, and with its layout left out there (Layout, below). ``make build`` writes its netlist from the sizing code into ``build/spice/wideband_amp.spice``, and ``signoff`` holds that schematic to every amplifier row at the five corners, as the items ``ROW/schematic``. The rows themselves stay on ``signoff/pending`` until the layout exists. Every bench above is a ``[[bench]]`` of the configuration, supply_current runs its 10 mismatch samples at tt, and the project adds three rows of its own: the supply current at every corner (``supply_current_corners``, because signoff draws the samples at tt only) and the rejection of the packaged amplifier by ``.ac`` and by the 0.97 GHz tone (``amp_psrr_ac`` and ``amp_psrr_tone``, at least 20 dB). The fault ``feedback_halved_schematic`` writes RF at half its value and must fail ``s21_1g/schematic``.

You run it with::

   make build
   signoff run signoff/receive_path.toml

In CI on 2 cores its benches took 160 s on the sources of commit 9120c0b; startup and soa share the two ramps through a cache in ``build/amp_ramps``. The table below is written by ``python3 doc/signoff_table.py --run "..."`` from the run's ``build/signoff/receive_path/spec/values.csv``. Each entry is the worst value at that corner, bold where the row is missed.

.. include:: amplifier_signoff_table.rst

Two rows are missed on the schematic, both the project's own rejection rows. The amplifier-level rejection falls to 19.0 dB at 1 GHz at wcs_cold and 19.2 dB at bcs_cold once the 0.3 pF from die VCC to die VSS is in the bench, against 21.7 dB at wcs_cold without it, and the 0.97 GHz tone reads 19.4 dB at wcs_cold (design review A3, V5 and B7); with Q1 on Nx 8 they were 19.4, 19.6 and 19.9 dB. With the start-up switch and the RF ports blocked by 10 pF, every HBT stays within 1.4 V over the operating point and both ramps: Q1 reaches 1.341 V at wcs_cold on the 10 ns ramp, and the detector XQD 1.319 V at bcs_cold. Of the stretch rows, S11 and OIP3 are met and OP1dB is missed.

The five corners are those of the specification: typical at 27 °C and 2.5 V, and the worst-case (slow) and best-case (fast) transistor, resistor and capacitor models at -20 °C and 85 °C, with the rail at 2.375 V and 2.625 V. The crossings that they leave out are not yet run by any bench of the project, and one of them misses a row: at slow transistors with fast passives, 2.375 V and 85 °C, S21 at 1 GHz of the extracted amplifier is below its 12 dB. No run recorded in the project holds that crossing, so no figure is given, and the miss is listed under ``plan:study:crossings`` on ``signoff/pending``.

Layout
------

``make build`` draws ``wideband_amp`` as one cell from the project's primitives (``python3 -m acaprim.amp.amp_layout --out build``). The sizing is turned into a plan under python3 and the cell is drawn under KLayout, so that a change of sizing redraws it. The regulator (``acaprim.amp.regulator_layout``, 376 µm by 236 µm) sits on the left and the core (``acaprim.amp.layout``, 327 µm by 283 µm) on the right, 30 µm apart, with VREG and NBIAS joined across the gap and a ptap ring on VSS around both. Each primitive keeps its own guard ring. The nets are joined by the project's maze router (``acaprim.layout.route``) on Metal3 and Metal4. In the core, Q2 sits directly above Q1 with Q1's collector joined to Q2's base on a short Metal2 bridge, and RF and the level-shift pull-up sit beside Q1. RE1 lies under Q1, and Q1's emitter plate reaches RE1's heads over a Metal5 sheet as wide as the heads. RE1's ground heads reach the VSS pad over a 20 µm TopMetal1 spine that runs down over the sink's row, so that the VSS pad stands under RE1, between IN and OUT. The start-up switch's drain lies under RF's IN end. VSSR joins only CREG's bottom plate and its pad, and VSS is kept from under CREG. The cell is 764.9 µm by 315.1 µm (240,976 µm²).

The netlist that the layout is drawn from and held to, as ``acaprim.amp.cell`` writes it at the sizing of this commit (``doc/wideband_amp.spice``, written by ``python3 -m acaprim.amp.cell --write doc/wideband_amp.spice``; a test compares it with a fresh one):

.. literalinclude:: wideband_amp.spice
   :language: none

.. list-table:: Ports of the layout, labelled on Metal4 pads in the top cell
   :header-rows: 1

   * - port
     - pad
   * - IN, OUT
     - 4 µm, on the bottom edge at x = 398 and 564 µm
   * - VSS
     - 8 µm, on the bottom edge at x = 492 µm under RE1, joined to the core's spine on TopMetal1
   * - VCC
     - 8 µm, on the bottom edge at x = 316 µm, under the pass device
   * - VSSR
     - 5 µm, at the regulator's left end, joined only to CREG's bottom plate

.. list-table:: Floorplan: the larger parts, their lower left corner and size in µm (from ``build/gds/wideband_amp.gds`` of this commit)
   :header-rows: 1

   * - part
     - place
     - size
   * - regulator: CREG (cap_cmim, 70 pF)
     - 6.5, 15.5
     - 296.8 x 118.4
   * - regulator: pass device (hv PMOS, W 900 µm)
     - 308.3, 15.5
     - 39.6 x 55.5
   * - regulator: reference, error amplifier and bias rows
     - 6.5 to 359, 139 to 229
     - 
   * - core: OUT sink row (lv NMOS units)
     - 411.7, 6.0
     - 159.3 x 15.4
   * - core: RE1 (five rppd segments in parallel)
     - 452.8, 35.8
     - 77.2 x 3.4
   * - core: Q1 (Nx 10) and Q2 (Nx 4)
     - 455.0, 47.1 and 471.7, 58.4
     - 72.7 x 9.3 and 39.4 x 9.3
   * - core: RF, RP, RL, RC2
     - beside and above Q1 and Q2
     - 
   * - core: CB2 (cap_cmim, 13 units)
     - 411.7, 92.6
     - 246.0 x 184.4 and 61.1 x 61.1
   * - core: start-up detector and mirror
     - 637.8, 6.0
     - 52.2 x 58.3

Sign-off of the layout
~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/amplifier_layout.toml`` holds the cell to the kit's DRC (density excluded), LVS against ``build/spice/wideband_amp.spice``, and extraction with wire resistance (2815 fF and 9861 resistors of wiring). On the extracted netlist it holds the rows of the sp bench (s21_1g, bandwidth, s21_crosscheck, k_min, det_max, the stretch row s11_8g) and the supply current with its 10 mismatch samples at tt and nominal at every corner, at the specification's limits. It plants the two feedback faults, each a patch of ``acaprim/amp/layout.py``, and each must fail s21_1g on its own extracted netlist: ``feedback_halved`` draws RF with half its segments (S21 9.0 to 10.8 dB), and ``feedback_via_open`` removes the Via1 cuts at RF's OUT head (S21 -60 to -54 dB). Both layouts also fail LVS.

``signoff/receive_path.toml`` keeps the amplifier's schematic, because three of its benches take minutes a corner on the extracted netlist (compress 419 s and twotone 179 s at tt on one core, with KLU), and the whole set would not fit CI's 30 minutes on 2 cores. Every row was therefore run on the extracted netlist by ``python3 study/extracted/run.py``, which runs each amplifier bench at the five corners on the netlist of the last ``signoff run signoff/amplifier_layout.toml`` (or the one given by ``--extracted``) and on the schematic, and writes ``study/extracted/results.md`` and the table below (nominal devices, seed 1; the mismatch samples are in the sign-off run above). Each cell gives the worst value at that corner with its margin to the limit, on the extracted netlist, then on the schematic; a missed row is bold.

.. include:: amplifier_extracted_table.rst

Extraction costs 8.1 GHz of bandwidth at tt (22.06 to 13.93 GHz). The extracted wiring puts 155 fF on OUT, most of it along the sink's 155 µm row (design review L4), 44 fF on IN and 30 fF on Q1's collector (sums of the extracted netlist's capacitors on each net, Q1 then on Nx 8), against a few fF of junction at each node in the schematic, so the poles at OUT and at Q1's collector fall. S21 at 1 GHz falls by 1.2 dB at tt (14.39 to 13.20 dB), where capacitance of this size does not act: that is resistance in series with RE1. Shorting the wire resistors of one net at a time in an earlier extraction located it in Q1's emitter net and in the ground return, which the Metal5 sheet and the TopMetal1 spine now carry (design review L1). The rest lies in Magic's extraction of the devices' own terminals, about 3 Ω at each RE1 head and 1.4 Ω at Q1's emitter (design review L8), which weighs more against RE1's 6.8 Ω than it did against 9.5 Ω; the sizing's S21 target of 14.8 dB covers it. With Q1 on Nx 8 and a target of 14.3 dB, NF at 5 GHz read 5.27 dB at wcs_hot after extraction, over its 5 dB. A noise run of the noise bench's schematic deck at wcs_hot, with Q1 on Nx 8, that printed every device's share of the output noise at 5 GHz gave Q1 57 % (its base resistance 27.5 %, its collector shot noise 12.5 %), RE1 18 %, RF 9 %, RL 7 %, the level-shift pull-up 4 % and Q2 3 %. Q1 on Nx 10 at the same current per emitter lowers its base resistance, and NF after extraction is at most 4.71 dB (design review L11). S11 (stretch) is missed after extraction at wcs_hot (-8.95 dB). The project's rejection rows stay missed after extraction, as on the schematic (the table). The start-up settles later on the extracted netlist at the fast corners (636 ns at bcs_cold and 812 ns at bcs_hot, against 275 and 309 ns on the schematic), still inside its 1000 ns; the cause was not looked into. On the schematic at tt, the supply current at the end of the 10 ns ramp's 2 µs hold stands 0.48 % above its operating point (1.0048 against the row's 1.02; with Q1 on Nx 8 it was within 0.01 %); the extracted netlist settles within 0.001 % there.

The benches use ngspice's KLU solver, apart from noise, which ngspice refuses to run under it, and amp_psrr, which failed under it on the schematic. sp, compress, twotone and supply run again under the sparse solver when ngspice fails under KLU, as it did for the operating point of one mismatch sample of the extracted netlist and of one fault's extracted netlist (design review L7). The ramps of soa and startup step by at most 1 ns and 1 µs. Run on the schematic at the five corners with the earlier steps of 20 ps and 100 ns, every figure agreed within 0.8 mV, 1.9 ns of settling time and 3.1e-4 of the operating-point ratios (design review L6), and soa took 9 s a corner instead of about 110 s.
