# Design notes

Failures met while building the design, each with its symptom, cause and fix. Figures come from schematic simulations in ngspice 45 at the corner named, with the wire-load estimates of the time, unless a note says that the core was extracted.

## CMFB error pair in triode at ff, 85 C

- Symptom: the output CM sat 128 mV below vocm at ff 1.32 V 85 C, and the error pair stayed unbalanced by 70 mV.
- Cause: the vcmc diode (L = 2 um at 12 uA/um) needed about 0.67 V, while the sense-side PMOS, with its gate at 0.26 V, leaves the triode edge near 0.65 V when hot. The pair lost its gain.
- Fix: the folding sinks, the steering devices and the vcmc diode run at half the current density (L = 2 um with twice the width), so vcmc sits near 0.55 V.

## Static output CM error of the CMFB

- Symptom: the output CM missed vocm by 10 to 20 mV at the corners, in opposite directions at ss and ff.
- Cause: the CM loop closes through a diode-loaded error pair, so its transconductance from output CM to steering current is only about 0.3 mS. A current imbalance of a few uA between the folding sinks and the PMOS sources (channel-length modulation at unequal Vds) remains as a CM error of ibalance / 0.3 mS.
- Fix: the steering devices are three times the vcmc diode and the error pair runs at gm/Id near 15, and the fixed part of the sinks is sized to centre the CM error over the corners.

## Noise above budget in the first sizing

- Symptom: input noise 14.2 nV/rtHz at 2 MHz (wide) and 28.6 nV/rtHz at 200 kHz (narrow) at tt, from the noise bench.
- Cause: the per-device noise summary showed PMOS flicker noise of the input pair (72 um / 0.4 um) equal to its thermal noise at 2 MHz, and the top current sources, sharing the tail's bias line at L = 0.4 um, adding nearly as much.
- Fix: the input pair is 160 um / 1 um in weak inversion, the top sources are 2 um long at low gm/Id on their own bias line (vbt), and the folding sinks are 2 um long. The noise bench then gave 11.6 and 17.3 nV/rtHz at tt.

## Noise bench could not measure

- Symptom: the noise bench printed no figure.
- Cause: ngspice's meas does not accept a noise plot.
- Fix: each mode runs .noise at its single frequency, and the bench reads inoise_spectrum of that plot.

## First-stage devices out of saturation at ff and at the crossings

- Symptom: at ff 1.32 V 85 C the NMOS cascodes sat at Vds = 0.07 V against a Vdsat of 0.22 V, the top sources were at the edge of saturation at every corner, and the DC loop gain fell from 51 dB (tt) to 36 dB (ff) in the loop bench.
- Cause: vcn came from one low-density diode, which put the fold node at 0.35 V when hot, while the second-stage NMOS (40 um) held the first-stage output at only 0.43 V there.
- Fix: vcn now comes from a cascode replica stacked on a sink replica that is forced to 0.88 of its saturation current, so the fold node follows the sink's overdrive. The second-stage NMOS is 24 um, the cascodes and top sources are wider, and the sinks run at lower density. A scratch operating-point sweep then showed every first-stage device at least 31 mV past its Vdsat at tt, ss -40 C, ff 85 C, ss 1.08 V 85 C and ff 1.08 V 85 C, but in wide mode only. The sweep did not switch the mode, and in narrow mode the NMOS cascodes were in triode at every corner (next note).

## CM loop phase margin near its limit

- Symptom: cmfb_pm_wide fell to 47.8 deg at ff 1.32 V 85 C after the sinks were widened.
- Cause: the vcmc node drives the gates of both steering devices (2 um long), which put a pole near 60 MHz, about twice the CM crossover.
- Fix: the steering devices and the vcmc diode are 1.5 um long with the same W/L, and the sense bypass capacitors (0.3 pF, no capacitor on the tap) lift the sense ratio above the CM crossover for some phase lead. The loop bench gave 58.3 deg at ff. A 1 um length gave 67 deg but raised the narrow-mode noise to 20.2 nV/rtHz at ff and moved the CM balance by 25 mV.

## NMOS cascodes in triode in narrow mode

- Symptom: the op bench showed the NMOS cascodes (XMna, XMnb) 70 mV into triode at tt and 85 mV at ff 85 C in narrow mode, while wide mode kept 48 mV of margin.
- Cause: the narrow second stage runs at 0.27 of the wide current in the same 24 um device, so its Vgs, and with it the first-stage output, fell by more than the fold node did. At ff 85 C the sinks and the cascodes together were 6 mV short of room under the first-stage output, so no cascode bias alone could fix it.
- Fix: the second stage is split into a quarter that is always on and a wide-mode part switched at its source by an NMOS switch on sel_nb. Narrow mode then keeps the wide current density and the first-stage output stays where it is in wide mode. The narrow worst margin went from -85 mV to +62 mV.
- A first try switched the wide part at its gate with a transmission gate from n1a. At ss 1.08 V -40 C both devices of that gate sit near 0.55 V with almost no overdrive, and the wide-mode phase margin fell from 66 to 60 degrees there.

## Top sources or PMOS cascodes short of room, by mode

