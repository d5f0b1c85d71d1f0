# weicds

weicds is one readout channel of a long linear visible-light sensor on SKY130 (sky130A, the
g5v0d10v5 devices). A CTIA integrates the photodiode current on a 160 fF MIM capacitor, so 1.0 V
of output is one million electrons. The capacitor is four 40 fF units, and each channel's own
static gain code leaves two or three of them out of use for 2 or 4 uV/e- (x2 and x4). Two banks of hold capacitors alternate frame by frame, each
taking a reset sample right after reset and a signal sample at the end of integration
(four-sampling CDS). While one bank samples, the other is read through two PMOS source followers
onto 3 pF buses, and a resistive difference amplifier forms reset minus signal about vref_out.
Every pixel subtracts its own reset level, at a 6 MHz pixel rate. A beta-multiplier reference
biases the channel and turns it off in power-down, eleven level shifters lift the sequencer's
1.8 V controls to the analog supply, and a SystemVerilog sequencer runs the timing.

```
 pix ─┬─[CTIA]──ctia_out──12k──┬─r1─[C_RA]─sel_a─┐            ┌─ rst bus 3 pF ─┐
      │  Cint 4 x 40 fF        ├─s1─[C_SA]─sel_a─┼─┐ pre→vss  │                │
 0.2 pF + I_pd  reset switch   ├─r2─[C_RB]─sel_b─┘ ├─[SF rst]─┘   [diff amp x1.1]── vout (2 pF)
                               └─s2─[C_SB]─sel_b───┴─[SF sig]── sig bus 3 pF ─┘     vref_out
 clk, rst_n, pd, frame_len, read_slot, gain ─[sequencer, 1.8 V]─[kit buffers]─[11 level shifters]
 [beta-multiplier reference, start-up, power-down] ─ vbn, vbp to every block
```

## Results

The core (bank, followers and select switches) is drawn in Magic and extracted, and every
channel bench simulates that extracted netlist. The other blocks are schematics. Each figure
below is the worst over the three locked corners, tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C,
high resistance and capacitance) and ff_hot (ff, 3.6 V, 85 C, low resistance and capacitance),
from CI's `signoff run signoff/weicds.toml` on a clean clone of commit 61fd72a (its report.json
and bench logs). The offset figure is the sigma of 30 fixed-seed mismatch samples at tt, on one
mid-scale pixel (5e5 e-) of each bank in 10-slot frames. The bank difference depends on the
signal level and is larger on dark pixels, which the row does not measure. INL is the largest
distance of a pixel's output from the least-squares line through the pixels from 2% to 95% of
full scale, in percent of full scale. The noise figure is an estimate from `.noise` and kT/C terms, because ngspice has no periodic noise
analysis and its devices are silent in transient. Its read path takes the followers' schematic
with the extracted wiring of the gate lines and buses added. signoff words each row "met on the
schematic" because the blocks other than the core stay schematics.

