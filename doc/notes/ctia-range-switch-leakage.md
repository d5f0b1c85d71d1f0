# CTIA: leakage of the range switches at 85 C

The first cut of the range switches parked a unit's top plate on vss. Every off switch that
touches pix then had pix's 0.4 V across it: the series switch of each parked unit at x2 and x4,
and the park switch of each unit in use at x1. At ff_hot a W 1, L 0.5 switch leaks 57 pA with
0.4 V across it and its gate at vss, and 0.4 pA with 2 mV across it. Three of them take about
170 pA out of pix, about 210,000 e- in the 199 us of a product frame, which the short frames
of CI hardly show. The noise bench found it too, as shot noise on Cint (454 e- at ff_hot).

Longer switches only scale it down (11, 3.7 and 0.7 pA at L 1, 2 and 4), and a long series
switch would put its pole with a unit near the loop's crossover. So a parked unit now has its
top plate on vref_ctia, a few mV from pix, and its bottom plate off out and on vss through a
transmission gate at vdda, so that out's swing never kicks vref_ctia, which every column shares.

| Figure (ff_hot) | Top plate parked on vss | Parked on vref_ctia |
|---|---|---|
| Series switch off (fA) | 56,609 | 559 |
| Park switch off (fA) | 56,609 | 559 |
| Reset switch off (fA) | 683 | 683 |
| noise_e at x1 | 454 | 182 |

Runs: `signoff sim signoff/weicds.toml ctia_leakage --corner ff_hot` (block bench, kit devices
as the CTIA draws them) and `signoff sim signoff/weicds.toml noise --corner ff_hot`, schematic
CTIA with the core extracted.
