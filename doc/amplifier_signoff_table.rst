.. Written by doc/signoff_table.py from signoff's values.csv; do not edit.

.. list-table:: Amplifier rows on the schematic, signoff run signoff/receive_path.toml on commit 3e51cdd, 361 s on 2 cores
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
     - 14.34
     - 12.98
     - 14.34
     - 13.06
   * - bandwidth
     - ≥ 10 GHz
     - 25.31
     - 21.46
     - 18.94
     - 33.95
     - 29.29
   * - s21_crosscheck
     - ≤ 0.1 dB
     - 1.915e-06
     - 1.206e-06
     - 2.12e-06
     - 8.956e-07
     - 1.238e-06
   * - nf_5g
     - ≤ 5 dB
     - 3.912
     - 3.71
     - 4.897
     - 3.132
     - 4.283
   * - k_min
     - ≥ 1
     - 1.159
     - 1.239
     - 1.308
     - 1.04
     - 1.112
   * - det_max
     - ≤ 1
     - 0.2059
     - 0.2167
     - 0.2897
     - 0.2496
     - 0.2087
   * - supply_current
     - ≤ 20 mA
     - 11.62 (worst of 10)
     - not run
     - not run
     - not run
     - not run
   * - hbt_vce
     - ≤ 1.4 V
     - 1.352
     - **1.456**
     - 1.271
     - **1.416**
     - 1.247
   * - lv_terminal
     - ≤ 1.32 V
     - 0.465
     - 0.5103
     - 0.4604
     - 0.4955
     - 0.4199
   * - hbt_current
     - ≤ 3 mA
     - 1.056
     - 0.9859
     - 0.8737
     - 1.265
     - 1.11
   * - rppd_density
     - ≤ 1.2 mA/um
     - 0.5573
     - 0.5767
     - 0.4369
     - 0.708
     - 0.5549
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
     - 1 (worst of 3)
     - 1
     - 1
     - 1 (worst of 2)
   * - startup
     - ≤ 1000 ns
     - 379.1
     - 484.2
     - 509.5
     - 280.4
     - 297.7
   * - s11_8g (stretch)
     - ≤ -10 dB
     - -18.77
     - -17.84
     - -13.24
     - -17.06
     - -18.29
   * - op1db (stretch)
     - ≥ -3 dBm
     - **-5.615**
     - **-5.978**
     - **-7.011**
     - **-4.446**
     - **-5.56**
   * - oip3 (stretch)
     - ≥ 5 dBm
     - 9.461
     - 9.101
     - 6.33
     - 11.31
     - 8.358
   * - supply_current_corners
     - ≤ 20 mA
     - 11.49
     - 11.32
     - 9.049
     - 14.14
     - 11.28
   * - amp_psrr_ac
     - ≥ 20 dB
     - 21.14
     - **19.5**
     - 22.88
     - **19.65**
     - 22.19
   * - amp_psrr_tone
     - ≥ 20 dB
     - 21.59
     - **19.98**
     - 23.34
     - 20.12
     - 22.66
