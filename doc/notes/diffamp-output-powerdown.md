# Difference amplifier output in power-down

Power-down turns off the amplifier's tail and its output sink, but nothing pulled stage1 up, so
the output PMOS (xm6) stayed partly on. Only xm4's subthreshold current lifted stage1 against
the 4.8 pF Miller capacitor. vout, inn and the signal bus, about 9 pF joined by the network,
then crept upward by 35 mV (tt) to 50 mV (ff_hot) for every e-fold of time asleep. With the wake
bench's sleep set to 50 us, vout stood at 2.34 V at tt and 2.78 V at ff_hot at release and
still rose by 0.8 and 1.0 mV a microsecond (extracted core). Reaching 0.1 mV a microsecond would
have taken about half a millisecond, so the level at release depended on how long the channel
had slept.

A pull-down on vout alone was tried first. It fought xm6, whose gate still sat at 2.03 V, and
the channel drew 327 uA from vdda 3 us into power-down (a bench-only power-down deck at tt,
extracted core).

Fix: an inverter on pd_sense drives a small PMOS that pulls stage1 to vdda, so xm6 is off, and
a small NMOS on pd_sense holds vout at vss. Both are off in operation, where pd_sense sits 5 to
8 mV above vss. Asleep, vout now stands within 4 uV of vss and the signal bus within 30 uV,
while the reset bus rests at vref_out through its resistors. Over the last microsecond of the
wake bench's 10 us sleep no node moves by more than 3.3 uV at tt, ss_cold and ff_hot (extracted
core). The powerdown bench reads 0.187 uA at ff_hot, against 0.269 uA before, because xm6 no
longer leaks into the output (`signoff sim signoff/weicds.toml powerdown --corner ff_hot`,
extracted core).
