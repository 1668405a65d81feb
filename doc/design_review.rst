Design review
=============

The plan was reviewed before design work by reading it against the specification and the locked rows (DR-1 to DR-7). The first cut was then reviewed again by simulation (DR-8 to DR-11), and the bias changes that followed were reviewed by reading (R-1 onwards). The built amplifier, with its core drawn, was reviewed once more by simulation on the extracted core (DR-12 to DR-19), and the plan for the gain steps by reading and by a simulation with series resistors standing in for the segments (GS-1). The amplifier with its gain steps and the plan of the channel filter were reviewed last, by simulation with a scratch channel (DR-20, CS-1 and CS-2). Each finding below is a failing case with its fix and the bench or run that covers it now. "Met" means met in the sign-off run named in the README, and the crossing figures come from doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - CMFB error pair at ss, 1.08 V, -40 C with both inputs at Vocm (0.495 V): a PMOS pair leaves its tail about 0.04 V and an NMOS pair has no source room, so the CM loop gain collapses and a stuck start-up state is reachable.
     - high
     - Sense node and vocm divided to about 0.30 V by matched rppd taps into a PMOS pair with its n-well on its source.
     - startup_wide, startup_narrow, cmfb_pm_wide and cmfb_pm_narrow, met at every corner on the extracted core. The loop bench prints the tail Vsd at each gain step (cmfb_tail_vsd_12db_wide_v and the like, 0.28 V at ss cold in doc/crossings.md).
   * - DR-2
     - First-stage output CM has no loop: two mirrored currents meet at 0.25 to 1 Mohm, so a 1% sink mismatch rails the outputs, and the second-stage current follows nothing.
     - high
     - The CMFB steers part of the folding sinks, the second-stage loads are mode-switched mirror branches, and one CM loop through both stages is compensated by Cc.
     - gain_wide_mismatch (10 samples) and offset_sigma (30 samples), met. Startup rows met at every corner. The op bench prints the first-stage output CM in both modes at each gain step (stage1_cm_12db_wide_v, stage1_cm_12db_narrow_v and the same at 6db and 0db).
   * - DR-3
     - Triode-MOS zero resistor at ss, 1.08 V, -40 C has under 0.1 V of overdrive, so Rz rails or opens and Cc loses its zero.
     - high
     - rppd Rz, switched with Cc per mode by a transmission gate on the output side.
     - pm_wide and pm_narrow, met at every corner on the extracted core (66.9 deg and 67.5 deg worst, both at ff).
   * - DR-4
     - Narrow-mode noise at ff, 85 C, 200 kHz: an OTA budgeted at 16 nV/rtHz at 27 C gives 24.6 nV/rtHz in total against 22.
     - high
     - Noise budget closed at 85 C. The first cut also needed a larger input pair and long, low-gm/Id top sources on their own bias line (vbt) against PMOS flicker noise.
     - noise_narrow at ff_1p32V_85C, met on the extracted core (19.0 nV/rtHz), and 20.1 nV/rtHz at the ss 1.08 V 85 C crossing.
   * - DR-5
     - Narrow-mode phase margin with one Cc for both modes, and the 33 uA per side into the mixer taking 18% of the narrow second stage.
     - medium
     - About 2.5 times Cc switched in for narrow mode, narrow second stage near 0.4 mA, narrow total 0.7 mA.
     - pm_narrow and corner_narrow at every corner and idd_narrow, met.
   * - DR-6
     - A barely-on MOS keeper on the idle Cn plate rectifies the 0.15 V swing, kicks the input CM at a mode edge and gives HD3 near -51 dBc.
     - medium
     - Linear rhigh keeper of about 2 Mohm (1.37 Mohm at bcs, 85 C) from each idle plate to its own virtual ground.
     - hd3_wide at every corner, met (-85.3 dBc worst, -74.5 dBc at the ss 1.08 V 85 C crossing). The mode edge with a 1 MHz tone present (bench mode_tone, make crossings) moves the output CM by 159 mV at tt against 158 mV with a held DC input, so the keeper adds no kick of its own.
   * - DR-7
     - First-stage output room at ss, 1.08 V, -40 C: an NMOS second stage at Vgs near 0.65 V leaves about 80 mV to the PMOS cascode edge.
     - medium
     - At least 0.1 V to both cascode edges at ss cold, with the second-stage device chosen for it.
     - function_corners and hd3_wide at ss_1p08V_m40C, met. The op bench prints every device's margin past Vdsat in both modes, at the locked corners in CI (sat_margin rows) and at every crossing.
   * - DR-8
     - Narrow mode, every corner and crossing: the NMOS folding cascodes sat in triode (Vds 53 to 80 mV against a Vdsat of 94 to 145 mV), so the narrow-mode loop gain was 13 dB below wide.
     - high
     - The second stage is split into a quarter that is always on and a wide-mode part switched at its source (XSwa, XSwb on sel_nb), so narrow mode keeps the wide current density and the first-stage output does not fall. vcp is fed partly from a switched line so that the PMOS cascodes and the top sources share the room in both modes.
     - The op bench (benches/op.sp) prints the worst Vds - Vdsat of every OTA and CMFB device meant to be saturated, per mode. Rows sat_margin_wide and sat_margin_narrow (at least 25 mV, the configuration's own) at the three locked corners in CI, and every crossing in doc/crossings.md.
   * - DR-9
     - The mode bench prints DM settling times under 0.01 us, which the sign-off command reads as a figure missing its unit prefix.
     - medium
     - The mode bench declares its four settling figures with as_printed. The startup bench does the same for its CM error, which can fall under 0.01 of its 10 mV row (0.27 mV at ff 1.32 V 85 C in a run during the centring, which the sign-off command reported as not measured).
     - mode rows at every crossing in doc/crossings.md.
   * - DR-10
     - The wide corner spanned 3.54 to 5.60 MHz over the corners and crossings, 7% inside the 3.3 MHz limit.
     - medium
     - C2 is 4.69 pF and the narrow bank ten units of 4.57 pF, so the spread is centred on the geometric centres of the limits (4.97 and 0.497 MHz).
     - corner_wide and corner_narrow at the locked corners in CI and at every crossing in doc/crossings.md.
   * - DR-11
     - Output CM under mismatch: 10 samples at tt gave a sigma of 8.3 mV (wide) and 7.4 mV (narrow).
     - low
     - None required. The CMFB tail line was made of whole fingers, which cut the spread a little. The figure is stated in the datasheet.
     - A 30-sample run of the startup bench at tt (make mismatch), recorded in doc/crossings.md.
   * - R-1
     - Narrow mode after the second stage was split: the always-on quarter runs at 187 uA with gm2 = 1.37 mS, so 1/gm2 (730 ohm) exceeded the narrow zero resistor (about 0.4 kohm) and the zero moved to the right half-plane. Narrow PM fell from 69.9 to 60.9 deg at ff 1.32 V 85 C and to 56.8 deg at ff 1.32 V -40 C.
     - medium
     - The narrow zero resistor is 9 um long (about 1.2 kohm).
     - pm_narrow at every corner in CI on the extracted core, and at every crossing in doc/crossings.md (worst at ff 1.32 V -40 C).
   * - R-2
     - Slow devices above 1.08 V: the OTA tail's current rises by 19% over the supply range (its Vsd goes from 0.20 to 0.41 V), against 10% for the CMFB steering current, and the CM loop turns the imbalance into an output CM error of -17.4 mV (wide) and -11.3 mV (narrow) at ss 1.32 V. The locked corners pair ss with 1.08 V, so CI did not see it.
     - high
     - Fixed at the fifth attempt (doc/attempts/startup_ss_1p32V.md). The vbcm line copies a finger of the OTA tail at the tail's Vsd through a cascoded 8 um mirror, in aw_bias alone, and the error at ss 1.32 V -40 C is 2.7 mV (wide) and 5.7 mV (narrow).
     - Rows startup_wide_ss_1p32V and startup_narrow_ss_1p32V in CI, and the grid of crossings in doc/crossings.md.
   * - R-3
     - Routed mode control: the netlist that the flow writes holds only the block's own wiring (0.9 to 1.7 fF a net). The runs from the block to the bias, the OTA and the capacitor bank, which the hand-placed version carried as 20 fF estimates, were in no netlist.
     - low
     - The top level (autumn_wren, and the loop bench that wires the blocks itself) carries a 20 fF estimate on each sel line.
     - The mode bench at every corner in CI, and the mode_tone bench at every crossing in doc/crossings.md.
   * - DR-12
     - Stopband: narrow mode rejected only 17.3 to 20.8 dB anywhere from 5 MHz to 1 GHz, and wide mode 31.1 to 34.7 dB at 300 MHz. Above the loop's unity-gain frequency the input reached the output through R1t and C2 and divided against the OTA's output resistance.
     - high
     - R1 is split in two 500 ohm halves with a capacitor across the midpoints: 3 pF fixed (a pole near 60 MHz) and 18 pF switched in for narrow mode (near 8 MHz) by NMOS switches at the input CM. The idle plates are held at the DC of the node their switch connects. Cost: the corners rise by 0.3 to 1.1%, noise by 0.06 nV/rtHz, about 14,000 um2 of MIM, and the loop crosses over lower, so the phase margins rise.
     - Rows rej10_wide, rej10_narrow (at least 17 dB) and rej60_wide, rej60_narrow (at least 30 dB to 1 GHz) from the stopband bench at the three corners, and at every crossing in doc/crossings.md.
   * - DR-13
     - Output CM under mismatch: 30 samples of the startup bench at tt gave a sigma of 11.0 mV (wide) and 12.8 mV (narrow) on the extracted core. The diode-loaded CMFB pair copies its current straight into the steering sinks, so each percent of fold or tail current moved the output CM by about 2 mV. The largest single terms were the vcn line's XMfc and XMcr.
     - medium
     - An integrating path in aw_cmfb takes current out of the vcmc diode, with about 20 times the fast path's gain at DC. A percent of tail current now moves the output CM by 0.16 mV, and the sigma is 1.66 mV (wide) and 1.65 mV (narrow) on the schematic, set by the integrating pair, its mirror and the sense strings.
     - Rows cm_sigma_wide and cm_sigma_narrow (at most 3.3 mV, 30 samples at tt), with cmfb_pm_wide and cmfb_pm_narrow at the three corners.
   * - DR-14
     - Narrow-mode Miller switch at ss 1.08 V -40 C: 3.9 kohm at rest and 0.7 to 8.9 kohm over 0.40 to 0.60 V, in series with the 1.2 kohm Rz, so the zero moved with the signal.
     - medium
     - The switch is eight times wider and the PMOS well is on its own kna side: 35 to 220 ohm over the same swing at ss cold. The comment beside the switch gives these figures.
     - Row hd3_narrow (100 kHz, 0.6 Vppd, at most -50 dBc) at the three corners, beside pm_narrow.
   * - DR-15
     - CMFB tail line: with XMri's gate moved to vicm, the tt start-up CM error went from 0.74 to 4.3 mV (wide). The comments of XMck and XMcp disagreed with the operating point.
     - low
     - XMc1 and XMc2 are centred again, now on the integrating path's share of the vcmc current, and the start-up CM error is below 0.8 mV at the three corners and at ss 1.32 V. The comments give the measured operating point, and the unused tap of the Vocm divider is gone with vocm unchanged.
     - startup rows and the ss 1.32 V rows.
   * - DR-16
     - The model's OTA is measured in the closed loop, so model_noise_wide and model_noise_narrow compare the circuit with its own noise referred back.
     - medium
     - Closed. The OTA now comes from an open-loop block bench (model/ota_block.sp): aw_core with aw_bias and aw_modectl, inputs driven by ideal sources on a DC servo (0.3 V plus R1t / (R1t + R2) of the opposite output's rise, 1 Mohm into 1 F) that sets the filter's operating point at each step, outputs loaded by aw_rcnet, whose inputs see the 500 ohm source, and by 20 kohm || 1 pF. A driven-input run, an injected-output run and a .noise run give A, Zo (CMFB sense string included, as it sits on the output pins inside aw_core), Yi, Yr and En at each corner, mode and step. The network's elements come from aw_rcnet alone (model/network.sp). The model predicts transistor .noise integrated from 10 kHz to the corner within 0.025 dB at the three locked corners (0.021 / 0.009 / 0.025 dB wide, 0.0001 / 0.003 / 0.001 dB narrow at tt / ss / ff). README and datasheet describe the block runs.
     - model_noise_wide and model_noise_narrow at the three corners.
   * - DR-17
     - Overload recovery: after a 0.4 V differential step held for 5 us, wide mode stayed more than 1% off for up to 6.4 us (ff 1.32 V 85 C). The idle bank plate and the idle narrow Miller branch were pushed past the rails, charged through their off switches and bled back through 2 Mohm keepers into a high-impedance node.
     - medium
     - The bank keepers go to an input-CM midpoint of their own (kcm), so residual charge moves only the output CM. The idle Miller branch is held with both plates of Cn at n1a through a small NMOS, so it follows n1a inside the rails and keeps no charge (doc/attempts/overload_wide.md). The DM settling into narrow mode then takes about 0.5 us instead of 0.05 us.
     - Rows overload_wide (at most 0.5 us) and overload_narrow (at most 3 us) at the three corners, the mode rows, and every crossing in doc/crossings.md.
   * - DR-18
     - Drawn core: bypass MIM bottom plates on the sense node, unequal differential tracks (senp 84 um against senn 50 um), 31.6% of the box empty with the sense resistors far from the outputs, no check that a guard ring is closed, and extraction that leaves resistor-body and n-well capacitance out.
     - medium
     - The core is redrawn with the CMFB beside the second stage, its sense resistors at the outputs, the bypass top plates on the sense node and mirrored equal-length tracks (doc/layout_cost.md gives each pair's capacitance). layout/rules.py checks that every MOS sits inside a closed ring of its body's tap. The extraction gap is a 'tool:' row in signoff/pending, with make extraction-gaps folding that capacitance onto the terminals.
     - aw_core DRC, LVS and core_pm_wide; make rules and its tests; the planted fault fold_ring_side_left_out, caught by make rules; the PM change of make extraction-gaps in doc/layout_cost.md.
   * - DR-19
     - The model left out the stopband capacitors and the split R1, and read up to 10 dB above the transistors in narrow mode from 10 MHz and about 7 dB above in wide mode at 100 MHz, with no row to catch it.
     - medium
     - Closed. The model's half circuit carries both gain segments with their switches' on-resistance per step, R1 in two halves with the fixed and the switched stopband capacitors at the midpoint, R2, C2, the narrow bank with its switch, the node parasitics and the load, each read from aw_rcnet at the corner and step, with the open-loop OTA of DR-16. The largest difference from the transistors' gain over 12, 6 and 0 dB is 0.038 / 0.117 / 0.022 dB from 1 kHz to 100 MHz in wide mode and 0.033 / 0.101 / 0.020 dB from 1 kHz to 10 MHz in narrow mode (tt / ss / ff), the worst at 12 dB.
     - Own rows model_response_wide and model_response_narrow (at most 1 dB) at the three corners, with the figures of each step printed by the model bench.
   * - GS-1
     - Start-up at 0 dB. With a 4.5 kohm series resistor per side standing in for the 0 dB segments, a 10 us supply ramp at ss 1.08 V -40 C ended with both outputs at 1.06 V in both modes (output CM +567 mV wide, +555 mV narrow). The input pair is off during the ramp, the fixed folding sinks (92 uA) outweigh the top sources (44 uA), and with R1t at 6 kohm the input CM follows the outputs up to about 0.67 V, where neither the pair nor the CMFB tail replica can turn on.
     - high
     - A current comparator in aw_bias (XMkm, XMkr, XMkp) pulls vbt down while the replica carries almost no current, so the top sources outweigh the sinks and the loop comes up. It is off in normal operation (start at 7 to 12 mV, under 4 nA of leakage) and adds 0.3 uA. aw_core and its layout are unchanged. The stand-in runs are in doc/design_notes.md.
     - Rows startup_steps_wide and startup_steps_narrow (worst output CM error after the ramp over gain codes 01, 10 and 11, at most 10 mV) at the three corners, beside startup_wide and startup_narrow at code 00. Both start-up benches at every crossing in doc/crossings.md. The steps' own rows (gain, corner, loop PM, HD3 at 6 and 0 dB, gain_edge_wide, gain_edge_narrow) and the stopband, CM loop and saturation-margin rows, now the worst over the three steps, hold the fix to the rest of the design.
   * - DR-20
     - Start-up margin. At ss devices with low R and C, -40 C, code 10, wide mode, a 100 us ramp to 1.08 V held both outputs at the top rail up to 1.054 V with the old aid on all the while (vbt pulled only to 0.34 V), and ngspice's DC solution at 1.08 V was that latched state, so the op, loop and model benches read a second operating point at that crossing (sat_margin_wide -560 mV, cmfb_pm_wide -90 deg, model_response_wide 10 dB). With 10 us ramps at codes 01 and 11 the outputs swung rail to rail while the aid was off during part of the high state.
     - high
     - A new aid in aw_bias sees the latched state itself. A weak-inversion PMOS comparator (1 uA tail, 0.4 uA narrow) compares the lower of the two outputs with vocm and trips when it is 120 to 200 mV above it, so an overload, which takes one output low, never trips it. Its excess current is mirrored 48 times onto the NMOS cascode line vcn, so the cascodes stop passing the fixed sinks' current and the top sources lift the first stage's output. The pull grows with the output level, which avoids the relaxation oscillation of a hard switch. At rest the pull device idles with its gate below its source (16 nA at ff 85 C). aw_core and its layout are unchanged.
     - Own rows startup_headroom_wide and startup_headroom_narrow (the corner's supply less the highest supply at which the output CM is more than 50 mV from its reference during a 100 us ramp, worst over codes 00, 01 and 10, at least 100 mV) at the three corners, with the start-up, mode, gain-edge, overload and saturation rows holding the aid to the rest of the design. At ss devices with low R and C the headroom is 130.8 mV (wide) and 225.1 mV (narrow), and the op, loop and model benches read the normal state there (doc/crossings.md).
   * - CS-2
     - Section 2 latch. In the plan's channel at ss 1.08 V -40 C, wide mode, codes 00 and 01, a 10 us ramp left section 2's outputs at 1.062 V while section 1 was normal. Section 2's input CM sits at 0.385 of the two sections' output sum (0.60 V there), where its pair cannot outweigh the fixed sinks while the CMFB tail replica still conducts, so the old aid, which watched the replica, never fired.
     - high
     - Each section has its own aw_bias with the aid of DR-20, and the second one watches section 2's outputs against section 2's vocm.
     - Rows ch_startup_wide and ch_startup_narrow (worst output CM error of either section 20 us after ramps of 1 and 10 us at codes 00, 01 and 10, at most 10 mV) and ch_startup_headroom_wide and ch_startup_headroom_narrow (100 us ramp, codes 00 and 10, either section, at least 100 mV) at the three corners in signoff/aw_channel.toml, and at the channel's four crossings in doc/crossings.md.
   * - CS-1
     - Channel noise. With the plan's example second section (R1 = R2 = 5 kohm) the chain read 16.7 nV/rtHz at 2 MHz (wide) and 22.4 nV/rtHz at 200 kHz (narrow) at ff 1.32 V 85 C, over both rows. The plan had used the DC noise gain of the second OTA (2.6, against about 3.3 at 0.4 f0) and had referred section 2's noise by a gain of 4 instead of section 1's gain at the row's frequency (3.66 wide at ff 85 C).
     - high
     - Section 2 at 3 kohm (R1 = R2 3.0 kohm, R3 1.5 kohm, Rd 5.66 kohm, C1 21.67 pF across X, C2 4.75 pF, narrow banks of ten units at 9.7 times C1 and C2). The CM shift then drew about 42 uA a side from section 1's outputs and left section 1's narrow cascodes at 26.4 mV at ff 85 C, so section 1 runs at 0.435 vdd inside the channel through aw_cmref, a tap on its own reference divider (doc/design_notes.md). The channel reads 15.26 and 21.21 nV/rtHz at ff 1.32 V 85 C.
     - Rows ch_noise_wide and ch_noise_narrow at the three corners on the extracted cores, and ch_sat_margin_wide and ch_sat_margin_narrow over both cores and every step, in signoff/aw_channel.toml. The channel's crossings in doc/crossings.md, where both noise rows are missed at ss 1.08 V 85 C (17.12 and 23.57 nV/rtHz) and at ff devices with high R and C (16.48 and 22.35), and with typical parts at 85 C, listed and not mended.

The vbcm line of R-2's fix was checked by running, not by reading: the startup bench over the grid and the passive crossings, every bench at the locked corners, and the mismatch runs of doc/crossings.md.

R-3 came from reading the routed netlist of the mode control against the hand-placed one. The flow's constraints (pin to every sel line within 3 ns, output edges within 2 ns, the switch-gate loads on the ports) were read against the mode bench's edges, and found no fault.

The bias changes (the vbt line, the split second stage, the vcp feed and the CMFB tail line) were reviewed by reading, with small simulations over a grid of process, supply (1.08 and 1.32 V) and temperature (-40 and 85 C), in both modes. R-1 and R-2 came out of it. It found no fault in the headroom of the vbt, vcp and vcn paths (every device at least 31 mV past its edge over the grid), in the idle wide part of the second stage in narrow mode (its source is held by leakage near 0.45 V and it carries at most 82 nA), in the mode edges (DM within 0.02 to 0.08 us, CM within 0.13 to 0.17 us), in start-up over the grid, in the CM loop's margin, or in the noise of the new lines, which is common mode. It did not cover mismatch, the extracted netlist, or supply ramps other than 10 us.

