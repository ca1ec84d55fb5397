* insdbl_div8: divide-by-8 prescaler, for the self-test's two clock domains (lo_out and sq_tap).
*
* clk -> NAND(clk, en) -> clock inverter -> three TSPC divide-by-2 stages -> two-inverter buffer -> q.
* Each stage is the nine-device true single-phase clock flip-flop (precharged p-latch, n-precharge stage,
* clocked output stage); its output is the inverse of its D, so the output fed back to its own D divides by 2,
* and it clocks the next stage on its rising edge.
*
* en low: the NAND output is high, every stage's clock is held low, and an nfet on each stage's output (gate en_n)
* pulls it low. Then D = 0, A = 1 (p-latch transparent), B = 1 (precharged), out = 0 (forced; its pfet is off
* since B = 1): every node is driven to a rail and no path conducts but leakage. The next clock is the stage's
* output, so stages 2 and 3 see their clock low too. q is 0 while en is low. On en rising the three stages start
* from the same known state: the first gated clock edge steps all three from 0 to 1 (each output's rise clocks
* the next), so q rises on it and then toggles every 4 input periods (benches/div8.sp prints start_cycles).
* A clock stopped high while en is high leaves the p-latch node A floating; that is not an idle state (en low
* is), and no figure depends on it.
*
* Sizes: L = 0.15 um everywhere (speed; the flip-flop's duty and trip points do not set any figure).
* Table entries cited: scripts/tables/inv_delay.csv (L = 0.15, Wp/Wn = 3.5, fan-out of one driver) and
* scripts/tables/gmid.csv. Junction areas: 0.29 um diffusion length, as = ad = 0.29 W, ps = pd = 2 (W + 0.29).
* Input capacitance on clk: one nfet of 0.84 um and one pfet of 1 um, about 2.5 fF (gmid.csv: cgg at
* |Vgs| = 1.2 V, L = 0.15: 1.32 fF/um nfet, 1.15 fF/um pfet); a transient (clk charge over one rising edge /
* VDD) gave 2.2 fF at ss_cold, 2.4 fF at tt, 2.6 fF at ff_hot.
* Idle leakage is set by the off pfets with VDD across them (the three output stages' 2.5 um pfets, the clock
* inverter's and q's, 12.5 um in all): benches/div8.sp idle_ua is 0.58 uA at ff_hot, 0.002 uA at tt.

.subckt insdbl_div8 vdd vss clk en q

* --- en inverter (a slow pin: minimum devices) ---
XMen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* --- input gate: NAND(clk, en); clk on the output-side nfet so that, with en low, the internal node only
* follows clk through the clk device and no path to vss exists. Small: it is lo_out's only load besides
* its 50 fF. Two series 0.84 um nfets pull down like one 0.42 um device into about 4 fF (the clock inverter):
* inv_delay.csv ss_cold Wn = 0.5, 5 fF: tpHL 60 ps, well inside the 290 ps half-period at 1.72 GHz. ---
XMg_nc ckn clk gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_ne gx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_pc ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg_pe ckn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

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

.ends insdbl_div8


* One TSPC divide-by-2 stage: rising-edge flip-flop with out = not(D) fed back to D. rst (high) forces out low;
* it is on only while the clock is held low, when out's pfet is off (B precharged high), so it fights nothing.
* Each stage drives its own D (about 2 fF) and the next stage's four clocked gates (about 6 fF): the output
* stage is sized like the clock inverter. The first stage's loop (clock edge -> B -> out -> D -> A) must settle
* within half an input period: 290 ps at 1.72 GHz.
.subckt insdbl_div8_tspc vdd vss ck rst out
* p-latch: A = not(D) while ck is low, held while ck is high. Two 1.5 um pfets in series pull up like one of
* 0.75 um into M5's gate (about 1.5 fF): inv_delay.csv ss_cold Wn = 0.5 (Wp 1.75), 5 fF: tpLH 55 ps. M3 only
* discharges A while out is high: minimum width, least load on out.
XM1 n1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM3 a out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* n-stage: B precharged high while ck is low, B = not(A) when ck rises; M5 and M6 in series discharge B's
* 4 fF (M7, M9) like a 0.5 um nfet: inv_delay.csv ss_cold Wn = 0.5, 5 fF: tpHL 60 ps
XM4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM5 b a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* output stage: out = not(B) while ck is high, held while ck is low; the clock inverter's size (about 8 fF of
* load: own D and the next clock): inv_delay.csv ss_cold Wn = 1, 5 fF: 39/40 ps, 20 fF: 76/78 ps
XM7 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XM8 out ck n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM9 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* idle reset: out low while en is low
XMr out rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends insdbl_div8_tspc
