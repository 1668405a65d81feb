# autumn-wren

autumn-wren is a fully differential baseband amplifier for one I or Q path of a low-power receiver, placed after the downconversion mixer, and a third-order channel filter built from it. It is built on IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. The amplifier (`autumn_wren`) gives 12 dB of gain from the mixer's Thevenin voltage with a first-order low-pass corner, two static gain pins lower this to 6 or 0 dB, and a static mode pin selects a wide mode (5 MHz corner) or a narrow low-current mode (0.5 MHz corner).

The channel filter (`aw_channel`) follows the amplifier with a second section, a complex pole pair at the same corner with a Q of about 1, so the chain is a third-order Butterworth low-pass in both modes and at every gain step. The second section is a fully differential multiple-feedback stage around a second copy of the drawn core, with its own bias block fed from a second reference pin. Both products take the same leaf blocks and the same mode and gain pins.

The amplifier is an active-RC stage around a two-stage OTA. The OTA has a PMOS-input folded-cascode first stage, a common-source second stage with switched RC Miller compensation, and continuous-time CMFB that steers part of the folding sinks. A slow integrating amplifier in the CMFB takes current out of the steering diode, so the output CM error under mismatch is set by that amplifier's own offset and not by the bias mirrors. The narrow-mode capacitor bank stays precharged to the input common mode through a linear rhigh keeper while it is idle, so a mode edge connects a bank that is already at the right voltage.

R1 is split in two halves with a capacitor across the midpoints, a fixed part for wide mode and a part switched in for narrow mode. Above the loop's unity-gain frequency the input would otherwise reach the output through R1 and C2, so this passive pole keeps the response falling to 1 GHz.

In narrow mode three quarters of the second stage are switched off at their sources, so the stage keeps its wide-mode current density and the first stage's output, and every cascode, stays where it is in wide mode. The idle narrow Miller branch is held with both plates of its capacitor at the first stage's output, so an overload leaves no charge on it. The core (aw_core, the OTA with its CMFB) is drawn in Magic from the kit's device generators and extracted. Every bench runs on that extracted core, with the other blocks as schematics.

```
 mixer (500 ohm per side, 0.3 V CM)
   |                                     +---- C2 bank (C2 | Cn by switch) -----+
   |                                     +---------------- R2 ------------------+
   +-- R1/2 --+-- R1/2 --+-- vgp -->[ aw_ota: folded cascode + CS + RC Miller ]-+-- outp
   |          = Cs (3 pF | 18 pF by switch)                                     |
   +-- R1/2 --+-- R1/2 --+-- vgn -->[                                         ]-+-- outn
                                          ^ vcmc          ^ bias lines          |
                                       [ aw_cmfb: rppd sense + error amp ] <----+
  ibias --> [ aw_bias ] <-- sel lines <-- [ aw_modectl ] <-- mode, gain1, gain0
```

In the channel filter the amplifier's outputs (s1p, s1n) drive the second section, and the load moves to its outputs:

```
 s1p --+-- R1 --+ xp --- R3 --- vgp2 -->[ aw_core #2 ]--+-- outp
       |        = C1 (xp to xn, narrow bank by switch)  |
       |        R2 from xp to outn, Rd from xp to vss   |
       |        C2 from vgp2 to outn (narrow bank)      |
 s1n --+-- R1 --+ xn --- R3 --- vgn2 -->[            ]--+-- outn
  ibias2 --> [ aw_bias #2 ] (vicm2 from aw_bqnet)    sel lines from the same aw_modectl
```

## Results

The figures below come from `signoff run signoff/autumn_wren.toml` on 2026-12-26, made by `.ci/run` on a clean clone of the design with the channel filter and the new start-up aid, at tt 1.2 V 27 C, ss 1.08 V -40 C (res, cap and hbt wcs) and ff 1.32 V 85 C (bcs). In that run aw_core is the netlist extracted from its layout (capacitance only), aw_rcnet and aw_bias are schematics with estimated wire loads, and aw_modectl is the routed netlist of kit cells that the OpenROAD flow writes, with the router's wire capacitance. The sign-off command labels every row "on the schematic" because those three blocks are not drawn. The datasheet, `doc/datasheet.md`, gives the same figures for an integrator, with the main curves and the timing of a mode change. The verdict of that run is SIGNOFF PASS, the same run gave SIGNOFF PASS for aw_core and aw_channel, and `signoff/pending` holds only the 'tool:' row named below.

