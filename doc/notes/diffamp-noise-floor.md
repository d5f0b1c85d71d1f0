# Output noise against the 100 uV share

This note describes the amplifier before its noise rework, which diffamp-noise-rework.md covers.

From the schematic, the noise bench at tt gives the amplifier 147 uV (156 uV before). The
share of about 100 uV cannot be met while the resistor network and its capacitors stay as they
are. The network alone gives 88 uV, which is kT/Cf(1 + Rf/Rin) for each side with 2.12 pF. It is
set by Cf alone, and Cf cannot grow because vout already needs 346 ns at ss_cold to come within
0.3 mV of a 1 V step, against the 330 ns available. Halving every resistor with twice the
capacitance would give about 62 uV, but each input leg would then take up to 121 uA from its
follower, which leaves 44 uA in the follower at ss_cold and bends its transfer.

The OTA part fell from about 127 to about 105 uV. What helped:

| Change | Effect at tt |
|---|---|
| reference-side capacitor to vss instead of vref_out | 100 Ohm reference term 16 to 3 uV |
| zero resistor 1.45 to 0.7 kOhm | sink and zero-resistor terms fall, because the output impedance above crossover is roughly Rz + 1/gm6 |
| Miller capacitor 2.1 to 3.2 pF, tail 200 to 300 uA | input stage terms fall with 1/Cc at the same crossover |
| sink 250 to 350 uA | keeps the falling edge out of slew at ss_cold with the larger Cc |

What did not help: a 320 um input pair with 3.5 pF raised the noise (its gate capacitance lifts
the noise gain above the feedback pole, and the margin fell to 56 deg). A wider output PMOS at
400 uA raised it as well. A 4 pF Miller capacitor with a 300 uA sink slewed at ss_cold, with
780 mV on the inverting input and 94 ns on bus_sig.

About a third of the output noise lies between 100 and 500 MHz, above the loop crossover, where
it is set by the output stage on the 2 pF load. A folded-cascode single stage would put all of the
OTA noise into that form, but its output resistance against the 31.5 kOhm network gives only about
27 dB of loop gain, so it was not used.
