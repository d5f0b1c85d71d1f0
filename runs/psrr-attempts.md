# Supply rejection, attempts

## The channel's row, psrr_vdda

Row: at most 10 e- per mV of vdda ripple from 10 kHz to 1 MHz against a dark pixel of the
1200-slot frame, referred to the input, at every corner. Each figure below comes from
`signoff sim signoff/weicds.toml psrr --corner CORNER --out build/try/FOLDER` on the channel with
the drawn core extracted and the other blocks as schematics. The bench grew while the attempts
ran. Up to attempt 3's first line it gave the .ac figure alone. From then on it also runs short
frames under 10 mV of ripple in three timings, which separate what the ripple leaves at the
reset sample, the signal sample and the read, and it adds what their sum exceeds the .ac figure
by to the whole curve.

| Design | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Before (pair wells on vdda, Miller amplifier) | 383.2 | 419.1 | not run | psrr_tt, psrr_ss_cold |
| Attempt 1: CTIA supply paths (pair wells on the tail, NMOS-only reset switch, cascoded tail and bias units, vbp filter) | 26.5 | not run | not run | psrr_tt2 |
| Attempt 2: reference with cascoded mirrors and ripple cancellation | 17.2 | 27.9 | not run | psrr3_tt, psrr3_ss_cold |
| Attempt 3: amplifier's mirror-gate cancellation capacitor, .ac alone | 5.93 | 7.70 | 5.98 | psrr4_* |
| Attempt 3, with the short frames' excess at 683 kHz | 10.46 | 12.13 | 10.52 | psrr6_* |

Attempt 1 is the CTIA's (doc/notes/ctia-supply-paths.md), attempt 2 the reference's
(doc/notes/bias-supply-rejection.md) and attempt 3 the amplifier's, whose own three attempts are
below. Each moved the figure by what its block held, and the row is still missed by 5 to 21%.

What holds it now, from the short frames at 683 kHz (e- per mV, tt / ss_cold / ff_hot): the
reset sample takes 4.05 / 4.45 / 3.95 and the signal sample 4.29 / 4.75 / 4.16, where .ac puts
about 1.9 / 2.4 / 1.8 on each (its figure at 683 kHz less the read share, halved), and the read takes 1.70 / 1.81 / 2.28, as .ac does. So each
sample carries about 2.2 e- per mV that .ac cannot see. It samples vdda at the instant the
switch opens. The sampling switch's channel charge, which follows the gate's high level and so
vdda, explains about a third of it by hand (2.9 fF of channel, half of it onto 2 pF, 0.7 uV per
mV). The rest is not found. The next step is to find that term with a transient that moves a
ripple burst across the rX edge alone, then to take the switch gates' high level off vdda or to
cancel the charge with a dummy switch in the drawn bank.

The figures at 1.13 MHz were 11.98 / 15.41 / 10.95 for the short frames' sum against 8.02 /
11.63 / 6.75 from .ac (psrr5_*); 683 kHz lies inside the row's band, near its worst.

## The read path's row, read_path_supply_rejection

Row: vdda to vout of the read path at most -46 dB from 10 kHz to 1 MHz at tt, ss_cold and
ff_hot (diffamp_psrr.vdda_vout_db_worst), goal -50 dB. Every figure comes from the schematic
through `signoff sim signoff/weicds.toml BENCH --corner CORNER --out FOLDER`, with the drawn
core's extraction in the channel benches, unless it is marked as a side run. Side runs are
signoff's decks run by hand with ngspice in signoff's compatibility mode, one device changed.
"Before" is the cell as it was before attempt 1, run again for this record in build/amp2/base_*
(the gain margin in basegm_stability_*). diffamp_gm_db is the stability bench's new figure, the
margin below the loop gain at the first phase crossing of -180 deg or, if higher, wherever the
phase lies beyond it.

### Read path attempt 1: indirect compensation through NMOS cascodes

NMOS cascodes (240/0.5) between the input pair and the mirror, with their own 10 uA bias stack
and 1 pF on casc_gate, and the 4.8 pF Miller capacitor moved from stage1 to the low-impedance
node under the cascode (fold_out). The zero resistor was removed.
doc/notes/diffamp-indirect-compensation.md describes it. Runs in build/amp/try1_*.

