# Crossings and mismatch

We ran every bench at the crossings of the specification's ranges that the locked corners do not reach, in both modes and at every gain step, with the start-up aid in place and the core extracted. The sections below are written by `make crossings` and `make mismatch` (crossings/crossings.py), and this summary by hand from the crossing run of 2026-12-25 (transistors, extracted core).

- In the full run below (2026-12-25, the start-up aid before DR-20) every binding row held at every crossing but one, cmfb_pm_wide at ss devices with low R and C, where the loop bench started from the second DC operating point described below. The aid was then replaced (DR-20), and every bench that it bears on was run again at the crossings on the final design (section Start-up aid at the crossings). There the op, loop and model benches read the normal state, and no row is missed.
- The gain steps hold at every crossing. The 0 dB gain stays within -0.11 to +0.08 dB and the 6 dB corner rises to 6.86 MHz, the 0 dB corner to 7.14 MHz (ss devices with low R and C), against 7.5 MHz. HD3 at 0.6 Vppd is -71.5 dBc at worst (6 dB, ss with low R and C). A gain-code change settles in 0.205 us (wide) and 2.18 us (narrow) at worst, both at ss 1.08 V 85 C.
- With the old aid one crossing showed a second DC operating point. With ss devices and low R and C (ss_1p08V_m40C_bcs), at 0 dB in wide mode, the operating point of the op and loop benches had both outputs at 0.98 V, the input CM at 0.64 V and the start-up aid on, so those benches printed a saturation margin of -560 mV and a CM loop margin of -90 deg there, and the model's block runs a response 10.0 dB off. A 100 us ramp held the outputs at the top rail up to 1.054 V. The new aid detects that state from the outputs and leaves the normal state as the only DC solution found there (section Start-up aid at the crossings).
- The stretch row noise_wide_stretch (12 nV/rtHz) is missed at the hot crossings, by up to 12.7 nV/rtHz at ss 1.08 V 85 C. It gates nothing.
- The tables below hold the model bench as it was before its OTA came from the open-loop block bench. That bench was then run on its own at the six crossings (`signoff sim crossings/crossings.toml model --corner ... --samples 0`, model against transistors, extracted core). Its integrated noise agrees with transistor .noise within 0.03 dB, and its gain agrees with the transistors' within 0.10 dB in narrow mode and 0.08 dB in wide mode at every step, except at 0 dB in wide mode with ss devices and low R and C. There its block runs start from that second DC operating point, and the response differs by 10.0 dB (the transistors' own response deck reads the normal 0 dB gain there), so model_response_wide is missed at that crossing.
- Supply current is held at the typical corner only. In narrow mode it reaches 0.842 mA at ff 1.32 V 85 C (0.751 mA at tt).
- Apart from the point above, the worst margins are 31.5 mV past Vdsat in wide mode (ff 1.08 V 85 C) and 45.0 mV in narrow mode (ff 1.32 V -40 C), against the 25 mV floor of the sat_margin rows. The narrow phase margin is lowest at ff 1.32 V 85 C (64.9 deg, 6 dB and 0 dB steps) and the CM loop's at ff 1.32 V 85 C (61.8 deg).
- A mode edge with a 1 MHz tone at 0.6 Vppd present (bench mode_tone) moves the output CM by +142 mV into narrow mode and -122 mV into wide mode at tt, and by at most +178 and -143 mV over the crossings. The output CM is back within 10 mV in 1.71 us at most. The jump comes from the bias lines switching with the mode.
- The mismatch section below is from the run before the gain steps and the start-up aid. The sign-off rows cm_sigma_wide and cm_sigma_narrow give the current spread (README results).
- The channel (section Channel crossings, `make channel-crossings` on 2026-12-26, transistors, both cores extracted) comes up and meets every row at its four crossings but the noise rows at the two hot crossings with slow parts: 17.12 and 23.57 nV/rtHz at ss 1.08 V 85 C and 16.48 and 22.35 nV/rtHz at ff devices with high R and C (85 C), against 16 and 22. At the locked corners the worst is 15.26 and 21.21 at ff 1.32 V 85 C. The noise rows are missed at 85 C with typical parts too, a case that the four crossings do not hold: `signoff sim signoff/aw_channel.toml ch_noise --corner tt --at temp=85 --at vdd=1.08,1.32` and the same with `--at vdd=1.2` (2026-12-26, `--samples 0`, transistors, both cores extracted) gave 16.22 and 22.42 nV/rtHz at 1.08 V, 16.05 and 22.21 at 1.2 V and 15.91 and 22.04 at 1.32 V (wide and narrow), so ch_noise_narrow is missed at every supply there and ch_noise_wide at 1.08 and 1.2 V. At ss 85 C the first section's corner falls to 3.93 MHz, so its gain at 2 MHz, which refers the second section's noise to the input, is lower, while the OTAs' noise and the resistors' noise are at their highest. The misses are not mended in this run and are listed here, in doc/design_notes.md and in the datasheet. A lower impedance in the second section helps little (2.7 kohm gave 15.00 against 15.26 nV/rtHz at ff 85 C in a scratch run), so the first section's share has to come down as well. The thinnest other margins there are the narrow rejection at 5 MHz (51.9 dB against 50, ff 1.08 V 85 C and ss devices with low R and C), the wide saturation margin (26.9 mV against 25, ff 1.08 V 85 C) and the channel's HD3 (-62.9 dBc narrow at ff 1.08 V 85 C).

## Start-up aid at the crossings

The benches that the start-up aid of DR-20 bears on, run on the final design at the crossings where its margin is smallest, with `--samples 0`, transistors, aw_core extracted (`signoff sim crossings/crossings.toml BENCH --corner CORNER [--at ...]`, 2026-12-26). The headroom is the corner's supply less the highest supply at which the output CM is more than 50 mV from its reference during a 100 us ramp, worst over codes 00, 01 and 10.

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| startup_headroom_wide (mV) | 198.3 | 324.8 | 130.8 | 558.6 |
| startup_headroom_narrow (mV) | 299.1 | 413.3 | 225.1 | 654.1 |

At ss_1p08V_m40C_bcs, where the old aid left the second operating point:

| Row | Figure |
|---|---|
| sat_margin_wide, sat_margin_narrow (op) | 33.6 mV, 66.8 mV |
| pm_wide, pm_narrow (loop, 12 dB) | 71.6 deg, 67.6 deg |
| pm at 6 and 0 dB, wide and narrow (loop) | 71.3, 71.7, 66.6, 66.5 deg |
| cmfb_pm_wide, cmfb_pm_narrow (loop, worst over the steps) | 64.0 deg, 68.4 deg |
| model_response_wide, model_response_narrow (model) | 0.120 dB, 0.099 dB |
| model_noise_wide, model_noise_narrow (model) | 0.009 dB, 0.006 dB |
| startup_wide, startup_narrow (startup) | 0.68 mV, 0.46 mV |
| startup_wide_ss_1p32V, startup_narrow_ss_1p32V (startup at 1.32 V) | 0.15 mV, 0.15 mV |
| startup_steps_wide, startup_steps_narrow (startup_steps) | 0.63 mV, 0.43 mV |

The other crossings of the full table (ff 1.32 V -40 C, ss 1.32 V -40 C) and the rest of the benches were not run again on the final design. At the three locked corners every row of the amplifier is met in the sign-off run named in the README.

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
| function_corners | 11.9914 | 12.2114 | 11.7015 | 12.2847 | 11.6819 | 11.6274 | 12.2478 | 11.5827 | 12.3141 |
| gain_wide | 11.9986 | 12.2226 | 11.7071 | 12.2969 | 11.6882 | 11.6319 | 12.2573 | 11.5889 | 12.325 |
| gain_narrow | 11.9784 | 12.2038 | 11.6895 | 12.2701 | 11.6713 | 11.6187 | 12.238 | 11.5751 | 12.3032 |
| corner_wide | 5.05935 | 4.26735 | 6.12155 | 4.06091 | 6.06117 | 6.4304 | 4.30538 | 6.33448 | 4.12953 |
| corner_narrow | 0.497899 | 0.416281 | 0.604942 | 0.402628 | 0.600645 | 0.626462 | 0.42055 | 0.616507 | 0.408148 |
| gain_6db_wide | 5.98817 | 6.09821 | 5.83835 | 6.13603 | 5.82261 | 5.7979 | 6.12229 | 5.7677 | 6.15726 |
| gain_6db_narrow | 5.97587 | 6.08516 | 5.82886 | 6.1188 | 5.81327 | 5.79042 | 6.10915 | 5.75971 | 6.14307 |
| gain_0db_wide | -0.00355731 | 0.060001 | -0.081522 | 0.0793909 | -0.0825831 | -0.10455 | 0.0604671 | -0.104794 | 0.0790218 |
| gain_0db_narrow | -0.0120051 | 0.0495962 | -0.086948 | 0.0667075 | -0.0880674 | -0.109138 | 0.0502335 | -0.109908 | 0.0684354 |
| corner_6db_wide | 5.46585 | 4.56657 | 6.68199 | 4.43952 | 6.66657 | 6.85964 | 4.57614 | 6.83919 | 4.45995 |
| corner_0db_wide | 5.69904 | 4.73227 | 7.01725 | 4.65543 | 7.03383 | 7.10791 | 4.72383 | 7.13882 | 4.64381 |
| corner_6db_narrow | 0.513619 | 0.426977 | 0.626623 | 0.41752 | 0.623951 | 0.642341 | 0.430868 | 0.634183 | 0.421069 |
| corner_0db_narrow | 0.521495 | 0.431012 | 0.638156 | 0.424491 | 0.636207 | 0.650572 | 0.435807 | 0.64117 | 0.42757 |
| noise_wide | 10.8734 | 9.56104 | 11.8708 | 12.677 | 12.1019 | 8.93416 | 9.34479 | 9.32108 | 12.1661 |
| noise_narrow | 15.7148 | 13.6601 | 17.2067 | 18.2549 | 17.4887 | 12.9262 | 13.4435 | 13.5783 | 17.3046 |
| noise_wide_stretch | 10.8734 | 9.56104 | 11.8708 | **missed 12.677** | **missed 12.1019** | 8.93416 | 9.34479 | 9.32108 | **missed 12.1661** |
| hd3_wide | -85.2289 | -82.2116 | -84.5177 | -74.14 | -76.5173 | -93.6474 | -92.4133 | -83.1814 | -82.9378 |
| hd3_narrow | -84.3964 | -81.9669 | -84.7487 | -76.8779 | -78.4128 | -90.1991 | -89.0993 | -81.6928 | -84.8244 |
| pm_wide | 74.5885 | 76.3872 | 72.4344 | 77.3872 | 73.3623 | 71.0388 | 75.5361 | 71.645 | 76.79 |
| pm_narrow | 68.7659 | 72.1188 | 66.0627 | 70.6692 | 67.1062 | 66.2033 | 69.7656 | 67.6145 | 70.3721 |
| cmfb_pm_wide | 65.2949 | 67.7903 | 61.8242 | 66.4216 | 62.7806 | 63.1173 | 66.5593 | **missed -90.238** | 65.2766 |
| cmfb_pm_narrow | 70.6018 | 73.8299 | 67.1106 | 70.765 | 66.8454 | 70.1512 | 74.3047 | 68.3531 | 72.3981 |
| pm_6db_wide | 74.4796 | 76.8625 | 71.2947 | 76.7013 | 71.6581 | 71.325 | 76.1139 | 71.3858 | 76.779 |
| pm_6db_narrow | 68.1548 | 71.7248 | 64.9007 | 69.2515 | 65.3882 | 66.243 | 69.8963 | 66.6691 | 69.9194 |
| pm_0db_wide | 74.8318 | 77.4761 | 71.2234 | 76.8378 | 71.3124 | 71.8591 | 76.6919 | 82.6026 | 77.1269 |
| pm_0db_narrow | 68.2733 | 71.7535 | 64.8937 | 68.9586 | 65.0005 | 66.6939 | 70.3382 | 66.5228 | 70.1257 |
| startup_wide | 0.0125 | 0.6799 | 0.6875 | 0.1514 | 0.4386 | 0.0154 | 0.1516 | 0.6761 | 0.6867 |
| startup_narrow | 0.0907 | 0.4609 | 0.0851 | 0.0853 | 0.012 | 0.1676 | 0.1534 | 0.4596 | 0.0869 |
| mode_dm_to_narrow | 0.399055 | 0.485457 | 0.3846 | 0.576722 | 0.407619 | 0.252303 | 0.407423 | 0.337431 | 0.515497 |
| mode_dm_to_wide | 0.0164816 | 0.0121192 | 0.0137773 | 0.0119522 | 0.0199004 | 0.0124083 | 0.0142375 | 0.0101742 | 0.0139329 |
| mode_cm_to_narrow | 1.25405 | 0.900457 | 1.6796 | 1.68172 | 1.69762 | 0.852303 | 0.887423 | 0.877431 | 1.6755 |
| mode_cm_to_wide | 0.958549 | 0.716229 | 1.24877 | 1.27139 | 1.24942 | 0.683807 | 0.698698 | 0.669578 | 1.2581 |
| sat_margin_wide | 38.5737 | 34.5172 | 34.1377 | 33.739 | 31.5195 | 33.5776 | 39.869 | **missed -560.199** | 34.2735 |
| sat_margin_narrow | 63.5693 | 66.721 | 67.2889 | 60.324 | 69.1719 | 45.0204 | 49.0816 | 66.7705 | 72.026 |
| model_noise_wide | 0.0424057 | 0.0115421 | 0.0744704 | 0.0195364 | 0.0718805 | 0.0684325 | 0.0204029 | 0.0555728 | 0.0266915 |
| model_noise_narrow | 0.0217248 | 0.00796426 | 0.0233929 | 0.0161184 | 0.0254869 | 0.0225257 | 0.0187798 | 0.0128973 | 0.0214044 |
| gain_edge_wide | 0.166538 | 0.199804 | 0.132852 | 0.204954 | 0.132496 | 0.129861 | 0.199604 | 0.130629 | 0.204877 |
| gain_edge_narrow | 1.76852 | 2.14099 | 1.44143 | 2.18301 | 1.44561 | 1.40487 | 2.11994 | 1.42496 | 2.16878 |
| hd3_6db | -85.5206 | -72.9844 | -87.1129 | -74.3498 | -78.1387 | -93.8385 | -91.2314 | -71.5192 | -86.2227 |
| hd3_0db | -91.6927 | -92.007 | -90.6265 | -80.7216 | -82.4374 | -99.8384 | -99.3811 | -93.5415 | -89.412 |
| startup_steps_wide | 0.0724 | 0.6288 | 0.7773 | 0.1123 | 0.5457 | 0.0566 | 0.1155 | 0.6259 | 0.7775 |
| startup_steps_narrow | 0.0686 | 0.4315 | 0.1381 | 0.0607 | 0.0379 | 0.1474 | 0.1304 | 0.4306 | 0.1397 |
| rej10_wide | 21.1447 | 23.2271 | 18.9225 | 23.3428 | 18.9727 | 18.7957 | 23.1989 | 18.7697 | 23.372 |
| rej10_narrow | 19.5065 | 21.3449 | 17.5788 | 20.8375 | 17.512 | 17.8827 | 21.3567 | 17.7403 | 21.1622 |
| rej60_wide | 48.1532 | 49.8345 | 46.436 | 51.4138 | 46.862 | 44.0647 | 49.2364 | 45.2761 | 50.8538 |
| rej60_narrow | 33.0541 | 35.4196 | 30.6415 | 34.9075 | 30.872 | 31.3506 | 35.2471 | 31.0265 | 34.9991 |
| overload_wide | 0.229148 | 0.26231 | 0.195511 | 0.278135 | 0.19349 | 0.178776 | 0.265525 | 0.182066 | 0.27868 |
| overload_narrow | 2.25844 | 2.65789 | 1.88349 | 2.71415 | 1.84646 | 1.8162 | 2.68442 | 1.80875 | 2.76238 |

