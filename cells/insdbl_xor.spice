* insdbl_xor: direct path, equal-depth splitters, transmission-gate XOR and output buffer
.subckt insdbl_xor vdd vss dir cmp lo

* direct path
* Two stages, each two units of the comparator's i2 cell driving a MIM capacitor of the integrator's kind.
* The comparator's delay is a slow ramp through self-biased lvt-mix stages and follows process, temperature
* and the passives as well as the supply. With the capacitor most of each stage's load, these stages follow
* the same terms, where rail-driven standard-Vt inverters follow mostly the supply (scripts/direct_table.py).
* Two units a stage halve the spread that each device's current mismatch puts between its rise and fall.
* 8.9 x 8.9 um centres the duty over the corners.
XMl1a l1 dir vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=10 as=0.87 ad=0.725 ps=9.48 pd=7.9
XMl1b l1 dir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMl1c l1 dir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=10 as=2.61 ad=2.175 ps=21.48 pd=17.9
XCl1 l1 vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9 mult=1
* The second stage's input is the first one's slow ramp, on which its standard-Vt nfet turns on late; fourteen
* lvt fingers in place of ten bring its fall level with its rise.
XMl2a dd l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=14 as=1.16 ad=1.015 ps=12.64 pd=11.06
XMl2b dd l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMl2c dd l1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=10 as=2.61 ad=2.175 ps=21.48 pd=17.9
XCl2 dd vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9 mult=1

* splitter on cmp
* True side through two inverters, complement through a pass gate held on and one inverter: both outputs
* come from equal inverters at equal depth. The two splitters are identical so that their residual skews
* cancel in the XOR. Output inverters N 3 / P 7.5 and first pfets 5 um, sized on the extracted core, whose
* wiring loads the splitters more than the schematic did.
XMcan ca cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcap ca cmp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMcgn cmp vdd cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcgp cmp vss cp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMctn ct ca vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMctp ct ca vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMcbn cb cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMcbp cb cp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58

* splitter on dd, a copy of the one on cmp
XMdan da dd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdap da dd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMdgn dd vdd dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdgp dd vss dp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMdtn dt da vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMdtp dt da vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMdbn db dp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMdbp db dp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58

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