<!-- BEGIN results: written by doc/datasheet.py from a sign-off run, do not edit -->
| Row | Limit | Worst | Unit | Where | Range | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 11, at most 13 | 11.99 | dB | tt | 11.99 | met |
| function_corners | at least 11, at most 13 | 11.7 | dB | ff_1p32V_85C | 11.7 to 12.21 | met |
| gain_wide | at least 11, at most 13 | 11.71 | dB | ff_1p32V_85C | 11.71 to 12.22 | met |
| gain_narrow | at least 11, at most 13 | 11.69 | dB | ff_1p32V_85C | 11.69 to 12.2 | met |
| gain_wide_mismatch | at least 11, at most 13 | 11.98 | dB | tt sample 5 | 11.98 to 12 | met |
| corner_wide | at least 3.3, at most 7.5 | 4.267 | MHz | ss_1p08V_m40C | 4.267 to 6.121 | met |
| corner_narrow | at least 0.33, at most 0.75 | 0.4163 | MHz | ss_1p08V_m40C | 0.4163 to 0.6049 | met |
| noise_wide | at most 16 | 11.87 | nV/rtHz | ff_1p32V_85C | 9.561 to 11.87 | met |
| noise_narrow | at most 22 | 17.2 | nV/rtHz | ff_1p32V_85C | 13.66 to 17.2 | met |
| noise_wide_stretch | at most 12 | 11.87 | nV/rtHz | ff_1p32V_85C | 9.561 to 11.87 | met (stretch) |
| hd3_wide | at most -50 | -82.19 | dBc | ss_1p08V_m40C | -85.23 to -82.19 | met |
| pm_wide | at least 55 | 72.39 | deg | ff_1p32V_85C | 72.39 to 76.32 | met |
| pm_narrow | at least 55 | 66.05 | deg | ff_1p32V_85C | 66.05 to 72.09 | met |
| cmfb_pm_wide | at least 45 | 61.63 | deg | ff_1p32V_85C | 61.63 to 67.67 | met |
| cmfb_pm_narrow | at least 45 | 67.04 | deg | ff_1p32V_85C | 67.04 to 73.84 | met |
| startup_wide | at most 10 | 0.6798 | mV | ss_1p08V_m40C | 0.0124 to 0.6798 | met |
| startup_narrow | at most 10 | 0.4609 | mV | ss_1p08V_m40C | 0.0078 to 0.4609 | met |
| mode_dm_to_narrow | at most 5 | 0.491 | us | ss_1p08V_m40C | 0.3837 to 0.491 | met |
| mode_dm_to_wide | at most 5 | 0.01656 | us | tt | 0.01214 to 0.01656 | met |
| mode_cm_to_narrow | at most 5 | 1.684 | us | ff_1p32V_85C | 0.886 to 1.684 | met |
| mode_cm_to_wide | at most 5 | 1.249 | us | ff_1p32V_85C | 0.7008 to 1.249 | met |
| idd_wide | at most 3 | 2.205 | mA | tt | 2.205 | met |
| idd_narrow | at most 0.8 | 0.7514 | mA | tt | 0.7514 | met |
| offset_sigma | at most 2 | 0.8286 | mV | tt, sigma of 30 samples | 0.8286 | met (stretch) |
| model_noise_wide | at most 1.5 | 0.0244 | dB | ff_1p32V_85C | 0.009042 to 0.0244 | met |
| model_noise_narrow | at most 1.5 | 0.003167 | dB | ss_1p08V_m40C | 7.54e-05 to 0.003167 | met |
| logic_bench | at most 0 | 0 | count | tt | 0 | met |
| logic_reset | at most 0 | 0 | count | tt | 0 | met |
| flow_setup_slow | at least 0 | 1.694 | ns | tt | 1.694 | met |
| flow_setup_fast | at least 0 | 2.4 | ns | tt | 2.4 | met |
| flow_hold_slow | at least 0 | 0.7595 | ns | tt | 0.7595 | met |
| flow_hold_fast | at least 0 | 0.3321 | ns | tt | 0.3321 | met |
| flow_route | at most 0 | 0 | count | tt | 0 | met |
| model_response_wide | at most 1 | 0.117 | dB | ss_1p08V_m40C | 0.0221 to 0.117 | met |
| model_response_narrow | at most 1 | 0.1009 | dB | ss_1p08V_m40C | 0.01997 to 0.1009 | met |
| sat_margin_wide | at least 25 | 32.29 | mV | ff_1p32V_85C | 32.29 to 38.58 | met |
| sat_margin_narrow | at least 25 | 63.59 | mV | tt | 63.59 to 72.13 | met |
| startup_wide_ss_1p32V | at most 10 | 0.1516 | mV | ss_1p08V_m40C vdd=1.32 | 0.1516 | met |
| startup_narrow_ss_1p32V | at most 10 | 0.1534 | mV | ss_1p08V_m40C vdd=1.32 | 0.1534 | met |
| hd3_narrow | at most -50 | -81.97 | dBc | ss_1p08V_m40C | -84.92 to -81.97 | met |
| gain_6db_wide | at least 5, at most 7 | 5.838 | dB | ff_1p32V_85C | 5.838 to 6.098 | met |
| gain_6db_narrow | at least 5, at most 7 | 5.829 | dB | ff_1p32V_85C | 5.829 to 6.085 | met |
| gain_0db_wide | at least -1, at most 1 | -0.08158 | dB | ff_1p32V_85C | -0.08158 to 0.06 | met |
| gain_0db_narrow | at least -1, at most 1 | -0.08689 | dB | ff_1p32V_85C | -0.08689 to 0.0496 | met |
| corner_6db_wide | at least 3.3, at most 7.5 | 6.682 | MHz | ff_1p32V_85C | 4.567 to 6.682 | met |
| corner_0db_wide | at least 3.3, at most 7.5 | 7.018 | MHz | ff_1p32V_85C | 4.732 to 7.018 | met |
| corner_6db_narrow | at least 0.33, at most 0.75 | 0.427 | MHz | ss_1p08V_m40C | 0.427 to 0.6266 | met |
| corner_0db_narrow | at least 0.33, at most 0.75 | 0.431 | MHz | ss_1p08V_m40C | 0.431 to 0.6382 | met |
| pm_6db_wide | at least 55 | 71.24 | deg | ff_1p32V_85C | 71.24 to 76.79 | met |
| pm_6db_narrow | at least 55 | 64.89 | deg | ff_1p32V_85C | 64.89 to 71.7 | met |
| pm_0db_wide | at least 55 | 71.17 | deg | ff_1p32V_85C | 71.17 to 77.41 | met |
| pm_0db_narrow | at least 55 | 64.88 | deg | ff_1p32V_85C | 64.88 to 71.72 | met |
| gain_edge_wide | at most 0.5 | 0.1998 | us | ss_1p08V_m40C | 0.133 to 0.1998 | met |
| gain_edge_narrow | at most 3 | 2.14 | us | ss_1p08V_m40C | 1.441 to 2.14 | met |
| hd3_6db | at most -50 | -72.97 | dBc | ss_1p08V_m40C | -87.24 to -72.97 | met |
| hd3_0db | at most -50 | -90.73 | dBc | ff_1p32V_85C | -92.01 to -90.73 | met |
| startup_steps_wide | at most 10 | 0.7512 | mV | ff_1p32V_85C | 0.0725 to 0.7512 | met |
| startup_steps_narrow | at most 10 | 0.4315 | mV | ss_1p08V_m40C | 0.0464 to 0.4315 | met |
| rej10_wide | at least 17 | 18.92 | dB | ff_1p32V_85C | 18.92 to 23.22 | met |
| rej10_narrow | at least 17 | 17.58 | dB | ff_1p32V_85C | 17.58 to 21.34 | met |
| rej60_wide | at least 30 | 46.48 | dB | ff_1p32V_85C | 46.48 to 49.87 | met |
| rej60_narrow | at least 30 | 30.64 | dB | ff_1p32V_85C | 30.64 to 35.42 | met |
| overload_wide | at most 0.5 | 0.2617 | us | ss_1p08V_m40C | 0.1957 to 0.2617 | met |
| overload_narrow | at most 3 | 2.653 | us | ss_1p08V_m40C | 1.887 to 2.653 | met |
| cm_sigma_wide | at most 3.3 | 1.875 | mV | tt, sigma of 30 samples | 1.875 | met |
| cm_sigma_narrow | at most 3.3 | 1.855 | mV | tt, sigma of 30 samples | 1.855 | met |
| startup_headroom_wide | at least 100 | 171.8 | mV | ss_1p08V_m40C | 171.8 to 564.6 | met |
| startup_headroom_narrow | at least 100 | 221.9 | mV | ss_1p08V_m40C | 221.9 to 650.3 | met |
<!-- END results -->

