# CTIA: level of the gain-boost amplifier

The first gain boost was a PMOS follower from fold_r into a common-source NMOS that drove the
cascode gate. It regulates fold_r to the NMOS's Vgs minus the follower's Vsg, and that
difference did not track. In the op-point run (schematic) fold_r came out at 0.28 V at tt, 0.09 V
at ss_cold (sink in triode) and 0.39 V at ff_hot, where the cascode went into triode and its gate
ran to the rail. DC gain fell to 28 dB at ff_hot.

The boost is now differential. Two matched followers lift fold_r and fold_l into an NMOS pair,
so fold_r follows fold_l, which is set by the cascode bias diode. Both now stay within 10 mV
of each other at every corner.
