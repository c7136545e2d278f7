// Calibration of the channel model under the controller, with the timing of the channel benches, and the
// shutterless hold: the codes shifted out after calibration and loaded back at other die temperatures

`timescale 1ns / 1ps

module model_top #(
    parameter int PIXELS = 16
);

  localparam real CLOCK_NS = 10000.0;
  localparam int FRAMES = 7;
  localparam int BITS = 6;
  localparam int CHAIN = PIXELS * BITS;
  localparam int MAX_READS = 64;
  localparam int READ_CLOCKS = CHAIN + 13 * (PIXELS + 1) + 20;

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

  // hold reads, one 'temperature parameter_file' a line of the reads file
  int reads = 0;
  real read_temperature[MAX_READS];
  string read_params[MAX_READS];

  // Options, each a plusarg: errors=FILE (one static error in nA a line, pixel 0 first), tsub=C,
  // self_heating=0|1, warm=0|1, fixed_bias=0|1, reads=FILE. The model reads model_params=FILE itself.
  initial begin
    string file, line, path;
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
    if ($value$plusargs("fixed_bias=%d", count)) model.fixed_bias = count != 0;
    if ($value$plusargs("reads=%s", file)) begin
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "model_top: cannot open read file %s", file);
      while ($fgets(line, handle) != 0) begin
        path = "";
        if ($sscanf(line, "%f %s", value, path) != 2 || path == "")
          $fatal(1, "model_top: %s: expected 'temperature parameter_file', read %s", file, line);
        if (reads >= MAX_READS) $fatal(1, "model_top: %s: more than %0d reads", file, MAX_READS);
        read_temperature[reads] = value;
        read_params[reads] = path;
        reads++;
      end
      $fclose(handle);
      if (reads == 0) $fatal(1, "model_top: %s holds no read", file);
    end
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

  // one line a decision of the calibration, once the latch has settled
  int decisions = 0;
  always @(posedge strobe) begin
    #10;
    if (decisions < FRAMES * PIXELS)
      $display("strobe %0d %0d %0d %0d %.4f %.4f %0d", decisions / PIXELS + 1, row, model.strobe_code[row], round,
               model.residual_mv[row], model.applied_na[row], dec);
    decisions++;
  end

  // One pass of the chain. load and sdi change on the falling clock edge, where sdo is sampled too, and the
  // first bit out is pixel 0's MSB.
  task automatic shift_chain(input logic [CHAIN-1:0] bits_in, output logic [CHAIN-1:0] bits_out);
    for (int index = CHAIN - 1; index >= 0; index--) begin
      @(negedge clk);
      bits_out[index] = sdo;
      sdi = bits_in[index];
      load = 1'b1;
    end
    @(negedge clk);
    load = 1'b0;
    sdi = 1'b0;
  endtask

  logic [CHAIN-1:0] chain;
  logic [CHAIN-1:0] ignored;

  initial begin
    @(posedge done);
    for (int pixel = 0; pixel < PIXELS; pixel++)
      $display("pixel %0d %.4f %0d %.4f %.4f %0d", pixel, model.error_na[pixel], model.strobe_code[pixel],
               model.residual_mv[pixel], model.applied_na[pixel], control.limits[pixel]);
    if (reads == 0) $finish;

    shift_chain('0, chain);
    for (int pixel = 0; pixel < PIXELS; pixel++)
      $display("chain %0d %0d", pixel, chain[CHAIN-1-pixel*BITS-:BITS]);

    // each read from power-up: parameters and die temperature of the read, codes loaded, one readout frame
    for (int index = 0; index < reads; index++) begin
      @(negedge clk);
      rst_n = 1'b0;
      cal = 1'b0;
      model.tsub_c = read_temperature[index];
      model.load(read_params[index]);
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      repeat (2) @(negedge clk);
      shift_chain(chain, ignored);
      for (int slot = 0; slot < PIXELS; slot++) begin
        @(posedge strobe);
        #10;
        $display("read %.4f %0d %0d %0d %.4f %.4f", read_temperature[index], row, model.strobe_code[row], round,
                 model.residual_mv[row], model.applied_na[row]);
      end
    end
    $finish;
  end

  // settle, seven frames and a margin of one frame, then the reads
  initial begin
    #(CLOCK_NS);
    #(CLOCK_NS * (100 + (FRAMES + 1) * 13 * PIXELS + reads * READ_CLOCKS));
    $fatal(1, "model_top: done did not rise within %0d frames, or the reads did not end", FRAMES + 1);
  end

endmodule
