// Calibration of the channel model under the controller, with the timing of the channel benches

`timescale 1ns / 1ps

module model_top #(
    parameter int PIXELS = 16
);

  localparam real CLOCK_NS = 10000.0;
  localparam int FRAMES = 7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b0;
  logic load = 1'b0;
  logic sdi = 1'b0;
  logic dec;
  logic [3:0] row;
  logic [5:0] code;
  logic round, reset, strobe, row_en, done, limit, sdo;

  column_ctrl #(.PIXELS(PIXELS)) control (.*);
  column_model model (.*);

  // Options, each a plusarg: errors=FILE (one static error in nA a line, pixel 0 first), tsub=C,
  // self_heating=0|1, warm=0|1. The model reads model_params=FILE itself.
  initial begin
    string file, line;
    int handle, pixel, count;
    real value;
    model.pixels = PIXELS;
    if ($value$plusargs("errors=%s", file)) begin
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "model_top: cannot open error file %s", file);
      pixel = 0;
      while ($fgets(line, handle) != 0) begin
        if ($sscanf(line, "%f", value) != 1) $fatal(1, "model_top: %s: garbled line %s", file, line);
        if (pixel >= 16) $fatal(1, "model_top: %s: more than 16 errors", file);
        model.error_na[pixel] = value;
        pixel++;
      end
      $fclose(handle);
      if (pixel < PIXELS) $fatal(1, "model_top: %s: %0d errors for %0d pixels", file, pixel, PIXELS);
    end
    if ($value$plusargs("tsub=%f", value)) model.tsub_c = value;
    if ($value$plusargs("self_heating=%d", count)) model.self_heating = count != 0;
    if ($value$plusargs("warm=%d", count)) model.warm_start = count != 0;
  end

  // clock rising at 5 us, reset released at 20 us, cal at 40 us
  initial begin
    #(CLOCK_NS / 2);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2);
      clk = 1'b0;
      #(CLOCK_NS / 2);
    end
  end

  initial begin
    #20000 rst_n = 1'b1;
    #20000 cal = 1'b1;
  end

  // one line a decision, once the latch has settled
  int decisions = 0;
  always @(posedge strobe) begin
    #10;
    $display("strobe %0d %0d %0d %0d %.4f %.4f %0d", decisions / PIXELS + 1, row, model.strobe_code[row], round,
             model.residual_mv[row], model.applied_na[row], dec);
    decisions++;
  end

  always @(posedge done) begin
    for (int pixel = 0; pixel < PIXELS; pixel++)
      $display("pixel %0d %.4f %0d %.4f %.4f %0d", pixel, model.error_na[pixel], model.strobe_code[pixel],
               model.residual_mv[pixel], model.applied_na[pixel], control.limits[pixel]);
    $finish;
  end

  // settle, seven frames and a margin of one frame
  initial begin
    #(CLOCK_NS * (100 + (FRAMES + 1) * 13 * PIXELS));
    $fatal(1, "model_top: done did not rise within %0d frames", FRAMES + 1);
  end

endmodule
