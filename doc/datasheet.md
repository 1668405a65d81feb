# autumn-wren datasheet

autumn-wren is a fully differential baseband amplifier for one I or Q path of a low-power receiver, placed after the downconversion mixer. It is built on IHP SG13G2 sg13_lv devices. It gives 12 dB of gain from the mixer's Thevenin voltage with a first-order low-pass response. A static mode pin selects a wide mode with a 5 MHz corner or a narrow low-current mode with a 0.5 MHz corner.

The amplifier is an active-RC stage (input resistors R1, feedback R2 in parallel with C2, and a switched bank Cn for narrow mode) around a two-stage Miller OTA with continuous-time common-mode feedback. The output common mode is set to 0.458 vdd inside the block.

Every figure below names the run that made it and whether it comes from transistors or from the model. "Transistors, extracted core" means the OTA and its CMFB (aw_core) as extracted from their Magic layout, with the capacitor network and the bias block as schematics and the mode control as its routed netlist of kit cells with the router's wire capacitance. The sign-off tool labels these rows "on the schematic", because only aw_core is drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| inp, inn | analog input | from the mixer, 0.3 V common mode, 500 ohm per side |
| outp, outn | analog output | CM at 0.458 vdd, drives 20 kohm in parallel with 1 pF differential |
| ibias | analog input | 10 uA reference current into the pin |
| mode | digital input | high selects wide mode, low selects narrow mode; static |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Source resistance, per side | | 500 | | ohm |
| Source common mode | | 0.3 | | V |
| Load, differential | | 20 kohm in parallel with 1 pF | | |
| Reference current into ibias | | 10 | | uA |
| Mode pin levels | | vss or vdd, CMOS | | |

The sign-off corners are tt at 1.2 V 27 C, ss at 1.08 V -40 C with high R and C, and ff at 1.32 V 85 C with low R and C.

## Electrical characteristics

The table is written by `make datasheet` (doc/datasheet.py) from `build/signoff/autumn_wren/spec/values.csv` of the sign-off run named in the README's results. Min and Max are over the three corners and Typ is the tt run. Rows held at tt alone (supply current, the logic and the flow) have Typ only.

<!-- BEGIN characteristics: written by doc/datasheet.py from a sign-off run, do not edit -->
<!-- END characteristics -->

## Mode change

A mode edge switches the narrow bank in or out, switches three quarters of the second stage at their sources, changes the Miller capacitance and moves every bias line to the other mode's current. The idle bank is held at its own virtual ground by a linear rhigh keeper, so it is connected at the right voltage and the differential output has nothing to recover.

- With a held DC input, the differential output is within 1% of its final value in under 0.07 us after an edge in either direction, and the output common mode is within 10 mV in under 0.13 us, over the corners and the crossings (rows "DM settling" and "CM settling" above for the corners, doc/crossings.md for the crossings, transistors, extracted core).
- The output common mode jumps for about 20 ns after an edge, because the bias lines switch with the mode: at tt by +146 mV into narrow mode and -110 mV into wide mode with a held input (mode bench). A 1 MHz tone at 0.6 Vppd present during the edge adds nothing to this: +147 and -110 mV at tt (bench mode_tone of crossings/crossings.toml). Over the corners and crossings the jump with the tone is at most +168 mV and -127 mV (ff devices with high R and C), and the output CM is back within 10 mV in 0.13 us at most (`make crossings`, transistors, extracted core).
- The mode control decodes the pin in 1.2 to 1.3 ns at the slow Liberty corner and 0.5 to 0.6 ns at the fast one, with output edges of 0.24 to 0.74 ns into the switch gates (routed netlist, OpenSTA). This is small against the analog settling. A system that must not see the CM jump should ignore the following stage's output for 0.2 us after a mode edge.

![Mode edges](plots/mode_edges.png)

## Typical curves

The curves are drawn by `make plots` (plots/plots.py) at tt from transistors with the extracted core, with the model's curves dashed where they are shown.

![Response](plots/response.png)

![Input noise](plots/noise.png)

![HD3 against output amplitude](plots/hd3.png)

## Model

