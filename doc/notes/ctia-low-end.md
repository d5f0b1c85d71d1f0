# CTIA: low end of the output range

ctia_dc finds the low end on a second copy reset to 0.2 V, because the main copy starts at the
0.4 V reset level. Below the sinks' drain level, the output cascode is in triode and the boost
amplifier saturates, so after reset release that copy has to recover before its slope settles.
ctia_out_min_v therefore shows recovery from 0.2 V rather than a static limit.

At ff_hot the sinks carry 1.6 times their current at 85 C. With W/L 112 their saturation voltage
reached 0.17 V, the cascode bias held their drains at 0.29 V, and the output cascode had only
0.11 V at the reset level. DC gain fell to 72 dB and the low end was 0.60 V (stability and
ctia_dc, schematic).

The sinks now have W/L 225 at the same 450 um2, and the cascode bias diode went from W/L 2 to 3.
The drains sit at about 1.6 times the sinks' saturation voltage at every corner (0.15 V at tt,
0.10 V at ss_cold, 0.21 V at ff_hot). DC gain at ff_hot is 81 dB and the low end 0.53 V. It reads
0.33 V at tt and 0.23 V at ss_cold. The 0.3 V target at ff_hot is still not met, and the ramp
fit from 0.45 V reads 0.55 mV there (0.08 mV from 0.65 V).
