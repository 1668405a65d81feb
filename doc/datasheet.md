# autumn-wren datasheet

autumn-wren is a fully differential baseband amplifier for one I or Q path of a low-power receiver, placed after the downconversion mixer. It is built on IHP SG13G2 sg13_lv devices. It gives 12 dB of gain from the mixer's Thevenin voltage with a first-order low-pass response, and two static gain pins lower this to 6 or 0 dB. A static mode pin selects a wide mode with a 5 MHz corner or a narrow low-current mode with a 0.5 MHz corner.

The amplifier is an active-RC stage (input resistors R1, feedback R2 in parallel with C2, and a switched bank Cn for narrow mode) around a two-stage Miller OTA with continuous-time common-mode feedback. The output common mode is set to 0.458 vdd inside the block.

Every figure below names the run that made it and whether it comes from transistors or from the model. "Transistors, extracted core" means the OTA and its CMFB (aw_core) as extracted from their Magic layout, with the capacitor network and the bias block as schematics and the mode control as its routed netlist of kit cells with the router's wire capacitance. The sign-off tool labels these rows "on the schematic", because only aw_core is drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| inp, inn | analog input | from the mixer, 0.3 V common mode, 500 ohm per side |
| outp, outn | analog output | CM at 0.458 vdd, drives 20 kohm in parallel with 1 pF differential |
| ibias | analog input | 10 uA reference current into the pin; the figures here are made with the source given under Operating conditions |
| mode | digital input | high selects wide mode, low selects narrow mode; static |
| gain1, gain0 | digital input | static gain code at CMOS levels, both low for 12 dB (see Gain steps) |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Source resistance, per side | | 500 | | ohm |
| Source common mode | | 0.3 | | V |
| Load, differential | | 20 kohm in parallel with 1 pF | | |
| Reference current into ibias | | 10, with 1 Mohm from vdd in parallel (below) | | uA |
| Mode and gain pin levels | | vss or vdd, CMOS | | |

Every bench, the model's block runs included, feeds each reference pin (ibias, and ibias2 of the channel) from 10 uA with 1 Mohm from vdd in parallel, so somewhat more than 10 uA flows into the pin, and every figure in this datasheet holds for that source, not for exactly 10 uA into the pin.

The sign-off corners are tt at 1.2 V 27 C, ss at 1.08 V -40 C with high R and C, and ff at 1.32 V 85 C with low R and C.

## Electrical characteristics

The table is written by `make datasheet` (doc/datasheet.py) from `build/signoff/autumn_wren/spec/values.csv` of the sign-off run named in the README's results. Min and Max are over the three corners and Typ is the tt run. Rows held at tt alone (supply current, the logic and the flow) have Typ only. The input noise at the 6 and 0 dB steps is held by no row. The noise bench prints it beside its rows, and the table gives its tt figure from that bench's log in the same run (`spec/noise/tt/run.log`) as Typ, with no limit.

