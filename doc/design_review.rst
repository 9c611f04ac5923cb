Design review
=============

Each finding against acaprim is listed here with the case that shows it, its severity, the fix that was taken and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row names that part and stays open. The parts are those of the order of work:

1. repository, npn and rppd arrays, primitive sign-off in CI
2. cap_cmim array, mirror, guard ring, shielded line, own layout checks
3. figures of merit
4. amplifier sizing and the supply-form study
5. amplifier schematic, benches, layout and faults
6. StrongARM comparator
7. receive path top
8. hand-over views
9. crossings and stretch rows

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R1
     - A level-shift current through RF from a beta-multiplier reference cannot hold Q1's Vce at 1.4 V when cold and keep OUT above the follower sink's headroom when hot. OUT fell to 0.08 V at 85 °C with the resistors low.
     - high
     - The level-shift current tracks Vbe, a Vbe across an rppd matched to RF, so that Q1's collector sits near 1.45 Vbe at every resistor corner. A cascode is the alternative where the load allows it.
     - Rows hbt_vce and startup_state at five corners, and the schematic-level run of every bench. Open, part 5.
   * - R2
     - The S21 sizing contradicted itself. A matched build at 270 Ω gives 12.9 dB and falls to 11.9 dB with the resistors low, and a high open-loop gain lets the halved-RF fault pass at 12.4 dB.
     - high
     - RF of about 310 Ω in series rppd segments and an open-loop gain near RF/Z0 - 1, set by a resistor ratio. Nominal S21 at most 16 dB at the highest-gain corner. Halved RF gives about 10.8 dB.
     - Row s21_1g, the fault entry feedback_halved and stretch row s11_8g. Open, part 5. The RF array that the fault halves is drawn as rppd_310r_w2 (two series segments of 2 µm) and passes rppd_value in part 1.
   * - R3
     - Eq. 17 of the lecture (section 1.2) ignores the emitter resistance. An npn13G2 of Nx 4 has re of about 7 Ω, so gm at 6.5 mA is about 0.1 S, not 0.25 S.
     - medium
     - The sizing code adds the model card's re and rb to eq. 17.
     - ``tests/test_rf.py``: the card's re (7.13 Ω at Nx 4), rb and ikf are read and checked against the kit file, and eq. 17 is compared with ngspice at 4.5 mA. With re alone the form reads about 17 % above the simulated gm (a listed miss), because the card's knee current of 9 mA lowers gm at that current. With the knee term as well it agrees within 2 %, so the sizing code of part 4 must use re, rb and ikf.
   * - R4
     - OUT at 0.08 to 0.45 V lies below the comparator's input range. An NMOS StrongARM at 1.14 V with inputs at 0.35 to 0.45 V resolved only 0.03 to 4.4 mV of a 10 mV input in 230 ps.
     - high
     - AC coupling through about 2 pF of cap_cmim, with both inputs biased at VCM (about 0.75 V) through matched 50 kΩ rppd. The high-pass corner (1.6 MHz) lies below PRBS7's lowest line at 1 Gb/s.
     - Rows comparator_delay and slicing_errors at five corners, and the soa bench's print of the input common mode. Open, parts 6 and 7. The 50 kΩ bias resistor is drawn as rppd_50k_w1 and passes rppd_value in part 1.
   * - R5
     - The supply current exceeds 20 mA at 85 °C with the resistors low when a beta-multiplier reference sets 6 mA in each HBT, and 7 mA on Nx 3 exceeds 3 mA per emitter.
     - high
     - About 4.5 mA on Nx 4, a typical total of at most 13 mA, and a Vbe/R or bandgap-type reference spreading by at most ±20 %.
     - Row supply_current with 10 mismatch samples, row hbt_current. Open, part 5.
   * - R6
     - The clocked supply-rejection bench could not fail, because the XSPICE logic draws no current and capacitance-only extraction gives VSS no resistance.
     - medium
     - receive_path is extracted with parasitics "rc", the logic gets a current load synchronised to the clock, and each supply reaches the bench through a bond-wire model of 1 nH and 0.1 Ω.
     - Row psrr_switching, with the peak VSS bounce printed. Open, part 7. The configuration already sets parasitics "rc" on receive_path.
   * - R7
     - One cut of a multi-cut via changes RF by about 0.16 Ω, which extraction does not show, and with RF open K stayed above 90, so neither could catch an opened via.
     - high
     - The fault removes every cut at the OUT end of RF, and its single entry fails the S21 row.
     - The fault entry feedback_via_open. Open, part 5.
   * - R8
     - The startup bench passed with a dead reference. With every mirror off the amplifier biased itself through RF at about 4 mA with Vce1 of 1.55 to 1.63 V.
     - medium
     - VCC ramps of 10 ns and 1 ms at every corner, and the reference current compared with the operating point. Every operating-point bench reports the reference current against its typical value.
     - Rows startup_state, reference_alive and startup. Open, part 5.
   * - R9
     - CI had no time budget. The comparator benches alone came to about 35,000 clock cycles over five corners.
     - medium
     - Offset Monte Carlo at typical only, with a successive-approximation search, a 5 ps maximum step and a budget for each bench that adds up to 45 minutes on 2 cores.
     - Each bench logs its wall time. The whole of ``.ci/run`` took 127 s on a clean clone held to 2 cores after parts 1 and 2, against the 60 minutes allowed.
   * - R10
     - The plan put the cold rise of Vbe at 0.1 V, where the model gives +34 to +54 mV at -20 °C.
     - low
     - The plan quotes the model's figures.
     - ``tests/test_rf_benches.py``: Vbe of npn13G2 Nx 4 at 6 mA and -20, 27 and 85 °C at the typical, wcs and bcs corners. The model gives 0.930, 0.896 and 0.852 V typical, and a cold rise of +34.2 mV at typical and +53.7 mV at wcs, which agree with the plan.

