# CTIA: noise of the gain-boost amplifier

The boost amplifier's input noise appears in series between fold_l and fold_r. Its loop forces
fold_r to follow, and the right sink, at 0.15 V across it, has an output conductance near
100 uS, so the noise becomes a current into the output branch. With a 10 uA tail and W 4 L 2
input devices, the boost's devices gave 134 uV of the 209 uV CTIA line (noise bench, tt,
schematic). The amplifier now runs its pair at 20 uA each with W/L 40 and its followers at 20 uA,
which cut that share to about 45 uV for 50 uA more.

The faster boost loop peaked near 100 MHz at fold_r, visible as a narrow bump in the output
noise density. A 0.45 pF capacitor on casc_r brings its crossover below the fold_r pole (0.65 pF since the
boost loop's own margin was measured, doc/notes/ctia-boost-margin.md). The
stronger boost also raises the output impedance near the main loop's crossover. The integrating
margin fell to 57 deg at tt, so the capacitor that stays on out grew from 0.5 pF to 1.8 pF. The
reset margin is now 70, 72 and 68 deg at tt, ss_cold and ff_hot (stability, schematic).