The rows gain_wide, gain_narrow, noise_wide, noise_narrow, pm_wide and pm_narrow are the ones that the specification holds on the extracted core. The rows after offset_sigma are the configuration's own. sat_margin_wide and sat_margin_narrow come from the op bench, which runs the OTA and CMFB schematics because device names do not survive extraction (the extraction adds capacitance only, so the operating point is the same). The two ss 1.32 V rows hold a crossing that the locked corners do not reach (`doc/attempts/startup_ss_1p32V.md`). The gain steps have rows of their own, from the same benches as the 12 dB rows with the gain pins set: gain and corner at 6 and 0 dB in both modes (ac), the loop phase margin at each step on the extracted core (loop), HD3 at 1 MHz and 0.6 Vppd output in wide mode at 6 and 0 dB (hd3_6db, hd3_0db), the settling after every change between the three steps with a held input (gain_edge_wide at most 0.5 us, gain_edge_narrow at most 3 us), and the output CM error after the supply ramp at codes 01, 10 and 11 (startup_steps_wide, startup_steps_narrow, GS-1 in `doc/design_review.rst`). The stopband, CM loop margin and saturation-margin rows take the worst over the three steps. The rows startup_headroom_wide and startup_headroom_narrow hold the start-up aid (DR-20): the corner's supply less the highest supply at which the output CM is still more than 50 mV from its reference during a 100 us ramp, worst over codes 00, 01 and 10, at least 100 mV. The aid compares the lower output with vocm and, above about 120 to 200 mV, pulls the NMOS cascode line down, so the top sources lift the first stage's output over the fixed sinks. The other own rows hold the repairs of the built amplifier's review (DR-12 to DR-17 in `doc/design_review.rst`):

