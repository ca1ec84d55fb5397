insdbl jitter: additive jitter, a .noise estimate at the deciding nodes
* An estimate from .noise (small-signal noise at a DC operating point at each
* stage's trip), not a periodic noise analysis: ngspice has none, and its
* devices are silent in transient.
* Prints rms_ps (the stages' contributions combined in rms), one figure per
* stage (jit_inbuf_ps, jit_cmpinv_ps, and the comparator's two estimates
* jit_cmpinv_co_ps, jit_cmpinv_cg_ps) and, for the record, the trip points
* (vm_*), the integrated noise (noise_*_mv) and the slopes (slope_*_mv_ps).
*
* Deciding stages:
*   inbuf:  the input stage's output xtop.bufo, crossing its trip point VM
*           (the squarer's first stage is the same cell and trips there);
*           the noise at bufo holds the stage's own and all before it.
*   cmpinv: the comparator's output inverter, input cg at its trip. Two
*           estimates, the larger one counts: at cg (noise at cg over the
*           slope at cg: the noise before the inverter, over its full band)
*           and at the inverter's output co (noise at co over the slope at
*           co: adds the inverter's own noise, and its band limits the rest).
* Operating point at the crossing: each self-biased stage rests at its trip
* (g = out = VM) with the sine off. The comparator's pair is held balanced as
* at each crossing: tri (and through R2 ref) at VDD/2 by a DC source behind a
* 1 GH inductor (open to the noise above a few Hz; see benches/loop.sp for
* why: with the sine off, tri rests near a rail and the pair is off).
* The hold is cut (1 Gohm in series) for the transient and closed (1 mohm)
* for the operating point and .noise; ref within 10 mV of VDD/2 shows that it
* reaches the comparator.
* Noise: output noise voltage integrated from 1 MHz to 10 GHz. The lower end
* leaves out wander slower than 1 us (about 540 input periods); the upper end
* is past both stages' own bandwidths, so their noise bandwidths are inside
* (tt, 0.3 Vpp, 540 MHz: the estimate at co and bufo gave 1.197 ps rms here,
* 1.196 from 10 MHz, 1.211 to 100 GHz).
* inbuf: all the noise at bufo (the stage's devices, Rf, and the 50 ohm
* source's, about 4% of the power, counted).
* cmpinv: at this operating point part of the squarer's chain sits in its
* linear range with a large gain, so the input stage's and squarer's noise
* reach co amplified (printed as noise_co_all_mv, for the record): in
* operation the squarer sits at a rail at each comparator decision, and the
* input stage's noise is counted once, at bufo. So the comparator's noise is
* the rms sum of the shares of the comparator's own devices (pair, mirror,
* tail and its bias diode, RL, R2, Rfo, both inverters), R1, and the
* squarer's R1 driver (xmin, xmip), which is on at each decision.
* Slope: from a 40 ns transient in this deck at the same vin_pp and fin (the
* doubler bench's start from .ic), dV/dt at the node's last rising and last
* falling crossing of its operating-point voltage; the smaller is used.
* Jitter of a stage = noise / slope; the stages' noise sources are disjoint,
* so rms_ps = sqrt(jit_inbuf_ps^2 + jit_cmpinv_ps^2).
* The sparse solver: ngspice refuses .noise under 'option KLU' ("Noise
* simulation is not (yet) supported"); '.options sparse' selects Sparse 1.3.
* The poly resistors make noise: Rf's and Rfo's shares (res_high_po, body and
* heads) are printed as rf_noise_uv and rfo_noise_uv, and a zero one, or a
* missing hold, prints an error line and no jitter figure.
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
* The hold of tri (cut during the transient).
vtri trih 0 {vdd/2}
ltri trih trih2 1g
rhold trih2 xtop.xcore.tri 1g
* Input reference for the comparator stage's .noise (no DC; AC only).
ico 0 xtop.xcore.xcmp.co dc 0 ac 1

.ic v(xtop.xin.g)={vdd/2} v(xtop.bufo)={vdd/2} v(xtop.xcore.tri)={vdd/2}
+ v(xtop.xcore.xcmp.ref)={vdd/2} v(xtop.xcore.xcmp.cg)={vdd/2}
.control
* 1. The trip points: operating point with the sine off and the hold closed.
* A hold that does not reach the comparator (a node name ngspice does not
* know makes a new floating node without an error) leaves ref away from
* VDD/2: then an error line and no figure.
alter rhold 1m
op
let vm_inbuf_v = v(xtop.bufo)
let vm_cmpinv_v = v(xtop.xcore.xcmp.co)
let vm_cg_v = v(xtop.xcore.xcmp.cg)
let vref = v(xtop.xcore.xcmp.ref)
let ok = abs(vref - v(vdd)/2) le 0.01
if ok eq 0
  echo "jitter: error: ref at $&vref V: the hold of tri does not reach the comparator"
end
echo "vm_inbuf_v = $&vm_inbuf_v"
echo "vm_cmpinv_v = $&vm_cmpinv_v"
* 2. The slopes: a short transient with the sine on and the hold cut.
alter rhold 1g
tran 1p 40n 0 4p
let d_in = deriv(v(xtop.bufo))
let d_cm = deriv(v(xtop.xcore.xcmp.co))
let d_cg = deriv(v(xtop.xcore.xcmp.cg))
meas tran s_in_r find d_in when v(xtop.bufo)=$&op1.vm_inbuf_v rise=last
meas tran s_in_f find d_in when v(xtop.bufo)=$&op1.vm_inbuf_v fall=last
meas tran s_cm_r find d_cm when v(xtop.xcore.xcmp.co)=$&op1.vm_cmpinv_v rise=last
meas tran s_cm_f find d_cm when v(xtop.xcore.xcmp.co)=$&op1.vm_cmpinv_v fall=last
meas tran s_cg_r find d_cg when v(xtop.xcore.xcmp.cg)=$&op1.vm_cg_v rise=last
meas tran s_cg_f find d_cg when v(xtop.xcore.xcmp.cg)=$&op1.vm_cg_v fall=last
let slope_inbuf_mv_ps = 1e-9*min(abs(s_in_r), abs(s_in_f))
let slope_cmpinv_mv_ps = 1e-9*min(abs(s_cm_r), abs(s_cm_f))
let slope_cg_mv_ps = 1e-9*min(abs(s_cg_r), abs(s_cg_f))
echo "slope_inbuf_mv_ps = $&slope_inbuf_mv_ps"
echo "slope_cmpinv_mv_ps = $&slope_cmpinv_mv_ps"
echo "slope_cg_mv_ps = $&slope_cg_mv_ps"
* 3. The noise, hold closed, 1 MHz to 10 GHz, with each device's share (the
* last argument asks for it): at bufo; at co and at cg (the listed shares).
alter rhold 1m
noise v(xtop.bufo) vsrc dec 20 1meg 10g 1
let noise_inbuf_mv = 1e3*onoise_total
let rf_noise_uv = 1e6*sqrt(onoise_total_r.xtop.xin.xrf.x0.rbody^2 + onoise_total_r.xtop.xin.xrf.x0.rhead^2)
echo "noise_inbuf_mv = $&noise_inbuf_mv"
echo "rf_noise_uv = $&rf_noise_uv"
noise v(xtop.xcore.xcmp.co) ico dec 20 1meg 10g 1
let nsq = 0
foreach dev onoise_total.m.xtop.xcore.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm3.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm4.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm5.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm6.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm7n.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm7p.msky130_fd_pr__pfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm7pl.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm8n.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm8p.msky130_fd_pr__pfet_01v8 onoise_total_r.xtop.xcore.xcmp.xr2.x0.rbody onoise_total_r.xtop.xcore.xcmp.xr2.x0.rhead onoise_total_r.xtop.xcore.xcmp.xrl.x0.rbody onoise_total_r.xtop.xcore.xcmp.xrl.x0.rhead onoise_total_r.xtop.xcore.xcmp.xrfo.x0.rbody onoise_total_r.xtop.xcore.xcmp.xrfo.x0.rhead onoise_total_r.xtop.xcore.xint.xr1.x0.rbody onoise_total_r.xtop.xcore.xint.xr1.x0.rhead onoise_total.m.xtop.xcore.xsq.xmin.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xsq.xmip.msky130_fd_pr__pfet_01v8
  let nsq = nsq + $dev^2
end
let noise_cmpinv_mv = 1e3*sqrt(nsq)
let noise_co_all_mv = 1e3*onoise_total
let rfo_noise_uv = 1e6*sqrt(onoise_total_r.xtop.xcore.xcmp.xrfo.x0.rbody^2 + onoise_total_r.xtop.xcore.xcmp.xrfo.x0.rhead^2)
echo "noise_cmpinv_mv = $&noise_cmpinv_mv"
echo "noise_co_all_mv = $&noise_co_all_mv"
echo "rfo_noise_uv = $&rfo_noise_uv"
noise v(xtop.xcore.xcmp.cg) ico dec 20 1meg 10g 1
let nsq = 0
foreach dev onoise_total.m.xtop.xcore.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm3.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm4.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm5.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm6.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm7n.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm7p.msky130_fd_pr__pfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm7pl.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xtop.xcore.xcmp.xm8n.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xcmp.xm8p.msky130_fd_pr__pfet_01v8 onoise_total_r.xtop.xcore.xcmp.xr2.x0.rbody onoise_total_r.xtop.xcore.xcmp.xr2.x0.rhead onoise_total_r.xtop.xcore.xcmp.xrl.x0.rbody onoise_total_r.xtop.xcore.xcmp.xrl.x0.rhead onoise_total_r.xtop.xcore.xcmp.xrfo.x0.rbody onoise_total_r.xtop.xcore.xcmp.xrfo.x0.rhead onoise_total_r.xtop.xcore.xint.xr1.x0.rbody onoise_total_r.xtop.xcore.xint.xr1.x0.rhead onoise_total.m.xtop.xcore.xsq.xmin.msky130_fd_pr__nfet_01v8 onoise_total.m.xtop.xcore.xsq.xmip.msky130_fd_pr__pfet_01v8
  let nsq = nsq + $dev^2
end
let noise_cg_mv = 1e3*sqrt(nsq)
echo "noise_cg_mv = $&noise_cg_mv"
* 4. Jitter: noise over slope at each stage; the comparator's is the larger of
* its two estimates (at co and at cg); combined in rms.
let jit_inbuf_ps = noise2.noise_inbuf_mv/tran1.slope_inbuf_mv_ps
let jit_cmpinv_co_ps = noise4.noise_cmpinv_mv/tran1.slope_cmpinv_mv_ps
let jit_cmpinv_cg_ps = noise_cg_mv/tran1.slope_cg_mv_ps
let jit_cmpinv_ps = jit_cmpinv_co_ps
if jit_cmpinv_cg_ps gt jit_cmpinv_co_ps
  let jit_cmpinv_ps = jit_cmpinv_cg_ps
end
let rms_ps = sqrt(jit_inbuf_ps^2 + jit_cmpinv_ps^2)
let rok = (noise2.rf_noise_uv gt 0)*(noise4.rfo_noise_uv gt 0)
if rok eq 0
  echo "jitter: error: a poly resistor makes no noise in .noise"
end
if op1.ok*rok eq 1
  echo "jit_inbuf_ps = $&jit_inbuf_ps"
  echo "jit_cmpinv_co_ps = $&jit_cmpinv_co_ps"
  echo "jit_cmpinv_cg_ps = $&jit_cmpinv_cg_ps"
  echo "jit_cmpinv_ps = $&jit_cmpinv_ps"
  echo "rms_ps = $&rms_ps"
end
.endc
.end
