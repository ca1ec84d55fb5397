insdbl_div8 bench: q at fclk/8, and the idle supply current with en low
* The cell runs from vdd; the bench's own driver and load run from vbench, so i(vdd) is the cell's current.
* clk: a pulse with 50 ps edges through a kit inverter (Wn 4 um, Wp 10 um, the size of an output inverter
* that drives lo_out), loaded by 50 fF as lo_out is. en: a pulse with 1 ns edges.
* Timeline: 0-21 ns en low, clk still (high): idle_ua, the cell's vdd current averaged over 1-21 ns (leakage
* alone; with clk running, the charge its edges couple in and out of vdd leaves a numerical residue of either
* sign, larger than the leakage at ss_cold). 21-23 ns: clk runs with en low, and q must stay low.
* 23 ns: en rises. fq_ratio: fclk over q's frequency over the last 16 q periods (8 for a working divider, 0 if
* q has no 17 rising edges there). fmax_ok: 1 when fq_ratio is 8 within 0.5% and q stayed low while en was
* low. start_cycles: clk periods from en crossing VDD/2 to q's first rising edge.
* Second transient (the dead input): the same timeline, but clk stops 4 q periods after en rises (in a low
* part of the clock pulse, so clk is held high: a Schmitt trigger's output on a dead LO), stays high for
* 500 ns, then falls (50 ps edge) and stays low for 500 ns, en high throughout. stuck_moves: q's crossings
* of VDD/2 from 3 ns after the stop (the last clock edge has long passed through the three stages) to the
* end; 0 for a prescaler that a stopped clock leaves still. q_held: q's level (1 high, 0 low) over the
* window's first ns, which names the divider's state that the check held. Step at most 100 ps: the floating-node
* toggling seen without keepers has ns-scale edges.

.param fclk=1.72e9
.param tper={1/fclk}
.param ten=23n
.param tck0=21n
* clock stop: 1 s (never) in the first transient; the second sets it by alterparam
.param tstopck=1
.param tlowck={tstopck+500n}
.csparam fclk={fclk}
.csparam ten={ten}
.csparam vddv={vdd}
.csparam tstopck={tstopck}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock: 50 ps edges into a kit inverter, 50 fF on lo_out as in the macro. The bench's gate: cks is the
* pulse while g is 1; from tstopck cks is 0 (clk held high), from tlowck it is vdd (clk held low).
vck ckp 0 pulse(0 {vdd} {tck0} 50p 50p {tper/2-50p} {tper})
vg g 0 pwl(0 1 {tstopck} 1 {tstopck+50p} 0)
vh h 0 pwl(0 0 {tlowck} 0 {tlowck+50p} {vdd})
bcks cks 0 v = v(ckp) * v(g) + v(h)
XMdn clk cks 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMdp clk cks vbench vbench sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
clo clk 0 50f

* enable: a source with 1 ns edges
ven en 0 pulse(0 {vdd} {ten} 1n 1n 1 2)

xdut vdd 0 clk en q insdbl_div8

* q's load: a small logic input (an inverter of minimum size) and 3 fF of wire
XMln ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMlp ql q vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cq q 0 3f

.control
set num_threads=1
let tper = 1/fclk
* idle window: 20 ns, ending where the clock starts
let ti0 = 1e-9
let ti1 = 21e-9
* run: en, then 3 q periods to start and 17.5 q periods to count in
let tqp = 8 * tper
let tstop = ten + 1e-9 + 20.5 * tqp
let tw0 = tstop - 17.5 * tqp
let half = vddv / 2
save v(q) v(en) i(vdd)
tran 2p $&tstop
meas tran iavg avg i(vdd) from=$&ti0 to=$&ti1
meas tran qidle max v(q) from=$&ti0 to=$&ten
let idle_ua = -iavg * 1e6
print idle_ua
let t1 = -1
let t17 = -1
let tq0 = -1
meas tran t1 when v(q)=$&half rise=1 td=$&tw0
meas tran t17 when v(q)=$&half rise=17 td=$&tw0
meas tran tq0 when v(q)=$&half rise=1 td=$&ten
let fq_ratio = 0
if t1 > 0
  if t17 > t1
    let fq_ratio = fclk * (t17 - t1) / 16
  end
end
let fmax_ok = 0
if abs(fq_ratio / 8 - 1) < 0.005
  if qidle < half
    let fmax_ok = 1
  end
end
let start_cycles = 999
if tq0 > 0
  let start_cycles = (tq0 - ten - 0.5e-9) * fclk
end
print fmax_ok
print fq_ratio
print start_cycles

* --- second transient: the clock stops 4 q periods after en, held high 500 ns, then low 500 ns ---
let tstop_ck = ten + 1e-9 + 4 * tqp + 0.75 * tper
alterparam tstopck = $&tstop_ck
reset
let tend = tstop_ck + 1e-6
save v(q)
tran 10p $&tend 0 100p
* a new plot: the window's times again, from the deck's parameters
let half = vddv / 2
let tw_s = tstopck + 3e-9
let tend = tstopck + 1e-6
let n = length(time)
let q_hi = v(q) gt half
let t_s = time[1, n - 1]
let moves = (q_hi[1, n - 1] ne q_hi[0, n - 2]) * (t_s gt tw_s)
let stuck_moves = floor(mean(moves) * (n - 1) + 0.5)
* q's level over the window's first ns
let w1 = (time gt tw_s) * (time lt tw_s + 1e-9)
let q_held = (mean(q_hi * w1) / mean(w1)) gt 0.5
print stuck_moves
print q_held
.endc
.end