- Stopband (rej10_*, rej60_*): the 20 kHz gain less the gain at 10 times the nominal corner (at least 17 dB), and less the largest gain from 60 times the nominal corner to 1 GHz (at least 30 dB), from the stopband bench.
- Narrow-mode linearity (hd3_narrow): HD3 at 100 kHz and 0.6 Vppd output, with the narrow Miller switch eight times wider and its PMOS well on its own side (35 to 220 ohm over 0.40 to 0.60 V at ss 1.08 V -40 C, from a DC sweep of the switch alone on its schematic).
- Overload recovery (overload_*): the time until the differential output is back within 1% after a 0.4 V differential Thevenin step held for 5 us (`doc/attempts/overload_wide.md`).
- Output CM accuracy (cm_sigma_*): the sigma of the output CM error over 30 fixed-seed mismatch samples at tt, at most 3.3 mV. It was 11.0 and 12.8 mV before the CMFB's integrating path (30 fixed-seed samples on the earlier extracted core, `make mismatch`).

The stretch row noise_wide_stretch is now met at the three corners, with the input pair at 240 um (the third of three attempts in `doc/attempts/noise_wide_stretch.md`). That holds with the benches' reference source (10 uA with 1 Mohm from vdd in parallel, Pins); with exactly 10 uA into ibias the row is missed at ff 1.32 V 85 C. It is still missed at the hot crossings (up to 12.7 nV/rtHz at ss 1.08 V 85 C), and signoff prints it and gates nothing.

