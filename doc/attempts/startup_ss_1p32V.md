# Output CM error with slow devices at 1.32 V

Rows startup_wide_ss_1p32V and startup_narrow_ss_1p32V (at most 10 mV, ss devices at 1.32 V -40 C). The locked corners pair ss with 1.08 V, so the case was found by a design review by simulation over a 27-point grid of process, supply and temperature, and kept as two rows of the configuration's own.

## Analysis

The CM loop turns any current imbalance in the folded cascode into output CM error through about 0.45 mS (the CMFB pair's gm times the tap ratio and the steering mirror ratio). A 1% change of the CMFB tail moves the error by about 2 mV. The imbalance has two parts:

- The OTA tail sits near its saturation edge (0.20 V of Vsd at ss 1.08 V -40 C, 0.41 V at 1.32 V), so its current rises by about 19% over the supply range against about 10% for the steering current. The error moves by about -40 mV/V of supply.
- The CMFB tail's ratio to the OTA tail moves by about 8% from ss to ff (operating-point listing at 1.2 V 27 C: 0.224, 0.233 and 0.242), partly offset by the top sources' ratio to the tail (0.154, 0.159 and 0.164).

Over the grid and the passive crossings the error spans about 25 mV (wide) and 19 mV (narrow). No centring fits that within +/-10 mV. Every figure below is from the startup bench on the schematic netlists, run by `signoff sim crossings/crossings.toml startup` over the grid (ss, tt, ff at 1.08 and 1.32 V, -40 and 85 C, and the two passive crossings).

## Attempts

1. Replica reference for the OTA tail: the tail line's diode (XMbp) stacked on a replica of the input pair whose gate sits at a 0.29 vdd tap of the Vocm divider, so that the reference sees the tail's Vsd. The supply dependence went (ss -40 C: -27.6 mV at 1.08 V, -25.8 mV at 1.32 V), but the process spread grew to -27.6 to +2.9 mV (wide), because the sink and cascode lines, mirrored from the same diode, now missed their own operating point. With a separate plain diode for those lines the wide error spanned -40.1 to 0.0 mV.
2. Replica under the sink line's mirror (XMfn), with the CMFB tail line taken from the sink line, so that every fold current would follow the tail. The wide error spanned -75.9 to -30.0 mV, worse in both supply and process.
3. Longer tail: XMtail 288 um / 0.8 um and its diode 30 um / 0.8 um, with a plain 0.4 um diode for the other lines. The supply dependence went, but the wide error spanned -23.8 to +2.6 mV and the narrow -14.1 to +6.3 mV (26 mV, about +/-13 mV after centring).
4. CMFB tail line as an exact copy of the tail line (the same NMOS units, its PMOS diode widened to 16.2 um to set the ratio). The process spread fell (ss against ff at 1.32 V 85 C: 7.4 mV), but the supply dependence stayed: wide -9.8 to +15.4 mV, narrow -6.0 to +14.3 mV.

5. CMFB tail line from a replica of a tail finger, with a cascoded mirror, in aw_bias alone. Operating-point listings over the grid showed that the tail and the steered sinks are not the main error, but the mirrors that make vbcm are. In the old line the ratio of the CMFB tail to the OTA tail moved by about 9% from ss to ff and by -3% over the supply, while the fold balance needs about +2% for each. The line is now built from one finger of XMtail (gate vbp, 12 um / 0.4 um). A copy of the input pair holds that finger at the tail's Vsd, with its gate at a new 0.236 vdd tap of the Vocm divider (XRmid and XRbot, the same total, so vocm is unchanged). The finger's current tracks the tail within 1.3% over the grid.
   - An NMOS mirror at 1 um, whose output sits at vbcm, still moved its ratio by 13%, and by 8% at 4 um. A cascode from vcn holds the mirror's drain near its diode, and the ratio then stays within 3%.
   - The mirror is 8 um long. A wide-only unit switched at its gate (XMc2) centres the two modes. Single 1.1 um fingers failed because of the narrow-width effect (-58 mV).
   - Over the grid and the two passive crossings the offsets are -3.5 to +3.5 mV (wide) and -7.1 to +5.8 mV (narrow). At ss 1.32 V -40 C they are 2.7 mV (wide) and 5.7 mV (narrow). The leftover spread comes mostly from temperature.
   - At the locked corners the CM loop keeps 57.8 deg at worst, idd_narrow is 0.737 mA at tt, and the saturation margins are 34.2 mV (wide) and 63.5 mV (narrow).
   - Figures from `signoff sim signoff/autumn_wren.toml startup` over the grid and `signoff sim crossings/crossings.toml startup` at the two passive corners, with `--samples 0`, on the extracted core.

## Result

Attempt 5 meets both rows, and the design keeps it. The analysis above put the whole cause in the CM loop's low transconductance and the tail's supply dependence. It missed that the mirrors of the old vbcm line moved their own ratio by more than the tail moved, and that is where the fix went, without a change to the drawn core. The rows' figures at ss 1.32 V -40 C and the mismatch spread of the new line are in the README's results and in doc/crossings.md.
