# Sink gate too slow after power-down release

With 100 kOhm and 2 pF on the sink's gate and the power-down inverter in place, settle at
ss_cold read signal_rise_ns = 129.9. The inverter only lets go once vbn_quiet passes about
0.8 V, 0.6 us after release, and the gate then charged with about 300 ns through the resistor.
At the first step, 2.4 us after release, it was still 0.1 V short, the sink slewed, and the
signal bus overshot by 7 mV.

Fix: the gate resistor went to about 40 kOhm. The filter still keeps the diode's noise off the
sink above a few MHz, and the amplifier line did not change. signal_rise_ns is now 46.0 at
ss_cold (`signoff sim signoff/weicds.toml settle --corner ss_cold`, schematic), and wake reads
4.42 us at ss_cold and ff_hot.
