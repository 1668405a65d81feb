# Cost of the layout

The core's rows on the schematic netlist of aw_core (with its wire-load estimates removed, as it is drawn) and on the netlist extracted from its layout (capacitance only), with the other blocks as schematics. From `make layout-cost` (`signoff sim ... --schematic` against the same run without it), no mismatch.

| Figure | tt sch. | tt ext. | ss_1p08V_m40C sch. | ss_1p08V_m40C ext. | ff_1p32V_85C sch. | ff_1p32V_85C ext. |
|---|---|---|---|---|---|---|
| Gain, wide (dB) | 12.03 | 12.03 | 12.28 | 12.28 | 11.73 | 11.73 |
| Gain, narrow (dB) | 12.01 | 12.01 | 12.26 | 12.26 | 11.72 | 11.72 |
| Corner, wide (MHz) | 5.074 | 5.056 | 4.274 | 4.262 | 6.144 | 6.117 |
| Corner, narrow (MHz) | 0.4978 | 0.4978 | 0.4161 | 0.4161 | 0.6049 | 0.6048 |
| Noise at 2 MHz, wide (nV/rtHz) | 10.86 | 10.86 | 9.541 | 9.541 | 11.85 | 11.85 |
| Noise at 200 kHz, narrow (nV/rtHz) | 15.7 | 15.7 | 13.65 | 13.65 | 17.19 | 17.19 |
| Phase margin, wide (deg) | 74.78 | 74.33 | 76.97 | 76.2 | 72.08 | 72.09 |
| Phase margin, narrow (deg) | 69.24 | 68.74 | 72.71 | 72.11 | 66.48 | 66.03 |
| CM loop phase margin, wide (deg) | 66.09 | 65.27 | 68.68 | 67.74 | 62.57 | 61.81 |
| CM loop phase margin, narrow (deg) | 72.47 | 70.64 | 75.68 | 73.81 | 69 | 67.16 |

## Drawn core

The drawn core is 270.82 um by 104.4 um (28,274 um2), and 12.0% of that box lies outside the three pieces. The table gives the wiring capacitance of each differential pair in the netlist that `signoff extract` writes, couplings included and resistor bodies left where Magic puts them (`make extraction-gaps`).

| Pair | Nets | First (fF) | Second (fF) | Difference |
|---|---|---|---|---|
| Outputs | outp, outn | 85.17 | 85.06 | +0.1% |
| CMFB sense inputs | senp, senn | 9.55 | 9.55 | +0.0% |
| CMFB pair gates | xcmfb_sense, xcmfb_refd | 25.23 | 12.33 | +68.7% |
| Integrating pair gates | xcmfb_gs, xcmfb_gr | 21.99 | 20.02 | +9.4% |
| Integrating pair drains | xcmfb_im, xcmfb_islow | 21.87 | 50.07 | -78.4% |
| Virtual grounds | vgp, vgn | 57.52 | 57.83 | -0.5% |
| Folding nodes | xota_fa, xota_fb | 50.46 | 50.66 | -0.4% |
| First-stage outputs | xota_n1a, xota_n1b | 42.88 | 43.24 | -0.8% |
| Load cascode sources | xota_ta, xota_tb | 12.30 | 12.27 | +0.3% |
| Wide Miller zero | xota_zwa, xota_zwb | 25.61 | 25.59 | +0.1% |
| Narrow Miller zero | xota_zna, xota_znb | 24.56 | 24.47 | +0.4% |
| Narrow Miller switch | xota_kna, xota_knb | 63.15 | 62.40 | +1.2% |
| Second-stage switches | xota_swa, xota_swb | 16.36 | 16.36 | +0.0% |

## Extraction gaps

Magic's netlist keeps each rppd and rhigh body as a floating node of its own. In the run below 192 fF of the 1,226 fF of wiring sits on 40 bodies, and no n-well has a junction capacitance. `make extraction-gaps` folds each body's capacitance, half to each end of its resistor, adds a zero-bias n-well estimate on every well that is not on vdd, and runs the loop bench on that netlist (`build/extraction_gaps/aw_core.spice`) against the plain extracted one. The well figures are 70.13 aF/um2 and 471.3 aF/um, from the outer junction of the isolation box (model doutcaparea_mod of ddnwpsub) in the kit's ngspice diode library, because the kit has no model of a plain n-well. They overstate the capacitance at the wells' reverse bias.

| Well net | Area (um2) | Edge (um) | Estimate (fF) |
|---|---|---|---|
| xcmfb_etail | 307 | 71 | 54.9 |
| xcmfb_itail | 320 | 84 | 62.2 |
| xota_kna | 229 | 61 | 44.8 |
| xota_knb | 229 | 61 | 44.8 |
| xota_ptail | 1738 | 171 | 202.7 |

| Figure | tt ext. | tt folded | ss_1p08V_m40C ext. | ss_1p08V_m40C folded | ff_1p32V_85C ext. | ff_1p32V_85C folded | Worst change |
|---|---|---|---|---|---|---|---|
| Phase margin, wide (deg) | 74.33 | 74.13 | 76.21 | 75.97 | 72.09 | 71.94 | -0.24 |
| Phase margin, narrow (deg) | 68.78 | 68.7 | 72.15 | 72.08 | 66.06 | 65.98 | -0.08 |
| CM loop phase margin, wide (deg) | 65.3 | 65.71 | 67.75 | 68.39 | 61.84 | 61.96 | +0.11 |
| CM loop phase margin, narrow (deg) | 70.62 | 68.97 | 73.76 | 72.04 | 67.16 | 65.55 | -1.72 |

## Bypass capacitor plates

The CMFB's bypass capacitors have their top plates on the sense node, as `spice/aw_cmfb.sp` lists them, and the sense track runs on TopMetal1. The sense node carries 25.2 fF of wiring against 12.3 fF on refd. Most of that difference is the track that joins the two capacitors to the sense node over the strings.

## Integrating path

The integrating path of the CMFB is drawn in a band beyond the CMFB's supply strap, closed by a ground strap of its own, and this band makes the core 30.5 um wider. The slow pair is placed A B B A with its gate tracks and drain tracks each over one span, and its gate resistors are ten 30.7 um segments with gs and gr rows alternating. gs carries 2.0 fF more than gr, because its feed leaves the east end of the resistors one track further out. islow carries 28 fF more than im. It is the only one of the two that reaches XMiv's gates, and 28 fF is about 1% of XMiv's 2.7 pF gate, which is the integrating capacitor.
