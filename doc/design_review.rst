Design review of weicds
=======================

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification followed. Rows 17 onward are cases found in the first whole channel, its
crossings and its drawn core. Each row below is a failing case that held for the plan, how severe it
was, what was changed, and the run that now covers it. Figures are from the schematic, in the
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
       sample, under 0.1 mV); the Tcl test ``ktc_after_sample_left_out``; seqbench case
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
     - About 15 kOhm in each sampling path, folding sinks of 774 um2 each.
     - noise bench prints the CTIA term on its own line (108.9 uV at tt, total 171.5 e- on the
       extracted core, see case 17). The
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
     - At ss_cold vout still moves 0.57 mV in the 20 ns before the output sample, so the pixel is
       taken about 1 mV short of its settled value.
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
