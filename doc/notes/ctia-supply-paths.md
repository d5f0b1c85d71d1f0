# CTIA: paths from vdda to the hold node

While integrating, pix is a virtual ground and Cint takes every charge that reaches it, so a
capacitance C from pix to a node that moves by v puts (C / Cint) v on out. 1 fF moving with vdda
gives -44 dB at the output, and the target of -50 dB (goal -52 dB) leaves about 0.5 fF in all.
The OTA adds its own term. An error at its input reaches out with the noise gain of about 3, and
the input pair's drains and tail couple into pix through the pix-side device's gate capacitance.

The block bench ctia_psrr measures the transfer from vdda to a 2 pF hold capacitor behind the
bank's sampling resistor, with the CTIA integrating at the dark level and at full scale, each copy
on its own reference. A third copy has its bias lines tied to vdda and vss for AC (through 1 F,
at the reference's DC levels), so that `vdda_hold_db_worst_ideal_bias` gives the CTIA's own
rejection and the difference to `vdda_hold_db_worst` is the reference's share.

## Results

Worst figure from 10 kHz to 1 MHz, both output levels (`signoff sim signoff/weicds.toml
ctia_psrr --corner CORNER`, schematic). No vddl reaches the CTIA or the reference. rst comes from a
level shifter whose output stage runs on vdda, so there is no vddl analysis.

| Corner | Before | After | After, ideal bias lines |
|---|---|---|---|
| tt | -14.6 dB | -44.8 dB | -54.4 dB |
| ss_cold | -15.1 dB | -45.3 dB | -53.4 dB |
| ff_hot | -13.9 dB | -43.6 dB | -54.1 dB |

Before, the curve was flat at -14 to -15 dB up to 1 MHz and fell to -17 to -19 dB at 6 MHz. After,
it is flat at -46.5 to -48 dB below 100 kHz, has its worst point between 300 kHz and 1 MHz, and is -50 to
-52 dB at 6 MHz.

## Paths

Each path below was isolated with probe copies of the bench's dark copy at tt (ff_hot where
named). In one probe every group of vdda connections inside the cell had its own AC source, and in
another the node voltages were read with the bias lines ideal. The groups that share a bias do not
add: the tail's source alone gives -10 dB and the reference alone -12 dB, but with vbp following
vdda they cancel to within a few percent.

| Path | Before | After | Change |
|---|---|---|---|
| pix-side input device, well on vdda (gate-to-body, 40 to 50 fF) | -4.0 dB alone | gone | both wells on the tail |
| vref-side input device, well on vdda (back gate, as an input error) | -6.8 dB alone | gone | same |
| PMOS half of the reset switch, well / overlap to rst_b | -48.6 / -51.7 dB alone | gone | PMOS half and rst_b removed |
| output conductance of the tail and of the p units for sink_bias and casc_n | -47.8 dB (ideal bias, wells on the tail) | -53.6 dB | PMOS cascodes on casc_p |
| boost amplifier's offset under ripple (mirror output device only sees it) | -44.4 dB (ideal bias, ff_hot) | -55.4 dB | cascode on the mirror output |
| reference: vbp and vbn do not follow vdda exactly (0.8% at 10 kHz, 2.5% at 1 MHz on vbp), total with the reference once the wells were on the tail | -43.1 / -37.2 dB at 10 kHz / 1 MHz | -47.9 / -45.7 dB | vbp filter, cascoded units, smaller pair |

The reference path is what remains, and it is covered in doc/notes/ctia-supply-reference.md.

## How the reference's error gets in

Every current in the CTIA comes from the reference, whose current rises with vdda by 4.6% per
volt at 10 kHz and by 14 to 16% per volt at 1 MHz at tt (5.8 to 6.2% and 19 to 23% at ss_cold),
alike on the n and p sides. A change in the tail current moves the tail node by about its relative change times
67 mV, because the pair's Vsg follows its current, and the tail node now carries the pair's wells.
The gate-to-source and gate-to-body capacitance of the pix-side device (about 80 fF at W 100, as the probes read it)
bring that onto pix. The cascode currents follow too, so the fold nodes move and reach pix through
the device's gate-to-drain overlap.

The 20 kOhm and 10 pF filter between vbp and every p unit of the CTIA ties their gates to vdda
above 0.6 MHz. It gives 4 to 6 dB near 1 MHz, and its 0.26 us time constant is short enough for
the wake-up and lag rows. A slower filter was tried before for noise and failed the lag row
(doc/notes/ctia-vbp-filter.md), and with the wells on the tail the tail current's settling after
power-down reaches pix even more strongly. The filter also lowers the CTIA line in the noise
bench, from 119.1 to 116.7 uV with the W 67 pair used for that comparison.

## Input pair size

With the wells on the tail, the pair's size sets both the tail coupling and the noise. The
CTIA line of the noise bench at tt and the worst supply figure were as follows.

| Pair (each) | CTIA noise | Total noise | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| W 134, 67 um2 | 115.1 uV | 177.1 e- | -43.3 dB | -43.9 dB | -42.0 dB |
| W 100, 50 um2 (kept) | 113.3 uV | 176.0 e- | -44.8 dB | -45.3 dB | -43.6 dB |
| W 67, 34 um2 | 116.7 uV | 178.2 e- | -46.6 dB | -46.9 dB | -45.4 dB |

W 100 keeps the noise at the old figure (113.5 uV, 176.1 e-). W 67 would give about 1.7 dB more
rejection for 2.2 e- more noise.