The model (`model/`) takes its parameters from block runs at each corner and agrees with transistor .noise (extracted core) on the integrated input noise from 10 kHz to the corner within 0.03 dB at the corners and the crossings (rows model_noise_wide and model_noise_narrow, at most 1.5 dB). Its OTA comes from an open-loop block bench and its network element by element from aw_rcnet, so these rows compare a prediction with the transistors, and the rows model_response_wide and model_response_narrow hold its gain within 1 dB of the transistors' at every step up to 20 times the nominal corner. The mode control is written in SystemVerilog (`rtl/aw_modectl.sv`), passes its Icarus testbench and power-up test, and is placed and routed by the kit's OpenROAD flow with positive setup and hold slack at the slow and fast Liberty corners and no route violation. Its routed netlist is what every transistor bench runs, and the sign-off run checks that the committed copy equals the one just built.

Seven planted faults are each caught by the sign-off runs: the CMFB inputs swapped (function_tt), half of the narrow bank left out (corner_narrow, 0.86 MHz at tt on transistors), the 6 dB switch drawn across both segments (gain_6db_wide), the first stage's NMOS tap ring left out of the layout and one side of the folding row's ring left out (both by our rule script, in `signoff/aw_core.toml`), sel_nb decoded as the inverse of mode in the RTL (logic_bench), and the narrow C1 bank of the channel's second section left off its switches (ch_shape_narrow, 8.5 dB against 15 dB at every corner, in `signoff/aw_channel.toml`).

The drawn core has its own configuration, `signoff/aw_core.toml`. The two stages stand side by side, and the CMFB is turned by 90 degrees beside the second stage with its sense resistors 1 um from the output pads and the bypass capacitors' top plates on the sense node. The CMFB's integrating path lies in a band of its own, with the slow pair placed A B B A. The core is 28,274 um2 (270.82 um by 104.4 um, 12.0% of the box outside the three pieces), against 31,232 um2 with 31.6% empty before the redraw, although the input pair, the narrow Miller switches and the integrating path have grown since. The differential pairs' wiring capacitances match within 1.2% (`doc/layout_cost.md`). The gates of the CMFB's two pairs and the integrating pair's drains differ by more, because each of those pairs sets a CM sense node or a high-impedance output against a DC reference, not two halves of a signal. Its sign-off run gives zero DRC errors in the kit's KLayout deck, an LVS match and core_pm_wide met at every corner. Our own rule script (`layout/rules.py`) finds no violation of LU.b or the wide-line spacing rules on it, and every MOS device lies inside a closed tap ring of its own body's type.

The layout cost is small. At the three corners the extracted core loses up to 0.8 deg of loop phase margin and up to 1.9 deg of CM loop margin against its bare schematic, while gain, corner and noise move by less than 0.5% (`make layout-cost`). Magic leaves the resistor bodies' capacitance on floating nodes and extracts no n-well capacitance; folding both into the netlist costs at most 0.24 deg more of loop margin and 1.7 deg more of CM loop margin (`make extraction-gaps`). That is the one row of `signoff/pending`, a 'tool:' row on the extraction of aw_core.

The crossings (ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -40 C, ss 1.32 V -40 C, and passives against transistors) and the mismatch runs are in `doc/crossings.md`. Its full table of the amplifier is from `make crossings` on 2026-12-25, before the start-up aid was replaced, and every bench that the aid bears on was run again at the crossings on the final design (listed there, transistors, extracted core). The amplifier comes up at every gain code at every crossing. The second DC operating point that the old aid left at ss devices with low R and C, at 0 dB in wide mode, is gone: there the op, loop and model benches now read the normal state (sat_margin_wide 33.6 mV, cmfb_pm_wide 64.0 deg, model_response_wide 0.12 dB), and the start-up headroom is at least 130 mV at every crossing run. Every row is met at every crossing, apart from the stretch row above. The channel's benches were run at four crossings (`make channel-crossings`, same document). The channel comes up at each of them with at least 172 mV of start-up headroom and meets every row but the noise rows at the two hot crossings with slow parts (17.12 and 23.57 nV/rtHz at ss 1.08 V 85 C, 16.48 and 22.35 nV/rtHz at ff devices with high R and C, against 16 and 22). Its noise rows hold at the three sign-off corners but are missed at 85 C with typical parts too, the narrow row at 1.08, 1.2 and 1.32 V and the wide row at 1.08 and 1.2 V (ch_noise at tt, 85 C, transistors, both cores extracted; figures and commands in the same document). Those misses are listed in the same document and are not mended yet.

