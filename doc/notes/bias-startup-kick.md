# Bias start-up kick into vbn

The first start-up circuit pushed current from the vbp line into the vbn line through an NMOS gated by the kick node, and the kick was discharged by an NMOS on vbn. On the supply ramp (startup bench, tt, schematic) the kick node only reached 1.6 V, vbn rose to about 0.8 V and discharged the kick while the p mirror was still barely on. The core then sat in a weak-inversion state and the n unit carried 42 nA after 4 us instead of 10 uA.

The kick now pulls the core p gate to vss through an enable switch. The p mirror is overdriven, the core starts from above its operating point and settles down to it, and the kick is discharged once the core n gate is up. The 1 us ramp of the startup bench and the power-down release both start at every corner.

The start-up is dynamic only, so a slow ramp with pd low can fail. At 85 C on fast devices the off-state leakage of xms3 (gate on ncore, near vss while the core is off) drains kick faster than the ramp lifts it through xck. In a side run of the startup bench at ff_hot with the ramp of its first copy stretched to 20 ms (schematic, not in the sign-off), kick peaked at 0.12 V and vbn sat at 0.082 V 2.9 ms after the ramp, with 46 pA in the n unit. The same run with pd held high until 1 ms after the ramp ended had the reference running at 15.7 uA 1.9 ms after the release. pd is therefore held high at power-up until vdda and vddl have settled, which the datasheet states.
