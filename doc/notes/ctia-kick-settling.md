# CTIA: settling after a hold capacitor kick

When a sampling switch closes onto a hold capacitor that still holds an old level, the 2 pF
capacitor pulls out through about 13 kOhm (the 12 kOhm resistor and the switch). In the first
cut, a 1.0 V kick left 0.26 mV on the hold capacitor after 333 ns at tt and 1.37 mV at ss_cold
(ctia_kick, schematic). The error decayed as one exponential with a 41 ns time constant at tt,
and the cascode gate of the gain boost followed out with no slow tail, so no doublet was found.

The cause is the closed-loop output resistance. While integrating, the feedback factor is only
Cint / (Cint + Cpd + Cgate), about 0.26, so out looks like 1 / (0.26 gm), about 4.5 kOhm, in
parallel with the compensation capacitor. That adds to the sampling path, and the 2.6 pF on out
stores part of the kick and gives it back slowly.

The fix has three parts. The tail went to 150 uA and the input pair to L 0.6 with the same area,
which raised gm by about 1.5x. The compensation is split: 0.5 pF stays on out, and 5 pF more is
switched in by rst through a bottom-plate NMOS, because the reset loop has four times the
feedback factor and needs the larger capacitor for its margin. The kick error is now 0.047 mV at
tt, 0.33 mV at ss_cold and 0.003 mV at ff_hot.

At ss_cold the sampling path itself limits. With an ideal source in place of the CTIA, the same
bench reads 0.12 mV, because the W 2 transmission gate is weak near 1.3 V at 3.0 V and -20 C.
With W 4 switches the new CTIA reads 0.16 mV there.

The faster loop passes more wideband noise into the sample. The noise bench (tt, schematic)
reads 209 uV for the CTIA against 186 uV before. A 2 pF integrating capacitor brings it back to
203 uV with a kick error of 0.40 mV at ss_cold.
