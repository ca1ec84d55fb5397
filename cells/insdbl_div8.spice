* insdbl_div8: divide-by-8 prescaler, for the self-test's two clock domains (lo_out and sq_tap).

.subckt insdbl_div8 vdd vss clk en q

* --- en inverter (a slow pin: minimum devices) ---
XMen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* --- enable latch (clock gating): enl follows en high only while clk is low, and falls at once with en.
* Without it, en rising while clk is held high (a dead input leaves the Schmitt tap at either level)
* made a clock edge by itself and q rose once (self-test bench, dead input: one clk_in8 edge after
* test_en). Pull-up: two series 2/0.15 pfets (gates en_n and clk: on while en is high and clk low),
* strong enough to set enl within one 290 ps low phase at 1.72 GHz, ss_cold (0.84 um ones with a 1 um
* keeper never set it: the keeper undid each phase's charge); pull-down: a 0.42/0.15 nfet on en_n
* (clears with en). A weak keeper holds enl while clk is high against leakage: a minimum inverter and a
* 0.42/4 feedback inverter. clk sees one more 2 um pfet gate (about 2.5 fF). No path conducts with en
* low. ---
XMl_p1 lx en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMl_p2 enl clk lx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMl_n enl en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMk_n enlb enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMk_p enlb enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMk_fn enl enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMk_fp enl enlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* --- input gate: NAND(clk, enl); clk on the output-side nfet so that, with en low, the internal node only
* follows clk through the clk device and no path to vss exists (enl is the latched en). Small: it is lo_out's only load besides
* its 50 fF. Two series 0.84 um nfets pull down like one 0.42 um device into about 4 fF (the clock inverter):
* inv_delay.csv ss_cold Wn = 0.5, 5 fF: tpHL 60 ps, well inside the 290 ps half-period at 1.72 GHz. ---
XMg_nc ckn clk gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_ne gx enl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_pc ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg_pe ckn enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* --- clock inverter: drives the first stage's four clocked gates (4 um, about 6 fF plus wire):
* inv_delay.csv ss_cold Wn = 1, Wp/Wn 3.5 -> 2.5 here (edges only, no trip-point duty), 5 fF: tpLH 39 ps,
* tpHL 40 ps ---
XMc_n ck1 ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMc_p ck1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* --- three divide-by-2 stages ---
Xs1 vdd vss ck1 en_n o1 insdbl_div8_tspc
Xs2 vdd vss o1 en_n o2 insdbl_div8_tspc
Xs3 vdd vss o2 en_n o3 insdbl_div8_tspc

* --- output buffer: o3 is a dynamic node while its clock is low, so a small first inverter isolates it
* (inv_delay.csv tt Wn = 0.5, 5 fF: 35/45 ps); the second drives q's few fF of logic input and wire
* (inv_delay.csv ss_cold Wn = 1, 20 fF: under 80 ps; q toggles at 215 MHz at most) ---
XMb1_n ob o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMb1_p ob o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_n q ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_p q ob vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* Estimated wire loads (until the block is drawn), by fan-out and length in a cell about 40 um long.
* en_n runs the cell's length to the latch and the three stages' resets; each stage output reaches its
* own D, its keepers and the next stage's five clocked gates.
Cw_clk clk vss 1f
Cw_en en vss 1f
Cw_en_n en_n vss 3f
Cw_enl enl vss 1f
Cw_enlb enlb vss 0.5f
Cw_ckn ckn vss 1f
Cw_ck1 ck1 vss 2f
Cw_o1 o1 vss 2f
Cw_o2 o2 vss 2f
Cw_o3 o3 vss 1.5f
Cw_ob ob vss 0.5f
Cw_q q vss 1f

.ends insdbl_div8


* One TSPC divide-by-2 stage: rising-edge flip-flop with out = not(D) fed back to D. rst (high) forces out low;
* it is on only while the clock is held low, when out's pfet is off (B precharged high), so it fights nothing.
* Each stage drives its own D (about 2 fF), its keepers (about 3 fF) and the next stage's five clocked gates
* (about 6.5 fF): the output stage is sized like the clock inverter. The first stage's loop (clock edge -> B ->
* out -> D -> A) must settle within half an input period: 290 ps at 1.72 GHz.
*
* Keepers. A clock held at either level leaves one node class floating (the dead-input case: clk stopped high
* by the input Schmitt trigger, or low): with ck high, A (always 0 once M3 or the keeper has pulled it down:
* A = out after the edge) floats when out = 0, and B floats at either level (M4 and the evaluation stack both
* off); with ck low, out floats (M7 off since B is precharged, M8 off). Left alone at ff_hot the off 0.15 um
* pfets leak A and B up (gmid.csv ff_hot pfet L = 0.15, |Vgs| = 0.2 V: 40 nA/um; the idle current gives
* about 46 nA/um at |Vds| = 1.98 V) and the stage oscillates by itself. Each keeper below holds its node with
* about 4 uA or more at ff_hot (table estimates below), over 30 times the worst leakage into it (at most 2.5 um
* of 0.15 um pfet, about 0.12 uA), and either never opposes a clocked device, or opposes it with under 2% of
* its current at ss_cold, or dips a node that is meant to stay by an estimated 0.1 V, so the speed is kept.
.subckt insdbl_div8_tspc vdd vss ck rst out
* p-latch: A = not(D) while ck is low, held while ck is high. Two 1.5 um pfets in series pull up like one of
* 0.75 um into M5's gate (about 2 fF with the keeper inverter): inv_delay.csv ss_cold Wn = 0.5 (Wp 1.75),
* 5 fF: tpLH 55 ps. M3 only discharges A while out is high: minimum width, least load on out.
XM1 n1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM3 a out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* A's keeper (ck high, A low): a half latch, ab = not(A), and a pull-down gated by ab and by ck. It is on only
* while ck is high and A is already low, so it never opposes M1-M2 (ck low) nor delays the evaluation (A high
* at the edge keeps it off); its strength does not set speed: minimum 0.42/0.15 nfets (gmid.csv ss_cold nfet
* L = 0.15 at 1.2 V: 112 uA/um, two in series about 20 uA, far above A's leakage). The inverter's pfet has
* L = 0.5: it is off with VDD across it while en is low (A = 1), and a 0.5 um pfet leaks 2e4 times less than
* a 0.15 um one (gmid.csv ff_hot pfet |Vgs| = 0.2: 2.0 pA/um against 40 nA/um); its 9.6 uA/um (ff_hot, L = 0.5,
* 1.2 V) still lifts ab within about 1 ns, and the keeper is needed only over leakage's microseconds.
XMka_n ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMka_p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMka1 a ab nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMka2 nk ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* n-stage: B precharged high while ck is low, B = not(A) when ck rises; M5 and M6 in series discharge B's
* 5 fF (M7, M9, keepers) like a 0.5 um nfet: inv_delay.csv ss_cold Wn = 0.5, 5 fF: tpHL 60 ps
XM4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM5 b a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* B's keeper (ck high): a weak inverter from out back to B (out = not(B) while ck is high, so the loop is a latch).
* High side: pfet 0.42/0.5, gate out. It opposes M5-M6 only while B falls at an edge, until out rises:
* gmid.csv ss_cold pfet L = 0.5, 1.2 V: 2.0 uA/um, 0.9 uA, under 2% of the stack's 50 uA; at ff_hot 9.6 uA/um,
* 4 uA against M5's leakage (nfet, A held at 0 by its keeper: gmid.csv ff_hot nfet L = 0.15, 0.2 V: 0.6 nA/um).
* Low side: nfet gate out in series with an always-on 0.42/4 nfet that limits its current, to n2 so that M6
* gates it and it never opposes M4's precharge. At an edge where B must stay high and out falls from 1, it
* draws from B until out has fallen (about 80 ps at ss_cold): gmid.csv ss_cold nfet L = 1, 1.2 V: 38 uA/um,
* so about 4 uA at L = 4 and 0.42 um, an estimated 0.1 V dip on B's 5 fF; at ff_hot the same about 5 uA, 20x M4's leakage
* (1 um of 0.15 um pfet, about 50 nA). The long device's gate is on vdd: no load on out or ck.
XMkbp b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMkbn b out nkb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMkbl nkb vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output stage: out = not(B) while ck is high, held while ck is low; the clock inverter's size (about 11 fF of
* load: own D, keepers and the next clock): inv_delay.csv ss_cold Wn = 1, 5 fF: 39/40 ps, 20 fF: 76/78 ps
XM7 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XM8 out ck n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM9 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* out's keeper (ck low): a minimum inverter ob = not(out) and a weak feedback inverter back onto out.
* Pull-up: pfet 0.42/0.5, gate ob: it opposes M8-M9 when out falls, with 0.9 uA at ss_cold against about
* 50 uA (gmid.csv as for B's pfet); at ff_hot 4 uA against the off nfets on out (M8, Mr, XMkon: 1.8 um,
* about 1 nA). Its 0.5 um length also keeps its leakage out of idle_ua (off with VDD across while en is low).
* Pull-down: nfet 0.42/0.15, gate ob, to n3: M9 connects it to vss only while B is high, which is out = 0
* both while ck is low (B precharged) and while ck is high, so it never opposes M7 (B low: M9 off); about
* 20 uA (two 0.15 um nfets in series) against M7's leakage (2.5 um of 0.15 um pfet, about 0.12 uA).
XMko_n ob out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMko_p ob out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMkop out ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMkon out ob n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* idle reset: out low while en is low (the out keeper then holds 0 too: ob = 1)
XMr out rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Estimated wire loads (until the block is drawn): A and B each reach four or five gates and drains
* inside the stage; the keepers' own nodes are short. out's wire is counted at the parent.
Cw_a a vss 1f
Cw_b b vss 1f
Cw_ab ab vss 0.5f
Cw_ob ob vss 0.5f
.ends insdbl_div8_tspc