### Channel filter

The channel's figures come from `signoff run signoff/aw_channel.toml` in the same clean-clone run, at the same three corners. Both sections' aw_core is the netlist extracted from its layout, aw_bqnet, aw_rcnet, aw_bias and aw_cmref are schematics with estimated wire loads, and aw_modectl is the routed netlist. The verdict of that run is SIGNOFF PASS.

<!-- BEGIN channel_results: written by doc/datasheet.py from a sign-off run, do not edit -->
| Row | Limit | Worst | Unit | Where | Range | Status |
|---|---|---|---|---|---|---|
| ch_gain_wide | at least 11, at most 13 | 11.68 | dB | ff_1p32V_85C | 11.68 to 12.21 | met |
| ch_gain_narrow | at least 11, at most 13 | 11.63 | dB | ff_1p32V_85C | 11.63 to 12.18 | met |
| ch_step_error_wide | at most 1 | 0.1811 | dB | ff_1p32V_85C | 0.02389 to 0.1811 | met |
| ch_step_error_narrow | at most 1 | 0.214 | dB | ff_1p32V_85C | 0.05338 to 0.214 | met |
| ch_corner_wide | at least 3.3, at most 7.5 | 4.079 | MHz | ss_1p08V_m40C | 4.079 to 5.89 | met |
| ch_corner_high_wide | at least 3.3, at most 7.5 | 4.214 | MHz | ss_1p08V_m40C | 4.214 to 6.142 | met |
| ch_corner_narrow | at least 0.33, at most 0.75 | 0.4086 | MHz | ss_1p08V_m40C | 0.4086 to 0.601 | met |
| ch_corner_high_narrow | at least 0.33, at most 0.75 | 0.4147 | MHz | ss_1p08V_m40C | 0.4147 to 0.614 | met |
| ch_peaking_wide | at most 0.5 | 0.2084 | dB | ff_1p32V_85C | 0.1224 to 0.2084 | met |
| ch_peaking_narrow | at most 0.5 | 0.00209 | dB | ss_1p08V_m40C | 0.00085 to 0.00209 | met |
| ch_shape_wide | at least 15 | 17.89 | dB | ss_1p08V_m40C | 17.89 to 18.07 | met |
| ch_shape_narrow | at least 15 | 17.06 | dB | ss_1p08V_m40C | 17.06 to 17.29 | met |
| ch_rej10_wide | at least 50 | 55.03 | dB | ff_1p32V_85C | 55.03 to 65.54 | met |
| ch_rej10_narrow | at least 50 | 52 | dB | ff_1p32V_85C | 52 to 61.83 | met |
| ch_rej60_wide | at least 60 | 107.7 | dB | ff_1p32V_85C | 107.7 to 116 | met |
| ch_rej60_narrow | at least 60 | 81.07 | dB | ff_1p32V_85C | 81.07 to 88.26 | met |
| ch_noise_wide | at most 16 | 15.26 | nV/rtHz | ff_1p32V_85C | 12.97 to 15.26 | met |
| ch_noise_narrow | at most 22 | 21.21 | nV/rtHz | ff_1p32V_85C | 17.68 to 21.21 | met |
| ch_hd3_wide | at most -50 | -76.51 | dBc | ff_1p32V_85C | -77.79 to -76.51 | met |
| ch_hd3_narrow | at most -50 | -64.62 | dBc | ff_1p32V_85C | -68.79 to -64.62 | met |
| ch_mode_wide | at most 5 | 1.311 | us | ff_1p32V_85C | 0.697 to 1.311 | met |
| ch_mode_narrow | at most 5 | 1.688 | us | ff_1p32V_85C | 0.9626 to 1.688 | met |
| ch_idd_wide | at most 4.6 | 4.43 | mA | tt | 4.43 | met |
| ch_idd_narrow | at most 1.7 | 1.524 | mA | tt | 1.524 | met |
| ch_pm_wide | at least 55 | 64.7 | deg | ff_1p32V_85C | 64.7 to 66.32 | met |
| ch_pm_narrow | at least 55 | 67.28 | deg | ff_1p32V_85C | 67.28 to 69.13 | met |
| ch_cmfb_pm_wide | at least 45 | 63.67 | deg | ff_1p32V_85C | 63.67 to 69.08 | met |
| ch_cmfb_pm_narrow | at least 45 | 68.69 | deg | ff_1p32V_85C | 68.69 to 73.85 | met |
| ch_sat_margin_wide | at least 25 | 31.9 | mV | ff_1p32V_85C | 31.9 to 38.68 | met |
| ch_sat_margin_narrow | at least 25 | 44.82 | mV | tt | 44.82 to 66.95 | met |
| ch_startup_wide | at most 10 | 0.8412 | mV | ff_1p32V_85C | 0.0971 to 0.8412 | met |
| ch_startup_narrow | at most 10 | 0.4505 | mV | ss_1p08V_m40C | 0.0476 to 0.4505 | met |
| ch_startup_headroom_wide | at least 100 | 192.1 | mV | ss_1p08V_m40C | 192.1 to 576 | met |
| ch_startup_headroom_narrow | at least 100 | 237.7 | mV | ss_1p08V_m40C | 237.7 to 676.7 | met |
<!-- END channel_results -->