Misses: noise_wide_stretch missed at ss_1p08V_85C (12.677); noise_wide_stretch missed at ff_1p08V_85C (12.1019); noise_wide_stretch missed at ff_1p32V_85C_wcs (12.1661); cmfb_pm_wide missed at ss_1p08V_m40C_bcs (-90.238); sat_margin_wide missed at ss_1p08V_m40C_bcs (-560.199).

### Figures

#### function

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | 11.99 | 12.21 | 11.7 | 12.28 | 11.68 | 11.63 | 12.25 | 11.58 | 12.31 |
| out_vppd | 0.5966 | 0.6119 | 0.577 | 0.6171 | 0.5757 | 0.5721 | 0.6144 | 0.5691 | 0.6191 |

#### ac

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_wide_db | 12 | 12.22 | 11.71 | 12.3 | 11.69 | 11.63 | 12.26 | 11.59 | 12.32 |
| fc_wide_mhz | 5.059 | 4.267 | 6.122 | 4.061 | 6.061 | 6.43 | 4.305 | 6.334 | 4.13 |
| gain_6db_wide_db | 5.988 | 6.098 | 5.838 | 6.136 | 5.823 | 5.798 | 6.122 | 5.768 | 6.157 |
| fc_6db_wide_mhz | 5.466 | 4.567 | 6.682 | 4.44 | 6.667 | 6.86 | 4.576 | 6.839 | 4.46 |
| gain_0db_wide_db | -0.003557 | 0.06 | -0.08152 | 0.07939 | -0.08258 | -0.1046 | 0.06047 | -0.1048 | 0.07902 |
| fc_0db_wide_mhz | 5.699 | 4.732 | 7.017 | 4.655 | 7.034 | 7.108 | 4.724 | 7.139 | 4.644 |
| gain_0db11_wide_db | -0.003557 | 0.06 | -0.08152 | 0.07939 | -0.08258 | -0.1046 | 0.06047 | -0.1048 | 0.07902 |
| fc_0db11_wide_mhz | 5.699 | 4.732 | 7.017 | 4.655 | 7.034 | 7.108 | 4.724 | 7.139 | 4.644 |
| gain_narrow_db | 11.98 | 12.2 | 11.69 | 12.27 | 11.67 | 11.62 | 12.24 | 11.58 | 12.3 |
| fc_narrow_mhz | 0.4979 | 0.4163 | 0.6049 | 0.4026 | 0.6006 | 0.6265 | 0.4205 | 0.6165 | 0.4081 |
| gain_6db_narrow_db | 5.976 | 6.085 | 5.829 | 6.119 | 5.813 | 5.79 | 6.109 | 5.76 | 6.143 |
| fc_6db_narrow_mhz | 0.5136 | 0.427 | 0.6266 | 0.4175 | 0.624 | 0.6423 | 0.4309 | 0.6342 | 0.4211 |
| gain_0db_narrow_db | -0.01201 | 0.0496 | -0.08695 | 0.06671 | -0.08807 | -0.1091 | 0.05023 | -0.1099 | 0.06844 |
| fc_0db_narrow_mhz | 0.5215 | 0.431 | 0.6382 | 0.4245 | 0.6362 | 0.6506 | 0.4358 | 0.6412 | 0.4276 |
| gain_0db11_narrow_db | -0.01201 | 0.0496 | -0.08695 | 0.06671 | -0.08807 | -0.1091 | 0.05023 | -0.1099 | 0.06844 |
| fc_0db11_narrow_mhz | 0.5215 | 0.431 | 0.6382 | 0.4245 | 0.6362 | 0.6506 | 0.4358 | 0.6412 | 0.4276 |

#### noise

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_nv | 10.87 | 9.561 | 11.87 | 12.68 | 12.1 | 8.934 | 9.345 | 9.321 | 12.17 |
| narrow_nv | 15.71 | 13.66 | 17.21 | 18.25 | 17.49 | 12.93 | 13.44 | 13.58 | 17.3 |
| wide_6db_nv | 15.65 | 14 | 16.83 | 18.3 | 17.08 | 12.86 | 13.76 | 13.28 | 17.73 |
| wide_0db_nv | 24.68 | 22.37 | 26.18 | 29.04 | 26.49 | 20.18 | 22.05 | 20.71 | 28.29 |
| narrow_6db_nv | 20.82 | 18.35 | 22.55 | 24.3 | 22.88 | 17.08 | 18.08 | 17.83 | 23.2 |
| narrow_0db_nv | 30.89 | 27.65 | 33.05 | 36.36 | 33.46 | 25.2 | 27.26 | 26.18 | 34.89 |

#### hd3

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -85.23 | -82.21 | -84.52 | -74.14 | -76.52 | -93.65 | -92.41 | -83.18 | -82.94 |

#### hd3_narrow

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -84.4 | -81.97 | -84.75 | -76.88 | -78.41 | -90.2 | -89.1 | -81.69 | -84.82 |

#### loop

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| pm_wide_deg | 74.59 | 76.39 | 72.43 | 77.39 | 73.36 | 71.04 | 75.54 | 71.64 | 76.79 |
| pm_wide_ugf_mhz | 69.32 | 73.05 | 65.63 | 51.87 | 60.02 | 94.97 | 83.62 | 77.47 | 61.69 |
| pm_narrow_deg | 68.77 | 72.12 | 66.06 | 70.67 | 67.11 | 66.2 | 69.77 | 67.61 | 70.37 |
| pm_narrow_ugf_mhz | 14.91 | 15.31 | 14.71 | 10.64 | 13.52 | 21.92 | 17.5 | 16.83 | 13.28 |
| pm_6db_wide_deg | 74.48 | 76.86 | 71.29 | 76.7 | 71.66 | 71.33 | 76.11 | 71.39 | 76.78 |
| pm_6db_wide_ugf_mhz | 66.58 | 70.41 | 62.91 | 49.36 | 57.33 | 92.11 | 81.48 | 74.11 | 59.42 |
| pm_6db_narrow_deg | 68.15 | 71.72 | 64.9 | 69.25 | 65.39 | 66.24 | 69.9 | 66.67 | 69.92 |
| pm_6db_narrow_ugf_mhz | 14.67 | 15.01 | 14.48 | 10.41 | 13.25 | 21.75 | 17.35 | 16.5 | 13.1 |
| pm_0db_wide_deg | 74.83 | 77.48 | 71.22 | 76.84 | 71.31 | 71.86 | 76.69 | 82.6 | 77.13 |
| pm_0db_wide_ugf_mhz | 65.1 | 68.73 | 61.4 | 47.89 | 55.72 | 90.64 | 80.39 | 10.41 | 58.36 |
| pm_0db_narrow_deg | 68.27 | 71.75 | 64.89 | 68.96 | 65 | 66.69 | 70.34 | 66.52 | 70.13 |
| pm_0db_narrow_ugf_mhz | 14.6 | 14.77 | 14.43 | 10.29 | 13.13 | 21.79 | 17.33 | 16.25 | 13.07 |
| cmfb_pm_12db_wide_deg | 65.29 | 67.79 | 61.82 | 66.42 | 62.78 | 63.12 | 66.56 | 64.17 | 65.28 |
| cmfb_pm_12db_wide_ugf_mhz | 30.05 | 28.73 | 28.99 | 21.6 | 25.46 | 42 | 35.49 | 31.43 | 26.72 |
| cmfb_pm_12db_narrow_deg | 70.6 | 73.83 | 67.11 | 70.77 | 66.85 | 70.15 | 74.3 | 68.35 | 72.4 |
| cmfb_pm_12db_narrow_ugf_mhz | 5.459 | 5.134 | 5.641 | 3.93 | 5.083 | 7.854 | 6.189 | 5.956 | 4.888 |
| cmfb_pm_6db_wide_deg | 66.53 | 69.88 | 62.88 | 68.39 | 64.21 | 63.92 | 67.38 | 66.27 | 66.17 |
| cmfb_pm_6db_wide_ugf_mhz | 30.18 | 28.03 | 29.3 | 21.14 | 25.36 | 42.42 | 35.84 | 30.34 | 27.18 |
| cmfb_pm_6db_narrow_deg | 72.96 | 76.44 | 69.52 | 74.01 | 69.72 | 71.76 | 76.05 | 71.13 | 74.55 |
| cmfb_pm_6db_narrow_ugf_mhz | 6.165 | 5.703 | 6.408 | 4.427 | 5.702 | 8.822 | 7.016 | 6.572 | 5.584 |
| cmfb_pm_0db_wide_deg | 67.05 | 71.68 | 63.16 | 69.98 | 65.03 | 64.1 | 67.64 | -90.24 | 66.23 |
| cmfb_pm_0db_wide_ugf_mhz | 30.12 | 26.55 | 29.55 | 20.22 | 25.25 | 42.54 | 35.76 | 12.23 | 27.46 |
| cmfb_pm_0db_narrow_deg | 72.97 | 76.82 | 69.32 | 74.33 | 69.79 | 71.64 | 76 | 71.53 | 74.39 |
| cmfb_pm_0db_narrow_ugf_mhz | 6.637 | 6.01 | 6.979 | 4.766 | 6.18 | 9.445 | 7.5 | 6.956 | 6.046 |
| cmfb_pm_wide_deg | 65.29 | 67.79 | 61.82 | 66.42 | 62.78 | 63.12 | 66.56 | -90.24 | 65.28 |
| cmfb_pm_narrow_deg | 70.6 | 73.83 | 67.11 | 70.77 | 66.85 | 70.15 | 74.3 | 68.35 | 72.4 |
| cmfb_tail_vsd_12db_wide_v | 0.425 | 0.2786 | 0.5837 | 0.3264 | 0.4141 | 0.5305 | 0.4446 | 0.2785 | 0.5838 |
| cmfb_tail_vsd_6db_wide_v | 0.4256 | 0.2795 | 0.5842 | 0.3274 | 0.4146 | 0.531 | 0.4453 | 0.2795 | 0.5843 |
| cmfb_tail_vsd_0db_wide_v | 0.4265 | 0.2811 | 0.5849 | 0.3289 | 0.4154 | 0.5318 | 0.4463 | 0.3486 | 0.585 |
| cmfb_tail_vsd_12db_narrow_v | 0.4832 | 0.3244 | 0.6519 | 0.3891 | 0.4791 | 0.5824 | 0.4952 | 0.3243 | 0.652 |
| cmfb_tail_vsd_6db_narrow_v | 0.4835 | 0.3249 | 0.6522 | 0.3895 | 0.4794 | 0.5827 | 0.4957 | 0.3248 | 0.6523 |
| cmfb_tail_vsd_0db_narrow_v | 0.484 | 0.3256 | 0.6526 | 0.3901 | 0.4798 | 0.5832 | 0.4963 | 0.3255 | 0.6527 |

#### startup

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| cm_offset_wide_mv | -0.0125 | -0.6799 | 0.6875 | -0.1514 | 0.4386 | -0.0154 | -0.1516 | -0.6761 | 0.6867 |
| cm_error_wide_mv | 0.0125 | 0.6799 | 0.6875 | 0.1514 | 0.4386 | 0.0154 | 0.1516 | 0.6761 | 0.6867 |
| cm_offset_narrow_mv | -0.0907 | -0.4609 | 0.0851 | -0.0853 | -0.012 | -0.1676 | -0.1534 | -0.4596 | 0.0869 |
| cm_error_narrow_mv | 0.0907 | 0.4609 | 0.0851 | 0.0853 | 0.012 | 0.1676 | 0.1534 | 0.4596 | 0.0869 |

#### mode

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| dm_to_narrow_us | 0.3991 | 0.4855 | 0.3846 | 0.5767 | 0.4076 | 0.2523 | 0.4074 | 0.3374 | 0.5155 |
| dm_to_wide_us | 0.01648 | 0.01212 | 0.01378 | 0.01195 | 0.0199 | 0.01241 | 0.01424 | 0.01017 | 0.01393 |
| cm_to_narrow_us | 1.254 | 0.9005 | 1.68 | 1.682 | 1.698 | 0.8523 | 0.8874 | 0.8774 | 1.675 |
| cm_to_wide_us | 0.9585 | 0.7162 | 1.249 | 1.271 | 1.249 | 0.6838 | 0.6987 | 0.6696 | 1.258 |

#### supply

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| idd_wide_ma | 2.204 | 1.959 | 2.408 | 2.012 | 2.179 | 2.43 | 2.246 | 1.962 | 2.405 |
| idd_narrow_ma | 0.751 | 0.6431 | 0.8417 | 0.6853 | 0.7642 | 0.832 | 0.7365 | 0.6464 | 0.8376 |

