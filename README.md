# autumn-wren

autumn-wren is a fully differential baseband amplifier for one I or Q path of a low-power receiver, placed after the downconversion mixer. It is built on IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. It gives 12 dB of gain from the mixer's Thevenin voltage with a first-order low-pass corner, two static gain pins lower this to 6 or 0 dB, and a static mode pin selects a wide mode (5 MHz corner) or a narrow low-current mode (0.5 MHz corner).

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

## Results

The figures below come from `signoff run signoff/autumn_wren.toml` on 2026-12-25 (the sign-off run that `.ci/run` makes, on a clean clone of the final tree), at tt 1.2 V 27 C, ss 1.08 V -40 C (res, cap and hbt wcs) and ff 1.32 V 85 C (bcs). In that run aw_core is the netlist extracted from its layout (capacitance only), aw_rcnet and aw_bias are schematics with estimated wire loads, and aw_modectl is the routed netlist of kit cells that the OpenROAD flow writes, with the router's wire capacitance. The sign-off command labels every row "on the schematic" because those three blocks are not drawn. The datasheet, `doc/datasheet.md`, gives the same figures for an integrator, with the main curves and the timing of a mode change. The verdict of that run is SIGNOFF PASS, and `signoff/pending` holds only the 'tool:' row named below.

<!-- BEGIN results: written by doc/datasheet.py from a sign-off run, do not edit -->
| Row | Limit | Worst | Unit | Where | Range | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 11, at most 13 | 12.02 | dB | tt | 12.02 | met |
| function_corners | at least 11, at most 13 | 11.73 | dB | ff_1p32V_85C | 11.73 to 12.27 | met |
| gain_wide | at least 11, at most 13 | 12.28 | dB | ss_1p08V_m40C | 11.73 to 12.28 | met |
| gain_narrow | at least 11, at most 13 | 11.72 | dB | ff_1p32V_85C | 11.72 to 12.26 | met |
| gain_wide_mismatch | at least 11, at most 13 | 12.05 | dB | tt sample 4 | 12 to 12.05 | met |
| corner_wide | at least 3.3, at most 7.5 | 4.262 | MHz | ss_1p08V_m40C | 4.262 to 6.117 | met |
| corner_narrow | at least 0.33, at most 0.75 | 0.4161 | MHz | ss_1p08V_m40C | 0.4161 to 0.6048 | met |
| noise_wide | at most 16 | 11.85 | nV/rtHz | ff_1p32V_85C | 9.541 to 11.85 | met |
| noise_narrow | at most 22 | 17.19 | nV/rtHz | ff_1p32V_85C | 13.65 to 17.19 | met |
| noise_wide_stretch | at most 12 | 11.85 | nV/rtHz | ff_1p32V_85C | 9.541 to 11.85 | met (stretch) |
| hd3_wide | at most -50 | -84.59 | dBc | ff_1p32V_85C | -85.86 to -84.59 | met |
| pm_wide | at least 55 | 72.09 | deg | ff_1p32V_85C | 72.09 to 76.2 | met |
| pm_narrow | at least 55 | 66.03 | deg | ff_1p32V_85C | 66.03 to 72.11 | met |
| cmfb_pm_wide | at least 45 | 61.81 | deg | ff_1p32V_85C | 61.81 to 67.74 | met |
| cmfb_pm_narrow | at least 45 | 67.16 | deg | ff_1p32V_85C | 67.16 to 73.81 | met |
| startup_wide | at most 10 | 0.6899 | mV | ff_1p32V_85C | 0.0125 to 0.6899 | met |
| startup_narrow | at most 10 | 0.4611 | mV | ss_1p08V_m40C | 0.0881 to 0.4611 | met |
| mode_dm_to_narrow | at most 5 | 0.4921 | us | ss_1p08V_m40C | 0.3855 to 0.4921 | met |
| mode_dm_to_wide | at most 5 | 0.01672 | us | tt | 0.01187 to 0.01672 | met |
| mode_cm_to_narrow | at most 5 | 1.661 | us | ff_1p32V_85C | 0.8871 to 1.661 | met |
| mode_cm_to_wide | at most 5 | 1.231 | us | ff_1p32V_85C | 0.7019 to 1.231 | met |
| idd_wide | at most 3 | 2.204 | mA | tt | 2.204 | met |
| idd_narrow | at most 0.8 | 0.7507 | mA | tt | 0.7507 | met |
| offset_sigma | at most 2 | 0.7776 | mV | tt, sigma of 30 samples | 0.7776 | met (stretch) |
| model_noise_wide | at most 1.5 | 0.07248 | dB | ff_1p32V_85C | 0.02294 to 0.07248 | met |
| model_noise_narrow | at most 1.5 | 0.02601 | dB | tt | 0.02234 to 0.02601 | met |
| logic_bench | at most 0 | 0 | count | tt | 0 | met |
| logic_reset | at most 0 | 0 | count | tt | 0 | met |
| flow_setup_slow | at least 0 | 1.719 | ns | tt | 1.719 | met |
| flow_setup_fast | at least 0 | 2.419 | ns | tt | 2.419 | met |
| flow_hold_slow | at least 0 | 0.9742 | ns | tt | 0.9742 | met |
| flow_hold_fast | at least 0 | 0.4148 | ns | tt | 0.4148 | met |
| flow_route | at most 0 | 0 | count | tt | 0 | met |
| sat_margin_wide | at least 25 | 34.15 | mV | ff_1p32V_85C | 34.15 to 38.64 | met |
| sat_margin_narrow | at least 25 | 63.55 | mV | tt | 63.55 to 67.24 | met |
| startup_wide_ss_1p32V | at most 10 | 0.1517 | mV | ss_1p08V_m40C vdd=1.32 | 0.1517 | met |
| startup_narrow_ss_1p32V | at most 10 | 0.1534 | mV | ss_1p08V_m40C vdd=1.32 | 0.1534 | met |
| hd3_narrow | at most -50 | -84.84 | dBc | ff_1p32V_85C | -85.19 to -84.84 | met |
| rej10_wide | at least 17 | 18.82 | dB | ff_1p32V_85C | 18.82 to 23.12 | met |
| rej10_narrow | at least 17 | 17.64 | dB | ff_1p32V_85C | 17.64 to 21.33 | met |
| rej60_wide | at least 30 | 45.87 | dB | ff_1p32V_85C | 45.87 to 49.26 | met |
| rej60_narrow | at least 30 | 30.59 | dB | ff_1p32V_85C | 30.59 to 35.36 | met |
| overload_wide | at most 0.5 | 0.2625 | us | ss_1p08V_m40C | 0.1929 to 0.2625 | met |
| overload_narrow | at most 3 | 2.658 | us | ss_1p08V_m40C | 1.883 to 2.658 | met |
| cm_sigma_wide | at most 3.3 | 1.403 | mV | tt, sigma of 30 samples | 1.403 | met |
| cm_sigma_narrow | at most 3.3 | 1.414 | mV | tt, sigma of 30 samples | 1.414 | met |
<!-- END results -->

