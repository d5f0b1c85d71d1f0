# First pixel after wake-up

The wake bench read the first pixel 1.2 mV away from the settled value at tt, which put the wake
figure at the second pixel (6.1 us). The first frame's reset samples came out about 1 mV high
while the CTIA output at the sample matched the later frames within 0.07 mV, so the charge
arrived after the sample. Power-down pulls both follower gates to vdda, and nothing moved them
before the first read's precharge, so through the first frame the off select switches held about
2.9 V across them and leaked into the hold capacitors. A reset sample waits longer for its read
than a signal sample, so it took more of the leak, and the CDS difference came out 1 mV short.

Fix: the sequencer raises pre for two slots early in the wake count, once pd_a has released the
pull-ups, so the gate lines sit at vss through the first frame. The first pixel error is now
0.03, 0.04 and 0.13 mV at tt, ss_cold and ff_hot.

Two wrong turns on the way. A preset of every hold capacitor during the wake count (with the
CTIA in reset) only took the error to 0.87 mV, so it was dropped once the leak was found. And
the wake bench first placed its charge two slots late, inside the signal sample, because frame 0
starts 13.5 slots after a release in the middle of a slot, not 15.5.