#### op

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| xmsa_12db_wide_mv | 128.5 | 203 | 34.14 | 88.84 | 31.52 | 170.9 | 252 | 202.9 | 34.27 |
| xmsb_12db_wide_mv | 128.5 | 203 | 34.14 | 88.84 | 31.52 | 170.9 | 252 | 202.9 | 34.27 |
| xmca_12db_wide_mv | 138.2 | 215.1 | 41.12 | 101.8 | 41.04 | 178.2 | 261.8 | 215.1 | 41.2 |
| xmcb_12db_wide_mv | 138.2 | 215.1 | 41.12 | 101.8 | 41.04 | 178.2 | 261.8 | 215.1 | 41.2 |
| xmna_12db_wide_mv | 85.79 | 148.3 | 53.95 | 117.7 | 62.71 | 64.68 | 93.99 | 147.3 | 55.72 |
| xmnb_12db_wide_mv | 85.79 | 148.3 | 53.95 | 117.7 | 62.71 | 64.68 | 93.99 | 147.3 | 55.72 |
| xmda_12db_wide_mv | 317.4 | 297.6 | 338.3 | 234.8 | 230.9 | 399.9 | 404.3 | 298.2 | 337.2 |
| xmdb_12db_wide_mv | 317.4 | 297.6 | 338.3 | 234.8 | 230.9 | 399.9 | 404.3 | 298.2 | 337.2 |
| xmwa_12db_wide_mv | 315.6 | 295.7 | 336.3 | 232.4 | 228.6 | 398.5 | 402.8 | 296.3 | 335.2 |
| xmwb_12db_wide_mv | 315.6 | 295.7 | 336.3 | 232.4 | 228.6 | 398.5 | 402.8 | 296.3 | 335.2 |
| xmtail_12db_wide_mv | 228.7 | 90.56 | 383.2 | 90.34 | 177.8 | 377.7 | 294.7 | 88.36 | 386.6 |
| xminp_12db_wide_mv | 302.4 | 353.9 | 268 | 287.9 | 251.9 | 313.6 | 323.4 | 356.2 | 264.4 |
| xminn_12db_wide_mv | 302.4 | 353.9 | 268 | 287.9 | 251.9 | 313.6 | 323.4 | 356.2 | 264.4 |
| xmpa_12db_wide_mv | 237.4 | 130.6 | 354.3 | 38.18 | 134.1 | 441.4 | 348.6 | 131.7 | 352.4 |
| xmpb_12db_wide_mv | 237.4 | 130.6 | 354.3 | 38.18 | 134.1 | 441.4 | 348.6 | 131.7 | 352.4 |
| xmta_12db_wide_mv | 38.61 | 38.64 | 38.14 | 39.59 | 35.99 | 33.61 | 39.91 | 38.67 | 38.12 |
| xmtb_12db_wide_mv | 38.61 | 38.64 | 38.14 | 39.59 | 35.99 | 33.61 | 39.91 | 38.67 | 38.12 |
| xmla_12db_wide_mv | 378.4 | 357.8 | 410 | 290.3 | 289.5 | 472.7 | 477.2 | 357.8 | 410 |
| xmlb_12db_wide_mv | 378.4 | 357.8 | 410 | 290.3 | 289.5 | 472.7 | 477.2 | 357.8 | 410 |
| xmt_12db_wide_mv | 261.5 | 147.7 | 394.8 | 145.5 | 230.1 | 388.6 | 306.7 | 147.8 | 394.7 |
| xms_12db_wide_mv | 172.3 | 202.6 | 132.2 | 106.1 | 84.7 | 235.5 | 252.6 | 202.8 | 132.1 |
| xmr_12db_wide_mv | 133.4 | 176.8 | 83.45 | 65.25 | 40.78 | 200.1 | 218 | 177 | 83.37 |
| xmit_12db_wide_mv | 265.9 | 151.4 | 398.7 | 150 | 234.3 | 391.8 | 310.4 | 151.5 | 398.6 |
| xmis_12db_wide_mv | 150.8 | 199.6 | 96.91 | 98.12 | 51.16 | 200.9 | 243.9 | 199.7 | 96.83 |
| xmir_12db_wide_mv | 153 | 229.1 | 82.45 | 104.8 | 45.64 | 203.7 | 251.2 | 229 | 82.41 |
| xmio_12db_wide_mv | 206.2 | 243 | 161.3 | 184.9 | 145.5 | 223.1 | 272.7 | 243.2 | 161.3 |
| xmiv_12db_wide_mv | 184.4 | 284.5 | 98.02 | 180.9 | 98.78 | 194 | 272.3 | 284.3 | 98.09 |
| margin_12db_wide_mv | 38.61 | 38.64 | 34.14 | 38.18 | 31.52 | 33.61 | 39.91 | 38.67 | 34.27 |
| stage1_cm_12db_wide_v | 0.5678 | 0.6278 | 0.512 | 0.6095 | 0.5072 | 0.5329 | 0.6342 | 0.6267 | 0.5139 |
| xmsa_6db_wide_mv | 128.6 | 203 | 34.25 | 88.91 | 31.59 | 171 | 252.1 | 202.9 | 34.37 |
| xmsb_6db_wide_mv | 128.6 | 203 | 34.25 | 88.91 | 31.59 | 171 | 252.1 | 202.9 | 34.37 |
| xmca_6db_wide_mv | 139.2 | 216.4 | 42.01 | 103.1 | 41.89 | 179 | 262.9 | 216.4 | 42.08 |
| xmcb_6db_wide_mv | 139.2 | 216.4 | 42.01 | 103.1 | 41.89 | 179 | 262.9 | 216.4 | 42.08 |
| xmna_6db_wide_mv | 86.81 | 149 | 55.42 | 118.6 | 63.69 | 65.82 | 95.01 | 148.1 | 56.94 |
| xmnb_6db_wide_mv | 86.81 | 149 | 55.42 | 118.6 | 63.69 | 65.82 | 95.01 | 148.1 | 56.94 |
| xmda_6db_wide_mv | 316.8 | 297.2 | 337.4 | 234.3 | 230.3 | 399.2 | 403.7 | 297.8 | 336.4 |
| xmdb_6db_wide_mv | 316.8 | 297.2 | 337.4 | 234.3 | 230.3 | 399.2 | 403.7 | 297.8 | 336.4 |
| xmwa_6db_wide_mv | 315 | 295.3 | 335.4 | 231.8 | 228.1 | 397.8 | 402.2 | 295.9 | 334.4 |
| xmwb_6db_wide_mv | 315 | 295.3 | 335.4 | 231.8 | 228.1 | 397.8 | 402.2 | 295.9 | 334.4 |
| xmtail_6db_wide_mv | 196.2 | 65.35 | 343.7 | 64.91 | 152.7 | 338.4 | 254.6 | 63.76 | 346.1 |
| xminp_6db_wide_mv | 335.3 | 379.6 | 307.7 | 313.7 | 277.3 | 353.2 | 363.9 | 381.3 | 305.2 |
| xminn_6db_wide_mv | 335.3 | 379.6 | 307.7 | 313.7 | 277.3 | 353.2 | 363.9 | 381.3 | 305.2 |
| xmpa_6db_wide_mv | 236.3 | 129.9 | 352.8 | 37.26 | 133.1 | 440.3 | 347.6 | 130.8 | 351.2 |
| xmpb_6db_wide_mv | 236.3 | 129.9 | 352.8 | 37.26 | 133.1 | 440.3 | 347.6 | 130.8 | 351.2 |
| xmta_6db_wide_mv | 38.6 | 38.63 | 38.12 | 39.56 | 35.97 | 33.6 | 39.89 | 38.65 | 38.1 |
| xmtb_6db_wide_mv | 38.6 | 38.63 | 38.12 | 39.56 | 35.97 | 33.6 | 39.89 | 38.65 | 38.1 |
| xmla_6db_wide_mv | 378.4 | 357.8 | 410 | 290.3 | 289.5 | 472.7 | 477.1 | 357.8 | 410 |
| xmlb_6db_wide_mv | 378.4 | 357.8 | 410 | 290.3 | 289.5 | 472.7 | 477.1 | 357.8 | 410 |
| xmt_6db_wide_mv | 262.5 | 149.2 | 395.5 | 146.9 | 230.9 | 389.4 | 307.8 | 149.3 | 395.5 |
| xms_6db_wide_mv | 173.4 | 204.2 | 133.2 | 107.5 | 85.68 | 236.5 | 253.9 | 204.4 | 133.1 |
| xmr_6db_wide_mv | 134.1 | 178 | 84.12 | 66.44 | 41.46 | 200.8 | 218.8 | 178.1 | 84.05 |
| xmit_6db_wide_mv | 266.9 | 153 | 399.4 | 151.5 | 235.1 | 392.7 | 311.6 | 153.1 | 399.4 |
| xmis_6db_wide_mv | 151.6 | 200.7 | 97.59 | 99.33 | 51.88 | 201.5 | 244.7 | 200.8 | 97.52 |
| xmir_6db_wide_mv | 152.4 | 228.1 | 81.9 | 104.6 | 45.21 | 203.2 | 250.5 | 228.1 | 81.87 |
| xmio_6db_wide_mv | 207.2 | 244.6 | 162.2 | 185.7 | 146.3 | 224 | 273.9 | 244.7 | 162.2 |
| xmiv_6db_wide_mv | 182.7 | 282.1 | 96.57 | 179.1 | 97.4 | 192.5 | 270.4 | 281.9 | 96.62 |
| margin_6db_wide_mv | 38.6 | 38.63 | 34.25 | 37.26 | 31.59 | 33.6 | 39.89 | 38.65 | 34.37 |
| stage1_cm_6db_wide_v | 0.5689 | 0.6285 | 0.5135 | 0.6104 | 0.5083 | 0.5341 | 0.6352 | 0.6276 | 0.5151 |
| xmsa_0db_wide_mv | 128.7 | 203 | 34.39 | 88.99 | 31.69 | 171.1 | 252.1 | 175.6 | 34.48 |
| xmsb_0db_wide_mv | 128.7 | 203 | 34.39 | 88.99 | 31.69 | 171.1 | 252.1 | 175.6 | 34.48 |
| xmca_0db_wide_mv | 140.5 | 218.4 | 43.2 | 105 | 43.06 | 180.2 | 264.4 | 268.4 | 43.27 |
| xmcb_0db_wide_mv | 140.5 | 218.4 | 43.2 | 105 | 43.06 | 180.2 | 264.4 | 268.4 | 43.27 |
| xmna_0db_wide_mv | 88.08 | 149.9 | 57.23 | 119.7 | 64.91 | 67.22 | 96.28 | 79.87 | 58.45 |
| xmnb_0db_wide_mv | 88.08 | 149.9 | 57.23 | 119.7 | 64.91 | 67.22 | 96.28 | 79.87 | 58.45 |
| xmda_0db_wide_mv | 316.1 | 296.7 | 336.3 | 233.6 | 229.6 | 398.3 | 402.9 | 837.3 | 335.5 |
| xmdb_0db_wide_mv | 316.1 | 296.7 | 336.3 | 233.6 | 229.6 | 398.3 | 402.9 | 837.3 | 335.5 |
| xmwa_0db_wide_mv | 314.3 | 294.8 | 334.3 | 231.2 | 227.3 | 396.9 | 401.4 | 836.1 | 333.5 |
| xmwb_0db_wide_mv | 314.3 | 294.8 | 334.3 | 231.2 | 227.3 | 396.9 | 401.4 | 836.1 | 333.5 |
| xmtail_0db_wide_mv | 155.8 | 34.52 | 294.5 | 33.74 | 121.6 | 289.6 | 204.9 | -127.7 | 295.8 |
| xminp_0db_wide_mv | 376.1 | 411.2 | 357.3 | 345.4 | 308.7 | 402.6 | 414.3 | 631.8 | 355.8 |
| xminn_0db_wide_mv | 376.1 | 411.2 | 357.3 | 345.4 | 308.7 | 402.6 | 414.3 | 631.8 | 355.8 |
| xmpa_0db_wide_mv | 235 | 129 | 350.9 | 36.14 | 131.8 | 438.8 | 346.3 | 227.9 | 349.6 |
| xmpb_0db_wide_mv | 235 | 129 | 350.9 | 36.14 | 131.8 | 438.8 | 346.3 | 227.9 | 349.6 |
| xmta_0db_wide_mv | 38.57 | 38.6 | 38.1 | 39.51 | 35.94 | 33.58 | 39.87 | -35.45 | 38.08 |
| xmtb_0db_wide_mv | 38.57 | 38.6 | 38.1 | 39.51 | 35.94 | 33.58 | 39.87 | -35.45 | 38.08 |
| xmla_0db_wide_mv | 378.4 | 357.7 | 409.9 | 290.3 | 289.4 | 472.6 | 477.1 | -131.9 | 409.9 |
| xmlb_0db_wide_mv | 378.4 | 357.7 | 409.9 | 290.3 | 289.4 | 472.6 | 477.1 | -131.9 | 409.9 |
| xmt_0db_wide_mv | 263.9 | 151.7 | 396.6 | 149.2 | 232.1 | 390.7 | 309.3 | 258.4 | 396.5 |
| xms_0db_wide_mv | 174.9 | 206.7 | 134.5 | 109.7 | 87.03 | 237.9 | 255.7 | 649.5 | 134.5 |
| xmr_0db_wide_mv | 135.2 | 179.8 | 85.03 | 68.4 | 42.42 | 201.7 | 220 | 248.6 | 84.98 |
| xmit_0db_wide_mv | 268.3 | 155.5 | 400.5 | 153.8 | 236.3 | 394 | 313.1 | 28.87 | 400.4 |
| xmis_0db_wide_mv | 152.7 | 202.6 | 98.53 | 101.3 | 52.88 | 202.5 | 245.9 | 560.5 | 98.48 |
| xmir_0db_wide_mv | 151.6 | 227.2 | 81.21 | 105.1 | 44.74 | 202.5 | 249.5 | -227 | 81.17 |
| xmio_0db_wide_mv | 208.6 | 246.4 | 163.4 | 186.1 | 147.3 | 225.2 | 275.5 | 849.3 | 163.4 |
| xmiv_0db_wide_mv | 180.5 | 278.8 | 94.64 | 176.9 | 95.59 | 190.6 | 267.8 | -560.2 | 94.66 |
| margin_0db_wide_mv | 38.57 | 34.52 | 34.39 | 33.74 | 31.69 | 33.58 | 39.87 | -560.2 | 34.48 |
| stage1_cm_0db_wide_v | 0.5702 | 0.6294 | 0.5154 | 0.6115 | 0.5096 | 0.5356 | 0.6365 | 0.5425 | 0.5167 |
| margin_wide_mv | 38.57 | 34.52 | 34.14 | 33.74 | 31.52 | 33.58 | 39.87 | -560.2 | 34.27 |
| xmsa_12db_narrow_mv | 214.7 | 296.1 | 98.62 | 186.2 | 95.09 | 243.7 | 345 | 295.9 | 99.11 |
| xmsb_12db_narrow_mv | 214.7 | 296.1 | 98.62 | 186.2 | 95.09 | 243.7 | 345 | 295.9 | 99.11 |
| xmca_12db_narrow_mv | 221.8 | 304.6 | 103.5 | 195.1 | 101.4 | 249.2 | 352.7 | 304.4 | 103.9 |
| xmcb_12db_narrow_mv | 221.8 | 304.6 | 103.5 | 195.1 | 101.4 | 249.2 | 352.7 | 304.4 | 103.9 |
| xmna_12db_narrow_mv | 63.57 | 103.3 | 67.29 | 96.17 | 80.25 | 45.02 | 49.08 | 99.31 | 73.84 |
| xmnb_12db_narrow_mv | 63.57 | 103.3 | 67.29 | 96.17 | 80.25 | 45.02 | 49.08 | 99.31 | 73.84 |
| xmda_12db_narrow_mv | 316.9 | 299.6 | 336.8 | 231.8 | 224.7 | 401.7 | 409 | 302.1 | 332.6 |
| xmdb_12db_narrow_mv | 316.9 | 299.6 | 336.8 | 231.8 | 224.7 | 401.7 | 409 | 302.1 | 332.6 |
| xmtail_12db_narrow_mv | 314.4 | 162.8 | 478.8 | 182.4 | 269.2 | 455.2 | 372.2 | 160.6 | 482.2 |
| xminp_12db_narrow_mv | 238.7 | 279.5 | 231 | 215.4 | 212.8 | 261.8 | 251.6 | 282 | 227.1 |
| xminn_12db_narrow_mv | 238.7 | 279.5 | 231 | 215.4 | 212.8 | 261.8 | 251.6 | 282 | 227.1 |
| xmpa_12db_narrow_mv | 273.1 | 164 | 394.1 | 67.82 | 161.7 | 481.6 | 391.1 | 168.1 | 387.2 |
| xmpb_12db_narrow_mv | 273.1 | 164 | 394.1 | 67.82 | 161.7 | 481.6 | 391.1 | 168.1 | 387.2 |
| xmta_12db_narrow_mv | 70.72 | 66.82 | 72.2 | 74.91 | 69.3 | 62.39 | 69.15 | 66.89 | 72.13 |
| xmtb_12db_narrow_mv | 70.72 | 66.82 | 72.2 | 74.91 | 69.3 | 62.39 | 69.15 | 66.89 | 72.13 |
| xmla_12db_narrow_mv | 470.8 | 439.9 | 508.9 | 386 | 383.2 | 559.9 | 565 | 439.9 | 508.9 |
| xmlb_12db_narrow_mv | 470.8 | 439.9 | 508.9 | 386 | 383.2 | 559.9 | 565 | 439.9 | 508.9 |
| xmt_12db_narrow_mv | 348.2 | 217.7 | 494 | 236.5 | 323.8 | 468.5 | 384.8 | 217.7 | 494 |
| xms_12db_narrow_mv | 230.2 | 248.6 | 201.5 | 172.3 | 148.9 | 284.3 | 303.5 | 248.7 | 201.5 |
| xmr_12db_narrow_mv | 200.1 | 226.5 | 167.3 | 139.1 | 116.7 | 257.8 | 275.7 | 226.6 | 167.2 |
| xmit_12db_narrow_mv | 354.5 | 223.4 | 499.6 | 242.6 | 329.6 | 473.9 | 390.4 | 223.5 | 499.6 |
| xmis_12db_narrow_mv | 216.7 | 249.3 | 178.5 | 171.2 | 126.6 | 257.6 | 300.2 | 249.4 | 178.5 |
| xmir_12db_narrow_mv | 221.6 | 270.2 | 180.1 | 175.5 | 131.2 | 266.2 | 307.7 | 270.2 | 180 |
| xmio_12db_narrow_mv | 166.3 | 223.3 | 100 | 143.6 | 91.59 | 188.2 | 242.6 | 223.4 | 100.1 |
| xmiv_12db_narrow_mv | 156.2 | 253.3 | 74.33 | 142.5 | 71.33 | 174.7 | 247.3 | 253.2 | 74.3 |
| margin_12db_narrow_mv | 63.57 | 66.82 | 67.29 | 67.82 | 69.3 | 45.02 | 49.08 | 66.89 | 72.13 |
| stage1_cm_12db_narrow_v | 0.5686 | 0.6249 | 0.5135 | 0.6147 | 0.5168 | 0.5299 | 0.6263 | 0.6207 | 0.5205 |
| xmsa_6db_narrow_mv | 215 | 296.3 | 99.03 | 186.5 | 95.35 | 244 | 345.3 | 296.1 | 99.45 |
| xmsb_6db_narrow_mv | 215 | 296.3 | 99.03 | 186.5 | 95.35 | 244 | 345.3 | 296.1 | 99.45 |
| xmca_6db_narrow_mv | 222.5 | 305.3 | 104.3 | 195.8 | 102 | 249.9 | 353.6 | 305.1 | 104.7 |
| xmcb_6db_narrow_mv | 222.5 | 305.3 | 104.3 | 195.8 | 102 | 249.9 | 353.6 | 305.1 | 104.7 |
| xmna_6db_narrow_mv | 67.37 | 105.9 | 72.72 | 99.39 | 83.79 | 49.29 | 53.06 | 102.5 | 78.3 |
| xmnb_6db_narrow_mv | 67.37 | 105.9 | 72.72 | 99.39 | 83.79 | 49.29 | 53.06 | 102.5 | 78.3 |
| xmda_6db_narrow_mv | 314.5 | 297.9 | 333.3 | 229.8 | 222.4 | 398.9 | 406.5 | 300.1 | 329.7 |
| xmdb_6db_narrow_mv | 314.5 | 297.9 | 333.3 | 229.8 | 222.4 | 398.9 | 406.5 | 300.1 | 329.7 |
| xmtail_6db_narrow_mv | 281.6 | 137.2 | 439.1 | 156.5 | 243.9 | 415.8 | 331.9 | 135.6 | 441.6 |
| xminp_6db_narrow_mv | 271.4 | 305.2 | 270.5 | 241.1 | 238 | 301.2 | 292 | 307 | 267.6 |
| xminn_6db_narrow_mv | 271.4 | 305.2 | 270.5 | 241.1 | 238 | 301.2 | 292 | 307 | 267.6 |
| xmpa_6db_narrow_mv | 269.1 | 161.3 | 388.4 | 64.44 | 158 | 477.2 | 387 | 164.8 | 382.5 |
| xmpb_6db_narrow_mv | 269.1 | 161.3 | 388.4 | 64.44 | 158 | 477.2 | 387 | 164.8 | 382.5 |
| xmta_6db_narrow_mv | 70.67 | 66.78 | 72.14 | 74.83 | 69.24 | 62.34 | 69.1 | 66.84 | 72.08 |
| xmtb_6db_narrow_mv | 70.67 | 66.78 | 72.14 | 74.83 | 69.24 | 62.34 | 69.1 | 66.84 | 72.08 |
| xmla_6db_narrow_mv | 470.8 | 439.9 | 508.9 | 386 | 383.1 | 559.9 | 565 | 439.9 | 508.9 |
| xmlb_6db_narrow_mv | 470.8 | 439.9 | 508.9 | 386 | 383.1 | 559.9 | 565 | 439.9 | 508.9 |
| xmt_6db_narrow_mv | 348.8 | 218.4 | 494.4 | 237 | 324.2 | 469.1 | 385.5 | 218.4 | 494.4 |
| xms_6db_narrow_mv | 230.8 | 249.4 | 202.1 | 173 | 149.5 | 285 | 304.3 | 249.5 | 202 |
| xmr_6db_narrow_mv | 200.4 | 227 | 167.6 | 139.5 | 117 | 258.2 | 276.2 | 227 | 167.6 |
| xmit_6db_narrow_mv | 355 | 224.1 | 500.1 | 243.1 | 330 | 474.5 | 391.1 | 224.2 | 500.1 |
| xmis_6db_narrow_mv | 217.1 | 249.8 | 178.9 | 171.7 | 126.9 | 258 | 300.7 | 249.9 | 178.9 |
| xmir_6db_narrow_mv | 221.1 | 269.4 | 179.6 | 174.9 | 130.8 | 265.8 | 307.2 | 269.4 | 179.5 |
| xmio_6db_narrow_mv | 167 | 224.3 | 100.7 | 144.3 | 92.13 | 188.8 | 243.3 | 224.3 | 100.7 |
| xmiv_6db_narrow_mv | 155.2 | 251.8 | 73.37 | 141.3 | 70.47 | 173.7 | 246.1 | 251.8 | 73.33 |
| margin_6db_narrow_mv | 67.37 | 66.78 | 72.14 | 64.44 | 69.24 | 49.29 | 53.06 | 66.84 | 72.08 |
| stage1_cm_6db_narrow_v | 0.5726 | 0.6277 | 0.5193 | 0.6181 | 0.5206 | 0.5343 | 0.6305 | 0.624 | 0.5252 |
| xmsa_0db_narrow_mv | 215.3 | 296.5 | 99.52 | 186.8 | 95.67 | 244.3 | 345.6 | 296.3 | 99.85 |
| xmsb_0db_narrow_mv | 215.3 | 296.5 | 99.52 | 186.8 | 95.67 | 244.3 | 345.6 | 296.3 | 99.85 |
| xmca_0db_narrow_mv | 223.4 | 306.3 | 105.3 | 196.8 | 102.8 | 250.9 | 354.6 | 306.1 | 105.7 |
| xmcb_0db_narrow_mv | 223.4 | 306.3 | 105.3 | 196.8 | 102.8 | 250.9 | 354.6 | 306.1 | 105.7 |
| xmna_0db_narrow_mv | 72.01 | 109.1 | 79.34 | 103.3 | 88.13 | 54.5 | 57.89 | 106.4 | 83.74 |
| xmnb_0db_narrow_mv | 72.01 | 109.1 | 79.34 | 103.3 | 88.13 | 54.5 | 57.89 | 106.4 | 83.74 |
| xmda_0db_narrow_mv | 311.6 | 296 | 329.1 | 227.3 | 219.7 | 395.5 | 403.5 | 297.7 | 326.2 |
| xmdb_0db_narrow_mv | 311.6 | 296 | 329.1 | 227.3 | 219.7 | 395.5 | 403.5 | 297.7 | 326.2 |
| xmtail_0db_narrow_mv | 241 | 105.7 | 389.7 | 124.7 | 212.6 | 366.6 | 281.8 | 104.8 | 391.1 |
| xminp_0db_narrow_mv | 312.1 | 336.8 | 319.6 | 272.9 | 269.2 | 350.4 | 342.1 | 337.9 | 317.9 |
| xminn_0db_narrow_mv | 312.1 | 336.8 | 319.6 | 272.9 | 269.2 | 350.4 | 342.1 | 337.9 | 317.9 |
| xmpa_0db_narrow_mv | 264.3 | 157.9 | 381.4 | 60.32 | 153.4 | 471.8 | 382 | 160.8 | 376.8 |
| xmpb_0db_narrow_mv | 264.3 | 157.9 | 381.4 | 60.32 | 153.4 | 471.8 | 382 | 160.8 | 376.8 |
| xmta_0db_narrow_mv | 70.61 | 66.72 | 72.07 | 74.74 | 69.17 | 62.29 | 69.05 | 66.77 | 72.03 |
| xmtb_0db_narrow_mv | 70.61 | 66.72 | 72.07 | 74.74 | 69.17 | 62.29 | 69.05 | 66.77 | 72.03 |
| xmla_0db_narrow_mv | 470.8 | 439.8 | 508.9 | 385.9 | 383.1 | 559.8 | 565 | 439.8 | 508.9 |
| xmlb_0db_narrow_mv | 470.8 | 439.8 | 508.9 | 385.9 | 383.1 | 559.8 | 565 | 439.8 | 508.9 |
| xmt_0db_narrow_mv | 349.5 | 219.4 | 495 | 237.8 | 324.7 | 469.8 | 386.4 | 219.4 | 495 |
| xms_0db_narrow_mv | 231.7 | 250.6 | 202.8 | 174 | 150.1 | 285.8 | 305.4 | 250.7 | 202.8 |
| xmr_0db_narrow_mv | 200.9 | 227.6 | 168.1 | 140 | 117.4 | 258.7 | 276.9 | 227.7 | 168.1 |
| xmit_0db_narrow_mv | 355.7 | 225.1 | 500.7 | 243.9 | 330.6 | 475.2 | 392 | 225.2 | 500.7 |
| xmis_0db_narrow_mv | 217.6 | 250.5 | 179.4 | 172.3 | 127.3 | 258.6 | 301.3 | 250.5 | 179.3 |
| xmir_0db_narrow_mv | 220.5 | 268.4 | 179 | 174.2 | 130.3 | 265.2 | 306.4 | 268.4 | 178.9 |
| xmio_0db_narrow_mv | 167.9 | 225.6 | 101.5 | 145.2 | 92.83 | 189.5 | 244.3 | 225.6 | 101.5 |
| xmiv_0db_narrow_mv | 153.8 | 249.8 | 72.09 | 139.8 | 69.35 | 172.4 | 244.3 | 249.8 | 72.05 |
| margin_0db_narrow_mv | 70.61 | 66.72 | 72.07 | 60.32 | 69.17 | 54.5 | 57.89 | 66.77 | 72.03 |
| stage1_cm_0db_narrow_v | 0.5775 | 0.631 | 0.5263 | 0.6223 | 0.5252 | 0.5398 | 0.6356 | 0.6281 | 0.531 |
| margin_narrow_mv | 63.57 | 66.72 | 67.29 | 60.32 | 69.17 | 45.02 | 49.08 | 66.77 | 72.03 |

