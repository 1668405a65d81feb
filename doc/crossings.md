# Crossings and mismatch

We ran every bench at the crossings of the specification's ranges that the locked corners do not reach, in both modes, after the review repairs and with the core extracted. The sections below are written by `make crossings` and `make mismatch` (crossings/crossings.py), and this summary by hand from the run of 2026-12-25.

- Every binding row holds at every crossing but one case. With slow devices at 1.32 V -40 C the start-up CM error is 17.0 mV (wide) and 10.5 mV (narrow) against 10 mV. That case is kept as two rows of the configuration's own (startup_wide_ss_1p32V, startup_narrow_ss_1p32V) and is listed in signoff/pending. Its analysis and four attempts are in doc/attempts/startup_ss_1p32V.md.
- The stretch row noise_wide_stretch (12 nV/rtHz) is missed at every hot crossing, by up to 13.6 nV/rtHz at ss 1.08 V 85 C. It gates nothing.
- Supply current is held at the typical corner only. In narrow mode it reaches 0.816 mA at ff 1.32 V 85 C (0.727 mA at tt).
- The worst margins are 31.5 mV past Vdsat in wide mode (folding sinks, ff 1.08 V 85 C) and 44.8 mV in narrow mode (ff 1.32 V -40 C), against the 25 mV floor of the sat_margin rows. The narrow phase margin is lowest at ff 1.32 V -40 C (65.1 deg) and the CM loop's at the same crossing (56.1 deg).
- A mode edge with a 1 MHz tone at 0.6 Vppd present (bench mode_tone) moves the output CM by up to 179 mV for about 50 ns, and the output CM is back within 10 mV in 0.18 us at most. At tt the tone changes the excursion from 158 mV (the mode bench's held DC input, read from its waveform) to 159 mV, so the idle bank's linear keeper adds no kick of its own. The excursion comes from the bias lines switching with the mode.
- Under mismatch (30 samples at tt) the output CM error has a sigma of 11.0 mV (wide) and 12.8 mV (narrow), worst 36.8 mV. The input offset sigma is 0.85 mV at ss and 0.82 mV at ff.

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
| function_corners | 11.9806 | 12.2352 | 11.6737 | 12.2765 | 11.6685 | 11.6292 | 12.2378 | 11.626 | 12.2783 |
| gain_wide | 11.998 | 12.2499 | 11.6981 | 12.2988 | 11.6952 | 11.6434 | 12.2516 | 11.6425 | 12.2981 |
| gain_narrow | 12.0021 | 12.2511 | 11.7118 | 12.2986 | 11.7099 | 11.6536 | 12.2518 | 11.6525 | 12.3026 |
| corner_wide | 4.91522 | 4.15563 | 5.9167 | 3.93381 | 5.83993 | 6.25938 | 4.21176 | 6.11984 | 4.02372 |
| corner_narrow | 0.491923 | 0.411505 | 0.596707 | 0.397167 | 0.591674 | 0.619856 | 0.416641 | 0.607409 | 0.403803 |
| noise_wide | 11.7143 | 10.2825 | 12.8037 | 13.6184 | 13.0499 | 9.65372 | 10.0424 | 10.0893 | 13.0435 |
| noise_narrow | 17.4401 | 15.2042 | 19.035 | 20.1179 | 19.2939 | 14.4719 | 15.0099 | 15.1728 | 19.0787 |
| noise_wide_stretch | 11.7143 | 10.2825 | **missed 12.8037** | **missed 13.6184** | **missed 13.0499** | 9.65372 | 10.0424 | 10.0893 | **missed 13.0435** |
| hd3_wide | -85.4948 | -85.2557 | -86.019 | -74.5044 | -77.1731 | -95.0076 | -92.8001 | -87.2581 | -84.166 |
| pm_wide | 69.5511 | 72.1851 | 66.8819 | 73.1289 | 68.2994 | 65.4094 | 71.5309 | 66.4229 | 71.9578 |
| pm_narrow | 71.3962 | 75.2929 | 67.5462 | 78.6513 | 70.6973 | 65.0523 | 71.3505 | 74.3361 | 70.9591 |
| cmfb_pm_wide | 59.9679 | 61.712 | 57.0401 | 62.6395 | 58.1106 | 56.1275 | 61.3073 | 58.4442 | 60.0564 |
| cmfb_pm_narrow | 77.7404 | 86.7162 | 73.7793 | 78.1614 | 73.4689 | 77.5141 | 82.14 | 81.3331 | 78.8316 |
| startup_wide | 4.0863 | 6.6383 | 2.3208 | 1.54635 | 8.1093 | 2.3899 | **missed 17.0339** | 6.2583 | 2.4966 |
| startup_narrow | 1.2834 | 4.9897 | 1.4044 | 3.1319 | 6.5055 | 1.5029 | **missed 10.4894** | 4.7971 | 1.457 |
| mode_dm_to_narrow | 0.0276386 | 0.0442775 | 0.084997 | 0.0398485 | 0.0614406 | 0.0114503 | 0.0210368 | 0.0455776 | 0.0424955 |
| mode_dm_to_wide | 0.0362747 | 0.0448914 | 0.0227101 | 0.05909 | 0.0360953 | 0.0146894 | 0.0303346 | 0.0402523 | 0.023323 |
| mode_cm_to_narrow | 0.135822 | 0.129278 | 0.134997 | 0.174848 | 0.14097 | 0.0960117 | 0.119266 | 0.115578 | 0.147496 |
| mode_cm_to_wide | 0.0676962 | 0.0614429 | 0.0700382 | 0.0761927 | 0.0726592 | 0.0519775 | 0.0596934 | 0.0592562 | 0.0748731 |
| sat_margin_wide | 38.6093 | 38.6305 | 34.1763 | 37.9802 | 31.4756 | 33.6091 | 39.885 | 38.6589 | 34.3121 |
| sat_margin_narrow | 63.8049 | 66.8121 | 67.5912 | 67.1758 | 69.376 | 44.7953 | 50.5776 | 66.8815 | 72.1866 |

Misses: noise_wide_stretch missed at ff_1p32V_85C (12.8037); noise_wide_stretch missed at ss_1p08V_85C (13.6184); noise_wide_stretch missed at ff_1p08V_85C (13.0499); noise_wide_stretch missed at ff_1p32V_85C_wcs (13.0435); startup_wide missed at ss_1p32V_m40C (17.0339); startup_narrow missed at ss_1p32V_m40C (10.4894).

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
| fc_wide_mhz | 4.915 | 4.156 | 5.917 | 3.934 | 5.84 | 6.259 | 4.212 | 6.12 | 4.024 |
| gain_narrow_db | 12 | 12.25 | 11.71 | 12.3 | 11.71 | 11.65 | 12.25 | 11.65 | 12.3 |
| fc_narrow_mhz | 0.4919 | 0.4115 | 0.5967 | 0.3972 | 0.5917 | 0.6199 | 0.4166 | 0.6074 | 0.4038 |

#### noise

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_nv | 11.71 | 10.28 | 12.8 | 13.62 | 13.05 | 9.654 | 10.04 | 10.09 | 13.04 |
| narrow_nv | 17.44 | 15.2 | 19.04 | 20.12 | 19.29 | 14.47 | 15.01 | 15.17 | 19.08 |

#### hd3

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -85.49 | -85.26 | -86.02 | -74.5 | -77.17 | -95.01 | -92.8 | -87.26 | -84.17 |

#### loop

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| pm_wide_deg | 69.55 | 72.19 | 66.88 | 73.13 | 68.3 | 65.41 | 71.53 | 66.42 | 71.96 |
| pm_wide_ugf_mhz | 89.38 | 90.35 | 88.28 | 67.14 | 80.82 | 121.5 | 102 | 101 | 78.93 |
| pm_narrow_deg | 71.4 | 75.29 | 67.55 | 78.65 | 70.7 | 65.05 | 71.35 | 74.34 | 70.96 |
| pm_narrow_ugf_mhz | 20.22 | 28.64 | 20.16 | 14.6 | 18.38 | 29.62 | 23.7 | 31.16 | 17.75 |
| cmfb_pm_wide_deg | 59.97 | 61.71 | 57.04 | 62.64 | 58.11 | 56.13 | 61.31 | 58.44 | 60.06 |
| cmfb_pm_wide_ugf_mhz | 31.85 | 30.1 | 31.69 | 23.03 | 28.45 | 44.08 | 35.07 | 33.83 | 28.44 |
| cmfb_pm_narrow_deg | 77.74 | 86.72 | 73.78 | 78.16 | 73.47 | 77.51 | 82.14 | 81.33 | 78.83 |
| cmfb_pm_narrow_ugf_mhz | 4.66 | 4.408 | 4.902 | 3.266 | 4.465 | 7.031 | 5.07 | 5.104 | 4.247 |
| cmfb_tail_vsd_wide_v | 0.4503 | 0.299 | 0.6118 | 0.3512 | 0.4351 | 0.5537 | 0.4749 | 0.2988 | 0.6119 |
| cmfb_tail_vsd_narrow_v | 0.5026 | 0.3416 | 0.6728 | 0.4111 | 0.4953 | 0.5985 | 0.5183 | 0.3414 | 0.673 |

#### startup

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| cm_offset_wide_mv | -4.086 | -6.638 | -2.321 | -1.546 | 8.109 | -2.39 | -17.03 | -6.258 | -2.497 |
| cm_error_wide_mv | 4.086 | 6.638 | 2.321 | 1.546 | 8.109 | 2.39 | 17.03 | 6.258 | 2.497 |
| cm_offset_narrow_mv | -1.283 | -4.99 | -1.404 | -3.132 | 6.505 | 1.503 | -10.49 | -4.797 | -1.457 |
| cm_error_narrow_mv | 1.283 | 4.99 | 1.404 | 3.132 | 6.505 | 1.503 | 10.49 | 4.797 | 1.457 |

#### mode

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| dm_to_narrow_us | 0.02764 | 0.04428 | 0.085 | 0.03985 | 0.06144 | 0.01145 | 0.02104 | 0.04558 | 0.0425 |
| dm_to_wide_us | 0.03627 | 0.04489 | 0.02271 | 0.05909 | 0.0361 | 0.01469 | 0.03033 | 0.04025 | 0.02332 |
| cm_to_narrow_us | 0.1358 | 0.1293 | 0.135 | 0.1748 | 0.141 | 0.09601 | 0.1193 | 0.1156 | 0.1475 |
| cm_to_wide_us | 0.0677 | 0.06144 | 0.07004 | 0.07619 | 0.07266 | 0.05198 | 0.05969 | 0.05926 | 0.07487 |

#### supply

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| idd_wide_ma | 2.148 | 1.912 | 2.347 | 1.963 | 2.127 | 2.364 | 2.181 | 1.915 | 2.343 |
| idd_narrow_ma | 0.727 | 0.6224 | 0.8163 | 0.6639 | 0.7427 | 0.8048 | 0.7087 | 0.6257 | 0.8123 |

#### op

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| xmsa_wide_mv | 128.5 | 203 | 34.18 | 88.86 | 31.48 | 170.9 | 252.1 | 202.9 | 34.31 |
| xmsb_wide_mv | 128.5 | 203 | 34.18 | 88.86 | 31.48 | 170.9 | 252.1 | 202.9 | 34.31 |
| xmca_wide_mv | 139 | 216.3 | 41.84 | 103.5 | 42.11 | 178.7 | 262.5 | 216.3 | 41.92 |
| xmcb_wide_mv | 139 | 216.3 | 41.84 | 103.5 | 42.11 | 178.7 | 262.5 | 216.3 | 41.92 |
| xmna_wide_mv | 86.18 | 148.9 | 54.26 | 117.9 | 61.92 | 64.89 | 95.26 | 147.8 | 56.03 |
| xmnb_wide_mv | 86.18 | 148.9 | 54.26 | 117.9 | 61.92 | 64.89 | 95.26 | 147.8 | 56.03 |
| xmda_wide_mv | 312.7 | 290.9 | 334.6 | 232.8 | 238.6 | 397 | 386.1 | 291.9 | 333.3 |
| xmdb_wide_mv | 312.7 | 290.9 | 334.6 | 232.8 | 238.6 | 397 | 386.1 | 291.9 | 333.3 |
| xmwa_wide_mv | 310.9 | 288.9 | 332.6 | 230.3 | 236.3 | 395.6 | 384.6 | 290 | 331.3 |
| xmwb_wide_mv | 310.9 | 288.9 | 332.6 | 230.3 | 236.3 | 395.6 | 384.6 | 290 | 331.3 |
| xmtail_wide_mv | 198.9 | 67.3 | 348.5 | 57.55 | 142.6 | 350.9 | 271.2 | 65.23 | 351.7 |
| xminp_wide_mv | 316.8 | 364.4 | 285.6 | 305.2 | 271.4 | 325.4 | 332.3 | 366.5 | 282.1 |
| xminn_wide_mv | 316.8 | 364.4 | 285.6 | 305.2 | 271.4 | 325.4 | 332.3 | 366.5 | 282.1 |
| xmpa_wide_mv | 237 | 130 | 353.9 | 37.98 | 134.9 | 441.2 | 347.3 | 131.1 | 352.1 |
| xmpb_wide_mv | 237 | 130 | 353.9 | 37.98 | 134.9 | 441.2 | 347.3 | 131.1 | 352.1 |
| xmta_wide_mv | 38.61 | 38.63 | 38.18 | 39.59 | 36.05 | 33.61 | 39.88 | 38.66 | 38.15 |
| xmtb_wide_mv | 38.61 | 38.63 | 38.18 | 39.59 | 36.05 | 33.61 | 39.88 | 38.66 | 38.15 |
| xmla_wide_mv | 383 | 364.2 | 413.5 | 292.2 | 282.3 | 475.5 | 494.5 | 363.8 | 413.7 |
| xmlb_wide_mv | 383 | 364.2 | 413.5 | 292.2 | 282.3 | 475.5 | 494.5 | 363.8 | 413.7 |
| xmt_wide_mv | 288.5 | 169.4 | 424.1 | 171.1 | 250.6 | 414.1 | 341.8 | 169.3 | 424.2 |
| xms_wide_mv | 158.7 | 192.1 | 116.6 | 93.85 | 75.96 | 224 | 233.6 | 192.4 | 116.5 |
| xmr_wide_mv | 163.9 | 200 | 120 | 96.18 | 66.88 | 227.1 | 253.6 | 199.9 | 120 |
| margin_wide_mv | 38.61 | 38.63 | 34.18 | 37.98 | 31.48 | 33.61 | 39.88 | 38.66 | 34.31 |
| stage1_cm_wide_v | 0.5682 | 0.6284 | 0.5123 | 0.6097 | 0.5064 | 0.5331 | 0.6355 | 0.6272 | 0.5142 |
| xmsa_narrow_mv | 214.8 | 296.2 | 98.67 | 186.3 | 95.03 | 243.7 | 345.1 | 295.9 | 99.16 |
| xmsb_narrow_mv | 214.8 | 296.2 | 98.67 | 186.3 | 95.03 | 243.7 | 345.1 | 295.9 | 99.16 |
| xmca_narrow_mv | 222.1 | 305 | 103.8 | 195.6 | 101.7 | 249.4 | 353.1 | 304.8 | 104.3 |
| xmcb_narrow_mv | 222.1 | 305 | 103.8 | 195.6 | 101.7 | 249.4 | 353.1 | 304.8 | 104.3 |
| xmna_narrow_mv | 63.8 | 104 | 67.59 | 96.77 | 79 | 44.8 | 50.58 | 100.1 | 74.13 |
| xmnb_narrow_mv | 63.8 | 104 | 67.59 | 96.77 | 79 | 44.8 | 50.58 | 100.1 | 74.13 |
| xmda_narrow_mv | 315.2 | 294.3 | 334.7 | 228 | 231.6 | 403.2 | 397.4 | 296.9 | 330.4 |
| xmdb_narrow_mv | 315.2 | 294.3 | 334.7 | 228 | 231.6 | 403.2 | 397.4 | 296.9 | 330.4 |
| xmtail_narrow_mv | 292.2 | 146 | 452.9 | 157.9 | 242.6 | 435.5 | 355.2 | 143.9 | 456.2 |
| xminp_narrow_mv | 252.3 | 289.1 | 247.4 | 231.1 | 230.7 | 273.1 | 260.4 | 291.4 | 243.6 |
| xminn_narrow_mv | 252.3 | 289.1 | 247.4 | 231.1 | 230.7 | 273.1 | 260.4 | 291.4 | 243.6 |
| xmpa_narrow_mv | 272.9 | 163.2 | 393.8 | 67.18 | 163 | 481.8 | 389.6 | 167.4 | 386.9 |
| xmpb_narrow_mv | 272.9 | 163.2 | 393.8 | 67.18 | 163 | 481.8 | 389.6 | 167.4 | 386.9 |
| xmta_narrow_mv | 70.72 | 66.81 | 72.25 | 74.9 | 69.38 | 62.39 | 69.13 | 66.88 | 72.19 |
| xmtb_narrow_mv | 70.72 | 66.81 | 72.25 | 74.9 | 69.38 | 62.39 | 69.13 | 66.88 | 72.19 |
| xmla_narrow_mv | 472.4 | 444.7 | 510.8 | 389.4 | 377 | 558.5 | 575.7 | 444.6 | 510.9 |
| xmlb_narrow_mv | 472.4 | 444.7 | 510.8 | 389.4 | 377 | 558.5 | 575.7 | 444.6 | 510.9 |
| xmt_narrow_mv | 369.2 | 236.5 | 515.7 | 259.9 | 339.8 | 486.1 | 411.5 | 236.5 | 515.8 |
| xms_narrow_mv | 217.3 | 237.1 | 187.1 | 157.1 | 139.2 | 274.8 | 287.2 | 237.3 | 187.1 |
| xmr_narrow_mv | 218.9 | 242.4 | 189 | 160.7 | 132.7 | 273.5 | 298.4 | 242.4 | 189 |
| margin_narrow_mv | 63.8 | 66.81 | 67.59 | 67.18 | 69.38 | 44.8 | 50.58 | 66.88 | 72.19 |
| stage1_cm_narrow_v | 0.5688 | 0.6256 | 0.5138 | 0.6153 | 0.5155 | 0.5296 | 0.6279 | 0.6215 | 0.5208 |

#### offset

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| vos_mv | -8.341e-10 | 2.43e-09 | -4.226e-10 | 1.94e-09 | -1.434e-09 | -9.017e-09 | 1.154e-08 | -9.617e-09 | -3.523e-10 |

#### mode_tone

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| out_cm_excursion_to_narrow_mv | 159.1 | 138.2 | 174.8 | 166.8 | 163.5 | 150 | 153.3 | 135.6 | 179.2 |
| in_cm_excursion_to_narrow_mv | 147 | 125.3 | 167.2 | 148.8 | 149.4 | 142.3 | 143.3 | 120.4 | 171.7 |
| out_cm_recovery_to_narrow_us | 0.1352 | 0.125 | 0.1357 | 0.1749 | 0.1414 | 0.09619 | 0.1202 | 0.1145 | 0.15 |
| out_cm_excursion_to_wide_mv | -116.4 | -99.62 | -131.3 | -124.5 | -124.3 | -113.1 | -110.7 | -96.81 | -135 |
| in_cm_excursion_to_wide_mv | -111.6 | -90.58 | -125.4 | -112 | -116.8 | -109.4 | -107.5 | -87.22 | -130.4 |
| out_cm_recovery_to_wide_us | 0.06705 | 0.05948 | 0.06879 | 0.07888 | 0.0689 | 0.05058 | 0.05873 | 0.0583 | 0.07202 |

## Mismatch

Fixed-seed mismatch samples of sg13_lv MOS and rppd, with aw_core extracted from its layout and the other blocks as schematics, from `make mismatch`. Sigma is the sample standard deviation, and the worst is the sample farthest from zero.

| Bench | Corner | Samples | Figure | Mean | Sigma | Worst | Command |
|---|---|---|---|---|---|---|---|
| offset | ss_1p08V_m40C | 30 | vos_mv | -0.3628 | 0.8547 | -2.396 | `signoff sim crossings/crossings.toml offset --corner ss_1p08V_m40C --samples 30 --out build/mismatch/offset_ss_1p08V_m40C` |
| offset | ff_1p32V_85C | 30 | vos_mv | -0.3943 | 0.821 | -2.45 | `signoff sim crossings/crossings.toml offset --corner ff_1p32V_85C --samples 30 --out build/mismatch/offset_ff_1p32V_85C` |
| startup | tt | 30 | cm_error_narrow_mv | 8.799 | 9.25 | 36.77 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_error_wide_mv | 7.689 | 8.102 | 29.22 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_offset_narrow_mv | -1.3 | 12.8 | -36.77 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_offset_wide_mv | -2.19 | 11.04 | -29.22 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
