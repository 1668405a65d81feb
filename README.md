# autumn-wren

autumn-wren is a fully differential baseband amplifier for one I or Q path of a low-power receiver, placed after the downconversion mixer. It is built on IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. It gives 12 dB of gain from the mixer's Thevenin voltage with a first-order low-pass corner, and a static mode pin selects a wide mode (5 MHz corner) or a narrow low-current mode (0.5 MHz corner).

The amplifier is an active-RC stage around a two-stage OTA. The OTA has a PMOS-input folded-cascode first stage, a common-source second stage with switched RC Miller compensation, and continuous-time CMFB that steers part of the folding sinks. The narrow-mode capacitor bank stays precharged to its own virtual ground through a linear rhigh keeper while it is idle, so a mode edge connects a bank that is already at the right voltage.

In narrow mode three quarters of the second stage are switched off at their sources, so the stage keeps its wide-mode current density and the first stage's output, and every cascode, stays where it is in wide mode. The core (aw_core, the OTA with its CMFB) is drawn in Magic from the kit's device generators and extracted. Every bench runs on that extracted core, with the other blocks as schematics.

```
 mixer (500 ohm per side, 0.3 V CM)
   |                          +---- C2 bank (C2 | Cn by switch) -----+
   |                          +---------------- R2 ------------------+
   +--- R1 ---+-- vgp -->[ aw_ota: folded cascode + CS + RC Miller ]-+-- outp
   +--- R1 ---+-- vgn -->[                                         ]-+-- outn
                               ^ vcmc          ^ bias lines           |
                            [ aw_cmfb: rppd sense + error amp ] <-----+
  ibias --> [ aw_bias ] <-- sel lines <-- [ aw_modectl ] <-- mode
```

## Results

The figures below come from `signoff run signoff/autumn_wren.toml` on 2026-12-25 (the sign-off run that `.ci/run` makes), at tt 1.2 V 27 C, ss 1.08 V -40 C (res, cap and hbt wcs) and ff 1.32 V 85 C (bcs). In that run aw_core is the netlist extracted from its layout (capacitance only), and aw_rcnet, aw_bias and aw_modectl are schematics with estimated wire loads. The sign-off command labels every row "on the schematic" because those three blocks are not drawn. The verdict of that run is SIGNOFF OPEN: every row that is not met stands in `signoff/pending`.

| Row | Limit | Worst | Unit | At | Range over runs | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 11, at most 13 | 11.981 | dB | tt | 11.981 | met |
| function_corners | at least 11, at most 13 | 11.674 | dB | ff_1p32V_85C | 11.674 to 12.235 | met |
| gain_wide | at least 11, at most 13 | 11.698 | dB | ff_1p32V_85C | 11.698 to 12.25 | met |
| gain_narrow | at least 11, at most 13 | 11.712 | dB | ff_1p32V_85C | 11.712 to 12.251 | met |
| gain_wide_mismatch | at least 11, at most 13 | 11.981 | dB | tt sample 10 | 11.981 to 12.012 | met |
| corner_wide | at least 3.3, at most 7.5 | 4.1556 | MHz | ss_1p08V_m40C | 4.1556 to 5.9167 | met |
| corner_narrow | at least 0.33, at most 0.75 | 0.41151 | MHz | ss_1p08V_m40C | 0.41151 to 0.59671 | met |
| noise_wide | at most 16 | 12.804 | nV/rtHz | ff_1p32V_85C | 10.283 to 12.804 | met |
| noise_narrow | at most 22 | 19.035 | nV/rtHz | ff_1p32V_85C | 15.204 to 19.035 | met |
| noise_wide_stretch | at most 12 | 12.804 | nV/rtHz | ff_1p32V_85C | 10.283 to 12.804 | missed (stretch) |
| hd3_wide | at most -50 | -85.256 | dBc | ss_1p08V_m40C | -86.019 to -85.256 | met |
| pm_wide | at least 55 | 66.882 | deg | ff_1p32V_85C | 66.882 to 72.185 | met |
| pm_narrow | at least 55 | 67.546 | deg | ff_1p32V_85C | 67.546 to 75.293 | met |
| cmfb_pm_wide | at least 45 | 57.04 | deg | ff_1p32V_85C | 57.04 to 61.712 | met |
| cmfb_pm_narrow | at least 45 | 73.779 | deg | ff_1p32V_85C | 73.779 to 86.716 | met |
| startup_wide | at most 10 | 6.6383 | mV | ss_1p08V_m40C | 2.3208 to 6.6383 | met |
| startup_narrow | at most 10 | 4.9897 | mV | ss_1p08V_m40C | 1.2834 to 4.9897 | met |
| mode_dm_to_narrow | at most 5 | 0.084997 | us | ff_1p32V_85C | 0.027639 to 0.084997 | met |
| mode_dm_to_wide | at most 5 | 0.044891 | us | ss_1p08V_m40C | 0.02271 to 0.044891 | met |
| mode_cm_to_narrow | at most 5 | 0.13582 | us | tt | 0.12928 to 0.13582 | met |
| mode_cm_to_wide | at most 5 | 0.070038 | us | ff_1p32V_85C | 0.061443 to 0.070038 | met |
| idd_wide | at most 3 | 2.1479 | mA | tt | 2.1479 | met |
| idd_narrow | at most 0.8 | 0.72704 | mA | tt | 0.72704 | met |
| offset_sigma | at most 2 | 0.84268 | mV | tt, sigma of 30 samples | 0.84268 | met (stretch) |
| model_noise_wide | at most 1.5 |  | dB |  |  | not measured |
| model_noise_narrow | at most 1.5 |  | dB |  |  | not measured |
| logic_bench | at most 0 |  | count |  |  | not measured |
| logic_reset | at most 0 |  | count |  |  | not measured |
| flow_setup_slow | at least 0 |  | ns |  |  | not measured |
| flow_setup_fast | at least 0 |  | ns |  |  | not measured |
| flow_hold_slow | at least 0 |  | ns |  |  | not measured |
| flow_hold_fast | at least 0 |  | ns |  |  | not measured |
| flow_route | at most 0 |  | count |  |  | not measured |
| sat_margin_wide | at least 25 | 34.176 | mV | ff_1p32V_85C | 34.176 to 38.63 | met |
| sat_margin_narrow | at least 25 | 63.805 | mV | tt | 63.805 to 67.591 | met |
| startup_wide_ss_1p32V | at most 10 | 17.034 | mV | ss 1.32 V -40 C | 17.034 | missed |
| startup_narrow_ss_1p32V | at most 10 | 10.489 | mV | ss 1.32 V -40 C | 10.489 | missed |

