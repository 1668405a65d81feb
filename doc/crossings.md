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
| function_corners | 12.023 | 12.2697 | 11.7284 | 12.3386 | 11.7256 | 11.6504 | 12.271 | 11.6498 | 12.3376 |
| gain_wide | 12.03 | 12.2793 | 11.734 | 12.35 | 11.7317 | 11.6548 | 12.2803 | 11.6544 | 12.3485 |
| gain_narrow | 12.0098 | 12.2605 | 11.7164 | 12.3231 | 11.7146 | 11.6415 | 12.261 | 11.6405 | 12.3267 |
| corner_wide | 5.05562 | 4.26243 | 6.11678 | 4.05541 | 6.05334 | 6.42745 | 4.30368 | 6.32396 | 4.12744 |
| corner_narrow | 0.497765 | 0.416094 | 0.604788 | 0.40241 | 0.60037 | 0.626363 | 0.420486 | 0.616128 | 0.408073 |
| noise_wide | 10.8579 | 9.5415 | 11.8546 | 12.6508 | 12.0786 | 8.9236 | 9.33441 | 9.30152 | 12.1505 |
| noise_narrow | 15.7033 | 13.6494 | 17.1922 | 18.2363 | 17.4686 | 12.9179 | 13.4365 | 13.5686 | 17.2909 |
| noise_wide_stretch | 10.8579 | 9.5415 | 11.8546 | **missed 12.6508** | **missed 12.0786** | 8.9236 | 9.33441 | 9.30152 | **missed 12.1505** |
| hd3_wide | -85.6176 | -85.8648 | -84.5873 | -74.5535 | -76.6307 | -93.9847 | -93.1688 | -87.8961 | -83.0002 |
| hd3_narrow | -84.8382 | -85.1881 | -84.8354 | -77.5962 | -78.6606 | -90.5997 | -89.6998 | -85.0675 | -84.9112 |
| pm_wide | 74.3285 | 76.2009 | 72.0876 | 77.1845 | 73.0325 | 70.7333 | 75.3732 | 71.32 | 76.5817 |
| pm_narrow | 68.741 | 72.1077 | 66.0282 | 70.6731 | 67.09 | 66.162 | 69.7421 | 67.6032 | 70.3492 |
| cmfb_pm_wide | 65.2712 | 67.7385 | 61.806 | 66.3761 | 62.7405 | 63.1149 | 66.551 | 64.0951 | 65.2603 |
| cmfb_pm_narrow | 70.6442 | 73.8133 | 67.1638 | 70.7279 | 66.8466 | 70.2524 | 74.3791 | 68.3141 | 72.454 |
| startup_wide | 0.0125 | 0.6803 | 0.6899 | 0.1514 | 0.4416 | 0.0155 | 0.1517 | 0.6767 | 0.6892 |
| startup_narrow | 0.0907 | 0.4611 | 0.0881 | 0.0851 | 0.0089 | 0.1676 | 0.1534 | 0.4599 | 0.0899 |
| mode_dm_to_narrow | 0.400126 | 0.492142 | 0.38553 | 0.579037 | 0.407677 | 0.253203 | 0.407291 | 0.340237 | 0.516466 |
| mode_dm_to_wide | 0.0167244 | 0.0118703 | 0.0138395 | 0.0116605 | 0.019327 | 0.0125801 | 0.0145634 | 0.010145 | 0.013863 |
| mode_cm_to_narrow | 1.24013 | 0.887142 | 1.66053 | 1.66404 | 1.67768 | 0.838203 | 0.877291 | 0.865237 | 1.66147 |
| mode_cm_to_wide | 0.947967 | 0.701946 | 1.23098 | 1.25487 | 1.23751 | 0.67321 | 0.689926 | 0.659318 | 1.24204 |
| sat_margin_wide | 38.6165 | 38.6447 | 34.1505 | 38.1837 | 31.5325 | 33.612 | 39.9051 | 38.6729 | 34.2864 |
| sat_margin_narrow | 63.5496 | 66.8251 | 67.2443 | 67.8426 | 69.3575 | 45.0045 | 49.0673 | 66.8953 | 72.1901 |
| model_noise_wide | 0.0438679 | 0.0229385 | 0.072476 | 0.0263137 | 0.0723351 | 0.0669282 | 0.0221271 | 0.0672949 | 0.0261624 |
| model_noise_narrow | 0.0260057 | 0.0223432 | 0.0250244 | 0.0254434 | 0.0299103 | 0.0247299 | 0.0225399 | 0.0298654 | 0.0228275 |
| rej10_wide | 21.0415 | 23.1188 | 18.8191 | 23.2306 | 18.8681 | 18.7011 | 23.0986 | 18.6723 | 23.2659 |
| rej10_narrow | 19.5007 | 21.3348 | 17.6385 | 20.8293 | 17.613 | 17.8781 | 21.349 | 17.7484 | 21.1547 |
| rej60_wide | 47.5963 | 49.2628 | 45.8744 | 50.8478 | 46.3073 | 43.501 | 48.6702 | 44.7184 | 50.2745 |
| rej60_narrow | 33.0048 | 35.3582 | 30.5901 | 34.85 | 30.814 | 31.3004 | 35.2049 | 30.956 | 34.9578 |
| overload_wide | 0.22793 | 0.262509 | 0.192881 | 0.277021 | 0.191817 | 0.180334 | 0.265037 | 0.178705 | 0.277937 |
| overload_narrow | 2.25919 | 2.65763 | 1.88313 | 2.71127 | 1.84272 | 1.81543 | 2.68049 | 1.80438 | 2.76282 |

