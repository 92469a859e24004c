// Steps the gain decoder through all eight codes and prints its enables.
`timescale 1ns/1ps
module gain_decoder_tb;

  logic [2:0] code;
  logic ENB1, ENB2, ENB3, ENB4;

  gain_decoder dut (
    .G0(code[0]), .G1(code[1]), .G2(code[2]),
    .ENB1(ENB1), .ENB2(ENB2), .ENB3(ENB3), .ENB4(ENB4)
  );

  initial begin
    for (int i = 0; i < 8; i++) begin
      code = i[2:0];
      #10;
      $display("code %0d enb %b%b%b%b", code, ENB1, ENB2, ENB3, ENB4);
    end
    $finish;
  end

endmodule
