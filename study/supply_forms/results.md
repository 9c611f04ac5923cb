<!-- written by study/supply_forms/run.py; do not edit by hand -->

# Supply forms of the wideband amplifier

Every amplifier bench was run at each corner of signoff/receive_path.limits.toml on each form, nominal devices (seed 1, no mismatch samples). Each cell holds the worst value a bench printed, and a value past its row's limit is marked. The rejection figures come from benches/amp/amp_psrr.py on bond wires, and ac_min_db is marked against the receive path's psrr_ac limit.

| form | corner | s21_1g | bandwidth | s21_crosscheck | nf_5g | k_min | det_max | supply_current | hbt_vce | lv_terminal | hbt_current | rppd_density | reference_alive | startup_state | startup | s11_8g (stretch) | pm_deg | ac_min_db | tone_db | ac_min_10ohm_db | i_q2_ma | s21_pkg_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
|  | limit | min 12 dB | min 10 GHz | max 0.1 dB | max 5 dB | min 1 | max 1 | max 20 mA | max 1.4 V | max 1.32 V | max 3 mA | max 1.2 mA/um | min 0.5 | min 0.98, max 1.02 | max 1000 ns | max -10 dB |  | min 20 dB |  |  |  |  |
| regulated | tt | 13.89 | 25.27 | 1.663e-06 | 3.912 | 1.161 | 0.2059 | 11.49 | 1.352 | 0.465 | 1.056 | 0.5573 | 0.997 | 1 | 380.9 | -18.82 | 50.91 | 24.96 | 25.42 | 18.38 | 4.222 | 11.65 |
| regulated | wcs_cold | 14.34 | 21.45 | 1.761e-06 | 3.71 | 1.238 | 0.2167 | 11.32 | 1.46 (fails max 1.4) | 0.5103 | 0.9862 | 0.576 | 0.9691 | 1 | 484.2 | -17.82 | 41.52 | 22.76 | 23.25 | 15.4 | 3.945 | 12.03 |
| regulated | wcs_hot | 12.97 | 18.9 | 2.252e-06 | 4.898 | 1.308 | 0.2898 | 9.044 | 1.271 | 0.4604 | 0.874 | 0.437 | 0.8274 | 1 | 509.6 | -13.22 | 47 | 27.19 | 27.64 | 22.36 | 3.496 | 11.1 |
| regulated | bcs_cold | 14.34 | 33.92 | 9.872e-07 | 3.132 | 1.042 | 0.2493 | 14.14 | 1.417 (fails max 1.4) | 0.4955 | 1.265 | 0.708 | 1.185 | 1 | 281.5 | -16.95 | 60.55 | 23.08 | 23.56 | 14.95 | 5.061 | 11.85 |
| regulated | bcs_hot | 13.06 | 29.25 | 1.363e-06 | 4.283 | 1.114 | 0.208 | 11.28 | 1.247 | 0.4199 | 1.11 | 0.5549 | 1.007 | 1 | 299.4 | -18.36 | 64.53 | 26.27 | 26.75 | 20.06 | 4.439 | 10.99 |
| filtered | tt | 14.02 | 24.36 | 1.677e-06 | 3.882 | 0.754 (fails min 1) | 0.3306 | 10.82 | 1.627 (fails max 1.4) | 1.113 | 1.034 | 0.6067 | 0.997 | 1 | 224.3 | -11.05 | n/a | 15.94 (fails min 20) | 27.67 | 15.94 | 4.139 | 11.95 |
| filtered | wcs_cold | 13.85 | 20.63 | 1.376e-06 | 3.82 | 0.767 (fails min 1) | 0.2829 | 9.029 | 1.628 (fails max 1.4) | 1.141 | 1.063 | 0.5314 | 0.9691 | 1 | 273.3 | -9.356 (fails max -10) | n/a | 15.18 (fails min 20) | 28.03 | 15.18 | 4.253 | 11.93 |
| filtered | wcs_hot | 13.45 | 18.03 | 1.643e-06 | 4.776 | 0.8589 (fails min 1) | 0.3063 | 9.112 | 1.534 (fails max 1.4) | 1.057 | 0.8274 | 0.5284 | 0.8274 | 1 | 259.2 | -9.661 (fails max -10) | n/a | 15.39 (fails min 20) | 28.52 | 15.39 | 3.311 | 11.59 |
| filtered | bcs_cold | 14.36 | 33.05 | 9.842e-07 | 3.129 | 0.6533 (fails min 1) | 0.3642 | 12.92 | 1.727 (fails max 1.4) | 1.153 | 1.261 | 0.7165 | 1.185 | 1 | 192.4 | -12.86 | n/a | 16.9 (fails min 20) | 27 | 16.9 | 5.049 | 12.09 |
| filtered | bcs_hot | 13.86 | 27.58 | 1.399e-06 | 4.043 | 0.7721 (fails min 1) | 0.373 | 12.96 | 1.765 (fails max 1.4) | 1.026 | 0.9541 | 0.8739 | 1.007 | 1 | 183.1 | -13.36 | n/a | 16.98 (fails min 20) | 27.54 | 16.98 | 3.82 | 11.69 |

