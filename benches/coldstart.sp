insdbl coldstart: the doubler bench from its own operating point, without .ic
* The doubler bench (benches/doubler.sp) but for two changes. There is no .ic,
* so the run starts from the DC operating point with the sine at 0 V, where
* the squarer rests at a rail and tri and ref start near it. The run is
* 800 ns, some eight times the slowest mode of the level shift (Cx with the
* divider behind vb, about 95 ns), and the harmonic extractor compares two
* windows over its last 30 ns as the doubler bench does (post: harmonics.py
* --from 770e-9 --windows 2); supply power over the whole input periods in
* the last 40 ns. `make coldstart` runs both benches side by side.
.param vin_pp=0.6 fin=6e8
.include ../cells/insdbl_top.spice

* Supply; the load inverter has its own supply so that only the macro's
* currents are counted (the 20 uA reference is drawn from vdd too).
vdd vdd 0 {vdd}
vload vddl 0 {vdd}
* LO: a sine of vin_pp open-circuit behind 50 ohm.
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
* Bias reference: 20 uA from vdd, sunk by the macro.
ibias vdd ibias 20u
* Test logic idle: test_en held low, prescalers gated.
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top
* 50 fF gate load standing for the mixer LO buffer: N 10/0.15, P 22/0.15.
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
* Loads of the prescaler outputs: one digital input each.
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f

* Points are kept from 740 ns on only (tstart; the integration runs from 0).
* KLU: a third faster than Sparse 1.3 on the extracted core, same figures.
* Step ceiling 10 ps, as in the doubler bench.
.options klu
.tran 1p 800n 740n 10p
.csparam fin_c={fin}
.save v(lo_out) i(vdd) v(vdd)
.control
set wr_singlescale
set wr_vecnames
run
* supply power over the whole input periods in the last 40 ns, as the doubler bench
let t_from = 800e-9 - floor(40e-9*fin_c)/fin_c
meas tran iavg avg i(vdd) from=$&t_from to=800n
meas tran vavg avg v(vdd) from=$&t_from to=800n
let supply_mw = -1000*iavg*vavg
echo "supply_mw = $&supply_mw"
wrdata lo_out.txt v(lo_out)
.endc
.end
