# Bias load on the core loop

With the estimated mirror load (1.9 pF on vbn, 3.6 pF on vbp) placed directly on the core nodes of the beta multiplier, the core settled from its start-up overshoot with a time constant of about 0.4 us, because the loop gain near the operating point is close to one. The n unit needed about 1.2 us after release of pd_a to stay within 1% (startup bench, tt, schematic).

vbn and vbp are now driven by separate mirror branches of two units each (20 uA each at tt), so the core nodes carry only device capacitance and each output is a plain diode into its load. Start-up from release of pd_a dropped to 80 ns at tt, and the total current is 59 uA at tt.
