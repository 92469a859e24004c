// Gain control search driving the gain decoder, as one block for the OpenROAD flow.
module agc_top (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous, active low
  input  logic       EN,        // high: enabled; low: power-down, asynchronous
  input  logic       too_high,
  input  logic       too_low,
  output logic [2:0] code,
  output logic       ENB1,
  output logic       ENB2,
  output logic       ENB3,
  output logic       ENB4,
  output logic       PD,
  output logic       PD_B
);

  // The search is held in power-down, so the code that the decoder holds is still the
  // search's own when EN rises.
  agc_search search (
    .clk      (clk),
    .rst_n    (rst_n),
    .too_high (too_high),
    .too_low  (too_low),
    .hold     (PD),
    .code     (code)
  );

  gain_decoder decoder (
    .G0   (code[0]),
    .G1   (code[1]),
    .G2   (code[2]),
    .EN   (EN),
    .ENB1 (ENB1),
    .ENB2 (ENB2),
    .ENB3 (ENB3),
    .ENB4 (ENB4),
    .PD   (PD),
    .PD_B (PD_B)
  );

endmodule
