insdbl model block run: the input stage and the extracted core as the macro has them, vb Vpp at fb
* Each block is measured at its own ports inside the core (model/model_bench.py reads blocks.txt).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fb=6e8 vb=0.3

.include ../benches/gated_prescaler.spice

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
.param phase={360*(0.78 + 0.2e-9*fb)}
vsrc src 0 sin(0 {vb/2} {fb} 0 0 {phase})
rsrc src rf_in 50
ibias vdd ibias 20u

xin vdd 0 rf_in bufo insdbl_inbuf
xcore vdd 0 bufo ibias lo_out sq_tap insdbl_core

xtap vdd 0 sq_tap gated_prescaler
xout vdd 0 lo_out gated_prescaler

* 50 fF gate load standing for the mixer LO buffer
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58

.ic v(xin.g)={vdd/2 + vb/2*sin(phase*3.14159265/180)} v(xcore.tri)={vdd/2}
.options klu
.tran 1p 100n 0 10p
.save v(xcore.sq_int) v(xcore.tri) v(xcore.xcmp_g2) v(xcore.xcmp_ref) v(xcore.cmp) v(xcore.xxor_dd) v(lo_out)
.control
set wr_singlescale
set wr_vecnames
run
wrdata blocks.txt v(xcore.sq_int) v(xcore.tri) v(xcore.xcmp_g2) v(xcore.xcmp_ref) v(xcore.cmp) v(xcore.xxor_dd) v(lo_out)
.endc
.end
