// Gain control search that moves liavga one 3 dB setting at a time toward the detector's window.
module agc_search #(
  parameter int HOLD_CYCLES = 32  // settling time after each step, in clock cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       too_high,
  input  logic       too_low,
  input  logic       hold,      // high: keep the code (power-down), asynchronous
  output logic [2:0] code
);

  localparam logic [2:0] BOTTOM_CODE = 3'd0;  // 0 dB
  localparam logic [2:0] TOP_CODE = 3'd4;     // 12 dB
  localparam logic [2:0] RESET_CODE = BOTTOM_CODE;
  localparam int COUNT_BITS = $clog2(HOLD_CYCLES + 1);
  localparam logic [COUNT_BITS-1:0] HOLD_LOAD = COUNT_BITS'(HOLD_CYCLES);

  // FLAG SYNCHRONISERS
  // The flags come from comparators on the analog envelope and change at any time, and so
  // does hold, which comes from the power-down pin. Reset counts as held until hold is seen
  // low.
  logic [1:0] high_sync;
  logic [1:0] low_sync;
  logic [1:0] hold_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_sync <= 2'b00;
      low_sync  <= 2'b00;
      hold_sync <= 2'b11;
    end else begin
      high_sync <= {high_sync[0], too_high};
      low_sync  <= {low_sync[0], too_low};
      hold_sync <= {hold_sync[0], hold};
    end
  end

  // DECISION
  logic                  high;
  logic                  low;
  logic                  held;
  logic [COUNT_BITS-1:0] hold_count;
  logic                  settled;
  logic                  step_down;
  logic                  step_up;

  assign high = high_sync[1];
  assign low = low_sync[1];
  assign held = hold_sync[1];
  assign settled = hold_count == '0;
  assign step_down = settled && high && !low && code > BOTTOM_CODE;
  assign step_up = settled && low && !high && code < TOP_CODE;

  // CODE AND HOLD-OFF
  // The hold-off is loaded at reset as well, so the first decision waits for the detector.
  // While held the code stays and the hold-off stays loaded: the flags describe a sleeping
  // amplifier, so the first decision after hold falls waits a whole hold-off for the
  // amplifier and the detector to wake, as after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= RESET_CODE;
      hold_count <= HOLD_LOAD;
    end else if (held) begin
      hold_count <= HOLD_LOAD;
    end else if (step_down) begin
      code       <= code - 3'd1;
      hold_count <= HOLD_LOAD;
    end else if (step_up) begin
      code       <= code + 3'd1;
      hold_count <= HOLD_LOAD;
    end else if (!settled) begin
      hold_count <= hold_count - 1'b1;
    end
  end

endmodule
