// Counts the outputs of agc_search and gain_decoder that stay unknown after reset.
`timescale 1ns/1ps
module reset_tb;

  // Every register and input starts unknown, as Icarus leaves a 4-state variable.
  logic       clk;
  logic       rst_n;
  logic       too_high;
  logic       too_low;
  logic       EN;
  logic [2:0] code;
  logic       ENB1, ENB2, ENB3, ENB4, PD, PD_B;

  // Wired as in rtl/agc_top.sv: power-down holds the search.
  agc_search search (
    .clk(clk), .rst_n(rst_n), .too_high(too_high), .too_low(too_low), .hold(PD), .code(code)
  );

  gain_decoder decoder (
    .G0(code[0]), .G1(code[1]), .G2(code[2]), .EN(EN),
    .ENB1(ENB1), .ENB2(ENB2), .ENB3(ENB3), .ENB4(ENB4), .PD(PD), .PD_B(PD_B)
  );

  localparam int PHASE_CYCLES = 100;

  logic [8:0] outputs;
  logic [8:0] unknown = '0;
  int samples = 0;
  string names[9] = '{"PD_B", "PD", "ENB4", "ENB3", "ENB2", "ENB1", "code[0]", "code[1]", "code[2]"};

  assign outputs = {code, ENB1, ENB2, ENB3, ENB4, PD, PD_B};

  task automatic sample();
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    samples++;
  endtask

  // CLOCK
  // The clock itself starts unknown and runs only once reset is asserted.
  initial begin
    #7;
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  initial begin
    // RESET WITH UNKNOWN FLAGS
    // EN is high from reset on. Powered up with EN low, the decoder's latches hold no code
    // until EN first rises, which is a start-up by design.
    #3;
    rst_n = 1'b0;
    EN = 1'b1;
    #1;
    sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // RELEASE, THEN EACH FLAG
    // The flags are known from release on, and each phase outlasts the hold-off.
    too_high = 1'b0;
    too_low = 1'b0;
    rst_n = 1'b1;
    repeat (PHASE_CYCLES) begin
      @(negedge clk);
      sample();
    end
    too_low = 1'b1;
    repeat (PHASE_CYCLES) begin
      @(negedge clk);
      sample();
    end
    too_low = 1'b0;
    too_high = 1'b1;
    repeat (PHASE_CYCLES) begin
      @(negedge clk);
      sample();
    end

    // POWER-DOWN, THEN THE WAKE
    // The decoder holds its code and the search is held, with a flag that would move it.
    too_high = 1'b0;
    too_low = 1'b1;
    EN = 1'b0;
    repeat (PHASE_CYCLES) begin
      @(negedge clk);
      sample();
    end
    EN = 1'b1;
    repeat (PHASE_CYCLES) begin
      @(negedge clk);
      sample();
    end

    $display("reset_samples = %0d", samples);
    for (int bit_index = 8; bit_index >= 0; bit_index--)
      if (unknown[bit_index]) $display("unknown after reset: %s", names[bit_index]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
