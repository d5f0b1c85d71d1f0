# Sink slewing with the larger Miller and output capacitors

The first cut of the noise rework kept a 450 uA sink (45 units) with the 4.8 pF Miller capacitor
and the 2 pF output capacitor. When vout falls, the sink carries the load, the output capacitor,
Cc and the feedback capacitors together, which at ss_cold (0.65 times the current) was more
than it had. settle at ss_cold read signal_rise_ns = 73.6 against 75 (`signoff sim
signoff/weicds.toml settle --corner ss_cold`, schematic). The sink went to 55 units, 550 uA at
tt, and the same figure is now 46.0.