<!-- BEGIN characteristics: written by doc/datasheet.py from a sign-off run, do not edit -->
| Parameter | Mode | Conditions | Min | Typ | Max | Limit | Unit | From |
|---|---|---|---|---|---|---|---|---|
| Gain | wide | from the Thevenin source, 20 kHz | 11.71 | 12 | 12.22 | at least 11, at most 13 | dB | transistors, extracted core |
| Gain | narrow | from the Thevenin source, 20 kHz | 11.69 | 11.98 | 12.2 | at least 11, at most 13 | dB | transistors, extracted core |
| Gain, 6 dB step | wide | gain code 01, from the Thevenin source, 20 kHz | 5.838 | 5.988 | 6.098 | at least 5, at most 7 | dB | transistors, extracted core |
| Gain, 6 dB step | narrow | gain code 01, from the Thevenin source, 20 kHz | 5.829 | 5.976 | 6.085 | at least 5, at most 7 | dB | transistors, extracted core |
| Gain, 0 dB step | wide | gain code 10, from the Thevenin source, 20 kHz | -0.08158 | -0.003557 | 0.06 | at least -1, at most 1 | dB | transistors, extracted core |
| Gain, 0 dB step | narrow | gain code 10, from the Thevenin source, 20 kHz | -0.08689 | -0.012 | 0.0496 | at least -1, at most 1 | dB | transistors, extracted core |
| Gain, transient | wide | 200 kHz tone, 0.6 Vppd output | 11.7 | 11.99 | 12.21 | at least 11, at most 13 | dB | transistors, extracted core |
| -3 dB corner | wide |  | 4.267 | 5.06 | 6.121 | at least 3.3, at most 7.5 | MHz | transistors, extracted core |
| -3 dB corner | narrow |  | 0.4163 | 0.4979 | 0.6049 | at least 0.33, at most 0.75 | MHz | transistors, extracted core |
| -3 dB corner, 6 dB step | wide | gain code 01 | 4.567 | 5.466 | 6.682 | at least 3.3, at most 7.5 | MHz | transistors, extracted core |
| -3 dB corner, 6 dB step | narrow | gain code 01 | 0.427 | 0.5136 | 0.6266 | at least 0.33, at most 0.75 | MHz | transistors, extracted core |
| -3 dB corner, 0 dB step | wide | gain code 10 | 4.732 | 5.699 | 7.018 | at least 3.3, at most 7.5 | MHz | transistors, extracted core |
| -3 dB corner, 0 dB step | narrow | gain code 10 | 0.431 | 0.5215 | 0.6382 | at least 0.33, at most 0.75 | MHz | transistors, extracted core |
| Input-referred noise | wide | 2 MHz, source resistor excluded | 9.561 | 10.87 | 11.87 | at most 16 | nV/rtHz | transistors, extracted core |
| Input-referred noise | narrow | 200 kHz, source resistor excluded | 13.66 | 15.71 | 17.2 | at most 22 | nV/rtHz | transistors, extracted core |
| Input-referred noise, 6 dB step | wide | 2 MHz, gain code 01, source resistor excluded, tt only, not held by a row |  | 15.65 |  | none | nV/rtHz | transistors, extracted core |
| Input-referred noise, 6 dB step | narrow | 200 kHz, gain code 01, source resistor excluded, tt only, not held by a row |  | 20.82 |  | none | nV/rtHz | transistors, extracted core |
| Input-referred noise, 0 dB step | wide | 2 MHz, gain code 10, source resistor excluded, tt only, not held by a row |  | 24.68 |  | none | nV/rtHz | transistors, extracted core |
| Input-referred noise, 0 dB step | narrow | 200 kHz, gain code 10, source resistor excluded, tt only, not held by a row |  | 30.89 |  | none | nV/rtHz | transistors, extracted core |
| Stopband rejection | wide | 50 MHz, 20 kHz gain less the gain at 10 times the nominal corner | 18.92 | 21.14 | 23.22 | at least 17 | dB | transistors, extracted core |
| Stopband rejection | narrow | 5 MHz, 20 kHz gain less the gain at 10 times the nominal corner | 17.58 | 19.51 | 21.34 | at least 17 | dB | transistors, extracted core |
| Stopband rejection | wide | from 300 MHz, 20 kHz gain less the largest gain from there to 1 GHz | 46.48 | 48.19 | 49.87 | at least 30 | dB | transistors, extracted core |
| Stopband rejection | narrow | from 30 MHz, 20 kHz gain less the largest gain from there to 1 GHz | 30.64 | 33.05 | 35.42 | at least 30 | dB | transistors, extracted core |
| HD3 | wide | 1 MHz, 0.6 Vppd output | -85.23 | -85.23 | -82.19 | at most -50 | dBc | transistors, extracted core |
| HD3 | narrow | 100 kHz, 0.6 Vppd output | -84.92 | -84.4 | -81.97 | at most -50 | dBc | transistors, extracted core |
| HD3, 6 dB step | wide | gain code 01, 1 MHz, 0.6 Vppd output | -87.24 | -85.49 | -72.97 | at most -50 | dBc | transistors, extracted core |
| HD3, 0 dB step | wide | gain code 10, 1 MHz, 0.6 Vppd output | -92.01 | -91.7 | -90.73 | at most -50 | dBc | transistors, extracted core |
| Overload recovery | wide | to 1%, after a 0.4 V differential step held for 5 us | 0.1957 | 0.2288 | 0.2617 | at most 0.5 | us | transistors, extracted core |
| Overload recovery | narrow | to 1%, after a 0.4 V differential step held for 5 us | 1.887 | 2.258 | 2.653 | at most 3 | us | transistors, extracted core |
| Loop phase margin | wide | differential, in the filter | 72.39 | 74.52 | 76.32 | at least 55 | deg | transistors, extracted core |
| Loop phase margin | narrow | differential, in the filter | 66.05 | 68.74 | 72.09 | at least 55 | deg | transistors, extracted core |
| Loop phase margin, 6 dB step | wide | gain code 01, differential, in the filter | 71.24 | 74.41 | 76.79 | at least 55 | deg | transistors, extracted core |
| Loop phase margin, 6 dB step | narrow | gain code 01, differential, in the filter | 64.89 | 68.13 | 71.7 | at least 55 | deg | transistors, extracted core |
| Loop phase margin, 0 dB step | wide | gain code 10, differential, in the filter | 71.17 | 74.76 | 77.41 | at least 55 | deg | transistors, extracted core |
| Loop phase margin, 0 dB step | narrow | gain code 10, differential, in the filter | 64.88 | 68.25 | 71.72 | at least 55 | deg | transistors, extracted core |
| CM loop phase margin | wide |  | 61.63 | 65.07 | 67.67 | at least 45 | deg | transistors, extracted core |
| CM loop phase margin | narrow |  | 67.04 | 70.65 | 73.84 | at least 45 | deg | transistors, extracted core |
| Output CM error | wide | 20 us after a 10 us supply ramp | 0.0124 | 0.0124 | 0.6798 | at most 10 | mV | transistors, extracted core |
| Output CM error | narrow | 20 us after a 10 us supply ramp | 0.0078 | 0.0907 | 0.4609 | at most 10 | mV | transistors, extracted core |
| Output CM error, ss devices at 1.32 V -40 C | wide | 20 us after a 10 us supply ramp, shown as Typ |  | 0.1516 |  | at most 10 | mV | transistors, extracted core |
| Output CM error, ss devices at 1.32 V -40 C | narrow | 20 us after a 10 us supply ramp, shown as Typ |  | 0.1534 |  | at most 10 | mV | transistors, extracted core |
| Output CM error, other gain codes | wide | worst of codes 01, 10 and 11, 20 us after a 10 us supply ramp | 0.0725 | 0.0725 | 0.7512 | at most 10 | mV | transistors, extracted core |
| Output CM error, other gain codes | narrow | worst of codes 01, 10 and 11, 20 us after a 10 us supply ramp | 0.0464 | 0.0686 | 0.4315 | at most 10 | mV | transistors, extracted core |
| Start-up headroom | wide | corner supply less the highest supply with the output CM 50 mV off during a 100 us ramp, worst of codes 00, 01 and 10 | 171.8 | 354.3 | 564.6 | at least 100 | mV | transistors, extracted core |
| Start-up headroom | narrow | corner supply less the highest supply with the output CM 50 mV off during a 100 us ramp, worst of codes 00, 01 and 10 | 221.9 | 439.5 | 650.3 | at least 100 | mV | transistors, extracted core |
| Output CM error, sigma | wide | 30 mismatch samples at tt, after the supply ramp |  | 1.875 |  | at most 3.3 | mV | transistors, extracted core |
| Output CM error, sigma | narrow | 30 mismatch samples at tt, after the supply ramp |  | 1.855 |  | at most 3.3 | mV | transistors, extracted core |
| DM settling after a mode change | wide | to 1%, held DC input, into the mode named | 0.01214 | 0.01656 | 0.01656 | at most 5 | us | transistors, extracted core |
| DM settling after a mode change | narrow | to 1%, held DC input, into the mode named | 0.3837 | 0.4013 | 0.491 | at most 5 | us | transistors, extracted core |
| CM settling after a mode change | wide | to 10 mV, held DC input, into the mode named | 0.7008 | 0.9461 | 1.249 | at most 5 | us | transistors, extracted core |
| CM settling after a mode change | narrow | to 10 mV, held DC input, into the mode named | 0.886 | 1.241 | 1.684 | at most 5 | us | transistors, extracted core |
| Settling after a gain step change | wide | worst of the six changes, DM to 1% and CM to 10 mV, held DC input | 0.133 | 0.1665 | 0.1998 | at most 0.5 | us | transistors, extracted core |
| Settling after a gain step change | narrow | worst of the six changes, DM to 1% and CM to 10 mV, held DC input | 1.441 | 1.769 | 2.14 | at most 3 | us | transistors, extracted core |
| Supply current | wide |  |  | 2.205 |  | at most 3 | mA | transistors, extracted core |
| Supply current | narrow |  |  | 0.7514 |  | at most 0.8 | mA | transistors, extracted core |
| Offset, sigma | wide | untrimmed, input-referred, 30 mismatch samples |  | 0.8286 |  | at most 2 | mV | transistors, extracted core |
| Saturation margin | wide | worst Vds - Vdsat in the OTA and CMFB | 32.29 | 38.58 | 38.58 | at least 25 | mV | transistors, extracted core |
| Saturation margin | narrow | worst Vds - Vdsat in the OTA and CMFB | 63.59 | 63.59 | 72.13 | at least 25 | mV | transistors, extracted core |
| Integrated noise, model error | wide | 10 kHz to the corner | 0.009042 | 0.02131 | 0.0244 | at most 1.5 | dB | model against transistors |
| Integrated noise, model error | narrow | 10 kHz to the corner | 7.54e-05 | 7.54e-05 | 0.003167 | at most 1.5 | dB | model against transistors |
| Logic bench failures | both |  |  | 0 |  | at most 0 | count | RTL in Icarus |
| Unknown outputs after power-up | both |  |  | 0 |  | at most 0 | count | RTL in Icarus |
| Setup slack, slow Liberty | both | 5% derate |  | 1.694 |  | at least 0 | ns | routed mode control |
| Setup slack, fast Liberty | both | 5% derate |  | 2.4 |  | at least 0 | ns | routed mode control |
| Hold slack, slow Liberty | both | 5% derate |  | 0.7595 |  | at least 0 | ns | routed mode control |
| Hold slack, fast Liberty | both | 5% derate |  | 0.3321 |  | at least 0 | ns | routed mode control |
| Detailed-route violations | both |  |  | 0 |  | at most 0 | count | routed mode control |
<!-- END characteristics -->