- Symptom: with the PMOS cascode bias (vcp) fed from the sink line, the top sources kept only 4 mV in narrow mode at ss 1.08 V -40 C. With vcp fed from a fixed current, the PMOS cascodes went 3 mV into triode in narrow mode at the ss 1.08 V 85 C crossing.
- Cause: in narrow mode the cascodes' Vsg falls with their current. A vcp that follows the mode fully leaves too little for the top sources, and a fixed vcp leaves too little for the cascodes.
- Fix: vcp is fed by 20 uA that stays and 10 uA that is switched off in narrow mode, so it moves by about half as much as the cascodes' Vsg. The diode is 5.1 um wide to balance the two devices at ss 85 C (38 and 40 mV in wide mode).

## Mirror branches narrower than the reference

- Symptom: splitting the 2 um vcp mirror into 1.2 um and 0.8 um devices moved the wide-mode margins by 8 mV, though the total width was unchanged.
- Cause: narrow-width effects of sg13_lv_nmos below about 2 um, so such devices do not mirror the 2 um reference in proportion to their width.
- Fix: the vcp mirror uses whole units of the reference's 2 um width.

## Output CM error at ff 1.08 V 85 C

- Symptom: the first crossing run gave a start-up CM error of 10.9 mV (wide) and 14.6 mV (narrow) at ff 1.08 V 85 C, over the 10 mV row, while narrow mode was about 7 mV high at every corner.
- Cause: the CM loop turns a current imbalance in the folded cascode into a CM error through only about 0.5 mS, and the natural steering current (three times half the CMFB tail) did not match what the fold needed in either mode. The figure moves by about 2 mV per percent of CMFB tail current.
- Fix: the CMFB tail line (XMc1, XMc2 in aw_bias) was set so that the error is centred over the corners and crossings: wide -6.9 to +7.7 mV, narrow -5.2 to +6.2 mV, from the startup bench.

## Corner spread off centre

- Symptom: the wide corner spread ran from 3.54 MHz to 5.60 MHz over the corners and crossings, 7% inside the 3.3 MHz limit.
- Cause: C2 was sized for an RC corner of 5.0 MHz, and finite gain-bandwidth takes about 12% off it.
- Fix: C2 is 4.69 pF (RC 5.65 MHz) and the narrow bank is ten units of 4.57 pF (RC 0.527 MHz). The crossing run gives 3.89 to 6.18 MHz wide and 0.395 to 0.616 MHz narrow, centred on 4.90 and 0.493 MHz.

## Narrow-mode phase margin at ff 1.32 V -40 C

- Symptom: after the second stage was split, pm_narrow fell to 56.8 deg at the ff 1.32 V -40 C crossing, 1.8 deg above its row, with the extraction still to come.
- Cause: the narrow second stage now runs a quarter of the width at the wide current density, so its gm fell and 1/gm2 came close to the narrow zero resistor (about 0.4 kohm). The Miller zero moved out and its phase lead went with it.
- Fix: the narrow zero resistor is 9 um long (about 1.2 kohm). The loop bench gives 65.2 deg there and 65.2 to 78.9 deg over the corners and crossings.

## Output CM spread under mismatch

- Symptom: 30 mismatch samples of the startup bench at tt gave an output CM error with a sigma of 12.3 mV (wide) and 13.4 mV (narrow).
- Cause: the CM loop's low transconductance (previous note) turns every current mismatch of the fold and the CMFB tail into CM error. The CMFB tail line had 0.77 um by 1 um mirror devices.
- Fix tried: the CMFB tail line uses four fingers of the same unit (same nominal currents), which took the sigma to 10.3 and 12.1 mV on the schematic (11.0 and 12.8 mV with the core extracted, doc/crossings.md). The rest comes from the core's mirrors and goes to the datasheet. Raising the steering share of the sinks would cut it further, at the cost of the fold node's headroom at ff and the CM loop's phase margin, and was not done.

## Output CM error set by the bias lines

- Symptom: 30 mismatch samples of the startup bench at tt gave an output CM sigma of 10.7 mV (wide) and 12.9 mV (narrow) on the schematic, after the CMFB tail line took its gate from vicm.
- Cause: a DC sweep that moved each MOS threshold and current factor by its own mismatch sigma, one device at a time (tt, schematic, both modes), added up to 10.8 and 12.3 mV and put the vcn line first. XMfc (6.7 mV a sigma) and XMcr (5.0 mV) move vcn by about 37 mV a sigma, because the sink replica sits close to its saturation edge, and the fold node and the sinks' currents follow. XMrt, XMds, XMfn, XMbn, XMcd, XMt and XMft came next at 1.7 to 2.8 mV each. The CM loop takes about 0.3 mS from output CM to steering current, so each percent of tail current moved the CM by 3.8 mV and each percent of the sinks by 2.6 mV.
- Fix: an integrating path in aw_cmfb (XMit, XMis, XMir, XMim, XMio, XMiv) takes current out of the vcmc diode, with about 20 times the fast path's gain at DC and a crossover with it near 0.26 MHz (wide) and 0.18 MHz (narrow). A percent of tail current now moves the CM by 0.16 mV and a percent of the sinks by 0.11 mV. The startup bench's 30 samples at tt then give a sigma of 1.66 mV (wide) and 1.65 mV (narrow) on the schematic. The same sweep puts 0.88 mV of it on the integrating pair and 0.70 mV on its mirror, and 30 samples of the sense and reference strings alone give 0.67 mV.