The corner is held by two rows a mode, the lowest corner over the three gain steps (ch_corner_*) and the highest (ch_corner_high_*), each within the corner limits. Peaking, rejection, loop margins and saturation margins take the worst over the steps, and the loop and saturation rows the worse of the two cores. The saturation rows run the OTA and CMFB schematics, as the amplifier's op bench does. The supply current includes both 10 uA references. The start-up rows take both sections' outputs, each against its own reference: the output CM error 20 us after ramps of 1 and 10 us at codes 00, 01 and 10, and the headroom on a 100 us ramp at codes 00 and 10 (CS-2 in `doc/design_review.rst`). Inside the channel the first section runs at an output CM of 0.435 vdd (aw_cmref), so that the DC current that section 2's CM shift draws keeps section 1's narrow cascodes in saturation. The tightest rows are the noise at ff 1.32 V 85 C (15.26 of 16 and 21.21 of 22 nV/rtHz), the narrow rejection at 5 MHz (52.0 of 50 dB) and the wide current (4.43 of 4.6 mA).


![aw_core layout](doc/aw_core_layout.png)

## Setup and use

On a fresh machine, from the project's root:

```
make setup main    # installs the Python packages, draws the core, then runs the whole circuit at typical
make setup test    # installs the Python packages, then passes the tests
```

`.ci/run` runs the tests, builds the core's layout, runs our rule script on it, takes the mode control through the OpenROAD flow, makes the whole sign-off run of the three configurations (aw_core, autumn_wren and aw_channel) and prints `signoff/pending`. One bench at one corner is `make sim BENCH=noise CORNER=tt`, and a bench of the channel `make sim CONFIG=signoff/aw_channel.toml BENCH=ch_noise CORNER=tt`. Both `make main` and `make sim` draw the core first (about 2 s), because every bench runs its extracted netlist. `make setup main` on a fresh clone with an empty HOME ended with function_tt met (11.99 dB at tt) on 2026-12-25.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws aw_core in Magic and writes `build/layout/aw_core.gds` |
| `make rules` | measures LU.b, the wide-line spacing rules and the closure of every tap ring on that GDS |
| `make picture` | writes `doc/aw_core_layout.png` from that GDS |
| `make crossings` | runs every bench at every crossing and writes `doc/crossings.md` (three runs at a time; 26 minutes with `--workers 5`) |
| `make channel-crossings` | runs every bench of the channel at its four crossings into the same document |
| `make mismatch` | 30-sample runs of the offset bench at ss and ff and of the startup bench at tt, into the same document |
| `make layout-cost` | the core's rows on its schematic against its extracted layout, into `doc/layout_cost.md` |
| `make extraction-gaps` | the core's pair capacitances and floorplan, and the loop bench with resistor-body and n-well capacitance folded into the extracted core, into `doc/layout_cost.md` (after `make layout`) |
| `make flow` | synthesises, places and routes `rtl/aw_modectl.sv` with the kit's OpenROAD flow into `build/flow`, and writes its SPICE netlist there |
| `make flow-spice` | runs the flow and copies that netlist over `spice/aw_modectl.sp`, which the sign-off run compares with the built one |
| `make flow-report` | the flow bench's slacks at the slow and fast Liberty corners and the route violations |
| `make logic-bench`, `make logic-reset` | the Icarus testbench of the mode control and its power-up test |
| `make model-cases` | regenerates the ngspice cases of the model's tests |
| `make plots` | the datasheet's curves in `doc/plots/` (about 6 minutes) and the layout picture |
| `make datasheet` | writes the tables of `doc/datasheet.md` and the results table above from `build/signoff/autumn_wren` |