## Gain steps

Two static pins, gain1 and gain0, set the gain from the Thevenin source. With both pins tied low the amplifier keeps the 12 dB of the specification.

| gain1 | gain0 | Gain | R1t |
|---|---|---|---|
| 0 | 0 | 12 dB | 1.5 kohm |
| 0 | 1 | 6 dB | 3 kohm |
| 1 | 0 | 0 dB | 6 kohm |
| 1 | 1 | 0 dB | 6 kohm |

R1t is the whole input branch of one side, including the mixer's 500 ohm source, against R2 of 6 kohm. Two rppd segments of 3 and 1.5 kohm per side are placed ahead of the first half of R1 in aw_rcnet. The mode control decodes the pins into two switch gates. At 12 dB one switch shorts both segments, at 6 dB another shorts the 3 kohm segment alone, and at 0 dB both switches are open.

The switches are NMOS devices on the source side of the segments, near the mixer's 0.3 V common mode, where they keep their gate drive. They are sized at ss 1.08 V -40 C so that each moves its step's gain by less than 0.1 dB. The 6 dB switch is 100 um wide and the 12 dB switch 200 um, both at L 0.13 um.

R2 and C2 do not change, so by design the corner is the same at every step. The measured corner still rises at the lower steps, most in wide mode. The feedback factor R1t/(R1t + R2) grows with R1t, so the OTA's finite bandwidth pulls the closed-loop corner less below the R2 C2 corner.