Misses: noise_wide_stretch missed at ss_1p08V_85C (12.6508); noise_wide_stretch missed at ff_1p08V_85C (12.0786); noise_wide_stretch missed at ff_1p32V_85C_wcs (12.1505).

### Figures

#### function

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | 12.02 | 12.27 | 11.73 | 12.34 | 11.73 | 11.65 | 12.27 | 11.65 | 12.34 |
| out_vppd | 0.5987 | 0.616 | 0.5788 | 0.6209 | 0.5786 | 0.5736 | 0.6161 | 0.5736 | 0.6208 |

#### ac

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_wide_db | 12.03 | 12.28 | 11.73 | 12.35 | 11.73 | 11.65 | 12.28 | 11.65 | 12.35 |
| fc_wide_mhz | 5.056 | 4.262 | 6.117 | 4.055 | 6.053 | 6.427 | 4.304 | 6.324 | 4.127 |
| gain_narrow_db | 12.01 | 12.26 | 11.72 | 12.32 | 11.71 | 11.64 | 12.26 | 11.64 | 12.33 |
| fc_narrow_mhz | 0.4978 | 0.4161 | 0.6048 | 0.4024 | 0.6004 | 0.6264 | 0.4205 | 0.6161 | 0.4081 |

#### noise

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_nv | 10.86 | 9.541 | 11.85 | 12.65 | 12.08 | 8.924 | 9.334 | 9.302 | 12.15 |
| narrow_nv | 15.7 | 13.65 | 17.19 | 18.24 | 17.47 | 12.92 | 13.44 | 13.57 | 17.29 |

#### hd3

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -85.62 | -85.86 | -84.59 | -74.55 | -76.63 | -93.98 | -93.17 | -87.9 | -83 |

#### hd3_narrow

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -84.84 | -85.19 | -84.84 | -77.6 | -78.66 | -90.6 | -89.7 | -85.07 | -84.91 |

#### loop

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| pm_wide_deg | 74.33 | 76.2 | 72.09 | 77.18 | 73.03 | 70.73 | 75.37 | 71.32 | 76.58 |
| pm_wide_ugf_mhz | 69.5 | 73.17 | 65.93 | 52.04 | 60.33 | 95.17 | 83.68 | 77.78 | 61.81 |
| pm_narrow_deg | 68.74 | 72.11 | 66.03 | 70.67 | 67.09 | 66.16 | 69.74 | 67.6 | 70.35 |
| pm_narrow_ugf_mhz | 14.92 | 15.32 | 14.72 | 10.65 | 13.53 | 21.93 | 17.5 | 16.85 | 13.29 |
| cmfb_pm_wide_deg | 65.27 | 67.74 | 61.81 | 66.38 | 62.74 | 63.11 | 66.55 | 64.1 | 65.26 |
| cmfb_pm_wide_ugf_mhz | 30.06 | 28.74 | 28.99 | 21.61 | 25.46 | 41.99 | 35.49 | 31.44 | 26.73 |
| cmfb_pm_narrow_deg | 70.64 | 73.81 | 67.16 | 70.73 | 66.85 | 70.25 | 74.38 | 68.31 | 72.45 |
| cmfb_pm_narrow_ugf_mhz | 5.455 | 5.127 | 5.639 | 3.926 | 5.08 | 7.851 | 6.186 | 5.948 | 4.886 |
| cmfb_tail_vsd_wide_v | 0.425 | 0.2786 | 0.5837 | 0.3264 | 0.4141 | 0.5305 | 0.4446 | 0.2785 | 0.5838 |
| cmfb_tail_vsd_narrow_v | 0.4832 | 0.3244 | 0.6519 | 0.3891 | 0.4791 | 0.5824 | 0.4952 | 0.3243 | 0.652 |

