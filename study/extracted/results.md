<!-- written by study/extracted/run.py; do not edit by hand -->

# The amplifier's rows on the extracted layout

Every amplifier bench at each corner of signoff/receive_path.limits.toml, nominal devices (seed 1), on the extracted netlist `build/signoff/amplifier_layout/netlists/wideband_amp.spice` (first line of each cell) and on the schematic `build/spice/wideband_amp.spice` (second line). Each value is the worst that the bench printed; the margin is its distance inside the limit, negative where the row is missed.

Run on the sources of commit bba3ea9 by `python3 study/extracted/run.py --workers 5` on one machine with 8 cores shared with other runs. Benches that started before the noise, supply and amp_psrr benches were given the sparse solver (design review L7) ran under KLU: amp_psrr was run again at tt, wcs_cold, wcs_hot and bcs_cold by `--benches amp_psrr --corners tt wcs_cold wcs_hot bcs_cold`, and the extracted supply run at tt is the one under KLU. The table was written from the stored runs by `--stored`.

| row | limit | tt | wcs_cold | wcs_hot | bcs_cold | bcs_hot |
|---|---|---|---|---|---|---|
| s21_1g | min 12 dB | 13.01, margin 1.01<br>13.89, margin 1.89 | 13.44, margin 1.44<br>14.33, margin 2.33 | 12.08, margin 0.0841<br>12.95, margin 0.947 | 13.53, margin 1.53<br>14.38, margin 2.38 | 12.21, margin 0.206<br>13.07, margin 1.07 |
| bandwidth | min 10 GHz | 14.97, margin 4.97<br>24.85, margin 14.9 | 13.05, margin 3.05<br>21.14, margin 11.1 | 11.59, margin 1.59<br>18.72, margin 8.72 | 19.24, margin 9.24<br>33.13, margin 23.1 | 16.75, margin 6.75<br>28.67, margin 18.7 |
| s21_crosscheck | max 0.1 dB | 2.229e-06, margin 0.1<br>1.198e-06, margin 0.1 | 1.82e-06, margin 0.1<br>1.353e-06, margin 0.1 | 1.975e-06, margin 0.1<br>2.817e-06, margin 0.1 | 2.141e-06, margin 0.1<br>1.161e-06, margin 0.1 | 1.589e-06, margin 0.1<br>1.909e-06, margin 0.1 |
| nf_5g | max 5 dB | 4.251, margin 0.749<br>3.926, margin 1.07 | 4.011, margin 0.989<br>3.726, margin 1.27 | 5.269 (fails max 5), margin -0.269<br>4.923, margin 0.0774 | 3.434, margin 1.57<br>3.135, margin 1.87 | 4.664, margin 0.336<br>4.294, margin 0.706 |
| k_min | min 1 | 1.209, margin 0.209<br>1.158, margin 0.158 | 1.303, margin 0.303<br>1.239, margin 0.239 | 1.384, margin 0.384<br>1.309, margin 0.309 | 1.096, margin 0.0956<br>1.04, margin 0.0402 | 1.166, margin 0.166<br>1.108, margin 0.108 |
| det_max | max 1 | 0.3833, margin 0.617<br>0.217, margin 0.783 | 0.3833, margin 0.617<br>0.2299, margin 0.77 | 0.4124, margin 0.588<br>0.2993, margin 0.701 | 0.3495, margin 0.651<br>0.2473, margin 0.753 | 0.3867, margin 0.613<br>0.2115, margin 0.789 |
| supply_current | max 20 mA | 11.07, margin 8.93<br>11.57, margin 8.43 | 10.97, margin 9.03<br>11.39, margin 8.61 | 8.84, margin 11.2<br>9.149, margin 10.9 | 13.52, margin 6.48<br>14.21, margin 5.79 | 10.85, margin 9.15<br>11.37, margin 8.63 |
| hbt_vce | max 1.4 V | 1.265, margin 0.135<br>1.267, margin 0.133 | 1.337, margin 0.0629<br>1.343, margin 0.0568 | 1.229, margin 0.171<br>1.231, margin 0.169 | 1.308, margin 0.0922<br>1.32, margin 0.0796 | 1.194, margin 0.206<br>1.196, margin 0.204 |
| lv_terminal | max 1.32 V | 0.4786, margin 0.841<br>0.4755, margin 0.844 | 0.5372, margin 0.783<br>0.5355, margin 0.785 | 0.4827, margin 0.837<br>0.4782, margin 0.842 | 0.4656, margin 0.854<br>0.4645, margin 0.855 | 0.4143, margin 0.906<br>0.4137, margin 0.906 |
| hbt_current | max 3 mA | 1.047, margin 1.95<br>1.055, margin 1.94 | 0.9779, margin 2.02<br>0.9864, margin 2.01 | 0.8645, margin 2.14<br>0.8743, margin 2.13 | 1.253, margin 1.75<br>1.262, margin 1.74 | 1.098, margin 1.9<br>1.109, margin 1.89 |
| rppd_density | max 1.2 mA/um | 0.5235, margin 0.677<br>0.5575, margin 0.642 | 0.537, margin 0.663<br>0.5763, margin 0.624 | 0.4322, margin 0.768<br>0.4372, margin 0.763 | 0.6448, margin 0.555<br>0.7122, margin 0.488 | 0.5489, margin 0.651<br>0.5546, margin 0.645 |
| reference_alive | min 0.5 | 0.9875, margin 0.488<br>0.997, margin 0.497 | 0.9607, margin 0.461<br>0.9691, margin 0.469 | 0.8203, margin 0.32<br>0.8274, margin 0.327 | 1.172, margin 0.672<br>1.185, margin 0.685 | 0.9961, margin 0.496<br>1.007, margin 0.507 |
| startup_state | min 0.98, max 1.02 | 1, margin 0.02<br>1, margin 0.0198 | 0.9999, margin 0.0199<br>1, margin 0.0197 | 1.001, margin 0.0193<br>1, margin 0.0199 | 1, margin 0.0199<br>1, margin 0.0198 | 1, margin 0.02<br>1, margin 0.0199 |
| startup | max 1000 ns | 359, margin 641<br>365.8, margin 634 | 478.9, margin 521<br>469.9, margin 530 | 516.2, margin 484<br>501, margin 499 | 575.2, margin 425<br>248.2, margin 752 | 725.8, margin 274<br>287.2, margin 713 |
| s11_8g | max -10 dB (stretch) | -11.01, margin 1.01<br>-18.75, margin 8.75 | -10.59, margin 0.587<br>-17.91, margin 7.91 | -8.732 (fails max -10), margin -1.27<br>-13.37, margin 3.37 | -13.16, margin 3.16<br>-17.26, margin 7.26 | -10.54, margin 0.536<br>-18.16, margin 8.16 |
| op1db | min -3 dBm (stretch) | -5.95 (fails min -3), margin -2.95<br>-5.616 (fails min -3), margin -2.62 | -6.387 (fails min -3), margin -3.39<br>-5.975 (fails min -3), margin -2.98 | -7.461 (fails min -3), margin -4.46<br>-7.013 (fails min -3), margin -4.01 | -4.758 (fails min -3), margin -1.76<br>-4.458 (fails min -3), margin -1.46 | -5.878 (fails min -3), margin -2.88<br>-5.563 (fails min -3), margin -2.56 |
| oip3 | min 5 dBm (stretch) | 8.255, margin 3.25<br>8.997, margin 4 | 8.352, margin 3.35<br>9.135, margin 4.13 | 5.678, margin 0.678<br>6.344, margin 1.34 | 10.56, margin 5.56<br>11.34, margin 6.34 | 7.609, margin 2.61<br>8.869, margin 3.87 |
| amp_psrr_ac | min 20 dB | 20.49, margin 0.493<br>21, margin 1 | 19.21 (fails min 20), margin -0.788<br>19.43 (fails min 20), margin -0.575 | 22.17, margin 2.17<br>22.73, margin 2.73 | 19.01 (fails min 20), margin -0.99<br>19.55 (fails min 20), margin -0.45 | 21.52, margin 1.52<br>22, margin 2 |
| amp_psrr_tone | min 20 dB | 20.97, margin 0.975<br>21.45, margin 1.45 | 19.7 (fails min 20), margin -0.297<br>19.9 (fails min 20), margin -0.101 | 22.64, margin 2.64<br>23.17, margin 3.17 | 19.51 (fails min 20), margin -0.487<br>20.01, margin 0.0128 | 22.03, margin 2.03<br>22.46, margin 2.46 |

8805 s of bench time in all; the longest bench runs, in seconds:

- extracted bcs_cold amp_psrr: 914
- extracted tt amp_psrr: 889
- extracted bcs_hot amp_psrr: 871
- extracted wcs_cold amp_psrr: 824
- extracted wcs_hot amp_psrr: 824
- extracted bcs_cold compress: 512
- extracted bcs_hot compress: 455
- extracted wcs_hot compress: 446
