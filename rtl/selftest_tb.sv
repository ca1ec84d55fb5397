`timescale 1ns/1fs
// insdbl self-test logic around the doubler's model, every verdict and done edge checked
module selftest_tb;

  localparam realtime TCK_PERIOD = 50.0;   // 20 MHz tester clock
  localparam int TIMEOUT_EDGE = 8;
  localparam int WAIT_EDGES = 12;
  localparam int RANDOM_CASES = 48;
  localparam int SEED = 1;

  // Input half periods for the ratio cases, whole femtoseconds such that every output half period below is
  // whole too, so the two clocks stay locked for the whole case.
  localparam realtime LOW_HALF = 0.9135;    // 0.547 GHz
  localparam realtime HIGH_HALF = 0.7875;   // 0.635 GHz

  // the model and the logic
  logic       tck = 1'b0;
  logic       lo_in = 1'b0;
  logic       test_en = 1'bx;
  logic       lo_out, clk_in8, clk_out8;
  real        duty_pct, e_r_ps, e_f_ps, fin_suppression_db, h4_suppression_db;
  logic       done, fail;
  logic [3:0] count;

  insdbl_model model (
      .lo_in(lo_in), .test_en(test_en), .lo_out(lo_out), .clk_in8(clk_in8), .clk_out8(clk_out8),
      .duty_pct(duty_pct), .e_r_ps(e_r_ps), .e_f_ps(e_f_ps),
      .fin_suppression_db(fin_suppression_db), .h4_suppression_db(h4_suppression_db)
  );

  selftest dut (
      .clk_in8(clk_in8), .clk_out8(clk_out8), .tck(tck), .test_en(test_en),
      .done(done), .fail(fail), .count(count)
  );

  always #(TCK_PERIOD / 2) tck = ~tck;

  // the LO, or lo_level held (a dead input)
  realtime lo_half = 0.5 / 0.6;
  bit      lo_still = 1'b0;
  logic    lo_level = 1'b0;

  initial forever begin
    #(lo_half);
    lo_in = lo_still ? lo_level : ~lo_in;
  end

  // The bench's own output clock, forced onto the model's lo_out for the ratio cases. It starts a set phase
  // after a rising edge of lo_in and is stopped for 20 ns, longer than any of its half periods, before it
  // starts again, so a stopped run's pending half period never lands in the next case.
  realtime out_half = 1.0;
  bit      out_running = 1'b0;
  logic    out_clock = 1'b0;

  initial forever begin
    wait (out_running);
    #(out_half);
    if (out_running) out_clock = ~out_clock;
  end

  // Reference timing at the logic's clock pins. The window closes on the 7th clk_in8 edge after test_en
  // (two edges through the synchroniser, one that opens the window, four that it lasts), and done must
  // follow on the second tck edge after that.
  bit      measuring = 1'b0;
  int      tck_edges, in8_edges, after_close, reference_edge;
  realtime close_time;

  always @(posedge tck)
    if (measuring) begin
      tck_edges++;
      if (in8_edges >= 7 && $realtime > close_time && reference_edge == 0) begin
        after_close++;
        if (after_close == 2) reference_edge = tck_edges;
      end
    end

  always @(posedge clk_in8)
    if (measuring) begin
      in8_edges++;
      if (in8_edges == 7) close_time = $realtime;
    end

  int      failures = 0;
  int      seed = SEED;
  realtime enable_time;

  // setups
  task automatic use_model(input real fin_ghz);
    release model.lo_out;
    out_running = 1'b0;
    lo_still = 1'b0;
    lo_half = 0.5 / fin_ghz;
    #20;
  endtask

  task automatic use_dead_input(input logic level);
    release model.lo_out;
    out_running = 1'b0;
    lo_level = level;
    lo_still = 1'b1;
    #20;
  endtask

  // A dead input whose output still toggles, as the core does when it squares the leak at rf_in: lo_out
  // from the bench's clock at out_ghz.
  task automatic use_dead_input_toggling_output(input logic level, input real out_ghz);
    use_dead_input(level);
    out_half = 0.5 / out_ghz;
    out_clock = 1'b0;
    out_running = 1'b1;
    force model.lo_out = out_clock;
  endtask

  task automatic use_stuck_output(input real fin_ghz, input logic level);
    use_model(fin_ghz);
    if (level) force model.lo_out = 1'b1;
    else force model.lo_out = 1'b0;
    #20;
  endtask

  // lo_out from the bench's clock at ratio times the input's frequency, starting phase output periods
  // after a rising edge of lo_in
  task automatic use_ratio(input realtime in_half, input real ratio, input real phase);
    out_running = 1'b0;
    lo_still = 1'b0;
    lo_half = in_half;
    #20;
    out_half = in_half / ratio;
    @(posedge lo_in);
    #(2.0 * out_half * phase);
    out_clock = 1'b0;
    out_running = 1'b1;
    force model.lo_out = out_clock;
  endtask

  // test_en rises lead ns before a tck rising edge
  task automatic raise_test_en(input realtime lead);
    @(posedge tck);
    #(TCK_PERIOD - lead);
    tck_edges = 0;
    in8_edges = 0;
    after_close = 0;
    reference_edge = 0;
    measuring = 1'b1;
    test_en = 1'b1;
    enable_time = $realtime;
  endtask

  function automatic bit outputs_clear();
    return done === 1'b0 && fail === 1'b0 && count === 4'd0;
  endfunction

  // Raise test_en, wait for done and check its edge, its time, the verdict and the count; then check that
  // the verdict holds for two more tck edges and that test_en low clears it at once.
  task automatic check_case(input string name, input realtime lead, input int expected_count,
                            input bit expected_fail, input bit timeout_expected);
    int         expected_edge, done_edge, misses;
    realtime    done_time;
    bit         in_time, held, cleared;
    string      came, held_text, cleared_text, verdict;
    logic       fail_seen;
    logic [3:0] count_seen;

    raise_test_en(lead);
    done_edge = 0;
    fork
      begin
        @(posedge done);
        done_edge = tck_edges;
        done_time = $realtime;
      end
      repeat (WAIT_EDGES) @(posedge tck);
    join_any
    disable fork;
    #0.001;
    fail_seen = fail;
    count_seen = count;

    if (timeout_expected || reference_edge == 0 || reference_edge > TIMEOUT_EDGE)
      expected_edge = TIMEOUT_EDGE;
    else expected_edge = reference_edge;

    repeat (2) @(posedge tck);
    #0.001;
    held = done === 1'b1 && fail === fail_seen && count === count_seen;
    measuring = 1'b0;
    test_en = 1'b0;
    #0.001;
    cleared = outputs_clear();

    in_time = done_edge != 0 && done_time - enable_time <= TIMEOUT_EDGE * TCK_PERIOD;
    misses = 0;
    if (done_edge != expected_edge) misses++;
    if (!in_time) misses++;
    if (fail_seen !== expected_fail) misses++;
    if (count_seen !== 4'(expected_count)) misses++;
    if (!held) misses++;
    if (!cleared) misses++;
    failures += misses;

    held_text = held ? ", held" : ", not held";
    cleared_text = cleared ? ", cleared" : ", not cleared";
    verdict = misses != 0 ? "MISS" : "PASS";
    if (done_edge == 0) $sformat(came, "no done in %0d tck edges", WAIT_EDGES);
    else $sformat(came, "edge %0d (%4.2f tck)", done_edge, (done_time - enable_time) / TCK_PERIOD);
    $display("%-40s expected edge %0d fail %0d count %2d   came %s fail %b count %2d%s%s   %s", name,
             expected_edge, expected_fail, expected_count, came, fail_seen, count_seen, held_text,
             cleared_text, verdict);
    #(TCK_PERIOD);
  endtask

  // Raise test_en, drop it after clk_in8's 5th edge (window open, counter running) or after tck's 6th edge
  // (a dead input, before the timeout) and check that every output clears at once.
  task automatic check_drop(input string name, input realtime lead, input bit on_tck);
    logic       done_seen, fail_seen;
    logic [3:0] count_seen;
    bit         cleared, running;
    string      expected, cleared_text, verdict;

    raise_test_en(lead);
    if (on_tck) repeat (6) @(posedge tck);
    else begin
      repeat (5) @(posedge clk_in8);
      repeat (3) @(posedge clk_out8);
    end
    #0.1;
    done_seen = done;
    fail_seen = fail;
    count_seen = count;
    measuring = 1'b0;
    test_en = 1'b0;
    #0.001;
    cleared = outputs_clear();
    // mid-window, a count still at 0 would show nothing of the counter's clear
    running = on_tck || count_seen !== 4'd0;
    if (!cleared) failures++;
    if (!running) failures++;
    expected = on_tck ? "no done yet" : "counting";
    cleared_text = cleared ? ", cleared" : ", not cleared";
    verdict = cleared && running ? "PASS" : "MISS";
    $display("%-40s expected %s, all clear at the drop   came done %b fail %b count %2d before it%s   %s", name,
             expected, done_seen, fail_seen, count_seen, cleared_text, verdict);
    #(2 * TCK_PERIOD);
  endtask

  // random draws (IEEE 1364 algorithm, fixed seed)
  function automatic realtime random_lead();
    return $dist_uniform(seed, 0, 49999) * 1e-3 + $dist_uniform(seed, 1, 999) * 1e-6;
  endfunction

  function automatic real random_fraction();
    return $dist_uniform(seed, 0, 999999) * 1e-6;
  endfunction

  real     ratios[4] = '{1.5, 1.75, 2.25, 2.5};
  int      edge_counts[4] = '{6, 7, 9, 10};
  string   name, level_text;
  realtime lead, in_half;
  real     fin_ghz, phase;
  int      pick;
  logic    level;

  initial begin
    // unknown for the first ns to give the asynchronous clear its edge
    #1 test_en = 1'b0;
    #100;

    // working macro at the frequency extremes
    use_model(0.54);
    check_case("working_0.540GHz", 12.5, 8, 1'b0, 1'b0);
    use_model(0.66);
    check_case("working_0.660GHz", 37.5, 8, 1'b0, 1'b0);

    // dead input
    use_dead_input(1'b0);
    check_case("dead_input_low", 25.0, 0, 1'b1, 1'b1);
    use_dead_input(1'b1);
    check_case("dead_input_high", 5.0, 0, 1'b1, 1'b1);
    use_dead_input_toggling_output(1'b0, 1.2);
    check_case("dead_input_low_output_toggling", 17.0, 0, 1'b1, 1'b1);
    use_dead_input_toggling_output(1'b1, 0.9);
    check_case("dead_input_high_output_toggling", 41.0, 0, 1'b1, 1'b1);

    // lo_out forced by the bench
    use_stuck_output(0.54, 1'b0);
    check_case("stuck_low_0.540GHz", 20.0, 0, 1'b1, 1'b0);
    use_stuck_output(0.54, 1'b1);
    check_case("stuck_high_0.540GHz", 45.0, 0, 1'b1, 1'b0);
    use_stuck_output(0.66, 1'b0);
    check_case("stuck_low_0.660GHz", 0.5, 0, 1'b1, 1'b0);
    use_stuck_output(0.66, 1'b1);
    check_case("stuck_high_0.660GHz", 49.5, 0, 1'b1, 1'b0);

    // the bench's output clock at set ratios to the input: 4 x ratio output-prescaler cycles in the window
    use_ratio(LOW_HALF, 1.0, 0.25);
    check_case("output_at_fin_0.547GHz", 30.0, 4, 1'b1, 1'b0);
    use_ratio(HIGH_HALF, 1.0, 0.75);
    check_case("output_at_fin_0.635GHz", 10.0, 4, 1'b1, 1'b0);
    foreach (ratios[k]) begin
      use_ratio(LOW_HALF, ratios[k], 0.1 + 0.2 * k);
      $sformat(name, "ratio_%4.2f_0.547GHz_phase_%3.1f", ratios[k], 0.1 + 0.2 * k);
      check_case(name, 7.5 + 10.0 * k, edge_counts[k], edge_counts[k] < 7 || edge_counts[k] > 9, 1'b0);
      use_ratio(HIGH_HALF, ratios[k], 0.9 - 0.2 * k);
      $sformat(name, "ratio_%4.2f_0.635GHz_phase_%3.1f", ratios[k], 0.9 - 0.2 * k);
      check_case(name, 42.5 - 10.0 * k, edge_counts[k], edge_counts[k] < 7 || edge_counts[k] > 9, 1'b0);
    end
    use_ratio(LOW_HALF, 2.0, 0.5);
    check_case("ratio_2.00_0.547GHz_phase_0.5", 15.0, 8, 1'b0, 1'b0);
    use_ratio(HIGH_HALF, 4.0, 0.5);
    check_case("ratio_4.00_0.635GHz_saturates", 35.0, 15, 1'b1, 1'b0);

    // test_en dropped mid-test, then raised again for a fresh verdict
    use_model(0.6);
    check_drop("drop_mid_window", 20.0, 1'b0);
    check_case("drop_mid_window_raised_again", 20.0, 8, 1'b0, 1'b0);
    use_stuck_output(0.6, 1'b0);
    check_case("drop_after_fail_stuck_low", 33.0, 0, 1'b1, 1'b0);
    use_model(0.6);
    check_case("drop_after_fail_raised_again", 33.0, 8, 1'b0, 1'b0);
    use_dead_input(1'b0);
    check_drop("drop_before_timeout", 2.0, 1'b1);
    use_model(0.6);
    check_case("drop_before_timeout_raised_again", 2.0, 8, 1'b0, 1'b0);

    // random phases of test_en against tck and the LO, and of the bench's output clock against the input
    for (int i = 0; i < RANDOM_CASES; i++) begin
      lead = random_lead();
      case (i % 4)
        0: begin
          fin_ghz = 0.54 + 0.12 * random_fraction();
          use_model(fin_ghz);
          $sformat(name, "random_%02d_working_%5.3fGHz", i, fin_ghz);
          check_case(name, lead, 8, 1'b0, 1'b0);
        end
        1: begin
          pick = (i / 4) % 4;
          in_half = $dist_uniform(seed, 0, 1) != 0 ? HIGH_HALF : LOW_HALF;
          phase = random_fraction();
          use_ratio(in_half, ratios[pick], phase);
          $sformat(name, "random_%02d_ratio_%4.2f_%5.3fGHz_phase_%4.2f", i, ratios[pick], 0.5 / in_half, phase);
          check_case(name, lead, edge_counts[pick], edge_counts[pick] < 7 || edge_counts[pick] > 9, 1'b0);
        end
        2: begin
          level = $dist_uniform(seed, 0, 1) != 0;
          level_text = level ? "high" : "low";
          use_dead_input(level);
          $sformat(name, "random_%02d_dead_input_%s", i, level_text);
          check_case(name, lead, 0, 1'b1, 1'b1);
        end
        default: begin
          fin_ghz = 0.54 + 0.12 * random_fraction();
          level = $dist_uniform(seed, 0, 1) != 0;
          level_text = level ? "high" : "low";
          use_stuck_output(fin_ghz, level);
          $sformat(name, "random_%02d_stuck_%s_%5.3fGHz", i, level_text, fin_ghz);
          check_case(name, lead, 0, 1'b1, 1'b0);
        end
      endcase
    end

    $display("failures = %0d", failures);
    $finish;
  end

  // A bench still running here has hung: it stops without its failures line, so the run fails.
  initial begin
    #100000;
    $fatal(1, "selftest_tb: still running at 100 us of simulated time");
  end

endmodule
