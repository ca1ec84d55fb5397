`timescale 1ns/1fs
// insdbl real-number model. Each LO period places the doubler's four output edges from the squared input's
// edges: a direct-path edge after each input edge, and a comparator-path edge where the RC triangle crosses
// its mean, less the reference's lag, plus the comparator's and the XOR's delays. The block parameters come
// from runs of the extracted core (model/blocks.py) and are given as plusargs; the defaults are typical.
// The two prescalers divide lo_in and lo_out by 8 while test_en is high.

`define BLOCK_PARAMETER(name, value) \
  real name = value; \
  initial void'($value$plusargs(`"name=%f`", name));

module insdbl_model (
    input  logic lo_in,     // the LO, high while the sine at rf_in is above its mean
    input  logic test_en,
    output logic lo_out,
    output logic clk_in8,
    output logic clk_out8,
    output real  duty_pct,
    output real  e_r_ps,
    output real  e_f_ps,
    output real  fin_suppression_db,
    output real  h4_suppression_db
);

  // block parameters, tt, 0.3 Vpp, 0.6 GHz, each taken from a plusarg of its name when one is given
  `BLOCK_PARAMETER(vdd, 1.8)
  `BLOCK_PARAMETER(sq_duty_ps, 1.6)
  `BLOCK_PARAMETER(tau1_ns, 3.15)
  `BLOCK_PARAMETER(tau2_ns, 7.0)
  `BLOCK_PARAMETER(cmp_up_ps, 375.7)
  `BLOCK_PARAMETER(cmp_down_ps, 369.3)
  `BLOCK_PARAMETER(dir_up_ps, 305.9)
  `BLOCK_PARAMETER(dir_down_ps, 303.7)
  `BLOCK_PARAMETER(xor_dir_up_ps, 287.0)
  `BLOCK_PARAMETER(xor_dir_down_ps, 288.1)
  `BLOCK_PARAMETER(xor_cmp_up_ps, 265.1)
  `BLOCK_PARAMETER(xor_cmp_down_ps, 279.1)
  integer dir_lo_rises = 1;
  initial void'($value$plusargs("dir_lo_rises=%d", dir_lo_rises));

  localparam real PI = 3.14159265358979;

  // The triangle: sq_int high for th and low for tl into R1C1. Its extremes and mean are exact for an RC; the
  // crossing after a rising edge is tau ln((vdd - low) / (vdd - mean)), which is T/4 (1 - T/(8 R1C1)) to
  // first order when th = tl = T/2.
  function automatic real crossing_up(real th, real tl, real tau);
    real low, mean;
    low = vdd * (1.0 - $exp(-th / tau)) * $exp(-tl / tau) / (1.0 - $exp(-(th + tl) / tau));
    mean = vdd * th / (th + tl);
    return tau * $ln((vdd - low) / (vdd - mean));
  endfunction

  function automatic real crossing_down(real th, real tl, real tau);
    real high, mean;
    high = vdd - (vdd - vdd * (1.0 - $exp(-th / tau)) * $exp(-tl / tau) / (1.0 - $exp(-(th + tl) / tau)))
           * $exp(-th / tau);
    mean = vdd * th / (th + tl);
    return tau * $ln(high / mean);
  endfunction

  // |C(k/T)| of a waveform high from a to b and from c to d within one period T, times pi k
  function automatic real harmonic(int k, real period, real a, real b, real c, real d);
    real w, re, im;
    w = 2.0 * PI * k / period;
    re = $sin(w * b) - $sin(w * a) + $sin(w * d) - $sin(w * c);
    im = $cos(w * b) - $cos(w * a) + $cos(w * d) - $cos(w * c);
    return $sqrt(re * re + im * im) / 2.0;
  endfunction

  // one input period
  // A period over twice the last one is an LO that stopped and started again: it restarts the model
  // rather than placing edges from a gap.
  realtime last_rise;
  logic    started = 1'b0;
  real     last_period = 0.0;
  real     period, th, lag, a, b, c, d;

  initial begin
    lo_out = 1'b0;
    duty_pct = 0.0;
    e_r_ps = 0.0;
    e_f_ps = 0.0;
    fin_suppression_db = 0.0;
    h4_suppression_db = 0.0;
  end

  always @(posedge lo_in) begin
    period = started ? ($realtime - last_rise) * 1e3 : 0.0;  // ps
    if (started && (last_period == 0.0 || period <= 2.0 * last_period)) begin
      th = period / 2.0 + sq_duty_ps;
      lag = period * period / (32.0 * tau2_ns * 1e3);

      a = dir_up_ps + xor_dir_up_ps;
      b = crossing_up(th, period - th, tau1_ns * 1e3) - lag + cmp_up_ps + xor_cmp_up_ps;
      c = th + dir_down_ps + xor_dir_down_ps;
      d = th + crossing_down(th, period - th, tau1_ns * 1e3) - lag + cmp_down_ps + xor_cmp_down_ps;

      lo_out <= #(a * 1e-3) (dir_lo_rises != 0);
      lo_out <= #(b * 1e-3) (dir_lo_rises == 0);
      lo_out <= #(c * 1e-3) (dir_lo_rises != 0);
      lo_out <= #(d * 1e-3) (dir_lo_rises == 0);

      duty_pct = 100.0 * ((b - a) + (d - c)) / period;
      if (dir_lo_rises == 0) duty_pct = 100.0 - duty_pct;
      e_r_ps = (c - a) - period / 2.0;
      e_f_ps = (d - b) - period / 2.0;
      fin_suppression_db = 20.0 * $log10(harmonic(2, period, a, b, c, d) / 2.0
                                         / (harmonic(1, period, a, b, c, d) + 1e-12));
      h4_suppression_db = 20.0 * $log10(harmonic(2, period, a, b, c, d) / 2.0
                                        / (harmonic(4, period, a, b, c, d) / 4.0 + 1e-12));
    end
    if (dir_lo_rises == 0 && !started) lo_out = 1'b1;
    last_period = (started && (last_period == 0.0 || period <= 2.0 * last_period)) ? period : 0.0;
    started = 1'b1;
    last_rise = $realtime;
  end

  insdbl_div8_model input_prescaler (.clk(lo_in), .en(test_en), .q(clk_in8));
  insdbl_div8_model output_prescaler (.clk(lo_out), .en(test_en), .q(clk_out8));

endmodule

// Divide by 8 while en is high. The enable latch passes en only while clk is low, so en rising with the
// clock high makes no edge; en low clears the stages at once.
module insdbl_div8_model (
    input  logic clk,
    input  logic en,
    output logic q
);

  logic       enl;
  logic [2:0] stages;

  always_latch begin
    if (!en) enl = 1'b0;
    else if (!clk) enl = 1'b1;
  end

  always @(posedge clk or negedge enl) begin
    if (!enl) stages <= 3'd0;
    else stages <= stages + 3'd1;
  end

  assign q = stages[2];

endmodule