#### offset

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| vos_mv | 1.016e-08 | -1.034e-08 | -7.391e-10 | -1.041e-08 | -2.089e-08 | 3.023e-09 | 3.49e-10 | -1.525e-08 | 7.568e-09 |

#### model

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_wide_db | 12 | 12.22 | 11.71 | 12.29 | 11.69 | 11.63 | 12.26 | 11.58 | 12.33 |
| fc_wide_mhz | 4.934 | 4.182 | 5.927 | 3.961 | 5.856 | 6.27 | 4.23 | 6.15 | 4.039 |
| gbw_wide_mhz | 156.9 | 153.9 | 162.7 | 116.9 | 149.7 | 219.7 | 171 | 185.4 | 135.5 |
| fc_transistor_wide_mhz | 5.058 | 4.266 | 6.117 | 4.059 | 6.057 | 6.427 | 4.305 | 6.334 | 4.126 |
| noise_model_wide_uv | 25.77 | 21.11 | 30.49 | 27.14 | 30.9 | 23.63 | 20.78 | 24.52 | 26.17 |
| noise_transistor_wide_uv | 25.89 | 21.14 | 30.75 | 27.2 | 31.16 | 23.82 | 20.83 | 24.68 | 26.26 |
| noise_wide_error_db | 0.04241 | 0.01154 | 0.07447 | 0.01954 | 0.07188 | 0.06843 | 0.0204 | 0.05557 | 0.02669 |
| gain_narrow_db | 11.97 | 12.18 | 11.68 | 12.25 | 11.66 | 11.61 | 12.23 | 11.55 | 12.3 |
| fc_narrow_mhz | 0.4981 | 0.4189 | 0.6036 | 0.404 | 0.6005 | 0.6263 | 0.4209 | 0.6208 | 0.4078 |
| gbw_narrow_mhz | 36.33 | 34.99 | 38.12 | 26.8 | 35.1 | 52.35 | 39.8 | 43.03 | 31.37 |
| fc_transistor_narrow_mhz | 0.4978 | 0.416 | 0.6045 | 0.4025 | 0.6002 | 0.6263 | 0.4203 | 0.6161 | 0.4079 |
| noise_model_narrow_uv | 12.08 | 9.921 | 14.12 | 12.96 | 14.28 | 10.81 | 9.845 | 11.3 | 12.33 |
| noise_transistor_narrow_uv | 12.11 | 9.93 | 14.16 | 12.98 | 14.32 | 10.84 | 9.866 | 11.31 | 12.36 |
| noise_narrow_error_db | 0.02172 | 0.007964 | 0.02339 | 0.01612 | 0.02549 | 0.02253 | 0.01878 | 0.0129 | 0.0214 |

#### gain_edge

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_edge1_us | 0.1404 | 0.1681 | 0.1155 | 0.1744 | 0.1156 | 0.1109 | 0.1666 | 0.1143 | 0.1752 |
| wide_edge2_us | 0.1364 | 0.1605 | 0.1088 | 0.1661 | 0.1091 | 0.1081 | 0.1603 | 0.1084 | 0.1678 |
| wide_edge3_us | 0.1403 | 0.1674 | 0.1171 | 0.1769 | 0.1205 | 0.1144 | 0.1661 | 0.1143 | 0.1752 |
| wide_edge4_us | 0.1665 | 0.1998 | 0.1329 | 0.205 | 0.1325 | 0.1299 | 0.1996 | 0.1306 | 0.2049 |
| wide_edge5_us | 0.119 | 0.1417 | 0.1013 | 0.1496 | 0.1008 | 0.09427 | 0.1415 | 0.09727 | 0.1475 |
| wide_edge6_us | 0.1291 | 0.1516 | 0.1101 | 0.1606 | 0.1071 | 0.1025 | 0.15 | 0.1022 | 0.1596 |
| wide_dm_us | 0.1665 | 0.1998 | 0.1329 | 0.205 | 0.1325 | 0.1299 | 0.1996 | 0.1306 | 0.2049 |
| wide_cm_us | 0.002081 | 0.04735 | 0.001991 | 0.002379 | 0.002038 | 0.001884 | 0.002083 | 0.03926 | 0.002 |
| wide_us | 0.1665 | 0.1998 | 0.1329 | 0.205 | 0.1325 | 0.1299 | 0.1996 | 0.1306 | 0.2049 |
| narrow_edge1_us | 1.454 | 1.753 | 1.188 | 1.805 | 1.195 | 1.153 | 1.741 | 1.165 | 1.788 |
| narrow_edge2_us | 1.43 | 1.727 | 1.173 | 1.765 | 1.175 | 1.143 | 1.715 | 1.154 | 1.754 |
| narrow_edge3_us | 1.404 | 1.679 | 1.158 | 1.744 | 1.168 | 1.115 | 1.665 | 1.132 | 1.72 |
| narrow_edge4_us | 1.769 | 2.141 | 1.441 | 2.183 | 1.446 | 1.405 | 2.12 | 1.425 | 2.169 |
| narrow_edge5_us | 1.241 | 1.487 | 1.019 | 1.531 | 1.022 | 0.9894 | 1.478 | 1.001 | 1.514 |
| narrow_edge6_us | 1.277 | 1.53 | 1.051 | 1.585 | 1.057 | 1.007 | 1.511 | 1.027 | 1.562 |
| narrow_dm_us | 1.769 | 2.141 | 1.441 | 2.183 | 1.446 | 1.405 | 2.12 | 1.425 | 2.169 |
| narrow_cm_us | 0.03434 | 0.02907 | 0.03756 | 0.03887 | 0.03267 | 0.02493 | 0.03519 | 0.02722 | 0.03967 |
| narrow_us | 1.769 | 2.141 | 1.441 | 2.183 | 1.446 | 1.405 | 2.12 | 1.425 | 2.169 |

#### hd3_6db

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -85.52 | -72.98 | -87.11 | -74.35 | -78.14 | -93.84 | -91.23 | -71.52 | -86.22 |

#### hd3_0db

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| hd3_dbc | -91.69 | -92.01 | -90.63 | -80.72 | -82.44 | -99.84 | -99.38 | -93.54 | -89.41 |

