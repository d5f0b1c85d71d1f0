# Bias start-up kick into vbn

The first start-up circuit pushed current from the vbp line into the vbn line through an NMOS gated by the kick node, and the kick was discharged by an NMOS on vbn. On the supply ramp (startup bench, tt, schematic) the kick node only reached 1.6 V, vbn rose to about 0.8 V and discharged the kick while the p mirror was still barely on. The core then sat in a weak-inversion state and the n unit carried 42 nA after 4 us instead of 10 uA.

The kick now pulls the core p gate to vss through an enable switch. The p mirror is overdriven, the core starts from above its operating point and settles down to it, and the kick is discharged once the core n gate is up. Both the ramp and the power-down release start at every corner.
