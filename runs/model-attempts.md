# Model against the channel at mid-scale: attempts

Row model_match, at most 3 mV between the real-number model and the transistor channel on the
same mid-scale pixels (5e5 electrons, bank B then bank A, frame_len 10, read_slot 0), at every
corner. Each attempt ran `signoff sim signoff/weicds.toml model --corner C` at tt, ss_cold and
ff_hot, with the drawn core's extracted netlist. Figures are the model's output less the
channel's, in mV, for the dark read and the two mid-scale reads.

## Attempt 1

The read-path run drove the core's switches from PWL sources at vdda with 2 ns edges through
1 kOhm, one charge-sharing ratio served both banks, and each bus's time constant came from the
1 mV settling time of its step.

| Corner | Dark A | Mid B | Mid A | Row |
|---|---|---|---|---|
| tt | -0.51 | -3.02 | -2.28 | missed |
| ss_cold | -0.05 | -2.07 | -1.63 | met |
| ff_hot | -1.93 | -4.77 | -3.58 | missed |

An earlier run of the same bench with the buses' time constants fitted to a three-point tail
read -1.81 mV at tt. The tail was a slow drift of tens of uV after the main step, so the two
cascaded 36 to 39 ns poles left the model's output short at the sample by chance, and that fit
was dropped.

## Attempt 2

Every control of the CTIA and read-path runs goes through a kit buffer, inverter and level
shifter as in the channel (doc/notes/model-block-controls.md).

| Corner | Dark A | Mid B | Mid A | Row |
|---|---|---|---|---|
| tt | 1.48 | -1.14 | -0.32 | met |
| ss_cold | 1.05 | -1.88 | -1.09 | met |
| ff_hot | 0.57 | -2.59 | -1.48 | met |

## Attempt 3

Each bank shares its signal charge with its own ratio (doc/notes/model-bank-sharing.md), the
read-path run holds the CTIA's in-reset level in slots 0 and 1, and Cint is taken from the
charge's step less a dark frame's drift (10 uV at tt). The swing limits were then taken where
the CTIA's ramp and the followers' DC sweep leave their lines by 10 mV, which did not move the
mid-scale reads.

| Corner | Dark A | Mid B | Mid A | Row |
|---|---|---|---|---|
| tt | 1.48 | -0.33 | -0.55 | met, 0.55 |
| ss_cold | 1.05 | -1.17 | -1.29 | met, 1.29 |
| ff_hot | 0.57 | -1.78 | -1.74 | met, 1.78 |

The dark read, which the row does not judge, still differs by 0.6 to 1.5 mV. No block run
explains it yet.
