// Self-checking testbench of the weicds sequencer and the channel's real-number model.
// Monitors keep their own record of what each bank sampled and which read must deliver it, and
// every phase of the stimulus runs under all of them. Built with WEICDS_MODEL it runs only the
// reset test and pixel_order, because the model's 1 ns steps would make the other phases slow.

`timescale 1ns / 1ps

module weicds_seq_tb;

  localparam real HALF_NS = 83.333;
  localparam real SLOT_NS = 2.0 * HALF_NS;
  localparam real GAP_NS = 20.0;
  localparam real EDGE_NS = 0.5;
  localparam int WAKE_CYCLES = 12;
  localparam int SYNC_CYCLES = 2;
  localparam int RANDOM_FRAMES = 300;

  // cases
  typedef enum int {
    SEL_THROUGH_VALID,
    PRE_EDGES,
    FIRST_READ,
    LATE_READS,
    CLOCK_STOPPED_PD,
    CLAMPS,
    RANGE_EDGES,
    RANGE_EVERY_FRAME,
    GAIN_CLAMP,
    RANGE_WITH_PD,
    RANDOM,
    PIXEL_ORDER,
    CASE_COUNT
  } case_t;

  string names[CASE_COUNT] = '{
      "sel_through_valid",
      "pre_edges",
      "first_read",
      "late_reads",
      "clock_stopped_pd",
      "clamps",
      "range_edges",
      "range_every_frame",
      "gain_clamp",
      "range_with_pd",
      "random",
      "pixel_order"
  };
  int failures[CASE_COUNT];
  int checks[CASE_COUNT];
  bit ran[CASE_COUNT];
  case_t phase = FIRST_READ;

  // Scenario checks count against the phase that is running, and the sel, pre, first-read and
  // range-edge assertions against their own case wherever they fire.
  function automatic void fail(input case_t id, input string message);
    failures[id]++;
    if (failures[id] <= 8) $display("%12.3f ns  %s (in %s): %s", $realtime, names[id], names[phase], message);
  endfunction

  // stimulus and the channel
  logic clk = 1'b0;
  bit clock_on = 1'b1;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic [11:0] frame_len = 12'd12;
  logic [11:0] read_slot = 12'd0;
  logic [1:0] gain = 2'd0;
  real i_pd = 0.0;
  real vout, ctia_out, bus_rst, bus_sig;
  logic rst, r1, s1, r2, s2, pre, sel_a, sel_b, pd_a, unit_b, units_cd, ready, valid;
  logic [1:0] range;

  always #(HALF_NS) if (clock_on) clk = ~clk;

  weicds_seq sequencer (
      .clk      (clk),
      .rst_n    (rst_n),
      .pd       (pd),
      .frame_len(frame_len),
      .read_slot(read_slot),
      .gain     (gain),
      .rst      (rst),
      .r1       (r1),
      .s1       (s1),
      .r2       (r2),
      .s2       (s2),
      .pre      (pre),
      .sel_a    (sel_a),
      .sel_b    (sel_b),
      .pd_a     (pd_a),
      .unit_b   (unit_b),
      .units_cd (units_cd),
      .ready    (ready),
      .valid    (valid),
      .range    (range)
  );

`ifdef WEICDS_MODEL
  weicds_model model (
      .rst     (rst),
      .r1      (r1),
      .s1      (s1),
      .r2      (r2),
      .s2      (s2),
      .pre     (pre),
      .sel_a   (sel_a),
      .sel_b   (sel_b),
      .pd_a    (pd_a),
      .unit_b  (unit_b),
      .units_cd(units_cd),
      .i_pd    (i_pd),
      .vout    (vout),
      .ctia_out(ctia_out),
      .bus_rst (bus_rst),
      .bus_sig (bus_sig)
  );
`endif

  wire [14:0] outputs = {rst, r1, s1, r2, s2, pre, sel_a, sel_b, pd_a, unit_b, units_cd, ready, valid, range};
  wire [5:0] switches = {r1, s1, r2, s2, sel_a, sel_b};
  wire [1:0] sel = {sel_b, sel_a};
  wire [1:0] range_lines = {unit_b, units_cd};

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  function automatic bit toggled(input logic now, input logic was);
    return known(now) && known(was) && now !== was;
  endfunction

  function automatic string bank_name(input bit bank);
    return bank ? "B" : "A";
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // range of a gain code, and the unit_b and units_cd lines that give it
  function automatic int range_of(input logic [1:0] code);
    case (code)
      2'd0: return 0;
      2'd1: return 1;
      default: return 2;
    endcase
  endfunction

  function automatic logic [1:0] lines_of(input int range_code);
    return range_code == 0 ? 2'b11 : range_code == 1 ? 2'b10 : 2'b00;
  endfunction

  // settings as the sequencer must take them
  int length, read_at;
  always_comb begin
    length  = frame_len < 12'd10 ? 10 : int'(frame_len);
    read_at = int'(read_slot) >= length ? length - 1 : int'(read_slot);
  end

  // Slot count from the start of frame 0. One block keeps every count that moves on the rising
  // edge, because parallel blocks on one edge would read each other in no fixed order.
  int slot_count = -1;
  int frame_range = 0;
  int frames_run[CASE_COUNT];
  int edges_since_release = 0;

  always @(posedge clk) begin
    edges_since_release++;
    if (ready === 1'b1) begin
      slot_count++;
      if (slot_count % length == 0) frame_started();
    end
  end

  always @(ready) begin
    slot_count = ready === 1'b1 ? 0 : -1;
    if (ready === 1'b1) frame_started();
    else frame_range = 0;
  end

  function automatic int frame_now();
    return slot_count < 0 ? -1 : slot_count / length;
  endfunction

  // photocurrent and the charge it has delivered
  real charge_total = 0.0;
  real current_was = 0.0;
  realtime current_since = 0.0;

  task automatic set_current(input real amps);
    charge_total  = charge_total + current_was * ($realtime - current_since) * 1e-9;
    current_since = $realtime;
    current_was   = amps;
    i_pd          = amps;
  endtask

  function automatic real charge_now();
    return charge_total + current_was * ($realtime - current_since) * 1e-9;
  endfunction

`ifdef WEICDS_MODEL
  // worst pixel against its tolerance
  real pixel_worst = 0.0;
  real pixel_worst_error = 0.0;
