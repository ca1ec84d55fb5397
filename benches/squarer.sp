insdbl squarer block bench: duty and path delays of the squared input
* The input stage and the squarer from a 50 ohm sine, sq_int into the
* integrator, sq_dir into the direct path's front splitter, sq_tap into a
* gate. The bias settles from its .ic for 200 ns (at ss_cold and 1.2 Vpp a
* 150 ns start still read 3 ps off); every figure is a mean over the ten
* whole input periods that follow.
* duty_pct, duty_err_ps: sq_int's high time as a share of the period, and
* minus T/2 (the squared input's share of dw). dir_err_ps: the same for
* sq_dir. int_delay_ps, dir_delay_ps: from bufo crossing its own mean to
* sq_int (sq_dir) crossing VDD/2, mean of both edges; skew_ps = dir - int.
* bufo_pp: the input stage's output swing (V).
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
* sq_dir's load: the direct path's front splitter, each side into its last inverter and a 70 fF stand-in for
* a chain's first stage
xfan fa sq_dir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfap fa sq_dir vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 as=1.856 ad=1.856 ps=13.38 pd=13.38
xfgn sq_dir vdd fp 0 sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
xfgp sq_dir 0 fp vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
xftn ft fa 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xftp ft fa vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
xfcn fc fp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xfcp fc fp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
cft ft 0 70f
cfc fc 0 70f
ctap sq_tap 0 3f
.ic v(xin.g)={vdd/2} v(bufo)={vdd/2} v(tri)={vdd/2}
.tran 1p 230n 195n 2p
.save v(sq_int) v(sq_dir) v(bufo) v(vdd)
.control
run
let vh = v(vdd)[0]/2

* ten periods from the first sq_int rise after 200 ns
meas tran t0 when v(sq_int)=$&vh rise=1 td=200n
meas tran t10 when v(sq_int)=$&vh rise=11 td=200n
let per = (t10 - t0)/10
meas tran bmean avg v(bufo) from=$&t0 to=$&t10
meas tran bmax max v(bufo) from=$&t0 to=$&t10
meas tran bmin min v(bufo) from=$&t0 to=$&t10

* Each edge is paired with the bufo crossing that caused it: the last one
* within a period before it (every delay here is far under a period).
let hi_int = 0
let hi_dir = 0
let d_int = 0
let d_dir = 0
let tdir0 = t0 - per/2
let k = 1
while k le 10
  meas tran ri when v(sq_int)=$&vh rise=$&k td=200n
  meas tran fi when v(sq_int)=$&vh fall=1 td=$&ri
  meas tran rd when v(sq_dir)=$&vh rise=1 td=$&tdir0
  meas tran fd when v(sq_dir)=$&vh fall=1 td=$&rd
  let tbr = ri - per
  let tbf = fi - per
  let tbdr = rd - per
  let tbdf = fd - per
  meas tran bfi when v(bufo)=$&bmean fall=last from=$&tbr to=$&ri
  meas tran bri when v(bufo)=$&bmean rise=last from=$&tbf to=$&fi
  meas tran bfd when v(bufo)=$&bmean fall=last from=$&tbdr to=$&rd
  meas tran brd when v(bufo)=$&bmean rise=last from=$&tbdf to=$&fd
  let hi_int = hi_int + (fi - ri)
  let hi_dir = hi_dir + (fd - rd)
  let d_int = d_int + (ri - bfi) + (fi - bri)
  let d_dir = d_dir + (rd - bfd) + (fd - brd)
  let tdir0 = rd + per/2
  let k = k + 1
end

let duty_pct = 100*hi_int/(10*per)
let duty_err_ps = 1e12*(hi_int/10 - per/2)
let dir_err_ps = 1e12*(hi_dir/10 - per/2)
let int_delay_ps = 1e12*d_int/20
let dir_delay_ps = 1e12*d_dir/20
let skew_ps = dir_delay_ps - int_delay_ps
let bufo_pp = bmax - bmin
echo "duty_pct = $&duty_pct"
echo "duty_err_ps = $&duty_err_ps"
echo "dir_err_ps = $&dir_err_ps"
echo "int_delay_ps = $&int_delay_ps"
echo "dir_delay_ps = $&dir_delay_ps"
echo "skew_ps = $&skew_ps"
echo "bufo_pp = $&bufo_pp"
.endc
.end