Found while fixing the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - F1
     - A diode in Q2's collector leaves Q2's Vce at about 0.47 V at 2.375 V and -20 °C, with its base-collector junction forward biased.
     - medium
     - Q2's collector is fed through a resistor or a regulated node that keeps its Vce between about 0.7 and 1.4 V.
     - Row hbt_vce, with the soa bench printing the smallest HBT Vce as well. Open, part 5.
   * - F2
     - A PMOS current source from VCC on the collector node gave 17.8 dB of supply rejection at 1 GHz and a bandwidth of 5 to 10 GHz, because its capacitance couples VCC onto the signal node.
     - high
     - The loads run from VREG, a regulated rail inside the amplifier. A current-source load stays as the alternative, with its n-well and cascode gate on VSS-referenced nodes.
     - Rows psrr_ac, psrr_switching and bandwidth, and the supply-form study. Open, parts 4, 5 and 7.
   * - F3
     - A diode-stack bias node of about 570 Ω with 5 pF gave a gain shelf of 17.4 dB below 50 MHz against 11.3 dB at 1 GHz.
     - high
     - Any node that RL returns to is low-impedance from 10 MHz upward.
     - Rows bandwidth (from the gain maximum) and k_min from 10 MHz. Open, part 5.
   * - F4
     - A cascode with resistor loads from a rail near 2.1 V leaves RL only 0.1 to 0.2 V when cold.
     - medium
     - The Vbe-tracking level shift keeps Q1 within its Vce limit, and its degenerated source's share of NF is shown.
     - Rows hbt_vce and nf_5g. Open, part 5.
   * - F5
     - A first-cut StrongARM did not resolve 5 mV within the clock-high phase of a 2 GHz clock at ss, -20 °C and 1.14 V. At 1 GHz it resolved in 297 to 307 ps there.
     - high
     - The comparator is clocked at 1 GHz, and the delay row is 400 ps from the clock edge to the SR latch output.
     - Rows comparator_delay and slicing_errors at five corners. Open, part 6.

Review of the re-fixed plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - H1
     - A slow, high-gain regulator cannot add the 7.6 dB that the low-supply corners need, because at 0.28 V of headroom the pass device's channel conductance (8.9 mS) is comparable with the core's load. A one-pole amplifier of gain 100 gave 19.4 to 19.8 dB at wcs_cold and wcs_hot.
     - high
     - A wideband, low-gain error amplifier with every pole above 1 GHz, whose current is budgeted. A sketch with 40 mS, a gain of 5 and 50 pF gave at least 43 dB.
     - Rows psrr_ac and psrr_switching at five corners. Open, parts 4, 5 and 7.
   * - H2
     - A 1 ms ramp at a 5 ps maximum step is at least 2e8 time points, about 2.5 hours a corner.
     - high
     - The 1 ms ramp's maximum step is tied to the ramp (about 10 ns). 5 ps stays for the 10 ns ramp.
     - CI's total time, read at each review. Open, part 5.
   * - H3
     - A 500 Ω pull-up put OUT at 0.13 to 0.26 V, so the follower carried 18 µA at bcs_hot and its 42.5 dB of rejection came from a dead stage.
     - medium
     - Every form keeps OUT above about 0.3 V, and every rejection figure is printed beside Q2's current and S21.
     - The supply-form study's table. Open, part 4.
   * - H4
     - sg13_lv error-amplifier and mirror legs between the pass gate or VCC and the sink's diode exceed 1.32 V at all five corners.
     - high
     - Every device between a node at 2.1 to 2.6 V and one below about 1.3 V is sg13_hv or stacked. The soa bench lists every sg13_lv device with its largest terminal difference.
     - Row lv_terminal. Open, part 5.
   * - H5
     - The startup rows could not see a regulator that stays off, because settling was measured against the transient's own final value.
     - medium
     - Settling is measured on the 10 ns ramp against the operating-point supply current, and the reference current, VREG and supply current at the end of both ramps must lie within 2 % of their operating-point values.
     - Rows startup_state and startup. Open, part 5.

Second review of the plan
-------------------------

These cases were raised by reading the plan and the specification. Each was run as a short sketch in ``study/review2/``, every one held, and the rules that follow from them are in ``doc/plan_changes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - S1
     - The sg13_lv pass device is overstressed at every power-up, and the lv_terminal row reads only the operating point. On the 10 ns ramp at bcs it saw 2.61 V from source to drain with its gate held at VCC and 2.63 V from gate to source with its gate pulled low, against 0.58 to 0.62 V once settled (``case1_ramp.sp``).
     - high
     - ``soa.lv_max_v`` is the largest value over the operating point and both startup ramps. The pass device is sg13_hv (7.2 to 9.1 mS at wcs in ``case1_pass.sp``), with a gate drive of about 60 Ω or less. A clamped sg13_lv device is the alternative.
     - Row lv_terminal, with the soa bench reading both ramps. Open, part 5, and listed in ``signoff/pending``.
   * - S2
     - Ripple current from the regulator returns through the VSS bond wire, and the bounce lies in series with the RF input. With the RF ports on board ground the core sketch gave 10.6 dB at tt and 8.0 dB at wcs_cold at 0.97 GHz, while a bench with its ports on die VSS read 35.6 to 40.0 dB (``case2_core.sp``). 5 pF from VCC to VSS took it below 0 dB.
     - high
     - The supply-rejection benches return the RF ports to board ground. The regulator's return gets its own pad and bond wire (VSSR), joined to VSS on die through at least 100 Ω, which gave at least 40.4 dB. The supply-form study includes the bond wires and decoupling.
     - Rows psrr_ac and psrr_switching and the supply-form study. Open, parts 4, 5 and 7, and listed in ``signoff/pending``.
   * - S3
     - Slicing on ideal supplies cannot see clock-driven bounce. The VDD12 network rings at 796 MHz with a Q of about 50, and with a charge per cycle that follows the previous decision (0.3 or 0.7 pC) die VSS moved by -31 to +27 mV under PRBS7, or -15.5 to +13.6 mV at RFIN against ±7 mV of data (``case3_supply.sp``).
     - high
     - The slicing bench uses the bond-wire models and a decision-dependent flop current, with the RF source on board ground. VDD12 gets 200 pF on die fed through about 5 Ω, which held VSS within -0.44 to +0.85 mV.
     - Row slicing_errors. Open, part 7, and listed in ``signoff/pending``.
   * - S4
     - The delay row is measured at one common mode and on one output. At wcs_cold the first-cut StrongARM made no decision within the clock-high phase at 0.6 V, and its slower output QB took 461 to 471 ps at 0.71 and 0.8 V while Q took 362 to 374 ps (``case4_strongarm.sp``).
     - high
     - The delay bench runs at 0.6, 0.71 and 0.8 V and at the receive path's VCM, for both signs, on Q and QB, and a missing decision fails. A 48 µm input pair with a 24 µm tail gave at most 375 ps.
     - Row comparator_delay. Open, part 6, and listed in ``signoff/pending``.

Review of the changed plan
--------------------------

