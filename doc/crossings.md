# Crossings and mismatch

We ran every bench at the crossings of the specification's ranges that the locked corners do not reach, in both modes, after the review repairs and with the core extracted. The sections below are written by `make crossings` and `make mismatch` (crossings/crossings.py), and this summary by hand from the run of 2026-12-25.

- Every binding row holds at every crossing. The ss 1.32 V -40 C case, where the start-up CM error was 17.0 mV (wide) and 10.5 mV (narrow) with the old CMFB tail line, now reads 2.7 and 5.7 mV, and it is held by two rows of the configuration's own (startup_wide_ss_1p32V, startup_narrow_ss_1p32V). Its analysis and five attempts are in doc/attempts/startup_ss_1p32V.md. The worst start-up CM error over the crossings is 7.1 mV (narrow, ff devices with high R and C).
- The stretch row noise_wide_stretch (12 nV/rtHz) is missed at every hot crossing, by up to 13.6 nV/rtHz at ss 1.08 V 85 C. It gates nothing.
- The model's integrated noise agrees with transistor .noise within 0.05 dB at every crossing (rows model_noise_wide and model_noise_narrow).
- Supply current is held at the typical corner only. In narrow mode it reaches 0.826 mA at ff 1.32 V 85 C (0.737 mA at tt).
- The worst margins are 31.6 mV past Vdsat in wide mode (ff 1.08 V 85 C) and 44.6 mV in narrow mode (ff 1.32 V -40 C), against the 25 mV floor of the sat_margin rows. The narrow phase margin is lowest at ff 1.32 V -40 C (65.0 deg) and the CM loop's at the same crossing (56.5 deg).
- A mode edge moves the output CM for about 20 ns, by +147 mV into narrow mode and -110 mV into wide mode at tt with a 1 MHz tone at 0.6 Vppd present (bench mode_tone), and by +146 and -110 mV with a held input (read from the mode bench's waveform by the same measure). The tone adds nothing of its own. Over the crossings the jump is at most +168 and -127 mV, and the output CM is back within 10 mV in 0.13 us at most. The jump comes from the bias lines switching with the mode.
- Under mismatch (30 samples at tt) the output CM error has a sigma of 11.0 mV (wide) and 12.7 mV (narrow), worst 30.8 mV. The input offset sigma is 1.02 mV at ss and 1.00 mV at ff.

## Crossings

Every bench of the models configuration, with aw_core extracted from its layout and the other blocks as schematics, at the three locked corners (for reference) and at the crossings below, with `--samples 0`. Figures are from `make crossings`. A blank cell is a figure that the run did not print.

| Crossing | Meaning | Command |
|---|---|---|
| tt | locked | `signoff sim crossings/crossings.toml BENCH --corner tt` |
| ss_1p08V_m40C | locked | `signoff sim crossings/crossings.toml BENCH --corner ss_1p08V_m40C` |
| ff_1p32V_85C | locked | `signoff sim crossings/crossings.toml BENCH --corner ff_1p32V_85C` |
| ss_1p08V_85C | slow and hot | `signoff sim crossings/crossings.toml BENCH --corner ss_1p08V_m40C --at temp=85` |
| ff_1p08V_85C | fast and hot at low supply | `signoff sim crossings/crossings.toml BENCH --corner ff_1p32V_85C --at vdd=1.08` |
| ff_1p32V_m40C | fast and cold, highest corner frequency | `signoff sim crossings/crossings.toml BENCH --corner ff_1p32V_85C --at temp=-40` |
| ss_1p32V_m40C | slow at high supply, largest output CM error | `signoff sim crossings/crossings.toml BENCH --corner ss_1p08V_m40C --at vdd=1.32` |
| ss_1p08V_m40C_bcs | slow devices, low R and C | `signoff sim crossings/crossings.toml BENCH --corner ss_1p08V_m40C_bcs` |
| ff_1p32V_85C_wcs | fast devices, high R and C | `signoff sim crossings/crossings.toml BENCH --corner ff_1p32V_85C_wcs` |

### Rows

Bold cells are misses. Rows that the specification holds at the typical corner only (supply current) and rows that carry a supply of their own (the ss 1.32 V rows) are left out of this table; their figures are under Figures.

| Row | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| function_corners | 11.9807 | 12.2352 | 11.6737 | 12.2765 | 11.6683 | 11.6292 | 12.2378 | 11.626 | 12.2783 |
| gain_wide | 11.998 | 12.2499 | 11.6981 | 12.2988 | 11.6951 | 11.6434 | 12.2517 | 11.6425 | 12.2981 |
| gain_narrow | 12.0021 | 12.2511 | 11.7119 | 12.2986 | 11.71 | 11.6536 | 12.2517 | 11.6524 | 12.3026 |
| corner_wide | 4.91529 | 4.15557 | 5.91666 | 3.93381 | 5.83942 | 6.25947 | 4.2119 | 6.11973 | 4.02371 |
| corner_narrow | 0.491922 | 0.411385 | 0.596701 | 0.39716 | 0.591662 | 0.619854 | 0.416619 | 0.607161 | 0.4038 |
| noise_wide | 11.7146 | 10.2836 | 12.8036 | 13.6184 | 13.0491 | 9.65391 | 10.0434 | 10.0905 | 13.0435 |
| noise_narrow | 17.4401 | 15.2047 | 19.0353 | 20.118 | 19.294 | 14.4718 | 15.0093 | 15.1733 | 19.0789 |
| noise_wide_stretch | 11.7146 | 10.2836 | **missed 12.8036** | **missed 13.6184** | **missed 13.0491** | 9.65391 | 10.0434 | 10.0905 | **missed 13.0435** |
| hd3_wide | -85.6337 | -85.4683 | -85.9817 | -74.5023 | -76.5897 | -95.0885 | -93.1132 | -87.45 | -84.1261 |
| pm_wide | 69.5387 | 72.1697 | 66.8854 | 73.129 | 68.3395 | 65.3875 | 71.4643 | 66.407 | 71.9609 |
| pm_narrow | 71.4009 | 72.8824 | 67.5874 | 78.7449 | 70.7416 | 65.0418 | 71.6142 | 71.9969 | 70.9963 |
| cmfb_pm_wide | 60.4042 | 62.1969 | 57.7946 | 63.3464 | 59.5137 | 56.4885 | 60.6809 | 58.9424 | 60.8096 |
| cmfb_pm_narrow | 78.7033 | 88.8681 | 74.9002 | 79.0182 | 74.6116 | 78.513 | 83.2002 | 83.4454 | 79.7747 |
| startup_wide | 0.739 | 0.9611 | 3.3127 | 1.6576 | 1.4624 | 3.2117 | 2.6907 | 0.5822 | 3.4835 |
| startup_narrow | 0.3406 | 1.3906 | 7.0427 | 1.0506 | 4.9513 | 2.5807 | 5.667 | 1.5787 | 7.0919 |
| mode_dm_to_narrow | 0.0366467 | 0.0244901 | 0.0590629 | 0.0579709 | 0.0642058 | 0.0266697 | 0.0264044 | 0.0224398 | 0.0523058 |
| mode_dm_to_wide | 0.0382764 | 0.0437068 | 0.0341056 | 0.061098 | 0.0401309 | 0.0163966 | 0.0301883 | 0.0390892 | 0.0355789 |
| mode_cm_to_narrow | 0.0282213 | 0.0197351 | 0.119063 | 0.117971 | 0.124206 | 0.0171295 | 0.0171478 | 0.0207797 | 0.127306 |
| mode_cm_to_wide | 0.0828638 | 0.070654 | 0.0919089 | 0.105773 | 0.0963525 | 0.0570889 | 0.0648814 | 0.0685419 | 0.100241 |
| sat_margin_wide | 38.6148 | 38.6433 | 34.1824 | 37.9754 | 31.551 | 33.6151 | 39.908 | 38.6725 | 34.3179 |
| sat_margin_narrow | 63.5244 | 66.8294 | 68.5948 | 67.5886 | 69.3416 | 44.617 | 48.2809 | 66.9009 | 72.1776 |
| model_noise_wide | 0.0332925 | 0.0401535 | 0.0244682 | 0.0401808 | 0.0242086 | 0.0247117 | 0.0397982 | 0.0242403 | 0.0414581 |
| model_noise_narrow | 0.0177458 | 0.042278 | 0.0229983 | 0.0257227 | 0.0175194 | 0.0202866 | 0.0186728 | 0.0489101 | 0.0171264 |

Misses: noise_wide_stretch missed at ff_1p32V_85C (12.8036); noise_wide_stretch missed at ss_1p08V_85C (13.6184); noise_wide_stretch missed at ff_1p08V_85C (13.0491); noise_wide_stretch missed at ff_1p32V_85C_wcs (13.0435).

### Figures

#### function

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | 11.98 | 12.24 | 11.67 | 12.28 | 11.67 | 11.63 | 12.24 | 11.63 | 12.28 |
| out_vppd | 0.5958 | 0.6136 | 0.5751 | 0.6165 | 0.5748 | 0.5722 | 0.6137 | 0.572 | 0.6166 |

#### ac

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_wide_db | 12 | 12.25 | 11.7 | 12.3 | 11.7 | 11.64 | 12.25 | 11.64 | 12.3 |
| fc_wide_mhz | 4.915 | 4.156 | 5.917 | 3.934 | 5.839 | 6.259 | 4.212 | 6.12 | 4.024 |
| gain_narrow_db | 12 | 12.25 | 11.71 | 12.3 | 11.71 | 11.65 | 12.25 | 11.65 | 12.3 |
| fc_narrow_mhz | 0.4919 | 0.4114 | 0.5967 | 0.3972 | 0.5917 | 0.6199 | 0.4166 | 0.6072 | 0.4038 |

#### noise

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_nv | 11.71 | 10.28 | 12.8 | 13.62 | 13.05 | 9.654 | 10.04 | 10.09 | 13.04 |
| narrow_nv | 17.44 | 15.2 | 19.04 | 20.12 | 19.29 | 14.47 | 15.01 | 15.17 | 19.08 |

#### hd3

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -85.63 | -85.47 | -85.98 | -74.5 | -76.59 | -95.09 | -93.11 | -87.45 | -84.13 |

#### loop

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| pm_wide_deg | 69.54 | 72.17 | 66.89 | 73.13 | 68.34 | 65.39 | 71.46 | 66.41 | 71.96 |
| pm_wide_ugf_mhz | 89.37 | 90.33 | 88.28 | 67.14 | 80.8 | 121.5 | 102 | 101 | 78.93 |
| pm_narrow_deg | 71.4 | 72.88 | 67.59 | 78.74 | 70.74 | 65.04 | 71.61 | 72 | 71 |
| pm_narrow_ugf_mhz | 20.21 | 30.33 | 20.18 | 14.62 | 18.4 | 29.61 | 23.77 | 33.16 | 17.75 |
| cmfb_pm_wide_deg | 60.4 | 62.2 | 57.79 | 63.35 | 59.51 | 56.49 | 60.68 | 58.94 | 60.81 |
| cmfb_pm_wide_ugf_mhz | 32.33 | 30.65 | 31.87 | 23.15 | 28.08 | 45.06 | 37.14 | 34.47 | 28.57 |
| cmfb_pm_narrow_deg | 78.7 | 88.87 | 74.9 | 79.02 | 74.61 | 78.51 | 83.2 | 83.45 | 79.77 |
| cmfb_pm_narrow_ugf_mhz | 4.696 | 4.595 | 4.831 | 3.285 | 4.317 | 7.104 | 5.485 | 5.294 | 4.177 |
| cmfb_tail_vsd_wide_v | 0.4484 | 0.296 | 0.6122 | 0.3512 | 0.4401 | 0.5507 | 0.4644 | 0.2957 | 0.6124 |
| cmfb_tail_vsd_narrow_v | 0.5017 | 0.3381 | 0.6758 | 0.4099 | 0.5013 | 0.5979 | 0.5096 | 0.3379 | 0.676 |

#### startup

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| cm_offset_wide_mv | -0.739 | -0.9611 | -3.313 | -1.658 | -1.462 | 3.212 | 2.691 | -0.5822 | -3.483 |
| cm_error_wide_mv | 0.739 | 0.9611 | 3.313 | 1.658 | 1.462 | 3.212 | 2.691 | 0.5822 | 3.483 |
| cm_offset_narrow_mv | 0.3406 | 1.391 | -7.043 | -1.051 | -4.951 | 2.581 | 5.667 | 1.579 | -7.092 |
| cm_error_narrow_mv | 0.3406 | 1.391 | 7.043 | 1.051 | 4.951 | 2.581 | 5.667 | 1.579 | 7.092 |

#### mode

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| dm_to_narrow_us | 0.03665 | 0.02449 | 0.05906 | 0.05797 | 0.06421 | 0.02667 | 0.0264 | 0.02244 | 0.05231 |
| dm_to_wide_us | 0.03828 | 0.04371 | 0.03411 | 0.0611 | 0.04013 | 0.0164 | 0.03019 | 0.03909 | 0.03558 |
| cm_to_narrow_us | 0.02822 | 0.01974 | 0.1191 | 0.118 | 0.1242 | 0.01713 | 0.01715 | 0.02078 | 0.1273 |
| cm_to_wide_us | 0.08286 | 0.07065 | 0.09191 | 0.1058 | 0.09635 | 0.05709 | 0.06488 | 0.06854 | 0.1002 |

#### supply

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| idd_wide_ma | 2.172 | 1.934 | 2.372 | 1.984 | 2.148 | 2.392 | 2.212 | 1.937 | 2.368 |
| idd_narrow_ma | 0.7369 | 0.6318 | 0.8259 | 0.6729 | 0.7506 | 0.8156 | 0.7216 | 0.6351 | 0.8219 |

#### op

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| xmsa_wide_mv | 128.5 | 203 | 34.18 | 88.86 | 31.55 | 170.9 | 252 | 202.9 | 34.32 |
| xmsb_wide_mv | 128.5 | 203 | 34.18 | 88.86 | 31.55 | 170.9 | 252 | 202.9 | 34.32 |
| xmca_wide_mv | 139 | 216.3 | 41.85 | 103.5 | 42.13 | 178.7 | 262.5 | 216.4 | 41.93 |
| xmcb_wide_mv | 139 | 216.3 | 41.85 | 103.5 | 42.13 | 178.7 | 262.5 | 216.4 | 41.93 |
| xmna_wide_mv | 85.88 | 148.4 | 54.34 | 117.9 | 62.93 | 64.46 | 93.8 | 147.3 | 56.11 |
| xmnb_wide_mv | 85.88 | 148.4 | 54.34 | 117.9 | 62.93 | 64.46 | 93.8 | 147.3 | 56.11 |
| xmda_wide_mv | 316.3 | 296.9 | 333.6 | 232.7 | 228.5 | 403 | 406.9 | 298 | 332.3 |
| xmdb_wide_mv | 316.3 | 296.9 | 333.6 | 232.7 | 228.5 | 403 | 406.9 | 298 | 332.3 |
| xmwa_wide_mv | 314.5 | 295 | 331.7 | 230.3 | 226.2 | 401.6 | 405.4 | 296.1 | 330.3 |
| xmwb_wide_mv | 314.5 | 295 | 331.7 | 230.3 | 226.2 | 401.6 | 405.4 | 296.1 | 330.3 |
| xmtail_wide_mv | 198.2 | 66.23 | 348.7 | 57.56 | 144.5 | 349.7 | 267.4 | 64.09 | 351.9 |
| xminp_wide_mv | 317.5 | 365.5 | 285.4 | 305.2 | 269.4 | 326.6 | 336.2 | 367.7 | 282 |
| xminn_wide_mv | 317.5 | 365.5 | 285.4 | 305.2 | 269.4 | 326.6 | 336.2 | 367.7 | 282 |
| xmpa_wide_mv | 237.3 | 130.5 | 353.9 | 37.98 | 133.9 | 441.7 | 348.8 | 131.6 | 352 |
| xmpb_wide_mv | 237.3 | 130.5 | 353.9 | 37.98 | 133.9 | 441.7 | 348.8 | 131.6 | 352 |
| xmta_wide_mv | 38.61 | 38.64 | 38.18 | 39.59 | 36.02 | 33.62 | 39.91 | 38.67 | 38.15 |
| xmtb_wide_mv | 38.61 | 38.64 | 38.18 | 39.59 | 36.02 | 33.62 | 39.91 | 38.67 | 38.15 |
| xmla_wide_mv | 379.5 | 358.4 | 414.4 | 292.3 | 291.8 | 469.8 | 474.7 | 358 | 414.6 |
| xmlb_wide_mv | 379.5 | 358.4 | 414.4 | 292.3 | 291.8 | 469.8 | 474.7 | 358 | 414.6 |
| xmt_wide_mv | 286.2 | 165.4 | 424.8 | 171.1 | 257 | 410.1 | 327.8 | 165.3 | 424.8 |
| xms_wide_mv | 160.5 | 195.2 | 116.2 | 93.82 | 70.81 | 227.1 | 244.4 | 195.6 | 116 |
| xmr_wide_mv | 161.8 | 196.7 | 120.7 | 96.3 | 73 | 223.8 | 241.6 | 196.7 | 120.7 |
| margin_wide_mv | 38.61 | 38.64 | 34.18 | 37.98 | 31.55 | 33.62 | 39.91 | 38.67 | 34.32 |
| stage1_cm_wide_v | 0.5679 | 0.6279 | 0.5124 | 0.6097 | 0.5075 | 0.5327 | 0.634 | 0.6267 | 0.5143 |
| xmsa_narrow_mv | 214.7 | 296.1 | 98.75 | 186.3 | 95.19 | 243.7 | 345 | 295.9 | 99.23 |
| xmsb_narrow_mv | 214.7 | 296.1 | 98.75 | 186.3 | 95.19 | 243.7 | 345 | 295.9 | 99.23 |
| xmca_narrow_mv | 222.1 | 304.9 | 103.9 | 195.6 | 101.8 | 249.4 | 353 | 304.7 | 104.3 |
| xmcb_narrow_mv | 222.1 | 304.9 | 103.9 | 195.6 | 101.8 | 249.4 | 353 | 304.7 | 104.3 |
| xmna_narrow_mv | 63.52 | 103 | 68.59 | 96.38 | 81.23 | 44.62 | 48.28 | 98.95 | 75.01 |
| xmnb_narrow_mv | 63.52 | 103 | 68.59 | 96.38 | 81.23 | 44.62 | 48.28 | 98.95 | 75.01 |
| xmda_narrow_mv | 317.1 | 301.4 | 328.5 | 230.4 | 218.8 | 404.5 | 415.1 | 304.1 | 324.3 |
| xmdb_narrow_mv | 317.1 | 301.4 | 328.5 | 230.4 | 218.8 | 404.5 | 415.1 | 304.1 | 324.3 |
| xmtail_narrow_mv | 291.9 | 144.8 | 454.1 | 157.5 | 244.9 | 435.2 | 352.1 | 142.6 | 457.3 |
| xminp_narrow_mv | 252.7 | 290.4 | 246.2 | 231.6 | 228.3 | 273.3 | 263.7 | 292.8 | 242.5 |
| xminn_narrow_mv | 252.7 | 290.4 | 246.2 | 231.6 | 228.3 | 273.3 | 263.7 | 292.8 | 242.5 |
| xmpa_narrow_mv | 273.2 | 164.3 | 392.7 | 67.59 | 160.6 | 482 | 392 | 168.5 | 385.9 |
| xmpb_narrow_mv | 273.2 | 164.3 | 392.7 | 67.59 | 160.6 | 482 | 392 | 168.5 | 385.9 |
| xmta_narrow_mv | 70.72 | 66.83 | 72.24 | 74.91 | 69.34 | 62.39 | 69.16 | 66.9 | 72.18 |
| xmtb_narrow_mv | 70.72 | 66.83 | 72.24 | 74.91 | 69.34 | 62.39 | 69.16 | 66.9 | 72.18 |
| xmla_narrow_mv | 470.7 | 438.3 | 516.4 | 387.3 | 388.4 | 557.3 | 559.5 | 438.1 | 516.4 |
| xmlb_narrow_mv | 470.7 | 438.3 | 516.4 | 387.3 | 388.4 | 557.3 | 559.5 | 438.1 | 516.4 |
| xmt_narrow_mv | 368 | 232.3 | 519.3 | 258.5 | 347.1 | 485.4 | 400.6 | 232.2 | 519.4 |
| xms_narrow_mv | 218.3 | 240.6 | 184.1 | 158.3 | 133 | 275.5 | 296 | 240.8 | 184.1 |
| xmr_narrow_mv | 218.2 | 239.5 | 192 | 159.7 | 138.4 | 273.1 | 290.3 | 239.4 | 191.9 |
| margin_narrow_mv | 63.52 | 66.83 | 68.59 | 67.59 | 69.34 | 44.62 | 48.28 | 66.9 | 72.18 |
| stage1_cm_narrow_v | 0.5685 | 0.6246 | 0.5149 | 0.6149 | 0.5179 | 0.5294 | 0.6255 | 0.6203 | 0.5217 |

#### offset

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| vos_mv | -1.674e-08 | -1.527e-10 | 2.661e-09 | 3.2e-08 | 6.245e-11 | -2.464e-09 | 3.489e-08 | 6.427e-09 | 2.88e-09 |

#### model

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_wide_db | 12 | 12.25 | 11.7 | 12.31 | 11.7 | 11.65 | 12.26 | 11.65 | 12.3 |
| fc_wide_mhz | 4.868 | 4.121 | 5.852 | 3.898 | 5.773 | 6.195 | 4.179 | 6.052 | 3.99 |
| gbw_wide_mhz | 139.1 | 134.1 | 145.5 | 103.4 | 134.1 | 193.4 | 150.1 | 162.5 | 120 |
| fc_transistor_wide_mhz | 4.912 | 4.153 | 5.914 | 3.932 | 5.839 | 6.258 | 4.209 | 6.115 | 4.022 |
| noise_model_wide_uv | 27.88 | 22.9 | 32.85 | 29.35 | 33.21 | 25.59 | 22.62 | 26.46 | 28.34 |
| noise_transistor_wide_uv | 27.78 | 22.79 | 32.76 | 29.21 | 33.12 | 25.52 | 22.51 | 26.39 | 28.21 |
| noise_wide_error_db | 0.03329 | 0.04015 | 0.02447 | 0.04018 | 0.02421 | 0.02471 | 0.0398 | 0.02424 | 0.04146 |
| gain_narrow_db | 11.99 | 12.23 | 11.71 | 12.28 | 11.7 | 11.65 | 12.25 | 11.63 | 12.3 |
| fc_narrow_mhz | 0.494 | 0.4142 | 0.5984 | 0.3998 | 0.5949 | 0.6216 | 0.4178 | 0.6122 | 0.4048 |
| gbw_narrow_mhz | 31.96 | 28.57 | 33.69 | 23.11 | 31.17 | 45.41 | 34.33 | 34.74 | 27.73 |
| fc_transistor_narrow_mhz | 0.4917 | 0.4111 | 0.5964 | 0.3971 | 0.5914 | 0.6195 | 0.4163 | 0.6067 | 0.4036 |
| noise_model_narrow_uv | 13.55 | 11.23 | 15.7 | 14.49 | 15.82 | 12.18 | 11.17 | 12.71 | 13.81 |
| noise_transistor_narrow_uv | 13.52 | 11.18 | 15.66 | 14.45 | 15.79 | 12.15 | 11.15 | 12.64 | 13.78 |
| noise_narrow_error_db | 0.01775 | 0.04228 | 0.023 | 0.02572 | 0.01752 | 0.02029 | 0.01867 | 0.04891 | 0.01713 |

#### mode_tone

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| out_cm_excursion_to_narrow_mv | 146.6 | 131.3 | 162.4 | 159.8 | 155.2 | 133.3 | 137.6 | 128.5 | 168 |
| in_cm_excursion_to_narrow_mv | 138.5 | 115.5 | 156.5 | 140.9 | 144 | 129.1 | 132 | 111.9 | 162.6 |
| out_cm_recovery_to_narrow_us | 0.02716 | 0.01663 | 0.1188 | 0.1152 | 0.1257 | 0.0191 | 0.01717 | 0.02133 | 0.1247 |
| out_cm_excursion_to_wide_mv | -109.7 | -96.67 | -122.6 | -121.6 | -121.4 | -97.96 | -99.1 | -93.6 | -126.9 |
| in_cm_excursion_to_wide_mv | -97.94 | -87.04 | -109 | -107.5 | -105.5 | -89.46 | -91.12 | -81.81 | -115.5 |
| out_cm_recovery_to_wide_us | 0.08095 | 0.07414 | 0.09187 | 0.1078 | 0.09679 | 0.05722 | 0.06679 | 0.07062 | 0.1003 |

## Mismatch

Fixed-seed mismatch samples of sg13_lv MOS and rppd, with aw_core extracted from its layout and the other blocks as schematics, from `make mismatch`. Sigma is the sample standard deviation, and the worst is the sample farthest from zero.

| Bench | Corner | Samples | Figure | Mean | Sigma | Worst | Command |
|---|---|---|---|---|---|---|---|
| offset | ss_1p08V_m40C | 30 | vos_mv | -0.3491 | 1.022 | -2.985 | `signoff sim crossings/crossings.toml offset --corner ss_1p08V_m40C --samples 30 --out build/mismatch/offset_ss_1p08V_m40C` |
| offset | ff_1p32V_85C | 30 | vos_mv | -0.3098 | 1.002 | -2.895 | `signoff sim crossings/crossings.toml offset --corner ff_1p32V_85C --samples 30 --out build/mismatch/offset_ff_1p32V_85C` |
| startup | tt | 30 | cm_error_narrow_mv | 9.65 | 8.05 | 30.82 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_error_wide_mv | 8.337 | 7.025 | 27.2 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_offset_narrow_mv | -0.2104 | 12.69 | -30.82 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_offset_wide_mv | -1.151 | 10.95 | -27.2 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
