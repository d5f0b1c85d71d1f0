# Supply ripple on the buses

Both buses carry vdda ripple at about -35 dB (18 to 20 mV per V at 1 MHz, half that at 10 kHz)
in the diffamp_psrr bench at every corner. The followers' loads and their bias hang on vdda, and
vbn itself moves by 7 mV per V at 10 kHz and 20 mV per V at 1 MHz at tt. The ripple would cancel
in the amplifier if both buses moved alike and the network rejected common mode at those
frequencies. Neither holds.

## The reset bus moves less

The network loads the two followers differently. The reset bus drives 7.9 kOhm to vref_out (the
quarter-impedance reference side), while the signal bus drives 15 kOhm into inn, which itself
follows about half the ripple. For a common ripple current the reset bus therefore moves about
8% less than the signal bus (10.4 against 11.4 mV per V at 10 kHz, tt, from a follower output
resistance near 1 kOhm), and 1.1 times that difference reaches vout. It alone is -59.7 dB at
10 kHz and -54.7 dB at 1 MHz at tt, and -52.9 dB at ss_cold (bus_mismatch_db_worst).

Note that the same imbalance means that a level common to both follower gates does not cancel
exactly in CDS either.

## The network's common mode at 1 MHz

Common mode on the buses cancels only while both sides have the same frequency response. The
signal side has its 35 ns feedback pole, while inp has 2.1 pF to vss behind 2 kOhm (4.2 ns).
To first order the two match when the inp time constant is (1 - 11/21) times the feedback time
constant, about 16.7 ns, that is 8.4 pF on inp. With 2.1 pF the network passes bus common mode
to vout at about -21 dB at 1 MHz.

## What was tried

These are side runs of the bench's deck at tt (schematic), with the amplifier of the
indirect-compensation attempt and only the followers and the reference on the ripple.

| Change | 10 kHz (dB) | 1 MHz (dB) |
|---|---|---|
| none | -60.9 | -52.5 |
| inp capacitor 4 pF | -60.9 | -53.9 |
| inp capacitor 8.4 pF | -60.9 | -56.1 |
| reference side 9 and 12 units in place of 10 and 11 | -81.1 | -53.9 |

The larger inp capacitor removes the common-mode term, but it is charged from the reset bus
through 3.8 kOhm. By hand estimate (follower output resistance near 1 kOhm, 16.7 ns in place of
4.2 ns) the reset bus would then need about 90 ns to come within 1 mV after a 1 V step, against
75 ns. This was not simulated in the settle bench. Moving one reference-side unit balances the loaded followers at low frequency,
but lowers the dark level by about 40 mV and depends on the followers' output resistance, which
moves with the corner. Neither is in the cell. Lowering the ripple on the buses at its source
(the followers' loads and their bias) is outside the amplifier.
