# CTIA: phase margin in reset

In reset, the switch's resistance and the 0.45 pF on pix (photodiode and input gate) form a
pole-zero pair in the feedback. The PMOS mirror's gate node added another pole near 100 MHz.
The first cut crossed over at 86 MHz with 34 deg (ctia_loop, tt, schematic), and enlarging the
switch to W 50 only brought 51 deg.

The mirror went to L 1 with a quarter of the gate area, and a MIM capacitor on out brings the
reset crossover down to 20 to 40 MHz. The switch stays at W 2 for low injection. The capacitor
is switched: 0.5 pF is always on out, and 5 pF more is connected by an NMOS on its bottom plate
while rst is high. Reset margin is 63 deg at tt, 66 deg at ss_cold and 63 deg at ff_hot, and the
integrating loop has 67, 66 and 75 deg (stability, schematic).

When rst rises at the top of the range, the bottom plate falls from about 1.6 V to vss and
pulls out down by about as much, which helps the reset. Out is within 0.1 mV of its reset level
200 ns after rst rises from 2.4 V (tt, schematic).
