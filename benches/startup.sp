insdbl startup: cold start of the self-biased stages with the sine on
* No .ic: the run starts with every node at 0 V and the supply, the bias
* reference and the sine come up together. scripts/settle.py judges each
* stage's bias from the vectors written at the end, one a stage, named as
* the figures are.
* The run is 1020 ns, so a settle time up to 1002 ns after the supply's 90%
* crossing is seen and an unsettled stage's figure (1003 ns) is past the row.
* Length checked at ss_cold, 1.2 Vpp, 540 MHz (the slowest condition): runs
* of 600 ns and 1500 ns gave settle_ns 265.3 and 267.2.
.param vin_pp=0.6 fin=6e8
.include ../cells/insdbl_top.spice

vdd vdd 0 pwl(0 0 20n {vdd})
vload vddl 0 pwl(0 0 20n {vdd})
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
ibias vdd ibias pwl(0 0 20n 20u)
vten test_en 0 0
xtop vdd 0 rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top

* doubler bench's loads
xln lo_b lo_out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlp lo_b lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58
cci8 clk_in8 0 2f
cco8 clk_out8 0 2f

* The max step of 20 ps follows the biases, not the edges.
.tran 10p 1020n 0 20p

.control
* probed gate nodes: the input stage and the comparator's output inverter
set node_inbuf = xtop.xin.g
set node_cmpinv = xtop.xcore.xcmp.cg

save v(vdd) v($node_inbuf) v($node_cmpinv)
run
let inbuf = v($node_inbuf)
let cmpinv = v($node_cmpinv)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) inbuf cmpinv
.endc
.end
