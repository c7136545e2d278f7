// Real-number model of the column readout channel, driven by the controller's outputs.
// The selected pixel's detector-minus-reference current and the DAC's trim current are integrated while reset
// is low, and at the rising edge of strobe the comparator compares out with vmid. The bolometer pair follows the
// array bench (R(T) = R(T0)(1 + alpha(T - T0)), C_th dT/dt + G_th T = eta P_IR + P_bias while selected), with
// the reference current held at I_B or, for the shutterless mode, both biased from the fixed V_B = I_B R_ref(T0).
// The block parameters come from a parameter file that the model bench writes from block simulations.

`timescale 1ns / 1ps

module column_model (
    input  logic [3:0] row,
    input  logic       row_en,
    input  logic [5:0] code,
    input  logic       round,
    input  logic       reset,
    input  logic       strobe,
    output logic       dec
);

  // bolometer pair, as in the array bench
  localparam real T0_C = 27.0;
  localparam real ALPHA = -0.002;
  localparam real RREF0_OHM = 200e3;
  localparam real IB_A = 1e-6;
  localparam real CTH_J_PER_K = 1e-9;
  localparam real GTH_W_PER_K = 100e-9;
  localparam real ETA = 0.8;
  localparam real TAU_S = CTH_J_PER_K / GTH_W_PER_K;
  localparam real SLOT_S = 130e-6;

  localparam real INTEGRATION_US = 100.0;

  // Steps of one clock period. The thermal time constant is 10 ms, and steps of 1 us moved no residual of the
  // column's pixel set by more than 0.1 uV.
  localparam real STEP_NS = 10000.0;

  // set by a testbench
  real error_na[16];
  real ir_nw[16];
  real tsub_c = 27.0;
  bit self_heating = 1'b1;
  bit warm_start = 1'b1;
  bit fixed_bias = 1'b0;
  int pixels = 16;

  // block parameters, ideal until a file is loaded
  real dac_na[128];
  real lsb_na = 1.1;
  real gain_mv_per_na = 25.0;
  real pedestal_mv = 0.0;
  real offset_mv = 0.0;
  real vmid_v = 0.6;
  real vdd_v = 1.2;
  bit dac_loaded = 1'b0;

  // results
  real out_v;
  real residual_mv[16];
  real applied_na[16];
  logic [5:0] strobe_code[16];
  int strobes = 0;

  // state
  real temperature_rise[16];
  real charge_fc;
  real pixel_charge_fc;
  real integrated_us;
  real last_ns = 0.0;
  logic [3:0] held_row = '0;
  logic held_en = 1'b0;
  logic [6:0] held_index = 7'd32;
  logic integrating = 1'b0;

  function automatic real ideal_dac_na(input int index);
    return (31.5 + 0.5 * (index / 64) - (index % 64)) * lsb_na;
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // detector minus reference current (nA) of pixel k at its temperature rise
  function automatic real pixel_na(input int k, input real rise);
    real rdet0, rref, rdet;
    rdet0 = RREF0_OHM / (1.0 + error_na[k] * 1e-9 / IB_A);
    rref = RREF0_OHM * (1.0 + ALPHA * (tsub_c - T0_C));
    rdet = rdet0 * (1.0 + ALPHA * (tsub_c + rise - T0_C));
    if (fixed_bias) return IB_A * RREF0_OHM * (1.0 / rdet - 1.0 / rref) * 1e9;
    return IB_A * (rref / rdet - 1.0) * 1e9;
  endfunction

  function automatic real heating_w(input int k, input real rise);
    real rdet0, bias_v;
    rdet0 = RREF0_OHM / (1.0 + error_na[k] * 1e-9 / IB_A);
    bias_v = fixed_bias ? IB_A * RREF0_OHM : IB_A * RREF0_OHM * (1.0 + ALPHA * (tsub_c - T0_C));
    return bias_v * bias_v / (rdet0 * (1.0 + ALPHA * (tsub_c + rise - T0_C)));
  endfunction

  // Periodic steady state at the start of frame 1 for pixel k, heated in slot k of every frame. We take the bias
  // power at T0, as the array bench does, so that the model starts where the transistor benches start at every
  // substrate temperature. Under the fixed bias that power scales with R(T0)/R(T), as in the array bench.
  function automatic real warm_rise(input int k);
    real rdet0, power, peak, frame_s;
    if (k >= pixels) return 0.0;
    frame_s = pixels * SLOT_S;
    rdet0 = RREF0_OHM / (1.0 + error_na[k] * 1e-9 / IB_A);
    power = IB_A * IB_A * RREF0_OHM * RREF0_OHM / rdet0;
    if (fixed_bias) power = power / (1.0 + ALPHA * (tsub_c - T0_C));
    peak = power / GTH_W_PER_K * (1.0 - $exp(-SLOT_S / TAU_S)) / (1.0 - $exp(-frame_s / TAU_S));
    return peak * $exp(-(frame_s - (k + 1) * SLOT_S) / TAU_S);
  endfunction

  function automatic real output_v();
    if (!integrating) return vmid_v;
    return clip(vmid_v + 1e-3 * (pedestal_mv - gain_mv_per_na * charge_fc / INTEGRATION_US), 0.0, vdd_v);
  endfunction

  // integrate the held inputs up to now, in steps of at most STEP_NS
  task automatic advance();
    real now_ns, step_ns, step_s, power, settled, before_na, after_na;
    now_ns = $realtime;
    while (last_ns < now_ns) begin
      step_ns = now_ns - last_ns < STEP_NS ? now_ns - last_ns : STEP_NS;
      step_s = step_ns * 1e-9;
      before_na = held_en ? pixel_na(held_row, temperature_rise[held_row]) : 0.0;
      for (int k = 0; k < 16; k++) begin
        power = ETA * ir_nw[k] * 1e-9;
        if (held_en && held_row == k && self_heating) power += heating_w(k, temperature_rise[k]);
        settled = power / GTH_W_PER_K;
        temperature_rise[k] = settled + (temperature_rise[k] - settled) * $exp(-step_s / TAU_S);
      end
      after_na = held_en ? pixel_na(held_row, temperature_rise[held_row]) : 0.0;
      if (integrating) begin
        charge_fc += step_ns * 1e-3 * (0.5 * (before_na + after_na) + dac_na[held_index]);
        pixel_charge_fc += step_ns * 1e-3 * 0.5 * (before_na + after_na);
        integrated_us += step_ns * 1e-3;
      end
      last_ns += step_ns;
    end
    out_v = output_v();
  endtask

  task automatic fill_ideal_dac();
    for (int index = 0; index < 128; index++) dac_na[index] = ideal_dac_na(index);
  endtask

  // parameter file: one 'key value' a line, '#' starts a comment, every key once
  task automatic load(input string file);
    string names[6] = '{"vdd_v", "vmid_v", "lsb_na", "gain_mv_per_na", "pedestal_mv", "offset_mv"};
    real values[6];
    bit seen[6];
    bit dac_seen[128];
    int handle, line_number, count, index, found;
    string line, key, extra;
    real value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "column_model: cannot open parameter file %s", file);
    foreach (seen[n]) seen[n] = 1'b0;
    foreach (dac_seen[n]) dac_seen[n] = 1'b0;
    line_number = 0;
    while ($fgets(line, handle) != 0) begin
      line_number++;
      key = "";
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
      extra = "";
      count = $sscanf(line, "%s %f %s", key, value, extra);
      if (count != 2 || value != value)
        $fatal(1, "column_model: %s:%0d: expected 'key value', read %s", file, line_number, line);
      found = -1;
      if ($sscanf(key, "dac_na_%d", index) == 1) begin
        if (index < 0 || index > 127 || key != $sformatf("dac_na_%0d", index))
          $fatal(1, "column_model: %s:%0d: no DAC entry %s", file, line_number, key);
        if (dac_seen[index]) $fatal(1, "column_model: %s:%0d: %s given twice", file, line_number, key);
        dac_na[index] = value;
        dac_seen[index] = 1'b1;
      end else begin
        foreach (names[n]) if (key == names[n]) found = n;
        if (found < 0) $fatal(1, "column_model: %s:%0d: unknown key %s", file, line_number, key);
        if (seen[found]) $fatal(1, "column_model: %s:%0d: %s given twice", file, line_number, key);
        values[found] = value;
        seen[found] = 1'b1;
      end
    end
    $fclose(handle);
    foreach (dac_seen[n]) if (!dac_seen[n]) $fatal(1, "column_model: %s: dac_na_%0d is missing", file, n);
    foreach (seen[n]) if (!seen[n]) $fatal(1, "column_model: %s: %s is missing", file, names[n]);
    dac_loaded = 1'b1;
    vdd_v = values[0];
    vmid_v = values[1];
    lsb_na = values[2];
    gain_mv_per_na = values[3];
    pedestal_mv = values[4];
    offset_mv = values[5];
    if (!(gain_mv_per_na > 0.0 && lsb_na > 0.0 && vmid_v > 0.0 && vdd_v > vmid_v))
      $fatal(1, "column_model: %s: gain, LSB and vmid must be positive and vmid below vdd", file);
  endtask

  initial begin
    string file;
    for (int k = 0; k < 16; k++) begin
      error_na[k] = 0.0;
      ir_nw[k] = 0.0;
      temperature_rise[k] = 0.0;
      residual_mv[k] = 0.0;
      applied_na[k] = 0.0;
      strobe_code[k] = '0;
    end
    fill_ideal_dac();
    charge_fc = 0.0;
    pixel_charge_fc = 0.0;
    integrated_us = 0.0;
    dec = 1'b0;
    out_v = vmid_v;
    if ($value$plusargs("model_params=%s", file)) load(file);
  end

  // the ideal table follows lsb_na until a file is loaded
  always @(lsb_na) if (!dac_loaded) fill_ideal_dac();

  always #(STEP_NS) advance();

  // inputs are latched after integrating up to their change
  always @(row or row_en or code or round or reset) begin
    advance();
    if (row_en && !held_en && warm_start)
      for (int k = 0; k < 16; k++) temperature_rise[k] = self_heating ? warm_rise(k) : 0.0;
    if (!reset && !integrating) begin
      charge_fc = 0.0;
      pixel_charge_fc = 0.0;
      integrated_us = 0.0;
    end
    integrating = !reset;
    held_row = row;
    held_en = row_en;
    held_index = {round, code};
    out_v = output_v();
  end

  // comparator: dec is 1 when out is above vmid by more than its offset
  always @(posedge strobe) begin
    advance();
    residual_mv[held_row] = (out_v - vmid_v) * 1e3;
    applied_na[held_row] = integrated_us > 0.0 ? pixel_charge_fc / integrated_us : 0.0;
    strobe_code[held_row] = held_index[5:0];
    strobes++;
    dec <= residual_mv[held_row] > offset_mv;
  end

endmodule