The input-referred noise rises at the lower steps, because the thermal noise of R1t grows with it and the OTA's own noise reaches the input multiplied by 1 + R1t/R2. The gain, corner, loop phase margin and HD3 at each step, the settling after a change of code, and the output CM error after the supply ramp at codes 01, 10 and 11 are in the table above. The pins are meant to be static, and the settling row covers a system that changes them while running.

## Mode change

A mode edge switches the narrow bank in or out, switches three quarters of the second stage at their sources, changes the Miller capacitance and moves every bias line to the other mode's current. The idle bank is held at the input common mode, and the idle stopband capacitor at the DC of its midpoint, by linear rhigh keepers, so both are connected at the right voltage. The idle narrow Miller capacitor is held with both plates at the first stage's output, so it connects uncharged, and the differential output takes longer to settle into narrow mode than into wide mode.

- With a held DC input, the differential output is within 1% of its final value within 0.02 us after an edge into wide mode and within 0.58 us after an edge into narrow mode, over the corners and the crossings (rows "DM settling" above for the corners, doc/crossings.md for the crossings, transistors, extracted core).
- The output common mode jumps after an edge, because the bias lines switch with the mode, and the CMFB's slow integrating path then brings it back within 10 mV in 0.66 to 1.68 us over the corners and crossings. With a 1 MHz tone at 0.6 Vppd present during the edge (bench mode_tone of crossings/crossings.toml) the jump is +143 mV into narrow mode and -122 mV into wide mode at tt, and at most +178 mV (ss 1.08 V 85 C) and -143 mV (ff 1.32 V 85 C) over the corners and crossings (`make crossings`, transistors, extracted core).
- The mode control decodes the pin in 1.2 to 1.3 ns at the slow Liberty corner and 0.5 to 0.6 ns at the fast one, with output edges of 0.24 to 0.74 ns into the switch gates (routed netlist, OpenSTA). This is small against the analog settling. A system that must not see the CM jump should ignore the following stage's output for 2 us after a mode edge.

![Mode edges](plots/mode_edges.png)

## Typical curves

The curves are drawn by `make plots` (plots/plots.py) at tt from transistors with the extracted core, with the model's curves dashed where they are shown.

The response runs to 1 GHz. The marks give the most gain that the stopband rows allow: the gain at 10 times the nominal corner must be at least 17 dB below the 20 kHz gain, and every gain from 60 times the nominal corner to 1 GHz at least 30 dB below it. A capacitor across the midpoints of the split R1 (3 pF, and 18 pF more in narrow mode) keeps the response falling above the loop's unity-gain frequency, where the input would otherwise reach the output through R1 and C2.

![Response](plots/response.png)

The gain at the 12, 6 and 0 dB steps in both modes comes from the same run of the response deck (`python3 plots/plots.py --plot response_steps` draws it alone). Its line styles mark the steps, and the model's gain at each step is drawn as crosses to 100 MHz, from the model run at tt (`signoff sim signoff/autumn_wren.toml model --corner tt`, model against transistors with the extracted core).

![Gain steps](plots/response_steps.png)

![Input noise](plots/noise.png)

![HD3 against output amplitude](plots/hd3.png)

## Model

A numpy/scipy model (model/aw_model.py) predicts the closed loop from its parts by a nodal analysis of one half circuit. The network carries the source resistance, both gain segments with their switches' on-resistance at each step, the split R1 with the stopband capacitors at its midpoint (the fixed pair and, in narrow mode, the switched pair with its switches), R2, C2 and the narrow bank with its switch, the parasitic capacitance at each node, and the 20 kohm || 1 pF load. Each element is read at the corner and gain step from aw_rcnet alone, driven at the filter's operating point, by its node voltages. The OTA is taken open loop from a block bench of aw_core with aw_bias and aw_modectl, its inputs driven by ideal sources on a DC servo that sets the filter's operating point at that step, and its outputs loaded by aw_rcnet and the load. That bench gives the OTA's gain, output impedance (the CMFB sense string included), input and reverse admittance and input noise, as sampled curves from 1 kHz to 1 GHz. The command bench `model` makes all of these runs at each corner and compares the prediction with transistor runs of the whole circuit: the gain from 1 kHz to 100 MHz in wide mode and to 10 MHz in narrow mode at every gain step, and the integrated input noise from 10 kHz to the corner at 12 dB. The table is written by `make datasheet` from the same sign-off run.

