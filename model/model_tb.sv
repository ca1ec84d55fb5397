`timescale 1ns/1fs
// The model alone from an LO at +fin=HZ, with its block parameters as plusargs: prints the doubler's figures
// over its last input periods, lo_out's rising edges per input period and, with +harmonics=K, its spectrum.
module model_tb;

  real    fin = 6.0e8;
  real    half_period_ns;
  integer periods = 24;
  integer harmonics = 0;
  integer rises = 0;
  logic   lo_in = 1'b0;
  logic   counting = 1'b0;
  logic   lo_out, clk_in8, clk_out8;
  real    duty_pct, e_r_ps, e_f_ps, fin_suppression_db, h4_suppression_db;

  insdbl_model dut (
      .lo_in(lo_in), .test_en(1'b0), .lo_out(lo_out), .clk_in8(clk_in8), .clk_out8(clk_out8),
      .duty_pct(duty_pct), .e_r_ps(e_r_ps), .e_f_ps(e_f_ps),
      .fin_suppression_db(fin_suppression_db), .h4_suppression_db(h4_suppression_db)
  );

  always @(posedge lo_out) if (counting) rises = rises + 1;

  initial begin
    void'($value$plusargs("fin=%f", fin));
    void'($value$plusargs("harmonics=%d", harmonics));
    half_period_ns = 0.5e9 / fin;
    repeat (periods) begin
      #(half_period_ns) lo_in = 1'b1;
      #(half_period_ns) lo_in = 1'b0;
    end
    counting = 1'b1;
    repeat (8) begin
      #(half_period_ns) lo_in = 1'b1;
      #(half_period_ns) lo_in = 1'b0;
    end
    counting = 1'b0;
    $display("ratio = %.4f", rises / 8.0);
    $display("duty_pct = %.4f", duty_pct);
    $display("e_r_ps = %.4f", e_r_ps);
    $display("e_f_ps = %.4f", e_f_ps);
    $display("fin_suppression_db = %.4f", fin_suppression_db);
    $display("h4_suppression_db = %.4f", h4_suppression_db);
    // the output's spectrum, each harmonic of fin against the doubled tone
    for (int k = 1; k <= harmonics; k++)
      $display("harmonic_%0d_dbc = %.4f", k, 20.0 * $log10(
          (dut.harmonic(k, dut.period, dut.a, dut.b, dut.c, dut.d) / k + 1e-15)
          / (dut.harmonic(2, dut.period, dut.a, dut.b, dut.c, dut.d) / 2.0)));
    $finish;
  end

endmodule