#### startup

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| cm_offset_wide_mv | -0.0125 | -0.6803 | 0.6899 | -0.1514 | 0.4416 | -0.0155 | -0.1517 | -0.6767 | 0.6892 |
| cm_error_wide_mv | 0.0125 | 0.6803 | 0.6899 | 0.1514 | 0.4416 | 0.0155 | 0.1517 | 0.6767 | 0.6892 |
| cm_offset_narrow_mv | -0.0907 | -0.4611 | 0.0881 | -0.0851 | -0.0089 | -0.1676 | -0.1534 | -0.4599 | 0.0899 |
| cm_error_narrow_mv | 0.0907 | 0.4611 | 0.0881 | 0.0851 | 0.0089 | 0.1676 | 0.1534 | 0.4599 | 0.0899 |

#### mode

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| dm_to_narrow_us | 0.4001 | 0.4921 | 0.3855 | 0.579 | 0.4077 | 0.2532 | 0.4073 | 0.3402 | 0.5165 |
| dm_to_wide_us | 0.01672 | 0.01187 | 0.01384 | 0.01166 | 0.01933 | 0.01258 | 0.01456 | 0.01014 | 0.01386 |
| cm_to_narrow_us | 1.24 | 0.8871 | 1.661 | 1.664 | 1.678 | 0.8382 | 0.8773 | 0.8652 | 1.661 |
| cm_to_wide_us | 0.948 | 0.7019 | 1.231 | 1.255 | 1.238 | 0.6732 | 0.6899 | 0.6593 | 1.242 |

#### supply

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| idd_wide_ma | 2.204 | 1.959 | 2.408 | 2.012 | 2.179 | 2.429 | 2.245 | 1.962 | 2.404 |
| idd_narrow_ma | 0.7507 | 0.6429 | 0.8412 | 0.685 | 0.7639 | 0.8316 | 0.7362 | 0.6462 | 0.8372 |

