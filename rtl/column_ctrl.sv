// Calibration controller of the column readout channel.
// After cal rises, it holds the CTIA in reset for a settle interval, then scans the 16 pixels in 13-clock slots
// (reset 2, integrate 10, compare 1) and runs one successive-approximation step per pixel per frame, keeping a
// 6-bit trim code for each. Six frames decide the bits with round on, the seventh applies the codes with round off
// and flags end-code pixels whose decision still points outward; done then rises and readout frames follow.
// Outside a calibration, load turns the code store into one shift register from sdi to sdo, so that codes can be
// read out and loaded back, and readout frames with the loaded codes start as soon as load falls.

`timescale 1ns / 1ps

module column_ctrl #(
    parameter int SETTLE_CLOCKS = 96,
    parameter int PIXELS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       dec,
    input  logic       load,
    input  logic       sdi,
    output logic [3:0] row,
    output logic [5:0] code,
    output logic       round,
    output logic       reset,
    output logic       strobe,
    output logic       row_en,
    output logic       done,
    output logic       limit,
    output logic       sdo
);

  localparam logic [3:0] SLOT_CLOCKS = 4'd13;
  localparam logic [3:0] RESET_CLOCKS = 4'd2;
  localparam logic [3:0] INTEGRATE_CLOCKS = 4'd10;
  localparam logic [3:0] COMPARE_CLOCK = RESET_CLOCKS + INTEGRATE_CLOCKS;
  localparam logic [2:0] CONFIRM_FRAME = 3'd6;
  localparam logic [2:0] READOUT_FRAME = 3'd7;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SCAN,
    LOAD
  } state_t;

  // registered outputs, cleared together by rst_n and by each new cal
  typedef struct packed {
    logic [3:0] row;
    logic [5:0] code;
    logic round;
    logic reset;
    logic strobe;
    logic row_en;
    logic done;
    logic limit;
  } outputs_t;

  localparam outputs_t IDLE_OUTPUTS = {4'd0, 6'd32, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

  outputs_t outputs;
  assign {row, code, round, reset, strobe, row_en, done, limit} = outputs;

  state_t state;
  logic [1:0] cal_sync;
  logic cal_seen;
  logic [$clog2(SETTLE_CLOCKS)-1:0] settle_count;
  logic [3:0] phase;
  logic [3:0] pixel;
  logic [2:0] frame;
  logic [PIXELS-1:0][5:0] codes;
  logic [PIXELS-1:0] limits;

  // synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_sync <= 2'b00;
      cal_seen <= 1'b0;
    end else begin
      cal_sync <= {cal_sync[0], cal};
      cal_seen <= cal_sync[1];
    end
  end

  wire start = cal_sync[1] && !cal_seen;

  // Serial chain
  // Pixel 0's MSB leaves first and sdi enters at the last pixel's LSB. load is taken only in idle and in the
  // readout frames after done. Unlike cal, load and sdi are not synchronised, so the reader must change them
  // on the falling clock edge, where it also samples sdo.
  logic [PIXELS-1:0] shift_in;
  logic [PIXELS-1:0][5:0] shifted;
  for (genvar index = 0; index < PIXELS; index++) begin : chain
    if (index < PIXELS - 1) assign shift_in[index] = codes[index+1][5];
    else assign shift_in[index] = sdi;
    assign shifted[index] = {codes[index][4:0], shift_in[index]};
  end
  assign sdo = codes[0][5];

  wire shift = load && (state == IDLE || state == LOAD || state == SCAN && frame == READOUT_FRAME);

  // code of the next slot's pixel: a search frame sets the bit under trial on the kept bits
  function automatic logic [5:0] trial(input logic [5:0] kept, input logic [2:0] search_frame);
    if (search_frame < CONFIRM_FRAME) return kept | (6'b100000 >> search_frame);
    return kept;
  endfunction

  wire end_of_slot = phase == SLOT_CLOCKS - 4'd1;
  wire last_pixel = pixel == 4'(PIXELS - 1);
  wire [3:0] next_pixel = last_pixel ? 4'd0 : pixel + 4'd1;
  wire [2:0] next_frame = last_pixel && frame != READOUT_FRAME ? frame + 3'd1 : frame;

  // the decision of the slot now ending, applied to the bit under trial
  wire [5:0] bit_under_trial = 6'b100000 >> frame;
  wire [5:0] decided = dec ? codes[pixel] & ~bit_under_trial : codes[pixel] | bit_under_trial;
  wire at_limit = codes[pixel] == 6'd63 && !dec || codes[pixel] == 6'd0 && dec;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      settle_count <= '0;
      phase <= '0;
      pixel <= '0;
      frame <= '0;
      limits <= '0;
      codes <= '0;
      outputs <= IDLE_OUTPUTS;
    end else if (start) begin
      state <= SETTLE;
      settle_count <= '0;
      limits <= '0;
      codes <= '0;
      outputs <= IDLE_OUTPUTS;
    end else if (shift) begin
      // The CTIA is held while the code at the DAC changes. The limit flags are cleared, because no frame-7
      // decision has been taken on the codes that come in.
      state <= LOAD;
      codes <= shifted;
      limits <= '0;
      outputs <= IDLE_OUTPUTS;
      outputs.code <= shifted[0];
    end else begin
      case (state)
        IDLE: begin
          outputs.reset <= 1'b1;
          outputs.strobe <= 1'b0;
          outputs.row_en <= 1'b0;
        end

        SETTLE: begin
          settle_count <= settle_count + 1'b1;
          if (settle_count == $bits(settle_count)'(SETTLE_CLOCKS - 1)) begin
            state <= SCAN;
            phase <= '0;
            pixel <= '0;
            frame <= '0;
            outputs.row <= '0;
            outputs.code <= trial(6'd0, 3'd0);
            outputs.round <= 1'b1;
            outputs.row_en <= 1'b1;
          end
        end

        SCAN: begin
          phase <= end_of_slot ? '0 : phase + 4'd1;
          outputs.reset <= end_of_slot || phase < RESET_CLOCKS - 4'd1;
          outputs.strobe <= phase == COMPARE_CLOCK - 4'd1;
          if (end_of_slot) begin
            // store the decision, then set up the next slot while the CTIA is held
            if (frame < CONFIRM_FRAME) codes[pixel] <= decided;
            if (frame == CONFIRM_FRAME) limits[pixel] <= at_limit;
            if (frame == CONFIRM_FRAME && last_pixel) outputs.done <= 1'b1;
            pixel <= next_pixel;
            frame <= next_frame;
            outputs.row <= next_pixel;
            outputs.code <= trial(codes[next_pixel], next_frame);
            outputs.round <= next_frame < CONFIRM_FRAME;
            outputs.limit <= limits[next_pixel];
          end
        end

        // load has fallen: readout frames from pixel 0 at once
        LOAD: begin
          state <= SCAN;
          phase <= '0;
          pixel <= '0;
          frame <= READOUT_FRAME;
          outputs.row_en <= 1'b1;
          outputs.done <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