<!-- BEGIN model: written by doc/datasheet.py from a sign-off run, do not edit -->
| Figure | tt, wide | ss_1p08V_m40C, wide | ff_1p32V_85C, wide | tt, narrow | ss_1p08V_m40C, narrow | ff_1p32V_85C, narrow |
|---|---|---|---|---|---|---|
| Gain at 20 kHz (dB) | 12.03 | 12.30 | 11.73 | 12.00 | 12.28 | 11.71 |
| Corner, model (MHz) | 5.058 | 4.262 | 6.121 | 0.4978 | 0.416 | 0.6048 |
| Corner, transistors (MHz) | 5.058 | 4.266 | 6.117 | 0.4978 | 0.416 | 0.6045 |
| OTA GBW (MHz) | 163.2 | 161.8 | 166.6 | 39.68 | 40.43 | 41.89 |
| Noise 10 kHz to the corner, model (uV) | 25.96 | 21.16 | 30.84 | 12.11 | 9.927 | 14.15 |
| Noise 10 kHz to the corner, transistors (uV) | 25.89 | 21.14 | 30.75 | 12.11 | 9.93 | 14.15 |
| Difference (dB) | 0.021 | 0.009 | 0.024 | 0.000 | 0.003 | 0.001 |
<!-- END model -->

In the sign-off run of the model bench at the three locked corners (`signoff sim signoff/autumn_wren.toml model --corner CORNER`, extracted core), the model's gain stays within 0.12 dB of the transistors' at every step up to 100 MHz in wide mode and up to 10 MHz in narrow mode (rows model_response_wide and model_response_narrow, at most 1 dB). The worst case is 12 dB at ss 1.08 V -40 C (0.117 dB wide, 0.101 dB narrow), and tt and ff stay under 0.04 dB. Its integrated noise is within 0.025 dB of transistor .noise, and its corner within 0.1% in both modes. Both are predictions from the block runs, not the circuit's own noise referred back.

The model is linear and small-signal, so it says nothing about distortion, overload, start-up or the CM loop. It holds the operating point of the block runs, so a change in the output CM or in the switches' drive must be run again. Its OTA ends at 1 GHz, and the model refuses frequencies beyond. The OTA's input noise is taken in series with its inputs, with no input noise current. The block bench's aw_rcnet makes noise of its own, which the OTA's input noise takes in as well, well under 0.1% of the noise power up to the corner. In narrow mode the model's input noise departs from the transistors' above about 20 MHz and reads about 1.5 times theirs at 100 MHz (noise plot, tt), forty times the narrow corner. We have not traced that part, and the noise rows end at the corner.

## Output common mode and offset

- The output CM error after a supply ramp is in the table above (rows "Output CM error", without mismatch).
- Under mismatch, 30 fixed-seed samples at tt give an output CM error with a sigma of 1.87 mV (wide) and 1.85 mV (narrow) in the sign-off run named in the README (rows "Output CM error, sigma", transistors, extracted core). The start-up aid's devices shift the draws of every device after them, so these are other samples than the 1.40 and 1.41 mV of the earlier `make mismatch` run in doc/crossings.md (1.72 and 1.74 mV with the aid before this one). The offset of the CMFB's slow integrating pair, its mirror and the sense strings set it, and the bias mirrors barely move it.
- The untrimmed input-referred offset has a sigma given by row offset_sigma at tt, and 0.79 and 0.76 mV at ss and ff (`make mismatch`).

## Start-up

While the supply ramps the input pair is off and the fixed folding sinks outweigh the top sources, so the outputs can rise with the supply and stay at the top rail. A start-up aid in aw_bias compares the lower of the two outputs with the CM reference. When it is 120 to 200 mV above it (a DC sweep of aw_bias alone from ss -40 C to ff 85 C) the aid pulls the NMOS cascode line down, in proportion to the excess, so the top sources lift the first stage's output and the amplifier leaves the latched state. An overload takes one output low and never trips it. Its comparator draws about 1 uA in wide mode and 0.4 uA in narrow mode at tt, and idd_narrow reads 0.7514 mA. The rows "Start-up headroom" above give the supply margin on a 100 us ramp, and the channel has the same rows for either section (Channel filter).

## Supply current

The supply current is in the table above (rows "Supply current", tt). It follows the supply and temperature: in narrow mode it reaches 0.842 mA at ff 1.32 V 85 C and in wide mode 2.43 mA at ff 1.32 V -40 C (doc/crossings.md). The specification holds it at tt only.

## Crossings

`make crossings` runs every bench at the crossings of the supply and temperature ranges that the three corners do not reach, and with passives against transistors, at every gain step (doc/crossings.md, the run of 2026-12-25 with the gain steps and the start-up aid, transistors with the extracted core). The worst cases:

