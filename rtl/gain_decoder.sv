// Gain code to active-low thermometer enables for gain groups T1 to T4, held in power-down.
module gain_decoder (
  input  logic G0,   // code LSB
  input  logic G1,
  input  logic G2,   // code MSB
  input  logic EN,   // high: enabled; low: power-down
  output logic ENB1,
  output logic ENB2,
  output logic ENB3,
  output logic ENB4,
  output logic PD,   // high in power-down
  output logic PD_B  // low in power-down
);

  // CODES 5 TO 7 CLAMP TO 4
  // Bit k is ENB<k>, low when group k is on.
  logic [4:1] thermometer;
  logic [4:1] enables;

  assign thermometer[1] = ~(G0 | G1 | G2);
  assign thermometer[2] = ~(G1 | G2);
  assign thermometer[3] = ~((G0 & G1) | G2);
  assign thermometer[4] = ~G2;

  // HOLD IN POWER-DOWN
  // One transparent latch per enable, open while EN is high, so the enables follow the code
  // pins when enabled, keep the last code while EN is low, and take the code on the pins
  // when EN rises. The latches hold the enables rather than the code, since a step of one
  // code changes one enable and so cannot be caught half done.
  always_latch begin
    if (EN) enables = thermometer;
  end

  assign {ENB4, ENB3, ENB2, ENB1} = enables;

  // POWER-DOWN LINES
  // Each is a net of its own, driven by a cell of its own (rtl/synth.tcl).
  assign PD = ~EN;
  assign PD_B = EN;

endmodule
