# noise, attempt 1: reference core devices at 16 times the area

Row: noise (at most 200 e- rms, tt). Run: `signoff sim signoff/weicds.toml noise --corner tt`,
schematic.

| Line | Before (uV) | After (uV) |
|---|---|---|
| CTIA, CDS-weighted | 269.8 | 186.4 |
| kT/C of r and s samples, each | 45.6 | 45.6 |
| precharge kT/C after sharing, each gate | 8.1 | 8.1 |
| followers and buses | 17.7 | 18.0 |
| difference amplifier | 157.7 | 156.3 |
| total (e-) | 319.9 | 252.6 |

Change: the beta multiplier's core devices went from n and p units to four times W and L each
(same W/L), because the per-device summary put its n diode's 1/f noise on top. Unmet after it.
A later change to the CTIA for its settling after a hold-capacitor kick raised the CTIA line to
209 uV and the total to 269 e- (same run).

# noise, attempt 2: CTIA input pair bodies to vdda, faster boost; amplifier with more current

Run: `signoff run signoff/weicds.toml`, schematic. The CTIA's input pair had its bodies on the
tail, so a tail current change moved pix through the gate-to-body capacitance and reached the
output at 0.74 V/V from vbp; the bodies went to vdda (0.24 V/V after). The gain-boost amplifier
runs at four times its current, and the difference amplifier's tail and sink grew by half with
a local bias filter.

| Line | Attempt 1 (uV) | Attempt 2 (uV) |
|---|---|---|
| CTIA, CDS-weighted | 208.7 | 115.4 |
| kT/C of r and s samples, each | 45.6 | 45.6 |
| followers and buses | 18.0 | 18.2 |
| difference amplifier | 156.3 | 147.0 |
| total (e-) | 269.5 | 198.8 |

Met at tt after it, with little margin.