| Figure | Worst | Where |
|---|---|---|
| Corner, wide, 12 dB | 4.06 to 6.43 MHz | ss 1.08 V 85 C, ff 1.32 V -40 C |
| Corner, narrow, 12 dB | 0.403 to 0.626 MHz | ss 1.08 V 85 C, ff 1.32 V -40 C |
| Corner, wide, 0 dB | 4.64 to 7.14 MHz | ff devices with high R and C, ss devices with low R and C |
| Gain, 6 dB step | 5.76 to 6.16 dB | ss devices with low R and C, ff devices with high R and C |
| Noise, wide at 2 MHz | 12.7 nV/rtHz | ss 1.08 V 85 C |
| Noise, narrow at 200 kHz | 18.3 nV/rtHz | ss 1.08 V 85 C |
| HD3, wide and narrow, 12 dB | -74.1 dBc and -76.9 dBc | ss 1.08 V 85 C |
| HD3, wide, 6 and 0 dB | -71.5 dBc and -80.7 dBc | ss devices with low R and C, ss 1.08 V 85 C |
| Loop phase margin | 64.9 deg | ff 1.32 V 85 C, narrow, 6 and 0 dB |
| CM loop phase margin | 61.8 deg | ff 1.32 V 85 C, wide |
| Stopband rejection at 10 times the corner | 17.5 dB | ff 1.08 V 85 C, narrow |
| Stopband rejection from 60 times the corner | 30.6 dB | ff 1.32 V 85 C, narrow |
| Overload recovery | 0.28 us (wide), 2.76 us (narrow) | ff devices with high R and C |
| Settling after a gain-code change | 0.205 us (wide), 2.18 us (narrow) | ss 1.08 V 85 C |
| Output CM error after the supply ramp, every code | 0.78 mV | ff devices with high R and C, wide |
| Supply current, narrow | 0.842 mA | ff 1.32 V 85 C |
| Saturation margin | 31.5 mV (wide), 45.0 mV (narrow) | ff 1.08 V 85 C, ff 1.32 V -40 C |

The table is from the run before the start-up aid was replaced. The old aid left a second DC operating point at ss devices with low R and C, at 0 dB in wide mode, where the op and loop benches and the model's block runs read -560 mV, -90 deg and 10 dB. With the aid of DR-20 they read the normal state there (saturation margin 33.6 mV, CM loop margin 64.0 deg, model response 0.12 dB off, doc/crossings.md). Every other row holds at every crossing. The stretch row for wide-mode noise (12 nV/rtHz) is missed at the three hot crossings (12.1 to 12.7 nV/rtHz).

## Channel filter

The channel filter (`aw_channel`) is the amplifier followed by a second section with a complex pole pair at the same corner. The chain is a third-order Butterworth low-pass in both modes and at every gain step, and falls by 60 dB a decade above the corner. The gain steps stay in the first section, where they set the noise, and the second section has unity gain.

The second section (aw_bqnet with a second aw_core and aw_bias) is a fully differential multiple-feedback stage. Each side has R1 from the first section's output to a node X, R2 from X to the opposite output, R3 from X to the OTA's input, and Rd from X to vss. C1 lies across the two X nodes and C2 from each OTA input to the opposite output. With R1 = R2 the DC gain is 1, and

H(s) = -G1 G3 / (s^2 C1 C2 + s C2 (G1 + G2 + G3 + Gd) + G2 G3),

so w0^2 = G2 G3 / (C1 C2). Rd moves X and the OTA's inputs down to 0.353 vdd, where the PMOS input pair has room at ss cold, and takes no part in the DC gain.

| Element | Value, per side | Reason |
|---|---|---|
| R1, R2 | 3.0 kohm | unity gain, low enough for the noise rows |
| R3 | 1.5 kohm | takes the OTA's full noise gain, so it is kept small |
| Rd | 5.66 kohm | X at 0.353 vdd |
| C1 | 21.67 pF across X | f0 5.23 MHz and Q 0.94 with C2 |
| C2 | 4.75 pF | |
| Narrow banks | ten units each, 9.7 times C1 and C2 | f0 0.539 MHz at the same R |

f0 sits 5% above the nominal corner and Q below 1, so that the chain's corner spread stays centred with the OTA's finite bandwidth and the peaking stays low at the 0 dB step, where the first section's corner is highest. The narrow banks are switched by NMOS devices at X and at the OTA inputs, and their idle plates are held at the DC of the node that their switch connects by rhigh keepers, as in the first section. Inside the channel the first section runs at an output CM of 0.435 vdd instead of 0.458, set by aw_cmref, a tap on its own reference divider. This cuts the DC current that the CM shift draws from the first section's outputs and keeps its narrow cascodes in saturation. The second section's output, the channel's output, is at 0.458 vdd.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss, inp, inn, mode, gain1, gain0, ibias | | as for the amplifier |
| ibias2 | analog input | 10 uA reference current into the pin, for the second section, fed as ibias is (Operating conditions) |
| outp, outn | analog output | the second section's output, CM at 0.458 vdd, drives 20 kohm in parallel with 1 pF differential |

The table is written by `make datasheet` from `build/signoff/aw_channel/spec/values.csv` of the channel's sign-off run named in the README (`signoff run signoff/aw_channel.toml`). Both sections' aw_core is the netlist extracted from its layout, aw_bqnet, aw_rcnet, aw_bias and aw_cmref are schematics with estimated wire loads, and aw_modectl is the routed netlist. Min and Max are over the three corners and Typ is the tt run. The saturation rows come from the OTA and CMFB schematics, because device names do not survive extraction. The supply current includes both 10 uA reference currents.

