insdbl comparator block bench: delay, rise - fall, dw and the reference ripple
* The triangle comes from the project's integrator, driven by a kit inverter
* sized like the squarer's integrator driver from a square with 30 ps edges;
* the comparator's output is loaded by the XOR's input buffer (N 2, P 4.4).
* delay_ps: mean of the comparator's rising and falling delays, from the
* level-shifted triangle g2 crossing ref to cmp crossing VDD/2. rf_ps: rise
* minus fall delay.
* dw_ps: width difference of the pulses that the comparator's edges would
* make against ideal direct edges, i.e. the alternate-pulse error this block
* alone adds. ref_step_mv: ref's peak-to-peak ripple over one period, which
* holds the pair's kick as well as R2 C2's own ripple; tri_pp_mv the
* triangle's swing.
.param fin=6e8
.include ../cells/insdbl_integrator.spice
.include ../cells/insdbl_comparator.spice
vdd vdd 0 {vdd}
vsq sqs 0 pulse(0 {vdd} 0 30p 30p {0.5/fin-30p} {1/fin})
* Driver: N 16/0.15, P 44/0.15, the squarer's integrator driver; sqs drives it
* through a minimum inverter pair so its edge is a gate's, not a source's.
xd1n s1 sqs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd1p s1 sqs vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58
xd2n sq_int s1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xd2p sq_int s1 vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 as=12.76 ad=12.76 ps=88.58 pd=88.58
xint 0 sq_int tri insdbl_integrator
ibias vdd ibias 20u
xcmp vdd 0 tri ibias cmp insdbl_comparator
* Load: the XOR's splitter input, an inverter N 2/0.15, P 4/0.15 and a pass gate into another
xln ca cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlp ca cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgn cmp vdd cp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgp cmp 0 cp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn cb cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbp cb cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ic v(tri)={vdd/2}
.tran 1p 60n 0 2p
.save v(tri) v(xcmp.g2) v(xcmp.ref) v(cmp) v(sq_int) v(vdd)
.control
run
let tr = v(xcmp.g2) - v(xcmp.ref)
let half = v(cmp) - 0.5*v(vdd)
* rising crossing of g2 over ref, and the comparator's answer
meas tran tup when tr=0 rise=last
meas tran tdn when tr=0 fall=last
meas tran cup when half=0 fall=last
meas tran cdn when half=0 rise=last
meas tran ref_pp pp v(xcmp.ref) from=50n to=60n
meas tran tri_pp pp v(tri) from=50n to=60n
meas tran p1 when v(sq_int)=0.9 rise=5
meas tran p2 when v(sq_int)=0.9 rise=6
let per = p2 - p1
let dup = cup - tup
let ddn = cdn - tdn
if dup < 0
  let dup = dup + per
end
if ddn < 0
  let ddn = ddn + per
end
let delay_ps = 0.5e12*(dup+ddn)
let rf_ps = 1e12*(dup-ddn)
let dw_ps = abs(rf_ps)
let ref_step_mv = 1e3*ref_pp
let tri_mv = 1e3*tri_pp
echo "delay_ps = $&delay_ps"
echo "rf_ps = $&rf_ps"
echo "dw_ps = $&dw_ps"
echo "ref_step_mv = $&ref_step_mv"
echo "tri_pp_mv = $&tri_mv"
.endc
.end