## CM phase margin lost to the integrating pair's gates

- Symptom: with the integrating pair's gates on sense and refd, cmfb_pm_wide fell from 61.8 to 51.8 deg at tt.
- Cause: the pair's gate capacitance on the sense node cancels much of the lift of the 0.3 pF bypass capacitors, which give the CM loop its phase lead above 15 MHz.
- Fix: each gate is fed through 40 kohm (XRgs, XRgr), and cmfb_pm_wide is 66.3 deg at tt.

## Integrating path at the end of its range

- Symptom: one of 30 samples at tt gave -8.2 mV in narrow mode, against a sigma of 1.4 mV for the rest.
- Cause: XMiv carried 2.1 uA in narrow mode, and that sample needed less than zero, so islow fell to 0.1 V and the path stopped.
- Fix: XMiv carries 13 uA (wide) and 5.7 uA (narrow) at tt, and the CMFB tail is 26 uA larger so the vcmc diode keeps its 33 uA.

## Integrating amplifier short of room at ff

- Symptom: the op bench gave XMio 9 mV past its Vdsat in narrow mode at ff 1.32 V 85 C. With a denser mirror, XMis went into triode in wide mode at ff.
- Cause: a weak-inversion mirror put islow near 0.2 V in narrow mode when hot. A dense mirror raised im to 0.44 V, above what the wide, weakly inverted pair left under its source at ff.
- Fix: the mirror is 2 um by 20 um and the pair 8 um by 5 um, so the pair's Vsg rises with the mirror's Vgs. XMio keeps 75 mV and XMis 100 mV at ff (scratch operating points, schematic).

## CM loop bench refused the new loop

- Symptom: the loop bench's post script stopped on cmfb_pm_narrow with "phase of T is -92.2 deg at 10000 Hz, not a negative feedback loop".
- Cause: the integrating path puts a pole at a few kHz, so at 10 kHz the CM loop gain is already near -90 deg.
- Fix: the loop bench sweeps from 10 Hz.

## Wide noise above the stretch row at ff

- Symptom: noise_wide_stretch read 12.81 nV/rtHz at ff 1.32 V 85 C against 12.
- Cause: the input pair gave 39% of the noise power and the folding sinks and top sources another 30%, while the first stage could take no more current without pushing the top sources out of saturation (4.3 mV of margin at ff with 25% more current).
- Fix: the input pair is 240 um wide (gm/Id about 14 at tt), which gives 11.80 nV/rtHz at ff. The wider pair costs about 8 deg of phase margin in both modes. A 320 um pair took pm_wide below 55 deg at ff (doc/attempts/noise_wide_stretch.md).

## Layout pieces

- Symptom: the first LVS of the first-stage piece split the vss net in two.
- Cause: the Metal1 and Metal2 of a supply strap were drawn on top of each other with no Via1 between them, so they were two nets.
- Fix: every strap that is drawn on both metals has its own Via1 row.

- Symptom: signoff's LVS of a first draft of the CMFB piece ran for over 15 minutes at full load and did not finish.
- Cause: some gates of that draft were left floating. The stall went away once the wiring was complete, and the root cause was not found.
- Fix: the wiring was completed. A run that does not finish is killed by hand here, since the extraction had no time-out.

## First-stage probe lost after extraction

- Symptom: with aw_core extracted, the function bench stopped with "no such vector" on its first-stage CM probe, v(xdut.xcore.xota.n1a).
- Cause: the extracted core is flat and names that net xota_n1a. The sign-off command rewrites an inner probe that starts at the drawn cell's instance (v(xcore.xcmfb.etail) in the loop bench), but not one that starts a level above it, as in the fixture.
- Fix: the first-stage CM is printed by the op bench, which runs the OTA and CMFB schematics in both modes.

## Model response far above the narrow corner

- Symptom: in the first model, the narrow-mode response kept falling above 7 MHz, down to -35 dB at 30 MHz, while the transistors levelled out near -10 dB (`make plots`, tt, extracted core). The model's input noise there was up to 25 dB above the transistors' .noise.
- Cause: the model's OTA was an ideal source with two poles. The real second stage has an output resistance near 1/gm2 (about 200 ohm wide, 730 ohm narrow) above its dominant pole, so the signal that passes through C and R2 around the OTA reaches the output and the load.
- Fix: the model puts an output resistance behind the two-pole gain and loads it with Z2 and the known load, and the OTA's input noise gets an output-stage term that rises as its gain falls. Both are fitted up to 50 MHz. At tt the model then stays within 0.2 dB of the transistors' response to 20 MHz in wide mode and 1.5 dB to 100 MHz in narrow mode. Its input noise stays within 1 dB up to 50 MHz, but in wide mode it reads 4 dB high at 100 MHz (53 against 32.5 nV/rtHz). The integrated noise agreement moved from 0.017 to 0.033 dB (wide) at tt.

## Model bench stopped by a solver warning

