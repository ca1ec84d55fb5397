insdbl paths: stage delays of the comparator path and the direct path, and their difference
* The whole macro from the 50 ohm sine, as in the doubler bench, run 120 ns. Each delay is the mean over
* ten input periods near the end of the run, both edge directions, node crossing to node crossing:
*   comparator path: sq_int (VDD/2) -> tri (its mean) -> g2 against ref -> cg (its mean) -> co -> cmp
*                    -> ct, cb (VDD/2)
*   direct path:     sq_dir (VDD/2) -> dd (the true chain's output) -> dt, db (VDD/2)
* d_tri_ps is the triangle's crossing after sq_int and d_ref_ps the g2 = ref crossing after that;
* d_cmp_ps is cmp after the g2 = ref crossing (the comparator's own delay); cmp_minus_dir_ps is ct after
* the g2 = ref crossing less dt after sq_dir, the difference the direct path must hold over the corners;
* duty_pct is lo_out's.
.param vin_pp=0.3 fin=6.6e8
.include ../cells/insdbl_top.spice

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
ibias vdd ibias 20u
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f

.ic v(xtop.xin.g)={vdd/2} v(xtop.bufo)={vdd/2} v(xtop.xcore.tri)={vdd/2}
* KLU: a third faster than Sparse 1.3 on the extracted core, same figures.
.options klu
.tran 1p 120n 0 4p
.csparam fin_c={fin}
.save v(xtop.xcore.sq_int) v(xtop.xcore.tri) v(xtop.xcore.xcmp.g2) v(xtop.xcore.xcmp.ref)
+ v(xtop.xcore.xcmp.cg) v(xtop.xcore.xcmp.co) v(xtop.xcore.cmp) v(xtop.xcore.xxor.ct) v(xtop.xcore.xxor.cb)
+ v(xtop.xcore.sq_dir) v(xtop.xcore.xxor.dd) v(xtop.xcore.xxor.dt) v(xtop.xcore.xxor.db) v(lo_out) v(vdd)
.control
run
let per = 1/fin_c
let t0 = 120e-9 - 11*per
let vh = v(vdd)[0]/2

* stage waveforms about their crossing levels
meas tran tri_mean avg v(xtop.xcore.tri) from=$&t0 to=120n
meas tran cg_mean avg v(xtop.xcore.xcmp.cg) from=$&t0 to=120n
let s_int = v(xtop.xcore.sq_int) - vh
let s_tri = v(xtop.xcore.tri) - tri_mean
let s_gr = v(xtop.xcore.xcmp.g2) - v(xtop.xcore.xcmp.ref)
let s_cg = v(xtop.xcore.xcmp.cg) - cg_mean
let s_co = v(xtop.xcore.xcmp.co) - vh
let s_cmp = v(xtop.xcore.cmp) - vh
let s_ct = v(xtop.xcore.xxor.ct) - vh
let s_cb = v(xtop.xcore.xxor.cb) - vh
let s_dir = v(xtop.xcore.sq_dir) - vh
let s_dd = v(xtop.xcore.xxor.dd) - vh
let s_dt = v(xtop.xcore.xxor.dt) - vh
let s_db = v(xtop.xcore.xxor.db) - vh

* each delay: the next crossing of the later node, either way, after the earlier one's, from 20 starting
* points half a period apart so that both edge directions count equally
let k = 0
while k lt 20
  let ta = t0 - per + k*per/2
  meas tran xa when s_int=0 cross=1 from=$&ta
  meas tran xb when s_tri=0 cross=1 from=$&xa
  meas tran xc when s_gr=0 cross=1 from=$&xa
  meas tran xd when s_cg=0 cross=1 from=$&xc
  meas tran xe when s_co=0 cross=1 from=$&xc
  meas tran xf when s_cmp=0 cross=1 from=$&xc
  meas tran xg when s_ct=0 cross=1 from=$&xf
  meas tran xh when s_cb=0 cross=1 from=$&xf
  meas tran ya when s_dir=0 cross=1 from=$&ta
  meas tran yb when s_dd=0 cross=1 from=$&ya
  meas tran yc when s_dt=0 cross=1 from=$&yb
  meas tran yd when s_db=0 cross=1 from=$&yb
  if k eq 0
    let a_tri = xb - xa
    let a_gr = xc - xb
    let a_cg = xd - xc
    let a_co = xe - xc
    let a_cmp = xf - xc
    let a_ct = xg - xf
    let a_cb = xh - xf
    let a_ctint = xg - xc
    let a_dd = yb - ya
    let a_dt = yc - yb
    let a_db = yd - yb
    let a_dtdir = yc - ya
  else
    let a_tri = a_tri + xb - xa
    let a_gr = a_gr + xc - xb
    let a_cg = a_cg + xd - xc
    let a_co = a_co + xe - xc
    let a_cmp = a_cmp + xf - xc
    let a_ct = a_ct + xg - xf
    let a_cb = a_cb + xh - xf
    let a_ctint = a_ctint + xg - xc
    let a_dd = a_dd + yb - ya
    let a_dt = a_dt + yc - yb
    let a_db = a_db + yd - yb
    let a_dtdir = a_dtdir + yc - ya
  end
  let k = k + 1
end

let d_tri_ps = 5e10*a_tri
let d_ref_ps = 5e10*a_gr
let d_cg_ps = 5e10*a_cg
let d_co_ps = 5e10*a_co
let d_cmp_ps = 5e10*a_cmp
let d_ct_ps = 5e10*a_ct
let d_cb_ps = 5e10*a_cb
let d_dd_ps = 5e10*a_dd
let d_dt_ps = 5e10*a_dt
let d_db_ps = 5e10*a_db
let cmp_minus_dir_ps = 5e10*(a_ctint - a_dtdir)
meas tran lo_hi when v(lo_out)=$&vh rise=1 from=$&t0
meas tran lo_lo when v(lo_out)=$&vh fall=1 from=$&lo_hi
meas tran lo_hi2 when v(lo_out)=$&vh rise=1 from=$&lo_lo
let duty_pct = 100*(lo_lo - lo_hi)/(lo_hi2 - lo_hi)
echo "d_tri_ps = $&d_tri_ps"
echo "d_ref_ps = $&d_ref_ps"
echo "d_cg_ps = $&d_cg_ps"
echo "d_co_ps = $&d_co_ps"
echo "d_cmp_ps = $&d_cmp_ps"
echo "d_ct_ps = $&d_ct_ps"
echo "d_cb_ps = $&d_cb_ps"
echo "d_dd_ps = $&d_dd_ps"
echo "d_dt_ps = $&d_dt_ps"
echo "d_db_ps = $&d_db_ps"
echo "cmp_minus_dir_ps = $&cmp_minus_dir_ps"
echo "duty_pct = $&duty_pct"
.endc
.end
