# CTIA: phase margin of the gain-boost loop

Once the stability bench measured the gain-boost loop, it showed 54.1 deg in reset at tt and
56.0 deg at ff_hot with 0.45 pF on casc_r, against the 60 deg that every feedback loop must
keep. Integration had more margin (62.3 and 65.3 deg), and ss_cold passed at 62.4 deg. The loop
has about 19 dB at low frequency and its first pole near 1 MHz. In reset at tt it crossed over
at 48 MHz, where its phase had already reached -126 deg.

Fix: the capacitor on casc_r grew to 0.65 pF (18 x 18 um), which moves the crossover down to
24 to 47 MHz. The table gives both loops before and after, each as reset / integration, from
`signoff sim signoff/weicds.toml stability --corner CORNER` (schematic).

| Corner | Boost loop, 0.45 pF | Boost loop, 0.65 pF | CTIA loop, 0.45 pF | CTIA loop, 0.65 pF |
|---|---|---|---|---|
| tt | 54.1 / 62.3 deg | 71.5 / 75.0 deg | 69.5 / 78.3 deg | 66.8 / 76.2 deg |
| ss_cold | 62.4 / 67.0 deg | 75.7 / 78.1 deg | 71.6 / 79.3 deg | 69.0 / 77.2 deg |
| ff_hot | 56.0 / 65.3 deg | 72.9 / 75.4 deg | 67.3 / 78.8 deg | 65.1 / 77.2 deg |
| ff_hot at 3.0 V | 54.7 / 65.0 deg | 71.8 / 75.3 deg | 66.7 / 79.1 deg | 64.4 / 77.4 deg |

The CTIA's own reset margin fell by 2.2 to 2.8 deg with the larger capacitor. A 0.9 pF capacitor
gave the boost loop 82 to 85 deg but left the CTIA 64.0 deg at ff_hot, so 0.65 pF balances the
two. The noise bench at tt read 171.4 e- against 171.5 e- before, with the noise bench and layout of
that time (`signoff sim signoff/weicds.toml noise --corner tt`, estimate with the extracted
wiring).