## Commands

Each bench ran from the project's root with the SIGNOFF_ variables of its form and corner.

- s21_1g: `s21_1g_db` printed by `python3 benches/amp/sp.py`
- bandwidth: `bw3db_ghz` printed by `python3 benches/amp/sp.py`
- s21_crosscheck: `s21_xcheck_db` printed by `python3 benches/amp/sp.py`
- nf_5g: `nf_5g_db` printed by `python3 benches/amp/noise.py`
- k_min: `k_min` printed by `python3 benches/amp/sp.py`
- det_max: `det_max` printed by `python3 benches/amp/sp.py`
- supply_current: `ivcc_ma` printed by `python3 benches/amp/supply.py`
- hbt_vce: `vce_max_v` printed by `python3 benches/amp/soa.py`
- lv_terminal: `lv_max_v` printed by `python3 benches/amp/soa.py`
- hbt_current: `ic_per_emitter_ma` printed by `python3 benches/amp/soa.py`
- rppd_density: `rppd_ma_per_um` printed by `python3 benches/amp/soa.py`
- reference_alive: `ref_ratio` printed by `python3 benches/amp/soa.py`
- startup_state: `op_ratio` printed by `python3 benches/amp/startup.py`
- startup: `settle_ns` printed by `python3 benches/amp/startup.py`
- s11_8g: `s11_max_8g_db` printed by `python3 benches/amp/sp.py`
- pm_deg: `pm_deg` printed by `python3 study/supply_forms/loop.py`
- ac_min_db: `ac_min_db` printed by `python3 benches/amp/amp_psrr.py`
- tone_db: `tone_db` printed by `python3 benches/amp/amp_psrr.py`
- ac_min_10ohm_db: `ac_min_10ohm_db` printed by `python3 benches/amp/amp_psrr.py`
- i_q2_ma: `i_q2_ma` printed by `python3 benches/amp/amp_psrr.py`
- s21_pkg_db: `s21_1g_db` printed by `python3 benches/amp/amp_psrr.py`

## Ranking

The smallest margin of each form is taken over every limited row except the stretch row, at every corner, as a fraction of the limit.

- regulated: misses 2 cells; smallest margin -4.3 % of the limit at hbt_vce at wcs_cold (1.46 against max 1.4 V).
  - hbt_vce at wcs_cold: 1.46 (fails max 1.4)
  - hbt_vce at bcs_cold: 1.417 (fails max 1.4)
- filtered: misses 15 cells; smallest margin -34.7 % of the limit at k_min at bcs_cold (0.6533 against min 1).
  - k_min at tt: 0.754 (fails min 1)
  - k_min at wcs_cold: 0.767 (fails min 1)
  - k_min at wcs_hot: 0.8589 (fails min 1)
  - k_min at bcs_cold: 0.6533 (fails min 1)
  - k_min at bcs_hot: 0.7721 (fails min 1)
  - hbt_vce at tt: 1.627 (fails max 1.4)
  - hbt_vce at wcs_cold: 1.628 (fails max 1.4)
  - hbt_vce at wcs_hot: 1.534 (fails max 1.4)
  - hbt_vce at bcs_cold: 1.727 (fails max 1.4)
  - hbt_vce at bcs_hot: 1.765 (fails max 1.4)
  - ac_min_db at tt: 15.94 (fails min 20)
  - ac_min_db at wcs_cold: 15.18 (fails min 20)
  - ac_min_db at wcs_hot: 15.39 (fails min 20)
  - ac_min_db at bcs_cold: 16.9 (fails min 20)
  - ac_min_db at bcs_hot: 16.98 (fails min 20)

No form meets every row.

## Feedback faults

Run by `python3 study/supply_forms/faults.py` on the regulated form at tt through benches/amp/sp.py, 5 s, exit status 0.

| case | s21_1g_db | k_min |
|---|---|---|
| design | 13.89 | 1.161 |
| halved_rf | 9.94 | 1.295 |
| open_rf | sp failed | sp failed |

- open_rf: sp failed: sp: build/study/supply_forms/faults/open_rf/sp.s2p: the gain never falls 3.0 dB below its maximum of -49.21 dB at 5.95662e+10 Hz within the sweep to 1e+11 Hz

## Netlists

Each form's netlist was written once by acaprim.amp.cell at the start of the run.

- regulated: sha256 64deba925dd6ceaa, written from committed sources
- filtered: sha256 4707ee7308386467, written from committed sources

These tables were rewritten from the stored runs, whose benches took 53.9 minutes in all.
