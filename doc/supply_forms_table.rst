The table is copied from ``study/supply_forms/results.md``, which ``python3 study/supply_forms/run.py`` writes, on the committed netlists of both forms. The full run took 28 minutes on 2 cores. The amp_psrr bench was run again for both forms with ``--benches amp_psrr`` after its tone moved to Gear integration, and the tables were rebuilt from the stored runs with ``--rewrite``. A figure that misses its row is marked with an asterisk. The rejection is the amplifier-level ``ac_min_db`` of ``benches/amp/amp_psrr.py`` from 1 kHz to 1 GHz with the package and a 100 Ω VSS-VSSR link, marked against 20 dB only as a guide, because the specification's row belongs to the receive path. Q2's current is the same bench's, beside it. The phase margin is ``pm_deg`` of ``study/supply_forms/loop.py``, from a loop break at the error amplifier's VREG input. Every other column is the figure of the bench that signoff will run for that row (``results.md`` names each command).

.. list-table:: Supply forms at five corners (schematic)
   :header-rows: 1

   * - form, corner
     - S21 1 GHz (dB)
     - BW (GHz)
     - K min
     - NF 5 GHz (dB)
     - supply (mA)
     - S11 to 8 GHz (dB)
     - HBT Vce max (V)
     - lv max (V)
     - ref ratio
     - op ratio
     - settle (ns)
     - rejection (dB)
     - Q2 (mA)
     - phase margin (°)
   * - regulated, tt
     - 13.9
     - 25.3
     - 1.16
     - 3.91
     - 11.5
     - -18.8
     - 1.35
     - 0.465
     - 0.997
     - 1.0000 to 1.0001
     - 380.9
     - 25.0
     - 4.22
     - 50.9
   * - regulated, wcs_cold
     - 14.3
     - 21.4
     - 1.24
     - 3.71
     - 11.3
     - -17.8
     - 1.46*
     - 0.51
     - 0.969
     - 1.0000 to 1.0000
     - 484.2
     - 22.8
     - 3.94
     - 41.5
   * - regulated, wcs_hot
     - 13.0
     - 18.9
     - 1.31
     - 4.9
     - 9.04
     - -13.2
     - 1.27
     - 0.46
     - 0.827
     - 1.0000 to 1.0000
     - 509.6
     - 27.2
     - 3.5
     - 47.0
   * - regulated, bcs_cold
     - 14.3
     - 33.9
     - 1.04
     - 3.13
     - 14.1
     - -16.9
     - 1.42*
     - 0.495
     - 1.18
     - 1.0000 to 1.0000
     - 281.5
     - 23.1
     - 5.06
     - 60.5
   * - regulated, bcs_hot
     - 13.1
     - 29.2
     - 1.11
     - 4.28
     - 11.3
     - -18.4
     - 1.25
     - 0.42
     - 1.01
     - 1.0000 to 1.0000
     - 299.4
     - 26.3
     - 4.44
     - 64.5
   * - filtered, tt
     - 14.0
     - 24.4
     - 0.754*
     - 3.88
     - 10.8
     - -11.1
     - 1.63*
     - 1.11
     - 0.997
     - 1.0000 to 1.0000
     - 224.3
     - 15.9*
     - 4.14
     - no loop
   * - filtered, wcs_cold
     - 13.8
     - 20.6
     - 0.767*
     - 3.82
     - 9.03
     - -9.36*
     - 1.63*
     - 1.14
     - 0.969
     - 1.0000 to 1.0000
     - 273.3
     - 15.2*
     - 4.25
     - no loop
   * - filtered, wcs_hot
     - 13.5
     - 18.0
     - 0.859*
     - 4.78
     - 9.11
     - -9.66*
     - 1.53*
     - 1.06
     - 0.827
     - 1.0000 to 1.0000
     - 259.2
     - 15.4*
     - 3.31
     - no loop
   * - filtered, bcs_cold
     - 14.4
     - 33.0
     - 0.653*
     - 3.13
     - 12.9
     - -12.9
     - 1.73*
     - 1.15
     - 1.18
     - 1.0000 to 1.0000
     - 192.4
     - 16.9*
     - 5.05
     - no loop
   * - filtered, bcs_hot
     - 13.9
     - 27.6
     - 0.772*
     - 4.04
     - 13.0
     - -13.4
     - 1.76*
     - 1.03
     - 1.01
     - 1.0000 to 1.0000
     - 183.1
     - 17.0*
     - 3.82
     - no loop

The regulated form's loop has a gain margin of 6.1 to 10.5 dB and crosses unity at 254 to 345 MHz. With a 10 Ω link in place of 100 Ω its rejection falls to 14.9 to 22.4 dB, and the 0.97 GHz tone reads 23.2 to 27.6 dB.

``python3 study/supply_forms/faults.py`` ran the feedback faults on the committed netlist at tt. The design gives S21 of 13.89 dB and K of 1.16. With RF at half its value S21 is 9.94 dB and K is 1.30. With RF open at OUT the gain stays below -49 dB up to 40 GHz, so the sp bench finds no band edge and fails. Both faults fail the 12 dB row without any change to the design.