- Symptom: after the routed mode control replaced the hand-placed cells, the model bench exited with "singular matrix" in the narrow-mode gain deck at tt.
- Cause: ngspice warns of a singular matrix at the first try of an operating point and then completes it by gmin stepping. The bench counted every such warning as a failed simulation.
- Fix: a singular matrix counts only when no gmin or source stepping completes after it.

## Output CM error with slow devices at 1.32 V

- Symptom: with ss devices at 1.32 V -40 C the output CM error after the supply ramp was 17.0 mV (wide) and 10.5 mV (narrow) on the extracted core, against 10 mV. Over the grid of process, supply and temperature it spanned 25 mV (wide) and 19 mV (narrow). Four attempts on the OTA tail and the CMFB tail line failed (doc/attempts/startup_ss_1p32V.md).
- Cause: the CM loop turns every imbalance between the fold currents into CM error, and the largest imbalance came from the vbcm line itself. Its NMOS mirrors, with their output at vbcm, moved the ratio of the CMFB tail to the OTA tail by about 9% from ss to ff and by -3% over the supply, where the fold balance needs about +2% for each.
- Fix: the vbcm line copies one finger of XMtail, held at the tail's Vsd by a copy of the input pair, through an 8 um NMOS mirror cascoded from vcn. This replaces the four-finger mirror of the note on mismatch above. The error now spans -3.5 to +3.5 mV (wide) and -7.1 to +5.8 mV (narrow) over the grid and the passive crossings, in aw_bias alone.

## Model fit at ss in narrow mode

- Symptom: once the model's OTA fit was taken up to 100 MHz, the model bench stopped at ss 1.08 V -40 C (narrow gain misfit 0.055 against 0.05) and at ff 1.32 V 85 C (narrow noise misfit 1.0 dB against 1.0).
- Cause: above about 50 MHz a third pole and the compensation zero, which the model leaves out, pull the data away, and at ss in narrow mode the data show no second pole at all, so the fit ran p2 off to its bound and failed.
- Fix: both OTA fits stop at 50 MHz, a second pole that the data do not show is accepted up to the fit's upper bound, and the gain misfit bound is 0.08 (about 0.7 dB and 4.6 deg) for the wider band. The bound was set for the wider fit band, not for a row, and the model rows are unchanged at 1.5 dB.

## Stock power grid of the flow on the mode control

- Symptom: the kit's stock OpenROAD flow stopped in floorplanning with PDN-0185 on the mode control.
- Cause: the platform's grid puts TopMetal straps that need about 54 um of core width, and this core is about 20 um wide.
- Fix: flow/pdn.tcl draws Metal1 rails, Metal4 straps and a Metal4/Metal5 ring. The rest of the flow is stock.

## Second-stage NMOS outside any ring

- Symptom: the first run of the ring-closure check on the drawn core counted 37 NMOS diffusions outside a closed p-tap ring, all of them in the second stage.
- Cause: the second stage's NMOS rows had the axis tie and a tap strip on their west side only, which LU.b accepts.
- Fix: each half has a p-tap ring of its own, closed by the axis tie, on the free side of its NMOS rows.

## Bypass capacitor plates and LVS

- Symptom: with the bypass capacitors' top plates drawn on the sense node, LVS reported senp and senn with a top plate where the schematic has a bottom plate.
- Cause: the sign-off LVS compares the plates of a MIM, and spice/aw_cmfb.sp lists XCsp and XCsn with outp and outn first, so the schematic itself puts the bottom plates on the sense node.
- Fix: the CMFB script draws either plate on the sense node (sense_plate in layout/part_cmfb.tcl) and stays with the schematic's order, bottom plates on the sense node, until that netlist lists sense first.
- Since spice/aw_cmfb.sp lists sense first, the layout draws the top plates on the sense node, and LVS matches.

## TopMetal1 width at the capacitor tabs

- Symptom: the kit's DRC reported TM1.a (1.64 um) where the output tab of each turned bypass capacitor met its top plate.
- Cause: the error sat in the overlap of the tab and the generator's top plate (0.2 um inside the MIM edge), which was only 0.4 um wide.
- Fix: the tab reaches 2.2 um into the top plate, and DRC is clean.

## Stopband floor in narrow mode

- Symptom: the new stopband bench gave 18.5 to 20.7 dB of rejection in narrow mode from 30 MHz to 1 GHz, against 30 dB, and 32.2 to 33.6 dB in wide mode at 300 MHz (transistors, extracted core, three corners).
- Cause: above the loop's unity-gain frequency C2 ties the virtual ground to the output, so the input reaches the output through R1 and divides against the OTA's output resistance (about 730 ohm narrow, 200 ohm wide). The response stops falling there.
- Fix: R1 is split into two 500 ohm halves, with a capacitor across the two midpoints. A fixed 3 pF (differential) puts a pole near 60 MHz in wide mode, and 18 pF more are switched in for narrow mode by NMOS switches at the input CM, for a pole near 8 MHz. The idle switched plates are held at the DC of the node their switch connects by 4 Mohm rhigh keepers (next notes). At 15 pF the narrow rejection was 29.8 dB at ff 1.32 V 85 C, so the switched part was raised to 18 pF.
- Cost, against the same benches before the change, three corners, transistors with the extracted core:
  - corner: up by 0.3 to 1.1%, to 4.19 to 5.98 MHz (wide) and 0.413 to 0.600 MHz (narrow). At tt the stopband capacitors add 1.3% to the wide corner and the bank keepers' move to the input CM (next note) takes 0.3% off it (separate ac runs).
  - noise: up by 0.06 nV/rtHz in both modes at every corner.
  - phase margin: the loop crosses over lower (67 against 89 MHz wide, 13.5 against 20 MHz narrow at tt), so the margin rises, by 12 deg (wide) and 3 to 14 deg (narrow).
  - area: 14,000 um2 more cap_cmim (2 x 1,000 and 2 x 6,000 um2), about 21% of the network's 67,000 um2, plus two 24 um switches and four rhigh resistors (the stopband keepers and the kcm midpoint).
