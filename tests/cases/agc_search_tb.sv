// Drives agc_search through its limits, hold-off, window and hold cases and counts failed checks.
`timescale 1ns/1ps
module agc_search_tb;

  localparam int HOLD = 6;
  localparam int SYNC = 2;  // flag synchroniser stages

  logic       clk = 1'b0;
  logic       rst_n;
  logic       too_high = 1'b0;
  logic       too_low = 1'b0;
  logic       hold = 1'b0;
  logic [2:0] code;

  int failures = 0;
  int cycle = 0;
  int last_step = 0;
  int shortest_gap = 1000;
  int steps = 0;
  int jumps = 0;
  logic [2:0] previous;

  // A gate netlist has no parameter left, so it is mapped with HOLD_CYCLES already set.
`ifdef GATE_NETLIST
  agc_search dut (
`else
  agc_search #(.HOLD_CYCLES(HOLD)) dut (
`endif
    .clk(clk), .rst_n(rst_n), .too_high(too_high), .too_low(too_low), .hold(hold), .code(code)
  );

  always #5 clk = ~clk;

  // STEP MONITOR
  always @(posedge clk) begin
    #1;
    cycle++;
    if (rst_n && previous !== code) begin
      if (code - previous != 3'd1 && previous - code != 3'd1) jumps++;
      if (cycle - last_step < shortest_gap) shortest_gap = cycle - last_step;
      last_step = cycle;
      steps++;
    end
    previous = code;
  end

  task automatic check(input string name, input bit ok);
    $display("check %s %s", name, ok ? "pass" : "FAIL");
    if (!ok) failures++;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // Waits for the next code change and returns the cycles taken.
  task automatic cycles_to_step(input int limit, output int taken);
    logic [2:0] start;
    start = code;
    taken = 0;
    while (code === start && taken < limit) begin
      @(posedge clk);
      #2;
      taken++;
    end
  endtask

  int taken;
  int steps_before;
  logic [2:0] held;

  initial begin
    // RESET
    // rst_n starts unknown, so its fall at time zero is an edge.
    rst_n = 1'b0;
    #1;
    check("reset_code", code === 3'd0);
    wait_cycles(3);
    @(negedge clk);
    rst_n = 1'b1;

    // LEVEL IN THE WINDOW
    wait_cycles(4 * HOLD);
    check("window_holds_after_reset", code === 3'd0 && steps == 0);

    // BOTTOM LIMIT
    too_high = 1'b1;
    wait_cycles(4 * HOLD);
    check("bottom_limit", code === 3'd0 && steps == 0);
    too_high = 1'b0;
    wait_cycles(SYNC + 1);

    // CLIMB TO THE TOP LIMIT
    // The first step waits out the synchroniser, every later one the hold-off alone.
    too_low = 1'b1;
    cycles_to_step(4 * HOLD, taken);
    check("first_step_up", code === 3'd1 && taken <= SYNC + 1);
    for (int expected = 2; expected <= 4; expected++) begin
      cycles_to_step(4 * HOLD, taken);
      check($sformatf("hold_off_before_code_%0d", expected), code === 3'(expected) && taken == HOLD + 1);
    end
    wait_cycles(4 * HOLD);
    check("top_limit", code === 3'd4);

    // BOTH FLAGS
    too_high = 1'b1;
    wait_cycles(4 * HOLD);
    check("both_flags_hold", code === 3'd4);
    too_low = 1'b0;

    // STEP DOWN, THEN THE WINDOW
    cycles_to_step(4 * HOLD, taken);
    check("step_down", code === 3'd3 && taken <= SYNC + 1);
    cycles_to_step(4 * HOLD, taken);
    check("hold_off_before_code_2_down", code === 3'd2 && taken == HOLD + 1);
    @(negedge clk);
    too_high = 1'b0;
    wait_cycles(4 * HOLD);
    check("window_holds_code_2", code === 3'd2);

    // A FLAG SHORTER THAN THE HOLD-OFF
    too_low = 1'b1;
    cycles_to_step(4 * HOLD, taken);
    check("step_up_to_3", code === 3'd3);
    too_low = 1'b0;
    too_high = 1'b1;
    wait_cycles(HOLD - SYNC - 1);
    too_high = 1'b0;
    wait_cycles(4 * HOLD);
    check("flag_within_hold_off_ignored", code === 3'd3);

    // HOLD
    // hold passes a synchroniser too, so the code is read once that has passed it. Neither
    // flag moves a held code, and the first step after hold falls waits out the synchroniser
    // and a whole hold-off.
    @(negedge clk);
    hold = 1'b1;
    wait_cycles(SYNC + 1);
    held = code;
    steps_before = steps;
    too_low = 1'b1;
    wait_cycles(4 * HOLD);
    check("hold_keeps_code_on_low", code === held && steps == steps_before);
    too_low = 1'b0;
    too_high = 1'b1;
    wait_cycles(4 * HOLD);
    check("hold_keeps_code_on_high", code === held && steps == steps_before);
    too_high = 1'b0;
    too_low = 1'b1;
    wait_cycles(4 * HOLD);
    hold = 1'b0;
    cycles_to_step(4 * HOLD, taken);
    check("hold_off_after_hold", code === held + 3'd1 && taken == HOLD + SYNC + 1);
    too_low = 1'b0;
    wait_cycles(SYNC + 1);

    // HOLD THROUGH RESET
    // Reset counts as held until hold is seen low.
    @(negedge clk);
    hold = 1'b1;
    too_low = 1'b1;
    rst_n = 1'b0;
    wait_cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(4 * HOLD);
    check("hold_through_reset", code === 3'd0);
    @(negedge clk);
    hold = 1'b0;
    cycles_to_step(4 * HOLD, taken);
    check("hold_off_after_reset_and_hold", code === 3'd1 && taken == HOLD + SYNC + 1);
    too_low = 1'b0;
    wait_cycles(SYNC + 1);

    // ASYNCHRONOUS RESET
    @(negedge clk);
    #2;
    rst_n = 1'b0;
    #1;
    check("reset_without_clock", code === 3'd0);
    wait_cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(2);

    // WHOLE RUN
    check("one_setting_per_step", jumps == 0);
    check("shortest_gap_is_hold_off", shortest_gap >= HOLD + 1);
    check("code_never_above_4", code <= 3'd4);

    $display("steps = %0d", steps);
    $display("failures = %0d", failures);
    if (failures == 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish;
  end

  // RANGE WATCH
  always @(code) if (code > 3'd4) failures++;

  initial begin
    #100000;
    $display("BENCH FAIL watchdog");
    $finish;
  end

endmodule