The rows gain_wide, gain_narrow, noise_wide, noise_narrow, pm_wide and pm_narrow are the ones that the specification holds on the extracted core. The rows after offset_sigma are the configuration's own. sat_margin_wide and sat_margin_narrow come from the op bench, which runs the OTA and CMFB schematics because device names do not survive extraction (the extraction adds capacitance only, so the operating point is the same). The two ss 1.32 V rows hold a crossing that the locked corners do not reach (`doc/attempts/startup_ss_1p32V.md`). The other own rows hold the repairs of the built amplifier's review (DR-12 to DR-17 in `doc/design_review.rst`):

- Stopband (rej10_*, rej60_*): the 20 kHz gain less the gain at 10 times the nominal corner (at least 17 dB), and less the largest gain from 60 times the nominal corner to 1 GHz (at least 30 dB), from the stopband bench.
- Narrow-mode linearity (hd3_narrow): HD3 at 100 kHz and 0.6 Vppd output, with the narrow Miller switch eight times wider and its PMOS well on its own side (35 to 220 ohm over 0.40 to 0.60 V at ss 1.08 V -40 C, from a DC sweep of the switch alone on its schematic).
- Overload recovery (overload_*): the time until the differential output is back within 1% after a 0.4 V differential Thevenin step held for 5 us (`doc/attempts/overload_wide.md`).
- Output CM accuracy (cm_sigma_*): the sigma of the output CM error over 30 fixed-seed mismatch samples at tt, at most 3.3 mV. It was 11.0 and 12.8 mV before the CMFB's integrating path (30 fixed-seed samples on the earlier extracted core, `make mismatch`).

The stretch row noise_wide_stretch is now met at the three corners, with the input pair at 240 um (the third of three attempts in `doc/attempts/noise_wide_stretch.md`). It is still missed at the hot crossings (up to 12.7 nV/rtHz at ss 1.08 V 85 C), and signoff prints it and gates nothing.

The model (`model/`) takes its parameters from runs at each corner and agrees with transistor .noise (extracted core) on the integrated input noise from 10 kHz to the corner within 0.08 dB at the corners and every crossing (rows model_noise_wide and model_noise_narrow, at most 1.5 dB). Its OTA comes from an open-loop block bench and its network element by element from aw_rcnet, so these rows compare a prediction with the transistors, and the rows model_response_wide and model_response_narrow hold its gain within 1 dB of the transistors' at every step up to 20 times the nominal corner. The mode control is written in SystemVerilog (`rtl/aw_modectl.sv`), passes its Icarus testbench and power-up test, and is placed and routed by the kit's OpenROAD flow with positive setup and hold slack at the slow and fast Liberty corners and no route violation. Its routed netlist is what every transistor bench runs, and the sign-off run checks that the committed copy equals the one just built.

