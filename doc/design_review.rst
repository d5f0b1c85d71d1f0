Design review of weicds
=======================

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification followed. Each row below is a failing case that held for the plan, how severe it
was, what was changed, and the run that now covers it. Figures are from the schematic, in the
run named (``signoff run`` or ``signoff sim`` at the corner given).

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
       sample, under 0.1 mV); the Tcl test ``ktc_after_sample_left_out``. The sequencer
       assertion comes with its bench (pending).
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
       before a dark one (rows lag_bright_to_dark and late_read, 1 mV). The sequencer assertion
       comes with its bench (pending).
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
       frame 1.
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
     - About 15 kOhm in each sampling path, folding sinks of 450 um2 each.
     - noise bench prints the CTIA term on its own line (115 uV at tt, total 198.8 e-). The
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
     - frame_late at read slot frame_len-1 with the first read after wake-up. The sequencer
       cases for frame_len-3 to frame_len-1 come with its bench (pending).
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
     - powerdown bench gates the clock off with pd.
   * - 16
     - Power-down during precharge shorted vdda through the gate pull-ups into vref_ctia.
     - major
     - pd forces pre low at once, and the precharge now goes to vss, not vref_ctia.
     - powerdown bench enters power-down while pre is high and prints ``vref_ctia_ua``.
