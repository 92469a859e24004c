// Puts agc_top (the search held by power-down, driving the decoder) behind the one input
// and one output vector that d_cosim passes.
`timescale 1ns/1ps
module agc_cosim (
  input  logic [4:0] controls,  // clk, rst_n, EN, too_high, too_low from the MSB down
  output logic [2:0] gain_code
);

  agc_top logic_block (
    .clk(controls[4]),
    .rst_n(controls[3]),
    .EN(controls[2]),
    .too_high(controls[1]),
    .too_low(controls[0]),
    .code(gain_code),
    .ENB1(),
    .ENB2(),
    .ENB3(),
    .ENB4(),
    .PD(),
    .PD_B()
  );

endmodule
