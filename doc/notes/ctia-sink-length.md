# CTIA: longer folding sinks and a larger output capacitor for noise

After the amplifier rework the CTIA was the largest line (115.4 uV at tt). Most of it is thermal
noise of the two folding sinks (48 uV each after CDS, from a per-device summary of the noise
bench's CTIA deck), which reaches the input as the sink's gm over the pair's gm squared. More
tail current did not help, because the noise bandwidth rose with the loop (114.8 uV with 300 uA,
and 42 deg of reset margin with 400 uA). A smaller or larger input pair was worse on either
side of the present one.

The sinks went from L 1.41 to L 2 at the same W (W/L 194, 774 um2 each), with the bias diode
scaled the same way, which lowers their gm. That alone cost 4 deg of reset margin (65.3 deg at
tt, 62.1 deg at ff_hot and 3.0 V). The capacitor that stays on out while integrating went from
1.8 to 2.7 pF, which brings the margin back and narrows the noise band further.

| Figure (schematic) | Before | After | Command |
|---|---|---|---|
| CTIA line at tt (uV, 10 Hz sweep) | 115.37 | 109.44 | `signoff sim signoff/weicds.toml noise --corner tt` |
| CTIA line at ss_cold / ff_hot (uV) | 98.81 / 138.29 | 94.88 / 129.75 | same, at each corner |
| reset / integrating margin at tt (deg) | 69.7 / 71.9 | 69.5 / 78.3 | `signoff sim signoff/weicds.toml stability --corner tt` |
| reset margin at ss_cold / ff_hot (deg) | 71.6 / 67.7 | 71.6 / 67.3 | same, at each corner |
| reset margin at ff_hot and 3.0 V (deg) | 67.1 | 66.7 | side run of the stability deck, compatibility mode hsa |
| kick error tt / ss_cold / ff_hot (mV) | 0.029 / 0.239 / 0.0018 | 0.020 / 0.238 / 0.0017 | ctia_kick; before from a side run with the old cell |
| ctia_out_min_v at ff_hot (V) | 0.397 | 0.401 | ctia_dc; before from a side run with the old cell |

The sinks' drains sit at 0.15 V at tt and 0.22 V at ff_hot in the noise deck's operating point,
about as before.