#### startup_steps

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| cm_offset_01_wide_mv | 0.0239 | -0.6288 | 0.7263 | -0.1123 | 0.4858 | 0.0154 | -0.1155 | -0.6259 | 0.7259 |
| cm_error_01_wide_mv | 0.0239 | 0.6288 | 0.7263 | 0.1123 | 0.4858 | 0.0154 | 0.1155 | 0.6259 | 0.7259 |
| cm_offset_10_wide_mv | 0.0724 | -0.5639 | 0.7773 | -0.0718 | 0.5457 | 0.0566 | -0.0663 | -0.5624 | 0.7775 |
| cm_error_10_wide_mv | 0.0724 | 0.5639 | 0.7773 | 0.0718 | 0.5457 | 0.0566 | 0.0663 | 0.5624 | 0.7775 |
| cm_offset_11_wide_mv | 0.0724 | -0.5639 | 0.7773 | -0.0718 | 0.5457 | 0.0566 | -0.0663 | -0.5624 | 0.7775 |
| cm_error_11_wide_mv | 0.0724 | 0.5639 | 0.7773 | 0.0718 | 0.5457 | 0.0566 | 0.0663 | 0.5624 | 0.7775 |
| cm_error_wide_mv | 0.0724 | 0.6288 | 0.7773 | 0.1123 | 0.5457 | 0.0566 | 0.1155 | 0.6259 | 0.7775 |
| cm_offset_01_narrow_mv | -0.0686 | -0.4315 | 0.1081 | -0.0607 | 0.0097 | -0.1474 | -0.1304 | -0.4306 | 0.1098 |
| cm_error_01_narrow_mv | 0.0686 | 0.4315 | 0.1081 | 0.0607 | 0.0097 | 0.1474 | 0.1304 | 0.4306 | 0.1098 |
| cm_offset_10_narrow_mv | -0.0394 | -0.392 | 0.1381 | -0.0284 | 0.0379 | -0.1206 | -0.0997 | -0.3915 | 0.1397 |
| cm_error_10_narrow_mv | 0.0394 | 0.392 | 0.1381 | 0.0284 | 0.0379 | 0.1206 | 0.0997 | 0.3915 | 0.1397 |
| cm_offset_11_narrow_mv | -0.0394 | -0.392 | 0.1381 | -0.0284 | 0.0379 | -0.1206 | -0.0997 | -0.3915 | 0.1397 |
| cm_error_11_narrow_mv | 0.0394 | 0.392 | 0.1381 | 0.0284 | 0.0379 | 0.1206 | 0.0997 | 0.3915 | 0.1397 |
| cm_error_narrow_mv | 0.0686 | 0.4315 | 0.1381 | 0.0607 | 0.0379 | 0.1474 | 0.1304 | 0.4306 | 0.1397 |

#### stopband

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| rej10_12db_wide_db | 21.14 | 23.23 | 18.92 | 23.34 | 18.97 | 18.8 | 23.2 | 18.77 | 23.37 |
| rej60_12db_wide_db | 48.15 | 49.83 | 46.44 | 51.41 | 46.86 | 44.06 | 49.24 | 45.28 | 50.85 |
| rej10_6db_wide_db | 21.72 | 24.08 | 19.19 | 24.25 | 19.24 | 19.08 | 24.04 | 19.03 | 24.25 |
| rej60_6db_wide_db | 49.95 | 51.76 | 48.08 | 53.36 | 48.52 | 45.69 | 51.15 | 46.92 | 52.78 |
| rej10_0db_wide_db | 22.12 | 24.59 | 19.45 | 24.8 | 19.51 | 19.33 | 24.55 | 19.29 | 24.78 |
| rej60_0db_wide_db | 50.83 | 52.72 | 48.87 | 54.32 | 49.34 | 46.49 | 52.1 | 47.76 | 53.7 |
| rej10_wide_db | 21.14 | 23.23 | 18.92 | 23.34 | 18.97 | 18.8 | 23.2 | 18.77 | 23.37 |
| rej60_wide_db | 48.15 | 49.83 | 46.44 | 51.41 | 46.86 | 44.06 | 49.24 | 45.28 | 50.85 |
| rej10_12db_narrow_db | 19.51 | 21.34 | 17.64 | 20.84 | 17.62 | 17.88 | 21.36 | 17.75 | 21.16 |
| rej60_12db_narrow_db | 33.05 | 35.42 | 30.64 | 34.91 | 30.87 | 31.35 | 35.25 | 31.03 | 35 |
| rej10_6db_narrow_db | 19.63 | 21.67 | 17.58 | 21.07 | 17.51 | 17.93 | 21.71 | 17.74 | 21.47 |
| rej60_6db_narrow_db | 34.91 | 37.23 | 32.37 | 36.81 | 32.55 | 33.06 | 37.27 | 32.58 | 37.02 |
| rej10_0db_narrow_db | 19.75 | 21.9 | 17.6 | 21.28 | 17.51 | 18 | 21.95 | 17.79 | 21.69 |
| rej60_0db_narrow_db | 35.8 | 37.82 | 33.24 | 37.58 | 33.36 | 33.96 | 38.23 | 33.2 | 37.95 |
| rej10_narrow_db | 19.51 | 21.34 | 17.58 | 20.84 | 17.51 | 17.88 | 21.36 | 17.74 | 21.16 |
| rej60_narrow_db | 33.05 | 35.42 | 30.64 | 34.91 | 30.87 | 31.35 | 35.25 | 31.03 | 35 |

#### overload

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| wide_us | 0.2291 | 0.2623 | 0.1955 | 0.2781 | 0.1935 | 0.1788 | 0.2655 | 0.1821 | 0.2787 |
| narrow_us | 2.258 | 2.658 | 1.883 | 2.714 | 1.846 | 1.816 | 2.684 | 1.809 | 2.762 |

#### mode_tone

| Figure | tt | ss_1p08V_m40C | ff_1p32V_85C | ss_1p08V_85C | ff_1p08V_85C | ff_1p32V_m40C | ss_1p32V_m40C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|---|---|---|---|---|
| out_cm_excursion_to_narrow_mv | 142.4 | 155.4 | 127.5 | 177.9 | 148.5 | 107.8 | 136.2 | 155.3 | 135.2 |
| in_cm_excursion_to_narrow_mv | 133.6 | 126.4 | 122.4 | 150.2 | 136.5 | 104.2 | 129.9 | 123.6 | 130.4 |
| out_cm_recovery_to_narrow_us | 1.263 | 0.8908 | 1.69 | 1.697 | 1.708 | 0.8468 | 0.8852 | 0.8717 | 1.688 |
| out_cm_excursion_to_wide_mv | -122.4 | -106.2 | -143.3 | -130.5 | -134 | -117.4 | -112.3 | -105.3 | -143.4 |
| in_cm_excursion_to_wide_mv | -104 | -92.55 | -116.6 | -109.2 | -108.5 | -101.2 | -100.2 | -87.27 | -123.2 |
| out_cm_recovery_to_wide_us | 0.9603 | 0.7163 | 1.25 | 1.27 | 1.254 | 0.6815 | 0.6997 | 0.6712 | 1.257 |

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

## Channel crossings

Every bench of the channel's configuration, with both sections' aw_core extracted from its layout and the other blocks as schematics, at the crossings below, with `--samples 0`. Figures are from `make channel-crossings`. A blank cell is a figure that the run did not print.

| Crossing | Meaning | Command |
|---|---|---|
| ss_1p08V_85C | slow and hot | `signoff sim crossings/channel.toml BENCH --corner ss_1p08V_m40C --at temp=85` |
| ff_1p08V_85C | fast and hot at low supply | `signoff sim crossings/channel.toml BENCH --corner ff_1p32V_85C --at vdd=1.08` |
| ss_1p08V_m40C_bcs | slow devices, low R and C | `signoff sim crossings/channel.toml BENCH --corner ss_1p08V_m40C_bcs` |
| ff_1p32V_85C_wcs | fast devices, high R and C | `signoff sim crossings/channel.toml BENCH --corner ff_1p32V_85C_wcs` |

### Rows

Bold cells are misses. Rows held at the typical corner only (supply current) and rows that carry a supply of their own are left out of this table. Their figures are under Figures.

| Row | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| ch_gain_wide | 12.2786 | 11.6627 | 11.5768 | 12.3053 |
| ch_gain_narrow | 12.2261 | 11.6143 | 11.5415 | 12.2646 |
| ch_step_error_wide | 0.119198 | 0.199515 | 0.244969 | 0.140627 |
| ch_step_error_narrow | 0.084487 | 0.23166 | 0.268508 | 0.114671 |
| ch_corner_wide | 3.93131 | 5.8535 | 6.0556 | 3.97038 |
| ch_corner_high_wide | 4.10304 | 6.12535 | 6.28289 | 4.11956 |
| ch_corner_narrow | 0.398964 | 0.596739 | 0.604796 | 0.404955 |
| ch_corner_high_narrow | 0.407625 | 0.61076 | 0.615428 | 0.412377 |
| ch_peaking_wide | 0.16597 | 0.231183 | 0.183756 | 0.137845 |
| ch_peaking_narrow | 0.0022 | 0.0009 | 0.00094 | 0.00193 |
| ch_shape_wide | 17.9574 | 18.1082 | 18.0399 | 17.9133 |
| ch_shape_narrow | 17.159 | 17.2579 | 17.0519 | 17.2542 |
| ch_rej10_wide | 65.5249 | 55.0681 | 54.6328 | 65.8091 |
| ch_rej10_narrow | 61.0199 | 51.8905 | 51.9437 | 61.8249 |
| ch_rej60_wide | 118.276 | 108.404 | 105.914 | 117.487 |
| ch_rej60_narrow | 87.5236 | 80.8805 | 79.7777 | 90.1511 |
| ch_noise_wide | **missed 17.1226** | 15.5339 | 12.0352 | **missed 16.4843** |
| ch_noise_narrow | **missed 23.5671** | 21.5508 | 16.7929 | **missed 22.3534** |
| ch_hd3_wide | -66.9926 | -68.4944 | -78.1379 | -75.7034 |
| ch_hd3_narrow | -64.0324 | -62.9381 | -63.506 | -70.4316 |
| ch_mode_wide | 1.26721 | 1.29511 | 0.642445 | 1.31834 |
| ch_mode_narrow | 1.66113 | 1.71333 | 0.890735 | 1.68629 |
| ch_pm_wide | 68.4004 | 66.2563 | 62.7643 | 67.1222 |
| ch_cmfb_pm_wide | 68.0001 | 64.6475 | 65.6494 | 66.7464 |
| ch_pm_narrow | 71.5161 | 69.3596 | 67.2119 | 68.609 |
| ch_cmfb_pm_narrow | 71.7342 | 68.524 | 68.9645 | 73.2029 |
| ch_sat_margin_wide | 39.6601 | 26.8807 | 38.724 | 32.136 |
| ch_sat_margin_narrow | 75.1139 | 69.5142 | 67.0566 | 64.974 |
| ch_startup_wide | 0.1044 | 0.6376 | 0.6512 | 0.8433 |
| ch_startup_narrow | 0.0748 | 0.1072 | 0.4506 | 0.0523 |
| ch_startup_headroom_wide | 217.389 | 339.703 | 172.095 | 574.618 |
| ch_startup_headroom_narrow | 317.931 | 435.475 | 245.067 | 680.861 |

Misses: ch_noise_wide missed at ss_1p08V_85C (17.1226); ch_noise_wide missed at ff_1p32V_85C_wcs (16.4843); ch_noise_narrow missed at ss_1p08V_85C (23.5671); ch_noise_narrow missed at ff_1p32V_85C_wcs (22.3534).

### Figures

#### ch_ac

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| gain_12db_wide_db | 12.28 | 11.66 | 11.58 | 12.31 |
| fc_12db_wide_mhz | 3.931 | 5.854 | 6.056 | 3.97 |
| shape_12db_wide_db | 17.96 | 18.11 | 18.04 | 17.91 |
| peaking_12db_wide_db | 0.00367 | 0.02392 | 0.02666 | 0.00618 |
| rej10_12db_wide_db | 65.52 | 55.07 | 54.63 | 65.81 |
| rej60_12db_wide_db | 118.3 | 108.4 | 105.9 | 117.5 |
| gain_6db_wide_db | 6.119 | 5.8 | 5.755 | 6.141 |
| fc_6db_wide_mhz | 4.045 | 6.031 | 6.204 | 4.07 |
| shape_6db_wide_db | 18.11 | 18.25 | 18.16 | 18.05 |
| peaking_6db_wide_db | 0.1003 | 0.1498 | 0.1222 | 0.08487 |
| rej10_6db_wide_db | 66.45 | 55.39 | 54.94 | 66.71 |
| rej60_6db_wide_db | 120.2 | 110.1 | 107.6 | 119.4 |
| gain_0db_wide_db | 0.06583 | -0.1016 | -0.1131 | 0.0643 |
| fc_0db_wide_mhz | 4.103 | 6.125 | 6.283 | 4.12 |
| shape_0db_wide_db | 18.18 | 18.31 | 18.22 | 18.11 |
| peaking_0db_wide_db | 0.166 | 0.2312 | 0.1838 | 0.1378 |
| rej10_0db_wide_db | 67 | 55.68 | 55.21 | 67.25 |
| rej60_0db_wide_db | 121.2 | 110.9 | 108.4 | 120.4 |
| step_error_wide_db | 0.1192 | 0.1995 | 0.245 | 0.1406 |
| corner_lowest_wide_mhz | 3.931 | 5.854 | 6.056 | 3.97 |
| corner_highest_wide_mhz | 4.103 | 6.125 | 6.283 | 4.12 |
| peaking_wide_db | 0.166 | 0.2312 | 0.1838 | 0.1378 |
| rej10_wide_db | 65.52 | 55.07 | 54.63 | 65.81 |
| rej60_wide_db | 118.3 | 108.4 | 105.9 | 117.5 |
| gain_12db_narrow_db | 12.23 | 11.61 | 11.54 | 12.26 |
| fc_12db_narrow_mhz | 0.399 | 0.5967 | 0.6048 | 0.405 |
| shape_12db_narrow_db | 17.16 | 17.26 | 17.05 | 17.25 |
| peaking_12db_narrow_db | 0.0022 | 0.0009 | 0.00094 | 0.00193 |
| rej10_12db_narrow_db | 61.02 | 52.03 | 51.99 | 61.82 |
| rej60_12db_narrow_db | 87.52 | 80.88 | 79.78 | 90.15 |
| gain_6db_narrow_db | 6.084 | 5.768 | 5.731 | 6.115 |
| fc_6db_narrow_mhz | 0.4049 | 0.6061 | 0.6122 | 0.41 |
| shape_6db_narrow_db | 17.25 | 17.35 | 17.13 | 17.34 |
| peaking_6db_narrow_db | 0.001279 | 0.000459 | 0.000618 | 0.001187 |
| rej10_6db_narrow_db | 61.26 | 51.9 | 51.94 | 62.13 |
| rej60_6db_narrow_db | 89.44 | 82.56 | 81.36 | 92.18 |
| gain_0db_narrow_db | 0.03964 | -0.1255 | -0.1308 | 0.04542 |
| fc_0db_narrow_mhz | 0.4076 | 0.6108 | 0.6154 | 0.4124 |
| shape_0db_narrow_db | 17.3 | 17.39 | 17.17 | 17.37 |
| peaking_0db_narrow_db | 0.0008675 | 0.0002426 | 0.0004771 | 0.0008333 |
| rej10_0db_narrow_db | 61.46 | 51.89 | 51.98 | 62.36 |
| rej60_0db_narrow_db | 90.25 | 83.38 | 82.07 | 93.12 |
| step_error_narrow_db | 0.08449 | 0.2317 | 0.2685 | 0.1147 |
| corner_lowest_narrow_mhz | 0.399 | 0.5967 | 0.6048 | 0.405 |
| corner_highest_narrow_mhz | 0.4076 | 0.6108 | 0.6154 | 0.4124 |
| peaking_narrow_db | 0.0022 | 0.0009 | 0.00094 | 0.00193 |
| rej10_narrow_db | 61.02 | 51.89 | 51.94 | 61.82 |
| rej60_narrow_db | 87.52 | 80.88 | 79.78 | 90.15 |