| Row | Limit | Figure | Where | Source | Bench |
|---|---|---|---|---|---|
| Conversion gain, typical | 0.95 to 1.05 uV/e- | 0.982 | tt | extracted core | frame |
| Conversion gain, every corner | 0.8 to 1.2 uV/e- | 0.851 to 1.137 | ss_cold, ff_hot | extracted core | frame |
| INL, 2% to 95% of full scale | 0.3% | 0.086% | ss_cold | extracted core | inl |
| Input-referred noise | 200 e- rms | 178.4 | tt | estimate, extracted wiring | noise |
| Bus settling to 1 mV, reset rise / fall | 75 ns | 47.1 / 26.9 | ss_cold | extracted core | settle |
| Bus settling to 1 mV, signal rise / fall | 75 ns | 34.2 / 44.8 | ss_cold | extracted core | settle |
| Bank A to B offset at mid-scale, sigma of 30 samples | 2 mV | 0.122 | tt | extracted core | offset |
| Active power at 3.3 V | 7.5 mW | 6.65 | tt | extracted core | power |
| Power-down current, vdda + vref_out + vref_ctia | 2 uA | 0.276 | ff_hot | extracted core | powerdown |
| Wake-up to first pixel within 1 mV | 5 us | 4.42 | ss_cold | extracted core | wake |
| CTIA phase margin, reset and integrating | 60 deg | 66.3 | ss_cold | schematic | stability |
| Difference amplifier phase margin, 2 pF | 60 deg | 74.3 | ff_hot | schematic | stability |
| Reference start-up, 1 us supply ramp with pd low, and pd release | 2 us | 1.64 | ss_cold | schematic | startup |
| Noise, stretch | 140 e- rms | 178.4 (missed) | tt | estimate, extracted wiring | noise |
| Dynamic range, stretch | 74 dB | 73.39 (missed) | ff_hot | estimate, extracted wiring | noise |
| Lag, dark after bright, read slot 5 (own row) | 1 mV | 0.697 | ff_hot | extracted core | frame |
| Dark spread, read slot frame_len-1 (own row) | 1 mV | 0.316 | ss_cold | extracted core | frame_late |
| INL under constant light, 40-slot frames (own row) | 0.3% | 0.132% | ss_cold | extracted core | inl_light |
| CTIA phase margin at ff, 85 C, 3.0 V (own row) | 60 deg | 68.3 | ff_hot at 3.0 V | schematic | stability |
| CTIA gain-boost loop phase margin (own row) | 60 deg | 73.9 | ff_hot | schematic | stability |
| Difference amplifier gain margin, 2 pF (own row) | 10 dB | 24.96 | ff_hot | schematic | stability |
| Overload recovery, next two dark pixels of each bank after 1.5 to 10 times full scale (own row) | 1 mV | 0.583 | ss_cold | extracted core | overload |
| vdda ripple against a dark pixel of the 1200-slot frame, 10 kHz to 1 MHz (own row) | 10 e-/mV | 12.59 (missed, open) | ss_cold | .ac and short frames, extracted core | psrr |
| vddl ripple against a dark pixel, 10 kHz to 1 MHz (own row) | 10 e-/mV | 1.638e-09 | ss_cold | .ac, extracted core | psrr |
| Short frames under vdda ripple, worst misfit against the fitted ripple (own row) | 25% | 1.2% | ss_cold | extracted core | psrr |
| CTIA alone, vdda to the held sample, 10 kHz to 1 MHz (own row) | -52 dB | -53.4 | ff_hot | schematic | ctia_psrr |
| Read path, vdda to vout, 10 kHz to 1 MHz (own row) | -46 dB | -49.4 | ff_hot | schematic | diffamp_psrr |
| Drift before wake-up release, vout / buses / hold nodes (own rows) | 0.1 mV | -0.0004 / 0.0032 / 0.0141 | ff_hot | extracted core | wake |
| Model against the channel, mid-scale output | 3 mV | 0.91 | ss_cold | model and extracted core | model |
| Model against the channel at 25% / 90% of full scale (own rows) | 3 mV | 0.71 / 1.36 | ss_cold / ff_hot | model and extracted core | model |
| Sequencer testbench failures | 0 | 0 | none | RTL and model in Icarus | seqbench |
| Sequencer reset test, unknown outputs | 0 | 0 | none | RTL in Icarus | seqbench |
| Sequencer setup / hold slack, ss 100 C 1.60 V, 5% derate | 0 ns | 15.135 / 0.919 | slow | routed layout | seqflow |
| Sequencer setup / hold slack, ff -40 C 1.95 V, 5% derate | 0 ns | 17.924 / 0.208 | fast | routed layout | seqflow |
| Sequencer routed DRC violations | 0 | 0 | none | routed layout | seqflow |
| Gain ratio x2 / x1, error against 2.00 (own row) | 1% | 0.021% | tt | extracted core | ranges |
| Gain ratio x4 / x1, error against 4.00 (own row) | 1% | -0.035% | ss_cold | extracted core | ranges |
| CTIA alone, Cint ratio x1 / x2 and x1 / x4, error (own rows) | 1% | 0.007% / 0.074% | ss_cold | schematic | ctia_range |
| Spread of the CTIA's ratio x2 / x4, sigma of 30 samples (printed) | 1% | 0.082% / 0.127% | tt | schematic | ctia_range |
| INL at x4, 2% to 95% of full scale (own row) | 0.3% | 0.238% | ss_cold | extracted core | inl_x4 |
| Input-referred noise at x4 (own row) | 100 e- rms | 80.8 | tt | estimate, extracted wiring | noise_x4 |
| Lag at x4, dark after bright (own row) | 1 mV | -0.085 | ff_hot | extracted core | ranges |
| First pixel of each bank after a range change (own row) | 1 mV | 0.440 | ff_hot | extracted core | ranges |
| Reads with a wrong range tag (own row) | 0 | 0 | tt | extracted core | ranges |
| CTIA phase margin integrating at x2 and x4 (own row) | 60 deg | 87.0 | ss_cold | schematic | stability |
| Model against the channel at x4, mid-scale (own row) | 3 mV | 2.15 | ss_cold | model and extracted core | model_x4 |
| vdda ripple at x4, 10 kHz to 1 MHz (own row) | 10 e-/mV | 5.27 | ss_cold | .ac and short frames, extracted core | psrr_x4 |
| vddl ripple at x4 (own row) | 10 e-/mV | 4.504e-10 | ss_cold | .ac, extracted core | psrr_x4 |
| Short frames at x4, worst misfit (own row) | 25% | 2.2% | ss_cold | extracted core | psrr_x4 |
| CTIA alone at x4, vdda to the held sample (own row) | -52 dB | -42.7 (missed, open) | ff_hot | schematic | ctia_psrr |

