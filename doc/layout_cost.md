# Cost of the layout

The core's rows on the schematic netlist of aw_core (with its wire-load estimates removed, as it is drawn) and on the netlist extracted from its layout (capacitance only), with the other blocks as schematics. From `make layout-cost` (`signoff sim ... --schematic` against the same run without it), no mismatch.

| Figure | tt sch. | tt ext. | ss_1p08V_m40C sch. | ss_1p08V_m40C ext. | ff_1p32V_85C sch. | ff_1p32V_85C ext. |
|---|---|---|---|---|---|---|
| Gain, wide (dB) | 12 | 12 | 12.25 | 12.25 | 11.7 | 11.7 |
| Gain, narrow (dB) | 12 | 12 | 12.25 | 12.25 | 11.71 | 11.71 |
| Corner, wide (MHz) | 4.916 | 4.916 | 4.157 | 4.156 | 5.917 | 5.917 |
| Corner, narrow (MHz) | 0.492 | 0.4919 | 0.4115 | 0.4115 | 0.5968 | 0.5967 |
| Noise at 2 MHz, wide (nV/rtHz) | 11.72 | 11.72 | 10.29 | 10.29 | 12.81 | 12.81 |
| Noise at 200 kHz, narrow (nV/rtHz) | 17.45 | 17.45 | 15.21 | 15.21 | 19.05 | 19.05 |
| Phase margin, wide (deg) | 70.31 | 69.62 | 73.05 | 72.24 | 67.52 | 66.98 |
| Phase margin, narrow (deg) | 71.84 | 71.37 | 75.5 | 74.5 | 67.98 | 67.58 |
| CM loop phase margin, wide (deg) | 61.84 | 59.67 | 64.07 | 61.86 | 59.05 | 56.96 |
| CM loop phase margin, narrow (deg) | 78.99 | 77.78 | 88.01 | 86.76 | 75.23 | 74.02 |

## Drawn core

The drawn core is 240.32 um by 104.4 um (25,089 um2), and 12.0% of that box lies outside the three pieces. The table gives the wiring capacitance of each differential pair in the netlist that `signoff extract` writes, couplings included and resistor bodies left where Magic puts them (`make extraction-gaps`).

| Pair | Nets | First (fF) | Second (fF) | Difference |
|---|---|---|---|---|
| Outputs | outp, outn | 36.60 | 36.80 | -0.5% |
| CMFB sense inputs | senp, senn | 8.06 | 8.05 | +0.1% |
| CMFB pair gates | xcmfb_sense, xcmfb_refd | 23.90 | 10.22 | +80.2% |
| Virtual grounds | vgp, vgn | 39.92 | 40.40 | -1.2% |
| Folding nodes | xota_fa, xota_fb | 39.23 | 39.41 | -0.5% |
| First-stage outputs | xota_n1a, xota_n1b | 35.61 | 35.96 | -1.0% |
| Load cascode sources | xota_ta, xota_tb | 12.30 | 12.27 | +0.3% |
| Wide Miller zero | xota_zwa, xota_zwb | 22.18 | 22.13 | +0.2% |
| Narrow Miller zero | xota_zna, xota_znb | 22.67 | 22.57 | +0.4% |
| Narrow Miller switch | xota_kna, xota_knb | 17.33 | 17.17 | +0.9% |
| Second-stage switches | xota_swa, xota_swb | 16.05 | 16.05 | +0.0% |

## Extraction gaps

Magic's netlist keeps each rppd and rhigh body as a floating node of its own. In the run below 294 fF of the 1,017 fF of wiring sits on 74 bodies, and no n-well has a junction capacitance. `make extraction-gaps` folds each body's capacitance, half to each end of its resistor, adds a zero-bias n-well estimate on every well that is not on vdd, and runs the loop bench on that netlist (`build/extraction_gaps/aw_core.spice`) against the plain extracted one. The well figures are 70.13 aF/um2 and 471.3 aF/um, from the outer junction of the isolation box (model doutcaparea_mod of ddnwpsub) in the kit's ngspice diode library, because the kit has no model of a plain n-well. They overstate the capacitance at the wells' reverse bias.

| Well net | Area (um2) | Edge (um) | Estimate (fF) |
|---|---|---|---|
| xcmfb_etail | 307 | 71 | 54.9 |
| xota_ptail | 1375 | 149 | 166.9 |

| Figure | tt ext. | tt folded | ss_1p08V_m40C ext. | ss_1p08V_m40C folded | ff_1p32V_85C ext. | ff_1p32V_85C folded | Worst change |
|---|---|---|---|---|---|---|---|
| Phase margin, wide (deg) | 69.62 | 69.58 | 72.24 | 72.19 | 66.98 | 66.96 | -0.05 |
| Phase margin, narrow (deg) | 71.37 | 71.34 | 74.5 | 74.43 | 67.58 | 67.57 | -0.07 |
| CM loop phase margin, wide (deg) | 59.67 | 59.02 | 61.86 | 61.2 | 56.96 | 56.06 | -0.89 |
| CM loop phase margin, narrow (deg) | 77.78 | 76.47 | 86.76 | 85.4 | 74.02 | 72.76 | -1.36 |

## Bypass capacitor plates

The CMFB's bypass capacitors still have their bottom plates on the sense node, because `spice/aw_cmfb.sp` lists outp and outn first on XCsp and XCsn and the sign-off LVS compares the plates of a MIM. The CMFB script draws the other order from one setting (sense_plate in `layout/part_cmfb.tcl`). In a copy with that setting and the two capacitor lines reversed in the schematic, DRC and LVS were clean and the sense node's wiring fell from 23.9 to 23.0 fF against 10.2 fF on refd. Most of the difference between the two gates is the track that joins the two capacitors to the sense node over the strings. No bench was run on that copy.
