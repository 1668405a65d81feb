# Cost of the layout

The core's rows on the schematic netlist of aw_core (with its wire-load estimates removed, as it is drawn) and on the netlist extracted from its layout (capacitance only), with the other blocks as schematics. From `make layout-cost` (`signoff sim ... --schematic` against the same run without it), no mismatch.

| Figure | tt sch. | tt ext. | ss_1p08V_m40C sch. | ss_1p08V_m40C ext. | ff_1p32V_85C sch. | ff_1p32V_85C ext. |
|---|---|---|---|---|---|---|
| Gain, wide (dB) | 12 | 12 | 12.25 | 12.25 | 11.7 | 11.7 |
| Gain, narrow (dB) | 12 | 12 | 12.25 | 12.25 | 11.71 | 11.71 |
| Corner, wide (MHz) | 4.916 | 4.915 | 4.156 | 4.156 | 5.917 | 5.917 |
| Corner, narrow (MHz) | 0.492 | 0.4919 | 0.4114 | 0.4114 | 0.5968 | 0.5967 |
| Noise at 2 MHz, wide (nV/rtHz) | 11.71 | 11.71 | 10.28 | 10.28 | 12.8 | 12.8 |
| Noise at 200 kHz, narrow (nV/rtHz) | 17.44 | 17.44 | 15.2 | 15.2 | 19.04 | 19.04 |
| Phase margin, wide (deg) | 70.28 | 69.54 | 73.03 | 72.17 | 67.47 | 66.89 |
| Phase margin, narrow (deg) | 71.91 | 71.4 | 73.92 | 72.88 | 68.03 | 67.59 |
| CM loop phase margin, wide (deg) | 61.84 | 60.4 | 63.67 | 62.2 | 59.17 | 57.79 |
| CM loop phase margin, narrow (deg) | 79.6 | 78.7 | 89.82 | 88.87 | 75.77 | 74.9 |

## Extraction gaps

Magic's netlist keeps each rppd and rhigh body as a floating node of its own. In the run below 294 fF of the 1000 fF of wiring sits on 74 bodies, and no n-well has a junction capacitance. `make extraction-gaps` folds each body's capacitance, half to each end of its resistor, adds a zero-bias n-well estimate on every well that is not on vdd, and runs the loop bench on that netlist (`build/extraction_gaps/aw_core.spice`) against the plain extracted one. The well figures are 70.13 aF/um2 and 471.3 aF/um, from the outer junction of the isolation box (model doutcaparea_mod of ddnwpsub) in the kit's ngspice diode library, because the kit has no model of a plain n-well. They overstate the capacitance at the wells' reverse bias.

| Well net | Area (um2) | Edge (um) | Estimate (fF) |
|---|---|---|---|
| xcmfb_etail | 307 | 71 | 54.9 |
| xota_ptail | 1375 | 149 | 166.9 |

| Figure | tt ext. | tt folded | ss_1p08V_m40C ext. | ss_1p08V_m40C folded | ff_1p32V_85C ext. | ff_1p32V_85C folded | Worst change |
|---|---|---|---|---|---|---|---|
| Phase margin, wide (deg) | 69.56 | 69.52 | 72.18 | 72.13 | 66.92 | 66.9 | -0.05 |
| Phase margin, narrow (deg) | 71.32 | 71.29 | 74.45 | 74.39 | 67.53 | 67.52 | -0.07 |
| CM loop phase margin, wide (deg) | 60.43 | 59.78 | 62.63 | 61.97 | 57.69 | 56.81 | -0.88 |
| CM loop phase margin, narrow (deg) | 78.1 | 76.79 | 87.08 | 85.71 | 74.35 | 73.09 | -1.36 |