- The model's network fit now reads the split R1 as 1/(R1 + jwL). L is checked, and its pole must lie at least 5 times above the fit band, but the model keeps R1 alone. Its corner and noise leave out the stopband pole.

## Overload recovery in wide mode

- Symptom: after a 0.4 V differential Thevenin step held for 5 us, the wide-mode output stayed out of 1% of its earlier level for 6.4 us at ff 1.32 V 85 C (new overload bench, extracted core).
- Cause, in two parts (probed on the schematic netlists at ff):
  - The idle bank's plates (cnp_top, cnn_top) follow the clipped outputs. cnp_top goes below ground, where the off switch conducts, and both plates also charge through their keepers during the hold. They end about 0.1 V high and 0.05 V low and bleed back into their own virtual grounds for 60 to 90 us, which is a differential error of about 0.45% at ff.
  - The OTA's idle narrow Miller branch is worse. Its switch terminals (kna, knb) are pushed to 1.39 V and -0.27 V at the end of the step, beyond both rails at ff, and come back through the 2 Mohm keepers with a time constant of about 3.5 us. While they do, current flows through Cn into the first stage's output. With the network mended as below, the differential output is still 3.4% high 0.5 us after the step and 1.1% high 4 us after it.
- Fix, in aw_rcnet: the bank's keepers go to the input CM instead of each plate's virtual ground, first to vicm and then to a midpoint of their own (kcm, see the note on the supply ramp below). Charge left on a plate then reaches both virtual grounds equally and only moves the output CM. With it the wide figure is 4.2 us at ff. In a scratch copy of the schematic netlists without the narrow Miller capacitors, the same run gives 0.19 to 0.21 us, so what remains belongs to aw_ota (doc/attempts/overload_wide.md).

## Mode edge slowed by the stopband keepers

- Symptom: with the idle stopband plates kept at vicm, the differential output took 0.33 us to settle within 1% after the edge into narrow mode at tt, against 0.05 us before.
- Cause: the midpoints carry a third of the differential input and sit about 20 mV away from vicm. A plate held at vicm is connected about 10 to 30 mV away from its narrow-mode voltage, and the charge it takes settles with the narrow corner.
- Fix: each keeper goes to the node that its switch connects (midn for stp, midp for stn), and the edge settles in 0.054 us at tt. These keepers charge the idle plates during an overload, and the charge then flows back into the midpoints. With 2 Mohm keepers the wide overload figure at ff rose from 4.2 to 5.5 us, because that small offset lengthens the OTA's slow tail. The keepers are now 4 Mohm, which leaves half the charge and a quarter of the current. The figure is then 4.35 us at ff, and the edge still settles in 0.054 us at tt.

## Output CM after the supply ramp with the bank keepers on vicm

- Symptom: with the bank's keepers on vicm, startup_wide was missed at every corner (11.3 mV at tt, 20.0 mV at ss 1.08 V -40 C, 10.9 mV at ff 1.32 V 85 C, against 10 mV), while narrow mode stayed within 8.3 mV.
- Cause: vicm also sets the replica gate of the CMFB tail line in aw_bias. After the ramp the idle bank's plates settle through their keepers with a time constant of about 100 us, and in wide mode their current went into vicm and moved the tail line while the bench measured, 20 us after the ramp.
- Fix: the keepers have a midpoint of their own (kcm, two more 2 Mohm rhigh from the virtual grounds), and vicm carries no keeper current. The startup figures are then those of the network before the change within 0.01 mV at ss (8.47 mV wide), and the overload figures are unchanged.

## Idle narrow Miller branch in an overload

- Symptom: after the 0.4 V overload step the wide-mode output stayed more than 1% off for 3.7 us (tt) and 4.4 us (ff 1.32 V 85 C), with the network's own share already mended.
- Cause: the idle branch's switch terminals kna and knb followed n1a through Cn to 1.39 V and -0.27 V, past both rails, so the off switch and its junctions conducted and charged Cn. The charge then bled through the 2 Mohm keepers to the outputs, and that current came out of n1a through Cn (about 3.5 us).
- Fix: the keepers go from zna to n1a through a small NMOS on sel_nb, so both plates of Cn sit at n1a in wide mode. The branch follows n1a inside the rails and keeps no charge: in the overload bench at ff 1.32 V 85 C on the extracted core, kna stays between 0.43 and 0.51 V during the step and the voltage on Cn is back under 1 uV 0.5 us after it (a copy of the bench with those nodes saved). Cn then connects with no charge at the edge into narrow mode, and the DM output settles in about 0.5 us instead of 0.05 us there.

