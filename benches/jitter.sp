insdbl jitter: additive jitter, a .noise estimate at the deciding nodes
* An estimate from .noise (small-signal noise at a DC operating point at each
* stage's trip), not a periodic noise analysis: ngspice has none, and its
* devices are silent in transient.
* Prints rms_ps (the stages combined in rms), one figure per stage
* (jit_inbuf_ps, jit_cmp_ps) and, for the record, the trip points, the
* integrated noise (noise_*_mv) and the slopes (slope_*_mv_ps).
*
* Deciding stages:
*   inbuf: the input stage's output xtop.bufo crossing its trip point; the
*          noise at bufo holds the stage's own and all before it.
*   cmp:   the comparator, decided at its AC-coupled gate cg: every noise
*          source from the integrator's driver to the decision inverter,
*          over the slope at cg. Its nodes carry the drawn core's extracted
*          names (xcmp_cg and so on), so the bench runs on the extracted core.
* Operating points: for inbuf, each self-biased stage at its trip with the
* sine off. For cmp, the pair held balanced as at each crossing (tri at
* VDD/2 by a DC source behind a 1 GH inductor, open to the noise above a few
* Hz), and the input stage's output held at 0 V the same way, so that the
* squarer sits at a rail as it does at each decision (left at its trip, its
* gain would carry the input stage's noise into tri a second time). Each hold
* is cut (1 Gohm in series) where it must not act.
* Noise: output noise voltage integrated from 1 MHz to 10 GHz.
* Slope: from a 40 ns transient in this deck with the sine on and both holds
* cut, dV/dt at the node's last rising and falling crossing of its
* operating-point voltage; the smaller is used.
* The sparse solver: ngspice refuses .noise under 'option KLU'.
* The input stage's Rf (res_high_po, schematic) must show noise; a zero share
* or a hold that does not reach the pair prints an error line and no figure.
.param vin_pp=0.3 fin=5.4e8
.include ../cells/insdbl_top.spice
.options sparse

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
vsrc src 0 dc 0 ac 1 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
ibias vdd ibias 20u
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f

* holds of tri and of the input stage's output
vtri trih 0 {vdd/2}
ltri trih trih2 1g
rhold trih2 xtop.xcore.tri 1g
vbh bufh 0 0
lbh bufh bufh2 1g
rbh bufh2 xtop.bufo 1g
* AC reference for the comparator's .noise (no DC)
ico 0 xtop.xcore.xcmp_co dc 0 ac 1

.ic v(xtop.xin.g)={vdd/2} v(xtop.bufo)={vdd/2} v(xtop.xcore.tri)={vdd/2}
.control
* 1. trip points, sine off, no hold
op
let vm_inbuf_v = v(xtop.bufo)
echo "vm_inbuf_v = $&vm_inbuf_v"
* 2. the comparator's point: both holds closed
alter rhold 1m
alter rbh 1m
op
let vm_cg_v = v(xtop.xcore.xcmp_cg)
let dref = v(xtop.xcore.xcmp_g2) - v(xtop.xcore.xcmp_ref)
let ok = (abs(dref) le 0.01)*(v(xtop.bufo) lt 0.1)
set hold_ok = "$&ok"
if ok eq 0
  echo "jitter: error: the holds do not reach the pair (g2 - ref = $&dref V)"
end
echo "vm_cg_v = $&vm_cg_v"
* 3. the slopes: sine on, holds cut
alter rhold 1g
alter rbh 1g
tran 1p 40n 0 4p
let d_in = deriv(v(xtop.bufo))
let d_cg = deriv(v(xtop.xcore.xcmp_cg))
meas tran s_in_r find d_in when v(xtop.bufo)=$&op1.vm_inbuf_v rise=last
meas tran s_in_f find d_in when v(xtop.bufo)=$&op1.vm_inbuf_v fall=last
meas tran s_cg_r find d_cg when v(xtop.xcore.xcmp_cg)=$&op2.vm_cg_v rise=last
meas tran s_cg_f find d_cg when v(xtop.xcore.xcmp_cg)=$&op2.vm_cg_v fall=last
let slope_inbuf_mv_ps = 1e-9*min(abs(s_in_r), abs(s_in_f))
let slope_cg_mv_ps = 1e-9*min(abs(s_cg_r), abs(s_cg_f))
echo "slope_inbuf_mv_ps = $&slope_inbuf_mv_ps"
echo "slope_cg_mv_ps = $&slope_cg_mv_ps"
set s_in = "$&slope_inbuf_mv_ps"
set s_cg = "$&slope_cg_mv_ps"
* 4. the noise, 1 MHz to 10 GHz: at bufo (no hold), at cg (both holds)
noise v(xtop.bufo) vsrc dec 20 1meg 10g 1
let noise_inbuf_mv = 1e3*onoise_total
let rf_noise_uv = 1e6*sqrt(onoise_total_r.xtop.xin.xrf.x0.rbody^2 + onoise_total_r.xtop.xin.xrf.x0.rhead^2)
echo "noise_inbuf_mv = $&noise_inbuf_mv"
echo "rf_noise_uv = $&rf_noise_uv"
set n_in = "$&noise_inbuf_mv"
set n_rf = "$&rf_noise_uv"
alter rhold 1m
alter rbh 1m
noise v(xtop.xcore.xcmp_cg) ico dec 20 1meg 10g
let noise_cmp_mv = 1e3*onoise_total
echo "noise_cmp_mv = $&noise_cmp_mv"
set n_cmp = "$&noise_cmp_mv"
* 5. jitter: noise over slope, the two stages combined in rms
* Figures of earlier analyses are carried in shell variables: each analysis opens a plot of its own.
let jit_inbuf_ps = $n_in/$s_in
let jit_cmp_ps = $n_cmp/$s_cg
let rms_ps = sqrt(jit_inbuf_ps^2 + jit_cmp_ps^2)
let rok = $n_rf gt 0
if rok eq 0
  echo "jitter: error: a poly resistor makes no noise in .noise"
end
if $hold_ok*rok eq 1
  echo "jit_inbuf_ps = $&jit_inbuf_ps"
  echo "jit_cmp_ps = $&jit_cmp_ps"
  echo "rms_ps = $&rms_ps"
end
.endc
.end
