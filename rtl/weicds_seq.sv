// Timing sequencer of one weicds channel.
// A slot counter runs through each frame and the sampling bank alternates between A and B frame
// by frame, so one bank integrates while the other is read. Each read latches its bank and whether
// that bank holds a pixel at its own read slot, so a read that crosses a frame boundary keeps both.
// Power-down is taken at once, with no clock, and released through two flip-flops and a wake count,
// early in which pre pulls the follower gates down from vdda. The gain range is latched once a
// frame in the middle of slot 0, while rst holds the CTIA, and each bank keeps the range of its
// pixel for the read.

`timescale 1ns / 1ps

module weicds_seq #(
    parameter int WAKE_CYCLES = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [11:0] frame_len,
    input  logic [11:0] read_slot,
    input  logic [1:0]  gain,
    output logic        rst,
    output logic        r1,
    output logic        s1,
    output logic        r2,
    output logic        s2,
    output logic        pre,
    output logic        sel_a,
    output logic        sel_b,
    output logic        pd_a,
    output logic        unit_b,
    output logic        units_cd,
    output logic        ready,
    output logic        valid,
    output logic [1:0]  range
);

  localparam int MIN_FRAME = 10;

  // static settings, clamped
  logic [11:0] length, read_at, before_read;
  always_comb begin
    length      = (frame_len < 12'(MIN_FRAME)) ? 12'(MIN_FRAME) : frame_len;
    read_at     = (read_slot >= length) ? length - 12'd1 : read_slot;
    before_read = (read_at == 12'd0) ? length - 12'd1 : read_at - 12'd1;
  end

  // power-down: set at once, released on the clock
  logic [1:0] pd_sync;
  always_ff @(posedge clk or posedge pd or negedge rst_n) begin
    if (pd) pd_sync <= 2'b11;
    else if (!rst_n) pd_sync <= 2'b00;
    else pd_sync <= {pd_sync[0], 1'b0};
  end

  wire asleep = pd | pd_sync[1];

  // wake count, then frames
  logic [4:0]  wake_count;
  logic        running;
  logic [11:0] slot;
  logic        bank;  // sampling bank, 0 = A

  wire frame_end  = running && slot == length - 12'd1;
  wire [11:0] next_slot = (!running || frame_end) ? 12'd0 : slot + 12'd1;
  wire next_bank  = !running ? 1'b0 : (frame_end ? ~bank : bank);
  wire starting   = !running && wake_count == 5'(WAKE_CYCLES - 1);
  wire next_run   = running || starting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_count <= '0;
      running    <= 1'b0;
      slot       <= '0;
      bank       <= 1'b0;
    end else if (asleep) begin
      wake_count <= '0;
      running    <= 1'b0;
      slot       <= '0;
      bank       <= 1'b0;
    end else begin
      if (!running) wake_count <= wake_count + 5'd1;
      running <= next_run;
      slot    <= next_run ? next_slot : 12'd0;
      bank    <= next_run ? next_bank : 1'b0;
    end
  end

  // range lines, latched on the falling edge in slot 0
  // Each line has its own flip-flop, so that no decode of gain can glitch a switch on pix. Both
  // go to x1 at once with pd or rst_n and stay there through the wake count.
  logic unit_b_q, units_cd_q;
  always_ff @(negedge clk or posedge pd or negedge rst_n) begin
    if (pd) {unit_b_q, units_cd_q} <= 2'b11;
    else if (!rst_n) {unit_b_q, units_cd_q} <= 2'b11;
    else if (asleep || !running) {unit_b_q, units_cd_q} <= 2'b11;
    else if (slot == 12'd0) begin
      unit_b_q   <= !gain[1];
      units_cd_q <= gain == 2'd0;
    end
  end

  // range of the frame: 0 = x1, 1 = x2, 2 = x4
  wire [1:0] frame_range = {!unit_b_q, unit_b_q && !units_cd_q};

  // banks holding a finished pixel, and its range
  logic       last_bank, holds_pixel;
  logic [1:0] last_range;
  wire        sample_ends = running && slot == length - 12'd2;
  wire        done_bank   = sample_ends ? bank : last_bank;
  wire        done_pixel  = sample_ends | holds_pixel;
  wire  [1:0] done_range  = sample_ends ? frame_range : last_range;

  // read: phase 1 is the read slot, sel in phases 2 to 4, valid in phase 3
  logic [2:0] phase;
  logic       read_bank, read_ok;
  logic [1:0] read_range;
  wire        read_starts = next_run && next_slot == read_at;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bank   <= 1'b0;
      holds_pixel <= 1'b0;
      last_range  <= '0;
      phase       <= '0;
      read_bank   <= 1'b0;
      read_ok     <= 1'b0;
      read_range  <= '0;
    end else if (asleep) begin
      last_bank   <= 1'b0;
      holds_pixel <= 1'b0;
      last_range  <= '0;
      phase       <= '0;
      read_bank   <= 1'b0;
      read_ok     <= 1'b0;
      read_range  <= '0;
    end else begin
      last_bank   <= done_bank;
      holds_pixel <= done_pixel;
      last_range  <= done_range;
      if (read_starts) begin
        phase      <= 3'd1;
        read_bank  <= done_bank;
        read_ok    <= done_pixel;
        read_range <= done_range;
      end else if (phase == 3'd4) phase <= '0;
      else if (phase != 3'd0) phase <= phase + 3'd1;
    end
  end

  // sampling controls, registered on the rising edge
  logic rst_q, r1_q, s1_q, r2_q, s2_q, sel_q, valid_q, ready_q;
  wire  reset_slot  = next_slot <= 12'd1;
  wire  r_slot      = next_slot == 12'd3 || next_slot == 12'd4;
  // sX closes a slot before the sample needs it, so the CTIA has three slots to recover from
  // a hold capacitor that still holds a bright pixel
  wire  s_slot      = next_slot >= length - 12'd4 && next_slot <= length - 12'd2;
  wire  [2:0] next_phase = read_starts ? 3'd1 : (phase == 3'd4 || phase == 3'd0) ? 3'd0 : phase + 3'd1;
  wire  read_ok_next = read_starts ? done_pixel : read_ok;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {rst_q, r1_q, s1_q, r2_q, s2_q, sel_q, valid_q, ready_q} <= 8'b1000_0000;
    end else if (asleep || !next_run) begin
      {rst_q, r1_q, s1_q, r2_q, s2_q, sel_q, valid_q, ready_q} <= 8'b1000_0000;
    end else begin
      rst_q   <= reset_slot;
      r1_q    <= r_slot && !next_bank;
      s1_q    <= s_slot && !next_bank;
      r2_q    <= r_slot && next_bank;
      s2_q    <= s_slot && next_bank;
      sel_q   <= read_ok_next && next_phase >= 3'd2;
      valid_q <= read_ok_next && next_phase == 3'd3;
      ready_q <= 1'b1;
    end
  end

  // falling-edge controls: pre from mid slot r-1 to mid slot r, sel cut in mid r+3
  // Early in the wake count pre also pulls the follower gates down from vdda, where power-down
  // left them; through the off select switches they leaked 1 mV into the first frame's samples.
  logic pre_q, sel_cut;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_q   <= 1'b0;
      sel_cut <= 1'b0;
    end else if (asleep) begin
      pre_q   <= 1'b0;
      sel_cut <= 1'b0;
    end else begin
      pre_q   <= running ? slot == before_read : wake_count == 5'd1 || wake_count == 5'd2;
      sel_cut <= phase == 3'd4;
    end
  end

  // outputs, forced safe at once in power-down
  assign pd_a  = asleep;
  assign rst   = rst_q | asleep;
  assign r1    = r1_q & ~asleep;
  assign s1    = s1_q & ~asleep;
  assign r2    = r2_q & ~asleep;
  assign s2    = s2_q & ~asleep;
  assign pre   = pre_q & ~asleep;
  assign sel_a = sel_q & ~sel_cut & ~read_bank & ~asleep;
  assign sel_b = sel_q & ~sel_cut & read_bank & ~asleep;
  assign valid = valid_q & ~asleep;
  assign ready = ready_q & ~asleep;
  assign unit_b   = unit_b_q;
  assign units_cd = units_cd_q;
  assign range    = asleep ? 2'd0 : read_range;

endmodule
