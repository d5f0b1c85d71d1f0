# Difference amplifier: where its noise comes from, and the rework

The amplifier line was 147 uV at tt, the largest in the noise estimate. We reran the noise
bench's amplifier deck by hand with ngspice's per-device summary (tt, schematic, 1 kHz to
10 GHz at vout, the deck's own sweep before the low-frequency change) and grouped the terms.

| Part | Before (uV) | After (uV) |
|---|---|---|
| resistor network, reference side (bus_rst and vref_out legs) | 73.5 | 44.5 |
| resistor network, signal side | 62.7 | 60.8 |
| input pair, both devices | 71.2 | 49.0 |
| mirror load, both devices | 30.8 | 22.2 |
| output sink | 51.2 | 26.9 |
| output PMOS | 32.9 | 22.6 |
| zero resistor | 42.6 | 32.2 |
| tail | 11.8 | 8.9 |
| total at vout | 145.0 | 104.9 |

We looked at it in three parts.

The network behaves like kT/C. The signal side is set by the 2.12 pF feedback capacitors, which
the 35 ns output time constant fixes, so we left it. The reference side was noisier because inp
had only 1.06 pF to vss, and its resistors' noise reaches vout with the full non-inverting gain.
That side now runs at a quarter of the impedance (10 and 11 units of an 8/8 resistor, 3.77 and
4.15 kOhm, still exactly 22/20) with 2.1 pF on inp. Only the ratio sets the transfer, so the
gain is unchanged. The reset bus now settles faster than before (reset_rise_ns 63.1 against
69.9 at ss_cold), because inp charges in 4.2 ns. An eighth of the impedance made the reset bus
slower again in a side run, because the step's charging current through the legs grows. The
signal side could not follow, since each input leg there loads its follower (in a side run, a
0.78x unit on that side pushed signal_rise_ns at ss_cold close to 75 ns).

The lower reference-side impedance draws about 50 uA from vref_out into the reset bus. Through
the reference's 100 Ohm and the reset follower's output resistance this raises the dark level
by a few mV (vout 2.003 V in the dark in the frame bench at tt), a fixed offset.

The input stage's noise reaches vout over the loop bandwidth. A 480/0.5 pair has the gate area
of the former 240/1 but runs deeper in weak inversion at the same 300 uA tail, so its gm rose
from 2.3 to 2.75 mS and its gate capacitance fell from 0.44 to 0.38 pF. A 4.8 pF Miller
capacitor (from 3.2 pF) narrows the band.

The output stage acts like kT/C on the output node above the loop crossover, scaled by the
sink's gm over the output PMOS's gm. Two things cut it. A 2 pF MIM capacitor sits on vout
inside the cell, beside the 2 pF load. The sink now runs at about 0.5 V overdrive from its own
diode (55 units of 2/4, 550 uA at tt), so its gm is half that of an n-unit mirror at the same
current. The sink's gate hangs on its own filter, which also took the sink's gate-drain charge
off vbn_quiet and halved a 1 mV, 100 ns tail that it left on the signal bus at ss_cold.

The cell now draws about 230 uA more at tt, and active power is 5.77 mW against 5.01 mW
(`signoff sim signoff/weicds.toml power --corner tt`, schematic). The loop's DC gain fell from
68 to 53 dB (stability, tt). That is a gain error of a few tenths of a percent, which the frame
bench includes (1.012 uV/e- at tt), and the inl bench reads 0.088% at ss_cold.