A numpy/scipy model (model/aw_model.py) describes the closed loop with a two-pole OTA behind an output resistance, inside its frequency-dependent feedback factor and driving the load. It adds the thermal noise of R1 and R2 and the OTA's own input noise (white, 1/f, and an output-stage part that rises as the OTA's gain falls) times its noise gain. Its parameters come from block runs that the command bench `model` makes at each corner on the same netlists as the sign-off benches: R1, R2 and C per mode from the network driven by the real sel lines, the OTA's gain from its output over its virtual-ground voltage in the closed loop, and its input noise from a .noise run with a noiseless network of the measured values. The table is written by `make datasheet` from the same sign-off run.

<!-- BEGIN model: written by doc/datasheet.py from a sign-off run, do not edit -->
<!-- END model -->

The model leaves out the capacitance at the virtual ground and the network's parasitics, which takes about 1% off the wide corner. The OTA is fitted up to 50 MHz. Above that, a third pole and the compensation zero, which the model leaves out, make it read the wide-mode input noise 4 dB high at 100 MHz (tt). Below 50 MHz the model's response and noise stay within 1.5 dB of the transistors in both modes, which the plots above show.

## Output common mode and offset

- The output CM error after a supply ramp is in the table above (rows "Output CM error", without mismatch).
- Under mismatch, 30 fixed-seed samples at tt give an output CM error with a sigma of 11.0 mV (wide) and 12.7 mV (narrow), worst 30.8 mV (`make mismatch`, doc/crossings.md, transistors, extracted core). The CMFB pair's offset reaches the output multiplied by the sense ratio of about 1.8.
- The untrimmed input-referred offset has a sigma of 1.02 mV at tt (row offset_sigma), and 1.02 and 1.00 mV at ss and ff (`make mismatch`).

## Supply current

The supply current is in the table above (rows "Supply current", tt). It follows the supply and temperature: in narrow mode it reaches 0.826 mA at ff 1.32 V 85 C and in wide mode 2.39 mA at ff 1.32 V -40 C (doc/crossings.md). The specification holds it at tt only.

## Crossings

`make crossings` runs every bench at the crossings of the supply and temperature ranges that the three corners do not reach, and with passives against transistors (doc/crossings.md). The worst cases:

| Figure | Worst | Where |
|---|---|---|
| Corner, wide | 3.93 to 6.26 MHz | ss 1.08 V 85 C, ff 1.32 V -40 C |
| Corner, narrow | 0.397 to 0.620 MHz | ss 1.08 V 85 C, ff 1.32 V -40 C |
| Noise, wide at 2 MHz | 13.6 nV/rtHz | ss 1.08 V 85 C |
| Noise, narrow at 200 kHz | 20.1 nV/rtHz | ss 1.08 V 85 C |
| HD3, wide | -74.5 dBc | ss 1.08 V 85 C |
| Loop phase margin | 65.0 deg | ff 1.32 V -40 C, narrow |
| CM loop phase margin | 56.5 deg | ff 1.32 V -40 C, wide |
| Output CM error after the supply ramp | 7.1 mV | ff devices with high R and C, narrow |
| Supply current, narrow | 0.826 mA | ff 1.32 V 85 C |
| Saturation margin | 31.6 mV (wide), 44.6 mV (narrow) | ff 1.08 V 85 C, ff 1.32 V -40 C |

Every binding row holds at every crossing. The stretch row for wide-mode noise (12 nV/rtHz) is missed at every hot crossing.

## Layout

The core (the OTA and its CMFB) is drawn in Magic from the kit's device generators and occupies 31,232 um2 (`signoff run signoff/aw_core.toml`, zero DRC errors, LVS match). The capacitor network and the bias block are not drawn. The mode control is placed and routed by the kit's OpenROAD flow in 26.88 x 22.68 um.

![aw_core layout](aw_core_layout.png)

## Unmet rows

Every row that the sign-off run misses, with its worst figure and the reason from `signoff/pending`. Stretch rows gate nothing.

<!-- BEGIN unmet: written by doc/datasheet.py from a sign-off run, do not edit -->
<!-- END unmet -->
