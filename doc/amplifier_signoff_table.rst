.. Written by doc/signoff_table.py from signoff's values.csv; do not edit.

.. list-table:: Amplifier rows on the schematic, signoff run signoff/receive_path.toml on the sources of commit 9137d20, 395 s on 2 cores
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
     - 12.95
     - 14.38
     - 13.07
   * - bandwidth
     - ≥ 10 GHz
     - 24.85
     - 21.14
     - 18.72
     - 33.13
     - 28.67
   * - s21_crosscheck
     - ≤ 0.1 dB
     - 2.336e-06
     - 1.618e-06
     - 2.201e-06
     - 1.311e-06
     - 1.625e-06
   * - nf_5g
     - ≤ 5 dB
     - 3.926
     - 3.726
     - 4.923
     - 3.135
     - 4.294
   * - k_min
     - ≥ 1
     - 1.158
     - 1.239
     - 1.309
     - 1.04
     - 1.108
   * - det_max
     - ≤ 1
     - 0.217
     - 0.2299
     - 0.2993
     - 0.2473
     - 0.2115
   * - supply_current
     - ≤ 20 mA
     - 11.74 (worst of 10)
     - not run
     - not run
     - not run
     - not run
   * - hbt_vce
     - ≤ 1.4 V
     - 1.267
     - 1.343
     - 1.231
     - 1.32
     - 1.196
   * - lv_terminal
     - ≤ 1.32 V
     - 0.4759
     - 0.536
     - 0.4784
     - 0.4653
     - 0.4143
   * - hbt_current
     - ≤ 3 mA
     - 1.055
     - 0.9864
     - 0.8743
     - 1.262
     - 1.109
   * - rppd_density
     - ≤ 1.2 mA/um
     - 0.5575
     - 0.5763
     - 0.4372
     - 0.7122
     - 0.5546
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
     - 1 (worst of 2)
     - 1 (worst of 2)
     - 1 (worst of 2)
     - 1 (worst of 2)
   * - startup
     - ≤ 1000 ns
     - 365.5
     - 468
     - 501.1
     - 248.1
     - 287.3
   * - s11_8g (stretch)
     - ≤ -10 dB
     - -18.75
     - -17.91
     - -13.37
     - -17.26
     - -18.16
   * - op1db (stretch)
     - ≥ -3 dBm
     - **-5.616**
     - **-5.975**
     - **-7.013**
     - **-4.458**
     - **-5.563**
   * - oip3 (stretch)
     - ≥ 5 dBm
     - 8.997
     - 9.134
     - 6.345
     - 11.34
     - 8.358
   * - supply_current_corners
     - ≤ 20 mA
     - 11.57
     - 11.39
     - 9.149
     - 14.21
     - 11.37
   * - amp_psrr_ac
     - ≥ 20 dB
     - 21
     - **19.43**
     - 22.73
     - **19.55**
     - 22
   * - amp_psrr_tone
     - ≥ 20 dB
     - 21.45
     - **19.9**
     - 23.17
     - 20.01
     - 22.46
