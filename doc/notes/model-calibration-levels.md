# Model gains taken at the level the row judged

The model bench took every gain of the real-number model as a secant from the zero pixel to the
mid-scale pixel (5e5 electrons), which is also the level that model_match judges. The row then
agreed at mid-scale by construction, and the model was a straight line between its offsets and
that one point, so runs/model-transfer.md showed none of the channel's curvature.

We now take the gains from pixels at 20% and 80% of full scale (2e5 and 8e5 electrons) in the
CTIA run and the read-path run, and judge the model on the channel's pixels at 25%, 50% and 90%
(rows model_match_25, model_match and model_match_90, 3 mV each). No parameter comes from a
judged level. The levels are set in scripts/model_bench.tcl and must stay clear of the judged
ones. The model also carries two square terms:

| Parameter | Block run | How |
|---|---|---|
| cint, ctia_square | CTIA alone, 2e5 and 8e5 e- | quadratic through the origin and both steps, less the dark frame's drift |
| share_sig_a, share_sig_b | read path | gate step from the 20% to the 80% pixel, each bank |
| sf_gain_sig, sf_gain_rst | read path | bus over gate from 20% to 80%, less the square term |
| sf_square_sig, sf_square_rst | slow ramp of the followers' gates | least-squares quadratic from the zero-pixel gate to the full-scale gate |
| amp_gain | read path | output over the signal bus from 20% to 80% |
| offsets, sf_shift_* | read path | each bank's second zero pixel |

Moving the calibration turned up two offsets that the secants had hidden. The first read of each
bank after wake-up lies 0.3 to 0.7 mV away from the second one in the read-path run, and the old
bank A secants started from that first read. Raising pre in the wake count, as the sequencer
does, did not close the gap, so the offsets now come from each bank's second zero pixel. The
reset bus also moves 0.27 to 0.40 mV with the signal between the 20% and 80% pixels, which the
model's reset follower does not carry, so the amplifier's gain is taken against the signal bus
alone. With both, the model's dark read, which no row judges, came within 0.8 mV of the channel's
(it was 0.6 to 1.5 mV off).

Results (`signoff sim signoff/weicds.toml model --corner C`, model against the extracted core,
worse bank at each level, mV):

| Corner | 25% | 50% | 90% |
|---|---|---|---|
| tt | 0.67 | 0.88 | 0.80 |
| ss_cold | 0.57 | 0.55 | 0.68 |
| ff_hot | 0.21 | 0.78 | 1.05 |