| Figure | Corner | Before | Attempt 1 |
|---|---|---|---|
| vdda_vout_db_worst (dB) | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -48.8 / -46.0 / -51.8 |
| diffamp_pm_deg | tt / ss_cold / ff_hot | 79.0 / 82.3 / 74.8 | 82.5 / 88.7 / 71.1 |
| diffamp_gm_db, side run | tt / ss_cold / ff_hot | 22.6 / 23.1 / 22.2 | 4.2 / 4.5 / 4.6 |
| settle, reset rise / fall, signal rise / fall (ns) | ss_cold | 47.4 / 26.6 / 34.7 / 46.2 | 49.0 / 27.1 / 35.4 / 45.1 |
| diffamp_step, bus rise / fall (ns) | ss_cold | 35.6 / 39.3 | 33.7 / 35.5 |
| noise_diffamp_uv | tt | 112.0 | 166.7 |
| noise_e | tt | 176.1 | 215.0 |
| power_active (mW) | tt | 6.644 | not run (10 uA more, about 0.03 mW) |

Attempt 1's gain margins are side runs of this round's stability deck with attempt 1's OTA in
place (build/amp2/scratch/try1b_stab_*). The cascode's zero
near the crossover leaves a loop-gain shelf just under 0 dB from 90 to 210 MHz, so the gain
margin is about 4 dB while the phase margin looks fine. The noise row failed (215 against 200
e-). Not kept.

### Read path attempt 2: cancellation capacitor on the mirror gate

A 45/45 MIM capacitor (about 4.1 pF) from the mirror gate to vss, nothing else changed. The
diode xm3 charges it, so the mirror gate lags vdda and xm4 delivers s Cm vdda into stage1. That
is the current which the Miller capacitor and the stage1 node draw while stage1 follows vdda,
and which the loop had to supply before. The cancellation depends on Cm and Cc only, not on any
gm. The cell was at build/amp2/a2_cell.spice.

Side runs of the diffamp_psrr deck chose the size (vdda_vout_db_1meg, dB):

