# CTIA: output cascode headroom at the reset level

The first CTIA had a plain folded cascode. With out at the 0.4 V reset level, the sink and the
NMOS cascode share about 0.4 V, and the 5 V devices saturate softly. At 0.2 V across it, a sink
of W/L 65 shows an output resistance near 13 kOhm against more than 200 kOhm at 0.6 V. The loop
bench (tt, schematic) read 35 to 52 dB of DC gain in reset.

Wider sinks and cascodes helped little, so the output cascode is regulated by an auxiliary
amplifier. With it the reset-mode DC gain is 88.7 dB at tt, 88.2 dB at ss_cold and 80.9 dB at
ff_hot (stability, schematic). The sinks' drain level over corners is covered in the note on the
low end of the output range.
