# Noise bench: the switches' resistances

The noise bench took the sampling path as a fixed, noiseless 15 kOhm and the select switches as
noiseless 3 kOhm. Both were estimates from the plan. The bench now measures them at the corner,
at the dark hold level of 0.42 V, with a 1 mV step across the bank's own transmission gate and
high-po resistor (`noise_sample_ohm` and `noise_select_ohm` in its log).

| Figure (tt, extracted wiring) | Assumed values | Measured | Measured, new gate lines |
|---|---|---|---|
| Sampling path (kOhm) | 15 | 13.08 (high-po and switch) | 13.08 |
| Select switch (kOhm) | 3, silent | 1.25, with its thermal noise | 1.25 |
| noise_ctia_uv | 108.89 | 113.58 | 113.58 |
| noise_select_uv | not counted | 22.49 | 22.55 |
| noise_e | 171.5 | 175.9 | 176.2 |

The last column is the layout with alike neighbours for both gate lines
(doc/notes/layout-gate-neighbours.md), whose gate wiring is heavier.

The shorter time constant of the resistor on 2 pF (26 ns against 30 ns) lets more of the CTIA's
wideband noise onto the hold capacitor. The select switches stay on through the output sample,
so their noise is not frozen as kT/C but passes the followers and the amplifier. ngspice's noise
analysis with one point per summary gives each resistor's integrated share at vout, and
measure::read_terms takes it out of the followers' term and prints it on its own line.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the decks keep plain resistors
of the measured values in place of the switches. Runs: `signoff sim signoff/weicds.toml noise
--corner tt`, on the extracted core.
