Design review of weicds
=======================

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification followed. Rows 17 to 25 are cases found in the first whole channel, its
crossings and its drawn core, and rows 26 to 32 cases found by reading the landed channel as a
whole (cells, benches, measurements, model, layout script and extraction) and by trying the
specification's calls on a fresh clone. Row 33 is the channel's recovery from a pixel far beyond
full scale, rows 34 to 36 its supply rejection and the timing change made with it, rows 37
to 39 what a reading of the changed CTIA, reference and amplifier found, with runs at the
crossings, rows 40 to 44 the plan's gain ranges and what their first cut showed, and row 45 the
power-up sequence. Each row below is a failing case that held for the plan, how severe it was,
what was changed, and the run that now covers it. Figures are from the schematic, in the
run named (``signoff run`` or ``signoff sim`` at the corner given), with the core extracted
from its layout where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sel fell before the output sample, freezing kT/C of 30 fF (370 uV) and a signal-dependent
       pedestal on each follower gate.
     - blocker
     - sel of the read bank stays high through valid and falls half a slot later. The noise
       estimate adds a kT/C term only for switches that open before the output sample.
     - noise bench prints one line per switch, ``noise_ktc_sel_*_uv = 0``; frame bench prints
       ``sel_after_sample_ns`` (83 ns) and ``sample_drift_mv`` (vout over the 20 ns before the
       sample: -0.11 mV at tt, -0.50 mV at ss_cold, -0.02 mV at ff_hot, see row 19); the Tcl test ``ktc_after_sample_left_out``; seqbench case
       sel_through_valid (sel of the read bank high from before valid rises to 20 ns after it
       falls), which the planted fault seq_sel_with_valid must fail.
   * - 2
     - The signal bus drove the amplifier's virtual ground, which moved until the amplifier
       settled, so the bus took 105 to 150 ns to reach 1 mV.
     - blocker
     - MIM capacitors across both feedback legs set the output time constant (35 ns) while the
       OTA loop holds its inputs. The followers' load bias is filtered from vbn, because the
       amplifier's slewing kicked that line.
     - settle bench: the signal gate steps 1 V alone (vout moves 1 V), and the reset gate steps
       alone, at every corner.
   * - 3
     - Follower loss under the R1 load and charge sharing put the conversion gain under 0.95.
     - major
     - Followers at 250 uA, CDS interval frame_len-6 slots, and a 22/20 feedback ratio, because
       the gate and its switches make the sharing 0.968 rather than 0.985.
     - gain_typical and gain_corners in the frame bench.
   * - 4
     - pre changed on the sampling edges, and a pre overlapping sel drained a hold capacitor.
     - major
     - pre runs on the falling clock edge from the middle of slot r-1 to the middle of slot r.
       The gates are precharged to vss, because a precharge to vref_ctia kicked the CTIA's
       reference during a nearby sample by 5 mV.
     - frame bench at read slot 5 and frame_late at read slot frame_len-1, each a bright frame
       before a dark one (rows lag_bright_to_dark and late_read, 1 mV); seqbench case pre_edges
       (pre never overlaps sel, and no pre edge within 20 ns of an r1, s1, r2, s2, sel_a or sel_b
       edge).
   * - 5
     - The follower's Vgs bowed under the R1 current by more than budgeted, with the reference
       at 0.65 to 1.6 times its current.
     - major
     - Follower current at least three times the largest R1 current at every corner.
     - inl bench prints ``follower_bow_mv`` (the signal bus against its gate over the reads
       inside 2 to 95%) beside ``inl_pct`` at every corner.
   * - 6
     - The first valid pulse after wake-up read a bank that had sampled nothing.
     - major
     - No sel and no valid for a read that starts before any bank holds a pixel. Each read
       latches its bank and whether it holds a pixel. Early in the wake count pre pulls the
       follower gates down from vdda, because through the off select switches they leaked 1 mV
       into the first frame's reset samples.
     - wake bench keyed on the first valid pulse; frame_late covers a first read that crosses into
       frame 1; seqbench case first_read (no sel or valid in the first frame after rst_n or a
       wake-up, and only for a bank sampled since).
   * - 7
     - In power-down the reset follower conducted from vref_out through the resistors.
     - major
     - Follower gates pulled to vdda in power-down.
     - powerdown bench sums vdda, vref_out and vref_ctia and prints each.
   * - 8
     - Eight level shifters for nine lines.
     - minor
     - Nine named shifters in the channel netlist.
     - cells/weicds.spice; every channel bench runs through them.
   * - 9
     - CTIA sampled thermal noise and small folding sinks' 1/f exceeded the noise line.
     - major
     - About 13 kOhm in each sampling path (11.8 kOhm of high-po and the switch), folding sinks of
       774 um2 each.
     - noise bench prints the CTIA term on its own line (113.5 uV at tt with the sampling path
       at its measured 13.1 kOhm, total 176.1 e- on the extracted core, see rows 17 and 29). The
       CTIA also had to stop passing the tail's bias noise into pix through the input pair's
       gate-to-body capacitance.
   * - 10
     - The offset run on 1200-slot frames would take hours in CI.
     - major
     - CI benches use frame_len 10 to 40. The 1200-slot frame is ``make sim``.
     - The README records CI's wall time.
   * - 11
     - The wake-up reached 5.0 us with a 12-slot first frame.
     - minor
     - The wake bench sets frame_len 10, and counts the synchroniser.
     - wake bench at every corner.
   * - 12
     - Under constant light the CTIA integrates frame_len-2 slots while CDS sees frame_len-6, so
       short frames clip the followers well below full scale.
     - major
     - Full scale under constant light needs frame_len of at least 40. Short bench frames pulse
       the photocurrent between the two samples.
     - inl_light bench, constant current in 40-slot frames at ss_cold (row inl_constant_light).
   * - 13
     - A read that crosses the frame boundary could follow the next frame's bank, or flag an empty
       bank as valid after wake-up.
     - major
     - The sequencer latches the bank and whether it holds a pixel at the read slot and keeps
       both until sel falls.
     - frame_late at read slot frame_len-1 with the first read after wake-up; seqbench case
       late_reads at read slots frame_len-3 to frame_len-1, each with the first read after
       wake-up.
   * - 14
     - Twelve charges in 10% steps left no points near 2%, 5% or 95%, where the bends are.
     - major
     - Charges are fractions of the corner's own Cint, with points at 2.2%, 5% and just under 95%
       at every corner.
     - inl bench prints ``swing_low_pct`` and ``swing_high_pct``, the outermost points judged.
   * - 15
     - With the clock stopped as pd rose, the two-flop synchroniser never set pd_a.
     - major
     - pd sets pd_a and the safe switch states at once; only the release is synchronised.
     - powerdown bench gates the clock off with pd; seqbench case clock_stopped_pd.
   * - 16
     - Power-down during precharge shorted vdda through the gate pull-ups into vref_ctia.
     - major
     - pd forces pre low at once, and the precharge now goes to vss, not vref_ctia.
     - powerdown bench enters power-down while pre is high and prints ``vref_ctia_ua``.
   * - 17
     - The noise estimate read 198.8 e- at tt against 200, and 199.5 e- with its sweeps started
       lower. The drawn gate lines lower the charge sharing and raise every output-side term.
     - major
     - The amplifier's reference side runs at a quarter of the impedance with 2.1 pF on inp, its
       input pair is 480/0.5 with a 4.8 pF Miller capacitor, 2 pF sits on vout, and the sink runs
       at a high overdrive from its own filtered diode. The CTIA's folding sinks are 2 um long
       with 2.7 pF on out. The CTIA sweep starts at 100 Hz and the read path's at 0.1 Hz, each
       with the term below its start printed. The read path takes the extracted wiring.
     - noise bench at tt on the extracted core, 171.5 e- (``noise_ctia_below_uv``,
       ``noise_read_below_uv``); runs/noise-attempts.md, attempts 3 to 7.
   * - 18
     - settle_reset_rise read 69.9 ns at ss_cold on the schematic, and 61.7 ns on the drawn core,
       where the bench's reset step had shrunk to 0.925 V. At the top of a reset step the
       amplifier's reference side takes a third of the follower's current, and the step kicks the
       shared load bias, which recovered slowly through a 40 uA diode.
     - major
     - Both loads at 375 uA with an 80 uA load diode at the same overdrive. The settle bench
       drives the reset step from a higher CTIA level, so that every step is at least 1.0 V.
     - settle bench at every corner on the extracted core, worst 48.5 ns (ss_cold), with
       ``signal_step_v`` and ``reset_step_v`` printed; runs/settle-attempts.md, attempt 3.
   * - 19
     - At ss_cold vout still moves 0.57 mV in the 20 ns before the output sample (0.50 mV on the
       present channel), so the pixel is taken about 1 mV short of its settled value.
     - minor
     - None. The amplifier's output time constant (46 ns at ss_cold) against the 333 ns from sel
       to the sample sets it, and it acts as a gain error of about 0.15%, which no row misses.
     - frame bench prints ``sample_drift_mv`` at every corner; doc/notes/channel-output-settling.md
       gives the time constants for the model.
   * - 20
     - The plan left open slow transistors with low capacitance, where its headroom stack reached
       3.05 V of the 3.0 V supply.
     - minor
     - None needed. The follower's |Vgs| is about 1.13 V there, and the compression appears only
       above full scale.
     - ``make crossings``: settle and inl_light at ss, -20 C, 3.0 V with low passives
       (runs/crossings.md).
   * - 21
     - The block benches ctia_dc and diffamp_step took ideal bias currents picked by the supply
       voltage, which are wrong at the crossings (6.5 uA where the reference gives 15.3 uA).
     - minor
     - Both benches take vbn and vbp from the reference with the channel's mirror load.
     - runs/crossings.md.
   * - 22
     - On the first drawn core the hold capacitors' tracks ran over each other's plates (75 fF
       between hold nodes), and vbn_quiet ran beside a gate line, so the buses crept for hundreds
       of ns after a step.
     - major
     - Tracks in two shielded gaps of the array, each unit reached on m3 under a vss cover, and
       vbn_quiet between vss rails.
     - signoff/weicds_core.toml, core_step at three corners on the extracted core; settle and
       offset in signoff/weicds.toml on the same extraction.
   * - 23
     - At ff_hot the CTIA's output is linear only from 0.40 V (0.38 V at ff, 85 C, 3.0 V), not
       from 0.3 V, because the folding sinks' drains sit near 0.2 V and the output cascode leaves
       saturation.
     - minor
     - None yet. The output starts at the 0.4 V reset level and only rises, so no row misses it.
       Listed in signoff/pending.
     - ctia_dc at ff_hot and in runs/crossings.md; inl at ff_hot (0.028%).
   * - 24
     - The model's block runs drove the core's switches from ideal 2 ns sources. Their charge
       injection differed from the level shifters' in the channel, and the model missed the
       channel's mid-scale output by 3.0 mV at tt and 4.8 mV at ff_hot.
     - major
     - Every control of the block runs goes through a kit buffer, inverter and level shifter, as
       in the channel, and each bank has its own charge sharing on the signal side. The worst
       miss is now 1.8 mV (ff_hot).
     - model bench at every corner (row model_match), with the planted fault
       core_sel_a_unshifted, which the block runs must not absorb.
   * - 25
     - The flow's read_slang refuses the sequencer's pd flip-flops, which take both an
       asynchronous set and reset.
     - minor
     - The flow reads the RTL with Yosys's own reader, which maps the pair to
       sky130_fd_sc_hd__dfbbp_1 with pd keeping priority.
     - seqflow (routed, slack at the slow and fast corners); the seqbench cases run on the RTL.
   * - 26
     - On a fresh clone, ``make sim CORNER=ss TEMP=-20 VDD=3.0`` stopped in the build: make hands
       command-line variables to the programs it runs, and iverilog took TEMP=-20 as its
       temporary folder wherever TMPDIR is unset. Once built, make sim ran the schematic core at
       nominal passives. The second call, ``make noise``, stopped too, because the channel's
       configuration simulates the drawn core and nothing had drawn it yet.
     - blocker
     - The Makefile unexports TEMP, and every target that simulates the channel draws the core
       first where its GDS is missing or older than the script. make sim takes the drawn core's
       extraction once the layout exists, the passives of the locked corner with the same
       process (RES and CAP override them), and prints both in its first lines.
     - The specification's five calls from a fresh clone with only PATH, HOME and the kit's
       variables set; runs/make-sim.md (``make sim-record``); doc/notes/make-fresh-clone.md.
   * - 27
     - The model's gains were secants through the same 5e5 e- pixel that model_match judged, so
       the row agreed by construction, and the model's INL record showed no curvature.
     - major
     - Gains from the 20% and 80% pixels, square terms of the CTIA (from its own 20% and 80%
       steps) and of the followers (from a slow ramp of the core), offsets from each bank's
       second dark pixel. The model is judged at 25%, 50% and 90% of full scale, worst 1.35 mV
       (90%, ff_hot). runs/model-transfer.md names the curvature it carries.
     - model bench at every corner, rows model_match, model_match_25 and model_match_90;
       runs/model-attempts.md, attempt 4.
   * - 28
     - pre ran beside gate_sig (6.6 fF) but not gate_rst (0.4 fF), pd_a_b likewise (4.3 against
       0.6 fF), and load_bias the other way (5.2 against 9.6 fF). pre's fall put about 20 fC on
       the signal gate alone, most of the 9 mV dark level at tt, with 5.0 mV of it per volt of
       vdda.
     - major
     - Each gate line runs between vss lines with the same neighbours, pre and pd_a_b behind
       their own vss lines, load_bias clear of both gates, and dummy stubs where one gate saw a
       control stub. Couplings now agree within 0.012 fF, the dark level is -0.2 mV at tt
       (v_dark_a 1.9998 V) and moves 2.3 mV per volt of vdda.
     - ``make pex`` prints each coupling; rows core_pre_coupling, core_pd_a_b_coupling and
       core_load_bias_coupling (0.1 fF) in signoff/weicds_core.toml; frame bench at tt.
   * - 29
     - The noise estimate took the select switches as noiseless 3 kOhm although sel stays on
       through the output sample, and the sampling path as 15 kOhm where it measures 13.1 kOhm.
     - minor
     - Both are measured at the corner at the dark hold level. The select switches' 1.25 kOhm is
       noisy in the read deck and printed as ``noise_select_uv`` (22.6 uV at tt), and the CTIA
       term grows to 113.5 uV with the wider sampled band. The total is 176.1 e- at tt.
     - noise bench, ``noise_select_uv``, ``noise_sample_ohm`` and ``noise_select_ohm``;
       doc/notes/noise-bench-switch-resistance.md.
   * - 30
     - The wake bench slept 1.08 us, entered from an operating point solved before the sequencer
       drove pd_a. Asleep, the amplifier's output stage stayed partly on, so vout, inn and the
       signal bus crept up by 35 to 50 mV for every e-fold of time asleep, and vout's level at
       release depended on the length of the sleep.
     - minor
     - In power-down a small PMOS pulls the amplifier's first stage to vdda and a small NMOS
       holds vout at vss. The wake bench sleeps 10 us and prints each node's drift over the last
       microsecond before release (under 0.004 mV at every corner) and its level asleep. The
       first pixel is within 0.30 mV after 4.42 us.
     - wake bench at every corner, rows wake, wake_start_output, wake_start_buses and
       wake_start_hold (0.1 mV); powerdown bench; doc/notes/diffamp-output-powerdown.md.
   * - 31
     - Docs against the logs: row 1 gave ``sample_drift_mv`` under 0.1 mV (-0.50 mV at
       ss_cold), the model's records were said to run to 160% of full scale (they stop at 120%),
       and the README quoted make-sim figures that no record held.
     - minor
     - The row tables of the README and datasheet, and the figures in this table, are copied from
       the logs of the runs named beside them. make sim's output is committed as
       runs/make-sim.md by ``make sim-record``.
     - the runs named in the README and datasheet; runs/make-sim.md.
   * - 32
     - The CTIA's gain-boost loop had no stability figure. Measured, it kept 54.1 deg in reset at
       tt and 56.0 deg at ff_hot, under 60 deg.
     - major
     - The boost compensation on casc_r grows from 0.45 to 0.65 pF. The boost loop keeps 71.5 deg
       at worst, and the CTIA's own reset margin falls by 2 to 3 deg, to 64 deg at worst.
     - stability bench at every corner, row ctia_boost_phase_margin (60 deg), measured by three
       current injections with the main loop closed; doc/notes/ctia-boost-margin.md and
       doc/notes/ctia-boost-loop-probe.md.
   * - 33
     - After a pixel at 3 times full scale, the next dark pixel sampled on the same bank read
       1.07 mV from the quiet dark level at tt and 1.74 mV at ss_cold. The signal hold capacitor
       was still settling from the kick of its old charge when it opened, and its 2.4 V fall
       during the sample pulled the bank's reset sample through 0.84 fF of hold track coupling.
     - major
     - sX closes in slot frame_len-4 and still opens at the end of frame_len-2, and the m5
       shields between the hold tracks run on down to the hold rails (0.33 fF between rb and
       sb). The worst is now 0.73 mV (ff_hot).
     - overload bench at every corner, row overload_recovery (1 mV);
       doc/notes/channel-overload-recovery.md and doc/notes/layout-hold-track-ends.md.
   * - 34
     - A 10 mV, 1.13 MHz sine on vdda moved dark pixels by up to 2.6 mV at tt in short frames.
       In the 1200-slot frame, whose samples lie 199 us apart, the worst dark pixel moved by
       383 e- per mV of ripple at tt and 419 at ss_cold. The pix-side input device's well on
       vdda put 40 to 50 fF of vdda onto the summing node, the reset switch's PMOS half added its
       overlap, the reference's current rose with vdda by 5% per volt (15 to 23% at 1 MHz), and
       the amplifier's Miller capacitor tied vout to a stage that follows vdda.
     - major
     - The input pair's wells sit on the cascoded tail and the reset switch is an NMOS alone.
       The reference has cascoded mirrors and two small capacitors that cancel the ripple
       current of its own load. A capacitor on the amplifier's mirror gate supplies the current
       that the Miller capacitor draws as stage1 follows vdda. The CTIA alone now holds -54.7 /
       -54.0 / -53.8 dB (tt / ss_cold / ff_hot), and the read path -51.7 dB at tt. The channel
       reads 10.46 / 12.13 / 10.52 e- per mV against 10, so the row is missed after three
       attempts: each sample carries about 2.2 e- per mV that opens with its switch.
     - psrr bench at every corner (rows psrr_vdda, pending, psrr_vddl, psrr_check),
       ctia_supply_rejection and read_path_supply_rejection rows, the planted fault
       ctia_input_well_on_vdda; runs/psrr-attempts.md, runs/psrr.md (``make psrr-record``);
       doc/notes/ctia-supply-paths.md, bias-supply-rejection.md and diffamp-supply-rejection.md.
   * - 35
     - Plan: at x4 the CTIA's closed-loop output resistance triples, so the kick of a signal hold
       capacitor that held a bright pixel would leave about 1 mV after two slots at ss_cold.
     - major
     - sX closes in slot frame_len-4 and still opens at the end of frame_len-2, so the CDS
       interval and every sampling edge stay where they were. At x1 the change took the
       overload row at ss_cold from 1.74 to 0.76 mV before the layout's shields did the rest
       (row 33).
     - seqbench (frame-shape check of sX), overload bench at every corner; the lag rows at x4
       come with the gain ranges.
   * - 36
     - Plan: indirect compensation through a cascode in the amplifier's first stage for its
       supply rejection. Built, it met -48.8 dB at tt but left a loop-gain shelf just under 0 dB
       from 90 to 210 MHz, a gain margin of 4 to 5 dB that the phase-margin row does not see, and
       215 e- of noise against 200.
     - major
     - The Miller capacitor stays, and a 4.1 pF capacitor behind 0.7 kOhm on the mirror gate
       cancels its supply current. No current is added, noise is 176.2 e- at tt, and the gain
       margin is printed and held to 10 dB.
     - stability bench, rows diffamp_phase_margin and diffamp_gain_margin; diffamp_psrr,
       row read_path_supply_rejection; runs/psrr-attempts.md, read path attempts 1 to 3.
   * - 37
     - Review of the changed CTIA: the new cascode on the boost mirror leaves its load xblr in
       triode at ss, -20 C, 3.0 V with low passives (0.347 V across it against 0.364 V of vdsat)
       and 30 mV to spare at ff, 85 C, 3.0 V with low passives. ctia_supply_rejection reads -51.2
       and -50.8 dB there against -52, with ideal bias lines too.
     - major
     - Open. A side run with xbll and xblr at W 10, L 1 read -53.6 and -52.8 dB and raised the
       boost margin from 62.5 to 68.9 deg at the first crossing. It waits for the noise and
       stability runs that must go with it. Listed in signoff/pending.
     - ctia_psrr and stability through benches/crossings.toml at both crossings.
   * - 38
     - Review of the changed amplifier: read_path_supply_rejection reads -42.1 dB at ff, 85 C,
       3.0 V with low passives against -46, flat to 300 kHz, where the amplifier's DC gain is
       45 dB. Without the new capacitor it reads -41.0 dB, so the share comes through the sink
       bias, which mirrors from vdda.
     - major
     - Open. The sink bias is to be taken off vdda (a cascode, or a path from vbn). Listed in
       signoff/pending.
     - diffamp_psrr through benches/crossings.toml at the three crossings.
   * - 39
     - Review: runs/crossings.md predates the supply-rejection changes and ``make crossings``
       runs no supply-rejection block bench, so rows 37 and 38 went unseen. The CTIA's comment
       gave the boost loop 74 deg at worst and a reference note 0.31 V of headroom at every
       corner, both true at the three corners only (62.5 deg and 0.175 V at ss, -20 C, 3.0 V
       with low passives).
     - minor
     - The comment and the note name the corners their figures hold at. The crossings' record
       and its bench list are listed in signoff/pending.
     - review runs of stability and bias_psrr at that crossing.
   * - 40
     - Plan: with 40 fF units (0.65% sigma in the plan's estimate) the x4/x1 ratio spreads by
       0.57% sigma, so a 1% limit judged on a mismatch run fails one column in thirteen.
     - major
     - The ratio rows judge the systematic ratio at every corner on the channel, each gain at
       80% of its range's full scale against a dark pixel of the same bank (worst 0.04% for x4
       and 0.02% for x2). The spread is printed as a sigma over 30 fixed-seed samples of the
       CTIA alone, as stretch rows that gate nothing. The kit's MIM mismatch gives 0.08% for x2
       and 0.13% for x4 at tt, below the plan's estimate.
     - rows gain_ratio_x2, gain_ratio_x4 (ranges bench), gain_ratio_x2_spread and
       gain_ratio_x4_spread (ctia_range, 30 samples at tt).
   * - 41
     - Plan: switches on pix with their gates at vdda (about 2 fF each) would cost 22 dB of
       supply rejection at x1.
     - major
     - Every switch on pix is an NMOS whose gate swings between vss and a rail of two NMOS diodes
       fed by a p unit, off in power-down. The sequencer latches the gain code in the middle of
       slot 0, while rst is high, so the switches move only in reset. The rail's own noise
       reaches pix through the on switches' channels, 13.2 uV at the hold at tt, printed by the
       noise bench on its own line.
     - psrr and psrr_x4 benches (psrr_vdda_x4 4.6 e- per mV at tt); noise bench
       (noise_ctia_rail_uv); ctia_psrr at x4, open (row 44).
   * - 42
     - Plan: a parked unit's free plate or a series node floats and collects its switch's junction
       leakage, a drift for tens of ms after a range change.
     - major
     - A parked unit leaves pix and out. Its top plate sits on vref_ctia and its bottom plate on
       vss, each through a switch, and no node of the integrating path floats at any range. The
       first cut parked the top plate on vss, which put pix's 0.4 V across every off switch on
       pix: 57 pA each at ff_hot, about 210,000 e- in a product frame at x1 and 454 e- of noise.
       With the plate on vref_ctia each leaks 0.56 pA. The product frame at ff, 85 C, 3.6 V is run
       dark at each range against the short frames.
     - ctia_leakage bench; ``make range-record`` (runs/ranges-product-frame.md); row range_change.
   * - 43
     - Plan: at x4 the CTIA's closed-loop output resistance triples, and the kick of a signal hold
       capacitor that held a bright pixel leaves about 1 mV after two slots at ss_cold.
     - major
     - sX already closes from slot frame_len-4 (row 35), its opening edge unchanged. The lag at
       x4 after a bright pixel, and each bank's first pixel after a range change, are judged
       against steady pixels of the same bank and range.
     - rows lag_x4 and range_change (ranges bench, every corner); sequencer bench.
   * - 44
     - The CTIA alone at x4 reads -44.2 dB (tt) and -42.7 dB (ff_hot) from vdda to the held
       sample against the x1 row's -52 dB. The OTA's own input-referred supply error is the same
       at both ranges, and the noise gain, 3.1 at x1 and 9.3 at x4, multiplies it at the output.
       Referred to the input, x4 (1.5 e- per mV) is better than x1 (1.9).
     - minor
     - Open after three recorded attempts (runs/ranges-attempts.md), listed in signoff/pending.
       It needs the OTA's input-referred supply error about 9 dB lower.
     - row ctia_supply_rejection_x4 (ctia_psrr).
   * - 45
     - With pd low through a slow supply ramp, xms3's leakage drained kick and the reference
       stayed off at ff, 85 C.
     - major
     - pd is held high at power-up until vdda and vddl settle.
     - startup bench (pd release). Slow ramps in side runs only.
