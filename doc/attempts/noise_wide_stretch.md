# Wide-mode noise at 2 MHz

Stretch row noise_wide_stretch (at most 12 nV/rtHz at 2 MHz in wide mode, every corner). With the integrating path in the CMFB the noise bench gave 12.81 nV/rtHz at ff 1.32 V 85 C, 11.72 at tt and 10.29 at ss 1.08 V -40 C. The row gates nothing, and a change is kept only if every other row still holds.

## Analysis

ngspice's per-device noise listing at ff 1.32 V 85 C (noise bench deck, schematic) splits the 12.81 nV/rtHz as follows, as input-referred power:

| Source | Share | Per device (nV/rtHz) |
|---|---|---|
| Input pair XMinp, XMinn | 39% | 5.64 (channel 4.71, induced gate 2.44, flicker 1.91) |
| R1 (aw_rcnet) | 22% | 4.24 |
| Steering sinks XMca, XMcb | 11% | 3.00 |
| Top sources XMta, XMtb | 10% | 2.89 |
| Fixed sinks XMsa, XMsb | 9% | 2.75 |
| R2 (aw_rcnet) | 9% | 2.69 |

The row needs 12% less noise power. The resistors are fixed by the network, so the OTA's part (113.8 of 164.2 nV^2/Hz) must fall by 18%. The loads' thermal noise goes with their gm over the square of the pair's gm, so both more pair current and more pair gm/Id help.

## Attempts

Every figure is from the benches on the schematic netlists (the drawn core predates these changes), with `signoff sim signoff/autumn_wren.toml BENCH --corner CORNER --schematic`.

1. First-stage current 25% higher in wide mode only. XMp2 in aw_bias went from 3 um to 4.2 um, which scales the tail, the sink, cascode, top-source and CMFB lines together and leaves narrow mode and the drawn core alone.
   - Noise: 12.32 (ff), 11.27 (tt), 9.91 (ss) nV/rtHz. Not met at ff.
   - Cost: idd_wide 2.37 mA at tt (from 2.20), pm_wide 64.2 deg and cmfb_pm_wide 61.3 deg at ff. The top sources XMta and XMtb lost their room, and sat_margin_wide fell to 4.3 mV at ff, 6.8 mV at tt and 10.1 mV at ss (row at least 25 mV). Dropped.
2. Input pair of twice the width, 320 um by 1 um (ng = 32), same current.
   - Noise: 11.23 (ff), 10.29 (tt), 9.04 (ss) nV/rtHz. Met, and noise_narrow fell to 16.05 at ff.
   - Cost: pm_wide 53.97 deg at ff, below its 55 deg row, and pm_narrow 56.2 deg. The pair's drain capacitance lowers the fold node's pole. 320 um2 more gate area in the pair. Dropped.
3. Input pair of 240 um by 1 um (ng = 24), same current, gm/Id from about 12 to 13.8 at tt.
   - Noise: 11.80 (ff), 10.81 (tt), 9.49 (ss) nV/rtHz. Met at every corner. noise_narrow is 17.13 at ff (from 19.05).
   - Cost: no current. 160 um2 more gate area in the common-centroid pair, which the layout must follow. pm_wide 62.3 / 65.2 / 59.4 deg and pm_narrow 65.5 / 63.7 / 61.4 deg at tt / ss / ff (from 70.3 / 73.0 / 67.5 and 71.8 / 74.5 / 67.9). At the ff 1.32 V -40 C crossing pm_wide is 57.9 deg and pm_narrow 57.7 deg (66.1 and 65.5 deg with the 160 um pair). The CM loop keeps 62.6 deg at worst and the output CM sigma is unchanged (1.66 and 1.65 mV at tt). Every other row holds at the three corners, and offset_sigma falls from 0.73 to 0.62 mV.

## Result

Attempt 3 meets the row at the three locked corners on the schematic, and the design keeps it in a change of its own. Its price is phase margin: about 8 deg at ff, and only 2.7 deg above the 55 deg row at the ff 1.32 V -40 C crossing before the extraction's 0.4 to 1.0 deg and any PM that a stopband network takes. If that margin is needed elsewhere, the change is reverted alone and the row goes back to 12.8 nV/rtHz.
