* insdbl_xor: direct path (splitter, two delay chains), cmp splitter, transmission-gate XOR and output buffer
.subckt insdbl_xor vdd vss dir cmp lo

* direct path
* The splitter stands in front of the delay, on sq_dir's fast edges, and each of its outputs drives its own
* chain of two delay stages. The XOR's rising edges are the direct path's: one comes from each chain, and both
* by the same transitions (splitter output falling, first stage's pfet, second stage's lvt nfet, output
* inverter's pfet), so the stages' rise-fall difference, which moves with supply and temperature, drops out of
* the alternate edges' spacing, and no splitter sits on a slow ramp.
* Front splitter: true side through two inverters, complement through a pass gate held on and one inverter.
* The first inverter's 6.4 um pfet against the pass gate's 1.75 / 3.5 um brings the edge after sq_dir falls
* 5 ps ahead of the one after it rises at tt (2 to 12 ps over the supply-temperature crossings), which
* balances the squared input's duty error between 0.3 Vpp (negative) and 1.2 Vpp (positive).
XMfan fa dir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfap fa dir vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 as=1.856 ad=1.856 ps=13.38 pd=13.38
XMfgn dir vdd fp vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
XMfgp dir vss fp vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
* N 6 / P 15 drive a chain's first stage (about 70 fF of gates) with edges of the squarer's direct driver's kind.
XMftn ft fa vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMftp ft fa vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMfcn fc fp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMfcp fc fp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58

* Delay chains, one from ft (l1, dd) and one from fc (k1, kd), drawn alike. Each is two stages, each stage two
* units of the comparator's i2 cell driving a MIM capacitor of the integrator's kind. The comparator's delay is
* a slow ramp through self-biased lvt-mix stages and follows process, temperature and the passives as well as
* the supply. With the capacitor most of each stage's load, these stages follow the same terms, where
* rail-driven standard-Vt inverters follow mostly the supply (scripts/direct_table.py). Two units a stage halve
* the spread that each device's current mismatch puts into a chain's delay. 7.45 x 7.45 um centres the duty over
* the corners.
XMl1a l1 ft vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=10 as=0.87 ad=0.725 ps=9.48 pd=7.9
XMl1b l1 ft vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMl1c l1 ft vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=10 as=2.61 ad=2.175 ps=21.48 pd=17.9
XCl1 l1 vss sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 mult=1
* The second stage's input is the first one's slow ramp, on which its standard-Vt nfet turns on late; fourteen
* lvt fingers in place of ten speed its fall, the transition that the XOR's rising edges take.
XMl2a dd l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=14 as=1.16 ad=1.015 ps=12.64 pd=11.06
XMl2b dd l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMl2c dd l1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=10 as=2.61 ad=2.175 ps=21.48 pd=17.9
XCl2 dd vss sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 mult=1
XMk1a k1 fc vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=10 as=0.87 ad=0.725 ps=9.48 pd=7.9
XMk1b k1 fc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMk1c k1 fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=10 as=2.61 ad=2.175 ps=21.48 pd=17.9
XCk1 k1 vss sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 mult=1
XMk2a kd k1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=14 as=1.16 ad=1.015 ps=12.64 pd=11.06
XMk2b kd k1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMk2c kd k1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=10 as=2.61 ad=2.175 ps=21.48 pd=17.9
XCk2 kd vss sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 mult=1

* Output inverters on the chains' slow ramps, N 3 / P 7.5 as the cmp splitter's: db from dd, dt from kd. Both
* trip on a falling ramp for the XOR's rising edges, so their trip point moves both alike.
XMdbn db dd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMdbp db dd vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMdtn dt kd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMdtp dt kd vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58

* splitter on cmp
* True side through two inverters, complement through a pass gate held on and one inverter: both outputs
* come from equal inverters at equal depth. Output inverters N 3 / P 7.5 and first pfet 5 um, sized on the
* extracted core, whose wiring loads the splitter more than the schematic did.
XMcan ca cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcap ca cmp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMcgn cmp vdd cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcgp cmp vss cp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMctn ct ca vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMctp ct ca vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMcbn cb cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMcbp cb cp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58

* transmission-gate XOR, x = ct ? dt : db
XMt1n dt ct x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMt1p dt cb x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMt2n db cb x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMt2p db ct x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output buffer into 50 fF and the output prescaler's gate
XMo1n xo x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMo1p xo x vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMon lo xo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMop lo xo vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
.ends insdbl_xor