#### ch_noise

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| wide_nv | 17.12 | 15.53 | 12.04 | 16.48 |
| narrow_nv | 23.57 | 21.55 | 16.79 | 22.35 |

#### ch_hd3_wide

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| hd3_dbc | -66.99 | -68.49 | -78.14 | -75.7 |
| source_amplitude_v | 0.03647 | 0.03913 | 0.03952 | 0.03635 |

#### ch_hd3_narrow

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| hd3_dbc | -64.03 | -62.94 | -63.51 | -70.43 |
| source_amplitude_v | 0.03694 | 0.03949 | 0.03982 | 0.03675 |

#### ch_mode

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| dm_to_narrow_us | 1.066 | 0.7583 | 0.6657 | 1.036 |
| dm_to_wide_us | 0.1072 | 0.08011 | 0.07972 | 0.01054 |
| cm_to_narrow_us | 1.661 | 1.713 | 0.8907 | 1.686 |
| cm_to_wide_us | 1.267 | 1.295 | 0.6424 | 1.318 |
| to_narrow_us | 1.661 | 1.713 | 0.8907 | 1.686 |
| to_wide_us | 1.267 | 1.295 | 0.6424 | 1.318 |

#### ch_supply

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| idd_wide_ma | 4.046 | 4.384 | 3.945 | 4.831 |
| idd_narrow_ma | 1.393 | 1.552 | 1.315 | 1.697 |

#### ch_loop_wide

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| dm_s1_12db_wide_deg | 84.89 | 81.97 | 80.34 | 84.44 |
| dm_s1_12db_wide_ugf_mhz | 51.58 | 59.23 | 77.74 | 61.84 |
| dm_s1_6db_wide_deg | 83.91 | 79.94 | 79.83 | 84.23 |
| dm_s1_6db_wide_ugf_mhz | 48.97 | 56.4 | 74.22 | 59.44 |
| dm_s1_0db_wide_deg | 83.85 | 79.34 | 79.99 | 84.45 |
| dm_s1_0db_wide_ugf_mhz | 47.49 | 54.71 | 71.96 | 58.33 |
| dm_s2_12db_wide_deg | 68.4 | 66.26 | 62.76 | 67.12 |
| dm_s2_12db_wide_ugf_mhz | 64.59 | 74.82 | 94.72 | 75.86 |
| dm_s2_6db_wide_deg | 68.4 | 66.26 | 62.76 | 67.12 |
| dm_s2_6db_wide_ugf_mhz | 64.59 | 74.82 | 94.72 | 75.86 |
| dm_s2_0db_wide_deg | 68.4 | 66.26 | 62.77 | 67.12 |
| dm_s2_0db_wide_ugf_mhz | 64.59 | 74.82 | 94.72 | 75.86 |
| cm_s1_12db_wide_deg | 68 | 64.65 | 65.65 | 66.93 |
| cm_s1_12db_wide_ugf_mhz | 20.48 | 23.8 | 29.97 | 25.38 |
| cm_s1_6db_wide_deg | 69.85 | 65.96 | 67.6 | 67.83 |
| cm_s1_6db_wide_ugf_mhz | 20.08 | 23.69 | 29.05 | 25.79 |
| cm_s1_0db_wide_deg | 71.25 | 66.76 | 69.33 | 67.92 |
| cm_s1_0db_wide_ugf_mhz | 19.44 | 23.61 | 27.75 | 26.06 |
| cm_s2_12db_wide_deg | 69.63 | 65.17 | 67.57 | 66.75 |
| cm_s2_12db_wide_ugf_mhz | 20.17 | 24.5 | 28.71 | 26.5 |
| cm_s2_6db_wide_deg | 69.63 | 65.17 | 67.57 | 66.75 |
| cm_s2_6db_wide_ugf_mhz | 20.17 | 24.5 | 28.71 | 26.5 |
| cm_s2_0db_wide_deg | 69.63 | 65.17 | 67.57 | 66.75 |
| cm_s2_0db_wide_ugf_mhz | 20.17 | 24.5 | 28.71 | 26.5 |
| pm_wide_deg | 68.4 | 66.26 | 62.76 | 67.12 |
| cmfb_pm_wide_deg | 68 | 64.65 | 65.65 | 66.75 |
| s1_cmfb_tail_vsd_12db_wide_v | 0.3395 | 0.4272 | 0.2917 | 0.6001 |
| s2_cmfb_tail_vsd_12db_wide_v | 0.3281 | 0.415 | 0.2801 | 0.5853 |
| s1_cmfb_tail_vsd_6db_wide_v | 0.3403 | 0.4277 | 0.2925 | 0.6006 |
| s2_cmfb_tail_vsd_6db_wide_v | 0.3281 | 0.415 | 0.2801 | 0.5853 |
| s1_cmfb_tail_vsd_0db_wide_v | 0.3415 | 0.4283 | 0.2937 | 0.6012 |
| s2_cmfb_tail_vsd_0db_wide_v | 0.3281 | 0.415 | 0.2801 | 0.5853 |

#### ch_loop_narrow

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| dm_s1_12db_narrow_deg | 74.79 | 72.44 | 71.77 | 74.29 |
| dm_s1_12db_narrow_ugf_mhz | 9.736 | 12.2 | 15.11 | 12.2 |
| dm_s1_6db_narrow_deg | 72.99 | 70.24 | 70.45 | 73.55 |
| dm_s1_6db_narrow_ugf_mhz | 9.529 | 11.98 | 14.83 | 12.03 |
| dm_s1_0db_narrow_deg | 72.54 | 69.61 | 70.17 | 73.64 |
| dm_s1_0db_narrow_ugf_mhz | 9.425 | 11.88 | 14.65 | 12.01 |
| dm_s2_12db_narrow_deg | 71.52 | 69.36 | 67.21 | 68.61 |
| dm_s2_12db_narrow_ugf_mhz | 13.46 | 16.89 | 21.05 | 17.27 |
| dm_s2_6db_narrow_deg | 71.52 | 69.36 | 67.21 | 68.61 |
| dm_s2_6db_narrow_ugf_mhz | 13.46 | 16.89 | 21.05 | 17.27 |
| dm_s2_0db_narrow_deg | 71.52 | 69.36 | 67.21 | 68.61 |
| dm_s2_0db_narrow_ugf_mhz | 13.46 | 16.89 | 21.05 | 17.27 |
| cm_s1_12db_narrow_deg | 71.73 | 68.52 | 68.96 | 73.2 |
| cm_s1_12db_narrow_ugf_mhz | 3.439 | 4.386 | 5.162 | 4.273 |
| cm_s1_6db_narrow_deg | 75.33 | 71.8 | 72.12 | 75.86 |
| cm_s1_6db_narrow_ugf_mhz | 3.81 | 4.836 | 5.638 | 4.825 |
| cm_s1_0db_narrow_deg | 76.01 | 72.32 | 72.81 | 76.01 |
| cm_s1_0db_narrow_ugf_mhz | 4.085 | 5.214 | 5.973 | 5.214 |
| cm_s2_12db_narrow_deg | 75.09 | 71 | 72.08 | 75.23 |
| cm_s2_12db_narrow_ugf_mhz | 4.361 | 5.581 | 6.37 | 5.509 |
| cm_s2_6db_narrow_deg | 75.18 | 71.13 | 72.16 | 75.3 |
| cm_s2_6db_narrow_ugf_mhz | 4.359 | 5.577 | 6.367 | 5.508 |
| cm_s2_0db_narrow_deg | 75.23 | 71.2 | 72.21 | 75.34 |
| cm_s2_0db_narrow_ugf_mhz | 4.358 | 5.574 | 6.365 | 5.506 |
| pm_narrow_deg | 71.52 | 69.36 | 67.21 | 68.61 |
| cmfb_pm_narrow_deg | 71.73 | 68.52 | 68.96 | 73.2 |
| s1_cmfb_tail_vsd_12db_narrow_v | 0.4026 | 0.4928 | 0.3378 | 0.6688 |
| s2_cmfb_tail_vsd_12db_narrow_v | 0.3898 | 0.4798 | 0.3251 | 0.6531 |
| s1_cmfb_tail_vsd_6db_narrow_v | 0.403 | 0.4931 | 0.3382 | 0.6691 |
| s2_cmfb_tail_vsd_6db_narrow_v | 0.3898 | 0.4798 | 0.3251 | 0.6531 |
| s1_cmfb_tail_vsd_0db_narrow_v | 0.4034 | 0.4934 | 0.3388 | 0.6695 |
| s2_cmfb_tail_vsd_0db_narrow_v | 0.3898 | 0.4798 | 0.3251 | 0.6531 |

