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
     - 13.01 (+1.01) | 13.89 (+1.89)
     - 13.44 (+1.44) | 14.33 (+2.33)
     - 12.08 (+0.0841) | 12.95 (+0.947)
     - 13.53 (+1.53) | 14.38 (+2.38)
     - 12.21 (+0.206) | 13.07 (+1.07)
   * - bandwidth
     - min 10 GHz
     - 14.97 (+4.97) | 24.85 (+14.9)
     - 13.05 (+3.05) | 21.14 (+11.1)
     - 11.59 (+1.59) | 18.72 (+8.72)
     - 19.24 (+9.24) | 33.13 (+23.1)
     - 16.75 (+6.75) | 28.67 (+18.7)
   * - s21_crosscheck
     - max 0.1 dB
     - 2.229e-06 (+0.1) | 1.198e-06 (+0.1)
     - 1.82e-06 (+0.1) | 1.353e-06 (+0.1)
     - 1.975e-06 (+0.1) | 2.817e-06 (+0.1)
     - 2.141e-06 (+0.1) | 1.161e-06 (+0.1)
     - 1.589e-06 (+0.1) | 1.909e-06 (+0.1)
   * - nf_5g
     - max 5 dB
     - 4.251 (+0.749) | 3.926 (+1.07)
     - 4.011 (+0.989) | 3.726 (+1.27)
     - **5.269 (-0.269)** | 4.923 (+0.0774)
     - 3.434 (+1.57) | 3.135 (+1.87)
     - 4.664 (+0.336) | 4.294 (+0.706)
   * - k_min
     - min 1
     - 1.209 (+0.209) | 1.158 (+0.158)
     - 1.303 (+0.303) | 1.239 (+0.239)
     - 1.384 (+0.384) | 1.309 (+0.309)
     - 1.096 (+0.0956) | 1.04 (+0.0402)
     - 1.166 (+0.166) | 1.108 (+0.108)
   * - det_max
     - max 1
     - 0.3833 (+0.617) | 0.217 (+0.783)
     - 0.3833 (+0.617) | 0.2299 (+0.77)
     - 0.4124 (+0.588) | 0.2993 (+0.701)
     - 0.3495 (+0.651) | 0.2473 (+0.753)
     - 0.3867 (+0.613) | 0.2115 (+0.789)
   * - supply_current
     - max 20 mA
     - 11.07 (+8.93) | 11.57 (+8.43)
     - 10.97 (+9.03) | 11.39 (+8.61)
     - 8.84 (+11.2) | 9.149 (+10.9)
     - 13.52 (+6.48) | 14.21 (+5.79)
     - 10.85 (+9.15) | 11.37 (+8.63)
   * - hbt_vce
     - max 1.4 V
     - 1.265 (+0.135) | 1.267 (+0.133)
     - 1.337 (+0.0629) | 1.343 (+0.0568)
     - 1.229 (+0.171) | 1.231 (+0.169)
     - 1.308 (+0.0922) | 1.32 (+0.0796)
     - 1.194 (+0.206) | 1.196 (+0.204)
   * - lv_terminal
     - max 1.32 V
     - 0.4786 (+0.841) | 0.4755 (+0.844)
     - 0.5372 (+0.783) | 0.5355 (+0.785)
     - 0.4827 (+0.837) | 0.4782 (+0.842)
     - 0.4656 (+0.854) | 0.4645 (+0.855)
     - 0.4143 (+0.906) | 0.4137 (+0.906)
   * - hbt_current
     - max 3 mA
     - 1.047 (+1.95) | 1.055 (+1.94)
     - 0.9779 (+2.02) | 0.9864 (+2.01)
     - 0.8645 (+2.14) | 0.8743 (+2.13)
     - 1.253 (+1.75) | 1.262 (+1.74)
     - 1.098 (+1.9) | 1.109 (+1.89)
   * - rppd_density
     - max 1.2 mA/um
     - 0.5235 (+0.677) | 0.5575 (+0.642)
     - 0.537 (+0.663) | 0.5763 (+0.624)
     - 0.4322 (+0.768) | 0.4372 (+0.763)
     - 0.6448 (+0.555) | 0.7122 (+0.488)
     - 0.5489 (+0.651) | 0.5546 (+0.645)
   * - reference_alive
     - min 0.5
     - 0.9875 (+0.488) | 0.997 (+0.497)
     - 0.9607 (+0.461) | 0.9691 (+0.469)
     - 0.8203 (+0.32) | 0.8274 (+0.327)
     - 1.172 (+0.672) | 1.185 (+0.685)
     - 0.9961 (+0.496) | 1.007 (+0.507)
   * - startup_state
     - min 0.98, max 1.02
     - 1 (+0.02) | 1 (+0.0198)
     - 0.9999 (+0.0199) | 1 (+0.0197)
     - 1.001 (+0.0193) | 1 (+0.0199)
     - 1 (+0.0199) | 1 (+0.0198)
     - 1 (+0.02) | 1 (+0.0199)
   * - startup
     - max 1000 ns
     - 359 (+641) | 365.8 (+634)
     - 478.9 (+521) | 469.9 (+530)
     - 516.2 (+484) | 501 (+499)
     - 575.2 (+425) | 248.2 (+752)
     - 725.8 (+274) | 287.2 (+713)
   * - s11_8g
     - max -10 dB (stretch)
     - -11.01 (+1.01) | -18.75 (+8.75)
     - -10.59 (+0.587) | -17.91 (+7.91)
     - **-8.732 (-1.27)** | -13.37 (+3.37)
     - -13.16 (+3.16) | -17.26 (+7.26)
     - -10.54 (+0.536) | -18.16 (+8.16)
   * - op1db
     - min -3 dBm (stretch)
     - **-5.95 (-2.95)** | **-5.616 (-2.62)**
     - **-6.387 (-3.39)** | **-5.975 (-2.98)**
     - **-7.461 (-4.46)** | **-7.013 (-4.01)**
     - **-4.758 (-1.76)** | **-4.458 (-1.46)**
     - **-5.878 (-2.88)** | **-5.563 (-2.56)**
   * - oip3
     - min 5 dBm (stretch)
     - 8.255 (+3.25) | 8.997 (+4)
     - 8.352 (+3.35) | 9.135 (+4.13)
     - 5.678 (+0.678) | 6.344 (+1.34)
     - 10.56 (+5.56) | 11.34 (+6.34)
     - 7.609 (+2.61) | 8.869 (+3.87)
   * - amp_psrr_ac
     - min 20 dB
     - 20.49 (+0.493) | 21 (+1)
     - **19.21 (-0.788)** | **19.43 (-0.575)**
     - 22.17 (+2.17) | 22.73 (+2.73)
     - **19.01 (-0.99)** | **19.55 (-0.45)**
     - 21.52 (+1.52) | 22 (+2)
   * - amp_psrr_tone
     - min 20 dB
     - 20.97 (+0.975) | 21.45 (+1.45)
     - **19.7 (-0.297)** | **19.9 (-0.101)**
     - 22.64 (+2.64) | 23.17 (+3.17)
     - **19.51 (-0.487)** | 20.01 (+0.0128)
     - 22.03 (+2.03) | 22.46 (+2.46)
