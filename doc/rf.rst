Figures of merit
================

``acaprim.rf`` turns ngspice output into the figures that the amplifier's benches and its datasheet report. Its definitions follow the reference lecture, "High-frequency amplifiers: properties, transistor model and post-layout analysis", sections 1.1 to 1.2, and each function names its equation. Every function fails with ``acaprim.rf.MeasurementError`` rather than return a figure it cannot stand behind: a missing, empty, truncated or garbled file, a NaN, a frequency outside the sweep, a gain that never falls by 3 dB, or tones that are not coherent.

Command
-------

A bench's post script hands figures to ``signoff`` through the command, which prints ``name = value`` and exits with 1 on a failed measurement and 2 on a usage error.

.. code-block:: none

   python3 -m acaprim.rf s21 amp.s2p --at 1e9
   python3 -m acaprim.rf kmin amp.s2p --from 1e7 --to 4e10
   python3 -m acaprim.rf nf noise.txt --source 50 --at 5e9
   python3 -m acaprim.rf tones twotone.txt --f1 1.00e9 --f2 1.01e9 --window 100n 300n

``python3 -m acaprim.rf FIGURE --help`` lists each figure's options.

.. list-table::
   :header-rows: 1

   * - figure
     - input
     - what it gives
   * - ``s21``, ``bandwidth``, ``kmin``, ``detmax``, ``s11max``
     - Touchstone from ``wrs2p``
     - S21 at a frequency, the -3 dB bandwidth from the gain maximum, the smallest K and the largest \|det S\| over a band with the frequency where each lies, the largest S11 up to a frequency
   * - ``nf``, ``nftotal``
     - ``wrdata`` of ``inoise_spectrum`` or ``inoise_total``
     - NF at a frequency or its largest over a band, or over the whole sweep
   * - ``dcgain``
     - ``wrdata`` of a DC transfer curve
     - the slope between two cursors (eq. 21)
   * - ``tones``, ``compress``
     - ``wrdata`` of a coherent ``.tran``, or a power sweep
     - OIP3 and IIP3 on the worse IM3 side, OP1dB

Conventions
-----------

The noise figure takes the source resistor at 290 K whatever the circuit's temperature. A noise deck therefore gives its source and load resistors ``noisy=0``, and ``acaprim.rf.noise`` adds the source's 4kT0R itself. Note that a matched resistive pad then reads its loss only at 290 K. At 85 °C its own resistors are 358 K, so its noise factor is 1 + (L - 1)·T/T0, and a 6 dB pad reads 6.70 dB (``tests/test_rf_benches.py``). An instance ``temp=`` on a resistor does not hold its noise at that temperature in ngspice 45, so it is not used.

The Touchstone reader takes the option line's words in any order and gives each one left out its default (GHz, MA, R 50). A word that is no option, or an option given twice, fails the file.

Sweeps are read in log frequency and never extrapolated. A ``dec`` sweep whose stop is not on its own grid ends short of the stop (``sp dec 5 10meg 40g`` ends at 39.8 GHz), so a bench that judges a band up to 40 GHz must sweep to a stop that is a grid point, or past it.

Two-tone figures need tones on exact bins of the analysis window, within 10⁻⁶ of a bin. The transient is resampled linearly on a uniform grid over the window, which needs a maximum step of at most a hundredth of the shortest period to keep the error under 0.005 dB. The IM3 verdict compares the smaller fundamental with the larger of the two third-order products.

The hybrid-pi transconductance of eq. 17 takes the model card's emitter and base resistance and, optionally, its knee current. For npn13G2 the card gives re = 7.13·(4/Nx) Ω, rb = 28.9 Ω at Nx 4, and ikf = 9 mA·Nx/4. At 4.5 mA on Nx 4 the form with re alone reads about 17 % above ngspice's terminal gm, because high injection lowers the intrinsic gm by about a quarter. With the knee term it agrees within 2 % at 4.5 mA and at 6.5 mA, so the sizing code uses all three terms (``tests/test_rf.py``).

Checks against known answers
----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - checked against
     - result
   * - Pn, DR, SFDR
     - the lecture's worked example (section 3.5, eqs. 23 to 25) and the pre-layout column of its Table 1
     - -54.46 dBm, 52.96 dB, 40.99 dB, and -52.02 dBm, 51.32 dB, 39.86 dB
   * - DC gain
     - the lecture's cursor values (eqs. 21 and 22)
     - 25.19 and 15.88
   * - K, \|det S\|
     - scikit-rf on the same Touchstone files, written by the test and by ngspice
     - within 1e-9
   * - S21
     - ``sp`` against 2·Vout/Vs from a separately terminated ``.ac`` run in the same deck
     - within 0.01 dB, and a 100 Ω load or a missing factor of 2 is caught
   * - NF
     - a matched 6 dB pad
     - 6.00 dB at 290 K
   * - OIP3, OP1dB
     - a memoryless cubic with a known intercept
     - within 0.1 dB of the closed forms

Note that the text of the lecture's section 3.5 gives OIP3 = 7.03 dBm and IIP3 = -6.16 dBm, while its Table 1 gives a post-layout OIP3 of 6.16 dBm and IIP3 of -7.03 dBm. The tests reproduce eq. 25 with 7.03 dBm, and print the 40.41 dB that Table 1's figure would give.
