insdbl startup: cold start of the self-biased stages with the sine on
* Prints (from the post script scripts/settle.py) settle_inbuf_ns,
* settle_cmpinv_ns, settle_ns (the worse) and each stage's final bias.
* The supply ramps from 0 to {vdd} in 20 ns through its source, the bias
* reference ramps with it, the sine (vin_pp, fin) is on from t = 0, and no
* .ic is given: the operating point at t = 0 has every node at 0 V, a cold
* start. The whole insdbl_top with the doubler bench's loads.
* Each stage's bias is its gate node's mean over each input period:
* v(xtop.xin.g) (input stage) and v(xtop.xcore.xcmp.cg) (the comparator's
* output inverter). Settle time: from the supply's 90% crossing (18 ns) to
* the end of the last period whose mean is more than 10 mV from the final
* value (the mean of the last 8 periods); a stage still moving at the end
* prints the run's length after the crossing plus 1 ns (1003 ns), a fail.
* The run is 1020 ns, so that a settle time up to 1002 ns is seen and an
* unsettled stage's figure is past the 1000 ns row; the max step of 20 ps
* follows the biases, not the edges. The post script also fails a stage whose
* last 8 period means are out of the band or drift more than 2 mV from the 8
* before them. Length checked: at ss_cold, 1.2 Vpp, 540 MHz (the slowest
* condition), runs of 600 ns and 1500 ns gave settle_ns 265.3 and 267.2
* (about one period apart; final biases within 0.1 mV).
.param vin_pp=0.6 fin=6e8
.include ../cells/insdbl_top.spice

vdd vdd 0 pwl(0 0 20n {vdd})
vload vddl 0 pwl(0 0 20n {vdd})
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
* The 20 uA reference ramps with the supply.
ibias vdd ibias pwl(0 0 20n 20u)
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f

.tran 10p 1020n 0 20p
.save v(vdd) v(xtop.xin.g) v(xtop.xcore.xcmp.cg)
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) v(xtop.xin.g) v(xtop.xcore.xcmp.cg)
.endc
.end
