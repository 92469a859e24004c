// Puts agc_search behind the one input and one output vector that d_cosim passes.
`timescale 1ns/1ps
module agc_cosim (
  input  logic [3:0] controls,  // clk, rst_n, too_high, too_low from the MSB down
  output logic [2:0] gain_code
);

  agc_search search (
    .clk(controls[3]),
    .rst_n(controls[2]),
    .too_high(controls[1]),
    .too_low(controls[0]),
    .code(gain_code)
  );

endmodule
