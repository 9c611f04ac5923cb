.. written by study/extracted/run.py; do not edit by hand

.. list-table:: Rows on the extracted layout, then on the schematic: the worst value at each corner and its margin
   :header-rows: 1

   * - row
     - limit
     - tt
     - wcs_cold
     - wcs_hot
     - bcs_cold
     - bcs_hot
   * - s21_1g
     - min 12 dB
     - 13.2 (+1.2) | 14.39 (+2.39)
     - 13.63 (+1.63) | 14.83 (+2.83)
     - 12.25 (+0.251) | 13.38 (+1.38)
     - 13.72 (+1.72) | 14.9 (+2.9)
     - 12.38 (+0.377) | 13.54 (+1.54)
   * - bandwidth
     - min 10 GHz
     - 13.93 (+3.93) | 22.06 (+12.1)
     - 12.17 (+2.17) | 18.79 (+8.79)
     - 10.87 (+0.871) | 16.95 (+6.95)
     - 17.83 (+7.83) | 29.07 (+19.1)
     - 15.64 (+5.64) | 25.75 (+15.8)
   * - s21_crosscheck
     - max 0.1 dB
     - 2.021e-06 (+0.1) | 1.086e-06 (+0.1)
     - 1.751e-06 (+0.1) | 2.266e-06 (+0.1)
     - 2.334e-06 (+0.1) | 1.627e-06 (+0.1)
     - 1.495e-06 (+0.1) | 9.843e-07 (+0.1)
     - 2.494e-06 (+0.1) | 1.18e-06 (+0.1)
   * - nf_5g
     - max 5 dB
     - 3.759 (+1.24) | 3.384 (+1.62)
     - 3.53 (+1.47) | 3.2 (+1.8)
     - 4.709 (+0.291) | 4.3 (+0.7)
     - 3.018 (+1.98) | 2.68 (+2.32)
     - 4.154 (+0.846) | 3.726 (+1.27)
   * - k_min
     - min 1
     - 1.248 (+0.248) | 1.18 (+0.18)
     - 1.321 (+0.321) | 1.234 (+0.234)
     - 1.409 (+0.409) | 1.31 (+0.31)
     - 1.133 (+0.133) | 1.059 (+0.0589)
     - 1.207 (+0.207) | 1.13 (+0.13)
   * - det_max
     - max 1
     - 0.3753 (+0.625) | 0.2046 (+0.795)
     - 0.3734 (+0.627) | 0.2212 (+0.779)
     - 0.4049 (+0.595) | 0.2804 (+0.72)
     - 0.3443 (+0.656) | 0.2537 (+0.746)
     - 0.3817 (+0.618) | 0.2093 (+0.791)
   * - supply_current
     - max 20 mA
     - 11.93 (+8.07) | 12.58 (+7.42)
     - 11.84 (+8.16) | 12.39 (+7.61)
     - 9.449 (+10.6) | 9.84 (+10.2)
     - 14.59 (+5.41) | 15.49 (+4.51)
     - 11.6 (+8.4) | 12.28 (+7.72)
   * - hbt_vce
     - max 1.4 V
     - 1.266 (+0.134) | 1.266 (+0.134)
     - 1.335 (+0.0655) | 1.341 (+0.0588)
     - 1.23 (+0.17) | 1.231 (+0.169)
     - 1.305 (+0.0947) | 1.319 (+0.0808)
     - 1.194 (+0.206) | 1.196 (+0.204)
   * - lv_terminal
     - max 1.32 V
     - 0.4787 (+0.841) | 0.4756 (+0.844)
     - 0.5373 (+0.783) | 0.5355 (+0.784)
     - 0.4827 (+0.837) | 0.4783 (+0.842)
     - 0.4657 (+0.854) | 0.4646 (+0.855)
     - 0.4144 (+0.906) | 0.4138 (+0.906)
   * - hbt_current
     - max 3 mA
     - 1.039 (+1.96) | 1.045 (+1.95)
     - 0.9736 (+2.03) | 0.9796 (+2.02)
     - 0.8603 (+2.14) | 0.8693 (+2.13)
     - 1.243 (+1.76) | 1.248 (+1.75)
     - 1.089 (+1.91) | 1.098 (+1.9)
   * - rppd_density
     - max 1.2 mA/um
     - 0.6293 (+0.571) | 0.697 (+0.503)
     - 0.6568 (+0.543) | 0.7136 (+0.486)
     - 0.4705 (+0.73) | 0.5083 (+0.692)
     - 0.7931 (+0.407) | 0.8889 (+0.311)
     - 0.5668 (+0.633) | 0.6358 (+0.564)
   * - reference_alive
     - min 0.5
     - 0.9875 (+0.487) | 0.997 (+0.497)
     - 0.9606 (+0.461) | 0.9691 (+0.469)
     - 0.8203 (+0.32) | 0.8274 (+0.327)
     - 1.172 (+0.672) | 1.185 (+0.685)
     - 0.996 (+0.496) | 1.007 (+0.507)
   * - startup_state
     - min 0.98, max 1.02
     - 1 (+0.02) | 1.005 (+0.0152)
     - 0.9999 (+0.0199) | 1 (+0.0197)
     - 1 (+0.02) | 1 (+0.0199)
     - 1 (+0.0199) | 1 (+0.0198)
     - 1 (+0.02) | 1 (+0.0199)
   * - startup
     - max 1000 ns
     - 387.5 (+613) | 395.9 (+604)
     - 504.7 (+495) | 490.3 (+510)
     - 540.5 (+459) | 522.7 (+477)
     - 636.1 (+364) | 274.7 (+725)
     - 811.7 (+188) | 309.2 (+691)
   * - s11_8g
     - max -10 dB (stretch)
     - -11.13 (+1.13) | -20.14 (+10.1)
     - -10.78 (+0.775) | -18.47 (+8.47)
     - **-8.947 (-1.05)** | -13.59 (+3.59)
     - -13.34 (+3.34) | -16.16 (+6.16)
     - -10.81 (+0.807) | -19.68 (+9.68)
   * - op1db
     - min -3 dBm (stretch)
     - **-5.946 (-2.95)** | **-5.588 (-2.59)**
     - **-6.337 (-3.34)** | **-5.948 (-2.95)**
     - **-7.433 (-4.43)** | **-7.024 (-4.02)**
     - **-4.752 (-1.75)** | **-4.474 (-1.47)**
     - **-5.897 (-2.9)** | **-5.541 (-2.54)**
   * - oip3
     - min 5 dBm (stretch)
     - 8.225 (+3.22) | 8.975 (+3.97)
     - 8.336 (+3.34) | 9.118 (+4.12)
     - 5.65 (+0.65) | 6.318 (+1.32)
     - 10.52 (+5.52) | 11.3 (+6.3)
     - 7.568 (+2.57) | 8.338 (+3.34)
   * - amp_psrr_ac
     - min 20 dB
     - 20.36 (+0.356) | 20.68 (+0.682)
     - **18.97 (-1.03)** | **18.97 (-1.03)**
     - 22.11 (+2.11) | 22.47 (+2.47)
     - **18.85 (-1.15)** | **19.21 (-0.786)**
     - 21.45 (+1.45) | 21.74 (+1.74)
   * - amp_psrr_tone
     - min 20 dB
     - 20.84 (+0.836) | 21.13 (+1.13)
     - **19.46 (-0.539)** | **19.44 (-0.558)**
     - 22.58 (+2.58) | 22.92 (+2.92)
     - **19.36 (-0.642)** | **19.68 (-0.324)**
     - 21.95 (+1.95) | 22.2 (+2.2)
