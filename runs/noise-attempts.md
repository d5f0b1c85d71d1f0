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

# noise, attempt 3: amplifier reference side at a quarter of the impedance, short input pair, slower loop

Run: `signoff sim signoff/weicds.toml noise --corner tt --out build/noise_helper/a3_noise_tt`,
schematic, with the CTIA unchanged. The amplifier's reference side went to 10 and 11 units of an
8/8 resistor (3.77 and 4.15 kOhm) with 2.1 pF on inp, the input pair to 480/0.5, the Miller
capacitor to 4.8 pF, a 2 pF capacitor went on vout, and the sink to 45 units of 2/4 on its own
diode at about 0.5 V overdrive, behind 100 kOhm and 2 pF.

| Line | Attempt 2 (uV) | Attempt 3 (uV) |
|---|---|---|
| CTIA, CDS-weighted | 115.37 | 115.37 |
| kT/C of r and s samples, each | 45.55 | 45.55 |
| precharge kT/C after sharing, each gate | 8.05 | 8.04 |
| followers and buses | 18.16 | 21.77 |
| difference amplifier | 147.02 | 105.81 |
| total (e-) | 198.8 | 171.1 |

Failed elsewhere: powerdown at ff_hot read 2.95 uA against 2 (the sink's gate decayed in
subthreshold, see doc/notes/diffamp-sink-powerdown.md), and settle at ss_cold read
signal_rise_ns = 73.6 against 75 (the sink slewed, see doc/notes/diffamp-sink-slew-cc.md).

Side runs before it (decks rerun by hand, amplifier deck at tt, noise at vout, not signoff
figures) that did not make it: a 6.4 pF Miller capacitor alone (132 uV, bus 44 ns in the step
deck), more tail current with a larger Miller capacitor and the old sink (signal bus slewed,
over 110 ns), a 0.78x unit on the signal side (signal settling near 75 ns), 2.12 pF on inp with
half-impedance legs (reset settling 8 ns longer), a wider output PMOS (no gain).

# noise, attempt 4: larger sink and a power-down pull-down on its gate

Run: `signoff sim signoff/weicds.toml noise --corner tt --out build/noise_helper/a4_noise_tt`,
schematic. The sink went to 55 units (550 uA at tt), and an inverter on vbn_quiet pulls its gate
to vss in power-down.

| Line | Attempt 3 (uV) | Attempt 4 (uV) |
|---|---|---|
| CTIA, CDS-weighted | 115.37 | 115.37 |
| kT/C of r and s samples, each | 45.55 | 45.55 |
| precharge kT/C after sharing, each gate | 8.04 | 8.04 |
| followers and buses | 21.77 | 21.76 |
| difference amplifier | 105.81 | 106.66 |
| total (e-) | 171.1 | 171.6 |

powerdown at ff_hot read 0.266 uA. Failed: settle at ss_cold read signal_rise_ns = 129.9,
because the sink's gate was still 0.1 V short at the first step (doc/notes/diffamp-sink-gate-wake.md).

# noise, attempt 5: faster filter on the sink's gate

Run: `signoff sim signoff/weicds.toml noise --corner tt --out build/noise_helper/a5_noise_tt`,
schematic. The sink's gate resistor went from 100 to about 40 kOhm.

| Line | Attempt 4 (uV) | Attempt 5 (uV) |
|---|---|---|
| CTIA, CDS-weighted | 115.37 | 115.37 |
| kT/C of r and s samples, each | 45.55 | 45.55 |
| precharge kT/C after sharing, each gate | 8.04 | 8.04 |
| followers and buses | 21.76 | 21.92 |
| difference amplifier | 106.66 | 106.72 |
| total (e-) | 171.6 | 171.7 |

Met at tt, and every other row rerun was met (settle, frame, power, powerdown, wake, inl,
stability; figures in attempt 6, which did not change the amplifier).

# noise, attempt 6: CTIA sinks at L 2 with 2.7 pF on out