<!-- BEGIN channel: written by doc/datasheet.py from a sign-off run, do not edit -->
| Row | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| ch_gain_wide | Gain from the Thevenin source at 20 kHz, wide mode, extracted cores | 11.68 | 11.98 | 12.21 | at least 11, at most 13 | dB |
| ch_gain_narrow | Gain from the Thevenin source at 20 kHz, narrow mode, extracted cores | 11.63 | 11.94 | 12.18 | at least 11, at most 13 | dB |
| ch_step_error_wide | Largest distance of the 6 dB and 0 dB steps' gains at 20 kHz from 6 and 0 dB, wide mode | 0.02389 | 0.02389 | 0.1811 | at most 1 | dB |
| ch_step_error_narrow | Largest distance of the 6 dB and 0 dB steps' gains at 20 kHz from 6 and 0 dB, narrow mode | 0.05338 | 0.05338 | 0.214 | at most 1 | dB |
| ch_corner_wide | -3 dB corner of the chain, lowest over the 12, 6 and 0 dB steps (ch_corner_high_wide holds the highest), wide mode | 4.079 | 4.855 | 5.89 | at least 3.3, at most 7.5 | MHz |
| ch_corner_high_wide | -3 dB corner of the chain, highest over the 12, 6 and 0 dB steps, wide mode | 4.214 | 5.039 | 6.142 | at least 3.3, at most 7.5 | MHz |
| ch_corner_narrow | -3 dB corner of the chain, lowest over the 12, 6 and 0 dB steps (ch_corner_high_narrow holds the highest), narrow mode | 0.4086 | 0.493 | 0.601 | at least 0.33, at most 0.75 | MHz |
| ch_corner_high_narrow | -3 dB corner of the chain, highest over the 12, 6 and 0 dB steps, narrow mode | 0.4147 | 0.5023 | 0.614 | at least 0.33, at most 0.75 | MHz |
| ch_peaking_wide | Largest gain above the 20 kHz gain, worst over the steps, 0 when there is no peak, wide mode | 0.1224 | 0.1576 | 0.2084 | at most 0.5 | dB |
| ch_peaking_narrow | Largest gain above the 20 kHz gain, worst over the steps, 0 when there is no peak, narrow mode | 0.00085 | 0.00131 | 0.00209 | at most 0.5 | dB |
| ch_shape_wide | Gain at 20 kHz less the gain at twice the measured corner, wide mode | 17.89 | 17.97 | 18.07 | at least 15 | dB |
| ch_shape_narrow | Gain at 20 kHz less the gain at twice the measured corner, narrow mode | 17.06 | 17.23 | 17.29 | at least 15 | dB |
| ch_rej10_wide | Gain at 20 kHz less the gain at 50 MHz, worst over the steps, wide mode | 55.03 | 60.49 | 65.54 | at least 50 | dB |
| ch_rej10_narrow | Gain at 20 kHz less the gain at 5 MHz, worst over the steps, narrow mode | 52 | 57.17 | 61.83 | at least 50 | dB |
| ch_rej60_wide | Gain at 20 kHz less the largest gain from 300 MHz to 1 GHz, worst over the steps, wide mode | 107.7 | 111.9 | 116 | at least 60 | dB |
| ch_rej60_narrow | Gain at 20 kHz less the largest gain from 30 MHz to 1 GHz, worst over the steps, narrow mode | 81.07 | 85.85 | 88.26 | at least 60 | dB |
| ch_noise_wide | Input-referred differential noise at 2 MHz, wide mode, source resistor excluded, extracted cores | 12.97 | 14.29 | 15.26 | at most 16 | nV/rtHz |
| ch_noise_narrow | Input-referred differential noise at 200 kHz, narrow mode, source resistor excluded, extracted cores | 17.68 | 19.74 | 21.21 | at most 22 | nV/rtHz |
| ch_hd3_wide | HD3 at 1 MHz and 0.6 Vppd at the channel output, wide mode, transistor transient | -77.79 | -77.79 | -76.51 | at most -50 | dBc |
| ch_hd3_narrow | HD3 at 100 kHz and 0.6 Vppd at the channel output, narrow mode, transistor transient | -68.79 | -66.9 | -64.62 | at most -50 | dBc |
| ch_mode_wide | Time from the edge into wide mode until the differential output stays within 1% of its final level and the output CM within 10 mV of its reference, held DC input | 0.697 | 0.9625 | 1.311 | at most 5 | us |
| ch_mode_narrow | Time from the edge into narrow mode until the differential output stays within 1% of its final level and the output CM within 10 mV of its reference, held DC input | 0.9626 | 1.247 | 1.688 | at most 5 | us |
| ch_idd_wide | Supply current with both 10 uA references, wide mode, from a transient |  | 4.43 |  | at most 4.6 | mA |
| ch_idd_narrow | Supply current with both 10 uA references, narrow mode, from a transient |  | 1.524 |  | at most 1.7 | mA |
| ch_pm_wide | Differential loop phase margin, worst of both cores at the 12, 6 and 0 dB steps, wide mode | 64.7 | 65.11 | 66.32 | at least 55 | deg |
| ch_pm_narrow | Differential loop phase margin, worst of both cores at the 12, 6 and 0 dB steps, narrow mode | 67.28 | 67.42 | 69.13 | at least 55 | deg |
| ch_cmfb_pm_wide | CM loop phase margin, worst of both cores at the 12, 6 and 0 dB steps, wide mode | 63.67 | 66.8 | 69.08 | at least 45 | deg |
| ch_cmfb_pm_narrow | CM loop phase margin, worst of both cores at the 12, 6 and 0 dB steps, narrow mode | 68.69 | 71.54 | 73.85 | at least 45 | deg |
| ch_sat_margin_wide | Worst Vds - Vdsat of both sections' OTA and CMFB devices meant to be saturated, worst over the gain steps, wide mode | 31.9 | 38.64 | 38.68 | at least 25 | mV |
| ch_sat_margin_narrow | Worst Vds - Vdsat of both sections' OTA and CMFB devices meant to be saturated, worst over the gain steps, narrow mode | 44.82 | 44.82 | 66.95 | at least 25 | mV |
| ch_startup_wide | Worst output CM error of either section against its reference 20 us after supply ramps of 1 and 10 us, gain codes 00, 01 and 10, wide mode | 0.0971 | 0.0971 | 0.8412 | at most 10 | mV |
| ch_startup_narrow | Worst output CM error of either section against its reference 20 us after supply ramps of 1 and 10 us, gain codes 00, 01 and 10, narrow mode | 0.0476 | 0.0805 | 0.4505 | at most 10 | mV |
| ch_startup_headroom_wide | Supply less the highest supply at which either section's output CM is more than 50 mV from its reference during a 100 us ramp from 0 V, worst of gain codes 00 and 10, wide mode | 192.1 | 368.5 | 576 | at least 100 | mV |
| ch_startup_headroom_narrow | Supply less the highest supply at which either section's output CM is more than 50 mV from its reference during a 100 us ramp from 0 V, worst of gain codes 00 and 10, narrow mode | 237.7 | 447 | 676.7 | at least 100 | mV |
<!-- END channel -->

