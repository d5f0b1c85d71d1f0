# Zero resistor too small

With a zero resistor near 500 Ohm, less than twice 1/gm of the output PMOS, the zero was too
high to help and the phase margin fell to 33 to 55 deg at tt for Cc from 1.8 to 3.5 pF. The
output noise also rose by about 10 uV from peaking. A zero resistor of 1.3 to 1.45 kOhm puts the
zero below the crossover and gives 64 deg or more at every corner. Much more than that flattens
the loop gain past the crossover and the margin falls again (37 deg at 3.0 kOhm with 1.5 pF).