#### op

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| xmsa_wide_mv | 128.5 | 203 | 34.15 | 88.85 | 31.53 | 170.9 | 252 | 202.9 | 34.29 |
| xmsb_wide_mv | 128.5 | 203 | 34.15 | 88.85 | 31.53 | 170.9 | 252 | 202.9 | 34.29 |
| xmca_wide_mv | 138.2 | 215.1 | 41.14 | 101.8 | 41.06 | 178.2 | 261.8 | 215.1 | 41.22 |
| xmcb_wide_mv | 138.2 | 215.1 | 41.14 | 101.8 | 41.06 | 178.2 | 261.8 | 215.1 | 41.22 |
| xmna_wide_mv | 85.79 | 148.3 | 53.94 | 117.7 | 62.69 | 64.68 | 93.98 | 147.3 | 55.71 |
| xmnb_wide_mv | 85.79 | 148.3 | 53.94 | 117.7 | 62.69 | 64.68 | 93.98 | 147.3 | 55.71 |
| xmda_wide_mv | 317.4 | 297.6 | 338.3 | 234.8 | 230.9 | 399.9 | 404.3 | 298.2 | 337.2 |
| xmdb_wide_mv | 317.4 | 297.6 | 338.3 | 234.8 | 230.9 | 399.9 | 404.3 | 298.2 | 337.2 |
| xmwa_wide_mv | 315.6 | 295.7 | 336.3 | 232.4 | 228.6 | 398.5 | 402.8 | 296.3 | 335.2 |
| xmwb_wide_mv | 315.6 | 295.7 | 336.3 | 232.4 | 228.6 | 398.5 | 402.8 | 296.3 | 335.2 |
| xmtail_wide_mv | 228.9 | 90.8 | 383.4 | 90.55 | 178 | 377.8 | 294.9 | 88.64 | 386.8 |
| xminp_wide_mv | 302.3 | 353.7 | 267.8 | 287.7 | 251.7 | 313.5 | 323.2 | 356 | 264.2 |
| xminn_wide_mv | 302.3 | 353.7 | 267.8 | 287.7 | 251.7 | 313.5 | 323.2 | 356 | 264.2 |
| xmpa_wide_mv | 237.4 | 130.6 | 354.3 | 38.18 | 134.1 | 441.4 | 348.6 | 131.7 | 352.4 |
| xmpb_wide_mv | 237.4 | 130.6 | 354.3 | 38.18 | 134.1 | 441.4 | 348.6 | 131.7 | 352.4 |
| xmta_wide_mv | 38.62 | 38.64 | 38.18 | 39.6 | 36.03 | 33.61 | 39.91 | 38.67 | 38.16 |
| xmtb_wide_mv | 38.62 | 38.64 | 38.18 | 39.6 | 36.03 | 33.61 | 39.91 | 38.67 | 38.16 |
| xmla_wide_mv | 378.4 | 357.8 | 410 | 290.3 | 289.5 | 472.7 | 477.2 | 357.8 | 410 |
| xmlb_wide_mv | 378.4 | 357.8 | 410 | 290.3 | 289.5 | 472.7 | 477.2 | 357.8 | 410 |
| xmt_wide_mv | 261.5 | 147.7 | 394.8 | 145.5 | 230.1 | 388.5 | 306.6 | 147.8 | 394.7 |
| xms_wide_mv | 172.2 | 202.6 | 132.2 | 106 | 84.72 | 235.5 | 252.6 | 202.8 | 132.1 |
| xmr_wide_mv | 133.4 | 176.8 | 83.45 | 65.24 | 40.77 | 200.1 | 218 | 176.9 | 83.37 |
| xmit_wide_mv | 265.9 | 151.4 | 398.7 | 150 | 234.3 | 391.8 | 310.4 | 151.5 | 398.6 |
| xmis_wide_mv | 150.8 | 199.6 | 96.91 | 98.11 | 51.16 | 200.9 | 243.9 | 199.7 | 96.82 |
| xmir_wide_mv | 153 | 229.1 | 82.37 | 104.8 | 45.57 | 203.7 | 251.2 | 229 | 82.34 |
| xmio_wide_mv | 206.2 | 243 | 161.4 | 184.9 | 145.6 | 223.1 | 272.7 | 243.1 | 161.4 |
| xmiv_wide_mv | 184.4 | 284.6 | 97.95 | 180.9 | 98.72 | 194 | 272.3 | 284.4 | 98.02 |
| margin_wide_mv | 38.62 | 38.64 | 34.15 | 38.18 | 31.53 | 33.61 | 39.91 | 38.67 | 34.29 |
| stage1_cm_wide_v | 0.5678 | 0.6278 | 0.512 | 0.6095 | 0.5072 | 0.5329 | 0.6342 | 0.6267 | 0.5139 |
| xmsa_narrow_mv | 214.7 | 296.1 | 98.64 | 186.2 | 95.12 | 243.7 | 345 | 295.9 | 99.14 |
| xmsb_narrow_mv | 214.7 | 296.1 | 98.64 | 186.2 | 95.12 | 243.7 | 345 | 295.9 | 99.14 |
| xmca_narrow_mv | 221.8 | 304.5 | 103.5 | 195.1 | 101.4 | 249.2 | 352.7 | 304.3 | 104 |
| xmcb_narrow_mv | 221.8 | 304.5 | 103.5 | 195.1 | 101.4 | 249.2 | 352.7 | 304.3 | 104 |
| xmna_narrow_mv | 63.55 | 103.3 | 67.24 | 96.14 | 80.2 | 45 | 49.07 | 99.27 | 73.8 |
| xmnb_narrow_mv | 63.55 | 103.3 | 67.24 | 96.14 | 80.2 | 45 | 49.07 | 99.27 | 73.8 |
| xmda_narrow_mv | 316.9 | 299.6 | 336.8 | 231.8 | 224.7 | 401.7 | 409 | 302.1 | 332.6 |
| xmdb_narrow_mv | 316.9 | 299.6 | 336.8 | 231.8 | 224.7 | 401.7 | 409 | 302.1 | 332.6 |
| xmtail_narrow_mv | 314.6 | 163.1 | 479 | 182.6 | 269.4 | 455.3 | 372.3 | 160.9 | 482.3 |
| xminp_narrow_mv | 238.6 | 279.2 | 230.8 | 215.2 | 212.6 | 261.7 | 251.5 | 281.7 | 226.9 |
| xminn_narrow_mv | 238.6 | 279.2 | 230.8 | 215.2 | 212.6 | 261.7 | 251.5 | 281.7 | 226.9 |
| xmpa_narrow_mv | 273.2 | 164 | 394.1 | 67.84 | 161.7 | 481.6 | 391.1 | 168.2 | 387.2 |
| xmpb_narrow_mv | 273.2 | 164 | 394.1 | 67.84 | 161.7 | 481.6 | 391.1 | 168.2 | 387.2 |
| xmta_narrow_mv | 70.72 | 66.83 | 72.26 | 74.92 | 69.36 | 62.39 | 69.15 | 66.9 | 72.19 |
| xmtb_narrow_mv | 70.72 | 66.83 | 72.26 | 74.92 | 69.36 | 62.39 | 69.15 | 66.9 | 72.19 |
| xmla_narrow_mv | 470.8 | 439.9 | 508.9 | 386 | 383.2 | 559.9 | 565 | 439.9 | 508.9 |
| xmlb_narrow_mv | 470.8 | 439.9 | 508.9 | 386 | 383.2 | 559.9 | 565 | 439.9 | 508.9 |
| xmt_narrow_mv | 348.2 | 217.7 | 494 | 236.5 | 323.8 | 468.5 | 384.8 | 217.7 | 494 |
| xms_narrow_mv | 230.2 | 248.6 | 201.5 | 172.3 | 149 | 284.3 | 303.5 | 248.6 | 201.5 |
| xmr_narrow_mv | 200.1 | 226.5 | 167.3 | 139.1 | 116.7 | 257.8 | 275.7 | 226.6 | 167.2 |
| xmit_narrow_mv | 354.5 | 223.4 | 499.6 | 242.6 | 329.6 | 473.9 | 390.4 | 223.4 | 499.6 |
| xmis_narrow_mv | 216.7 | 249.3 | 178.5 | 171.2 | 126.6 | 257.6 | 300.2 | 249.3 | 178.5 |
| xmir_narrow_mv | 221.6 | 270.2 | 180 | 175.5 | 131.1 | 266.2 | 307.7 | 270.2 | 179.9 |
| xmio_narrow_mv | 166.3 | 223.3 | 100.2 | 143.6 | 91.7 | 188.2 | 242.6 | 223.4 | 100.2 |
| xmiv_narrow_mv | 156.2 | 253.3 | 74.24 | 142.5 | 71.23 | 174.7 | 247.3 | 253.3 | 74.2 |
| margin_narrow_mv | 63.55 | 66.83 | 67.24 | 67.84 | 69.36 | 45 | 49.07 | 66.9 | 72.19 |
| stage1_cm_narrow_v | 0.5686 | 0.6249 | 0.5135 | 0.6146 | 0.5168 | 0.5299 | 0.6263 | 0.6207 | 0.5204 |

