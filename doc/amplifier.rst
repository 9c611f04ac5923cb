Wideband amplifier
==================

The amplifier is a resistive shunt-feedback common-emitter stage (Q1) followed by an emitter follower (Q2), both npn13G2 of Nx 4, fed from a local regulated rail VREG. Its netlist is written by ``acaprim.amp.cell`` from the sizing in ``acaprim.amp.sizing``, so that a change of target changes every value that depends on it. It is not laid out yet.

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

``python3 -m acaprim.amp.sizing`` prints the sized values and the predictions at the five corners of the specification. The small-signal part uses the hybrid-pi elements of the reference lecture, "High-frequency amplifiers: properties, transistor model and post-layout analysis" (section 1.2, eq. 17), with the card's emitter resistance, base resistance and knee current read from the kit's npn13G2 card, because eq. 17 alone reads 17 % high at 4.5 mA on Nx 4. RF and RL are solved for an S21 of 14.3 dB with an input match, RE1 and the level-shift pull-up RP follow from the DC loop, and RC2 centres Q2's Vce at 1.05 V over the corners. Every resistor is drawn as rppd segments of the sized length. The sizing refuses a result that puts any HBT's Vce above 1.4 V or more than 3 mA through one emitter at any corner, and names the device, the corner and the value.

.. list-table:: Sized values at tt (``python3 -m acaprim.amp.sizing``)
   :header-rows: 1

   * - element
     - value
   * - RF
     - 336 Ω, OUT to IN
   * - RL
     - 143 Ω, VREG to Q1's collector
   * - RE1
     - 9.5 Ω, four parallel segments
   * - RP
     - 663 Ω, VREG to IN (the level shift)
   * - RC2
     - 102 Ω, with 70 pF of cap_cmim to VSS
   * - Q1, Q2
     - npn13G2 of Nx 8 and Nx 4, about 4.4 mA each
   * - OUT sink
     - 5.9 mA, sg13_lv NMOS, 59 units mirrored from NBIAS

The level shift is the current that RP pulls from VREG into IN. It flows through RF towards OUT and drops about 0.6 Vbe, which puts Q1's collector near 1.45 Vbe. Because the regulator makes VREG proportional to a Vbe, this current tracks Vbe, so Q1's Vce stays within 1.4 V when cold and OUT stays above the sink's saturation when hot. The sizing predicts Q1's Vce of 1.15 to 1.28 V and OUT of 0.36 to 0.39 V. Its tests compare the predicted gm, S21 and Q1's Vce with an ngspice operating point and ``sp`` run at tt (0.4 % on gm, 0.4 dB on S21, 0.3 mV on Vce1), and Vbe with the model at -20, 27 and 85 °C.

While VREG rises at power-up, Q1 stays off until IN reaches a Vbe, and its collector follows VREG. Without help, Q1's Vce would peak at about 1.66 Vbe (1.44 V at wcs_cold) while VREG passes 1.4 to 1.7 V. A start-up switch in the core avoids this. An hv PMOS (W 40 µm) with 300 Ω in its source feeds up to about 0.6 mA from VREG into IN, so that Q1 turns on earlier and holds its collector lower. The switch opens when VREG reaches 2.35 times the Vbe of a detector npn13G2 (XQD, Nx 1) on a divider of VREG, whose collector current is mirrored by two hv PMOS onto the switch's gate. VREG settles at 2.5 Vbe, so the switch is off at the operating point and leaves only its drain capacitance on IN. At tt it carries 0.5 mA at 74 % of VREG and less than 1 nA at 95 % (``tests/test_amp_sizing.py``).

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

The RF ports of the startup bench are DC-blocked by 10 pF rather than by the board's 1 µF, because a 1 µF block charges through 50 Ω for about 50 µs and holds Q1 off meanwhile, so the supply current at the end of a ramp would measure the block and not the amplifier. The real board's blocks are a case for the datasheet.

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

The amplifier enters ``signoff/receive_path.toml`` as the cell ``wideband_amp`` with the ports IN, OUT, VCC, VSS and VSSR, and with no layout yet. ``make build`` writes its netlist from the sizing code into ``build/spice/wideband_amp.spice``, and ``signoff`` holds that schematic to every amplifier row at the five corners, as the items ``ROW/schematic``. The rows themselves stay on ``signoff/pending`` until the layout exists. Every bench above is a ``[[bench]]`` of the configuration, supply_current runs its 10 mismatch samples at tt, and the project adds three rows of its own: the supply current at every corner (``supply_current_corners``, because signoff draws the samples at tt only) and the rejection of the packaged amplifier by ``.ac`` and by the 0.97 GHz tone (``amp_psrr_ac`` and ``amp_psrr_tone``, at least 20 dB). The fault ``feedback_halved_schematic`` writes RF at half its value and must fail ``s21_1g/schematic``.

You run it with::

   make build
   signoff run signoff/receive_path.toml

On 2 cores the configuration takes about 5.5 minutes, most of it in the two ramps, which startup and soa share through a cache in ``build/amp_ramps``. The table below is written by ``python3 doc/signoff_table.py --run "..."`` from the run's ``build/signoff/receive_path/spec/values.csv``. Each entry is the worst value at that corner, bold where the row is missed.

.. include:: amplifier_signoff_table.rst

