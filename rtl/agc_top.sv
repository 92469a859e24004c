// Gain control search driving the gain decoder, as one block for the OpenROAD flow.
module agc_top (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous, active low
  input  logic       too_high,
  input  logic       too_low,
  output logic [2:0] code,
  output logic       ENB1,
  output logic       ENB2,
  output logic       ENB3,
  output logic       ENB4
);

  agc_search search (
    .clk      (clk),
    .rst_n    (rst_n),
    .too_high (too_high),
    .too_low  (too_low),
    .code     (code)
  );

  gain_decoder decoder (
    .G0   (code[0]),
    .G1   (code[1]),
    .G2   (code[2]),
    .ENB1 (ENB1),
    .ENB2 (ENB2),
    .ENB3 (ENB3),
    .ENB4 (ENB4)
  );

endmodule
