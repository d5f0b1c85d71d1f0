# Model against the channel: attempts

Row model_match, at most 3 mV between the real-number model and the transistor channel on the
same mid-scale pixels (5e5 electrons, bank B then bank A, frame_len 10, read_slot 0), at every
corner, and from attempt 4 on the rows model_match_25 and model_match_90 on pixels at 25% and
90% of full scale. Each attempt ran `signoff sim signoff/weicds.toml model --corner C` at tt,
ss_cold and ff_hot, with the drawn core's extracted netlist. Figures are the model's output less
the channel's, in mV, for the dark read and the judged reads.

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

## Attempt 4

Attempts 1 to 3 took every gain as a secant from the zero pixel to the mid-scale pixel, which is
the level that model_match judges, so the row agreed at that level by construction and said
nothing of the model's curvature (doc/notes/model-calibration-levels.md). From this attempt on,
the CTIA run and the read-path run take the model's gains from pixels at 20% and 80% of full
scale (2e5 and 8e5 electrons), and the model bench judges the model on the channel's pixels at
25%, 50% and 90%, each on bank B then bank A (frame_len 10, read_slot 0). model_match keeps the
mid-scale pair, and model_match_25 and model_match_90 hold the other two pairs to 3 mV. The
model also carries a square term of the CTIA's step and one of each follower's transfer.

The changes that went in together:

- Gains are chords from the 20% to the 80% pixel, and the CTIA's Cint and square term pass
  through its steps at both charges.
- Offsets come from each bank's second zero pixel, because the first read of each bank after
  wake-up lies 0.3 to 0.7 mV away from the second one in the read-path run. The read-path run
  now raises pre in the wake count as the sequencer does, which did not close that gap.
- The difference amplifier's gain is taken against the signal bus alone. The reset bus moves
  0.27 to 0.40 mV with the signal between the two steps, and the model's reset follower does
  not carry that.
- The followers' square terms are least-squares fits to a slow ramp of their gates from the
  zero-pixel gate to the full-scale gate. The ramp replaces the DC sweep
  (doc/notes/model-follower-ramp.md).

Figures are the model's output less the channel's, in mV, with the drawn core's extracted
netlist. The row columns give the magnitude of the worse bank at each level.

| Corner | Dark A | Mid B | Mid A | 25% B | 25% A | 90% B | 90% A | 50% row | 25% row | 90% row |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.78 | 0.88 | 0.71 | 0.50 | 0.67 | 0.48 | 0.80 | met, 0.88 | met, 0.67 | met, 0.80 |
| ss_cold | 0.55 | 0.49 | 0.55 | 0.15 | 0.57 | 0.07 | 0.68 | met, 0.55 | met, 0.57 | met, 0.68 |
| ff_hot | 0.23 | -0.78 | -0.44 | -0.21 | -0.10 | -1.05 | -0.84 | met, 0.78 | met, 0.21 | met, 1.05 |

The errors now sit within 1.05 mV at every level and corner, and the dark read, which no row
judges, lies with them (it was 0.6 to 1.5 mV off in attempt 3). The mid-scale figure rose from
0.55 to 0.88 mV at tt and fell from 1.29 to 0.55 mV at ss_cold and from 1.78 to 0.78 mV at
ff_hot. Two earlier runs of the same bench, one with the followers' DC sweep in place of the
ramp and one without the wake count's pre, gave the same judged reads within 2 uV.

With the fault core_sel_a_unshifted applied to a copy of the tree, the same bench at ss_cold read
model.mid_error_mv = 160.45, so model_match still catches it. model_match_90 missed as well
(156.40 mV), while model_match_25 read 2.36 mV, within its limit.
