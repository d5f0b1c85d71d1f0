// The sequencer and the real-number model under the channel benches' clock, reset and
// power-down, with one charge a frame from a file (electrons, one line a frame, from frame 0).
// Each read prints "read INDEX BANK VOUT RANGE" at the falling edge of valid, where the output is
// sampled, with the range that the sequencer tags the pixel with. +gain sets the gain code.
// Charges arrive as 250 ns photocurrent pulses from slot 5 of their frame, as in the transistor
// benches, so the two take their samples at the same times.

`timescale 1ns / 1ps

module weicds_model_run;

  localparam real SLOT_NS = 166.667;
  localparam real ELECTRON = 1.602177e-19;
  localparam real PULSE_NS = 250.0;

  // frame 0 starts on the 14th rising edge: two synchroniser edges and twelve wake slots
  localparam real FRAME0_NS = 14 * SLOT_NS + 1.0;

  int frame_len = 10;
  int read_slot = 0;
  int gain = 0;
  int frames;
  real charges[$];

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
  logic rst, r1, s1, r2, s2, pre, sel_a, sel_b, pd_a, unit_b, units_cd, ready, valid;
  logic [1:0] range;
  real i_pd = 0.0;
  real vout, ctia_out, bus_rst, bus_sig;

  weicds_seq sequencer (
      .clk      (clk),
      .rst_n    (rst_n),
      .pd       (pd),
      .frame_len(12'(frame_len)),
      .read_slot(12'(read_slot)),
      .gain     (2'(gain)),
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

  // stimulus
  initial begin
    string path, code;
    int handle, status;
    real electrons;
    if (!$value$plusargs("charges=%s", path)) $fatal(1, "weicds_model_run: no +charges=FILE");
    void'($value$plusargs("frame_len=%d", frame_len));
    void'($value$plusargs("read_slot=%d", read_slot));
    if ($value$plusargs("gain=%s", code)) begin
      if (code.len() != 1 || code[0] < "0" || code[0] > "3")
        $fatal(1, "weicds_model_run: +gain takes a code from 0 to 3, not %s", code);
      gain = code.atoi();
    end
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "weicds_model_run: cannot read %s", path);
    while (!$feof(handle)) begin
      status = $fscanf(handle, "%f\n", electrons);
      if (status == 1) charges.push_back(electrons);
      else if (status > 0) $fatal(1, "weicds_model_run: unreadable line in %s", path);
      else break;
    end
    $fclose(handle);
    frames = charges.size();
    if (frames == 0) $fatal(1, "weicds_model_run: %s holds no charge", path);
  end

  // the benches' clock crosses 0.9 V half a nanosecond after each slot starts
  initial begin
    #0.5 clk = 1'b1;
    forever #(SLOT_NS / 2) clk = ~clk;
  end
  initial #21 rst_n = 1'b1;
  initial #101 pd = 1'b0;

  initial begin
    #(FRAME0_NS + 5 * SLOT_NS + 20.0);
    for (int frame = 0; frame < frames; frame++) begin
      i_pd = charges[frame] * ELECTRON / (PULSE_NS * 1e-9);
      #(PULSE_NS);
      i_pd = 0.0;
      #(frame_len * SLOT_NS - PULSE_NS);
    end
  end

  // reads, until the last frame's pixel is out
  int reads = 0;
  always @(negedge valid) begin
    $display("read %0d %0d %.6f %0d", reads, sel_b, vout, range);
    reads++;
    if (reads >= frames) $finish;
  end

  initial begin
    #((frames + 3) * frame_len * SLOT_NS + FRAME0_NS + 10 * SLOT_NS);
    $fatal(1, "weicds_model_run: %0d of %0d reads before the end", reads, frames);
  end

endmodule