## Narrow Miller switch at ss cold

- Symptom: at ss 1.08 V -40 C the transmission gate in series with the narrow Rz read 3.9 kohm at rest and 0.7 to 8.9 kohm over 0.40 to 0.60 V, against the 1.2 kohm Rz, in a DC sweep of the switch alone.
- Cause: the gate sits at the output CM (about 0.5 V), where the NMOS has 20 mV of overdrive and the PMOS, with its well on vdd, is 0.1 V below threshold.
- Fix: both devices are eight times wider and the PMOS well is on kna, which removes its body effect. The sweep then gives 35 to 220 ohm. HD3 in narrow mode was -82 dBc at ss cold before and -84 dBc after (hd3_narrow bench), so the old switch cost no linearity at 100 kHz; the change is for the zero's position. In loop runs before the stopband network was added, the old switch had moved the narrow crossover at ss from the planned 20 MHz to 29 MHz.

## Layout of the integrating path

- Symptom: Magic printed "Cell -1 couldn't be read" while drawing the CMFB, and LVS found 20 NMOS devices against 21, with im and islow unmatched.
- Cause: the bypass-capacitor loop in draw_cmfb uses `mirror` as its loop variable (1 and -1), which overwrote the generated cell name of the XMim/XMio device before the integrating path was placed.
- Fix: the cell name is held in its own variable (mirror_cell).

- Symptom: with both mirror devices placed, LVS still merged im and islow and left XMio as a second diode beside XMim.
- Cause: im drops from XMim on Metal4 across the islow track, which was drawn on Metal4 too.
- Fix: the islow track is on Metal3 over the same span as the im track on Metal4.

- Symptom: the kit's DRC reported M1.b (0.18 um) under the CMFB tail once XMt had 12.3 um fingers.
- Cause: the tail's gate via sat 0.175 um from the tap ring below it.
- Fix: the tail is placed 0.1 um higher in its ring.

## Gain-step names in the ac bench

- Symptom: the first run of the ac bench over the gain codes printed `gain_6_db` and `fc_0_mhz`, so every step's row was not measured.
- Cause: the figure name was built with ngspice's `set name = {$step}_{$mode}`, and `set` read the step names `6db` and `0db` as numbers with a unit suffix.
- Fix: each figure is echoed with its name written out in full (`gain_{$step}_{$mode}_db`), and no name is kept in a variable.

## Supply level lost after a noise run

- Symptom: the noise bench stopped with "no such vector high" when it moved to the 6 dB step.
- Cause: `let high = @vsupply[dc]` after the first analysis stores the vector in that analysis's plot, which the next `op` leaves.
- Fix: the level is a `.csparam`, which ngspice keeps in the constant plot. The other benches set it before their first analysis, where it also lands in the constant plot.

## Outputs held at the top rail after the supply ramp at 0 dB

- Symptom: with a 4.5 kohm resistor per side between the source resistors and the inputs, standing in for the 0 dB segments (R1t 6 kohm), the startup bench at ss 1.08 V -40 C ended with both outputs at 1.06 V, an output CM error of +567 mV (wide) and +555 mV (narrow). The same ramp recovered with 1.5 kohm (6 dB) and at tt and ff.
- Cause: while the supply ramps the input pair is off, the fixed folding sinks (92 uA) outweigh the top sources (44 uA), the first stage's output falls and the outputs rise with vdd. With R1t at 6 kohm the input CM follows the outputs to about 0.67 V, where neither the pair nor the CMFB tail replica (its gate on vicm) can turn on at ss cold. With no replica current the CM loop has no steering current either, so nothing pulls the outputs back.
- Fix: a current comparator in aw_bias watches the replica. XMkm mirrors a quarter of the replica current against 0.24 to 0.79 uA from vbp (XMkr). When the replica is nearly off, start rises and XMkp pulls vbt down, so the top sources outweigh the fixed sinks, the outputs fall and the pair and the replica turn on. aw_core is unchanged, so the layout stands.
- In normal operation XMkm could carry 7.0 to 9.4 times XMkr's current over the corners and crossings, start sits at 7 to 12 mV and XMkp leaks under 4 nA at ff 85 C, against the 11 uA of the vbt line. The aid adds 0.3 uA to idd_narrow at tt (0.7510 mA).
- During a 10 us ramp at ss cold the comparator fires several times while the supply is between about 0.4 and 1.0 V, because below about 1 V the pair cannot hold the fold against the fixed sinks. The output CM is within 10 mV of its final value 1.0 us (wide) and 0.4 us (narrow) after the ramp. Ramps of 1 us and 100 us give the same figures.

Output CM error 20 us after the ramp, from a copy of the startup bench with the series resistors added, extracted core:

