# First pixel after wake-up

The wake bench read the first pixel 1.2 mV away from the settled value at tt, which put the wake
figure at the second pixel (6.1 us). The hold capacitors float in power-down, so the first samples
of each bank start from wherever they drifted (1.2 to 1.7 V in the run) and kick the CTIA output
by up to 0.85 V through the sampling path. The CTIA was then still recovering when the sample
closed.

Fix: late in the wake count, with the CTIA still in reset, the sequencer closes r1 and s1 for
three slots and then r2 and s2 for three slots, so every hold capacitor starts near the reset
level. The first pixel error dropped to 0.87 mV. The CTIA's recovery after such kicks was also
made faster (ctia-kick-settling.md).

A bench error was found on the way: the wake bench placed its charge two slots late, inside the
signal sample. Frame 0 starts 13.5 slots after a release in the middle of a slot, not 15.5.