`endif

  // Samples and reads since the last wake-up. A read starts as pre falls and must deliver the
  // newest sample complete at that moment.
  bit reset_taken[2];
  real reset_charge[2];
  realtime reset_end[2];
  bit bank_sampled[2];
  bit sample_bank[$];
  int sample_range[$];
  real sample_charge[$];
  real sample_window[$];
  int last_delivered = -1;
  int last_valid_frame = -1;
  bit read_open = 1'b0;
  int read_sample = -1;
  realtime read_time;
  int read_valids, read_sel_rises;
  realtime sel_rise[2] = '{-1.0e9, -1.0e9};
  realtime valid_rise = -1.0e9;
  bit valid_high = 1'b0;

  // Edges at the moment of a power-down or reset are forced, not sequenced, so the edge checks
  // skip them.
  realtime abort_time = -1.0e9;

  function automatic bit aborted_now();
    return abort_time == $realtime;
  endfunction

  task automatic forget_reads();
    if (sample_bank.size() - 1 - last_delivered > 2)
      fail(phase, $sformatf("%0d samples taken, only %0d delivered", sample_bank.size(), last_delivered + 1));
    reset_taken      = '{1'b0, 1'b0};
    bank_sampled     = '{1'b0, 1'b0};
    sample_bank.delete();
    sample_range.delete();
    sample_charge.delete();
    sample_window.delete();
    last_delivered   = -1;
    last_valid_frame = -1;
    read_open        = 1'b0;
    read_sample      = -1;
  endtask

  task automatic close_read();
    if (read_open && read_sample >= 0 && read_valids != 1)
      fail(phase, $sformatf("read of sample %0d gave %0d valid pulses", read_sample, read_valids));
    read_open = 1'b0;
  endtask

  task automatic reset_sampled(input bit bank);
    reset_taken[bank]  = 1'b1;
    reset_charge[bank] = charge_now();
    reset_end[bank]    = $realtime;
  endtask

  task automatic signal_sampled(input bit bank);
    if (!reset_taken[bank]) return;
    sample_bank.push_back(bank);
    sample_range.push_back(frame_range);
    sample_charge.push_back(charge_now() - reset_charge[bank]);
    sample_window.push_back($realtime - reset_end[bank]);
    bank_sampled[bank] = 1'b1;
    reset_taken[bank]  = 1'b0;
  endtask

  task automatic check_edge(input string what, input realtime offset, input real slots);
    checks[phase]++;
    if (magnitude(offset - slots * SLOT_NS) > EDGE_NS)
      fail(phase, $sformatf("%s %.3f ns after pre fell, expected %.3f", what, offset, slots * SLOT_NS));
  endtask

  task automatic sel_rose(input bit bank);
    sel_rise[bank] = $realtime;
    checks[FIRST_READ]++;
    if (!bank_sampled[bank])
      fail(FIRST_READ, $sformatf("sel_%s rose with bank %s empty since wake-up", bank_name(bank), bank_name(bank)));
    else if (frame_now() < 1)
      fail(FIRST_READ, $sformatf("sel_%s rose in frame %0d", bank_name(bank), frame_now()));
    else if (!read_open || read_sample < 0)
      fail(phase, $sformatf("sel_%s rose outside a read", bank_name(bank)));
    else begin
      read_sel_rises++;
      if (sample_bank[read_sample] != bank)
        fail(phase, $sformatf("sel_%s rose for sample %0d of bank %s", bank_name(bank), read_sample,
                              bank_name(sample_bank[read_sample])));
      else if (read_sel_rises > 1) fail(phase, $sformatf("sel_%s rose twice in one read", bank_name(bank)));
      else check_edge("sel rose", $realtime - read_time, 0.5);
    end
  endtask

  task automatic sel_fell(input bit bank);
    if (read_open && read_sample >= 0 && sample_bank[read_sample] == bank)
      check_edge("sel fell", $realtime - read_time, 3.0);
  endtask

  task automatic read_started();
    close_read();
    checks[phase]++;
    if (slot_count % length != read_at)
      fail(phase, $sformatf("pre fell in slot %0d, read slot %0d", slot_count % length, read_at));
    read_open      = 1'b1;
    read_sample    = sample_bank.size() - 1;
    read_time      = $realtime;
    read_valids    = 0;
    read_sel_rises = 0;
  endtask

  // switch edges
  logic [5:0] switches_was = 6'bx;
  realtime switch_edge = -1.0e9;
  realtime pre_edge = -1.0e9;
  string switch_names[6] = '{"sel_b", "sel_a", "s2", "r2", "s1", "r1"};

  always @(switches) begin
    for (int k = 0; k < 6; k++) begin
      if (toggled(switches[k], switches_was[k]) && !aborted_now()) begin
        checks[PRE_EDGES]++;
        if ($realtime - pre_edge < GAP_NS)
          fail(PRE_EDGES, $sformatf("%s moved %.3f ns after pre", switch_names[k], $realtime - pre_edge));
        switch_edge = $realtime;
        case (k)
          5: if (!switches[k]) reset_sampled(1'b0);
          4: if (!switches[k]) signal_sampled(1'b0);
          3: if (!switches[k]) reset_sampled(1'b1);
          2: if (!switches[k]) signal_sampled(1'b1);
          1: if (switches[k]) sel_rose(1'b0); else sel_fell(1'b0);
          0: if (switches[k]) sel_rose(1'b1); else sel_fell(1'b1);
        endcase
      end
    end
    switches_was = switches;
  end

  // pre edges, and the start of each read
  logic pre_was = 1'bx;
  always @(pre) begin
    if (toggled(pre, pre_was) && !aborted_now()) begin
      checks[PRE_EDGES]++;
      if ($realtime - switch_edge < GAP_NS)
        fail(PRE_EDGES, $sformatf("pre moved %.3f ns after a switch", $realtime - switch_edge));
      pre_edge = $realtime;
      if (ready === 1'b1) begin
        if (pre) begin
          checks[phase]++;
          if ((slot_count + 1) % length != read_at)
            fail(phase, $sformatf("pre rose in slot %0d, read slot %0d", slot_count % length, read_at));
        end else read_started();
      end
    end
    pre_was = pre;
  end

  // valid
  logic valid_was = 1'bx;
  always @(valid) begin
    if (toggled(valid, valid_was) && !aborted_now()) begin
      if (valid) valid_rose();
      else if (valid_high) begin
        valid_fell();
        fork
          sel_held(read_open && read_sample >= 0 ? sample_bank[read_sample] : sel_b === 1'b1, valid_rise);
        join_none
      end
    end
    if (toggled(valid, valid_was)) valid_high = valid;
    valid_was = valid;
  end

  task automatic valid_rose();
    valid_rise = $realtime;
    checks[FIRST_READ]++;
    if (frame_now() < 1) fail(FIRST_READ, $sformatf("valid rose in frame %0d", frame_now()));
    else if (!bank_sampled[0] && !bank_sampled[1]) fail(FIRST_READ, "valid rose with both banks empty");
    else if (!read_open || read_sample < 0) fail(phase, "valid rose outside a read");
    else begin
      read_valids++;
      if (read_valids > 1) fail(phase, "valid rose twice in one read");
      else check_edge("valid rose", $realtime - read_time, 1.5);
      check_range("rose");
      if (frame_now() == last_valid_frame) fail(phase, $sformatf("second valid pulse in frame %0d", frame_now()));
      last_valid_frame = frame_now();
    end
  endtask

  task automatic valid_fell();
    real expected;
    if (!read_open || read_sample < 0) return;
    check_edge("valid fell", $realtime - read_time, 2.5);
    check_range("fell");
    checks[phase]++;
    if (read_sample != last_delivered + 1)
      fail(phase, $sformatf("sample %0d delivered after sample %0d", read_sample, last_delivered));
    last_delivered = read_sample;
`ifdef WEICDS_MODEL
    if (phase == PIXEL_ORDER) begin
      expected = model.expected_vout(sample_charge[read_sample], sample_bank[read_sample], sample_range[read_sample]);
      checks[PIXEL_ORDER]++;
      if (magnitude(vout - expected) / pixel_tolerance(read_sample) > pixel_worst) begin
        pixel_worst = magnitude(vout - expected) / pixel_tolerance(read_sample);
        pixel_worst_error = vout - expected;
      end
      if (magnitude(vout - expected) > pixel_tolerance(read_sample))
        fail(PIXEL_ORDER, $sformatf("sample %0d of bank %s read %.4f V, expected %.4f V", read_sample,
                                    bank_name(sample_bank[read_sample]), vout, expected));
    end
