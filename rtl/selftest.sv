`timescale 1ns/1ps
// insdbl self-test: checks that the macro doubles, for a production tester on slow pins. On test_en a
// window of 4 prescaled input cycles (clk_in8) gates a counter of prescaled output cycles (clk_out8), and
// when the window closes the tester's clock (tck) reads the frozen count and latches done, with fail
// unless the count is 7 to 9. A timeout on tck latches done with fail when the window never closes (a
// dead input). test_en low clears every register asynchronously.

module selftest (
    input  logic       clk_in8,
    input  logic       clk_out8,
    input  logic       tck,
    input  logic       test_en,
    output logic       done,
    output logic       fail,
    output logic [3:0] count
);

  localparam logic [2:0] WINDOW = 3'd4;   // clk_in8 cycles: 32 input periods, 8 clk_out8 cycles
  localparam logic [2:0] TIMEOUT = 3'd6;  // tck edges counted after the two-flop sync
  localparam logic [3:0] PASS_MIN = 4'd7;
  localparam logic [3:0] PASS_MAX = 4'd9;

  // clk_in8 domain: the window
  logic       en_i1, en_i2;
  logic [2:0] win_cnt;
  logic       window;   // straight from a flop: it crosses into clk_out8
  logic       done_in;

  always_ff @(posedge clk_in8 or negedge test_en) begin
    if (!test_en) begin
      en_i1   <= 1'b0;
      en_i2   <= 1'b0;
      win_cnt <= 3'd0;
      window  <= 1'b0;
      done_in <= 1'b0;
    end else begin
      en_i1 <= 1'b1;
      en_i2 <= en_i1;
      if (en_i2 && !done_in) begin
        if (win_cnt == WINDOW) begin
          window  <= 1'b0;
          done_in <= 1'b1;
        end else begin
          window  <= 1'b1;
          win_cnt <= win_cnt + 3'd1;
        end
      end
    end
  end

  // clk_out8 domain: the counter
  // A doubler gives 8 +- 1, the +-1 being the two clocks' phase at the crossing. The count is frozen at
  // most 3 clk_out8 cycles (22.2 ns at 135 MHz) after the window closes, at least 27.8 ns before the tck
  // edge that reads it.
  logic win_o1, win_o2;

  always_ff @(posedge clk_out8 or negedge test_en) begin
    if (!test_en) begin
      win_o1 <= 1'b0;
      win_o2 <= 1'b0;
      count  <= 4'd0;
    end else begin
      win_o1 <= window;
      win_o2 <= win_o1;
      if (win_o2 && count != 4'hf) count <= count + 4'd1;
    end
  end

  // tck domain: the verdict and the timeout
  // Timeout: en_t1 takes test_en on the first tck rising edge after it, en_t2 on the second, and to_cnt
  // counts from the third, so done rises with fail on the 8th tck rising edge after test_en, unless the
  // window's done came first. This holds for every phase of test_en against tck outside en_t1's recovery
  // and removal window around a tck edge (from its recovery time before the edge to its removal time after
  // it; at most 1.5 ns and 4.4 ns in the sky130_fd_sc_hd__dfrtp_1 tables at ss_n40C_1v60). Inside that
  // window en_t1 takes test_en on that edge or on the next one (en_t2 resolves a metastable en_t1), and
  // done with fail rises on the 7th edge after the one that took it: the 8th or 9th edge after test_en
  // when test_en rose before that edge, the 7th or 8th when it rose after it. In time, done with fail
  // comes 7 to 8 tck periods after test_en outside the window, and from 7 periods less the removal time
  // to 8 periods plus the recovery time inside it.
  logic       en_t1, en_t2;
  logic       done_t1;   // first flop of the done_in synchroniser; done is the second
  logic [2:0] to_cnt;
  logic       pass;

  assign pass = (count >= PASS_MIN) && (count <= PASS_MAX);

  always_ff @(posedge tck or negedge test_en) begin
    if (!test_en) begin
      en_t1   <= 1'b0;
      en_t2   <= 1'b0;
      done_t1 <= 1'b0;
      to_cnt  <= 3'd0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      en_t1   <= 1'b1;
      en_t2   <= en_t1;
      done_t1 <= done_in;
      if (en_t2 && to_cnt != TIMEOUT) to_cnt <= to_cnt + 3'd1;
      if (!done) begin
        if (done_t1) begin
          done <= 1'b1;
          fail <= !pass;
        end else if (en_t2 && to_cnt == TIMEOUT - 3'd1) begin
          done <= 1'b1;
          fail <= 1'b1;
        end
      end
    end
  end

endmodule
