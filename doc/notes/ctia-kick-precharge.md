# CTIA: pre-charging the hold capacitor in ctia_kick

The first version of ctia_kick pre-charged the kicked hold capacitor to out minus 1.0 V from the
start of the run. While out sat at the 0.4 V reset level, that put the hold node at -0.6 V, and
the switch's NMOS, whose gate was at 0 V, turned on and pulled out. The kicked copy then
integrated from a reset level 3 mV away from its reference copy, and the offset was read as a
6 mV kick error. The pre-charge level now has a 0.2 V floor, so the switch stays off until the
sample.