Concrete cases were worked through the changes in ``doc/plan_changes.rst``, with the plan and the specification as the only other inputs. The decks are in ``study/change_review/``. A StrongARM, a transient of the VDD12 network, an actual startup ramp, ESD devices and the substrate's resistance were not simulated in this pass. Each finding was folded into ``doc/plan_changes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - C1
     - The rule did not say what the pass gate's drive returns to. Returned to VSS, ripple reaches VREG through gm and gds (41.7 and 7.6 mS), which left 17.2 dB at 1 GHz at wcs_cold with the VSSR arrangement, against 33.3 dB with the drive returned to VCC (``psrr_nwell_vssdrive.sp``, ``psrr_nwell_vccdrive.sp``).
     - high
     - The gate drive is returned to VCC at RF.
     - Rows psrr_ac and psrr_switching. Open, parts 4, 5 and 7.
   * - C2
     - No capacitor from VCC to VSS cannot literally hold, because the pass device's n-well and any VCC clamp sit on the substrate. With the drive returned to VCC, 0.5 pF left 21.8 dB and 1 pF 16.6 dB at wcs_cold.
     - medium
     - At most 0.3 pF from VCC to the core's VSS, wells and ESD included. VCC's ESD and rail clamp go to VSSR, and the psrr bench includes the extracted well capacitance.
     - Row psrr_ac. Open, parts 5 and 7.
   * - C3
     - The 100 Ω between VSSR and VSS has no check, because extraction does not model the substrate. A 10 Ω link gave 19.8 dB, 30 Ω 26.4 dB and 100 Ω 33.3 dB at wcs_cold (``psrr_link_vccdrive.sp``).
     - medium
     - No tie, ring or dummy on VSSR, an own check that the VSSR net reaches no Activ, and one psrr run with a 10 Ω link.
     - Row psrr_ac and the receive path's own checks. Open, part 7.
   * - C4
     - A gain-5 loop leaves a static error that moves with the corner. Set at wcs_cold and driven from VSS, it gave VREG of 2.189 V and Q2's Vce of 1.44 V at bcs_hot, and 2.141 V and 1.358 V with the drive from VCC (``op_bcs_hot_*.sp``).
     - high
     - A slow, high-gain path trims the error amplifier's offset so that VREG holds its target at DC.
     - Row hbt_vce at bcs_hot. Open, part 5.
   * - C5
     - VREG's overshoot to about 2.6 V at power-up had no limit. With the core at VREG of 2.6 V, Q2's Vce was 1.94 V at bcs_cold and 2.19 V at bcs_hot (``core_dc_*.sp``).
     - medium
     - Soft start of the pass gate, and the startup bench fails when any HBT Vce exceeds 1.4 V during either ramp.
     - The startup bench. Open, part 5.
   * - C6
     - A clamped sg13_lv pass device is no alternative, because the clamp allows the gate at VCC with VREG low, the 2.61 V source-to-drain case.
     - medium
     - The alternative is dropped.
     - Row lv_terminal on the startup ramps. Open, part 5.
   * - C7
     - "A drive of about 60 Ω" read as a resistor would draw about 18 mA to hold the gate 1.09 V below VCC, which with the core's 9 mA breaks the 20 mA row.
     - medium
     - The rule gives a small-signal output impedance of at most 60 Ω from a follower, whose current (about 0.5 mA) is budgeted.
     - Row supply_current. Open, part 5.
   * - C8
     - The comparator's delay margin is about 25 ps, while in the receive path its supply is about 1.134 V at wcs_cold after the 5 Ω lead and the 200 pF's droop.
     - low
     - The delay bench supplies the comparator at that reduced voltage.
     - Row comparator_delay. Open, part 6.
   * - C9
     - With one 1 nH VSS wire in its ground return, the amplifier's gain at 1 GHz fell from 14.8 to 13.7 dB and its bandwidth to 2.3 to 2.8 GHz, which the sp rows on an ideal ground never see (``core_ac_*.sp``).
     - low
     - The number of VSS wires is chosen with the amplifier and VDD12 together, and the slicing bench prints the receive path's gain at 1 GHz.
     - Row slicing_errors. Open, part 7.
   * - C10
     - A soa bench that runs the startup ramps again would roughly double their time in CI.
     - low
     - The soa bench reads the startup bench's saved transients.
     - CI's total time. Open, part 5.

Repairs found by measuring the primitives
-----------------------------------------

These faults were found after parts 1 to 3 had landed, by computing the primitive figures a second way and by making single-line changes to the own checks to see which ones the tests catch. Each is fixed in the primitives.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - M1
     - The shield isolation rested on Magic's extraction, which couples a sidewall only to its nearest neighbour and so sees no coupling past a grounded side line. The project's cross-section solve gave 1.13 fF between line and aggressor on ``shield_m3_w1_l300_agg`` (Magic 0.014 fF) and 2.05 fF on ``shield_tm1_w4_l500_agg`` (Magic none). With the solved coupling the isolation bench read 54.0 dB and 49.1 dB, below the 60 dB of the specification, where it had printed 71.6 dB and 68.5 dB.
     - high
     - ``acaprim.xsection`` solves the drawn cross-section in the kit's stack, and the isolation bench takes the larger of the extracted and the solved coupling in both of its decks. The shielded line gained a ground cover one metal above the line, joined to the side lines by a third via fence, and the own shield check requires it. The solved coupling is now 0.0005 fF and 0.014 fF, and ``signoff run signoff/primitives.toml`` gives at least 70.2 dB (``shield_m3_w1_l300_agg`` at slow_cold), set by the VSS metal's resistance.
     - ``tests/test_xsection.py`` (parallel plates, series dielectrics, stripline, and Magic on the unshielded pair), ``tests/test_shielded_line.py`` (the larger coupling in both orders, the hand case with a solved coupling, the VSS network against its sheets), the shield check cases ``shield_cover_gap`` and ``shield_no_cover``, the fault ``shield_cover_removed`` (must fail row shield_isolation) and row shield_isolation in ``signoff/primitives.toml``.
   * - M2
     - The guard-ring check counted a ring as closed when its layer covered the device itself. A ptap ring with a gap in its Metal1 and a top-level Metal1 box over the device was reported closed on Metal1.
     - high
     - The ring is the polygon of tie Activ whose hole holds the device, and every other layer is closed only when free space from the cell's edge cannot reach the inside of that hole.
     - ``tests/test_checks.py``, cases ``guard_ptap_gap_metal1_over_device``, ``guard_ptap_gap_metal1_strap`` (both must fail), ``guard_ptap_gap_metal1_bridged`` and ``guard_ptap_metal1_over_device`` (both must pass).
   * - M3
     - ``rppd_410r_w0p5`` read 0.24 % extracted but -2.69 % on the kit's model with the drawn l and w, because the length was sized to Magic's 15 Ω for the single contact cut of a 0.5 µm head while the model card counts 9 Ω. Nothing is counted twice, because the model's postsim form drops exactly the card's contact share.
     - medium
     - The rppd bench simulates the schematic netlist beside the extracted one and reports the larger error, and the length is sized to the mean of both views. The 410 Ω cell now reads 1.48 % extracted and -1.45 % in the schematic.
     - ``tests/test_rppd_model.py`` (the worse view in both orders, the formulas against ngspice, both views of every size) and row rppd_value.
   * - M4
     - ``guard_ring`` accepted ``diode=False`` and then wrote a subcircuit without a device, which the sign-off LVS refuses. Four rings drawn with legal parameters (seed 1225) were DRC clean and none passed LVS.
     - medium
     - A ring drawn as its own cell must hold its antenna diode, and ``diode=False`` is refused with an error that points to ``ring()`` for rings drawn inside another cell.
     - ``tests/test_guard_ring.py::test_cell_without_diode_refused`` for ptap and ntap.

