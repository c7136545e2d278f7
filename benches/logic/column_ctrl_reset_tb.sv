// Reset test of the column controller: no output bit may be unknown once rst_n is asserted

`timescale 1ns / 1ps

module column_ctrl_reset_tb;

  localparam real CLOCK_NS = 10_000.0;
  localparam int PIXELS = 16;
  localparam int SLOT_CLOCKS = 13;

  // cal edge to the end of the first readout frame, then a load of the whole store and one more frame
  localparam int CALIBRATION_CLOCKS = 3 + 32 + 8 * PIXELS * SLOT_CLOCKS;
  localparam int LOAD_CLOCKS = 6 * PIXELS;
  localparam int FRAME_CLOCKS = PIXELS * SLOT_CLOCKS;

  // Each copy of the controller sees its own inputs while rst_n is low: rst_n before it falls (x or 1),
  // clk (x, 0, 1 or running), cal, dec, load and sdi (x, 0 or 1). The levels of load and sdi follow from
  // those of cal and dec so that every pair of the four inputs meets in all nine combinations, which keeps
  // the copies at 72.
  localparam int VARIANTS = 2 * 4 * 3 * 3;
  localparam int OUTPUT_BITS = 17;

  localparam real RESET_FALL_NS = 15_000.0;
  localparam real INPUTS_KNOWN_NS = 40_000.0;
  localparam real RESET_RISE_NS = 57_000.0;
  localparam real CAL_NS = 100_000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b0;
  logic load = 1'b0;
  logic sdi = 1'b0;
  bit before_reset = 1'b1;
  bit inputs_known = 1'b0;
  bit checking = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  function automatic logic level(input int index);
    case (index)
      0: return 1'bx;
      1: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  function automatic string level_name(input int index);
    case (index)
      0: return "x";
      1: return "0";
      default: return "1";
    endcase
  endfunction

  function automatic string clock_name(input int index);
    if (index == 3) return "running";
    return level_name(index);
  endfunction

  // bit of {row, code, round, reset, strobe, row_en, done, limit, sdo}
  function automatic string output_name(input int index);
    if (index >= 13) return $sformatf("row[%0d]", index - 13);
    if (index >= 7) return $sformatf("code[%0d]", index - 7);
    case (index)
      6: return "round";
      5: return "reset";
      4: return "strobe";
      3: return "row_en";
      2: return "done";
      1: return "limit";
      default: return "sdo";
    endcase
  endfunction

  function automatic int load_level(input int variant);
    return ((variant / 8) % 3 + (variant / 24) % 3) % 3;
  endfunction

  function automatic int sdi_level(input int variant);
    return ((variant / 8) % 3 + 2 * ((variant / 24) % 3)) % 3;
  endfunction

  logic [OUTPUT_BITS-1:0] unknown[VARIANTS];
  bit finished[VARIANTS];

  initial
    for (int variant = 0; variant < VARIANTS; variant++) begin
      unknown[variant] = '0;
      finished[variant] = 1'b0;
    end

  for (genvar variant = 0; variant < VARIANTS; variant++) begin : copy
    localparam int RESET_LEVEL = variant % 2;
    localparam int CLOCK_LEVEL = (variant / 2) % 4;
    localparam int CAL_LEVEL = (variant / 8) % 3;
    localparam int DEC_LEVEL = (variant / 24) % 3;
    localparam int LOAD_LEVEL = load_level(variant);
    localparam int SDI_LEVEL = sdi_level(variant);

    logic clk_in, rst_in, cal_in, dec_in, load_in, sdi_in, model_dec;
    logic [3:0] row;
    logic [5:0] code;
    logic round, reset, strobe, row_en, done, limit, sdo;
    logic [OUTPUT_BITS-1:0] outputs;

    assign rst_in = before_reset ? (RESET_LEVEL == 0 ? 1'bx : 1'b1) : rst_n;
    assign clk_in = inputs_known || CLOCK_LEVEL == 3 ? clk : level(CLOCK_LEVEL);
    assign cal_in = inputs_known ? cal : level(CAL_LEVEL);
    assign dec_in = inputs_known ? model_dec : level(DEC_LEVEL);
    assign load_in = inputs_known ? load : level(LOAD_LEVEL);
    assign sdi_in = inputs_known ? sdi : level(SDI_LEVEL);

    column_ctrl dut (
        .clk(clk_in),
        .rst_n(rst_in),
        .cal(cal_in),
        .dec(dec_in),
        .load(load_in),
        .sdi(sdi_in),
        .row,
        .code,
        .round,
        .reset,
        .strobe,
        .row_en,
        .done,
        .limit,
        .sdo
    );

    column_model model (
        .row,
        .row_en,
        .code,
        .round,
        .reset,
        .strobe,
        .dec(model_dec)
    );

    assign outputs = {row, code, round, reset, strobe, row_en, done, limit, sdo};

    // sampled mid-clock and just after every output change
    always @(negedge clk or outputs) begin
      #0.001;
      if (checking) begin
        for (int index = 0; index < OUTPUT_BITS; index++)
          if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[variant][index] = 1'b1;
        if (done === 1'b1) finished[variant] = 1'b1;
      end
    end

    initial model.error_na[variant%PIXELS] = -20.0 + 2.5 * (variant % PIXELS);
  end

  int unknown_outputs = 0;
  int calibrated = 0;

  initial begin
    #(RESET_FALL_NS) before_reset = 1'b0;
    checking = 1'b1;
    #(INPUTS_KNOWN_NS - RESET_FALL_NS) inputs_known = 1'b1;
    #(RESET_RISE_NS - INPUTS_KNOWN_NS) rst_n = 1'b1;
    #(CAL_NS - RESET_RISE_NS) cal = 1'b1;
    #(3 * CLOCK_NS) cal = 1'b0;
    #(CALIBRATION_CLOCKS * CLOCK_NS);

    // a load of the whole store on falling edges, then one readout frame
    @(negedge clk) load = 1'b1;
    for (int position = 0; position < LOAD_CLOCKS; position++) begin
      sdi = position % 3 == 0;
      @(negedge clk);
    end
    load = 1'b0;
    sdi = 1'b0;
    #(FRAME_CLOCKS * CLOCK_NS);

    checking = 1'b0;
    #1;
    for (int variant = 0; variant < VARIANTS; variant++) begin
      if (finished[variant]) calibrated++;
      for (int index = 0; index < OUTPUT_BITS; index++)
        if (unknown[variant][index]) begin
          unknown_outputs++;
          $display("UNKNOWN %s with rst_n %s before reset, clk %s, cal %s, dec %s, load %s, sdi %s",
                   output_name(index), variant % 2 ? "1" : "x", clock_name((variant / 2) % 4),
                   level_name((variant / 8) % 3), level_name((variant / 24) % 3), level_name(load_level(variant)),
                   level_name(sdi_level(variant)));
        end
    end

    $display("reset test: %0d copies, %0d finished a calibration", VARIANTS, calibrated);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
