# CTIA: low end of the output range

ctia_dc finds the low end on a second copy reset to 0.2 V, because the main copy starts at the
0.4 V reset level. Below the sinks' drain level, the output cascode is in triode and the boost
amplifier saturates, so after reset release that copy has to recover before its slope settles.
ctia_out_min_v therefore shows recovery from 0.2 V rather than a static limit. It reads 0.39 V at
tt, 0.27 V at ss_cold and 0.60 V at ff_hot (schematic). On the main copy, the slope is within
1% from 0.47 to 0.49 V at every corner, 80 to 140 ns after release.

The 0.3 V target at ff_hot is not met. There the sinks' drains sit at 0.29 V, and the cascode
bias diode's overdrive grows with the 1.6x current. A replica-based cascode bias that holds the
sinks' drains near 0.2 V over corners is the next step.
