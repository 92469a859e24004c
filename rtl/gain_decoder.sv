// Gain code to active-low thermometer enables for gain groups T1 to T4.
module gain_decoder (
  input  logic G0,  // code LSB
  input  logic G1,
  input  logic G2,  // code MSB
  output logic ENB1,
  output logic ENB2,
  output logic ENB3,
  output logic ENB4
);

  // CODES 5 TO 7 CLAMP TO 4
  assign ENB1 = ~(G0 | G1 | G2);
  assign ENB2 = ~(G1 | G2);
  assign ENB3 = ~((G0 & G1) | G2);
  assign ENB4 = ~G2;

endmodule