`endif
  endtask

  // range with valid names the range at which the read pixel was integrated
  task automatic check_range(input string edge_name);
    checks[phase]++;
    if (range !== 2'(sample_range[read_sample]))
      fail(phase, $sformatf("range %b as valid %s, sample %0d of bank %s was integrated at range %0d", range,
                            edge_name, read_sample, bank_name(sample_bank[read_sample]), sample_range[read_sample]));
  endtask

  always @(range) if (valid_high && !aborted_now()) fail(phase, $sformatf("range moved to %b while valid was high", range));

  // The output is sampled as valid falls, and sel must hold the gate on its hold capacitor past
  // it, so it must have been high since before valid rose and still be high GAP_NS later.
  task automatic sel_held(input bit bank, input realtime rose);
    #(GAP_NS);
    if (abort_time >= rose) return;
    checks[SEL_THROUGH_VALID]++;
    if (sel[bank] !== 1'b1 || sel_rise[bank] >= rose)
      fail(SEL_THROUGH_VALID, $sformatf("sel_%s not high from before valid rose to %.0f ns after it fell",
                                        bank_name(bank), GAP_NS));
  endtask

  // ready falls only with power-down or reset
  always @(negedge ready) if (known(ready) && !aborted_now()) fail(phase, "ready fell while running");

  // Wake-up: frame 0 starts two synchroniser edges and WAKE_CYCLES after pd falls, or WAKE_CYCLES
  // after rst_n rises. A release into an unknown synchroniser state may take either.
  int wake_low = 0, wake_high = 0;
  always @(posedge ready) begin
    checks[phase]++;
    if (edges_since_release < wake_low || edges_since_release > wake_high)
      fail(phase, $sformatf("ready rose %0d clocks after release, expected %0d to %0d", edges_since_release,
                            wake_low, wake_high));
  end

  // frame shape: rst in slots 0 and 1, rX in 3 and 4, sX from length-4 to length-2
  always @(negedge clk) begin
    int slot;
    bit bank;
    logic [4:0] expected;
    if (ready === 1'b1 && slot_count >= 0 && pd !== 1'b1) begin
      slot = slot_count % length;
      bank = frame_now() % 2;
      expected[4] = slot <= 1;
      expected[3] = !bank && (slot == 3 || slot == 4);
      expected[2] = !bank && slot >= length - 4 && slot <= length - 2;
      expected[1] = bank && (slot == 3 || slot == 4);
      expected[0] = bank && slot >= length - 4 && slot <= length - 2;
      checks[phase]++;
      if ({rst, r1, s1, r2, s2} !== expected)
        fail(phase, $sformatf("slot %0d of frame %0d: rst r1 s1 r2 s2 = %b, expected %b", slot, frame_now(),
                              {rst, r1, s1, r2, s2}, expected));
    end
  end

  // Overlaps and the safe state, once the deltas of a change have settled
  bit started = 1'b0;
  always @(outputs or pd or rst_n) begin
    #0.001;
    if (started) check_settled();
  end

  task automatic check_settled();
    if (sel_a === 1'b1 && sel_b === 1'b1) fail(phase, "sel_a and sel_b both high");
    if (sel_a === 1'b1 && (r1 === 1'b1 || s1 === 1'b1)) fail(phase, "bank A sampled while selected");
    if (sel_b === 1'b1 && (r2 === 1'b1 || s2 === 1'b1)) fail(phase, "bank B sampled while selected");
    if (r1 === 1'b1 && s1 === 1'b1) fail(phase, "r1 and s1 both high");
    if (r2 === 1'b1 && s2 === 1'b1) fail(phase, "r2 and s2 both high");
    if (pre === 1'b1 && (sel_a === 1'b1 || sel_b === 1'b1)) fail(PRE_EDGES, "pre overlaps sel");
    if (pd === 1'b1 || rst_n === 1'b0) begin
      checks[phase]++;
      if ({rst, r1, s1, r2, s2, pre, sel_a, sel_b, ready, valid} !== 10'b10000_00000 ||
          {unit_b, units_cd, range} !== 4'b11_00 || (pd === 1'b1 && pd_a !== 1'b1))
        fail(phase, $sformatf("outputs %b with pd %b and rst_n %b", outputs, pd, rst_n));
    end
  endtask

  // Range lines: each frame holds the range latched on the falling edge in its slot 0, and x1
  // outside frames. The lines are read before that edge's own update lands.
  realtime clock_fall = -1.0e9;
  realtime rst_rise = -1.0e9;

  always @(posedge rst) rst_rise = $realtime;

  always @(negedge clk) begin
    clock_fall = $realtime;
    if (started) begin
      checks[phase]++;
      if (range_lines !== lines_of(frame_range))
        fail(phase, $sformatf("slot %0d of frame %0d: unit_b units_cd = %b, expected %b for range %0d", slot_count % length,
                              frame_now(), range_lines, lines_of(frame_range), frame_range));
      if (ready === 1'b1 && slot_count % length == 0) begin
        frame_range = range_of(gain);
`ifdef WEICDS_MODEL
        if (phase == PIXEL_ORDER) pixel_current();
