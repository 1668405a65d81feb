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