| MIM side (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | -35.4 | -31.7 | -39.9 |
| 43 | -60.6 | -48.4 | -56.5 |
| 44 | -64.6 | not run | not run |
| 45 | -59.9 | -52.1 | -53.3 |
| 46 | -55.3 | not run | not run |
| 47 | not run | -51.2 | -50.3 |

| Figure | Corner | Before | Attempt 2 | Run |
|---|---|---|---|---|
| vdda_vout_db_worst (dB) | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -54.0 / -52.1 / -50.8 | a2_psrr_* |
| vdda_vout_db_1meg (dB) | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -59.9 / -52.1 / -53.3 | a2_psrr_* |
| diffamp_pm_deg | tt / ss_cold / ff_hot | 79.0 / 82.3 / 74.8 | 70.5 / 72.7 / 67.9 | a2_stab_* |
| diffamp_gm_db | tt / ss_cold / ff_hot | 22.6 / 23.1 / 22.2 | 30.0 / 31.0 / 28.9 | a2bgm_stability_* |
| diffamp_ugf_hz (MHz) | tt / ss_cold / ff_hot | 51.2 / 39.2 / 67.7 | 41.3 / 31.6 / 55.3 | a2_stab_* |
| settle, reset rise / fall, signal rise / fall (ns) | ss_cold | 47.4 / 26.6 / 34.7 / 46.2 | 47.2 / 27.1 / 34.4 / 45.2 | a2_settle_ss_cold |
| noise_diffamp_uv | tt | 112.0 | 113.8 | a2_noise_tt |
| noise_e | tt | 176.1 | 177.3 | a2_noise_tt |

The capacitor puts a mirror pole at gm3 / Cm, about 40 MHz, under the loop crossover. Above it
the mirror half of the input stage's signal falls away, so the crossover fell by a fifth, the
phase margin by 7 to 10 deg, and noise_e rose by 1.2 e-. Every row that was run held, and the
supply row met its goal, but the noise rise led to attempt 3. Power, power-down, wake, frame,
inl and offset were not run for attempt 2.

### Read path attempt 3: the same capacitor behind 0.7 kOhm

xrm, one res_high_po of w=1 l=1.2 (about 0.7 kOhm, the zero resistor's size), in series with the
capacitor of attempt 2. Above 1 / (2 pi Rm Cm), about 55 MHz, the capacitor's impedance is
bounded by Rm, so the mirror keeps most of its gain near the crossover. The resistance also
puts a phase error on the cancelling current, which shows at ss_cold first.

Side runs of the diffamp_psrr deck at ss_cold (vdda_vout_db_worst, dB):

| Resistor (w=1) | MIM 42 | MIM 43 | MIM 45 | MIM 47 | MIM 49 |
|---|---|---|---|---|---|
| none | not run | -48.4 | -52.1 | -51.2 | not run |
| l=1.2 (0.7 kOhm) | not run | not run | -50.3 | not run | not run |
| l=2 | not run | not run | -49.7 | not run | not run |
| l=3 (1.3 kOhm) | -45.8 | -47.1 | -49.1 | -48.3 | -45.4 |
| l=6 (2.2 kOhm) | not run | not run | -47.4 | not run | not run |

With l=3 the noise bench gave noise_e 176.0 (build/amp2/a3rm_noise_tt), and with l=1.2 it gave
176.2, so l=1.2 was kept for the better ss_cold figure. Side runs of the stability deck at tt
gave 77.4 deg with l=1.2, 79.3 with l=3 and 80.2 with l=6.

| Figure | Corner | Before | Attempt 3 | Run |
|---|---|---|---|---|
| vdda_vout_db_worst (dB) | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -54.0 / -50.3 / -50.8 | a3_diffamp_psrr_* |
| vdda_vout_db_1meg (dB) | tt / ss_cold / ff_hot | -35.4 / -31.7 / -39.9 | -58.1 / -50.3 / -53.8 | a3_diffamp_psrr_* |
| diffamp_pm_deg | tt / ss_cold / ff_hot | 79.0 / 82.3 / 74.8 | 77.4 / 79.8 / 74.2 | a3_stability_* |
| diffamp_pm_deg at 3.0 V | ff_hot | 73.9 | 72.9 | a3_stability_ff_hot |
| diffamp_gm_db | tt / ss_cold / ff_hot | 22.6 / 23.1 / 22.2 | 25.6 / 26.4 / 25.0 | a3b_stability_* |
| diffamp_ugf_hz (MHz) | tt / ss_cold / ff_hot | 51.2 / 39.2 / 67.7 | 42.3 / 32.2 / 57.1 | a3_stability_* |
| settle, reset rise / fall, signal rise / fall (ns) | tt | 32.2 / 20.9 / 25.4 / 41.9 | 32.0 / 21.0 / 25.3 / 41.3 | a3_settle_tt |
| settle, reset rise / fall, signal rise / fall (ns) | ss_cold | 47.4 / 26.6 / 34.7 / 46.2 | 47.3 / 27.0 / 34.3 / 45.3 | a3_settle_ss_cold |
| settle, reset rise / fall, signal rise / fall (ns) | ff_hot | 22.4 / 18.1 / 18.7 / 35.7 | 22.3 / 17.7 / 18.6 / 33.6 | a3_settle_ff_hot |
| diffamp_step, bus rise / fall (ns) | ss_cold | 35.6 / 39.3 | 32.8 / 37.7 | a3_diffamp_step_ss_cold |
| diffamp_step, vout rise / fall (ns) | ss_cold | 315.8 / 315.4 | 315.0 / 314.6 | a3_diffamp_step_ss_cold |
| noise_diffamp_uv | tt | 112.0 | 112.1 | a3rm07_noise_tt |
| noise_e | tt | 176.1 | 176.2 | a3rm07_noise_tt |
| power_active (mW) | tt | 6.644 | 6.644 | a3_power_tt |
| power_down (uA) | ff_hot | 0.187 | 0.230 | a3_powerdown_ff_hot |
| wake_us | ss_cold / ff_hot | 4.418 / 4.418 | 4.418 / 4.418 | a3_wake_* |
| drift vout / buses / hold (mV) | ss_cold | 0.0003 / 0.0027 / 0.00001 | 0.0003 / 0.0026 / 0.00001 | a3_wake_ss_cold |
| drift vout / buses / hold (mV) | ff_hot | 0.0004 / 0.0032 / 0.0023 | 0.0004 / 0.0032 / 0.0023 | a3_wake_ff_hot |
| gain_uv_per_e | tt / ss_cold / ff_hot | 0.9791 / 0.8652 / 1.1100 | 0.9791 / 0.8652 / 1.1100 | a3_frame_* |
| lag_mv | tt / ss_cold / ff_hot | 0.406 / 0.238 / 0.705 | 0.417 / 0.238 / 0.642 | a3_frame_* |
| inl_pct | ss_cold / ff_hot | 0.0679 / 0.0244 | 0.0666 / 0.0236 | a3_inl_* |
| offset_a_b, sigma of 30 (mV) | tt | 0.096 | 0.116 | a3_offset_tt |

power_down rose by 43 nA at ff_hot. Side runs of the powerdown deck (with signoff's cosim
link) read the amplifier's mirror gate 4 to 5.9 us after entry: it still climbs toward vdda
by about 12 mV per us in both cells, through xm3 in subthreshold, and with xcm on it that takes
about 45 nA more. The current falls as the gate settles, and the row has 2 uA.

The offset row compares bank A with bank B through the same amplifier, so the amplifier's own
offset cancels in it. We take the move from 0.096 to 0.116 mV to come from the two new devices'
mismatch draws, which shift every later draw of the same seed. This was not checked further.

The frame runs at ss_cold and ff_hot report gain_typical as missed, because `--corner` runs that
tt-only row at the other corners too. Its limits hold at tt, and gain_corners is met at all
three. Kept in cells/weicds_diffamp.spice.
