# Wideband OTA noise at vout

The output noise is 152 uV rms at tt over 1 kHz to 1 GHz, against a share of about 100 uV. The
feedback capacitor sets the 35 ns pole for the signal, but above that pole the noise gain of the
OTA falls to one and stays there up to the loop crossover near 100 MHz. Up to 7.1 MHz the total is
79 uV, and over the full band the resistor network alone gives 85 uV, as the 16kTR sizing intended.

The largest OTA terms at tt over the full band are the input pair (60 and 67 uV), the output sink
(49 uV), the zero resistor (46 uV) and the output PMOS (31 uV). The output-stage terms act like
kT/C on the 2 pF load, so more input-pair gm does not remove them. A slower loop (Cc 3.5 pF)
only brought the total to 134 uV and let bus_sig take 34 ns, and the first cut (Cc 1.5 pF, 150 uA
tail) gave 176 uV. The bench's own bias diode and 100 Ohm reference resistor add 18 and 16 uV, and
they stand in for the real reference.
