# Difference amplifier

The difference amplifier turns the two bus levels into one output,
vout = vref_out + (22/20)(bus_rst - bus_sig), so vout falls from 2.0 V in the dark to about
1.0 V at full scale. The 22/20 makes up the charge sharing onto the follower gates and the gain
lost in the source followers.

## Design

The cell is a two-stage Miller OTA (`weicds_diffamp_ota`) around a resistor network
(`weicds_diffamp_network`). The signal side uses one res_high_po unit (w=4 l=8, about 752 Ohm),
20 in the input leg (15.0 kOhm) and 22 in the feedback leg (16.5 kOhm). The reference side uses
a unit of twice the width, 10 and 11 of them, so it runs at a quarter of the impedance with the
same 22/20 ratio (see diffamp-noise-rework.md). Two 1.06 pF MIM units sit across the feedback
leg and 2.1 pF from inp to vss, which gives an output time constant of about 37 ns at tt (46 ns
at ss_cold and 29 ns at ff_hot, where resistors and capacitors move together).

The OTA has an NMOS input pair (480/0.5, 150 uA each at tt) with its common mode at about
1.8 V, a PMOS mirror load, and a PMOS common-source output stage with a 550 uA NMOS sink that
runs at a high overdrive from its own diode. The tail takes its gate from vbn through a local
100 kOhm and 2 pF filter, and the sink's gate has a filter of its own, so the output swing does
not reach the shared line. Compensation is 4.8 pF with a 0.7 kOhm zero resistor, and 2 pF of
MIM sits on vout beside the 2 pF load. About 4.1 pF with 0.7 kOhm from the mirror gate to vss
cancels the supply ripple that the Miller capacitor would bring to vout
(diffamp-supply-rejection.md). vbp is not used.

The sizes of the first cut (a 240/1 pair, 3.2 pF, a 350 uA sink and one unit throughout the
network) are kept in the results table below for their history.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdda | supply | 3.0 to 3.6 V |
| vss | supply | ground, also the resistor body |
| vbn | input | n unit bias voltage |
| vbp | input | p unit bias voltage, not loaded |
| bus_rst | input | reset bus, 1.55 to 1.7 V |
| bus_sig | input | signal bus, bus_rst to bus_rst + 1.0 V |
| vref_out | input | 2.0 V reference, through 100 Ohm |
| vout | output | 2.0 V dark to 1.0 V full scale, 2 pF load |

## Benches

The loop bench of the first cut, `diffamp_loop`, broke the loop between the OTA output and vout
with a Middlebrook probe (a series voltage source and a shunt current source, two AC runs), so the
operating point was the closed-loop one and both sides kept their loading. It ran at the dark and
full-scale levels of bus_sig and also ran `.noise` at vout. Its loop-gain part now lives in
`benches/stability.sp` (dark level, real reference), and the channel's noise estimate
(`scripts/noise_bench.tcl`) replaced its noise runs. The buses are 500 Ohm to a DC level
with 3 pF, and the bias is an ideal current into a diode n unit and p unit, scaled 0.65x at
ss_cold and 1.6x at ff_hot as the reference will be.

`benches/diffamp_step.sp` steps the bus_sig source by 1.0 V up at 50 ns and down at 450 ns,
through 500 Ohm onto 3 pF, with bus_rst held at 1.6 V. It prints the gain from the settled levels
and the last time vout and bus_sig are more than 1 mV from their settled values.

## Results

The table below is from the first cut (2.1 pF, 21/20) and is kept for its history. The current
figures are in diffamp-noise-floor.md and diffamp-vbn-kick.md.

From the schematic, with the benches above.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase margin (deg) | diffamp_loop | 68.5 | 70.7 | 64.5 |
| Loop unity-gain frequency (MHz) | diffamp_loop | 85.5 | 64.1 | 107.9 |
| Loop gain at 1 Hz (dB) | diffamp_loop | 66.1 | 67.6 | 63.1 |
| Supply current (uA) | diffamp_loop | 463 | 308 | 730 |
| Output noise, 1 kHz to 1 GHz (uV rms) | diffamp_loop | 152 | 133 | 173 |
| Output noise, 1 kHz to 7.1 MHz (uV rms) | diffamp_loop | 79 | 72 | 87 |
| Gain | diffamp_step | 1.0492 | 1.0491 | 1.0489 |
| vout within 1 mV, rise and fall (ns) | diffamp_step | 251 | 308 | 196 |
| bus_sig within 1 mV, rise (ns) | diffamp_step | 15.1 | 20.7 | 14.7 |
| bus_sig within 1 mV, fall (ns) | diffamp_step | 9.4 | 16.7 | 9.3 |
| Inverting input swing, peak to peak (mV) | diffamp_step | 92 | 110 | 87 |

With bus_rst at 1.7 V the bus settles within 22.3 ns at ss_cold and 9.2 ns at ff_hot, and the
phase margin is 70.2 and 64.4 deg.

vout needs about seven time constants to come within 1 mV, which is longer than the 166.7 ns
pixel slot. This follows from the 35 ns output pole and not from the OTA.

The wideband noise is above the 100 uV share. The resistors give 85 uV, which is what the 16kTR
sizing intended, but the OTA adds its own noise over its full loop bandwidth, because the noise
gain falls to one above the feedback pole (see diffamp-wideband-noise.md).
