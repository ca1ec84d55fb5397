insdbl startup: cold start of the self-biased stages with the sine on
* No .ic: the run starts with every node at 0 V and the supply, the bias
* reference and the sine come up together. scripts/settle.py judges each
* stage's bias from the vectors written at the end, one a stage, named as
* the figures are.
* The run is 1020 ns, so a settle time up to 1002 ns after the supply's 90%
* crossing is seen and an unsettled stage's figure (1003 ns) is past the row.
* Length checked at ss_cold, 1.2 Vpp, 540 MHz (the slowest condition): runs
* of 600 ns and 1500 ns gave settle_ns 265.3 and 267.2.
* The self-biased stages with their loads, not the whole macro: the input stage, the squarer, the
* integrator and the comparator, each loaded as in the core (the direct path's first inverter on sq_dir,
* the splitter's inputs on cmp). The XOR and the prescalers hold no self-biased stage, and leaving them
* out keeps a 1 us run of the extracted macro (about 25 CPU-minutes) out of CI.
.param vin_pp=0.6 fin=6e8
.include ../cells/insdbl_inbuf.spice
.include ../cells/insdbl_squarer.spice
.include ../cells/insdbl_integrator.spice
.include ../cells/insdbl_comparator.spice

vdd vdd 0 pwl(0 0 20n {vdd})
vload vddl 0 pwl(0 0 20n {vdd})
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src rf_in 50
ibias vdd ibias pwl(0 0 20n 20u)
xin vdd 0 rf_in bufo insdbl_inbuf
xsq vdd 0 bufo sq_int sq_dir sq_tap insdbl_squarer
xint 0 sq_int tri insdbl_integrator
xcmp vdd 0 tri ibias cmp insdbl_comparator

* loads as in the core
xdn l1 sq_dir 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xdp l1 sq_dir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cl1 l1 0 5f
ctap sq_tap 0 4f
xcn ca cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcp ca cmp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xgn cmp vdd cp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgp cmp 0 cp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cca ca 0 6f
ccp cp 0 6f

* The max step of 20 ps follows the biases, not the edges.
.options klu
.tran 10p 1020n 0 20p

.control
* probed gate nodes: the input stage and the comparator's output inverter
set node_inbuf = xin.g
set node_cmpinv = xcmp.cg

save v(vdd) v($node_inbuf) v($node_cmpinv)
run
let inbuf = v($node_inbuf)
let cmpinv = v($node_cmpinv)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) inbuf cmpinv
.endc
.end