Two rows are missed on the schematic, both the project's own rejection rows. The amplifier-level rejection falls to 19.4 dB at 1 GHz at wcs_cold and 19.6 dB at bcs_cold once the 0.3 pF from die VCC to die VSS is in the bench, against 22.3 dB at wcs_cold without it, and the 0.97 GHz tone reads 19.9 dB at wcs_cold (design review A3, V5 and B7). With the start-up switch every HBT stays within 1.4 V over the operating point and both ramps: Q1 reaches 1.352 V at wcs_cold on the 10 ns ramp, the follower 1.342 V and the detector XQD 1.321 V at bcs_cold. Of the stretch rows, S11 and OIP3 are met and OP1dB is missed.

Layout
------

``make build`` draws ``wideband_amp`` as one cell from the project's primitives (``python3 -m acaprim.amp.amp_layout --out build``). The sizing is turned into a plan under python3 and the cell is drawn under KLayout, so that a change of sizing redraws it. The regulator (``acaprim.amp.regulator_layout``, 376 µm by 236 µm) sits on the left and the core (``acaprim.amp.layout``, 327 µm by 284 µm) on the right, 30 µm apart, with VREG and NBIAS joined across the gap and a ptap ring on VSS around both. Each primitive keeps its own guard ring. The nets are joined by the project's maze router (``acaprim.layout.route``) on Metal3 and Metal4. In the core, Q2 sits directly above Q1 with Q1's collector joined to Q2's base on a short Metal2 bridge, and RF and the level-shift pull-up sit beside Q1. The start-up switch's drain lies under RF's IN end. VSSR joins only CREG's bottom plate and its pad, and VSS is kept from under CREG. The cell is 764.9 µm by 316.1 µm (241,740 µm²).

.. list-table:: Ports of the layout, labelled on Metal4 pads in the top cell
   :header-rows: 1

   * - port
     - pad
   * - IN, OUT
     - 4 µm, at the core's RF side
   * - VCC, VSS
     - 8 µm
   * - VSSR
     - 5 µm, joined only to CREG's bottom plate

``signoff run signoff/amplifier_layout.toml`` holds the cell to the kit's DRC (density excluded), LVS against ``build/spice/wideband_amp.spice`` and extraction with wire resistance (2802 fF and 9611 resistors of wiring), and it plants the two feedback faults, which LVS catches. The own checks run on the cell in ``make checks``.

On the extracted netlist the benches run far slower than on the schematic: the sp bench took 89 to 301 s a corner against 2 s, and an extracted amp_psrr run took 638 s at wcs_cold, while an extracted startup run had not finished its first ramp after 14 minutes. The rows are therefore held to the schematic in ``signoff/receive_path.toml``, and only the supply current is held on the extracted netlist in CI. The table below is from one run of ``signoff/amplifier_layout.toml`` with the sp, noise and supply benches added as rows, on the sources of the commit that added this section. It took 1622 s on 2 cores with the faults.

.. list-table:: Rows on the extracted layout (worst at each corner; the schematic at tt for comparison)
   :header-rows: 1

   * - row
     - limit
     - schematic tt
     - tt
     - wcs_cold
     - wcs_hot
     - bcs_cold
     - bcs_hot
   * - s21_1g (dB)
     - ≥ 12
     - 13.89
     - 12.14
     - 12.57
     - **11.30**
     - 12.59
     - **11.34**
   * - bandwidth (GHz)
     - ≥ 10
     - 25.1
     - 15.2
     - 13.4
     - 11.8
     - 19.5
     - 16.9
   * - s21_crosscheck (dB)
     - ≤ 0.1
     - 1.9e-6
     - 1.9e-6
     - 1.7e-6
     - 1.7e-6
     - 2.2e-6
     - 2.2e-6
   * - nf_5g (dB)
     - ≤ 5
     - 3.92
     - 4.47
     - 4.20
     - **5.49**
     - 3.65
     - 4.92
   * - k_min
     - ≥ 1
     - 1.158
     - 1.271
     - 1.369
     - 1.448
     - 1.157
     - 1.226
   * - det_max
     - ≤ 1
     - 0.234
     - 0.385
     - 0.384
     - 0.409
     - 0.358
     - 0.389
   * - supply_current (mA)
     - ≤ 20
     - 11.57
     - 11.02
     - 10.93
     - 8.80
     - 13.46
     - 10.78
   * - s11_8g (dB, stretch)
     - ≤ -10
     - -18.75
     - -10.04
     - **-9.49**
     - **-8.05**
     - -11.69
     - **-9.66**

Extraction costs 9.9 GHz of bandwidth at tt (25.1 to 15.2 GHz). The extracted wiring puts about 150 fF on OUT, most of it along the sink's 155 µm row, and about 30 fF each on IN and Q1's collector, against a few fF of junction at each node in the schematic, so the poles at OUT and at Q1's collector fall. S21 at 1 GHz falls by 1.75 dB at tt, where capacitance of this size does not act, and the supply current falls by 0.55 mA, so series resistance in Q1's emitter and ground return (RE1 is 9.5 Ω) is the likely cause. That was not checked net by net. S21 and NF miss their rows at the hot corners after extraction, and mending them (shorter and wider emitter and ground wiring, RE1 sized for the drawn wiring, the sink's tracks kept off OUT) is left for the next change of the layout.
