# Overload recovery in wide mode

Row overload_wide (at most 0.5 us). A 0.4 V differential Thevenin step is held for 5 us with 10 ns edges, on a 25 mV differential input, and the figure is the time from the end of the return edge until the differential output stays within 1% of its level before the step (overload bench, `benches/overload_post.py`).

## Analysis

The output clips at about 1.1 Vppd during the step. Every idle capacitor whose plate follows an output is pushed far from its held voltage, and charge that is left on it after the step flows back through its 2 Mohm keeper for tens of us. Two such branches exist in wide mode:

- the narrow bank in aw_rcnet (cnp_top and cnn_top), whose keepers went to each plate's own virtual ground, so that the residual charge entered the loop as a differential current of about 0.45% of the output level at ff 1.32 V 85 C
- the narrow Miller branch in aw_ota (Cn, Rzn, switch XSna/XPna, keepers XKna/XKnb to the outputs), whose switch terminals kna and knb reach 1.39 V and -0.27 V at ff, beyond both rails, and come back with a time constant of about 3.5 us while their current runs through Cn into the first stage's output

## Attempts

Figures from `signoff sim signoff/autumn_wren.toml overload`, transistors with the extracted core, unless a scratch copy is named. The scratch copies were runs of the schematic netlists (`--schematic`) outside the project.

1. Bank keepers to the input CM instead of each plate's virtual ground. The residual charge then reaches both virtual grounds equally and moves only the output CM. Wide figure at ff: 6.43 us before, 4.21 us after. At tt 4.13 us before and 3.61 us after, at ss 0.33 us both. The keepers first went to vicm, which broke startup_wide (doc/design_notes.md), and now go to a midpoint of their own (kcm) with the same overload figures.
2. Stopband keepers. The idle stopband plates added with the same change were first kept at the input CM too (4.21 us at ff), but then slowed the edge into narrow mode from 0.05 to 0.33 us at tt (doc/design_notes.md). Kept at the DC of the node that their switch connects, with 2 Mohm, the edge was fast again but the wide figure at ff rose to 5.47 us. With 4 Mohm keepers it is 4.35 us at ff and the edge stays at 0.054 us. The design keeps 4 Mohm.
3. The OTA's share. A scratch copy with the narrow Miller capacitors XCna and XCnb left out of aw_ota (which removes the branch from the wide-mode loop) gives 0.19 us at ff and 0.22 us at tt with the network of attempt 2. With the OTA as it is, a scratch run with the network of attempt 1 gives 4.22 us at ff, and kna and knb still hold the differential output 3.4% high 0.5 us after the step and 1.1% high 4 us after it.

## Result

The network's own part is mended: without the OTA's idle Miller branch the row would be met with more than 0.28 us of room at ff and tt. The rest lies in aw_ota, whose idle narrow Miller branch needs the same care (its switch's terminals kept inside the rails during an overload, or its keepers taken to a node where the residual charge does no harm). Until then the row stays in signoff/pending with its best figure.

## Fix in the OTA

4. The idle narrow Miller branch is held with both plates of Cn at n1a. The 2 Mohm keepers from kna and knb to the outputs are replaced by a 2 um NMOS from zna to n1a (znb to n1b) with its gate on sel_nb. In an overload n1a swings rail to rail and zna and kna follow it inside the rails, so the off switch never conducts and no charge is left on Cn. The keeper's current closes through Cn itself, so it does not enter n1a either. With the network of attempt 2, the schematic gives 0.21 us (tt), 0.25 us (ss_1p08V_m40C) and 0.18 us (ff_1p32V_85C) from `signoff sim signoff/autumn_wren.toml overload --schematic`, and the row is met. The cost is at the edge into narrow mode: Cn now connects with no charge instead of the output's DC less n1a's, and the DM settling into narrow mode takes 0.39 to 0.51 us instead of 0.03 to 0.07 us, against the 5 us row.

The figures above were taken from 15.02 us, 10 ns after the end of the return edge. The bench now measures from the end of the edge (15.01 us), which adds 0.01 us to each of them; the sign-off run named in the README gives the present figures.