In that run (`.ci/run` on a clean clone, 2026-12-26) the chain's corner spans 4.08 to 6.14 MHz in wide mode and 0.409 to 0.614 MHz in narrow mode over the corners and steps, and it falls by 17.1 to 18.1 dB at twice its corner, against 18.1 dB for an ideal third-order Butterworth. The first section keeps the gain steps, and the 6 and 0 dB steps of the chain are within 0.21 dB of their nominal gain. The channel draws 4.43 mA in wide mode and 1.52 mA in narrow mode at tt, with both 10 uA references, against 2.21 and 0.75 mA for the amplifier alone. The narrow-mode HD3 is several dB worse with exactly 10 uA into each reference pin than with the benches' source (Operating conditions). The second section's noise is referred to the input by the first section's gain at the row's frequency, so it adds most at the top of the band, where that gain has begun to fall: 15.26 against 11.87 nV/rtHz (wide, 2 MHz) and 21.21 against 17.20 nV/rtHz (narrow, 200 kHz) at ff 1.32 V 85 C.

The noise rows ch_noise_wide and ch_noise_narrow hold at the three sign-off corners. At the channel's four crossings (`make channel-crossings`, doc/crossings.md) every row holds but the noise at the hot crossings with slow parts: 17.12 and 23.57 nV/rtHz at ss 1.08 V 85 C and 16.48 and 22.35 nV/rtHz at ff devices with high R and C at 85 C, against 16 and 22. Typical parts at 85 C miss them too (ch_noise at tt with typical R and C, `--at temp=85` at each supply, 2026-12-26, transistors, both cores extracted, runs named in doc/crossings.md): 16.22 and 22.42 nV/rtHz at 1.08 V, 16.05 and 22.21 at 1.2 V, and 15.91 and 22.04 at 1.32 V, so the narrow row is missed at every supply there and the wide row up to 1.2 V. This is not mended yet. The chain comes up at every crossing, with at least 172 mV of start-up headroom.

The response and noise curves below are from `make plots` at tt (transistors, both sections' aw_core extracted), with the amplifier's curves from the same command dashed beside them. The input-referred noise climbs steeply above the corner, where the chain's gain falls by 60 dB a decade, and the axis is cut there.

![Channel response](plots/channel_response.png)

![Channel noise](plots/channel_noise.png)

Rows of the channel that its sign-off run misses, with the reason from `signoff/pending`:

<!-- BEGIN channel_unmet: written by doc/datasheet.py from a sign-off run, do not edit -->
Every row is met.
<!-- END channel_unmet -->

## Layout

The core (the OTA and its CMFB) is drawn in Magic from the kit's device generators and occupies 28,274 um2 (`signoff run signoff/aw_core.toml`, zero DRC errors, LVS match). The capacitor network and the bias block are not drawn. The mode control is placed and routed by the kit's OpenROAD flow in 26.88 x 22.68 um.

![aw_core layout](aw_core_layout.png)

## Unmet rows

Every row that the sign-off run misses, with its worst figure and the reason from `signoff/pending`. Stretch rows gate nothing.

<!-- BEGIN unmet: written by doc/datasheet.py from a sign-off run, do not edit -->
Every row is met.
<!-- END unmet -->
