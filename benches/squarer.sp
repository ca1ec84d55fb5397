insdbl squarer block bench: duty of the squared input (DR-5)
* The input stage and the squarer from a 50 ohm sine, sq_int into the
* integrator, sq_dir into the XOR's direct-path inverter, sq_tap into a gate.
* The input stage's bias settles from its .ic for ~120 ns before the
* measured periods (80 to 90). Prints duty_pct (sq_int, mean over 10 periods), duty_err_ps (its high time
* minus T/2: the squared input's share of dw), dir_err_ps (the same for
* sq_dir) and bufo_pp (the input stage's output swing, V).
.param vin_pp=1.2 fin=6.6e8
.include ../cells/insdbl_inbuf.spice
.include ../cells/insdbl_squarer.spice
.include ../cells/insdbl_integrator.spice
vdd vdd 0 {vdd}
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
xin vdd 0 rf_in bufo insdbl_inbuf
xsq vdd 0 bufo sq_int sq_dir sq_tap insdbl_squarer
xint 0 sq_int tri insdbl_integrator
* sq_dir's load: the XOR's first direct-path inverter, N 2/0.15, P 5/0.15.
xln dl sq_dir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlp dl sq_dir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
ctap sq_tap 0 3f
.ic v(xin.g)={vdd/2} v(bufo)={vdd/2} v(tri)={vdd/2}
.tran 1p 150n 0 4p
.save v(sq_int) v(sq_dir) v(bufo) v(vdd)
.control
run
let vh = v(vdd)[0]/2
meas tran r1 when v(sq_int)=$&vh rise=80
meas tran f1 when v(sq_int)=$&vh fall=80
meas tran r2 when v(sq_int)=$&vh rise=90
meas tran d1 when v(sq_dir)=$&vh rise=80
meas tran e1 when v(sq_dir)=$&vh fall=80
meas tran d2 when v(sq_dir)=$&vh rise=90
meas tran bmax max v(bufo) from=130n to=150n
meas tran bmin min v(bufo) from=130n to=150n
let per = (r2 - r1)/10
let hi = f1 - r1
if hi < 0
  let hi = hi + per
end
let duty_pct = 100*hi/per
let duty_err_ps = 1e12*(hi - per/2)
let dper = (d2 - d1)/10
let dhi = e1 - d1
if dhi < 0
  let dhi = dhi + dper
end
let dir_err_ps = 1e12*(dhi - dper/2)
let bufo_pp = bmax - bmin
echo "duty_pct = $&duty_pct"
echo "duty_err_ps = $&duty_err_ps"
echo "dir_err_ps = $&dir_err_ps"
echo "bufo_pp = $&bufo_pp"
.endc
.end
