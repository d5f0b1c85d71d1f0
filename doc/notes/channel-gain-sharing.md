# Conversion gain under 0.95 at tt

The first whole-channel run gave 0.941 uV/e- at tt (after the bench's charge was corrected, see
bench-charge-area.md). Charge sharing between a 2 pF hold capacitor and the follower gate came to
0.968, not the 0.985 planned, because the gate line carries the follower's gate-drain overlap,
four switches and wiring (about 67 fF). The loaded follower gave about 0.95.

Fix: the difference amplifier's feedback legs went from 21 to 22 unit resistors (gain 1.1), with
the feedback capacitors trimmed to keep 35 ns. Gain is now 1.007 at tt, 0.885 at ss_cold and 1.147
at ff_hot, inside both gain rows.
