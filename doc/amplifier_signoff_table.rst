.. Written by doc/signoff_table.py from signoff's values.csv; do not edit.

.. list-table:: Amplifier rows on the schematic, signoff run signoff/receive_path.toml on commit ac66406, 445 s on 2 cores shared with other runs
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
     - 25.07
     - 21.32
     - 18.9
     - 33.37
     - 28.88
   * - s21_crosscheck
     - ≤ 0.1 dB
     - 1.829e-06
     - 1.341e-06
     - 2.837e-06
     - 1.061e-06
     - 1.258e-06
   * - nf_5g
     - ≤ 5 dB
     - 3.919
     - 3.718
     - 4.913
     - 3.129
     - 4.287
   * - k_min
     - ≥ 1
     - 1.158
     - 1.239
     - 1.309
     - 1.04
     - 1.108
   * - det_max
     - ≤ 1
     - 0.2341
     - 0.2485
     - 0.3198
     - 0.2473
     - 0.2271
   * - supply_current
     - ≤ 20 mA
     - 11.74 (worst of 10)
     - not run
     - not run
     - not run
     - not run
   * - hbt_vce
     - ≤ 1.4 V
     - 1.269
     - 1.351
     - 1.23
     - 1.325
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
     - 366.6
     - 469.7
     - 501.3
     - 254.7
     - 287.8
   * - s11_8g (stretch)
     - ≤ -10 dB
     - -18.75
     - -17.91
     - -13.37
     - -17.26
     - -18.16
   * - op1db (stretch)
     - ≥ -3 dBm
     - **-5.646**
     - **-6.02**
     - **-7.027**
     - **-4.493**
     - **-5.574**
   * - oip3 (stretch)
     - ≥ 5 dBm
     - 9.043
     - 9.167
     - 6.415
     - 11.35
     - 8.378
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
     - **19.42**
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
