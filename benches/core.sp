insdbl core: the drawn core from the input stage into the 50 fF load, test logic idle
* Prints duty_pct, ratio, fin_suppression_db, h4_suppression_db, e_r_ps, e_f_ps and the settling
* figures (the harmonic extractor, the bench's post script, over two windows).
.param vin_pp=0.6 fin=6e8
.include ../cells/insdbl_inbuf.spice
.include ../cells/insdbl_core.spice
.include gated_prescaler.spice

* Supply; the load inverter has its own supply.
vdd vdd 0 {vdd}
vload vddl 0 {vdd}
* LO: a sine of vin_pp open-circuit behind 50 ohm, from the doubler bench's starting phase.
.param phase={360*(0.78 + 0.2e-9*fin)}
vsrc src 0 sin(0 {vin_pp/2} {fin} 0 0 {phase})
rsrc src rf_in 50
ibias vdd ibias 20u

xin vdd 0 rf_in bufo insdbl_inbuf
xcore vdd 0 bufo ibias lo_out sq_tap insdbl_core

* The core's other loads in the macro: both prescalers gated off, as their clock pins see them.
xdi vdd 0 sq_tap gated_prescaler
xdo vdd 0 lo_out gated_prescaler

* 50 fF gate load standing for the mixer LO buffer: N 10/0.15, P 22/0.15.
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58

* Slow nodes as in the doubler bench: Cc's gate node at the input stage's bias plus the sine's value at
* t = 0, the triangle at VDD/2 (about 50 mV under its running value at this phase); the level shift, the
* reference and the decision stage's gate from the operating point. The run is 140 ns, the two windows
* over its last 30 ns.
.ic v(xin.g)={vdd/2 + vin_pp/2*sin(phase*3.14159265/180)} v(xcore.tri)={vdd/2}

* Step ceiling 10 ps: the edges are placed by the truncation-error control, not by the ceiling.
* Against 4 ps it moves duty by up to 0.15 pp and fin suppression by up to 0.34 dB, in half to two
* thirds of the time (design notes 31).
.options klu
.tran 1p 140n 0 10p
.save v(lo_out)
.control
set wr_singlescale
set wr_vecnames
run
wrdata lo_out.txt v(lo_out)
.endc
.end
