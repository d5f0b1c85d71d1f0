# CTIA: phase margin in reset

In reset, the switch's resistance and the 0.45 pF on pix (photodiode and input gate) form a
pole-zero pair in the feedback. The PMOS mirror's gate node added another pole near 100 MHz.
The first cut crossed over at 86 MHz with 34 deg (ctia_loop, tt, schematic), and enlarging the
switch to W 50 only brought 51 deg.

The fix has three parts. The mirror went to L 1 with a quarter of the gate area, and the branch
currents dropped to 40 uA. A 2.6 pF MIM capacitor on out brings the reset crossover down to
26 to 42 MHz. The switch then stays at W 2 for low injection. Reset margin is now 63 deg at tt,
66 deg at ss_cold and 66 deg at ff_hot.