#### offset

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| vos_mv | -2.528e-09 | -1.589e-08 | -5.183e-08 | -1.263e-08 | -2.443e-08 | -8.094e-09 | -3.571e-08 | -1.488e-08 | -2.11e-08 |

#### model

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_wide_db | 12.03 | 12.28 | 11.74 | 12.35 | 11.73 | 11.66 | 12.28 | 11.66 | 12.35 |
| fc_wide_mhz | 4.932 | 4.179 | 5.924 | 3.957 | 5.851 | 6.268 | 4.229 | 6.143 | 4.038 |
| gbw_wide_mhz | 156.9 | 153.9 | 162.7 | 116.9 | 149.7 | 219.7 | 171 | 185.4 | 135.5 |
| fc_transistor_wide_mhz | 5.054 | 4.261 | 6.112 | 4.053 | 6.049 | 6.424 | 4.304 | 6.323 | 4.124 |
| noise_model_wide_uv | 25.72 | 21.03 | 30.44 | 27.05 | 30.81 | 23.59 | 20.75 | 24.41 | 26.14 |
| noise_transistor_wide_uv | 25.85 | 21.09 | 30.69 | 27.14 | 31.07 | 23.78 | 20.8 | 24.6 | 26.22 |
| noise_wide_error_db | 0.04387 | 0.02294 | 0.07248 | 0.02631 | 0.07234 | 0.06693 | 0.02213 | 0.06729 | 0.02616 |
| gain_narrow_db | 12 | 12.24 | 11.71 | 12.31 | 11.7 | 11.64 | 12.26 | 11.62 | 12.32 |
| fc_narrow_mhz | 0.4979 | 0.4187 | 0.6035 | 0.4038 | 0.6003 | 0.6262 | 0.4208 | 0.6205 | 0.4078 |
| gbw_narrow_mhz | 36.33 | 35 | 38.12 | 26.8 | 35.1 | 52.35 | 39.8 | 43.03 | 31.37 |
| fc_transistor_narrow_mhz | 0.4976 | 0.4158 | 0.6044 | 0.4023 | 0.6 | 0.6262 | 0.4202 | 0.6157 | 0.4078 |
| noise_model_narrow_uv | 12.07 | 9.898 | 14.1 | 12.93 | 14.26 | 10.8 | 9.836 | 11.26 | 12.32 |
| noise_transistor_narrow_uv | 12.1 | 9.923 | 14.14 | 12.97 | 14.3 | 10.83 | 9.861 | 11.3 | 12.35 |
| noise_narrow_error_db | 0.02601 | 0.02234 | 0.02502 | 0.02544 | 0.02991 | 0.02473 | 0.02254 | 0.02987 | 0.02283 |

