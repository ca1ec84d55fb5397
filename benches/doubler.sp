insdbl doubler: the macro from a 50 ohm sine into a 50 fF load inverter, test logic idle
* Prints ratio, duty_pct, fin_suppression_db, h4_suppression_db, e_r_ps, e_f_ps and the settling
* figures (the harmonic extractor, the bench's post script, over two windows) and supply_mw (here).
.param vin_pp=0.6 fin=6e8
* Run length; a configuration whose rows need no settling figures may set it shorter per corner.
.param tstop=140n
.include ../cells/insdbl_top.spice

* Supply; the load inverter has its own supply so that only the macro's
* currents are counted (the 20 uA reference is drawn from vdd too).
vdd vdd 0 {vdd}
vload vddl 0 {vdd}
* LO: a sine of vin_pp open-circuit behind 50 ohm.
* The sine starts where the input has been below the input stage's bias for a while and the squared
* input has already fallen (about 0.55 of a period after the squared input's rising edge): there the
* operating point agrees with the running circuit, whose squarer lags its input by about a third of a
* period, so the start kicks the slow nodes least.
.param phase={360*(0.78 + 0.2e-9*fin)}
vsrc src 0 sin(0 {vin_pp/2} {fin} 0 0 {phase})
rsrc src rf_in 50
* Bias reference: 20 uA from vdd, sunk by the macro.
ibias vdd ibias 20u
* Test logic idle: test_en held low, prescalers gated.
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top
* 50 fF gate load standing for the mixer LO buffer: N 10/0.15, P 22/0.15
* (gate area 4.8 um2; ~50 fF with overlaps at 1.8 V).
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
* Loads of the prescaler outputs: one digital input each.
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f

* Slow nodes: Cc's gate node at the input stage's bias plus the sine's value at t = 0, and the triangle at
* VDD/2, about 50 mV under its running value at this phase (near its top; tt and ss_cold, 0.3 Vpp, 0.66
* GHz); the level shift, the reference and the decision stage's gate from the operating point. What is
* left settles with the input stage's and the decision stage's bias loops (15 to 60 ns), so the run is
* 140 ns and the extractor compares two windows over its last 30 ns.
.ic v(xtop.xin.g)={vdd/2 + vin_pp/2*sin(phase*3.14159265/180)} v(xtop.xcore.tri)={vdd/2}

* KLU: a third faster than Sparse 1.3 on the extracted core, same figures.
.options klu
* Step ceiling 10 ps: the edges are placed by the truncation-error control, not by the ceiling.
* Against 4 ps it moves duty by up to 0.15 pp and fin suppression by up to 0.34 dB, in half to two
* thirds of the time (design notes 31).
.tran 1p {tstop} 0 10p
.csparam fin_c={fin}
.csparam tstop_c={tstop}
.save v(lo_out) i(vdd) v(vdd)
.control
set wr_singlescale
set wr_vecnames
run
* Supply power over the whole input periods that fit in the last 40 ns (21 at
* 0.54 GHz, 26 at 0.66 GHz), every current from vdd, the 20 uA reference
* included.
let t_from = tstop_c - floor(40e-9*fin_c)/fin_c
meas tran iavg avg i(vdd) from=$&t_from to=$&tstop_c
meas tran vavg avg v(vdd) from=$&t_from to=$&tstop_c
let supply_mw = -1000*iavg*vavg
echo "supply_mw = $&supply_mw"
wrdata lo_out.txt v(lo_out)
.endc
.end
