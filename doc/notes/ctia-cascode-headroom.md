# CTIA: output cascode headroom at the reset level

The first CTIA had a plain folded cascode. With out at the 0.4 V reset level, the sink and the
NMOS cascode share about 0.4 V, and the 5 V devices saturate softly. At 0.2 V across it, a sink
of W/L 65 shows an output resistance near 13 kOhm against more than 200 kOhm at 0.6 V. The loop
bench (tt, schematic) read 35 to 52 dB of DC gain in reset.

Wider sinks and cascodes helped little, so the output cascode is now regulated by an
auxiliary amplifier. The branch currents were also cut to 40 uA and the sinks widened to W/L 112,
which lowers their saturation voltage to about 0.11 V at tt. The reset-mode DC gain is now
83.5 dB at tt and ss_cold, and 73 dB at ff_hot, where the sinks' drains sit at 0.29 V and leave the
cascode only 0.11 V (ctia_loop, schematic).
