# Output swing on the shared vbn line

The OTA's tail and output sink took their gates straight from vbn. A 1 V move of vout coupled
through the sink's gate-drain capacitance into the shared line, and in the settle bench at ff_hot
vbn dipped by 9 mV and recovered over about 200 ns. Both followers' loads moved with it, so the
reset bus drifted and took 104 and 108 ns to settle.

The tail and sink now hang on a local node, vbn_quiet, behind 100 kOhm of 0.35 um high-po with
2 pF of MIM (200 ns). The sink's charge now stays on the local node. In a 1 V step with the real
reference the vbn disturbance fell from about 4 mV to under 1 mV, and the ff_hot reset bus settles
in 45 and 38 ns.

Note that the old kick had been hiding a second effect. With the kick gone, the reset bus at tt
and ss_cold settled more slowly (79 and 107 ns), because the reset bus feeds inp through 15 kOhm
and inp charged its 2.12 pF reference-side capacitor with about 25 ns. The follower's output
resistance turns that charging current into a slow tail on the bus. The kick used to push the
bus the other way at the right moment. The reference side now has one 1.06 pF unit, which gives
62 ns at tt and 82 ns at ss_cold (80.9 ns before any change). The output gain does not depend
on that capacitor, only its transient, and vout still settles with the 35 ns feedback pole.
