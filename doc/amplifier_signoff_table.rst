.. Written by doc/signoff_table.py from signoff's values.csv; do not edit.

.. list-table:: Amplifier rows on the schematic, signoff run signoff/receive_path.toml on commit 9cf93eb, 323 s on 2 cores
   :header-rows: 1

   * - row
     - limit
     - tt
     - wcs_cold
     - wcs_hot
     - bcs_cold
     - bcs_hot
   * - s21_1g
     - ≥ 12 dB
     - 13.89
     - 14.33
     - 12.94
     - 14.38
     - 13.07
   * - bandwidth
     - ≥ 10 GHz
     - 25.47
     - 21.63
     - 19.11
     - 34.04
     - 29.45
   * - s21_crosscheck
     - ≤ 0.1 dB
     - 1.126e-06
     - 1.285e-06
     - 2.549e-06
     - 1.005e-06
     - 1.086e-06
   * - nf_5g
     - ≤ 5 dB
     - 3.912
     - 3.712
     - 4.907
     - 3.124
     - 4.28
   * - k_min
     - ≥ 1
     - 1.16
     - 1.239
     - 1.31
     - 1.039
     - 1.111
   * - det_max
     - ≤ 1
     - 0.2107
     - 0.2207
     - 0.2923
     - 0.2475
     - 0.2093
   * - supply_current
     - ≤ 20 mA
     - 11.71 (worst of 10)
     - not run
     - not run
     - not run
     - not run
   * - hbt_vce
     - ≤ 1.4 V
     - 1.352
     - **1.455**
     - 1.272
     - **1.414**
     - 1.246
   * - lv_terminal
     - ≤ 1.32 V
     - 0.465
     - 0.5103
     - 0.46
     - 0.4938
     - 0.4195
   * - hbt_current
     - ≤ 3 mA
     - 1.056
     - 0.9865
     - 0.8751
     - 1.262
     - 1.109
   * - rppd_density
     - ≤ 1.2 mA/um
     - 0.5575
     - 0.576
     - 0.4375
     - 0.7123
     - 0.5547
   * - reference_alive
     - ≥ 0.5
     - 0.997
     - 0.9691
     - 0.8274
     - 1.185
     - 1.007
   * - startup_state
     - ≥ 0.98 and ≤ 1.02
     - 1 (worst of 3)
     - 1
     - 1
     - 1
     - 1 (worst of 2)
   * - startup
     - ≤ 1000 ns
     - 379.2
     - 484.1
     - 509.4
     - 280.8
     - 297.7
   * - s11_8g (stretch)
     - ≤ -10 dB
     - -18.78
     - -17.9
     - -13.34
     - -17.27
     - -18.25
   * - op1db (stretch)
     - ≥ -3 dBm
     - **-5.615**
     - **-5.974**
     - **-7.01**
     - **-4.458**
     - **-5.562**
   * - oip3 (stretch)
     - ≥ 5 dBm
     - 8.973
     - 9.108
     - 6.337
     - 11.28
     - 8.355
   * - supply_current_corners
     - ≤ 20 mA
     - 11.5
     - 11.33
     - 9.041
     - 14.17
     - 11.29
   * - amp_psrr_ac
     - ≥ 20 dB
     - 21.15
     - **19.52**
     - 22.92
     - **19.63**
     - 22.19
   * - amp_psrr_tone
     - ≥ 20 dB
     - 21.6
     - **19.99**
     - 23.38
     - 20.09
     - 22.66