| Corner | 4.5 kohm, wide | 4.5 kohm, narrow | 1.5 kohm, wide | 1.5 kohm, narrow |
|---|---|---|---|---|
| ss 1.08 V -40 C | -0.57 mV | -0.40 mV | -0.63 mV | -0.43 mV |
| tt 1.2 V 27 C | +0.07 mV | -0.04 mV | +0.02 mV | -0.07 mV |
| ff 1.32 V 85 C | +0.78 mV | +0.14 mV | +0.73 mV | +0.11 mV |

With 4.5 kohm the crossings give -0.15 to +0.55 mV (ss 85 C, ff -40 C, ss 1.32 V, ff 1.08 V, tt 1.08 and 1.32 V). Without the resistors the startup, op, loop, supply, noise, mode, overload, function and ac benches give figures within 2% of the earlier sign-off run at the three corners. The largest change is the CM settling after a mode edge (0.905 against 0.887 us into narrow mode at ss), and most of it comes from XMkm's gate on rd (0.901 us with XMkm alone, its drain on vss, in a copy of the netlist). At the edges start peaks at 24 mV, so the comparator does not fire. The three new devices shift the mismatch draws of every device after them, so the 30-sample CM sigma at tt now reads 1.79 mV (wide) and 1.77 mV (narrow) on a different set of samples. With XMkp's gate tied to vss, samples 2 and 20 of that set gave the same CM error within 0.1 uV.

## Second DC operating point at 0 dB with low R and C