The project needs these tools, which it does not install itself:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`.
- Magic, with the kit's rc file, for the layout, and KLayout for the layout picture.
- Icarus Verilog 13 for the logic benches (`.ci/run` installs Debian's when none is on the path), and Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME` for the mode control's flow.
- Python 3 with numpy, scipy, pytest, matplotlib and KLayout's Python module (`make setup` installs them from `requirements.txt`).

## Pins

The amplifier is `.subckt autumn_wren vdd vss inp inn outp outn ibias mode gain1 gain0` and the channel filter `.subckt aw_channel vdd vss inp inn outp outn ibias ibias2 mode gain1 gain0`.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | from the mixer, 0.3 V CM, 1 kohm differential source |
| outp, outn | output | 1 pF in parallel with 20 kohm differential, CM at 0.458 vdd (in aw_channel, the second section's output) |
| ibias | input | 10 uA reference current flowing into the pin; every figure here is made with 10 uA and 1 Mohm from vdd in parallel, as in every bench, so somewhat more than 10 uA flows into the pin |
| ibias2 | input | aw_channel only: 10 uA reference current flowing into the pin, for the second section, fed in every bench as ibias is |
| mode | input | high selects wide mode, low selects narrow mode |
| gain1, gain0 | input | static gain code at CMOS levels, both low for the specification's 12 dB |

| gain1 | gain0 | Gain | R1t |
|---|---|---|---|
| 0 | 0 | 12 dB | 1.5 kohm |
| 0 | 1 | 6 dB | 3 kohm |
| 1 | 0 | 0 dB | 6 kohm |
| 1 | 1 | 0 dB | 6 kohm |

R1t is the input branch of one side with the mixer's 500 ohm source, against R2 of 6 kohm. NMOS switches short rppd segments ahead of R1. R2 and C2 do not change, and the corner rises only a little at the lower steps, where the larger feedback factor lets the OTA's finite bandwidth pull it down less (`doc/datasheet.md`, Gain steps).

## Tree

| Path | Content |
|---|---|
| `spice/` | one subcircuit a file: aw_rcnet, aw_bqnet, aw_ota, aw_cmfb, aw_bias, aw_cmref, aw_modectl, and the levels that only instantiate (aw_core, autumn_wren, aw_channel) |
| `layout/` | the Magic script of aw_core (`aw_core.tcl`, which places and wires the three pieces drawn by `part_*.tcl` with the helpers of `common.tcl`), the resistor marker step, our rule script, the extraction-gap script and the picture script |
| `benches/` | plain ngspice decks, the shared fixtures of the amplifier and the channel (ch_*), and the post scripts |
| `rtl/` | the mode control in SystemVerilog; its testbenches are in `tests/logic/` |
| `flow/` | the flow's design configuration, constraints, grid and track settings, the script that runs it, the timing report and the SPICE writer |
| `model/` | the numpy/scipy model, its fits and the command bench with its deck templates |
| `plots/` | the datasheet's plot script, its decks and configuration |
| `measure/` | Python measurement code used by the post scripts |
| `crossings/` | the crossing configurations of the amplifier and the channel (passive corners, the mode edge with a tone) and the script that runs crossings, mismatch and the layout cost |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the three sign-off configurations (aw_core, autumn_wren, aw_channel), the copied locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, design notes, crossings, layout cost, attempts at rows still missed |