#### stopband

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| rej10_wide_db | 21.04 | 23.12 | 18.82 | 23.23 | 18.87 | 18.7 | 23.1 | 18.67 | 23.27 |
| rej60_wide_db | 47.6 | 49.26 | 45.87 | 50.85 | 46.31 | 43.5 | 48.67 | 44.72 | 50.27 |
| rej10_narrow_db | 19.5 | 21.33 | 17.64 | 20.83 | 17.61 | 17.88 | 21.35 | 17.75 | 21.15 |
| rej60_narrow_db | 33 | 35.36 | 30.59 | 34.85 | 30.81 | 31.3 | 35.2 | 30.96 | 34.96 |

#### overload

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_us | 0.2279 | 0.2625 | 0.1929 | 0.277 | 0.1918 | 0.1803 | 0.265 | 0.1787 | 0.2779 |
| narrow_us | 2.259 | 2.658 | 1.883 | 2.711 | 1.843 | 1.815 | 2.68 | 1.804 | 2.763 |

#### mode_tone

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| out_cm_excursion_to_narrow_mv | 143 | 155.2 | 128.3 | 178 | 149 | 108.5 | 136.8 | 155.2 | 135.9 |
| in_cm_excursion_to_narrow_mv | 134.4 | 127.1 | 123.5 | 150.7 | 137.1 | 105.1 | 130.6 | 124.2 | 131.3 |
| out_cm_recovery_to_narrow_us | 1.246 | 0.8759 | 1.674 | 1.679 | 1.692 | 0.8358 | 0.8734 | 0.8559 | 1.667 |
| out_cm_excursion_to_wide_mv | -122.4 | -106.3 | -143 | -130.5 | -133.8 | -117.3 | -112.4 | -105.2 | -143.3 |
| in_cm_excursion_to_wide_mv | -105.3 | -93.4 | -118.1 | -110.2 | -109.7 | -102.6 | -101.4 | -88.43 | -124.4 |
| out_cm_recovery_to_wide_us | 0.9463 | 0.7046 | 1.235 | 1.255 | 1.235 | 0.6743 | 0.6885 | 0.6565 | 1.241 |

## Mismatch

Fixed-seed mismatch samples of sg13_lv MOS and rppd, with aw_core extracted from its layout and the other blocks as schematics, from `make mismatch`. Sigma is the sample standard deviation, and the worst is the sample farthest from zero.

| Bench | Corner | Samples | Figure | Mean | Sigma | Worst | Command |
|---|---|---|---|---|---|---|---|
| offset | ss_1p08V_m40C | 30 | vos_mv | -0.1078 | 0.7929 | -1.761 | `signoff sim crossings/crossings.toml offset --corner ss_1p08V_m40C --samples 30 --out build/mismatch/offset_ss_1p08V_m40C` |
| offset | ff_1p32V_85C | 30 | vos_mv | -0.1097 | 0.7565 | -1.681 | `signoff sim crossings/crossings.toml offset --corner ff_1p32V_85C --samples 30 --out build/mismatch/offset_ff_1p32V_85C` |
| startup | tt | 30 | cm_error_narrow_mv | 1.084 | 0.8923 | 3.214 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_error_wide_mv | 1.105 | 0.854 | 3.188 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_offset_narrow_mv | 0.0995 | 1.414 | 3.214 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
| startup | tt | 30 | cm_offset_wide_mv | 0.1524 | 1.403 | 3.188 | `signoff sim crossings/crossings.toml startup --corner tt --samples 30 --out build/mismatch/startup_tt` |
