# What sets the output at the sample

The output is sampled at the end of valid, 333 ns after sel of the read bank rises. In that time
the follower gates take the hold levels, the buses step (30 to 50 ns to 1 mV at ss_cold), and
vout follows with the amplifier's output time constant, Rf Cf (16.5 kOhm with 2.12 pF, 35 ns
nominal). Resistors and capacitors are both high at ss_cold and both low at ff_hot, so the time
constant moves from about 37 ns (tt) to 46 ns (ss_cold) and 29 ns (ff_hot). The OTA loop
adds a little to it. A 0.7 V step settles to 1 mV in about 6.6 time constants, which is close to
the whole 333 ns at ss_cold, so that corner is the one where the sample is taken short.

We reran the frame bench's deck with vout recorded (same netlist and compatibility mode as
`signoff sim signoff/weicds.toml frame --corner CORNER`, which gives the same sample_drift_mv)
and fitted one exponential to three points 30 ns apart ending at the sample of the bright pixel
(8e5 electrons). "Short" is the distance from the sample to the fitted final value.

| Corner | Time constant (ns) | sample_drift_mv | Short of final (mV) |
|---|---|---|---|
| tt | 38.0 | -0.129 | 0.19 |
| ss_cold | 46.1 | -0.570 | 1.05 |
| ff_hot | 29 | -0.024 | 0.04 |
| ss_cold, amplifier and CTIA before the noise rework | 44.8 | -0.473 | 0.84 |

The sample_drift_mv figures are from `signoff sim signoff/weicds.toml frame --corner CORNER`
(schematic) and the rest from the fit. At ff_hot the error falls with 29 ns from 100 to 200 ns
after sel, and the last few tenths of a mV before the sample decay more slowly, so the
three-point fit there reads 41 ns. The last row swaps the old amplifier and CTIA into the same
deck, with today's bank; the signoff run of the old cells with the bank's former wire estimates
read -0.466.

After the noise rework the ss_cold time constant grew by about 1.3 ns, because the slower OTA
loop (4.8 pF Miller capacitor, 2 pF on vout) sits in series with the feedback pole. The pixel
is then taken about 1 mV short at ss_cold. The error is a fixed fraction of the step, so it
shows up as about 0.15% of conversion gain and not as INL (0.088% at ss_cold), and no row
misses it. The real-number model should take its output settling from the time constants above.

On the drawn core the frame bench gives sample_drift_mv of -0.127 (tt), -0.568 (ss_cold) and
-0.023 mV (ff_hot) (`signoff sim signoff/weicds.toml frame --corner CORNER`, extracted core),
within 2 uV of the schematic's. The drawn gate lines change the bus steps and the charge
sharing, not the amplifier's output pole.