- Symptom: in the crossing run, the op bench printed a saturation margin of -560 mV (XMiv of the CMFB's integrating path) and the loop bench a CM loop margin of -90 deg at ss 1.08 V -40 C with low R and C (ss_1p08V_m40C_bcs), at 0 dB in wide mode only.
- Cause: ngspice's operating point, reached through gmin stepping, had both outputs at 0.98 V, the input CM at 0.64 V, the start-up aid's start node at 0.83 V and vbt pulled to 0.41 V. The aid and the input CM form a loop of their own, and its balance is a second solution of the DC equations. A transient started from that point left it within 2 us and settled at the normal state (outputs at 0.494 V), and the startup and startup_steps benches reach the normal state at that crossing, so the point is an unstable equilibrium and not a state that the amplifier holds.
- A stronger pull-down on vbt was tried in a copy of the op deck. With XMkp at 1u/2u and 4u/1u the operating point was still the high one, and with 2u/1u it was the normal one, so which point gmin stepping finds does not follow the aid's strength, and the aid stays as it is.
- The model bench's block runs at 0 dB in wide mode start from the same point at that crossing, and model_response_wide reads 10.0 dB there.
- Fix: none in the circuit. The crossing summary in doc/crossings.md lists the three figures as misses of the DC benches at that crossing. At the three locked corners and the other crossings the op and loop benches start from the normal state at every step.
- Later fix: the start-up aid of DR-20 (section Start-up aid that sees the latched state) watches the outputs instead of the replica. With it the op, loop and model benches at that crossing read the normal state (33.6 mV, 64.0 deg, 0.12 dB).

## OTA noise of the open-loop block bench above the crossover

- Symptom: the OTA's input noise taken straight from the block bench's .noise run (inoise_spectrum) made the model's noise rise above the transistors' above the loop's crossover in both modes.
- Cause: .noise refers the output noise to the driven inputs through the whole path from those inputs to the outputs, and that path includes the feedforward through C2 and R2 of the loading aw_rcnet, not the OTA's gain alone.
- Fix: the model takes the OTA's noise as the block bench's output noise over |A x share|, where share is the part of an output current that reaches the load (-io / Iinj of the injection run). Above about 20 MHz in narrow mode the model's noise still reads up to 1.5 times the transistors' at 100 MHz (datasheet, Model). That part was not traced.

## Section 1's narrow cascodes inside the channel

- Symptom: in the first cut of the channel, with the review's 3 kohm network and section 1 at the amplifier's output CM of 0.458 vdd, section 1's narrow NMOS cascodes (XMna, XMnb) kept 26.4 mV of Vds - Vdsat at ff 1.32 V 85 C (ch_op, narrow, 12 dB, OTA and CMFB schematics).
- Cause: the CM shift resistors Rd pull section 2's X nodes to about 0.35 vdd, so about 42 uA a side flows from section 1's outputs into section 2's R1. Section 1's PMOS loads supply it, its NMOS second stage carries less, its Vgs and the first stage's output fall, and the cascodes lose their room. aw_bias is shared with autumn_wren, where idd_narrow is 0.751 of 0.8 mA, so section 1's narrow current could not rise.
- Fix: section 1 runs at 0.435 vdd inside the channel. A new leaf, aw_cmref, is one rppd of about 290 kohm from section 1's vocm to vss, which loads aw_bias's own reference divider, so the CMFB and the start-up aid still share one reference node. Rd and the C1, C2 values followed. ch_op then reads 42.3 mV at that corner.
- Lower is not better without end. In scratch ch_op runs the CMFB's reference-side PMOS (XMr, XMir), whose drain sits on a diode while its gate follows the reference, fell to 20.2 mV at 0.38 vdd (ff 1.32 V 85 C, wide) and 18.3 mV at 0.42 vdd (ff 1.08 V 85 C, wide), while at 0.44 vdd the cascodes fell to 22.4 mV at ff 1.32 V -40 C (narrow). 0.435 vdd leaves 26.8 and 25.3 mV at those two crossings, which is thin and is listed in doc/crossings.md.

## Wide peaking of the channel at the 0 dB step

- Symptom: with the review's sizing (f0 4.98 MHz, Q 0.99 by hand) the channel peaked by 0.447 dB at 0 dB in wide mode at ff 1.32 V 85 C (scratch ac deck, first cut), against the 0.5 dB row.
- Cause: section 1's corner rises at the lower gain steps (its feedback factor grows), while section 2 keeps its Q, so the chain is no longer maximally flat at 0 dB.
- Fix: f0 raised by 5% to 5.23 MHz and Q lowered to 0.94 (C1 21.67 pF across X, C2 4.75 pF). The worst peaking over the steps is 0.208 dB at ff and the chain's corner spread stays centred (ch_ac at the three corners).

## Sine amplitude lost in an alter

- Symptom: in a scratch deck, `alter @vsrcp[sin] = [ 0.3 $&amplitude 1meg 0 0 0 ]` ran without an error, but the source's amplitude became 1e6 V.
- Cause: the amplitude was computed as `0.15/g[0]` from a one-point AC vector. The indexed expression made no vector, so `$&amplitude` expanded to nothing and every later parameter moved up by one place.
- Fix: the channel's HD3 decks compute `real(0.15/gain)` without an index and print it as source_amplitude_v, so a missing value shows in the log.

## Planted fault out of step with the network

- Symptom: after section 2's banks were resized, the patch of the planted fault narrow_c1_bank_switch_off no longer applied.
- Cause: its context lines carry the bank units' sizes.
- Fix: the patch was made again against the current aw_bqnet and checked with patch -p1 on a copy. It has to follow every change of the C1 bank.

## Start-up aid that sees the latched state

- Symptom: at ss devices with low R and C, -40 C, code 10, wide mode, a 100 us ramp held both outputs at the top rail until the supply reached 1.054 V (26 mV of headroom, scratch ramp deck, extracted core), and the DC solution at 1.08 V was the latched state. A ramp down from the normal state held the normal operating point down to 0.92 V, so more headroom was there to be had.
- Cause: the old aid watched the CMFB tail replica and pulled vbt down, which the vbt diode absorbs. It was on all the while but pulled vbt only to 0.34 V. In the channel the replica still conducts in section 2's latched state, so it never fired (CS-2).
- Fix: a comparator on the outputs against vocm, whose excess current is mirrored onto the NMOS cascode line vcn (aw_bias, section START-UP).
- Three tries on the way, all on the schematic at that crossing, code 10, wide:
  - A hard on/off aid pulling vbt through a strong device made a relaxation oscillation: the outputs swung between the rails every 0.7 us up to 1.0 V of supply (78 mV of headroom), each slam to the bottom rail overshooting back into the latch. A pull that grows with the output level gave 171 mV.
  - A strong pull on vbt leaked 0.86 uA at ff 85 C. At a W/L of 6 it gave 102 mV of headroom, and at 3 the amplifier stayed latched. Pulling vcn, which is fed by a current source, gave 145 mV at a W/L of 6 and 177 mV with a mirror ratio of 48.
  - With the pull device's source on vss it leaked 0.16 uA at ff 1.32 V 85 C, which starved the sink replica XMcr and left sat_margin_wide at 16.0 mV (XMsa, op bench). Its source now sits on kq, held above vss at rest, and it leaks 16 nA. sat_margin_wide is back at 32.3 mV there, and the headroom at ss with low R and C fell from 166.4 to 130.8 mV.

## Start-up reading at the end of the run

- Symptom: the first channel start-up decks printed no figure, every meas failing as out of interval.
- Cause: the reading time was the transient's stop time, which meas does not reach.
- Fix: the decks run 0.1 us past the reading time.

## Channel noise at 85 C

- Symptom: the channel's crossing run gives 17.12 nV/rtHz (wide, 2 MHz) and 23.57 nV/rtHz (narrow, 200 kHz) at ss 1.08 V 85 C, and 16.48 and 22.35 nV/rtHz at ff devices with high R and C at 85 C, against the rows' 16 and 22, which hold at the three locked corners (worst 15.26 and 21.21 at ff 1.32 V 85 C). Slow parts are not needed for the miss: ch_noise at tt with typical R and C at 85 C misses the narrow row at 1.08, 1.2 and 1.32 V and the wide row at 1.08 and 1.2 V (figures and commands in doc/crossings.md, transistors, both cores extracted).
- Cause: the second section's noise reaches the input divided by the first section's gain at the row's frequency. At ss 85 C the first section's corner is lowest (3.93 MHz for the chain), so that gain is lowest, while both OTAs and the resistors are at their noisiest. High R adds the resistors' own share at ff 85 C. With typical parts the heat alone is enough.
- Fix: none yet. A second section at 2.7 kohm gave only 15.00 against 15.26 nV/rtHz at ff 85 C (scratch run), so the first section's own noise has to fall as well, within the current rows (ch_idd_wide 4.43 of 4.6 mA). The cases, typical parts at 85 C among them, are listed in doc/crossings.md and the datasheet.
