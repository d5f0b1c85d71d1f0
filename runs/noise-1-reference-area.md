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