Run: `signoff sim signoff/weicds.toml noise --corner CORNER --out build/noise_helper/a6_noise_CORNER`,
schematic. The folding sinks and their bias diode went from L 1.41 to L 2 at the same W, and the
capacitor that stays on out while integrating from 1.8 to 2.7 pF (doc/notes/ctia-sink-length.md).

| Line | Attempt 5, tt (uV) | tt (uV) | ss_cold (uV) | ff_hot (uV) |
|---|---|---|---|---|
| CTIA, CDS-weighted | 115.37 | 109.44 | 94.88 | 129.75 |
| kT/C of r and s samples, each | 45.55 | 45.55 | 39.38 | 53.06 |
| precharge kT/C after sharing, each gate | 8.04 | 8.04 | 6.48 | 10.12 |
| followers and buses | 21.92 | 21.92 | 18.99 | 26.14 |
| difference amplifier | 106.72 | 106.72 | 94.41 | 122.31 |
| total (e-) | 171.7 | 167.7 | 166.9 | 170.6 |
| dynamic range (dB) | 75.31 | 75.51 | 76.68 | 74.17 |

Met at tt. The noise stretch row (140 e-) is still missed, and the dynamic range stretch row
(74 dB) is met at every corner.

# noise, attempt 7: the bench's sweeps and what lies under them

Run: `signoff sim signoff/weicds.toml noise --corner CORNER --out build/noise_helper/a7_noise_CORNER`,
schematic, same cells as attempt 6. The CTIA sweep starts at 100 Hz with a CDS-weighted bound
under it, and the read path sweeps from 0.1 Hz with a 1/f extrapolation down to 1 mHz, both
added to the total (doc/notes/noise-bench-low-frequencies.md). This changes the estimate, not
the design.

| Line | tt (uV) | ss_cold (uV) | ff_hot (uV) |
|---|---|---|---|
| CTIA, CDS-weighted, from 100 Hz | 108.89 | 94.88 | 129.74 |
| CTIA under 100 Hz | 0.70 | 0.62 | 0.84 |
| kT/C of r and s samples, each | 45.55 | 39.38 | 53.06 |
| precharge kT/C after sharing, each gate | 8.04 | 6.48 | 10.12 |
| followers and buses, from 0.1 Hz | 22.59 | 19.66 | 26.86 |
| difference amplifier, from 0.1 Hz | 108.38 | 96.02 | 124.07 |
| read path from 1 mHz to 0.1 Hz | 10.53 | 9.74 | 11.64 |
| total (e-) | 168.8 | 168.5 | 171.9 |
| dynamic range (dB) | 75.45 | 76.60 | 74.10 |

# noise, attempt 8: the same cells on the drawn core

Run: `signoff sim signoff/weicds.toml noise --corner CORNER`, with the core extracted from its
layout. The read path now takes the extracted wiring of the gate lines and buses (about 85 fF on
each gate line against the former 15 fF estimate), and the followers run at 375 uA with an
80 uA load diode (settle, attempt 3). No amplifier or CTIA device changed.

| Line | tt (uV) | ss_cold (uV) | ff_hot (uV) |
|---|---|---|---|
| CTIA, CDS-weighted, from 100 Hz | 108.89 | 94.88 | 129.74 |
| CTIA under 100 Hz | 0.70 | 0.62 | 0.84 |
| kT/C of r and s samples, each | 45.55 | 39.38 | 53.06 |
| precharge kT/C after sharing, each gate | 11.09 | 9.03 | 13.79 |
| followers and buses, from 0.1 Hz | 23.54 | 20.11 | 28.48 |
| difference amplifier, from 0.1 Hz | 111.67 | 98.41 | 128.69 |
| read path from 1 mHz to 0.1 Hz | 10.88 | 10.00 | 12.12 |
| charge sharing | 0.9367 | 0.9444 | 0.9272 |
| total (e-) | 171.5 | 170.7 | 175.1 |
| dynamic range (dB) | 75.32 | 76.49 | 73.94 |

Met at tt, 8.5 e- under the 180 e- margin target. The dynamic-range stretch row misses by
0.06 dB at ff_hot, where the drawn gate lines lowered the sharing from 0.962 to 0.927 and the
output-side terms rose with it. The noise stretch row (140 e-) is still missed.
