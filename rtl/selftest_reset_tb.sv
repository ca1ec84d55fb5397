`timescale 1ns/1ps
// insdbl self-test logic: every output known once test_en falls, with the clocks running and stopped
module selftest_reset_tb;

  localparam int SCENARIOS = 5;
  localparam int CHECKS = 6;             // per clock state, one every STEP
  localparam realtime STEP = 50.0;

  // free-running clocks at their fastest
  logic clk_in8_free = 1'b0, clk_out8_free = 1'b0, tck_free = 1'b0;
  always #6.06 clk_in8_free = ~clk_in8_free;
  always #3.03 clk_out8_free = ~clk_out8_free;
  always #25.0 tck_free = ~tck_free;

  // One logic per scenario, every register left unknown at the start. Each has its own test_en and its
  // clocks either free-running or stopped at stop_level.
  logic [SCENARIOS-1:0] test_en = 'x;
  logic [SCENARIOS-1:0] running = '0;
  logic [SCENARIOS-1:0] stop_level = '0;
  logic [SCENARIOS-1:0] done, fail;
  logic [3:0]           count[SCENARIOS];

  for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
    selftest dut (
        .clk_in8 (running[s] ? clk_in8_free : stop_level[s]),
        .clk_out8(running[s] ? clk_out8_free : stop_level[s]),
        .tck     (running[s] ? tck_free : stop_level[s]),
        .test_en (test_en[s]),
        .done    (done[s]),
        .fail    (fail[s]),
        .count   (count[s])
    );
  end

  function automatic int unknown_bits(input int s);
    logic [5:0] outputs;
    int         n;
    outputs = {done[s], fail[s], count[s]};
    n = 0;
    for (int b = 0; b < 6; b++) if (outputs[b] === 1'bx || outputs[b] === 1'bz) n++;
    return n;
  endfunction

  int unknown_outputs = 0;

  // Drop test_en and check at the fall, then CHECKS times in the scenario's own clock state and CHECKS
  // times in the other.
  task automatic drop_and_check(input int s, input string name);
    int ahead, at_fall, first, second;
    string first_state, second_state, verdict;
    ahead = unknown_bits(s);
    test_en[s] = 1'b0;
    #0.001;
    at_fall = unknown_bits(s);
    first = 0;
    second = 0;
    first_state = running[s] ? "running" : "stopped";
    repeat (CHECKS) begin
      #(STEP);
      first += unknown_bits(s);
    end
    running[s] = ~running[s];
    second_state = running[s] ? "running" : "stopped";
    repeat (CHECKS) begin
      #(STEP);
      second += unknown_bits(s);
    end
    unknown_outputs += at_fall + first + second;
    verdict = at_fall + first + second != 0 ? "MISS" : "PASS";
    $display("%-48s unknown bits before the fall %0d, at it %0d, clocks %s %0d, clocks %s %0d   %s", name,
             ahead, at_fall, first_state, first, second_state, second, verdict);
  endtask

  int at_start[SCENARIOS];

  initial begin
    #100;
    // Stopped clocks and test_en unknown leave every register as it started, so all six outputs of every
    // copy must be unknown here, or something initialised the registers and the test can show nothing.
    foreach (at_start[s]) at_start[s] = unknown_bits(s);
    $display("outputs unknown before test_en falls (of 6): %0d %0d %0d %0d %0d", at_start[0], at_start[1],
             at_start[2], at_start[3], at_start[4]);
    foreach (at_start[s])
      if (at_start[s] != 6) $fatal(1, "selftest_reset_tb: registers initialised, the reset test cannot run");

    fork
      // unknown, then low with the clocks running
      begin
        running[0] = 1'b1;
        #200 drop_and_check(0, "unknown_then_low_clocks_running");
      end
      // unknown, then low with the clocks stopped low
      begin
        #200 drop_and_check(1, "unknown_then_low_clocks_stopped_low");
      end
      // High with the clocks running for longer than the timeout: nothing has cleared the registers, so
      // they run on from unknown. Then low with the clocks running.
      begin
        running[2] = 1'b1;
        #50 test_en[2] = 1'b1;
        #600 drop_and_check(2, "unknown_then_high_then_low_clocks_running");
      end
      // high with the clocks stopped high (nothing clocked, every register still unknown), then low
      begin
        stop_level[3] = 1'b1;
        #50 test_en[3] = 1'b1;
        #150 drop_and_check(3, "unknown_then_high_then_low_clocks_stopped_high");
      end
      // high with the clocks running, unknown for 100 ns (a pin left floating), then low, clocks stopped
      begin
        running[4] = 1'b1;
        #50 test_en[4] = 1'b1;
        #250 test_en[4] = 1'bx;
        #100 running[4] = 1'b0;
        drop_and_check(4, "high_then_unknown_then_low_clocks_stopped");
      end
    join

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