`endif
      end
    end
  end

  // a range line moves only at that latch, while rst holds the CTIA, unless pd or rst_n forces x1
  logic [1:0] lines_was = 2'bxx;
  always @(range_lines) begin
    if ((toggled(unit_b, lines_was[1]) || toggled(units_cd, lines_was[0])) && !aborted_now()) begin
      checks[RANGE_EDGES]++;
      if (rst !== 1'b1 || ready !== 1'b1 || $realtime != clock_fall || slot_count % length != 0)
        fail(RANGE_EDGES, $sformatf("unit_b units_cd moved to %b in slot %0d, %.3f ns after a falling clock edge, rst %b",
                                    range_lines, slot_count % length, $realtime - clock_fall, rst));
      else if ($realtime - rst_rise < HALF_NS - EDGE_NS)
        fail(RANGE_EDGES, $sformatf("unit_b units_cd moved %.3f ns after rst rose", $realtime - rst_rise));
      else if (range_lines !== lines_of(frame_range))
        fail(RANGE_EDGES, $sformatf("unit_b units_cd moved to %b, gain asked for range %0d", range_lines, frame_range));
    end
    lines_was = range_lines;
  end

  // reset test: every output sampled on both clock edges, after every input change and every 20 ns
  bit watching = 1'b0;
  int unknown_outputs = 0;
  int output_samples = 0;
  string output_names[15] = '{"range0", "range1", "valid", "ready", "units_cd", "unit_b", "pd_a", "sel_b", "sel_a",
                              "pre", "s2", "r2", "s1", "r1", "rst"};

  task automatic sample_outputs();
    for (int k = 0; k < 15; k++) begin
      output_samples++;
      if (!known(outputs[k])) begin
        unknown_outputs++;
        if (unknown_outputs <= 8) $display("%12.3f ns  reset test: %s is %b", $realtime, output_names[k], outputs[k]);
      end
    end
  endtask

  always @(clk) if (watching) begin
    #0.001;
    sample_outputs();
  end
  always @(pd or rst_n or frame_len or read_slot or gain) if (watching) begin
    #0.001;
    sample_outputs();
  end
  always #20 if (watching) sample_outputs();

  // outputs must not move while the clock is stopped in power-down
  bit frozen = 1'b0;
  always @(outputs) if (frozen) fail(CLOCK_STOPPED_PD, $sformatf("outputs moved to %b with the clock stopped", outputs));

  // random numbers from a fixed seed
  int seed = 1729;

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // stimulus steps, each a little after a rising edge so that no input moves on a clock edge
  task automatic slots(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic settle_after_edge();
    @(posedge clk);
    #(37.0);
  endtask

  task automatic power_down();
    forget_reads();
    abort_time = $realtime;
    pd = 1'b1;
  endtask

  task automatic reset_assert();
    forget_reads();
    abort_time = $realtime;
    rst_n = 1'b0;
  endtask

  task automatic power_up(input int low, input int high);
    edges_since_release = 0;
    wake_low  = low;
    wake_high = high;
    pd = 1'b0;
  endtask

  task automatic reset_release(input int low, input int high);
    edges_since_release = 0;
    wake_low  = low;
    wake_high = high;
    rst_n = 1'b1;
  endtask

  task automatic wait_ready();
    for (int k = 0; k < WAKE_CYCLES + SYNC_CYCLES + 4 && ready !== 1'b1; k++) begin
      @(posedge clk);
      #(1.0);
    end
    if (ready !== 1'b1) fail(phase, "ready never rose");
  endtask

  // a power-down pulse, the new settings, and frames after the wake-up
  task automatic wake_and_run(input int new_length, input int new_read, input int frames, input int new_gain = 0);
    settle_after_edge();
    power_down();
    frame_len = 12'(new_length);
    read_slot = 12'(new_read);
    gain      = 2'(new_gain);
    slots(2);
    #(11.0);
    power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
    wait_ready();
    slots(frames * length);
  endtask

  // the same, released from rst_n
  task automatic reset_and_run(input int new_length, input int new_read, input int frames, input int new_gain = 0);
    settle_after_edge();
    reset_assert();
    frame_len = 12'(new_length);
    read_slot = 12'(new_read);
    gain      = 2'(new_gain);
    slots(2);
    #(11.0);
    reset_release(WAKE_CYCLES, WAKE_CYCLES);
    wait_ready();
    slots(frames * length);
  endtask

  int read_list[7] = '{0, 1, 2, 5, 9, 10, 11};

  // reset test: rst_n low with the clock running, pd low and high and the settings changing
  task automatic reset_test();
    #(5.0);
    reset_assert();
    started = 1'b1;
    #(0.001);
    watching = 1'b1;
    slots(4);
    #(23.0);
    frame_len = 12'd40;
    read_slot = 12'd39;
    gain      = 2'd3;
    slots(2);
    #(31.0);
    power_down();
    frame_len = 12'd0;
    read_slot = 12'd4095;
    gain      = 2'd1;
    slots(3);
    #(17.0);
    pd = 1'b0;
    slots(3);
    #(41.0);
    frame_len = 12'd12;
    read_slot = 12'd5;
    gain      = 2'd2;
    slots(2);
    #(29.0);
    reset_release(WAKE_CYCLES, WAKE_CYCLES);
    wait_ready();
    slots(2 * length);
    #(50.0);
    gain = 2'd0;
    slots(3 * length);
  endtask

  // releases from rst_n and from pd at several read slots
  task automatic run_first_read();
    phase = FIRST_READ;

    // a short rst_n pulse between clock edges
    settle_after_edge();
    reset_assert();
    read_slot = 12'd11;
    #(10.0);
    reset_release(WAKE_CYCLES, WAKE_CYCLES);
    wait_ready();
    slots(3 * length);

    foreach (read_list[k]) begin
      wake_and_run(12, read_list[k], 3);
      reset_and_run(12, read_list[k], 3);
    end

    // rst_n released while pd is still high
    settle_after_edge();
    power_down();
    slots(1);
    #(9.0);
    reset_assert();
    slots(2);
    reset_release(WAKE_CYCLES, WAKE_CYCLES);
    slots(3);
    #(13.0);
    power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
    wait_ready();
    slots(3 * length);
  endtask

  task automatic run_sel_through_valid();
    phase = SEL_THROUGH_VALID;
    for (int size = 10; size <= 16; size += 6)
      for (int slot = 0; slot < size; slot++) wake_and_run(size, slot, 3);
  endtask

  task automatic run_pre_edges();
    phase = PRE_EDGES;
    for (int slot = 0; slot < 11; slot++) wake_and_run(11, slot, 3);
    for (int slot = 0; slot < 23; slot += 2) wake_and_run(23, slot, 3);
  endtask

  // the last three read slots, each from pd and from rst_n
  task automatic run_late_reads();
    int sizes[3] = '{10, 13, 40};
    phase = LATE_READS;
    foreach (sizes[k])
      for (int back = 3; back >= 1; back--) begin
        wake_and_run(sizes[k], sizes[k] - back, 5);
        reset_and_run(sizes[k], sizes[k] - back, 4);
      end
  endtask

  // frame_len under 10 and read_slot at or past the frame
  task automatic run_clamps();
    int settings[15][2] = '{
        '{0, 0}, '{0, 9}, '{1, 5}, '{1, 4095}, '{9, 9}, '{9, 10}, '{9, 4095}, '{5, 7},
        '{10, 10}, '{10, 11}, '{20, 20}, '{20, 4095}, '{37, 37}, '{37, 36}, '{4095, 4095}
    };
    phase = CLAMPS;
    foreach (settings[k]) wake_and_run(settings[k][0], settings[k][1], 3);
  endtask

  // a given slot of the running frame, offset ns after its rising edge
  task automatic at_slot(input int slot, input real offset);
    do begin
      @(posedge clk);
      #(1.0);
    end while (ready !== 1'b1 || slot_count % length != slot);
    #(offset - 1.0);
  endtask

  // Every ordered pair of gain codes in turn, one change between two latches, at another point of
  // the frame each time: in slots 0 and 1 while rst is high, after rst, mid frame, in sX, in the
  // read slot, and early in the next slot 0 just before its latch. Every third change first passes
  // through another code, which the latch must never see.
  task automatic run_range_every_frame();
    int settings[5][2] = '{'{12, 0}, '{12, 5}, '{12, 11}, '{16, 13}, '{40, 38}};
    int codes[17] = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};
    real delays[7];
    phase = RANGE_EVERY_FRAME;
    foreach (settings[k]) begin
      wake_and_run(settings[k][0], settings[k][1], 1, codes[0]);
      delays = '{40.0, SLOT_NS, 2.0 * SLOT_NS, (length / 2) * SLOT_NS, (length - 3) * SLOT_NS,
                 read_at * SLOT_NS + 20.0, length * SLOT_NS - 80.0};
      at_slot(0, 100.0);
      for (int step = 1; step < 17; step++) begin
        if (step % 3 == 0) gain = 2'(codes[step] + 2);
        #(delays[step % 7]);
        gain = 2'(codes[step]);
        at_slot(0, 100.0);
      end
      slots(3 * length);
    end
  endtask

  // codes 3 and 2 give the same range, so a change between them moves nothing
  task automatic run_gain_clamp();
    int codes[8] = '{3, 2, 3, 0, 3, 1, 3, 3};
    phase = GAIN_CLAMP;
    wake_and_run(12, 0, 3, 3);
    foreach (codes[k]) begin
      at_slot(6, 60);
      gain = 2'(codes[k]);
      slots(2 * length);
    end
    wake_and_run(0, 4095, 4, 3);
    wake_and_run(9, 9, 4, 3);
    reset_and_run(13, 12, 4, 3);
    reset_and_run(40, 20, 3, 3);
  endtask

  // pd pulses that meet a range change, at points of the frame and of the wake count, from x4 and
  // x2 into other ranges, then rst_n pulses with a change
  task automatic run_range_with_pd();
    int places[8][2] = '{'{0, 20}, '{0, 110}, '{1, 60}, '{2, 30}, '{6, 100}, '{7, 40}, '{10, 150}, '{11, 70}};
    real widths[4] = '{15.0, 1.2 * SLOT_NS, 4.7 * SLOT_NS, 21.3 * SLOT_NS};
    int from_code, to_code;
    phase = RANGE_WITH_PD;
    foreach (places[k]) begin
      from_code = k % 2 == 0 ? 2 : 1;
      to_code   = k % 4 < 2 ? 0 : 3 - from_code;
      wake_and_run(12, 5, 2, from_code);
      at_slot(places[k][0], places[k][1]);
      power_down();
      gain = 2'(to_code);
      #(widths[k % 4]);
      power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
      wait_ready();
      slots(3 * length);
    end

    // a second pulse in the wake count, and a change in the wake count with no pulse
    wake_and_run(12, 5, 2, 2);
    at_slot(4, 50);
    power_down();
    #(60.0);
    power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
    slots(5);
    #(30.0);
    power_down();
    gain = 2'd1;
    #(2.5 * SLOT_NS);
    power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
    slots(7);
    #(120.0);
    gain = 2'd2;
    wait_ready();
    slots(3 * length);

    foreach (places[k]) begin
      reset_and_run(12, 5, 2, k % 2 == 0 ? 2 : 1);
      at_slot(places[k][0], places[k][1]);
      reset_assert();
      gain = 2'(k % 3);
      #(widths[k % 4]);
      reset_release(WAKE_CYCLES, WAKE_CYCLES);
      wait_ready();
      slots(3 * length);
    end
  endtask

  // The clock stops after each half slot from a release to the end of frame 1, then pd rises with
  // no edge after it, and pd falls again before the clock restarts.
  task automatic run_clock_stopped_pd();
    int reads[2] = '{2, 11};
    phase = CLOCK_STOPPED_PD;
    foreach (reads[k])
      for (int half = 1; half < 2 * (WAKE_CYCLES + SYNC_CYCLES + 24); half += (reads[k] == 2 ? 3 : 1)) begin
        settle_after_edge();
        power_down();
        frame_len = 12'd12;
        read_slot = 12'(reads[k]);
        gain      = 2'(k + 1);
        slots(2);
        #(11.0);
        power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
        repeat (half) @(clk);
        clock_on = 1'b0;
        #(30.0 + 0.37 * half);
        power_down();
        #(0.002);
        checks[CLOCK_STOPPED_PD]++;
        if ({pd_a, rst, unit_b, units_cd, pre, r1, s1, r2, s2, sel_a, sel_b, valid, ready, range} !== 15'b1111_000000000_00)
          fail(CLOCK_STOPPED_PD, $sformatf("2 ps after pd: pd_a rst unit_b units_cd pre r1 s1 r2 s2 sel_a sel_b valid ready range = %b",
                                           {pd_a, rst, unit_b, units_cd, pre, r1, s1, r2, s2, sel_a, sel_b, valid, ready, range}));
        frozen = 1'b1;
        #(1000.0);
        pd = 1'b0;
        edges_since_release = 0;
        #(400.0);
        checks[CLOCK_STOPPED_PD]++;
        if ({pd_a, rst, unit_b, units_cd, pre, r1, s1, r2, s2, sel_a, sel_b, valid, ready, range} !== 15'b1111_000000000_00)
          fail(CLOCK_STOPPED_PD, $sformatf("pd released, clock stopped: outputs %b", outputs));
        frozen   = 1'b0;
        clock_on = 1'b1;
        wait_ready();
        slots(2 * length);
      end
  endtask

  // random power-down and reset pulses, frame lengths and read slots
  task automatic run_random();
    int new_length, new_read, run, choice;
    bit by_reset;
    phase = RANDOM;
    while (frames_run[RANDOM] < RANDOM_FRAMES) begin
      choice = pick(0, 9);
      if (choice < 7) new_length = pick(10, 60);
      else if (choice == 7) new_length = pick(0, 9);
      else if (choice == 8) new_length = pick(61, 100);
      else new_length = 10;
      choice = pick(0, 9);
      if (choice < 4) new_read = pick(0, new_length < 10 ? 9 : new_length - 1);
      else if (choice < 8) new_read = (new_length < 10 ? 10 : new_length) - pick(1, 3);
      else if (choice == 8) new_read = new_length + pick(0, 5);
      else new_read = 4095;

      // stop at a random moment, never on a clock edge
      @(posedge clk);
      #(pick(0, 1) ? pick(2000, 81000) / 1000.0 : pick(85000, 164000) / 1000.0);
      by_reset = pick(0, 4) == 0;
      if (by_reset) reset_assert();
      else power_down();
      frame_len = 12'(new_length);
      read_slot = 12'(new_read);
      gain      = 2'(pick(0, 3));

      // short pulses inside one slot, or some slots long
      choice = pick(0, 9);
      if (choice < 4) #(pick(500, 60000) / 1000.0);
      else if (choice < 8) #(pick(1, 5) * SLOT_NS + pick(0, 50000) / 1000.0);
      else #(20 * SLOT_NS + pick(0, 50000) / 1000.0);
      if (by_reset) begin
        if (pick(0, 2) == 0) begin
          pd = 1'b1;
          #(pick(500, 30000) / 1000.0);
          pd = 1'b0;
          #(pick(500, 30000) / 1000.0);
        end
        reset_release(WAKE_CYCLES, WAKE_CYCLES + SYNC_CYCLES);
      end else power_up(WAKE_CYCLES + SYNC_CYCLES, WAKE_CYCLES + SYNC_CYCLES);

      run = pick(0, 9) < 2 ? pick(0, WAKE_CYCLES + SYNC_CYCLES) : pick(WAKE_CYCLES + SYNC_CYCLES, 4 * length + 40);
      run_changing_gain(run);
    end
  endtask

  // slots with the gain code changed at random moments, never on a clock edge
  task automatic run_changing_gain(input int count);
    int step;
    while (count > 0) begin
      step = pick(1, 2 * length);
      if (step > count) step = count;
      slots(step);
      count -= step;
      if (pick(0, 1) == 0) begin
        #(pick(0, 1) ? pick(2000, 81000) / 1000.0 : pick(85000, 164000) / 1000.0);
        gain = 2'(pick(0, 3));
      end
    end
  endtask

  // A new photocurrent starts with each frame, while rst holds the CTIA. The CDS swing stays under
  // 0.9 V and the CTIA's whole swing over length-2 slots under 1.4 V, clear of its clip.
  // The pixel's swing is drawn as the frame starts, and its current follows once the frame's range
  // is latched, on Cint of that range.
  real pixel_volts = 0.0;

`ifdef WEICDS_MODEL
  task automatic pixel_current();
    set_current(pixel_volts * model.of_range(frame_range, model.cint, model.cint_x2, model.cint_x4) /
                ((length - 6) * SLOT_NS * 1e-9));
  endtask
