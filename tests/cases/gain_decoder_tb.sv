// Steps the gain decoder through all eight codes enabled, then changes the code pins while EN
// is low, and prints the enables and the power-down lines after every change.
`timescale 1ns/1ps
module gain_decoder_tb;

  logic [2:0] code;
  logic EN;
  logic ENB1, ENB2, ENB3, ENB4, PD, PD_B;

  gain_decoder dut (
    .G0(code[0]), .G1(code[1]), .G2(code[2]), .EN(EN),
    .ENB1(ENB1), .ENB2(ENB2), .ENB3(ENB3), .ENB4(ENB4), .PD(PD), .PD_B(PD_B)
  );

  task automatic show();
    #10;
    $display("en %b code %0d enb %b%b%b%b pd %b pd_b %b", EN, code, ENB1, ENB2, ENB3, ENB4, PD, PD_B);
  endtask

  // Power-down with the code held at held, every code on the pins while EN is low, and the
  // wake with woken on the pins.
  task automatic sleep(input int held, input int woken);
    code = held[2:0];
    show();
    EN = 1'b0;
    show();
    for (int i = 0; i < 8; i++) begin
      code = i[2:0];
      show();
    end
    code = woken[2:0];
    show();
    EN = 1'b1;
    show();
  endtask

  initial begin
    // ENABLED
    EN = 1'b1;
    for (int i = 0; i < 8; i++) begin
      code = i[2:0];
      show();
    end

    // POWER-DOWN
    sleep(0, 4);
    sleep(4, 0);
    sleep(2, 3);
    sleep(3, 1);
    sleep(1, 1);
    $finish;
  end

endmodule
