* insdbl_div8: divide-by-8 prescaler, for the self-test's two clock domains (lo_out and sq_tap).

.subckt insdbl_div8 vdd vss clk en q

* en inverter (a slow pin: minimum devices)
XMen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* enable latch
* enl follows en up only while clk is low and falls with en at once, so that en rising while clk is held
* high makes no clock edge. While en waits for clk to fall, enl floats low, and with the clock held high it
* floats high. The pull-up has L = 0.25 in place of a keeper: a 0.15 um pfet would leak enl up within tens
* of ns at ff_hot (gmid.csv ff_hot, |Vgs| 0.2 V: 40 nA/um), a 0.25 um one leaks less than the nfet (0.15
* against 0.61 nA/um), so enl stays low. In series, 3 um on en_n and 1.2 um on clk set enl's 3.5 fF to 90%
* within 210 ps of clk falling at ss_cold; the clk device loads lo_out, so it keeps to 0.3 um2 of gate.
XMl_p1 lx en_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMl_p2 enl clk lx vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 as=0.348 ad=0.348 ps=2.98 pd=2.98
XMl_n enl en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input gate NAND(clk, enl)
* Small, as it is lo_out's only load besides the 50 fF. Two series 0.84 um nfets pull down like one 0.42 um
* device into about 4 fF (the clock inverter): inv_delay.csv ss_cold Wn = 0.5, 5 fF: tpHL 60 ps, well inside
* the 290 ps half-period at 1.72 GHz.
XMg_nc ckn clk gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_ne gx enl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_pc ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg_pe ckn enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* clock inverter, into the first stage's four clocked gates
* inv_delay.csv ss_cold Wn = 1, 5 fF: tpLH 39 ps, tpHL 40 ps
XMc_n ck1 ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMc_p ck1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* three divide-by-2 stages
Xs1 vdd vss ck1 o1 insdbl_div8_tspc
Xs2 vdd vss o1 o2 insdbl_div8_tspc
Xs3 vdd vss o2 o3 insdbl_div8_tspc

* clears, while en is low
* Each stage's clock is then held low and its output pfet is off (B precharged), so they fight nothing.
XMr1 o1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMr2 o2 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMr3 o3 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer
* o3 is held only by leakage while high with its clock low, so a minimum inverter isolates it
* (inv_delay.csv tt Wn = 0.5, 5 fF: 35/45 ps). The second drives q's few fF of logic input and wire at
* 215 MHz at most; its pfet has L = 0.25, off with VDD across while en is low, to keep it out of idle_ua.
XMb1_n ob o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMb1_p ob o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_n q ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2_p q ob vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 as=0.725 ad=0.725 ps=5.58 pd=5.58

* Estimated wire loads (until the block is drawn), by fan-out and length in a cell about 40 um long.
* en_n runs the cell's length to the latch and the three clears; each stage output reaches its own D and
* the next stage's four clocked gates.
Cw_clk clk vss 1f
Cw_en en vss 1f
Cw_en_n en_n vss 3f
Cw_enl enl vss 1f
Cw_ckn ckn vss 1f
Cw_ck1 ck1 vss 2f
Cw_o1 o1 vss 2f
Cw_o2 o2 vss 2f
Cw_o3 o3 vss 1.5f
Cw_ob ob vss 0.5f
Cw_q q vss 1f

.ends insdbl_div8


* One TSPC divide-by-2 stage: a rising-edge flip-flop with out = not(D), out fed back to D.
* The first stage's loop (clock edge -> B -> out -> D -> A) must settle within half an input period:
* 290 ps at 1.72 GHz.
*
* Holding. With the clock held high, A floats low (out = 0) and B floats at either level; with it held
* low, out floats at either level. At ff_hot a 0.15 um pfet leaks 40 nA/um against 0.61 nA/um for the nfet
* (gmid.csv, |Vgs| 0.2 V), so a floating high level stays while a floating low one is pulled up within tens
* of ns. The clocked pfets that face a low A or B (M2, M4) therefore have L = 0.25 (0.15 nA/um, under the
* nfets' leakage), and out's low level has a static pull-down (Mk). Every other device keeps L = 0.15.
.subckt insdbl_div8_tspc vdd vss ck out
* p-latch: A = not(D) while ck is low, held while ck is high. M1 and M2 in series pull up like 0.5 um of
* 0.15 um pfet (gmid.csv ss_cold, 1.2 V: 6.8 uA/um at L = 0.25 against 17.8) into about 3 fF (M5, Mk).
* M3 only discharges A while out is high: minimum width, least load on out.
XM1 n1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM3 a out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* n-stage: B precharged high while ck is low, B = not(A) when ck rises. M5 and M6 in series discharge B's
* 5 fF like a 0.5 um nfet: inv_delay.csv ss_cold Wn = 0.5, 5 fF: tpHL 60 ps. M4 precharges it like a
* 0.6 um pfet of L = 0.15.
XM4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM5 b a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* output stage: out = not(B) while ck is high, held while ck is low; the clock inverter's size for about
* 11 fF (own D and the next stage's clock): inv_delay.csv ss_cold Wn = 1, 5 fF: 39/40 ps, 20 fF: 76/78 ps
XM7 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XM8 out ck n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM9 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* out's pull-down while ck is low: with ck low, A = not(out) and B is precharged, so Mk through M9 holds
* out = 0 against M7's leakage. It is off whenever out is meant to be high (A = 0, or B low and M9 off
* once out rises), so it never opposes M7 and can be a minimum device.
XMk out a n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Estimated wire loads (until the block is drawn): A and B each reach four gates and drains inside the
* stage. out's wire is counted at the parent.
Cw_a a vss 1f
Cw_b b vss 1f
.ends insdbl_div8_tspc
