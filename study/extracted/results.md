<!-- written by study/extracted/run.py; do not edit by hand -->

# The amplifier's rows on the extracted layout

Every amplifier bench at each corner of signoff/receive_path.limits.toml, nominal devices (seed 1), on the extracted netlist `build/study/extracted_input/wideband_amp.spice` (first line of each cell) and on the schematic `build/spice/wideband_amp.spice` (second line). Each value is the worst that the bench printed; the margin is its distance inside the limit, negative where the row is missed.

Run on the sources of commit ee42120 (Q1 on Nx 10) by `python3 study/extracted/run.py --workers 4 --extracted build/study/extracted_input/wideband_amp.spice` on one machine with 8 cores shared with other runs, and the table written from the stored runs by `--stored`. The extracted netlist is the one that `signoff run signoff/amplifier_layout.toml` (without its faults) wrote for a copy of these sources, copied to build/study/extracted_input/.

| row | limit | tt | wcs_cold | wcs_hot | bcs_cold | bcs_hot |
|---|---|---|---|---|---|---|
| s21_1g | min 12 dB | 13.2, margin 1.2<br>14.39, margin 2.39 | 13.63, margin 1.63<br>14.83, margin 2.83 | 12.25, margin 0.251<br>13.38, margin 1.38 | 13.72, margin 1.72<br>14.9, margin 2.9 | 12.38, margin 0.377<br>13.54, margin 1.54 |
| bandwidth | min 10 GHz | 13.93, margin 3.93<br>22.06, margin 12.1 | 12.17, margin 2.17<br>18.79, margin 8.79 | 10.87, margin 0.871<br>16.95, margin 6.95 | 17.83, margin 7.83<br>29.07, margin 19.1 | 15.64, margin 5.64<br>25.75, margin 15.8 |
| s21_crosscheck | max 0.1 dB | 2.021e-06, margin 0.1<br>1.086e-06, margin 0.1 | 1.751e-06, margin 0.1<br>2.266e-06, margin 0.1 | 2.334e-06, margin 0.1<br>1.627e-06, margin 0.1 | 1.495e-06, margin 0.1<br>9.843e-07, margin 0.1 | 2.494e-06, margin 0.1<br>1.18e-06, margin 0.1 |
| nf_5g | max 5 dB | 3.759, margin 1.24<br>3.384, margin 1.62 | 3.53, margin 1.47<br>3.2, margin 1.8 | 4.709, margin 0.291<br>4.3, margin 0.7 | 3.018, margin 1.98<br>2.68, margin 2.32 | 4.154, margin 0.846<br>3.726, margin 1.27 |
| k_min | min 1 | 1.248, margin 0.248<br>1.18, margin 0.18 | 1.321, margin 0.321<br>1.234, margin 0.234 | 1.409, margin 0.409<br>1.31, margin 0.31 | 1.133, margin 0.133<br>1.059, margin 0.0589 | 1.207, margin 0.207<br>1.13, margin 0.13 |
| det_max | max 1 | 0.3753, margin 0.625<br>0.2046, margin 0.795 | 0.3734, margin 0.627<br>0.2212, margin 0.779 | 0.4049, margin 0.595<br>0.2804, margin 0.72 | 0.3443, margin 0.656<br>0.2537, margin 0.746 | 0.3817, margin 0.618<br>0.2093, margin 0.791 |
| supply_current | max 20 mA | 11.93, margin 8.07<br>12.58, margin 7.42 | 11.84, margin 8.16<br>12.39, margin 7.61 | 9.449, margin 10.6<br>9.84, margin 10.2 | 14.59, margin 5.41<br>15.49, margin 4.51 | 11.6, margin 8.4<br>12.28, margin 7.72 |
| hbt_vce | max 1.4 V | 1.266, margin 0.134<br>1.266, margin 0.134 | 1.335, margin 0.0655<br>1.341, margin 0.0588 | 1.23, margin 0.17<br>1.231, margin 0.169 | 1.305, margin 0.0947<br>1.319, margin 0.0808 | 1.194, margin 0.206<br>1.196, margin 0.204 |
| lv_terminal | max 1.32 V | 0.4787, margin 0.841<br>0.4756, margin 0.844 | 0.5373, margin 0.783<br>0.5355, margin 0.784 | 0.4827, margin 0.837<br>0.4783, margin 0.842 | 0.4657, margin 0.854<br>0.4646, margin 0.855 | 0.4144, margin 0.906<br>0.4138, margin 0.906 |
| hbt_current | max 3 mA | 1.039, margin 1.96<br>1.045, margin 1.95 | 0.9736, margin 2.03<br>0.9796, margin 2.02 | 0.8603, margin 2.14<br>0.8693, margin 2.13 | 1.243, margin 1.76<br>1.248, margin 1.75 | 1.089, margin 1.91<br>1.098, margin 1.9 |
| rppd_density | max 1.2 mA/um | 0.6293, margin 0.571<br>0.697, margin 0.503 | 0.6568, margin 0.543<br>0.7136, margin 0.486 | 0.4705, margin 0.73<br>0.5083, margin 0.692 | 0.7931, margin 0.407<br>0.8889, margin 0.311 | 0.5668, margin 0.633<br>0.6358, margin 0.564 |
| reference_alive | min 0.5 | 0.9875, margin 0.487<br>0.997, margin 0.497 | 0.9606, margin 0.461<br>0.9691, margin 0.469 | 0.8203, margin 0.32<br>0.8274, margin 0.327 | 1.172, margin 0.672<br>1.185, margin 0.685 | 0.996, margin 0.496<br>1.007, margin 0.507 |
| startup_state | min 0.98, max 1.02 | 1, margin 0.02<br>1.005, margin 0.0152 | 0.9999, margin 0.0199<br>1, margin 0.0197 | 1, margin 0.02<br>1, margin 0.0199 | 1, margin 0.0199<br>1, margin 0.0198 | 1, margin 0.02<br>1, margin 0.0199 |
| startup | max 1000 ns | 387.5, margin 613<br>395.9, margin 604 | 504.7, margin 495<br>490.3, margin 510 | 540.5, margin 459<br>522.7, margin 477 | 636.1, margin 364<br>274.7, margin 725 | 811.7, margin 188<br>309.2, margin 691 |
| s11_8g | max -10 dB (stretch) | -11.13, margin 1.13<br>-20.14, margin 10.1 | -10.78, margin 0.775<br>-18.47, margin 8.47 | -8.947 (fails max -10), margin -1.05<br>-13.59, margin 3.59 | -13.34, margin 3.34<br>-16.16, margin 6.16 | -10.81, margin 0.807<br>-19.68, margin 9.68 |
| op1db | min -3 dBm (stretch) | -5.946 (fails min -3), margin -2.95<br>-5.588 (fails min -3), margin -2.59 | -6.337 (fails min -3), margin -3.34<br>-5.948 (fails min -3), margin -2.95 | -7.433 (fails min -3), margin -4.43<br>-7.024 (fails min -3), margin -4.02 | -4.752 (fails min -3), margin -1.75<br>-4.474 (fails min -3), margin -1.47 | -5.897 (fails min -3), margin -2.9<br>-5.541 (fails min -3), margin -2.54 |
| oip3 | min 5 dBm (stretch) | 8.225, margin 3.22<br>8.975, margin 3.97 | 8.336, margin 3.34<br>9.118, margin 4.12 | 5.65, margin 0.65<br>6.318, margin 1.32 | 10.52, margin 5.52<br>11.3, margin 6.3 | 7.568, margin 2.57<br>8.338, margin 3.34 |
| amp_psrr_ac | min 20 dB | 20.36, margin 0.356<br>20.68, margin 0.682 | 18.97 (fails min 20), margin -1.03<br>18.97 (fails min 20), margin -1.03 | 22.11, margin 2.11<br>22.47, margin 2.47 | 18.85 (fails min 20), margin -1.15<br>19.21 (fails min 20), margin -0.786 | 21.45, margin 1.45<br>21.74, margin 1.74 |
| amp_psrr_tone | min 20 dB | 20.84, margin 0.836<br>21.13, margin 1.13 | 19.46 (fails min 20), margin -0.539<br>19.44 (fails min 20), margin -0.558 | 22.58, margin 2.58<br>22.92, margin 2.92 | 19.36 (fails min 20), margin -0.642<br>19.68 (fails min 20), margin -0.324 | 21.95, margin 1.95<br>22.2, margin 2.2 |

9504 s of bench time in all; the longest bench runs, in seconds:

- extracted wcs_hot amp_psrr: 1149
- extracted wcs_cold amp_psrr: 1091
- extracted tt amp_psrr: 989
- extracted bcs_cold amp_psrr: 984
- extracted bcs_hot amp_psrr: 948
- extracted tt compress: 465
- extracted bcs_cold compress: 456
- extracted wcs_cold compress: 444
