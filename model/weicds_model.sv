// Real-number model of one weicds channel, driven by the sequencer's controls.
// The CTIA integrates the photocurrent on the Cint of the range that unit_b and units_cd select,
// from that range's reset level with its own small square term, and clips at its swing limits. Each hold capacitor follows the CTIA through its sampling path,
// shares its charge with a follower gate that pre left at vss, and the followers drive the buses
// along their quadratic transfer with a first-order settle up to their headroom. The difference
// amplifier forms reset minus signal about vref_out, with each bank's offset and the output's
// own time constant.

`timescale 1ns / 1ps

module weicds_model (
    input  logic rst,
    input  logic r1,
    input  logic s1,
    input  logic r2,
    input  logic s2,
    input  logic pre,
    input  logic sel_a,
    input  logic sel_b,
    input  logic pd_a,
    input  logic unit_b,
    input  logic units_cd,
    input  real  i_pd,
    output real  vout,
    output real  ctia_out,
    output real  bus_rst,
    output real  bus_sig
);

  localparam real STEP_NS = 1.0;
  localparam real ELECTRON = 1.602177e-19;

  // Typical design values, which a +model_params=FILE of "name value" lines replaces. The
  // model bench writes that file from the block simulations at its corner.
  real vdda = 3.3;  // V
  real vref_out = 2.0;  // V
  real cint = 160e-15;  // F, the CTIA's charge-to-voltage step at x1
  real cint_x2 = 80e-15;
  real cint_x4 = 40e-15;
  real ctia_in_reset_v = 0.4;  // V, while the reset switch is on
  real ctia_reset_v = 0.43;  // V, after the reset switch opens, whose charge lands on Cint
  real ctia_reset_v_x2 = 0.45;
  real ctia_reset_v_x4 = 0.50;
  real ctia_square = 0.0;  // 1/V, output step v + ctia_square * v^2 for a charge of v * Cint
  real ctia_square_x2 = 0.0;
  real ctia_square_x4 = 0.0;
  real ctia_min_v = 0.3;  // V
  real ctia_max_v = 2.0;  // V
  real tau_sample_ns = 30.0;  // hold capacitor through its sampling path
  real share_rst = 0.94;  // hold capacitor over hold plus gate line
  real share_sig_a = 0.94;
  real share_sig_b = 0.94;
  real sf_gain_rst = 0.97;  // bus over gate
  real sf_gain_sig = 0.97;
  real sf_shift_rst = 1.2;  // V, bus with its gate at vss
  real sf_shift_sig = 1.2;
  real sf_square_rst = 0.0;  // 1/V, the followers' bow
  real sf_square_sig = 0.0;
  real bus_max_v = 3.1;  // V, follower load's headroom
  real tau_bus_rst_ns = 15.0;
  real tau_bus_sig_ns = 15.0;
  real amp_gain = 1.07;
  real offset_a_v = 0.0;  // V at the output, read through bank A
  real offset_b_v = 0.0;
  real tau_out_ns = 38.0;

  // Shot noise on the integrated charge, and the read noise as one sample at the CTIA's output
  // (V, 1 uV is one electron) added to each signal sample, from a fixed seed when asked for.
  int  noise = 0;
  int  seed = 1;
  real read_noise_v = 0.0;

  // a parameter file's line
  task automatic set_parameter(input string name, input real value);
    if (name == "vdda") vdda = value;
    else if (name == "vref_out") vref_out = value;
    else if (name == "cint") cint = value;
    else if (name == "cint_x2") cint_x2 = value;
    else if (name == "cint_x4") cint_x4 = value;
    else if (name == "ctia_in_reset_v") ctia_in_reset_v = value;
    else if (name == "ctia_reset_v") ctia_reset_v = value;
    else if (name == "ctia_reset_v_x2") ctia_reset_v_x2 = value;
    else if (name == "ctia_reset_v_x4") ctia_reset_v_x4 = value;
    else if (name == "ctia_square") ctia_square = value;
    else if (name == "ctia_square_x2") ctia_square_x2 = value;
    else if (name == "ctia_square_x4") ctia_square_x4 = value;
    else if (name == "ctia_min_v") ctia_min_v = value;
    else if (name == "ctia_max_v") ctia_max_v = value;
    else if (name == "tau_sample_ns") tau_sample_ns = value;
    else if (name == "share_rst") share_rst = value;
    else if (name == "share_sig_a") share_sig_a = value;
    else if (name == "share_sig_b") share_sig_b = value;
    else if (name == "sf_gain_rst") sf_gain_rst = value;
    else if (name == "sf_gain_sig") sf_gain_sig = value;
    else if (name == "sf_shift_rst") sf_shift_rst = value;
    else if (name == "sf_shift_sig") sf_shift_sig = value;
    else if (name == "sf_square_rst") sf_square_rst = value;
    else if (name == "sf_square_sig") sf_square_sig = value;
    else if (name == "bus_max_v") bus_max_v = value;
    else if (name == "tau_bus_rst_ns") tau_bus_rst_ns = value;
    else if (name == "tau_bus_sig_ns") tau_bus_sig_ns = value;
    else if (name == "amp_gain") amp_gain = value;
    else if (name == "offset_a_v") offset_a_v = value;
    else if (name == "offset_b_v") offset_b_v = value;
    else if (name == "tau_out_ns") tau_out_ns = value;
    else $fatal(1, "weicds_model: unknown parameter %s", name);
  endtask

  initial begin
    string path, name;
    real value;
    int handle, status;
    if ($value$plusargs("model_params=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "weicds_model: cannot read %s", path);
      while (!$feof(handle)) begin
        status = $fscanf(handle, "%s %f\n", name, value);
        if (status == 2) set_parameter(name, value);
        else if (status > 0) $fatal(1, "weicds_model: unreadable line in %s", path);
      end
      $fclose(handle);
    end
    if ($value$plusargs("noise_seed=%d", seed)) noise = 1;
    if ($value$plusargs("read_noise_uv=%f", read_noise_v)) read_noise_v = read_noise_v * 1e-6;
  end

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // one step of a first-order settle towards a target
  function automatic real settle(input real value, input real target, input real tau_ns);
    return target + (value - target) * $exp(-STEP_NS / tau_ns);
  endfunction

  // Ranges: 0 is x1 (units a to d in use), 1 is x2 (a and b), 2 is x4 (a alone). Lines that are
  // not yet driven read as x1, which the sequencer holds outside frames.
  function automatic int feedback_range(input logic unit_b, input logic units_cd);
    return unit_b === 1'b0 ? 2 : (units_cd === 1'b0 ? 1 : 0);
  endfunction

  function automatic real of_range(input int range, input real x1, input real x2, input real x4);
    return range == 2 ? x4 : (range == 1 ? x2 : x1);
  endfunction

  // the CTIA's output for a charge integrated since reset
  function automatic real ctia_level(input real charge, input int range);
    real step, reset_v, square;
    step    = charge / of_range(range, cint, cint_x2, cint_x4);
    reset_v = of_range(range, ctia_reset_v, ctia_reset_v_x2, ctia_reset_v_x4);
    square  = of_range(range, ctia_square, ctia_square_x2, ctia_square_x4);
    return clip(reset_v + step + square * step * step, ctia_min_v, ctia_max_v);
  endfunction

  // a follower's bus for its gate
  function automatic real follower(input real gate, input real gain, input real shift,
                                   input real square);
    real bus;
    bus = shift + gain * gate + square * gate * gate;
    return bus > bus_max_v ? bus_max_v : bus;
  endfunction

  // settled output for a pixel of a given charge, read through bank A or B
  function automatic real expected_vout(input real charge, input bit bank_b, input int range = 0);
    real reset_bus, signal_bus;
    reset_bus  = follower(share_rst * ctia_level(0.0, range), sf_gain_rst, sf_shift_rst, sf_square_rst);
    signal_bus = follower((bank_b ? share_sig_b : share_sig_a) * ctia_level(charge, range), sf_gain_sig,
                          sf_shift_sig, sf_square_sig);
    return vref_out + amp_gain * (reset_bus - signal_bus) + (bank_b ? offset_b_v : offset_a_v);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // state
  real charge = 0.0;
  int range = 0;
  real hold_ra = 0.0, hold_sa = 0.0, hold_rb = 0.0, hold_sb = 0.0;
  real gate_rst = 0.0, gate_sig = 0.0;
  logic read_b = 1'b0;
  logic sel_a_was = 1'b0, sel_b_was = 1'b0, s1_was = 1'b0, s2_was = 1'b0;
  real electrons;

  initial begin
    ctia_out = ctia_reset_v;
    bus_rst  = 0.0;
    bus_sig  = 0.0;
    vout     = vref_out;
  end

  always #(STEP_NS) begin
    // CTIA: reset, else integrate on the range's Cint
    if (unit_b === 1'b0 && units_cd === 1'b1) $fatal(1, "weicds_model: units c and d in use without unit b");
    range = feedback_range(unit_b, units_cd);
    if (rst || pd_a) charge = 0.0;
    else begin
      electrons = i_pd * STEP_NS * 1e-9 / ELECTRON;
      if (noise != 0 && electrons > 0.0) electrons = electrons + $sqrt(electrons) * gaussian();
      charge = charge + electrons * ELECTRON;
    end
    ctia_out = rst || pd_a ? ctia_in_reset_v : ctia_level(charge, range);

    // sampling paths
    if (r1) hold_ra = settle(hold_ra, ctia_out, tau_sample_ns);
    if (s1) hold_sa = settle(hold_sa, ctia_out, tau_sample_ns);
    if (r2) hold_rb = settle(hold_rb, ctia_out, tau_sample_ns);
    if (s2) hold_sb = settle(hold_sb, ctia_out, tau_sample_ns);
    if (noise != 0 && s1_was && !s1) hold_sa = hold_sa + read_noise_v * gaussian();
    if (noise != 0 && s2_was && !s2) hold_sb = hold_sb + read_noise_v * gaussian();
    s1_was = s1;
    s2_was = s2;

    // follower gates: pulled to vdda in power-down, to vss by pre, shared with the selected bank
    if (pd_a) begin
      gate_rst = vdda;
      gate_sig = vdda;
    end else if (pre) begin
      gate_rst = 0.0;
      gate_sig = 0.0;
    end else if (sel_a && !sel_a_was) begin
      hold_ra  = share_rst * hold_ra + (1.0 - share_rst) * gate_rst;
      hold_sa  = share_sig_a * hold_sa + (1.0 - share_sig_a) * gate_sig;
      gate_rst = hold_ra;
      gate_sig = hold_sa;
      read_b   = 1'b0;
    end else if (sel_b && !sel_b_was) begin
      hold_rb  = share_rst * hold_rb + (1.0 - share_rst) * gate_rst;
      hold_sb  = share_sig_b * hold_sb + (1.0 - share_sig_b) * gate_sig;
      gate_rst = hold_rb;
      gate_sig = hold_sb;
      read_b   = 1'b1;
    end
    sel_a_was = sel_a;
    sel_b_was = sel_b;

    // buses and the difference amplifier
    bus_rst = settle(bus_rst, follower(gate_rst, sf_gain_rst, sf_shift_rst, sf_square_rst),
                     tau_bus_rst_ns);
    bus_sig = settle(bus_sig, follower(gate_sig, sf_gain_sig, sf_shift_sig, sf_square_sig),
                     tau_bus_sig_ns);
    vout = settle(vout, vref_out + amp_gain * (bus_rst - bus_sig) + (read_b ? offset_b_v : offset_a_v),
                  tau_out_ns);
  end

endmodule
