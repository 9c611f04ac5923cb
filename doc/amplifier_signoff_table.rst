.. Written by doc/signoff_table.py from signoff's values.csv; do not edit.

.. list-table:: Amplifier rows on the schematic, signoff run signoff/receive_path.toml on the sources of the commit that adds this table (Q1 on Nx 10), 102 s of benches on 6 cores shared with other runs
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
     - 14.39
     - 14.83
     - 13.38
     - 14.9
     - 13.54
   * - bandwidth
     - ≥ 10 GHz
     - 22.06
     - 18.79
     - 16.95
     - 29.07
     - 25.75
   * - s21_crosscheck
     - ≤ 0.1 dB
     - 1.086e-06
     - 2.266e-06
     - 1.627e-06
     - 9.843e-07
     - 1.18e-06
   * - nf_5g
     - ≤ 5 dB
     - 3.384
     - 3.2
     - 4.3
     - 2.68
     - 3.726
   * - k_min
     - ≥ 1
     - 1.18
     - 1.234
     - 1.31
     - 1.059
     - 1.13
   * - det_max
     - ≤ 1
     - 0.2046
     - 0.2212
     - 0.2804
     - 0.2537
     - 0.2093
   * - supply_current
     - ≤ 20 mA
     - 12.86 (worst of 10)
     - not run
     - not run
     - not run
     - not run
   * - hbt_vce
     - ≤ 1.4 V
     - 1.266
     - 1.341
     - 1.231
     - 1.319
     - 1.196
   * - lv_terminal
     - ≤ 1.32 V
     - 0.4756
     - 0.5355
     - 0.4783
     - 0.4646
     - 0.4138
   * - hbt_current
     - ≤ 3 mA
     - 1.045
     - 0.9796
     - 0.8693
     - 1.248
     - 1.098
   * - rppd_density
     - ≤ 1.2 mA/um
     - 0.697
     - 0.7136
     - 0.5083
     - 0.8889
     - 0.6358
   * - reference_alive
     - ≥ 0.5
     - 0.997
     - 0.9691
     - 0.8274
     - 1.185
     - 1.007
   * - startup_state
     - ≥ 0.98 and ≤ 1.02
     - 1.005 (worst of 3)
     - 1 (worst of 3)
     - 1 (worst of 2)
     - 1 (worst of 2)
     - 1 (worst of 3)
   * - startup
     - ≤ 1000 ns
     - 395.9
     - 490.3
     - 522.7
     - 274.7
     - 309.2
   * - s11_8g (stretch)
     - ≤ -10 dB
     - -20.14
     - -18.47
     - -13.59
     - -16.16
     - -19.68
   * - op1db (stretch)
     - ≥ -3 dBm
     - **-5.588**
     - **-5.948**
     - **-7.024**
     - **-4.474**
     - **-5.541**
   * - oip3 (stretch)
     - ≥ 5 dBm
     - 8.975
     - 9.118
     - 6.318
     - 11.3
     - 8.338
   * - supply_current_corners
     - ≤ 20 mA
     - 12.58
     - 12.39
     - 9.84
     - 15.49
     - 12.28
   * - amp_psrr_ac
     - ≥ 20 dB
     - 20.68
     - **18.97**
     - 22.47
     - **19.21**
     - 21.74
   * - amp_psrr_tone
     - ≥ 20 dB
     - 21.13
     - **19.44**
     - 22.92
     - **19.68**
     - 22.2