The rows gain_wide, gain_narrow, noise_wide, noise_narrow, pm_wide and pm_narrow are the ones that the specification holds on the extracted core. The last four rows are the configuration's own. sat_margin_wide and sat_margin_narrow come from the op bench, which runs the OTA and CMFB schematics because device names do not survive extraction (the extraction adds capacitance only, so the operating point is the same). The two ss 1.32 V rows hold a crossing that the locked corners do not reach. They are missed, and their analysis and attempts are in `doc/attempts/startup_ss_1p32V.md`. The stretch row noise_wide_stretch is missed at ff 1.32 V 85 C (12.8 nV/rtHz against 12), and signoff prints it and gates nothing.

The drawn core has its own configuration, `signoff/aw_core.toml`. Its run on the same day gave SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, an area of 31,232 um2, and core_pm_wide met at every corner (66.9 deg worst at ff 1.32 V 85 C). Our own rule script (`layout/rules.py`) finds no violation of LU.b or the wide-line spacing rules on it.

The layout cost is small. At the three corners the extracted core loses 0.4 to 1.0 deg of loop phase margin and up to 1.4 deg of CM loop margin against its bare schematic, while gain, corner and noise move by less than 0.1% (`doc/layout_cost.md`).

The crossings (ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -40 C, ss 1.32 V -40 C, and passives against transistors) and the mismatch runs are in `doc/crossings.md`.

![aw_core layout](doc/aw_core_layout.png)

## Setup and use

On a fresh machine, from the project's root:

```
make setup main    # installs the Python packages, then runs the whole circuit at typical
make setup test    # installs the Python packages, then passes the tests
```

`.ci/run` runs the tests, builds the core's layout, runs our rule script on it, makes the whole sign-off run of both configurations and prints `signoff/pending`. One bench at one corner is `make sim BENCH=noise CORNER=tt`.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws aw_core in Magic and writes `build/layout/aw_core.gds` |
| `make rules` | measures LU.b and the wide-line spacing rules on that GDS |
| `make picture` | writes `doc/aw_core_layout.png` from that GDS |
| `make crossings` | runs every bench at every crossing and writes `doc/crossings.md` (about 12 minutes on 8 cores) |
| `make mismatch` | 30-sample runs of the offset bench at ss and ff and of the startup bench at tt, into the same document |
| `make layout-cost` | the core's rows on its schematic against its extracted layout, into `doc/layout_cost.md` |

The project needs these tools, which it does not install itself:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`.
- Magic, with the kit's rc file, for the layout, and KLayout for the layout picture.
- Python 3 with numpy, scipy, pytest, matplotlib and KLayout's Python module (`make setup` installs them from `requirements.txt`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | from the mixer, 0.3 V CM, 1 kohm differential source |
| outp, outn | output | 1 pF in parallel with 20 kohm differential, CM at 0.458 vdd |
| ibias | input | 10 uA reference current flowing into the pin |
| mode | input | high selects wide mode, low selects narrow mode |

## Tree

| Path | Content |
|---|---|
| `spice/` | one subcircuit a file: aw_rcnet, aw_ota, aw_cmfb, aw_bias, aw_modectl, and the two levels that only instantiate (aw_core, autumn_wren) |
| `layout/` | the Magic script of aw_core (`aw_core.tcl`, which places and wires the three pieces drawn by `part_*.tcl` with the helpers of `common.tcl`), the resistor marker step, our rule script and the picture script |
| `benches/` | plain ngspice decks, the shared fixture and the post scripts |
| `measure/` | Python measurement code used by the post scripts |
| `crossings/` | the crossing configuration (passive corners, the mode edge with a tone) and the script that runs crossings, mismatch and the layout cost |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copied locked limits and the pending list |
| `doc/` | design review table, design notes, crossings, layout cost, attempts at rows still missed |
