* insdbl_xor: the matched-delay direct path, true/complement buffers on both
* inputs, a transmission-gate XOR and the output inverter.
* dir: the squarer's sq_dir; cmp: the comparator's output; lo: the doubled LO
* into 50 fF and the output prescaler's gate.
* lo = sq_int XOR (sq_int delayed by the comparator): high from each direct
* edge to the comparator's next edge. Both XOR inputs arrive inverted.
.subckt insdbl_xor vdd vss dir cmp lo
* Direct path: dir (in phase with sq_int) -> a delay line of three
* inverters -> copies of the comparator's output inverter (4 centred units in
* fingers, entry C-1.5-0.5-k4f)
* and of its second inverter (N 2, P 6), with the same loads. The odd delay
* line makes every copied stage switch in the same direction as its original
* at each input edge (co rises, cmp falls when sq_int rises), so their rise
* and fall errors cancel between the paths instead of adding.
* The delay line holds the part of the comparator's delay that no copy
* holds: its pair pole and its output inverter's lag on a slow ramp
* (comparator bench, about 188 ps at tt, against the ~40 ps that the RC terms
* leave for it). Inverters N 2/0.15, P 5/0.15 at fan-out 1 (entry D-N2P5-10f:
* 27 / 28 ps rise / fall at tt, 42 / 36 ps at ss_cold).
XMl1n l1 dir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMl1p l1 dir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMl2n l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMl2p l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMl3n l3 l2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMl3p l3 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMan da l3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 as=0.87 ad=0.58 ps=7.74 pd=5.16
XMap da l3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 as=1.305 ad=0.87 ps=10.74 pd=7.16
XMapl da l3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=4 as=0.435 ad=0.29 ps=4.74 pd=3.16
XMa2n dd da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMa2p dd da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Complement buffers, identical on both inputs: X -> Xb -> Xt.
* N 2/0.15, P 4.4/0.15 (entry D-N2P4.4-10f: 28.5 / 27.6 ps at tt, equal; at
* ss_cold 44.5 / 36.0 ps).
XMb1n db dd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb1p db dd vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMb2n dt db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb2p dt db vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMc1n cb cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMc1p cb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMc2n ct cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMc2p ct cb vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 as=1.276 ad=1.276 ps=9.38 pd=9.38
* Transmission-gate XOR: x = c ? db : dt = dd XOR c. N 2/0.15, P 4/0.15:
* ~1 kohm into the first output inverter's ~8 fF.
XMt1n db ct x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMt1p db cb x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMt2n dt cb x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMt2p dt ct x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Output buffer, two inverters: a light first stage on x, then N 5/0.15,
* P 11/0.15 into 50 fF plus the prescaler's gate (entry D-N5P11-60f:
* 20-80% rise 49 ps, fall 36 ps at tt).
* lo = x = XOR(sq_int, its comparator-delayed copy).
XMo1n xo x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMo1p xo x vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMon lo xo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMop lo xo vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
* Estimated wire loads (until the block is drawn).
Cw_da da vss 2f
Cw_dd dd vss 2f
Cw_x x vss 3f
Cw_xo xo vss 2f
Cw_lo lo vss 5f
.ends insdbl_xor