#### ch_op

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| s1_xmsa_12db_wide_mv | 88.56 | 29.34 | 202.7 | 32.14 |
| s1_xmsb_12db_wide_mv | 88.56 | 29.34 | 202.7 | 32.14 |
| s1_xmca_12db_wide_mv | 101.3 | 38.58 | 214.7 | 38.82 |
| s1_xmcb_12db_wide_mv | 101.3 | 38.58 | 214.7 | 38.82 |
| s1_xmna_12db_wide_mv | 114.4 | 60.47 | 143.7 | 53.89 |
| s1_xmnb_12db_wide_mv | 114.4 | 60.47 | 143.7 | 53.89 |
| s1_xmda_12db_wide_mv | 211.3 | 208 | 274.9 | 308.3 |
| s1_xmdb_12db_wide_mv | 211.3 | 208 | 274.9 | 308.3 |
| s1_xmwa_12db_wide_mv | 209 | 205.8 | 273.1 | 306.4 |
| s1_xmwb_12db_wide_mv | 209 | 205.8 | 273.1 | 306.4 |
| s1_xmtail_12db_wide_mv | 95.15 | 182.9 | 93.49 | 392.6 |
| s1_xminp_12db_wide_mv | 283.3 | 248.9 | 351.2 | 260.5 |
| s1_xminn_12db_wide_mv | 283.3 | 248.9 | 351.2 | 260.5 |
| s1_xmpa_12db_wide_mv | 41.64 | 138.4 | 135.3 | 356.3 |
| s1_xmpb_12db_wide_mv | 41.64 | 138.4 | 135.3 | 356.3 |
| s1_xmta_12db_wide_mv | 39.73 | 36.12 | 38.77 | 38.21 |
| s1_xmtb_12db_wide_mv | 39.73 | 36.12 | 38.77 | 38.21 |
| s1_xmla_12db_wide_mv | 315.9 | 315 | 383.4 | 441.2 |
| s1_xmlb_12db_wide_mv | 315.9 | 315 | 383.4 | 441.2 |
| s1_xmt_12db_wide_mv | 158.5 | 243.2 | 160.8 | 411 |
| s1_xms_12db_wide_mv | 92.25 | 70.77 | 188.8 | 115.1 |
| s1_xmr_12db_wide_mv | 51.07 | 26.88 | 162.6 | 66.37 |
| s1_xmit_12db_wide_mv | 163.5 | 247.8 | 164.9 | 415.3 |
| s1_xmis_12db_wide_mv | 83.83 | 37.1 | 185.3 | 79.68 |
| s1_xmir_12db_wide_mv | 88.55 | 30.77 | 213.1 | 64.68 |
| s1_xmio_12db_wide_mv | 187 | 146.4 | 244.9 | 162 |
| s1_xmiv_12db_wide_mv | 179.6 | 98.49 | 283.4 | 97.91 |
| s2_xmsa_12db_wide_mv | 88.63 | 29.44 | 202.8 | 32.35 |
| s2_xmsb_12db_wide_mv | 88.63 | 29.44 | 202.8 | 32.35 |
| s2_xmca_12db_wide_mv | 103.7 | 40.11 | 217.1 | 41.33 |
| s2_xmcb_12db_wide_mv | 103.7 | 40.11 | 217.1 | 41.33 |
| s2_xmna_12db_wide_mv | 115.4 | 61.8 | 144.8 | 56.66 |
| s2_xmnb_12db_wide_mv | 115.4 | 61.8 | 144.8 | 56.66 |
| s2_xmda_12db_wide_mv | 236.3 | 232.7 | 299.8 | 337.8 |
| s2_xmdb_12db_wide_mv | 236.3 | 232.7 | 299.8 | 337.8 |
| s2_xmwa_12db_wide_mv | 233.9 | 230.5 | 298 | 335.9 |
| s2_xmwb_12db_wide_mv | 233.9 | 230.5 | 298 | 335.9 |
| s2_xmtail_12db_wide_mv | 48.81 | 137.7 | 49.89 | 281.7 |
| s2_xminp_12db_wide_mv | 330.4 | 294.6 | 395.7 | 372.3 |
| s2_xminn_12db_wide_mv | 330.4 | 294.6 | 395.7 | 372.3 |
| s2_xmpa_12db_wide_mv | 40.66 | 137.1 | 134.2 | 353.4 |
| s2_xmpb_12db_wide_mv | 40.66 | 137.1 | 134.2 | 353.4 |
| s2_xmta_12db_wide_mv | 39.69 | 36.09 | 38.74 | 38.17 |
| s2_xmtb_12db_wide_mv | 39.69 | 36.09 | 38.74 | 38.17 |
| s2_xmla_12db_wide_mv | 290.3 | 289.5 | 357.7 | 410 |
| s2_xmlb_12db_wide_mv | 290.3 | 289.5 | 357.7 | 410 |
| s2_xmt_12db_wide_mv | 148 | 231.5 | 150.3 | 396.9 |
| s2_xms_12db_wide_mv | 108.6 | 86.06 | 205.4 | 134.6 |
| s2_xmr_12db_wide_mv | 67.36 | 41.95 | 178.8 | 85.31 |
| s2_xmit_12db_wide_mv | 152.6 | 235.7 | 154.1 | 400.8 |
| s2_xmis_12db_wide_mv | 100.3 | 52.36 | 201.6 | 98.78 |
| s2_xmir_12db_wide_mv | 104.8 | 45.89 | 227.7 | 81.87 |
| s2_xmio_12db_wide_mv | 185.9 | 145.9 | 245.5 | 162.9 |
| s2_xmiv_12db_wide_mv | 178 | 97.38 | 280.5 | 94.91 |
| margin_12db_wide_mv | 39.69 | 26.88 | 38.74 | 32.14 |
| s1_cm_12db_wide_v | 0.4692 | 0.4698 | 0.4686 | 0.5744 |
| s2_cm_12db_wide_v | 0.4948 | 0.4953 | 0.4943 | 0.6056 |
| s2_input_cm_12db_wide_v | 0.3811 | 0.3816 | 0.3806 | 0.4665 |
| s1_xmsa_6db_wide_mv | 88.62 | 29.41 | 202.7 | 32.22 |
| s1_xmsb_6db_wide_mv | 88.62 | 29.41 | 202.7 | 32.22 |
| s1_xmca_6db_wide_mv | 102.4 | 39.31 | 215.8 | 39.6 |
| s1_xmcb_6db_wide_mv | 102.4 | 39.31 | 215.8 | 39.6 |
| s1_xmna_6db_wide_mv | 115.2 | 61.35 | 144.4 | 55.01 |
| s1_xmnb_6db_wide_mv | 115.2 | 61.35 | 144.4 | 55.01 |
| s1_xmda_6db_wide_mv | 210.9 | 207.5 | 274.5 | 307.7 |
| s1_xmdb_6db_wide_mv | 210.9 | 207.5 | 274.5 | 307.7 |
| s1_xmwa_6db_wide_mv | 208.5 | 205.3 | 272.7 | 305.7 |
| s1_xmwb_6db_wide_mv | 208.5 | 205.3 | 272.7 | 305.7 |
| s1_xmtail_6db_wide_mv | 73.04 | 161.1 | 72.1 | 356.2 |
| s1_xminp_6db_wide_mv | 305.8 | 270.9 | 373 | 297.1 |
| s1_xminn_6db_wide_mv | 305.8 | 270.9 | 373 | 297.1 |
| s1_xmpa_6db_wide_mv | 40.83 | 137.5 | 134.6 | 355.2 |
| s1_xmpb_6db_wide_mv | 40.83 | 137.5 | 134.6 | 355.2 |
| s1_xmta_6db_wide_mv | 39.7 | 36.1 | 38.75 | 38.19 |
| s1_xmtb_6db_wide_mv | 39.7 | 36.1 | 38.75 | 38.19 |
| s1_xmla_6db_wide_mv | 315.8 | 314.9 | 383.3 | 441.2 |
| s1_xmlb_6db_wide_mv | 315.8 | 314.9 | 383.3 | 441.2 |
| s1_xmt_6db_wide_mv | 159.7 | 243.9 | 162.1 | 411.7 |
| s1_xms_6db_wide_mv | 93.49 | 71.6 | 190.2 | 116 |
| s1_xmr_6db_wide_mv | 52.05 | 27.45 | 163.5 | 66.97 |
| s1_xmit_6db_wide_mv | 164.6 | 248.5 | 166.2 | 416 |
| s1_xmis_6db_wide_mv | 84.83 | 37.71 | 186.3 | 80.3 |
| s1_xmir_6db_wide_mv | 88.35 | 30.42 | 212.3 | 64.2 |
| s1_xmio_6db_wide_mv | 187.7 | 147.1 | 246.2 | 162.8 |
| s1_xmiv_6db_wide_mv | 178 | 97.33 | 281.3 | 96.61 |
| s2_xmsa_6db_wide_mv | 88.63 | 29.44 | 202.8 | 32.35 |
| s2_xmsb_6db_wide_mv | 88.63 | 29.44 | 202.8 | 32.35 |
| s2_xmca_6db_wide_mv | 103.7 | 40.11 | 217.1 | 41.33 |
| s2_xmcb_6db_wide_mv | 103.7 | 40.11 | 217.1 | 41.33 |
| s2_xmna_6db_wide_mv | 115.4 | 61.8 | 144.8 | 56.66 |
| s2_xmnb_6db_wide_mv | 115.4 | 61.8 | 144.8 | 56.66 |
| s2_xmda_6db_wide_mv | 236.3 | 232.7 | 299.8 | 337.8 |
| s2_xmdb_6db_wide_mv | 236.3 | 232.7 | 299.8 | 337.8 |
| s2_xmwa_6db_wide_mv | 233.9 | 230.5 | 298 | 335.9 |
| s2_xmwb_6db_wide_mv | 233.9 | 230.5 | 298 | 335.9 |
| s2_xmtail_6db_wide_mv | 48.8 | 137.6 | 49.87 | 281.6 |
| s2_xminp_6db_wide_mv | 330.4 | 294.7 | 395.7 | 372.3 |
| s2_xminn_6db_wide_mv | 330.4 | 294.7 | 395.7 | 372.3 |
| s2_xmpa_6db_wide_mv | 40.66 | 137.1 | 134.2 | 353.4 |
| s2_xmpb_6db_wide_mv | 40.66 | 137.1 | 134.2 | 353.4 |
| s2_xmta_6db_wide_mv | 39.69 | 36.09 | 38.74 | 38.17 |
| s2_xmtb_6db_wide_mv | 39.69 | 36.09 | 38.74 | 38.17 |
| s2_xmla_6db_wide_mv | 290.3 | 289.5 | 357.7 | 410 |
| s2_xmlb_6db_wide_mv | 290.3 | 289.5 | 357.7 | 410 |
| s2_xmt_6db_wide_mv | 148 | 231.5 | 150.3 | 396.9 |
| s2_xms_6db_wide_mv | 108.6 | 86.07 | 205.4 | 134.6 |
| s2_xmr_6db_wide_mv | 67.36 | 41.95 | 178.8 | 85.31 |
| s2_xmit_6db_wide_mv | 152.6 | 235.7 | 154.1 | 400.8 |
| s2_xmis_6db_wide_mv | 100.3 | 52.36 | 201.6 | 98.78 |
| s2_xmir_6db_wide_mv | 104.8 | 45.89 | 227.7 | 81.87 |
| s2_xmio_6db_wide_mv | 185.9 | 145.9 | 245.5 | 162.9 |
| s2_xmiv_6db_wide_mv | 178 | 97.38 | 280.5 | 94.91 |
| margin_6db_wide_mv | 39.69 | 27.45 | 38.74 | 32.22 |
| s1_cm_6db_wide_v | 0.4692 | 0.4699 | 0.4687 | 0.5744 |
| s2_cm_6db_wide_v | 0.4948 | 0.4953 | 0.4943 | 0.6056 |
| s2_input_cm_6db_wide_v | 0.3811 | 0.3816 | 0.3807 | 0.4665 |
| s1_xmsa_0db_wide_mv | 88.69 | 29.49 | 202.8 | 32.33 |
| s1_xmsb_0db_wide_mv | 88.69 | 29.49 | 202.8 | 32.33 |
| s1_xmca_0db_wide_mv | 103.9 | 40.29 | 217.4 | 40.65 |
| s1_xmcb_0db_wide_mv | 103.9 | 40.29 | 217.4 | 40.65 |
| s1_xmna_0db_wide_mv | 116.2 | 62.43 | 145.3 | 56.39 |
| s1_xmnb_0db_wide_mv | 116.2 | 62.43 | 145.3 | 56.39 |
| s1_xmda_0db_wide_mv | 210.3 | 206.9 | 274 | 306.8 |
| s1_xmdb_0db_wide_mv | 210.3 | 206.9 | 274 | 306.8 |
| s1_xmwa_0db_wide_mv | 207.9 | 204.7 | 272.1 | 304.9 |
| s1_xmwb_0db_wide_mv | 207.9 | 204.7 | 272.1 | 304.9 |
| s1_xmtail_0db_wide_mv | 45.87 | 134 | 45.87 | 311.1 |
| s1_xminp_0db_wide_mv | 333.3 | 298.3 | 399.8 | 342.6 |
| s1_xminn_0db_wide_mv | 333.3 | 298.3 | 399.8 | 342.6 |
| s1_xmpa_0db_wide_mv | 39.84 | 136.4 | 133.6 | 353.7 |
| s1_xmpb_0db_wide_mv | 39.84 | 136.4 | 133.6 | 353.7 |
| s1_xmta_0db_wide_mv | 39.66 | 36.08 | 38.72 | 38.17 |
| s1_xmtb_0db_wide_mv | 39.66 | 36.08 | 38.72 | 38.17 |
| s1_xmla_0db_wide_mv | 315.8 | 314.9 | 383.3 | 441.1 |
| s1_xmlb_0db_wide_mv | 315.8 | 314.9 | 383.3 | 441.1 |
| s1_xmt_0db_wide_mv | 161.5 | 244.8 | 164 | 412.6 |
| s1_xms_0db_wide_mv | 95.27 | 72.73 | 192.1 | 117.2 |
| s1_xmr_0db_wide_mv | 53.57 | 28.24 | 164.9 | 67.78 |
| s1_xmit_0db_wide_mv | 166.4 | 249.4 | 168.1 | 416.9 |
| s1_xmis_0db_wide_mv | 86.37 | 38.54 | 187.7 | 81.13 |
| s1_xmir_0db_wide_mv | 88.55 | 30.02 | 211.5 | 63.6 |
| s1_xmio_0db_wide_mv | 188.3 | 147.9 | 247.7 | 163.8 |
| s1_xmiv_0db_wide_mv | 176.1 | 95.8 | 278.7 | 94.9 |
| s2_xmsa_0db_wide_mv | 88.63 | 29.44 | 202.8 | 32.35 |
| s2_xmsb_0db_wide_mv | 88.63 | 29.44 | 202.8 | 32.35 |
| s2_xmca_0db_wide_mv | 103.7 | 40.11 | 217.1 | 41.33 |
| s2_xmcb_0db_wide_mv | 103.7 | 40.11 | 217.1 | 41.33 |
| s2_xmna_0db_wide_mv | 115.4 | 61.8 | 144.8 | 56.66 |
| s2_xmnb_0db_wide_mv | 115.4 | 61.8 | 144.8 | 56.66 |
| s2_xmda_0db_wide_mv | 236.3 | 232.7 | 299.8 | 337.8 |
| s2_xmdb_0db_wide_mv | 236.3 | 232.7 | 299.8 | 337.8 |
| s2_xmwa_0db_wide_mv | 233.9 | 230.5 | 298 | 335.9 |
| s2_xmwb_0db_wide_mv | 233.9 | 230.5 | 298 | 335.9 |
| s2_xmtail_0db_wide_mv | 48.78 | 137.6 | 49.85 | 281.6 |
| s2_xminp_0db_wide_mv | 330.4 | 294.7 | 395.7 | 372.3 |
| s2_xminn_0db_wide_mv | 330.4 | 294.7 | 395.7 | 372.3 |
| s2_xmpa_0db_wide_mv | 40.66 | 137.1 | 134.2 | 353.4 |
| s2_xmpb_0db_wide_mv | 40.66 | 137.1 | 134.2 | 353.4 |
| s2_xmta_0db_wide_mv | 39.69 | 36.09 | 38.74 | 38.17 |
| s2_xmtb_0db_wide_mv | 39.69 | 36.09 | 38.74 | 38.17 |
| s2_xmla_0db_wide_mv | 290.3 | 289.5 | 357.7 | 410 |
| s2_xmlb_0db_wide_mv | 290.3 | 289.5 | 357.7 | 410 |
| s2_xmt_0db_wide_mv | 148 | 231.5 | 150.3 | 396.9 |
| s2_xms_0db_wide_mv | 108.6 | 86.07 | 205.4 | 134.6 |
| s2_xmr_0db_wide_mv | 67.36 | 41.95 | 178.8 | 85.31 |
| s2_xmit_0db_wide_mv | 152.6 | 235.7 | 154.1 | 400.8 |
| s2_xmis_0db_wide_mv | 100.3 | 52.36 | 201.6 | 98.78 |
| s2_xmir_0db_wide_mv | 104.8 | 45.89 | 227.7 | 81.87 |
| s2_xmio_0db_wide_mv | 185.9 | 145.9 | 245.5 | 162.9 |
| s2_xmiv_0db_wide_mv | 178 | 97.38 | 280.5 | 94.91 |
| margin_0db_wide_mv | 39.66 | 28.24 | 38.72 | 32.33 |
| s1_cm_0db_wide_v | 0.4693 | 0.4699 | 0.4687 | 0.5745 |
| s2_cm_0db_wide_v | 0.4948 | 0.4953 | 0.4943 | 0.6056 |
| s2_input_cm_0db_wide_v | 0.3812 | 0.3816 | 0.3807 | 0.4666 |
| margin_wide_mv | 39.66 | 26.88 | 38.72 | 32.14 |
| s1_xmsa_12db_narrow_mv | 184.6 | 83.01 | 294.8 | 87.35 |
| s1_xmsb_12db_narrow_mv | 184.6 | 83.01 | 294.8 | 87.35 |
| s1_xmca_12db_narrow_mv | 193.3 | 88.77 | 303.1 | 91.65 |
| s1_xmcb_12db_narrow_mv | 193.3 | 88.77 | 303.1 | 91.65 |
| s1_xmna_12db_narrow_mv | 78.72 | 70.59 | 80.51 | 64.97 |
| s1_xmnb_12db_narrow_mv | 78.72 | 70.59 | 80.51 | 64.97 |
| s1_xmda_12db_narrow_mv | 217.3 | 212 | 288.3 | 313.6 |
| s1_xmdb_12db_narrow_mv | 217.3 | 212 | 288.3 | 313.6 |
| s1_xmtail_12db_narrow_mv | 187.3 | 274.5 | 165.8 | 488.3 |
| s1_xminp_12db_narrow_mv | 212.1 | 219.6 | 277.8 | 232.8 |
| s1_xminn_12db_narrow_mv | 212.1 | 219.6 | 277.8 | 232.8 |
| s1_xmpa_12db_narrow_mv | 86.42 | 183.1 | 187.6 | 407.6 |
| s1_xmpb_12db_narrow_mv | 86.42 | 183.1 | 187.6 | 407.6 |
| s1_xmta_12db_narrow_mv | 75.3 | 69.66 | 67.21 | 72.39 |
| s1_xmtb_12db_narrow_mv | 75.3 | 69.66 | 67.21 | 72.39 |
| s1_xmla_12db_narrow_mv | 411.5 | 408.8 | 465.5 | 540.2 |
| s1_xmlb_12db_narrow_mv | 411.5 | 408.8 | 465.5 | 540.2 |
| s1_xmt_12db_narrow_mv | 250 | 337.5 | 231.1 | 510.8 |
| s1_xms_12db_narrow_mv | 158.4 | 134.1 | 234.7 | 183.6 |
| s1_xmr_12db_narrow_mv | 125.1 | 103 | 212.5 | 150.4 |
| s1_xmit_12db_narrow_mv | 256.3 | 343.6 | 237.1 | 516.8 |
| s1_xmis_12db_narrow_mv | 157.2 | 112.6 | 235.2 | 161.5 |
| s1_xmir_12db_narrow_mv | 160.9 | 120.5 | 255.5 | 166 |
| s1_xmio_12db_narrow_mv | 144.2 | 88.44 | 224.1 | 97.1 |
| s1_xmiv_12db_narrow_mv | 142.3 | 74.24 | 253 | 77.11 |
| s2_xmsa_12db_narrow_mv | 185.3 | 83.76 | 295.3 | 88.53 |
| s2_xmsb_12db_narrow_mv | 185.3 | 83.76 | 295.3 | 88.53 |
| s2_xmca_12db_narrow_mv | 194.9 | 90.18 | 304.7 | 94.05 |
| s2_xmcb_12db_narrow_mv | 194.9 | 90.18 | 304.7 | 94.05 |
| s2_xmna_12db_narrow_mv | 87.58 | 80.64 | 89.82 | 80.72 |
| s2_xmnb_12db_narrow_mv | 87.58 | 80.64 | 89.82 | 80.72 |
| s2_xmda_12db_narrow_mv | 237.4 | 231.2 | 308.1 | 334.8 |
| s2_xmdb_12db_narrow_mv | 237.4 | 231.2 | 308.1 | 334.8 |
| s2_xmtail_12db_narrow_mv | 140.1 | 229.1 | 121.4 | 377.1 |
| s2_xminp_12db_narrow_mv | 258.9 | 264.5 | 322.2 | 343.3 |
| s2_xminn_12db_narrow_mv | 258.9 | 264.5 | 322.2 | 343.3 |
| s2_xmpa_12db_narrow_mv | 77.11 | 172.5 | 178 | 391 |
| s2_xmpb_12db_narrow_mv | 77.11 | 172.5 | 178 | 391 |
| s2_xmta_12db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s2_xmtb_12db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s2_xmla_12db_narrow_mv | 385.9 | 383.2 | 439.9 | 509 |
| s2_xmlb_12db_narrow_mv | 385.9 | 383.2 | 439.9 | 509 |
| s2_xmt_12db_narrow_mv | 237.4 | 324.7 | 218.8 | 495.5 |
| s2_xms_12db_narrow_mv | 173.4 | 148.7 | 250 | 202.1 |
| s2_xmr_12db_narrow_mv | 139.8 | 117.4 | 227.3 | 168.4 |
| s2_xmit_12db_narrow_mv | 243.5 | 330.6 | 224.6 | 501.2 |
| s2_xmis_12db_narrow_mv | 172 | 127.2 | 250.2 | 179.6 |
| s2_xmir_12db_narrow_mv | 174.9 | 134.5 | 269.1 | 182.5 |
| s2_xmio_12db_narrow_mv | 144.4 | 88.55 | 224.7 | 98.01 |
| s2_xmiv_12db_narrow_mv | 140.8 | 73.22 | 251 | 74.87 |
| margin_12db_narrow_mv | 75.11 | 69.51 | 67.06 | 64.97 |
| s1_cm_12db_narrow_v | 0.4693 | 0.4692 | 0.4689 | 0.5736 |
| s2_cm_12db_narrow_v | 0.4948 | 0.4948 | 0.4945 | 0.6049 |
| s2_input_cm_12db_narrow_v | 0.3812 | 0.3811 | 0.3808 | 0.466 |
| s1_xmsa_6db_narrow_mv | 184.8 | 83.26 | 294.9 | 87.68 |
| s1_xmsb_6db_narrow_mv | 184.8 | 83.26 | 294.9 | 87.68 |
| s1_xmca_6db_narrow_mv | 194 | 89.33 | 303.8 | 92.36 |
| s1_xmcb_6db_narrow_mv | 194 | 89.33 | 303.8 | 92.36 |
| s1_xmna_6db_narrow_mv | 81.73 | 73.94 | 83.59 | 69.3 |
| s1_xmnb_6db_narrow_mv | 81.73 | 73.94 | 83.59 | 69.3 |
| s1_xmda_6db_narrow_mv | 215.4 | 209.9 | 286.4 | 310.9 |
| s1_xmdb_6db_narrow_mv | 215.4 | 209.9 | 286.4 | 310.9 |
| s1_xmtail_6db_narrow_mv | 164.8 | 252.6 | 144.1 | 451.8 |
| s1_xminp_6db_narrow_mv | 234.4 | 241.5 | 299.6 | 269.1 |
| s1_xminn_6db_narrow_mv | 234.4 | 241.5 | 299.6 | 269.1 |
| s1_xmpa_6db_narrow_mv | 83.26 | 179.6 | 184.4 | 403 |
| s1_xmpb_6db_narrow_mv | 83.26 | 179.6 | 184.4 | 403 |
| s1_xmta_6db_narrow_mv | 75.24 | 69.61 | 67.16 | 72.34 |
| s1_xmtb_6db_narrow_mv | 75.24 | 69.61 | 67.16 | 72.34 |
| s1_xmla_6db_narrow_mv | 411.5 | 408.8 | 465.4 | 540.2 |
| s1_xmlb_6db_narrow_mv | 411.5 | 408.8 | 465.4 | 540.2 |
| s1_xmt_6db_narrow_mv | 250.4 | 337.9 | 231.7 | 511.2 |
| s1_xms_6db_narrow_mv | 159 | 134.5 | 235.4 | 184.1 |
| s1_xmr_6db_narrow_mv | 125.4 | 103.2 | 212.9 | 150.7 |
| s1_xmit_6db_narrow_mv | 256.7 | 344 | 237.7 | 517.2 |
| s1_xmis_6db_narrow_mv | 157.5 | 112.9 | 235.6 | 161.8 |
| s1_xmir_6db_narrow_mv | 160.5 | 120.1 | 254.8 | 165.5 |
| s1_xmio_6db_narrow_mv | 144.8 | 88.92 | 224.9 | 97.67 |
| s1_xmiv_6db_narrow_mv | 141.3 | 73.5 | 251.7 | 76.23 |
| s2_xmsa_6db_narrow_mv | 185.3 | 83.76 | 295.3 | 88.53 |
| s2_xmsb_6db_narrow_mv | 185.3 | 83.76 | 295.3 | 88.53 |
| s2_xmca_6db_narrow_mv | 194.9 | 90.18 | 304.7 | 94.05 |
| s2_xmcb_6db_narrow_mv | 194.9 | 90.18 | 304.7 | 94.05 |
| s2_xmna_6db_narrow_mv | 87.58 | 80.65 | 89.82 | 80.73 |
| s2_xmnb_6db_narrow_mv | 87.58 | 80.65 | 89.82 | 80.73 |
| s2_xmda_6db_narrow_mv | 237.4 | 231.2 | 308.1 | 334.8 |
| s2_xmdb_6db_narrow_mv | 237.4 | 231.2 | 308.1 | 334.8 |
| s2_xmtail_6db_narrow_mv | 140.1 | 229.1 | 121.4 | 377.1 |
| s2_xminp_6db_narrow_mv | 258.9 | 264.5 | 322.2 | 343.3 |
| s2_xminn_6db_narrow_mv | 258.9 | 264.5 | 322.2 | 343.3 |
| s2_xmpa_6db_narrow_mv | 77.11 | 172.5 | 178 | 391 |
| s2_xmpb_6db_narrow_mv | 77.11 | 172.5 | 178 | 391 |
| s2_xmta_6db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s2_xmtb_6db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s2_xmla_6db_narrow_mv | 385.9 | 383.2 | 439.9 | 509 |
| s2_xmlb_6db_narrow_mv | 385.9 | 383.2 | 439.9 | 509 |
| s2_xmt_6db_narrow_mv | 237.4 | 324.7 | 218.8 | 495.5 |
| s2_xms_6db_narrow_mv | 173.4 | 148.7 | 250 | 202.1 |
| s2_xmr_6db_narrow_mv | 139.8 | 117.4 | 227.3 | 168.4 |
| s2_xmit_6db_narrow_mv | 243.5 | 330.6 | 224.6 | 501.2 |
| s2_xmis_6db_narrow_mv | 172 | 127.2 | 250.2 | 179.6 |
| s2_xmir_6db_narrow_mv | 174.9 | 134.5 | 269.1 | 182.5 |
| s2_xmio_6db_narrow_mv | 144.4 | 88.55 | 224.7 | 98.01 |
| s2_xmiv_6db_narrow_mv | 140.8 | 73.22 | 251 | 74.87 |
| margin_6db_narrow_mv | 75.11 | 69.51 | 67.06 | 69.3 |
| s1_cm_6db_narrow_v | 0.4693 | 0.4692 | 0.4689 | 0.5736 |
| s2_cm_6db_narrow_v | 0.4948 | 0.4948 | 0.4945 | 0.6049 |
| s2_input_cm_6db_narrow_v | 0.3812 | 0.3811 | 0.3808 | 0.466 |
| s1_xmsa_0db_narrow_mv | 185.1 | 83.56 | 295.2 | 88.07 |
| s1_xmsb_0db_narrow_mv | 185.1 | 83.56 | 295.2 | 88.07 |
| s1_xmca_0db_narrow_mv | 194.8 | 90.04 | 304.6 | 93.25 |
| s1_xmcb_0db_narrow_mv | 194.8 | 90.04 | 304.6 | 93.25 |
| s1_xmna_0db_narrow_mv | 85.39 | 78.04 | 87.33 | 74.58 |
| s1_xmnb_0db_narrow_mv | 85.39 | 78.04 | 87.33 | 74.58 |
| s1_xmda_0db_narrow_mv | 213.2 | 207.3 | 284.1 | 307.5 |
| s1_xmdb_0db_narrow_mv | 213.2 | 207.3 | 284.1 | 307.5 |
| s1_xmtail_0db_narrow_mv | 137.1 | 225.3 | 117.3 | 406.5 |
| s1_xminp_0db_narrow_mv | 262 | 268.6 | 326.4 | 314.2 |
| s1_xminn_0db_narrow_mv | 262 | 268.6 | 326.4 | 314.2 |
| s1_xmpa_0db_narrow_mv | 79.4 | 175.3 | 180.6 | 397.4 |
| s1_xmpb_0db_narrow_mv | 79.4 | 175.3 | 180.6 | 397.4 |
| s1_xmta_0db_narrow_mv | 75.16 | 69.55 | 67.1 | 72.29 |
| s1_xmtb_0db_narrow_mv | 75.16 | 69.55 | 67.1 | 72.29 |
| s1_xmla_0db_narrow_mv | 411.5 | 408.8 | 465.4 | 540.2 |
| s1_xmlb_0db_narrow_mv | 411.5 | 408.8 | 465.4 | 540.2 |
| s1_xmt_0db_narrow_mv | 251.1 | 338.3 | 232.5 | 511.8 |
| s1_xms_0db_narrow_mv | 159.8 | 135.1 | 236.4 | 184.8 |
| s1_xmr_0db_narrow_mv | 125.9 | 103.5 | 213.4 | 151.1 |
| s1_xmit_0db_narrow_mv | 257.4 | 344.4 | 238.5 | 517.7 |
| s1_xmis_0db_narrow_mv | 158 | 113.3 | 236.2 | 162.2 |
| s1_xmir_0db_narrow_mv | 159.8 | 119.6 | 254 | 165 |
| s1_xmio_0db_narrow_mv | 145.5 | 89.53 | 226 | 98.39 |
| s1_xmiv_0db_narrow_mv | 140.1 | 72.53 | 250.1 | 75.1 |
| s2_xmsa_0db_narrow_mv | 185.3 | 83.76 | 295.3 | 88.53 |
| s2_xmsb_0db_narrow_mv | 185.3 | 83.76 | 295.3 | 88.53 |
| s2_xmca_0db_narrow_mv | 194.9 | 90.18 | 304.7 | 94.05 |
| s2_xmcb_0db_narrow_mv | 194.9 | 90.18 | 304.7 | 94.05 |
| s2_xmna_0db_narrow_mv | 87.58 | 80.65 | 89.83 | 80.73 |
| s2_xmnb_0db_narrow_mv | 87.58 | 80.65 | 89.83 | 80.73 |
| s2_xmda_0db_narrow_mv | 237.4 | 231.2 | 308.1 | 334.8 |
| s2_xmdb_0db_narrow_mv | 237.4 | 231.2 | 308.1 | 334.8 |
| s2_xmtail_0db_narrow_mv | 140.1 | 229.1 | 121.3 | 377.1 |
| s2_xminp_0db_narrow_mv | 258.9 | 264.6 | 322.2 | 343.3 |
| s2_xminn_0db_narrow_mv | 258.9 | 264.6 | 322.2 | 343.3 |
| s2_xmpa_0db_narrow_mv | 77.1 | 172.5 | 178 | 391 |
| s2_xmpb_0db_narrow_mv | 77.1 | 172.5 | 178 | 391 |
| s2_xmta_0db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s2_xmtb_0db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s2_xmla_0db_narrow_mv | 385.9 | 383.2 | 439.9 | 509 |
| s2_xmlb_0db_narrow_mv | 385.9 | 383.2 | 439.9 | 509 |
| s2_xmt_0db_narrow_mv | 237.4 | 324.7 | 218.8 | 495.5 |
| s2_xms_0db_narrow_mv | 173.4 | 148.7 | 250 | 202.1 |
| s2_xmr_0db_narrow_mv | 139.8 | 117.4 | 227.3 | 168.4 |
| s2_xmit_0db_narrow_mv | 243.5 | 330.6 | 224.6 | 501.2 |
| s2_xmis_0db_narrow_mv | 172 | 127.2 | 250.2 | 179.6 |
| s2_xmir_0db_narrow_mv | 174.9 | 134.5 | 269.1 | 182.5 |
| s2_xmio_0db_narrow_mv | 144.4 | 88.55 | 224.7 | 98.01 |
| s2_xmiv_0db_narrow_mv | 140.8 | 73.22 | 251 | 74.87 |
| margin_0db_narrow_mv | 75.11 | 69.51 | 67.06 | 72.23 |
| s1_cm_0db_narrow_v | 0.4693 | 0.4692 | 0.4689 | 0.5737 |
| s2_cm_0db_narrow_v | 0.4948 | 0.4948 | 0.4945 | 0.6049 |
| s2_input_cm_0db_narrow_v | 0.3812 | 0.3811 | 0.3808 | 0.466 |
| margin_narrow_mv | 75.11 | 69.51 | 67.06 | 64.97 |