`endif

  task automatic frame_started();
    real top, volts;
    frames_run[phase]++;
`ifdef WEICDS_MODEL
    if (phase == PIXEL_ORDER) begin
      top = 1.4 * (length - 6) / (length - 2);
      if (top > 0.9) top = 0.9;
      do volts = top * pick(0, 100000) / 100000.0; while (magnitude(volts - pixel_volts) < 0.03);
      pixel_volts = volts;
    end
`endif
  endtask

`ifdef WEICDS_MODEL
  // The bus and output time constants act in cascade from sel rising to the sample two slots
  // later, and the model takes its inputs once a step, which moves each sample by up to a step.
  // The tolerance adds what both leave to a 0.2 mV floor, so a read of another frame's pixel,
  // at least 30 mV away, still fails.
  real pixel_residue;

  function automatic real pixel_tolerance(input int index);
    real swing;
    swing = magnitude(model.expected_vout(sample_charge[index], sample_bank[index], sample_range[index]) -
                      model.expected_vout(0.0, sample_bank[index], sample_range[index]));
    return 0.2e-3 + pixel_residue + swing * model.STEP_NS / sample_window[index];
  endfunction

  // one random pixel a frame through the model
  task automatic run_pixel_order();
    int settings[9][2] = '{'{12, 0}, '{12, 5}, '{12, 11}, '{16, 13}, '{16, 14}, '{16, 15}, '{40, 0},
                          '{40, 37}, '{40, 39}};
    real slow, fast, time_ns;
    phase = PIXEL_ORDER;
    slow = model.tau_out_ns;
    fast = model.tau_bus_rst_ns > model.tau_bus_sig_ns ? model.tau_bus_rst_ns : model.tau_bus_sig_ns;
    if (fast > slow) begin
      slow = fast;
      fast = model.tau_out_ns;
    end
    time_ns = 2.0 * SLOT_NS - 2.0 * model.STEP_NS;
    if (slow - fast < 1.0) pixel_residue = (1.0 + time_ns / slow) * $exp(-time_ns / slow);
    else pixel_residue = (slow * $exp(-time_ns / slow) - fast * $exp(-time_ns / fast)) / (slow - fast);
    $display("pixel_order: settling residue %.3f mV for a 1 V step", pixel_residue * 1e3);
    foreach (settings[k]) wake_and_run(settings[k][0], settings[k][1], 6);
    settle_after_edge();
    set_current(0.0);
  endtask
