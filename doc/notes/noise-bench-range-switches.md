# Noise bench: the CTIA's range switches

At x1 the three series range switches (xsub, xsuc, xsud) are on, and each one joins its 40 fF
unit to pix through its channel. The noise bench ran the CTIA as the netlist has it, so those
fully-on nfet_g5v0d10v5 switches carried the kit's wrong thermal noise into the CTIA term. The
bench now treats them as it treats the bank's switches. Its switches deck measures one range
switch at the corner, with pix's 0.4 V on both sides and its gate on the range gate rail of a
CTIA in reset, and a second copy of it gives the gate-to-channel capacitance from the AC current
into its gate with both sides at AC ground. The CTIA deck then uses a copy of the netlist's
weicds_ctia (weicds_ctia_noise) in which each on series switch is a resistor of that value, with
its thermal noise, and half the gate capacitance from its gate line to each side. The switch
lines are found by name and by their connection to pix, and the bench stops if one of the three
is missing, garbled or sized unlike the others.

| Figure (tt) | Value |
|---|---|
| Gate rail (noise_gate_rail_v) | 2.012 V |
| Range switch on-resistance (noise_range_ohm) | 5432 Ohm |
| Gate to channel (noise_range_gate_ff) | 1.684 fF, so 0.84 fF to each side |

## The rail's share

The gate capacitance carries the noise of the gate rail and its drivers onto pix, and this is
printed as its own term, noise_ctia_rail_uv. A second CTIA run puts 1 F on each on switch's gate
line, and the rail's share is the difference between the two runs after CDS weighting. We do not
take it from a run without the gate capacitors, because they also load pix and top plates with
about 5 fF, which alone moves the CTIA term by about 1 uV. In plain ngspice runs of the bench's
CTIA deck at tt, resistors alone read 115.9 uV, resistors with the quiet gate lines 117.0 uV and
resistors with the gate lines live 117.7 uV. The gate lines already carry 0.5 pF each, so the
1 F changes the load on pix by nothing that shows. noise_ctia_uv is now the CTIA without the
rail, and the two add in the total.

## Other ranges

The bench takes the gain code as its argument (0 for x1 by default, 1 for x2, 2 for x4) and
ties unit_b and units_cd to match. At x2 only xsub is replaced. At x4 no series switch is on, so
the CTIA deck is the netlist's circuit under a new name and the rail term is 0. The park
switches stay transistors at every range, because their plates are off the summing node. A run
at x4 with them as resistors read the same CTIA term to 0.01 uV. The 1 GH inductor that sets
the CTIA deck's DC level grows to 2 GH at x2 and 4 GH at x4, so that its resonance with Cint
stays near 13 Hz. The bench entry noise_x4 runs the bench at code 2, and the row noise_x4 holds
its noise_e to 100 e- at tt. The dynamic range keeps full scale at 1.0 V at the CTIA output,
which is 250,000 e- at x4.

## Figures

Runs: `signoff sim signoff/weicds.toml noise --corner tt` (and `--corner ss_cold`, `--corner
ff_hot`) and `signoff sim signoff/weicds.toml noise_x4 --corner tt`, each with its own `--out`
folder. The x2 column comes from a configuration outside signoff/ that adds the bench at code 1.
Every term in uV is at the CTIA output. Terms not listed (kT/C of the samples and precharge,
followers, select switches, amplifier, read path below 0.1 Hz) did not move at x1.

| Figure | x1 tt, before | x1 tt, after | x2 tt | x4 tt |
|---|---|---|---|---|
| noise_ctia_uv | 117.73 | 116.76 | 180.36 | 295.15 |
| noise_ctia_rail_uv | | 13.18 | 14.89 | 0 |
| noise_ctia_below_uv | 1.98 | 1.98 | 3.87 | 7.66 |
| noise_total_uv | 178.94 | 178.79 | 225.66 | 324.54 |
| noise_cint_ff | 159.87 | 159.87 | 79.94 | 39.98 |
| noise_e | 178.6 | 178.4 | 112.6 | 81.0 |
| dynamic_range_db | 74.95 | 74.95 | 72.93 | 69.77 |

At x4 the 81.0 e- come mostly from the CTIA (73.7 e- with its bound below 100 Hz), the
difference amplifier (28.0 e-), each hold capacitor's kT/C (11.4 e-), the followers (5.9 e-) and
the select switches (5.6 e-).

| Figure (x1) | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|
| noise_ctia_uv | 97.87 | 97.13 | 498.79 | 498.42 |
| noise_ctia_rail_uv | | 10.13 | | 17.34 |
| noise_range_ohm | | 4663 | | 6267 |
| noise_e | 177.7 | 177.6 | 454 | 454 |
| dynamic_range_db | 76.30 | 76.30 | 65.46 | 65.46 |

## Leakage at ff_hot

The CTIA term at ff_hot does not come from the bench. ngspice's noise summary puts it on the
three switches that are off with pix's 0.4 V across them: the park switches at x1, the series
switches at x4. Each one leaks 58 pA from pix to vss at ff_hot (1 pA at tt), and its shot and
1/f noise integrate on Cint. At x4 the same run of noise_x4 at ff_hot reads 425 e-. The noise
rows stand at tt, but the operating point's 174 pA would also flow in every dark pixel at 85 C.
That is about 0.25 V at x1 over the 1200-slot frame, and the whole swing at x4, so the range
switches' off leakage needs a fix in the CTIA and a product frame at 85 C to confirm it.