#### ch_startup_wide

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| cm_offset_s1_1us_00_mv | -0.1044 | 0.5308 | -0.6512 | 0.7563 |
| cm_offset_s2_1us_00_mv | -0.0925 | 0.4746 | -0.5978 | 0.7627 |
| cm_offset_s1_1us_01_mv | -0.0689 | 0.578 | -0.6085 | 0.794 |
| cm_offset_s2_1us_01_mv | -0.0925 | 0.4746 | -0.5978 | 0.7627 |
| cm_offset_s1_1us_10_mv | -0.0297 | 0.6376 | -0.5537 | 0.8433 |
| cm_offset_s2_1us_10_mv | -0.0925 | 0.4747 | -0.5978 | 0.7627 |
| cm_offset_s1_10us_00_mv | -0.1044 | 0.5308 | -0.6512 | 0.7563 |
| cm_offset_s2_10us_00_mv | -0.0925 | 0.4746 | -0.5978 | 0.7627 |
| cm_offset_s1_10us_01_mv | -0.0689 | 0.578 | -0.6085 | 0.794 |
| cm_offset_s2_10us_01_mv | -0.0925 | 0.4746 | -0.5978 | 0.7627 |
| cm_offset_s1_10us_10_mv | -0.0297 | 0.6376 | -0.5537 | 0.8433 |
| cm_offset_s2_10us_10_mv | -0.0925 | 0.4747 | -0.5978 | 0.7627 |
| cm_error_mv | 0.1044 | 0.6376 | 0.6512 | 0.8433 |

#### ch_startup_narrow

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| cm_offset_s1_1us_00_mv | -0.0748 | -0.1072 | -0.4506 | 0.0036 |
| cm_offset_s2_1us_00_mv | -0.052 | -0.0868 | -0.4165 | 0.0491 |
| cm_offset_s1_1us_01_mv | -0.0535 | -0.0877 | -0.4259 | 0.0248 |
| cm_offset_s2_1us_01_mv | -0.052 | -0.0868 | -0.4164 | 0.0491 |
| cm_offset_s1_1us_10_mv | -0.0258 | -0.0625 | -0.3931 | 0.0523 |
| cm_offset_s2_1us_10_mv | -0.052 | -0.0868 | -0.4164 | 0.0491 |
| cm_offset_s1_10us_00_mv | -0.0748 | -0.1072 | -0.4506 | 0.0036 |
| cm_offset_s2_10us_00_mv | -0.052 | -0.0868 | -0.4165 | 0.0491 |
| cm_offset_s1_10us_01_mv | -0.0535 | -0.0877 | -0.4259 | 0.0248 |
| cm_offset_s2_10us_01_mv | -0.052 | -0.0868 | -0.4164 | 0.0491 |
| cm_offset_s1_10us_10_mv | -0.0258 | -0.0625 | -0.3931 | 0.0523 |
| cm_offset_s2_10us_10_mv | -0.052 | -0.0868 | -0.4164 | 0.0491 |
| cm_error_mv | 0.0748 | 0.1072 | 0.4506 | 0.0523 |

#### ch_startup_headroom_wide

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| headroom_code00_s1_mv | 314.6 | 388 | 237.9 | 574.8 |
| headroom_code00_s2_mv | 286.5 | 385.4 | 218.9 | 574.6 |
| headroom_code10_s1_mv | 218.8 | 339.7 | 172.5 | 574.8 |
| headroom_code10_s2_mv | 217.4 | 339.8 | 172.1 | 574.6 |
| headroom_mv | 217.4 | 339.7 | 172.1 | 574.6 |

#### ch_startup_headroom_narrow

| Figure | ss_1p08V_85C | ff_1p08V_85C | ss_1p08V_m40C_bcs | ff_1p32V_85C_wcs |
|---|---|---|---|---|
| headroom_code00_s1_mv | 365.6 | 435.5 | 265.1 | 680.9 |
| headroom_code00_s2_mv | 362.1 | 473.6 | 263.9 | 688.2 |
| headroom_code10_s1_mv | 317.9 | 435.5 | 246 | 680.9 |
| headroom_code10_s2_mv | 323 | 473.6 | 245.1 | 688.2 |
| headroom_mv | 317.9 | 435.5 | 245.1 | 680.9 |
