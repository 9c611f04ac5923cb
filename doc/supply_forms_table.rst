The regulated form's sp, noise and supply figures below were made with the committed netlist (Q1 on Nx 8, 35 pF on Q2's collector) by ``benches/amp/sp.py``, ``noise.py`` and ``supply.py`` under a signoff-style environment at each corner. Its soa, startup, amp_psrr and loop figures, and every figure of the filtered form, come from one run of ``python3 study/supply_forms/run.py``, which began before Q1 was moved from Nx 4 to Nx 8 and the bypass from 7 to 35 pF, so they belong to that earlier core. The filtered form's soa and startup benches at bcs_hot had not finished in that run and are marked as not run. A figure that misses its row is marked with an asterisk.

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
     - rejection (dB), Q2 (mA)
     - phase margin (°)
   * - regulated, tt
     - 13.90
     - 25.2
     - 1.027
     - 3.91
     - 11.50
     - -15.9
     - 1.36
     - 0.47
     - 0.997
     - 1.000
     - 722
     - 23.4, 4.25
     - 74.9
   * - regulated, wcs_cold
     - 14.37
     - 21.5
     - 1.175
     - 3.70
     - 11.41
     - -16.8
     - 1.44*
     - 0.51
     - 0.969
     - 0.997 to 1.004
     - 472
     - 21.7, 3.94
     - 56.7
   * - regulated, wcs_hot
     - 13.02
     - 18.8
     - 1.186
     - 4.89
     - 9.11
     - -11.9
     - 1.29
     - 0.46
     - 0.827
     - 1.000 to 1.001
     - 462
     - 25.7, 3.54
     - 67.0
   * - regulated, bcs_cold
     - 14.35
     - 33.6
     - 0.834*
     - 3.13
     - 14.15
     - -15.6
     - 1.42*
     - 0.50
     - 1.185
     - 1.000
     - 404
     - 21.4, 5.03
     - 86.9
   * - regulated, bcs_hot
     - 13.07
     - 28.7
     - 0.868*
     - 4.28
     - 11.29
     - -12.9
     - 1.26
     - 0.43
     - 1.007
     - 1.000
     - 476
     - 24.6, 4.49
     - 97.9
   * - filtered, tt
     - 14.05
     - 34.1
     - 0.678*
     - 4.60
     - 10.88
     - -9.6*
     - 1.68*
     - 1.13
     - 0.997
     - 1.000
     - 216
     - 15.5*, 4.17
     - no loop
   * - filtered, wcs_cold
     - 13.65
     - 29.3
     - 0.703*
     - 4.68
     - 9.08
     - -7.5*
     - 1.72*
     - 1.16
     - 0.969
     - 1.000
     - 263
     - 14.7*, 4.30
     - no loop
   * - filtered, wcs_hot
     - 13.33
     - 25.1
     - 0.806*
     - 5.68*
     - 9.13
     - -7.9*
     - 1.59*
     - 1.08
     - 0.827
     - 1.000
     - 248
     - 15.0*, 3.36
     - no loop
   * - filtered, bcs_cold
     - 14.58
     - 46.6
     - 0.564*
     - 3.64
     - 13.02
     - -12.3
     - 1.79*
     - 1.16
     - 1.185
     - 1.000
     - 186
     - 16.6*, 5.04
     - no loop
   * - filtered, bcs_hot
     - 14.12
     - 37.6
     - 0.688*
     - 4.62
     - 13.02
     - -12.7
     - not run
     - not run
     - not run
     - not run
     - not run
     - 16.9*, 3.81
     - no loop

The rejection column is the amplifier-level ``ac_min_db`` of ``benches/amp/amp_psrr.py`` from 1 kHz to 1 GHz with the package and a 100 Ω VSS-VSSR link. The specification's 20 dB row belongs to the receive path and is measured there, so the column is marked against 20 dB only as a guide. The phase margin is ``pm_deg`` of ``study/supply_forms/loop.py``, from a loop break at the error amplifier's VREG input. ``python3 study/supply_forms/faults.py`` ran the feedback faults on the committed netlist at tt: the design gives S21 of 13.90 dB and K of 1.03, RF at half its value gives 9.95 dB and K of 1.15, and with RF open at OUT the gain stays below -49 dB up to 40 GHz, so the sp bench finds no band edge and fails. Both fail the 12 dB row without any change to the design.