The noise at tt (CI on 61fd72a, 178.8 uV in all) is made of the CTIA (116.7 uV after CDS from
100 Hz, with its range switches as their measured on-resistance), the range gate rail's noise
through the on switches (13.2 uV), the kT/C of the reset and signal samples (45.6 uV each), the precharge kT/C after
charge sharing (11.3 uV each gate), the followers and buses (23.5 uV), the select switches'
on-resistance (22.5 uV), the difference amplifier (112.1 uV from 0.1 Hz) and the read path's
1/f noise from 1 mHz to 0.1 Hz (10.9 uV), all referred to the CTIA output, where 1 uV is one
electron. The bench measures the sampling path (13.1 kOhm, high-po and switch) and a select
switch (1.25 kOhm) at the dark hold level, and the gate lines come from the extraction, so each
follower gate carries 140.9 fF and the charge sharing is 0.934 at tt. The first pixel after
wake-up lies within 0.18 mV of its settled value at every corner (CI's run), after a 10 us sleep in which
vout is held at vss, the signal bus follows it and the reset bus rests at vref_out.

At power-up, pd must be held high until vdda and vddl have settled. The reference then starts on
the release of pd, as in a wake-up. With pd low through a slow supply ramp the reference stayed
off at 85 C on fast devices, and the channel then gives no output until pd is pulsed. The
start-up row is judged on a 1 us supply ramp with pd low and on a release of pd.

The drawn core alone is judged by its own configuration, `signoff run signoff/weicds_core.toml`:
DRC and LVS clean, an area of 40988 um2, each bus settling to 1 mV after a 1.0 V step in
38.5 ns at worst (ss_cold) (core_step bench, extracted, with 3 pF and the amplifier's input leg on
each bus), and pre, pd_a_b and load_bias each coupling alike to the two follower gates (0.001,
0.002 and 0.012 fF apart, against 0.1 fF, couplings bench on the extraction). Its layout is
below, drawn from the built GDS by `make layout-png` (metal layers only). The sixteen 0.5 pF hold
units sit in a 4 x 4 common-centroid array inside a ring of dummy units, with banks A and B
mirrored about its axis, and the followers and their loads are to the right. Each follower gate
line runs between vss lines with the same neighbours as the other, so that a control edge kicks
both gates alike (doc/notes/layout-gate-neighbours.md).

![drawn core](doc/layout.png)

The datasheet, doc/datasheet.md, gives the pins, operating conditions, the sequencer's timing,
every row with its source and run, the conditions under which the figures hold, and the main
curves.

The real-number model, model/weicds_model.sv, follows the channel's equations and runs with the
sequencer's RTL. The model bench takes its parameters at each corner from block runs on the kit
(the CTIA alone, the drawn core read frame by frame through the difference amplifier, and a slow
ramp of the followers), every control going through a kit buffer and a level shifter as in the
channel. Its gains are chords between the 20% and 80% pixels, and it carries the square terms of
the CTIA and the followers. It then runs the model and the transistor channel on the same pixels
and judges them at 25%, 50% and 90% of full scale, away from the calibration points. The two agree
within 0.28, 0.12 and 0.26 mV at tt, 0.90, 0.74 and 0.76 mV at ss_cold and 0.84, 0.64 and 1.34 mV
at ff_hot (mid-scale, 25% and 90%), in CI's run. The model bench prints every parameter, so `make model-check`
shows them at one corner. runs/model-attempts.md records its four attempts. The model follows
the range lines with the Cint, reset level and square term that the CTIA alone gives at each
range, and the bench takes the gain code as an argument: bench model_x4 runs it at x4 (row
model_match_x4), where the model and the channel agree within 0.51, 0.14 and 0.27 mV at tt, 2.16,
0.68 and 0.69 mV at ss_cold and 0.67, 0.52 and 1.27 mV at ff_hot (mid-scale, 25% and 90%, in the
runs of `make model-records`).
Every read must carry the range tag of the range asked for, in the model and in the channel.

The sequencer's own testbench, rtl/weicds_seq_tb.sv, runs in Icarus with twelve self-checking
cases: sel of the read bank high through valid, pre clear of every sampling and select edge, no
read of a bank that has sampled nothing since reset or wake-up, read slots frame_len-3 to
frame_len-1, the clock stopped as pd rises, the clamps of frame_len and read_slot, range lines
that move only at the latch in the middle of slot 0 while rst is high, a range change every
frame, gain code 3 acting as 2, range changes together with pd and rst_n pulses, 300 frames of
random pd pulses, settings and gain codes from a fixed seed, and random pixels through the model,
each read checked against the frame it belongs to. Every read also checks that range[1:0] names
the range its pixel was integrated at. A reset test samples every output for x or z from the
first assertion of rst_n on. It is built twice, once with the model, because the model's 1 ns
step makes it slow, and takes about 17 s (`signoff sim signoff/weicds.toml seqbench`).
`make seqflow` takes the sequencer through the stock OpenROAD flow on sky130hd, routed, in about
2.5 minutes on two cores, and reads its setup and hold slack with one Liberty corner loaded at a
time under a 5% derate. The flow reads the RTL with Yosys's own SystemVerilog reader, because
read_slang refuses the pd flip-flops (doc/notes/seqflow-slang-reader.md).

A 10 mV sine on vdda used to move dark pixels by up to 2.6 mV at tt (383 e- per mV of ripple
in the 1200-slot frame, whose samples lie 199 us apart, so CDS cancels nothing there). The CTIA's
input pair now has its wells on its cascoded tail and its reset switch is an NMOS alone, the
reference has cascoded mirrors and two small capacitors that cancel its own load's ripple
current, and a capacitor behind 0.7 kOhm on the difference amplifier's mirror gate supplies the
current that its Miller capacitor draws as the first stage follows vdda. The psrr bench holds the
channel in its sampling and read phases for .ac, and runs short frames under a 683 kHz ripple in
three timings to separate what the ripple leaves at the reset sample, the signal sample and the
read, since .ac cannot see what a switch samples as it opens. The channel now reads 10.46, 12.13
and 10.52 e- per mV (tt, ss_cold, ff_hot) against 10, about 4.5 of it in the two samples beyond
what .ac predicts (runs/psrr.md, doc/psrr.png). vddl does not reach the analog nodes.

After a pixel at 1.5 to 10 times full scale, the next two dark pixels of each bank lie within
0.62 mV of the quiet dark level (overload bench, ff_hot). sX now closes in slot frame_len-4 and
still opens at the end of frame_len-2, so the CTIA has three slots to recover from the kick of a
hold capacitor that held a bright pixel, and the core's m5 shields between the hold tracks run
down to the hold rails (doc/notes/channel-overload-recovery.md). The channel has no protection
against light far beyond full scale. A steady photocurrent large enough to drive the CTIA to its
rail before the reset sample leaves the two samples nearly equal, so such a pixel reads close to
dark (the eclipse effect).

signoff/pending lists what is still open: the vdda supply-rejection row (missed after three
recorded attempts, runs/psrr-attempts.md), two supply-rejection cases at the crossings that a
review of the changed blocks found (doc/design_review.rst, rows 37 and 38) with the stale
crossings record, the two stretch rows and the CTIA's low-end block target. No row of the
specification is open.

## Using it

On a fresh machine of this workplace, which carries ngspice with d_cosim, Icarus Verilog, Magic,
Netgen, the sky130A PDK and signoff:

    make sim CORNER=ss TEMP=-20 VDD=3.0   # one 1200-slot frame and its read, any corner (GAIN=0..2)
    make noise                            # the noise estimate at tt
    make layout && make drc lvs pex       # draws the core, then checks and extracts it
    make wake                             # wake-up from power-down at every corner
    make model-check                      # the model bench at tt (MODEL_CORNER=ss_cold, ...)
    make check                            # builds the sequencer and runs the measurement tests

`make sim` takes 5 to 10 minutes. It runs the product frame (5e5 electrons in a 1200-slot
frame, read in slot 0 of the next) and the frame bench beside it at the same conditions, and
prints each figure with its unit: the pixel's output, the dark level and conversion gain from the
frame bench, the signal in mV and in electrons at that gain, when valid and ready came, the CTIA's
peak and the supply current and power. Once `make layout` has drawn the core, both runs take its
extracted netlist (extracted again when the layout is newer), and before that the core's
schematic. The passives follow the locked corner of the same process (high resistance and
capacitance for ss, as ss_cold, low for ff, as ff_hot, nominal otherwise), and RES and CAP
(nom, high or low) name others. GAIN (0, 1 or 2) sets the range and CHARGE the pixel's
electrons, half of that range's full scale when left empty. Its first lines say which netlists,
passives and range it ran.
`make sim-record` runs it at tt, at the specification's call `make sim CORNER=ss TEMP=-20
VDD=3.0` and at ff, 85 C, 3.6 V, and writes the output of each into runs/make-sim.md. There the
5e5 e- pixel of the product frame reads 500218 e- at tt, 500235 e- at ss, -20 C, 3.0 V and
502868 e- at ff, 85 C, 3.6 V, each at its own frame bench's gain.
`make noise` and `make wake` run those benches, and `make signoff` the whole sign-off.
`make layout` draws the core from layout/weicds_core.tcl into
build/layout/weicds_core.gds in a few seconds, `make drc`, `make lvs` and `make pex` check and
extract it through signoff/weicds_core.toml, and `make layout-png` draws doc/layout.png.

`make model-records` runs the model and model_x4 benches at each corner, one at a time, and the
noise bench at tt, then uses the model for records too long for CI: runs/model-transfer.md (the
transfer curve and INL at 1% steps from 0 to 120% of full scale at each corner and range) and
runs/model-ptc.md (a photon transfer curve at tt, with shot noise from each step's charge and the
noise estimate as read noise, seed 7). It takes about 17 minutes. `make plots` runs the inl,
noise, settle, wake and psrr benches into build/plots, and the inl bench at x2 and x4, and draws
doc/transfer.png, doc/ranges.png, doc/noise.png, doc/settling.png, doc/wakeup.png and
doc/psrr.png with gnuplot (Debian's gnuplot-nox, which CI does not need).

`make range-record` runs a dark product frame at ff, 85 C, 3.6 V at each range against the short
frames' dark pixel, with the leakage bench at ff_hot, and writes runs/ranges-product-frame.md. It
takes about 25 minutes on 4 cores.

`make psrr-record` runs the supply-rejection bench at each corner and writes runs/psrr.md: the
whole curve to 6.3 MHz for vdda and vddl, and the short frames' shares at the reset sample, the
signal sample and the read. It takes about 10 minutes on 8 cores, and the same runs draw
doc/psrr.png (`tclsh scripts/plot_psrr.tcl doc/psrr.png build/psrr/tt build/psrr/ss_cold
build/psrr/ff_hot`, or `make plots`).

`make crossings` runs each block's shortest bench at the crossings of process, supply,
temperature and passives (benches/crossings.toml, kept outside signoff/ so that CI does not run
it), plus inl_light at ss with low passives, and writes runs/crossings.md. It takes about 6
minutes on 8 cores. Its last run, runs/crossings.md, predates the supply-rejection changes,
and it runs none of the supply-rejection block benches. A review of those changes ran stability,
ctia_psrr, diffamp_psrr, bias_psrr and startup at the crossings: the gain-boost loop keeps
62.5 deg at ss, -20 C, 3.0 V with low passives, and ctia_supply_rejection (-51.2 and -50.8 dB)
and read_path_supply_rejection (-42.1 dB) miss at two crossings, listed in signoff/pending.

Full scale under constant light needs frame_len of at least 40. The CTIA integrates from the end
of reset to the next reset (frame_len-2 slots) while CDS sees frame_len-6 of them, so in shorter
frames the CTIA output outruns the followers' headroom before the signal reaches full scale.

## Sign-off

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
repository. It runs the benches at every corner and holds each figure to the specification, and
for the drawn core it also runs DRC, LVS and extraction. Only its last line `SIGNOFF PASS` is
signed off. CI (`.ci/run`) builds the sequencer and the layout, runs `make check`, prints
signoff/pending and runs `signoff run` whole on signoff/weicds_core.toml and
signoff/weicds.toml. On a clean clone of commit 61fd72a with an empty HOME it exited 0 in a wall
time of 2405 s on 8 cores, over the 30 minutes that CI is meant to take (the two supply-rejection
benches and the two model benches run longest, and the planted faults follow them; listed in
signoff/pending). signoff/weicds_core.toml ended in `SIGNOFF PASS`, and signoff/weicds.toml in
`SIGNOFF OPEN`, because its two failing rows, psrr_vdda (12.59 e- per mV at ss_cold against 10)
and ctia_supply_rejection_x4 (-42.7 dB at ff_hot against -52), stand in signoff/pending. So the
channel is not signed off. The benches of every corner, the 30 offset and ratio samples, the model
benches, the sequencer's testbench and its flow run side by side. The two stretch rows are
printed as missed (noise 178.4 e- against 140, dynamic range 73.39 dB at ff_hot against 74) and
gate nothing. signoff/pending also keeps the CTIA's
low-end block target, which no row judges.

Six planted faults are patches in tests/faults that signoff applies to a copy. In the layout
script one hold unit of C_RA is wired to C_SA (the array's last row reads DCBB), which LVS must
refuse. In the CTIA the output compensation capacitor is typed 3.67 um wide in place of 36.7 um,
which ctia_phase_margin must catch at every corner, and the pix-side input device's well is tied
to vdda in place of the tail, which ctia_supply_rejection must catch (-5.4 dB at tt against -52).
That fault is aimed at the CTIA's own row because psrr_vdda is open. In the channel the core's
sel_a input takes the sequencer's 1.8 V line in place of the level shifter's output, so bank A's
select switches leave a dead band at ss_cold that model_match must catch (the model's block runs
drive sel_a through their own level shifter and cannot absorb it). In the sequencer sel falls
together with valid, which the testbench's sel_through_valid case must catch. In the CTIA the two range
lines are crossed on their way into the top-plate gate drivers, so at x2 unit a integrates alone
and ctia_gain_ratio_x2 must catch it (+100.1% at tt against 1%). The channel's own ratio row
would see it too, but its bench takes minutes a corner where the CTIA's takes seconds.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one block a file: reference, CTIA, bank, followers, core, difference amplifier, level shifter, and the channel |
| layout | the core's Magic script and the script that draws doc/layout.png |
| rtl | the sequencer, its co-simulation wrapper and its testbench |
| model | the real-number model and the bench that runs it with the sequencer |
| flow | the sequencer's ORFS configuration, constraints and slack and DRC scripts |
| plot | gnuplot drawings of the datasheet's curves |
| benches | ngspice decks, one for each row, and block benches |
| scripts | Tcl measurements (settling, INL, noise estimate), the model, sequencer and flow benches, the plots and `make sim` |
| tests | tests of the measurements, with their input records in tests/cases, and the planted faults in tests/faults |
| signoff | the channel's and the drawn core's configurations, the locked limits and the open items |
| runs | records of the attempts at rows that were missed, the crossings (runs/crossings.md) and the model's records |
| doc | the datasheet with its plots, the design review and one note for each design failure met |
