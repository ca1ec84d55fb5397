`timescale 1ns/1ps
// The self-test's timeout over the phase of test_en against tck, with both prescaled clocks still (a dead
// input): done with fail must rise on the 8th tck rising edge after test_en at every phase, and clear with
// test_en. Zero-delay RTL has no recovery window, so every phase here lies outside it.
module selftest_timeout_tb;

  localparam real TCK = 50.0;   // ns, 20 MHz
  localparam int EXPECTED = 8;

  logic       tck = 1'b0;
  logic       test_en = 1'b1;
  logic       done, fail;
  logic [3:0] count;

  selftest dut (
      .clk_in8 (1'b0),
      .clk_out8(1'b0),
      .tck     (tck),
      .test_en (test_en),
      .done    (done),
      .fail    (fail),
      .count   (count)
  );

  always #(TCK / 2) tck = ~tck;

  // tck rising edges since test_en rose; done's own edge is counted before done moves (it changes in the
  // same time step, after the flops' edge)
  int  edges;
  bit  counting;
  always @(posedge tck) if (counting) edges++;

  // test_en rises this long before a tck rising edge
  real leads[] = '{49.99, 45.0, 37.5, 25.0, 12.5, 5.0, 1.0, 0.1, 0.01};
  int  failures = 0;

  task automatic run_phase(input real lead);
    int done_edge;
    // test_en low for two tck cycles, then up at the phase
    test_en = 1'b0;
    #0.001;
    if (done !== 1'b0 || fail !== 1'b0 || count !== 4'd0) begin
      $display("lead %6.2f ns: done %b fail %b count %h not cleared by test_en low", lead, done, fail, count);
      failures++;
    end
    @(posedge tck);
    @(posedge tck);
    #(TCK - lead);
    edges = 0;
    counting = 1'b1;
    test_en = 1'b1;

    done_edge = 0;
    fork
      begin
        @(posedge done);
        done_edge = edges;
      end
      begin
        repeat (12) @(posedge tck);
      end
    join_any
    disable fork;
    #1;
    counting = 1'b0;

    if (done_edge == 0)
      $display("lead %6.2f ns: done never rose in 12 tck edges", lead);
    else
      $display("lead %6.2f ns: done on tck edge %0d after test_en, fail %b, count %0d", lead, done_edge,
               fail, count);
    if (done_edge != EXPECTED || fail !== 1'b1 || count !== 4'd0) failures++;
  endtask

  initial begin
    #1;
    foreach (leads[i]) run_phase(leads[i]);
    $display("timeout_failures = %0d", failures);
    if (failures != 0) $fatal(1, "the timeout missed the %0dth tck edge", EXPECTED);
    $finish;
  end

endmodule