`endif

  // cases, then the counts
  initial begin
    ran[SEL_THROUGH_VALID] = 1'b1;
    ran[PRE_EDGES] = 1'b1;
    ran[FIRST_READ] = 1'b1;
`ifdef WEICDS_MODEL
    ran[PIXEL_ORDER] = 1'b1;
    phase = PIXEL_ORDER;
    reset_test();
    run_pixel_order();
`else
    ran[LATE_READS] = 1'b1;
    ran[CLOCK_STOPPED_PD] = 1'b1;
    ran[CLAMPS] = 1'b1;
    ran[RANGE_EDGES] = 1'b1;
    ran[RANGE_EVERY_FRAME] = 1'b1;
    ran[GAIN_CLAMP] = 1'b1;
    ran[RANGE_WITH_PD] = 1'b1;
    ran[RANDOM] = 1'b1;
    reset_test();
    run_first_read();
    run_sel_through_valid();
    run_pre_edges();
    run_late_reads();
    run_clamps();
    run_clock_stopped_pd();
    run_range_every_frame();
    run_gain_clamp();
    run_range_with_pd();
    run_random();
`endif
    settle_after_edge();
    power_down();
    slots(2);
    report();
    $finish;
  end

  // a case that checked nothing fails
  task automatic report();
    int total;
    total = 0;
    if (ran[RANDOM] && frames_run[RANDOM] < RANDOM_FRAMES)
      fail(RANDOM, $sformatf("only %0d frames", frames_run[RANDOM]));
    for (int id = 0; id < CASE_COUNT; id++) begin
      if (ran[id] && checks[id] == 0) fail(case_t'(id), "nothing was checked");
      $display("checks %s: %0d in %0d frames", names[id], checks[id], frames_run[id]);
    end
    for (int id = 0; id < CASE_COUNT; id++) begin
      $display("case %s: %0d failures", names[id], failures[id]);
      total += failures[id];
    end
`ifdef WEICDS_MODEL
    $display("pixel_order: worst error %.3f mV, %.0f%% of its tolerance", pixel_worst_error * 1e3, pixel_worst * 100);
`endif
    $display("total: %0d failures", total);
    $display("reset test: %0d unknown outputs in %0d samples", unknown_outputs, output_samples);
    $write("reset test outputs:");
    for (int k = 14; k >= 0; k--) $write(" %s", output_names[k]);
    $write("\n");
    $display("seqbench done");
  endtask

  // a hung bench is caught by the clock count, never by wall time
  initial begin
    repeat (400000) @(posedge clk);
    $display("seqbench: stopped after 400000 clock cycles");
    $fatal(1);
  end

endmodule