Five planted faults are each caught by the sign-off runs: the CMFB inputs swapped (function_tt), half of the narrow bank left out (corner_narrow, 0.86 MHz at tt on transistors), the first stage's NMOS tap ring left out of the layout and one side of the folding row's ring left out (both by our rule script, in `signoff/aw_core.toml`), and sel_nb decoded as the inverse of mode in the RTL (logic_bench).

The drawn core has its own configuration, `signoff/aw_core.toml`. The two stages stand side by side, and the CMFB is turned by 90 degrees beside the second stage with its sense resistors 1 um from the output pads and the bypass capacitors' top plates on the sense node. The CMFB's integrating path lies in a band of its own, with the slow pair placed A B B A. The core is 28,274 um2 (270.82 um by 104.4 um, 12.0% of the box outside the three pieces), against 31,232 um2 with 31.6% empty before the redraw, although the input pair, the narrow Miller switches and the integrating path have grown since. The differential pairs' wiring capacitances match within 1.2% (`doc/layout_cost.md`). The gates of the CMFB's two pairs and the integrating pair's drains differ by more, because each of those pairs sets a CM sense node or a high-impedance output against a DC reference, not two halves of a signal. Its sign-off run gives zero DRC errors in the kit's KLayout deck, an LVS match and core_pm_wide met at every corner. Our own rule script (`layout/rules.py`) finds no violation of LU.b or the wide-line spacing rules on it, and every MOS device lies inside a closed tap ring of its own body's type.

The layout cost is small. At the three corners the extracted core loses up to 0.8 deg of loop phase margin and up to 1.9 deg of CM loop margin against its bare schematic, while gain, corner and noise move by less than 0.5% (`make layout-cost`). Magic leaves the resistor bodies' capacitance on floating nodes and extracts no n-well capacitance; folding both into the netlist costs at most 0.24 deg more of loop margin and 1.7 deg more of CM loop margin (`make extraction-gaps`). That is the one row of `signoff/pending`, a 'tool:' row on the extraction of aw_core.

The crossings (ss 1.08 V 85 C, ff 1.08 V 85 C, ff 1.32 V -40 C, ss 1.32 V -40 C, and passives against transistors) and the mismatch runs are in `doc/crossings.md`. Every binding row and every own row is met at every crossing.

![aw_core layout](doc/aw_core_layout.png)

## Setup and use

On a fresh machine, from the project's root:

```
make setup main    # installs the Python packages, then runs the whole circuit at typical
make setup test    # installs the Python packages, then passes the tests
```

`.ci/run` runs the tests, builds the core's layout, runs our rule script on it, takes the mode control through the OpenROAD flow, makes the whole sign-off run of both configurations and prints `signoff/pending`. One bench at one corner is `make sim BENCH=noise CORNER=tt`.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws aw_core in Magic and writes `build/layout/aw_core.gds` |
| `make rules` | measures LU.b, the wide-line spacing rules and the closure of every tap ring on that GDS |
| `make picture` | writes `doc/aw_core_layout.png` from that GDS |
| `make crossings` | runs every bench at every crossing and writes `doc/crossings.md` (about 12 minutes on 8 cores) |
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

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | from the mixer, 0.3 V CM, 1 kohm differential source |
| outp, outn | output | 1 pF in parallel with 20 kohm differential, CM at 0.458 vdd |
| ibias | input | 10 uA reference current flowing into the pin |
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
| `spice/` | one subcircuit a file: aw_rcnet, aw_ota, aw_cmfb, aw_bias, aw_modectl, and the two levels that only instantiate (aw_core, autumn_wren) |
| `layout/` | the Magic script of aw_core (`aw_core.tcl`, which places and wires the three pieces drawn by `part_*.tcl` with the helpers of `common.tcl`), the resistor marker step, our rule script, the extraction-gap script and the picture script |
| `benches/` | plain ngspice decks, the shared fixture and the post scripts |
| `rtl/` | the mode control in SystemVerilog; its testbenches are in `tests/logic/` |
| `flow/` | the flow's design configuration, constraints, grid and track settings, the script that runs it, the timing report and the SPICE writer |
| `model/` | the numpy/scipy model, its fits and the command bench with its deck templates |
| `plots/` | the datasheet's plot script, its decks and configuration |
| `measure/` | Python measurement code used by the post scripts |
| `crossings/` | the crossing configuration (passive corners, the mode edge with a tone) and the script that runs crossings, mismatch and the layout cost |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copied locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, design notes, crossings, layout cost, attempts at rows still missed |
