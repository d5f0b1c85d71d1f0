# Bench charges were 2% short

The frame bench's photocurrent pulses were written as a trapezoid with 5 ns edges whose corners
sat 245 ns apart, so each pulse carried 245/250 of the charge that the gain was divided by, and
the gain read 2% low (0.987 instead of 1.007). The INL bench integrates the photocurrent it
actually applied, which showed the difference.

Fix: the pulses are 250 ns wide at half height in every bench.