Supply-form study and the chosen form
-------------------------------------

Part 4 drew two supply forms around the sized core (see the guide's page on the wideband amplifier) and ran every amplifier bench on both at the five corners with ``python3 study/supply_forms/run.py``. The regulated form is chosen. It meets every amplifier row at every corner except hbt_vce, and holds the quiescent HBT Vce at 1.15 to 1.27 V, but Q1 and the follower pass 1.4 V for a moment at power-up at the cold corners (1.46 V at wcs_cold, 1.42 V at bcs_cold), so that row stays on ``signoff/pending`` with its best figure. The filtered form misses K at every corner (0.65 to 0.86), Q1's Vce (1.53 to 1.77 V), S11 at wcs_cold and wcs_hot (-9.4 and -9.7 dB) and its own rejection (15.2 to 17.0 dB).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - D1
     - VR followed VCC by 0.25 V/V at wcs_cold (0.11 V/V at tt), so the regulator passed low-frequency ripple straight to VREG. VR was a PMOS copy of the reference into a resistor, with 0.35 V across the PMOS, and the reference's start-up resistor injected a VCC-dependent current.
     - high
     - VR comes from two stacked Vbe multipliers, whose low impedance makes VR nearly independent of the copy's current (0.004 to 0.006 V/V), and the start-up is a transistor that the bias mirror switches off.
     - ``study/supply_forms/run.py``, bench amp_psrr at five corners.
   * - D2
     - The error amplifier's bleed and trim PMOS sat 0.07 to 0.19 V below VCC, in triode, and loaded its output, so its gain was 0.63 where 5 was meant, and the regulator's output impedance was 29 Ω from 1 to 100 MHz.
     - high
     - The pair has unequal halves (W 400 and 200 µm) so that the output half runs at a small current, and the slow path steers tail current past it. With a resistive load and a drop of only 0.07 to 0.25 V, an MOS pair cannot reach a gain of 5 (that would need 38 mS per mA), so the fast path's gain depends on the drop, which the pass device's gate drive sets. A follower on Nx 8 and a pass device of 900 µm widen the drop at the best-case corners (see D3).
     - ``study/supply_forms/loop.py`` at five corners (see D8).
   * - D3
     - K fell to 0.976 at 80 MHz at tt, with S22 at -3.8 dB, because Q2's collector was not a low impedance below about 100 MHz (113 Ω and 7 pF).
     - high
     - The bypass on Q2's collector was raised to 35 pF, which gave K of 1.004 at tt, but K stayed at 0.83 and 0.87 near 40 MHz at bcs_cold and bcs_hot. There the rail's impedance rose to 25 Ω from 17 to 69 MHz, and with an ideal rail K was 1.44. Putting RP and RC2 alone on a 25 Ω rail gave K of 0.19, so Q2's collector current reached IN through the shared rail and RP. The follower moved to Nx 8 and the pass device to 900 µm, which raise the error amplifier's drop and its gain at the best-case corners (the rail's impedance fell to about 11 Ω at bcs_cold), the load to 2.4 kΩ, and the bypass on Q2's collector to 70 pF. K is then at least 1.04 at every corner.
     - Bench sp at five corners.
   * - D4
     - NF at 5 GHz was 5.80 dB at wcs_hot with Q1 on Nx 4.
     - high
     - Q1 is drawn on Nx 8 at the same current, which halves its base resistance. NF is then 4.89 dB at wcs_hot.
     - Bench noise at five corners.
   * - D5
     - With the sp bench's 1 µF DC blocks on the ramps, IN sat at 0.17 V 2 µs after the ramp, Q1 was off with its Vce at 1.80 V, and the supply current read 1.59 times its operating value.
     - medium
     - The startup bench blocks its RF ports with 10 pF. The board's blocks are a case for the datasheet (review finding V6).
     - ``tests/test_amp_benches.py``, startup and soa at tt.
   * - D6
     - A DC sweep of VREG on the core alone puts Q1's Vce at 1.437 V at VREG of 1.52 V (wcs_cold) and 1.406 V (bcs_cold). Every power-up passes through it, so the soa bench reads 1.44 V at wcs_cold and 1.42 V at bcs_cold over the ramps. A larger level shift lowers the peak only to 1.42 V before OUT falls below 0.3 V at bcs_cold.
     - high
     - A start-up switch in the core feeds up to 0.6 mA from VREG into IN until VREG reaches 2.35 Vbe of a detector HBT, so Q1 turns on earlier (guide, Sizing). Over both ramps the soa bench then reads Q1 at 1.351 V (wcs_cold, 10 ns ramp), 1.326 V (bcs_cold) and at most 1.269 V at the other corners. The switch is off at the operating point. Its drain on IN raised NF at 5 GHz by at most 0.007 dB and lowered the bandwidth by at most 0.7 GHz.
     - Bench soa over both ramps at five corners; ``tests/test_amp_sizing.py::test_startup_switch``.
   * - D7
     - After D3, the follower's Vce reached 1.549 V at wcs_cold and 1.505 V at bcs_cold about 0.8 ms into the 1 ms ramp, while the rail was in dropout and the error amplifier pulled the pass gate down. Its quiescent Vce is 0.8 to 1.25 V.
     - high
     - A diode across the error amplifier's load bounds its swing, and an 800 Ω rppd in the follower's collector takes up 0.4 V. The study then gave 1.46 V at wcs_cold and 1.42 V at bcs_cold, because the source-degenerated sink lost most of its current with the pass gate near VSS in dropout. The sink is now a 0.4 mA copy of the reference current under the hv NMOS on VR, and the gate's pull-up returns through the 800 Ω collector resistor, which matters on the 10 ns ramp while the gate slews down with the follower cut off. The soa bench reads the follower at 1.276 V on the 1 ms ramp and 1.342 V on the 10 ns ramp at wcs_cold, at most 1.232 V at the other corners, and 0.73 to 0.92 V at the operating point. The copy follows VCC's ripple on NB, which lowers the amplifier-level rejection at 1 GHz by about 0.1 dB.
     - Bench soa over both ramps at five corners; row hbt_vce on ``signoff/pending``.
   * - D8
     - After D3 and D7 the regulator's loop has less margin: the study's loop break gives a phase margin of 41.5° (wcs_cold) to 64.5° (bcs_hot) and a gain margin of 6.1 to 10.5 dB, where the first cut had 57 to 98° and 12.7 to 24.7 dB. The same study first stopped twice: the packaged operating point at bcs_cold fell back to a transient op with Q2 at 13.9 mA, and the tone of amp_psrr hit "timestep too small" at its first picosecond.
     - medium
     - A transient op now fails any run (``acaprim.bench``), the amplifier's decks set gmin to 1e-10 S, and the tone runs with Gear integration. The loop margin is open: a load-step run of the chosen form with the package is the check to add before layout.
     - ``tests/test_amp_benches.py::test_transient_op_is_a_failed_run``; ``study/supply_forms/loop.py`` at five corners.

The chosen form was then reviewed once by a reviewer who got only the specification, the page on changes to the plan, and a description of the form with its netlist. The reviewer worked the cases through with small ngspice runs, with the bond wires, the 100 Ω VSS-VSSR link and board-returned RF ports in every bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - V1
     - On the 10 ns ramp the soft start was bypassed. Once the bias was up, the pass gate sat about 0.88 V below VCC even with the error amplifier fully off, and at bcs_cold VREG reached 1.90 V at 70 ns while VR was 0.86 V. Q1's Vce peaked at 1.549 V.
     - high
     - The follower's sink is an hv NMOS driven from VR, so the gate stays on its pull-up until the soft start has brought VR up. The peak fell to 1.42 V (bcs_cold) and 1.44 V (wcs_cold), which is the core's own curve (D6).
     - Bench soa over both ramps at five corners.
   * - V2
     - On slow ramps Q1's Vce peaks near 1.66 Vbe while VREG passes 1.41 to 1.70 V: 1.417 V on the 1 ms ramp at wcs_cold.
     - high
     - The start-up switch of D6.
     - Row hbt_vce; the core's DC sweep of VREG.
   * - V3
     - Settling after the 10 ns ramp took 1846 ns at bcs_cold and 2463 ns at bcs_hot, because the slow path's 5 pF charged at 5 µA.
     - medium
     - The slow path integrates onto 1 pF with a 20 µA tail. The startup bench reads 281 to 510 ns.
     - Bench startup at five corners.
   * - V4
     - The slow path was out of range at both wcs corners, where its steering transistor was cut off, and 1 to 4 mA of extra load on VREG moved VREG - VR by up to -20.8 mV at wcs_cold.
     - medium
     - Open. A wider output half brought the steering into range at every corner, but it lowered K at bcs_cold (D3), and with the halves at 2:1 the steering is cut off again at both wcs corners. VREG then stands 4 mV above and 6 mV below VR at wcs_cold and wcs_hot, held by the fast path alone. A slow path that can also add to the drop is needed.
     - The operating point of every bench; a load sweep of VREG is not yet a test.
   * - V5
     - With the package, rejection was 22.4 dB at wcs_cold and fell to 19.1 dB with the 0.3 pF from VCC to VSS that the plan allows, and to 14.4 dB with a 10 Ω link. The 50 pF on VREG resonates with the VSSR wire at 712 MHz.
     - high
     - Open for part 7. Two VSSR wires (0.5 nH, 0.05 Ω) gave 22.3 dB with 0.3 pF in the reviewer's run. The capacitance budget is set from the extracted wells in part 5.
     - Bench amp_psrr (22.8 to 27.2 dB with the 100 Ω link, 14.9 to 22.4 dB with 10 Ω); rows psrr_ac and psrr_switching of the receive path.
   * - V6
     - With board DC blocks (10 nF or more into 50 Ω), IN stays low after the start-up switch opens: Q1 stays off, its Vce rising above 1.4 V towards VREG until the block charges.
     - medium
     - Open for the datasheet.
     - None yet.
   * - V7
     - The OUT sink keeps 95 % of its current only down to 0.27 to 0.30 V, with OUT at 0.36 to 0.39 V, so about -11 dBm of output would push it out of saturation, short of the -3 dBm stretch row.
     - low
     - Open for part 5, where the compression bench runs.
     - Stretch row op1db.
   * - V8
     - The reference spreads from -17.0 % (wcs_hot) to +18.8 % (bcs_cold), inside ±20 % by about 1 %, without mismatch.
     - low
     - None yet.
     - Row reference_alive with mismatch samples in part 5.

The reviewer found no fault in the dropout at 2.375 V (regulation held down to a board VCC of 2.30 V), the sg13_lv terminal voltages (at most 0.685 V over every ramp), the supply current (9.3 to 14.4 mA), start-up at every corner on 10 ns, 10 µs and 1 ms ramps, or the fast loop's stability (66.9° at 238 MHz at wcs_cold). It did not get to mismatch, extracted well and ESD capacitance, the clocked rejection case, brown-out, or noise from the regulator at OUT.

Earlier findings that part 4 covers
-----------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - test or run
   * - R1, F1
     - Bench soa at five corners (Q1's Vce, and the smallest HBT Vce as vce_min_v); ``tests/test_amp_sizing.py`` raises on Vce1 just past 1.4 V.
   * - R2, R7
     - ``study/supply_forms/faults.py`` on the chosen form at tt: RF halved gives 9.95 dB and K of 1.15, RF open leaves S21 below -49 dB, against 13.90 dB for the design.
   * - R3, R10
     - ``tests/test_amp_sizing.py``: gm, S21 and Vce1 against ngspice at tt, and Vbe at -20, 27 and 85 °C against the model.
   * - R5
     - Bench supply and soa (ic_per_emitter_ma) at five corners; the sizing raises on 3 mA per emitter.
   * - R8, H5
     - Bench startup at five corners; ``tests/test_amp_benches.py`` shows that a dead reference fails.
   * - F3
     - Bench sp measures the bandwidth from the gain maximum and K from 10 MHz.
   * - F4
     - Bench noise prints the level-shift pull-up's share of NF (0.13 dB at tt on the first-cut netlist).
   * - H1, H3, S2
     - Bench amp_psrr at five corners with the bond wires, board-returned ports and the VSSR link, beside i_q2_ma and s21_1g_db.
   * - H4, S1
     - Bench soa over the operating point and both ramps, with the listing of every sg13_lv device.

The amplifier's schematic in sign-off
-------------------------------------

Before the amplifier's schematic entered ``signoff/receive_path.toml``, one reviewer was given only the plan, the specification and a description of the change: the schematic held to every amplifier row by the study's benches, the stretch benches compress and twotone, the amplifier-level rejection rows, the new primitives for the pass device, the error amplifier's group, the reference resistor and Q2's decoupling, and coarser maximum steps on the ramps. The reviewer worked its cases by hand and simulated nothing. Its findings follow, with what was done about each. Figures named "sign-off run" come from ``signoff run signoff/receive_path.toml`` on the committed netlist (``doc/amplifier_signoff_table.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - A1
     - The RF benches tie VSSR to ground, so VREG's only decoupling returns ideally. Through a 1 nH VSSR wire, VREG would see 29 Ω to die VSS at 5 GHz and 53 Ω at 10 GHz (hand estimate), which could spoil bandwidth, K and NF on a board.
     - high
     - Measured, no change. The sp and noise benches were run once at five corners with their supplies changed to a 1 nH, 0.1 Ω VSSR wire and a 100 Ω or open link (a scratch copy, not committed). S21 moved by at most 0.01 dB, the bandwidth by at most 0.3 GHz, NF by at most 0.01 dB, and K not at all (1.042 at bcs_cold either way). The cross-check could not be read in that set-up, because both copies of the amplifier shared the wire.
     - Open: the extracted benches of part 5 should repeat the case.
   * - A2
     - Nothing in sign-off measures the regulator's own loop, and the bond wires resonate with the 50 pF near 2 GHz, where K and det S at the RF ports cannot see an unstable inner loop.
     - high
     - Partly. ``study/supply_forms/loop.py`` gives 41.5° to 64.5° of phase margin and 6.1 to 10.5 dB of gain margin at five corners, without the wires (D8).
     - Open: a loop bench with the wires in sign-off.
   * - A3
     - The rejection bench held no capacitance from die VCC to die VSS, although the layout may hold 0.3 pF, and that path alone gives about 29 dB at 0.97 GHz.
     - high
     - Bench amp_psrr now holds 0.3 pF from die VCC to die VSS and prints the rejection without it beside. Both rejection rows then miss at wcs_cold: 19.42 dB at 1 GHz by ``.ac`` (22.30 dB without the capacitance) and 19.90 dB for the tone, with the start-up switch of B7, as V5 found.
     - Rows amp_psrr_ac/schematic and amp_psrr_tone/schematic, on ``signoff/pending`` with their figures.
   * - A4
     - A fixed 100 Ω link from VSS to VSSR cannot be drawn: every ptap joins one p-well in the kit's LVS unless DigiSub splits it, and with no tie on VSSR the link is open.
     - high
     - None yet. A1 shows sp and noise alike with the link at 100 Ω and open.
     - Open for the layout: the nets of every ring, dummy and bulk terminal of the regulator, and the rejection bench at both link values.
   * - A5
     - Mismatch samples could all be equal, and they run at one corner only.
     - medium
     - The 10 samples of supply_current load the kit's mismatch sections (signoff) and read 11.42 to 11.75 mA at tt, so mismatch acts; signoff refuses equal samples. Because signoff draws samples at the typical corner only, the project's row supply_current_corners holds the nominal current at every corner (9.15 to 14.21 mA). The slow path's trim range under mismatch is not printed.
     - Rows supply_current and supply_current_corners; the trim range stays open with V4.
   * - A6
     - A reference dead in the operating point would pass the startup rows, which compare the ramps' ends with the operating point.
     - medium
     - Already so: reference_alive divides by the design value (``acaprim.amp.regulator.REFERENCE_AMPS``), and every operating-point bench fails below half of it.
     - ``tests/test_amp_benches.py::test_dead_reference_fails``.
   * - A7
     - The settling rule and the ramps' length were not stated.
     - medium
     - settle_ns is taken at the last exit from the 2 % band, and a band not held at the end fails. The ramps' maximum steps were raised from 5 ps to 20 ps (10 ns ramp) and from 10 ns to 100 ns (1 ms ramp). At five corners every startup and soa figure agreed with the 5 ps run of ``study/supply_forms/results.csv`` within 0.005 ns of settling and 20 µV of Vce, and the ramps took 76 to 96 s a corner instead of 336 to 385 s.
     - ``tests/test_amp_benches.py`` (settling in both orders); rows startup and hbt_vce.
   * - A8
     - soa mixes quiescent and ramp values, and could miss the regulator's HBTs.
     - medium
     - Kept on purpose: vce_max_v is the larger of both, which is stricter than the row's quiescent wording, and the listing prints each HBT's quiescent and ramp Vce. Every npn13G2 of the netlist is walked, the regulator's included.
     - Row hbt_vce; a DC sweep of VCC over its range is not run.
   * - A9
     - The ramps' cache key missed the deck, and two benches at once could both run the ramps or read half a file.
     - medium
     - The key now holds the ramp decks' text, and the netlist and header without comments (signoff heads each bench's copy with its name). The first bench takes a lock and runs the ramps, the other waits and reads them; files are written by rename.
     - ``tests/test_amp_benches.py`` (two benches at once run the ramps once; the key follows the deck and ignores the name).
   * - A10
     - A dead follower could pass the rejection rows.
     - medium
     - amp_psrr prints Q2's collector current and the packaged S21 beside the rejection (3.95 mA and 11.96 dB at wcs_cold), but does not fail on them.
     - Open.
   * - A11
     - A 20 dB amplifier-level limit leaves nothing for the comparator, and the tone's amplitude was not stated.
     - medium
     - The rows keep 20 dB, because with the 0.3 pF even 20 dB is missed at the wcs corners. The comparator's share is held by the receive path's psrr rows. The tone is 20 mV, and the ``.ac`` has 20 points a decade.
     - Rows amp_psrr_ac and amp_psrr_tone; a 50 mV tone is not run.
   * - A12
     - The time budget did not add up.
     - medium
     - Measured on 2 cores (R9): the receive path configuration 322 to 361 s, the primitives 141 s; times of each bench in the closing note of part 5.
     - CI's total, read at each review.
   * - A13
     - The kit's cap_cmim has no inductance, so the 50 and 70 pF arrays' self-resonance is seen nowhere.
     - medium
     - None yet. cmim_70p is one row of 13 units (803 µm by 62 µm), which LVS requires for the amplifier's 13 units.
     - Open for the layout.
   * - A14
     - A 2:1:1 group of four units has no common centroid.
     - medium
     - pair_hvn_ea uses 16 units of 50 µm in the order ABCAABCAACBAACBA with end dummies; the generator refuses an order that is not symmetric.
     - ``tests/test_mos_pair.py``.
   * - A15
     - VREG at 2.5 Vbe leaves less headroom at wcs_cold than the plan's 0.28 V.
     - medium
     - The supply bench prints VREG and its drop below VCC at every corner; no limit is set on it.
     - Open.
   * - A16
     - IM3 near the default tolerances, and slow states during the compression sweep.
     - low
     - twotone runs at -35 dBm a tone, where IM3 rose 3.2 dB per dB and reltol 1e-4 moved OIP3 by 0.14 dB at -40 dBm; compress uses 50 pF blocks, and 20 ns segments moved OP1dB by 0.03 dB. Both agree with a cubic stand-in within 0.05 dB.
     - ``tests/test_amp_stretch.py``.
   * - A17
     - LU.a is checked only in the kit's maximal deck, and a large pass device with an outer ring alone would break it.
     - low
     - pass_hvp_w900 has a bulk tie under each of its three rows inside its ntap ring. The own checks do not judge LU.a.
     - Open: LU.a in the own checks.
   * - A18
     - RF halved could be planted on the schematic before the layout.
     - low
     - The fault feedback_halved_schematic writes RF at half its value and fails s21_1g/schematic; the layout's two faults stay on ``signoff/pending``.
     - ``[[fault]]`` feedback_halved_schematic in ``signoff/receive_path.toml``.

The start-up switch and the follower's sink
-------------------------------------------

Rows D6 and D7 were closed by a start-up switch into IN and a current-source sink under the follower. Four attempts before it were recorded (a clamp moved to the follower's collector, the switch with the pull-up on VCC, a smaller sink with a larger collector resistor, and a delayed sink gate), each missing 1.4 V or the loop's margin. The change was reviewed by one reviewer who got only the plan, the specification and a description of the change with its figures. The reviewer ran a sketch of the switch and its detector alone on an ideal VREG at the five corners, two crossings and one mismatch case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - B1
     - A brown-out skips the soft start. If VCC dips while the reference stays alive and comes back within 10 ns, VR is still charged, so the pass gate is driven low at full VCC, and the follower's Vce would reach about 1.65 V at wcs_cold and 1.9 V at bcs_cold (hand estimate).
     - medium
     - None yet. A discharge of VR from a VCC detector is the likely fix.
     - Open: dips to 1.5, 1.8 and 2.1 V of 50 ns to 10 µs in the startup bench.
   * - B2
     - Only 10 ns and 1 ms ramps are run, while the soft start (80 ns) and the switch's gate node (40 to 60 ns) act near 100 ns, with 49 mV of Vce margin.
     - medium
     - None yet.
     - Open: ramps of 30 ns, 100 ns, 300 ns and 3 µs.
   * - B3
     - The detector XQD reaches 1.321 V at bcs_cold on the 10 ns ramp (sign-off run); a slow-HBT, fast-MOS crossing adds about 29 mV in the sketch.
     - low
     - None yet; every HBT is listed by soa at the five corners.
     - Row hbt_vce; crossings in part 9.
   * - B4
     - RI carries about 0.55 mA during start-up, where the density check reads only the operating point; at 0.5 µm it would run at 1.1 mA/µm.
     - low
     - RI is drawn 1 µm wide, so about 0.55 mA/µm.
     - Not checked over the ramps.
   * - B5
     - If the follower's sink copies were sg13_lv, their drains could exceed 1.32 V before VR rises.
     - medium if lv
     - They are sg13_hv units of the bias mirror.
     - Netlist; row lv_terminal lists every sg13_lv device over both ramps.
   * - B6
     - The regulator's loop keeps a gain margin of 5.97 dB and a phase margin of 42.3° on the schematic, and no row holds it; extraction may cost about 1 dB.
     - medium
     - None yet (as D8 and A2).
     - Open: the loop bench after extraction.
   * - B7
     - The amplifier's rejection already misses 20 dB at 1 GHz at wcs_cold, and the sink copies make it about 0.1 dB worse.
     - high
     - Not caused by the change; the row stays on ``signoff/pending`` (A3, V5).
     - Rows amp_psrr_ac and amp_psrr_tone.
   * - B8
     - VREG at wcs_cold leaves about 0.31 V of headroom against a dropout of about 0.28 V (sketch); ripple troughs could push the pass device out of saturation.
     - medium
     - The supply bench prints VREG and its drop below VCC; no limit is set (A15).
     - Open.
   * - B9
     - In dropout, the switch and the core hold each other in a bistable band of about 2.19 to 2.23 V of VCC at wcs_cold, about 150 mV below the specification's lowest supply.
     - low
     - None needed inside the supply range.
     - Not run.
   * - B10
     - The change gave no settling time, start-up state, reference check or mismatch samples.
     - medium
     - The sign-off run on the changed netlist gives them (``doc/amplifier_signoff_table.rst``).
     - Rows startup, startup_state, reference_alive, supply_current.
   * - B11
     - The switch adds about 11 fF on IN before any wiring, and K is only 1.04 at bcs_cold.
     - low
     - Its drain is placed next to Q1's base (layout).
     - Row k_min after extraction.

The reviewer found the switch off at every operating point, both crossings and the mismatch case (at most 5.3 nA at bcs_hot, about 3 ppm of the level shift), the threshold insensitive to resistor corners and mismatch, no second stable state inside the supply range, the added noise near 0.001 dB at 5 GHz, and the opened-via fault still caught by S21.

The amplifier's layout
----------------------

These findings came from drawing and extracting the amplifier, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - L1
     - After extraction S21 at 1 GHz fell to 11.30 dB (wcs_hot) and 11.34 dB (bcs_hot), and NF at 5 GHz rose to 5.49 dB (wcs_hot). Shorting the wire resistors of one net at a time in the extracted netlist at tt showed the cause: S21 rose from 12.14 to 13.04 dB with Q1's emitter net shorted and to 13.55 dB with VSS shorted (13.84 dB with capacitance only). Routed on 3 µm of Metal3 and Metal4, the emitter net held 3.5 Ω, and RE1's ground heads lay 3.8 to 9.1 Ω from the VSS pad, in series with RE1's 9.5 Ω.
     - high
     - Q1's emitter plate now reaches RE1's heads over a Metal5 sheet as wide as the heads, and RE1's ground heads reach the VSS pad, which now stands under RE1, over a 20 µm TopMetal1 spine that crosses the sink (``acaprim.amp.layout``). With the sizing of that time (Q1 on Nx 8), S21 was then met after extraction at every corner (12.08 dB at wcs_hot, 12.21 dB at bcs_hot). NF stayed missed at 5.27 dB at wcs_hot against 4.92 dB on the schematic; what remains lies in the extraction of the devices' own terminals (L8), and the change of sizing in L11 meets it.
     - ``signoff/amplifier_layout.toml`` (rows s21_1g and the others of sp); ``study/extracted/results.md`` for NF; row nf_5g on ``signoff/pending``; ``tests/test_amp_top.py::test_emitter_sheet_and_ground_spine``.
   * - L2
     - On the extracted netlist the sp bench took 89 to 301 s a corner, amp_psrr 638 s, and a startup run had not ended its first ramp after 14 minutes, so the amplifier's rows on the extracted netlist did not fit CI's 30 minutes.
     - high
     - ngspice's KLU solver (``acaprim.amp.benchkit``) takes sp from 109 to 24 s at tt on one core, and the ramps' larger steps (L6) take soa with both ramps to 58 to 79 s a corner. The sp and supply rows, with the supply's 10 mismatch samples, are now held on the extracted netlist in ``signoff/amplifier_layout.toml``. compress (377 to 465 s a corner), twotone (152 to 226 s) and amp_psrr (948 to 1149 s, sparse solver) still do not fit (the study's run on a shared machine), so ``signoff/receive_path.toml`` keeps the schematic for the amplifier, and every row's extracted figure comes from ``study/extracted/run.py``.
     - ``signoff/amplifier_layout.toml``; ``study/extracted/results.md``; the amplifier rows on ``signoff/pending``.
   * - L3
     - The n-wells on VCC (pass device, PMOS units, OTA load) cover 6199 µm² with 635 µm of edge. With the kit's nearest diode model this is about 0.38 pF at 2.5 V, above the 0.3 pF that the rejection bench holds. Magic's extraction gives only 15.9 fF of wiring from VCC to VSS and leaves the junction out. This is an estimate, not a simulation.
     - high
     - None yet.
     - Open: the well capacitance in the rejection bench.
   * - L4
     - In ``mos_pair`` every device's tracks run the whole row, so in the OUT sink the NBIAS and NG tracks lie beside OUT along 155 µm. Tracks over their own units only took OUT from 149 to 126 fF in a scratch build.
     - medium
     - None yet; the change would sign off every pair cell again.
     - Open.
   * - L5
     - The drain tracks of ``mos_pair`` and ``mos_mirror`` are 0.6 µm of Metal2, 1.2 mA at 2 mA/µm, but the core's sink carries 5.9 mA.
     - medium
     - The core straps the sink's output track on 2.5 µm of Metal3.
     - Not checked by a rule.
   * - L6
     - The ramps ran with steps of at most 20 ps (10 ns ramp, 2 µs held) and 100 ns (1 ms ramp), about 100,000 points for the short ramp, which took about 110 s a corner on the schematic and would take some 23 minutes a corner on the extracted netlist.
     - medium
     - Steps of at most 1 ns and 1 µs (``benchkit.RAMPS``). soa and startup were run on the schematic at the five corners with both sets of steps: every figure agreed within 0.8 mV (lv_max at bcs_cold, lower with the larger steps), 0.1 mV on Vce, 1.9 ns of settling time (wcs_cold) and 3.1e-4 on the operating-point ratios. soa fell from about 110 s to 9 s a corner.
     - Rows hbt_vce, lv_terminal, startup and startup_state; the comparison table in the guide (Layout).
   * - L7
     - On the extracted netlist, mismatch sample 2 at tt had no operating point under KLU (singular matrix at a net of the regulator), while the sparse solver converged to 11.24 mA. The rejection bench, with its bond wires, failed on a singular matrix under KLU at tt on the schematic. In CI on ee42120 the sp bench found no operating point under KLU at bcs_hot on the extracted netlist of feedback_halved, which the same sources' run outside CI had caught at 8.97 dB, so the fault's catch failed. ngspice 45 also refuses noise analysis under KLU.
     - medium
     - The noise and rejection benches keep ngspice's sparse solver; sp, compress, twotone and every operating point (supply, soa, startup) run their deck again under it when ngspice fails under KLU (``benchkit.run_deck``); the ramps use KLU (``benchkit.deck(klu=...)``).
     - Row supply_current in ``signoff/amplifier_layout.toml`` (10 samples); ``tests/test_amp_benches.py::test_solver_choice``, ``test_supply_falls_back_to_the_sparse_solver`` and ``test_deck_falls_back_to_the_sparse_solver``; fault feedback_halved in ``signoff/amplifier_layout.toml``.
   * - L8
     - Magic's extraction puts the resistance of each rppd head between its contacts and the body, about 3 Ω at a 10 µm head of RE1 in this netlist, and takes an npn13G2's current out at one of its emitters, 1.4 Ω from Q1's emitter plate. RE1's heads and Q1's emitter still add about 3 Ω to RE1 after the mend of L1. It was not checked whether the kit's rppd model already holds the head resistance; if it does, the extraction counts it twice.
     - medium
     - None in the layout; RE1 sized for the drawn wiring is the remaining remedy.
     - Open.
   * - L9
     - The extraction of a layout that fails LVS keeps only the ports' names, so the benches found no reference (feedback_via_open gave an error, not a missed S21).
     - medium
     - Where no net is named P, the reference is the diode-connected sg13_hv_pmos on VCC whose gate net drives the most PMOS gates (``benchkit.reference_devices``).
     - ``tests/test_amp_benches.py::test_reference_of_an_unnamed_extraction``; fault feedback_via_open in ``signoff/amplifier_layout.toml``.
   * - L10
     - With the extracted rows and the faults' extraction, CI would exceed 30 minutes on 2 cores.
     - medium
     - CI builds the cells beside the unit tests (``.ci/run``, ``make ... BUILT=1``), which build their own cells in scratch folders, and the tests start their three long builds (the amplifier, its core and the routed regulator) when they are collected, so that these run beside the other tests (``tests/conftest.py``, ``Early``).
     - CI's total time, in the closing note of each stop.
   * - L11
     - With the wiring mended (L1), NF at 5 GHz still read 5.27 dB at wcs_hot after extraction, and S21 kept only 0.08 dB there. At wcs_hot on the schematic Q1 made 57 % of the amplifier's output noise at 5 GHz (its base resistance 27.5 %), RE1 18 %, RF 9 % and RL 7 %.
     - high
     - Q1 on Nx 10 at the same 0.55 mA per emitter (5.5 mA), which lowers its base resistance, and the sizing's S21 target raised from 14.3 to 14.8 dB for the extraction's loss. In a copy of the sources with both changes, ``signoff/amplifier_layout.toml`` without its faults gave after extraction S21 12.25 to 13.72 dB, bandwidth 10.87 to 17.83 GHz, K at least 1.133 and the supply current 9.45 to 14.59 mA, and the noise bench gave NF 3.02 to 4.71 dB. The bandwidth's margin at wcs_hot fell from 1.6 to 0.9 GHz.
     - Rows of ``signoff/amplifier_layout.toml``; ``study/extracted/results.md``.
