// Self-checking testbench of the column controller around the channel model

`timescale 1ns / 1ps

module column_ctrl_tb;

  localparam int PIXELS = 16;
  localparam int SETTLE_CLOCKS = 96;
  localparam real CLOCK_NS = 10_000.0;
  localparam int SLOT_CLOCKS = 13;
  localparam int SEARCH_FRAMES = 6;
  localparam int READOUT_FRAME = 7;
  localparam logic [5:0] IDLE_CODE = 6'd32;

  // clocks from the cal edge to the settle interval: two synchroniser stages and the edge detector
  localparam int START_CLOCKS = 3;
  localparam int FIRST_SLOT_CLOCKS = START_CLOCKS + SETTLE_CLOCKS;
  localparam int DONE_SLOT = READOUT_FRAME * PIXELS;
  localparam int DONE_CLOCKS = FIRST_SLOT_CLOCKS + DONE_SLOT * SLOT_CLOCKS;
  localparam int FRAME_CLOCKS = PIXELS * SLOT_CLOCKS;
  localparam int CHAIN_BITS = 6 * PIXELS;
  localparam int MAX_CLOCKS = 150_000;

  // decisions sit this far from a threshold in the threshold sets
  localparam real NEAR_NA = 0.01;

  // The model's warm start takes the detectors' bias power at 27 C, so away from 27 C their heating drifts by
  // a few hundredths of a nA during a calibration. We allow 2 mV beyond half an LSB for it.
  localparam real HEATING_MARGIN_MV = 2.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b0;
  logic load = 1'b0;
  logic sdi = 1'b0;
  logic dec;
  logic [3:0] row;
  logic [5:0] code;
  logic round, reset, strobe, row_en, done, limit, sdo;

  column_ctrl #(
      .SETTLE_CLOCKS(SETTLE_CLOCKS),
      .PIXELS(PIXELS)
  ) dut (
      .*
  );

  column_model model (
      .row,
      .row_en,
      .code,
      .round,
      .reset,
      .strobe,
      .dec
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // watchdog
  int clock_count = 0;
  always @(posedge clk) begin
    clock_count++;
    if (clock_count > MAX_CLOCKS) $fatal(1, "time-out after %0d clocks", MAX_CLOCKS);
  end

  // failure count
  int failures = 0;
  int checks = 0;
  int calibrations = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endfunction

  // ideal search from the model's static equations
  function automatic bit ideal_dec(input real error, input int trial, input bit half);
    real net;
    net = error + model.dac_na[trial+64*half];
    return model.pedestal_mv - model.gain_mv_per_na * net > model.offset_mv;
  endfunction

  function automatic int ideal_code(input real error);
    int kept;
    kept = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      if (!ideal_dec(error, kept | (1 << bit_index), 1'b1)) kept = kept | (1 << bit_index);
    return kept;
  endfunction

  function automatic bit ideal_limit(input real error);
    int final_code;
    final_code = ideal_code(error);
    return final_code == 63 && !ideal_dec(error, 63, 1'b0) || final_code == 0 && ideal_dec(error, 0, 1'b0);
  endfunction

  // detector error at which the decision on a trial code turns over
  function automatic real threshold(input int trial, input bit half);
    return (model.pedestal_mv - model.offset_mv) / model.gain_mv_per_na - model.dac_na[trial+64*half];
  endfunction

  function automatic real lsb();
    return model.dac_na[64] - model.dac_na[65];
  endfunction

  // serial streams, bit 0 first on sdo: pixel 0's MSB down to its LSB, then pixel 1 and so on
  typedef logic [CHAIN_BITS-1:0] stream_t;
  typedef logic [PIXELS-1:0][5:0] code_set_t;

  // Reference controller
  // It counts clocks from the edge that takes a new cal, and replays the search on the decisions
  // that the model gave, so that every output can be predicted clock by clock. A load shifts its own
  // copy of the store as a bit sequence, and the readout frames after a load are counted as if they
  // followed done.
  typedef enum {
    STOPPED,
    RUNNING,
    LOADING
  } mode_t;

  localparam int READOUT_CLOCKS = SETTLE_CLOCKS + DONE_SLOT * SLOT_CLOCKS;

  mode_t mode = STOPPED;
  int clocks = 0;
  logic [2:0] cal_history = 3'b000;
  code_set_t kept;
  bit flags[PIXELS];
  bit restart;

  function automatic stream_t stream_of(input code_set_t codes);
    stream_t stream;
    logic [6*PIXELS-1:0] bits;
    bits = codes;
    for (int position = 0; position < CHAIN_BITS; position++)
      stream[position] = bits[6*(position/6)+5-position%6];
    return stream;
  endfunction

  function automatic logic [5:0] code_in(input stream_t stream, input int pixel);
    logic [5:0] result;
    for (int weight = 0; weight < 6; weight++) result[weight] = stream[6*pixel+5-weight];
    return result;
  endfunction

  function automatic void clear_store();
    kept = '0;
    foreach (flags[pixel]) flags[pixel] = 1'b0;
  endfunction

  function automatic void shift_store(input logic bit_in);
    stream_t stream;
    stream = stream_of(kept);
    stream = {bit_in, stream[CHAIN_BITS-1:1]};
    foreach (flags[pixel]) begin
      kept[pixel] = code_in(stream, pixel);
      flags[pixel] = 1'b0;
    end
  endfunction

  function automatic void decide(input logic decision);
    int slot, frame, pixel;
    slot = (clocks - SETTLE_CLOCKS) / SLOT_CLOCKS;
    frame = slot / PIXELS;
    pixel = slot % PIXELS;
    if (frame < SEARCH_FRAMES) begin
      if (decision === 1'b0) kept[pixel] = kept[pixel] | (6'b100000 >> frame);
    end else if (frame == SEARCH_FRAMES) begin
      flags[pixel] = kept[pixel] == 63 && decision === 1'b0 || kept[pixel] == 0 && decision === 1'b1;
    end
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode = STOPPED;
      cal_history = 3'b000;
      clear_store();
    end else begin
      restart = cal_history[1] && !cal_history[2];
      cal_history = {cal_history[1:0], cal};
      if (restart) begin
        mode = RUNNING;
        clocks = 0;
        clear_store();
      end else if (load === 1'b1 && (mode != RUNNING || clocks >= READOUT_CLOCKS)) begin
        mode = LOADING;
        shift_store(sdi);
      end else if (mode == LOADING) begin
        mode = RUNNING;
        clocks = READOUT_CLOCKS;
      end else if (mode == RUNNING) begin
        if (clocks >= SETTLE_CLOCKS && (clocks - SETTLE_CLOCKS) % SLOT_CLOCKS == SLOT_CLOCKS - 1) decide(dec);
        clocks++;
      end
    end
  end

  typedef struct packed {
    logic [3:0] row;
    logic [5:0] code;
    logic round;
    logic reset;
    logic strobe;
    logic row_en;
    logic done;
    logic limit;
    logic sdo;
  } outputs_t;

  // row 0, mid-code, CTIA held, no strobe, no detector bias
  localparam outputs_t IDLE_OUTPUTS = {4'd0, IDLE_CODE, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

  function automatic outputs_t expected();
    outputs_t result;
    int step, slot, phase, frame, pixel;
    result = IDLE_OUTPUTS;
    result.sdo = kept[0][5];
    if (mode == LOADING) result.code = kept[0];
    if (mode == RUNNING && clocks >= SETTLE_CLOCKS) begin
      step = clocks - SETTLE_CLOCKS;
      slot = step / SLOT_CLOCKS;
      phase = step % SLOT_CLOCKS;
      frame = slot / PIXELS > READOUT_FRAME ? READOUT_FRAME : slot / PIXELS;
      pixel = slot % PIXELS;
      result.row = 4'(pixel);
      result.row_en = 1'b1;
      result.round = frame < SEARCH_FRAMES;
      result.code = frame < SEARCH_FRAMES ? kept[pixel] | (6'b100000 >> frame) : kept[pixel];
      result.reset = phase < 2;
      result.strobe = phase == SLOT_CLOCKS - 1;
      result.done = slot >= DONE_SLOT;
      result.limit = frame == READOUT_FRAME && flags[pixel];
    end
    return result;
  endfunction

  function automatic string show(input outputs_t value);
    return $sformatf("row %0d code %0d round %b reset %b strobe %b row_en %b done %b limit %b sdo %b", value.row,
                     value.code, value.round, value.reset, value.strobe, value.row_en, value.done, value.limit,
                     value.sdo);
  endfunction

  bit comparing = 1'b0;

  function automatic outputs_t actual();
    return {row, code, round, reset, strobe, row_en, done, limit, sdo};
  endfunction

  function automatic void compare(input string when);
    outputs_t wanted;
    wanted = expected();
    check(actual() === wanted, $sformatf("%s: outputs %s, expected %s", when, show(actual()), show(wanted)));
  endfunction

  // outputs against the reference, mid-clock and just after rst_n falls
  always @(negedge clk) if (comparing) compare("clock");

  always @(negedge rst_n) begin
    #0.001;
    if (comparing) compare("rst_n asserted");
  end

  // Slot timing, from the outputs alone
  realtime slot_start = 0, reset_fall = 0, strobe_rise = 0, strobe_fall = 0;
  logic [10:0] held;

  always @(row or code or round) begin
    #0.001;
    if (comparing && rst_n === 1'b1) check(reset === 1'b1, "row, code or round changed while the CTIA integrates");
  end

  always @(posedge reset or posedge row_en) slot_start = $realtime;

  always @(negedge reset) begin
    reset_fall = $realtime;
    held = {row, code, round};
    if (comparing && row_en === 1'b1)
      check(reset_fall - slot_start == 2 * CLOCK_NS,
            $sformatf("reset held for %0.1f us at the start of a slot", (reset_fall - slot_start) / 1000.0));
  end

  always @(posedge strobe) begin
    strobe_rise = $realtime;
    if (comparing && row_en === 1'b1) begin
      check(strobe_rise - reset_fall == 10 * CLOCK_NS,
            $sformatf("integration of %0.1f us", (strobe_rise - reset_fall) / 1000.0));
      check({row, code, round} === held, "row, code or round differ between the end of reset and the strobe");
    end
  end

  always @(negedge strobe) begin
    strobe_fall = $realtime;
    #0.001;
    if (comparing && rst_n === 1'b1 && row_en === 1'b1) begin
      check(strobe_fall - strobe_rise == CLOCK_NS,
            $sformatf("strobe high for %0.1f us", (strobe_fall - strobe_rise) / 1000.0));
      check(reset === 1'b1, "reset not asserted when the compare clock ends");
    end
  end

  // Calibration of the errors in `errors`, from the cal edge to the end of the first readout frame. load may
  // be raised and dropped at given clocks, and the codes and residuals of the readout frame are kept.
  real errors[PIXELS];
  int random_seed = 1;
  code_set_t calibrated;
  real calibrated_mv[PIXELS];

  task automatic calibrate(input string label, input int cal_clocks = 3, input int load_from = -1,
                           input int load_to = -1);
    int row_en_at, done_at, first_code_bad;
    int wanted_code[PIXELS], read_code[PIXELS];
    bit wanted_limit[PIXELS], read_limit[PIXELS], read[PIXELS], row_en_low, done_low;
    real residual[PIXELS], window_mv, margin_mv;

    foreach (errors[pixel]) begin
      model.error_na[pixel] = errors[pixel];
      wanted_code[pixel] = ideal_code(errors[pixel]);
      wanted_limit[pixel] = ideal_limit(errors[pixel]);
      read[pixel] = 1'b0;
    end
    row_en_at = -1;
    done_at = -1;
    row_en_low = 1'b0;
    done_low = 1'b0;
    first_code_bad = 0;
    calibrations++;

    @(negedge clk) cal = 1'b1;
    for (int clock = 1; clock <= DONE_CLOCKS + FRAME_CLOCKS; clock++) begin
      @(negedge clk);
      if (clock == cal_clocks) cal = 1'b0;
      if (clock == load_from) load = 1'b1;
      if (clock == load_to) load = 1'b0;

      // a calibration that follows another starts with row_en and done still high
      if (row_en === 1'b0) row_en_low = 1'b1;
      if (done === 1'b0) done_low = 1'b1;
      if (row_en === 1'b1 && row_en_low && row_en_at < 0) row_en_at = clock;
      if (done === 1'b1 && done_low && done_at < 0) done_at = clock;

      // codes cleared, so the first frame tries the MSB alone on every pixel
      if (strobe === 1'b1 && row_en_at > 0 && clock < row_en_at + FRAME_CLOCKS && code !== IDLE_CODE)
        first_code_bad++;

      if (done !== 1'b1) check(limit === 1'b0, $sformatf("%s: limit raised before done", label));

      if (done === 1'b1 && strobe === 1'b1) begin
        read_code[row] = code;
        read_limit[row] = limit;
        residual[row] = model.residual_mv[row];
        read[row] = 1'b1;
      end
    end

    check(row_en_at == FIRST_SLOT_CLOCKS,
          $sformatf("%s: row_en rose %0d clocks after cal, expected %0d", label, row_en_at, FIRST_SLOT_CLOCKS));
    check(done_at == DONE_CLOCKS,
          $sformatf("%s: done rose %0d clocks after cal, expected %0d", label, done_at, DONE_CLOCKS));
    check(first_code_bad == 0, $sformatf("%s: %0d first-frame trials were not code 32", label, first_code_bad));

    window_mv = 0.5 * lsb() * model.gain_mv_per_na;
    margin_mv = model.self_heating ? HEATING_MARGIN_MV : 0.0;
    foreach (errors[pixel]) begin
      if (!read[pixel]) begin
        check(1'b0, $sformatf("%s: pixel %0d never read out", label, pixel));
        continue;
      end
      calibrated[pixel] = read_code[pixel];
      calibrated_mv[pixel] = residual[pixel];
      if (!model.self_heating) begin
        check(read_code[pixel] == wanted_code[pixel],
              $sformatf("%s: pixel %0d at %0.4f nA ends at code %0d, ideal search gives %0d", label, pixel,
                        errors[pixel], read_code[pixel], wanted_code[pixel]));
        check(read_limit[pixel] == wanted_limit[pixel],
              $sformatf("%s: pixel %0d at %0.4f nA code %0d has limit %b, expected %b", label, pixel,
                        errors[pixel], read_code[pixel], read_limit[pixel], wanted_limit[pixel]));
      end else if (errors[pixel] > -30.0 && errors[pixel] < 30.0) begin
        check(read_limit[pixel] == 1'b0 && residual[pixel] <= window_mv + margin_mv
              && residual[pixel] >= -window_mv - margin_mv,
              $sformatf("%s: pixel %0d at %0.4f nA with self-heating ends at code %0d, %0.2f mV, limit %b",
                        label, pixel, errors[pixel], read_code[pixel], residual[pixel], read_limit[pixel]));
      end else if (errors[pixel] > 34.0 || errors[pixel] < -34.0) begin
        check(read_limit[pixel] == 1'b1,
              $sformatf("%s: pixel %0d at %0.4f nA with self-heating ends at code %0d without limit", label,
                        pixel, errors[pixel], read_code[pixel]));
      end
    end
  endtask

  // cal pulse that a later calibrate() interrupts
  task automatic start_only(input int clocks_before_next);
    foreach (errors[pixel]) model.error_na[pixel] = errors[pixel];
    @(negedge clk) cal = 1'b1;
    repeat (3) @(negedge clk);
    cal = 1'b0;
    repeat (clocks_before_next - 3) @(negedge clk);
  endtask

  // Serial port
  // The reader drives load and sdi and samples sdo on falling edges, so that sdo shows the bit that the next
  // rising edge shifts out. With keep_load set, the next transfer follows without a readout clock between.
  task automatic transfer(input stream_t written, output stream_t read, input bit keep_load = 1'b0);
    for (int position = 0; position < CHAIN_BITS; position++) begin
      @(negedge clk);
      load = 1'b1;
      read[position] = sdo;
      sdi = written[position];
    end
    if (!keep_load) begin
      @(negedge clk);
      load = 1'b0;
      sdi = 1'b0;
    end
  endtask

  // one stream written while the stored one comes out, compared bit for bit
  task automatic write_and_read(input string label, input stream_t written, input stream_t stored,
                                input bit keep_load = 1'b0);
    stream_t read;
    int wrong, first_wrong;
    transfer(written, read, keep_load);
    wrong = 0;
    first_wrong = -1;
    for (int position = 0; position < CHAIN_BITS; position++)
      if (read[position] !== stored[position]) begin
        wrong++;
        if (first_wrong < 0) first_wrong = position;
      end
    check(wrong == 0, $sformatf("%s: %0d of %0d bits read back wrong, the first at bit %0d", label, wrong,
                                CHAIN_BITS, first_wrong));
  endtask

  // First readout frame after load falls: pixel 0 at once, then every pixel with its loaded code, round off
  // and no limit flag. With the codes of a calibration, the model must give that calibration's residuals.
  task automatic loaded_readout(input string label, input stream_t stream, input bit same_residuals = 1'b0);
    bit read[PIXELS];
    real difference_mv;
    foreach (read[pixel]) read[pixel] = 1'b0;

    @(negedge clk);
    check(row_en === 1'b1 && done === 1'b1 && reset === 1'b1 && strobe === 1'b0 && row === 4'd0
          && code === code_in(stream, 0) && round === 1'b0 && limit === 1'b0,
          $sformatf("%s: the first clock after load falls shows %s", label, show(actual())));

    for (int clock = 1; clock < FRAME_CLOCKS; clock++) begin
      @(negedge clk);
      if (strobe !== 1'b1) continue;
      check(row_en === 1'b1 && done === 1'b1 && round === 1'b0 && limit === 1'b0 && code === code_in(stream, row),
            $sformatf("%s: strobe with %s, loaded code %0d", label, show(actual()), code_in(stream, row)));
      difference_mv = model.residual_mv[row] - calibrated_mv[row];
      if (same_residuals)
        check(difference_mv < 1e-6 && difference_mv > -1e-6,
              $sformatf("%s: pixel %0d at %0.4f mV after the load, %0.4f mV after its calibration", label, row,
                        model.residual_mv[row], calibrated_mv[row]));
      read[row] = 1'b1;
    end
    foreach (read[pixel]) check(read[pixel], $sformatf("%s: pixel %0d never read out", label, pixel));
  endtask

  // A calibration with load raised at load_at and held: the search must not notice, and the codes must leave
  // on sdo from the first edge after done.
  task automatic load_across_done(input string label, input int load_at);
    code_set_t wanted;
    stream_t read;
    int done_at;

    foreach (errors[pixel]) begin
      model.error_na[pixel] = errors[pixel];
      wanted[pixel] = ideal_code(errors[pixel]);
    end
    calibrations++;

    @(negedge clk) cal = 1'b1;
    sdi = 1'b0;
    done_at = -1;
    for (int clock = 1; clock <= DONE_CLOCKS + 1 && done_at < 0; clock++) begin
      @(negedge clk);
      if (clock == 3) cal = 1'b0;
      if (clock == load_at) load = 1'b1;
      if (clock > 3 && done === 1'b1) done_at = clock;
    end
    check(done_at == DONE_CLOCKS,
          $sformatf("%s: done rose %0d clocks after cal, expected %0d", label, done_at, DONE_CLOCKS));

    for (int position = 0; position < CHAIN_BITS; position++) begin
      if (position > 0) @(negedge clk);
      read[position] = sdo;
    end
    @(negedge clk) load = 1'b0;
    check(read === stream_of(wanted), $sformatf("%s: codes shifted out after done differ from the ideal search",
                                                label));
  endtask

  // error sets
  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(random_seed)) % 1_000_000) / 1_000_000.0;
  endfunction

  task automatic random_errors(input real span);
    foreach (errors[pixel]) errors[pixel] = uniform(-span, span);
  endtask

  task automatic ideal_model();
    model.self_heating = 1'b0;
    model.tsub_c = 27.0;
    model.lsb_na = 1.1;
    model.gain_mv_per_na = 25.0;
    model.pedestal_mv = 0.0;
    model.offset_mv = 0.0;
    for (int index = 0; index < 128; index++)
      model.dac_na[index] = (31.5 + 0.5 * (index / 64) - (index % 64)) * model.lsb_na;
  endtask

  // Thresholds of every trial code with round on, and of both end codes with round off, each
  // approached from both sides. Pixels of one calibration are spread over the range.
  real near[$];

  task automatic threshold_sets(input string label);
    near.delete();
    for (int trial = 1; trial < 64; trial++) begin
      near.push_back(threshold(trial, 1'b1) - NEAR_NA);
      near.push_back(threshold(trial, 1'b1) + NEAR_NA);
    end
    near.push_back(threshold(0, 1'b0) - NEAR_NA);
    near.push_back(threshold(0, 1'b0) + NEAR_NA);
    near.push_back(threshold(63, 1'b0) - NEAR_NA);
    near.push_back(threshold(63, 1'b0) + NEAR_NA);
    while (near.size() % PIXELS != 0) near.push_back(uniform(-30.0, 30.0));
    for (int set = 0; set < near.size() / PIXELS; set++) begin
      for (int pixel = 0; pixel < PIXELS; pixel++) errors[pixel] = near[pixel*(near.size()/PIXELS)+set];
      calibrate($sformatf("%s set %0d", label, set));
    end
  endtask

  initial begin
    real step;
    stream_t zeros, ones, alternating, pattern, stored, saved;
    string label;

    ideal_model();

    // power-up in reset, then idle
    #(0.3 * CLOCK_NS);
    comparing = 1'b1;
    repeat (5) @(negedge clk);
    #(0.2 * CLOCK_NS) rst_n = 1'b1;
    repeat (20) @(negedge clk);

    // both ends of the range and beyond
    errors = '{-40.0, -35.0, -32.0, -30.25, -30.0, -29.75, -17.3, -4.95, 0.3, 6.05, 18.2, 29.75, 30.0, 30.25, 35.0,
               40.0};
    calibrate("ends");

    // limit flag: beyond the range, within its last half LSB, and end codes that are in range
    step = lsb();
    errors = '{
        threshold(63, 1'b0) + 3.0 * step,
        threshold(63, 1'b0) + 0.3 * step,
        threshold(63, 1'b0) + 0.05 * step,
        threshold(63, 1'b0) - 0.05 * step,
        threshold(63, 1'b0) - 0.4 * step,
        threshold(63, 1'b1) - 0.3 * step,
        threshold(0, 1'b0) - 3.0 * step,
        threshold(0, 1'b0) - 0.3 * step,
        threshold(0, 1'b0) - 0.05 * step,
        threshold(0, 1'b0) + 0.05 * step,
        threshold(0, 1'b0) + 0.4 * step,
        threshold(1, 1'b1) + 0.3 * step,
        -12.0,
        0.7,
        9.9,
        21.4
    };
    calibrate("limit");

    threshold_sets("thresholds");

    // seeded random errors, some beyond the range
    repeat (4) begin
      random_errors(36.0);
      calibrate("random");
    end

    // non-ideal channel: gain, pedestal, comparator offset and DAC steps off their ideal values
    model.gain_mv_per_na = 21.3;
    model.pedestal_mv = 3.5;
    model.offset_mv = -2.5;
    for (int index = 0; index < 128; index++) model.dac_na[index] += uniform(-0.3, 0.3) * model.lsb_na;
    repeat (2) begin
      random_errors(36.0);
      calibrate("non-ideal");
    end
    for (int pixel = 0; pixel < PIXELS; pixel++)
      errors[pixel] = threshold(4 * pixel + 1, 1'b1) + (pixel % 2 ? NEAR_NA : -NEAR_NA);
    calibrate("non-ideal thresholds");
    ideal_model();

    // self-heating, at both ends of the substrate range
    model.self_heating = 1'b1;
    foreach (errors[pixel]) errors[pixel] = -30.25 + 4.0 * pixel;
    errors[3] = -36.0;
    errors[12] = 36.0;
    calibrate("self-heating 27 C");
    model.tsub_c = 0.0;
    random_errors(30.0);
    calibrate("self-heating 0 C");
    model.tsub_c = 70.0;
    random_errors(30.0);
    calibrate("self-heating 70 C");
    ideal_model();

    // second cal in the settle interval, during the search and after done
    random_errors(33.0);
    start_only(20);
    random_errors(33.0);
    calibrate("cal again in settle");
    start_only(FIRST_SLOT_CLOCKS + 3 * FRAME_CLOCKS + 7 * SLOT_CLOCKS + 5);
    random_errors(33.0);
    calibrate("cal again in frame 4");
    start_only(DONE_CLOCKS + 40);
    random_errors(33.0);
    calibrate("cal again after done");

    // cal held high for longer than a frame starts one calibration
    random_errors(33.0);
    calibrate("long cal", FRAME_CLOCKS + 10);

    // rst_n between clock edges in the middle of a frame, then a new calibration
    random_errors(33.0);
    start_only(FIRST_SLOT_CLOCKS + 2 * FRAME_CLOCKS + 5 * SLOT_CLOCKS + 6);
    #(0.37 * CLOCK_NS) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #(0.21 * CLOCK_NS) rst_n = 1'b1;
    repeat (30) @(negedge clk);
    random_errors(33.0);
    calibrate("after rst_n in a frame");

    // Serial port: each pattern written, then read back while the next one is written
    zeros = '0;
    ones = '1;
    for (int position = 0; position < CHAIN_BITS; position++) alternating[position] = position % 2;
    write_and_read("codes of the last calibration", zeros, stream_of(calibrated));
    loaded_readout("all zeros", zeros);
    write_and_read("all zeros", ones, zeros);
    loaded_readout("all ones", ones);
    write_and_read("all ones", alternating, ones);
    loaded_readout("alternating", alternating);

    // Walking one. Between two patterns, load stays high or falls for 1 to 20 clocks, so that loads break
    // into the readout slot at every phase.
    stored = alternating;
    for (int position = 0; position <= CHAIN_BITS; position++) begin
      pattern = '0;
      if (position < CHAIN_BITS) pattern[position] = 1'b1;
      if (position == 0) label = "alternating";
      else label = $sformatf("walking one at bit %0d", position - 1);
      write_and_read(label, pattern, stored, position % 4 == 3);
      if (position < CHAIN_BITS && position % 4 != 3) repeat (position % 20) @(negedge clk);
      stored = pattern;
    end
    loaded_readout("all zeros after the walking one", zeros);

    // Codes of a calibration shifted out and straight back in, then loaded back at power-up and again during
    // readout. The two pixels beyond the range are flagged, and a load must clear their flags.
    random_errors(30.0);
    errors[0] = -36.0;
    errors[9] = 36.0;
    calibrate("codes for the port");
    check(calibrated[0] == 6'd0 && calibrated[9] == 6'd63, "codes for the port: pixels 0 and 9 off the ends");
    saved = stream_of(calibrated);
    write_and_read("calibrated codes", saved, saved);
    loaded_readout("calibrated codes shifted round", saved, 1'b1);
    #(0.37 * CLOCK_NS) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #(0.21 * CLOCK_NS) rst_n = 1'b1;
    repeat (10) @(negedge clk);
    write_and_read("store after rst_n", saved, zeros);
    loaded_readout("codes loaded at power-up", saved, 1'b1);
    write_and_read("codes loaded at power-up", alternating, saved);
    write_and_read("alternating", saved, alternating);
    loaded_readout("codes loaded in readout", saved, 1'b1);

    // load during a calibration is ignored until done
    random_errors(33.0);
    calibrate("load in settle", 3, 10, 30);
    random_errors(33.0);
    calibrate("load in frames 3 to 5", 3, FIRST_SLOT_CLOCKS + 2 * FRAME_CLOCKS + 40,
              FIRST_SLOT_CLOCKS + 4 * FRAME_CLOCKS + 7);
    random_errors(33.0);
    calibrate("load in frame 7 until done", 3, FIRST_SLOT_CLOCKS + 6 * FRAME_CLOCKS + 3, DONE_CLOCKS);
    random_errors(33.0);
    load_across_done("load from frame 4 across done", FIRST_SLOT_CLOCKS + 3 * FRAME_CLOCKS + 5);
    loaded_readout("zeros after the codes left", zeros);

    // cal during a load starts a calibration, and a load held on is taken up again after done
    random_errors(33.0);
    repeat (40) begin
      @(negedge clk);
      load = 1'b1;
      sdi = $random(random_seed);
    end
    calibrate("cal during a load", 3, -1, 20);
    random_errors(33.0);
    load_across_done("cal during a load held across done", 1);
    loaded_readout("zeros after the codes left", zeros);

    // rst_n between clock edges in the middle of a load, with load still high when it is released
    repeat (40) begin
      @(negedge clk);
      load = 1'b1;
      sdi = $random(random_seed);
    end
    #(0.37 * CLOCK_NS) rst_n = 1'b0;
    sdi = 1'b0;
    #0.01;
    check(sdo === 1'b0 && row_en === 1'b0 && reset === 1'b1 && done === 1'b0, "rst_n in a load: outputs kept");
    repeat (4) @(negedge clk);
    #(0.21 * CLOCK_NS) rst_n = 1'b1;
    repeat (10) @(negedge clk);
    load = 1'b0;
    repeat (30) @(negedge clk);
    write_and_read("store after rst_n in a load", ones, zeros);
    loaded_readout("all ones", ones);
    random_errors(33.0);
    calibrate("after rst_n in a load");

    $display("logic: %0d checks over %0d calibrations, %0d clocks", checks, calibrations, clock_count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
