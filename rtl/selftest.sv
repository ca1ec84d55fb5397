`timescale 1ns/1ps
// insdbl self-test: counts output cycles in a window of input cycles and latches a verdict for a
// production tester on slow pins.
//
// Three unrelated clock domains:
//   clk_in8   f_in/8 from the input prescaler (67.5 to 82.5 MHz)
//   clk_out8  f_out/8 from the output prescaler (135 to 165 MHz)
//   tck       the tester's clock, 20 MHz
// test_en is asynchronous to all three. While it is low every register is cleared (asynchronous clear
// only, so the logic maps onto sky130_fd_sc_hd flops with reset).
//
// clk_in8:  two flops take in test_en; then a window of 4 clk_in8 cycles (32 input periods) opens.
//           When it closes done_in is set and holds.
// clk_out8: two flops take in the window; a saturating 4-bit counter counts clk_out8 edges while it is
//           high. A doubler gives 8 +- 1 (the +-1 is the phase of the two clocks at the crossing).
//           The count is frozen at most 3 clk_out8 cycles (22 ns) after the window closes.
// tck:      two flops take in done_in; the second sets done, with fail unless the count is 7 to 9.
//           The count is read as held data: it froze at least 28 ns before the tck edge that reads it.
//           Timeout: two flops take in test_en and start a counter; the edge on which it reaches
//           TIMEOUT latches done with fail, unless done came first. With TIMEOUT = 5 that is the 7th tck
//           edge after test_en, or the 8th if the first synchroniser flop misses the first edge.
//           Once set, done and fail hold while test_en stays high.
// Expected: working macro, count 8 and pass at about the 5th tck edge; dead input, timeout fail with
// count 0; stuck output, done with count 0 and fail; output at f_in, count 4 and fail.

module selftest (
    input  logic       clk_in8,
    input  logic       clk_out8,
    input  logic       tck,
    input  logic       test_en,
    output logic       done,
    output logic       fail,
    output logic [3:0] count
);

  localparam logic [2:0] WINDOW = 3'd4;   // clk_in8 cycles in the window: 8 clk_out8 cycles
  localparam logic [2:0] TIMEOUT = 3'd5;  // tck edges counted after the two-flop sync
  localparam logic [3:0] PASS_MIN = 4'd7;
  localparam logic [3:0] PASS_MAX = 4'd9;

  // ---- clk_in8 domain: the window ----
  logic       en_i1, en_i2;   // test_en synchroniser
  logic [2:0] win_cnt;        // clk_in8 cycles since the window opened
  logic       window;         // the window, straight from a flop (it crosses into clk_out8)
  logic       done_in;        // the window has closed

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

  // ---- clk_out8 domain: the counter ----
  logic win_o1, win_o2;  // window synchroniser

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

  // ---- tck domain: the verdict ----
  logic       en_t1, en_t2;   // test_en synchroniser for the timeout
  logic       done_t1;        // first flop of the done_in synchroniser; done is the second
  logic [2:0] to_cnt;         // tck edges since the sync, saturating at TIMEOUT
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
