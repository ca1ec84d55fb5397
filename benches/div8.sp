insdbl_div8 bench: q at fclk/8, the idle supply current with en low, and q still while its clock is held
* The cell runs from vdd; the bench's own driver and load run from vbench, so i(vdd) is the cell's current.
* clk: a pulse with 50 ps edges through a kit inverter (Wn 4 um, Wp 10 um, the size of an output inverter
* that drives lo_out), loaded by 50 fF as lo_out is. en: a pulse with 1 ns edges.

.param fclk=1.72e9
.param tper={1/fclk}
.param ten=23n
.param tck0=21n
* clock: npulse pulses (0 for no end), then held high; held low from tlowck (1 s is never)
.param npulse=0
.param tlowck=1
.csparam fclk={fclk}
.csparam ten={ten}
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock: 50 ps edges into a kit inverter, 50 fF on lo_out as in the macro. After its last pulse cks is 0
* (clk held high), and from tlowck it is vdd (clk held low). A pulse that ran on behind a gate would place
* a breakpoint at each of its edges and hold the step short through the holds.
vck ckp 0 pulse(0 {vdd} {tck0} 50p 50p {tper/2-50p} {tper} {npulse})
vh h 0 pwl(0 0 {tlowck} 0 {tlowck+50p} {vdd})
bcks cks 0 v = v(ckp) + v(h)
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

* First transient. 0-21 ns en low, clk still (high): idle_ua, the cell's vdd current over 1-21 ns. With clk
* running, the charge its edges couple in and out of vdd leaves a numerical residue of either sign, larger
* than the leakage at ss_cold, so the window ends where the clock starts. 21-23 ns: clk runs with en low,
* and q must stay low. 23 ns: en rises.
* fq_ratio: fclk over q's frequency over the last 16 q periods (8 for a working divider, 0 if q has no 17
* rising edges there). fmax_ok: 1 when fq_ratio is 8 within 0.5% and q stayed low while en was low.
* start_cycles: clk periods from en crossing VDD/2 to q's first rising edge.
let ti0 = 1e-9
let ti1 = 21e-9

* en, then 3 q periods to start and 17.5 q periods to count in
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

* Hold transients: the states that a dead input leaves. Each counts q's crossings of VDD/2 in its window,
* and stuck_moves is their total. Steps of up to 1 ns: nothing switches there, and a node that drifts or
* toggles brings the truncation-error control down to its own edges.

* stop a: 34 rising edges, then clk held high 500 ns and low 500 ns. The clock starts 1 ns after en has
* risen, so that its first rising edge is the first one counted: a clock edge met by en's ramp gets through
* or not by the cell's speed. The window opens 3 ns after the last edge, once it has passed the three
* stages. q_held_a: q's level (1 high, 0 low) over the window's first ns.
let t_ck = ten + 2e-9
let t_low = t_ck + 33.75 * tper + 500e-9
let t_end = t_low + 500e-9
alterparam tck0 = $&t_ck
alterparam npulse = 34
alterparam tlowck = $&t_low
reset
save v(q)
tran 10p $&t_end 0 1n
let half = vddv / 2
let tw = ten + 2e-9 + 33.5 / fclk + 3e-9
let n = length(time)
let q_hi = v(q) gt half
let crossed = (q_hi[1, n - 1] ne q_hi[0, n - 2]) * (time[1, n - 1] gt tw)
let moves_stop_a = floor(mean(crossed) * (n - 1) + 0.5)
let first_ns = (time gt tw) * (time lt tw + 1e-9)
let q_held_a = (mean(q_hi * first_ns) / mean(first_ns)) gt 0.5
print moves_stop_a
print q_held_a
set stop_a = "$&moves_stop_a"

* stop b: the same after 39 edges, where every stage's output is the complement of its level in stop a,
* so that each output is held at both levels
let t_low = ten + 2e-9 + 38.75 / fclk + 500e-9
let t_end = t_low + 500e-9
alterparam npulse = 39
alterparam tlowck = $&t_low
reset
save v(q)
tran 10p $&t_end 0 1n
let half = vddv / 2
let tw = ten + 2e-9 + 38.5 / fclk + 3e-9
let n = length(time)
let q_hi = v(q) gt half
let crossed = (q_hi[1, n - 1] ne q_hi[0, n - 2]) * (time[1, n - 1] gt tw)
let moves_stop_b = floor(mean(crossed) * (n - 1) + 0.5)
let first_ns = (time gt tw) * (time lt tw + 1e-9)
let q_held_b = (mean(q_hi * first_ns) / mean(first_ns)) gt 0.5
print moves_stop_b
print q_held_b
set stop_b = "$&moves_stop_b"

* en rising while the clock never runs and is held high; 500 ns later clk falls and stays low 500 ns
let t_low = ten + 501e-9
let t_end = t_low + 500e-9
alterparam tck0 = 1
alterparam npulse = 0
alterparam tlowck = $&t_low
reset
save v(q)
tran 10p $&t_end 0 1n
let half = vddv / 2
let n = length(time)
let q_hi = v(q) gt half
let crossed = (q_hi[1, n - 1] ne q_hi[0, n - 2]) * (time[1, n - 1] gt ten)
let moves_en_high = floor(mean(crossed) * (n - 1) + 0.5)
print moves_en_high
set en_high = "$&moves_en_high"

* en rising while clk is held low from 1 ns, then 500 ns
let t_end = ten + 501e-9
alterparam tlowck = 1e-9
reset
save v(q)
tran 10p $&t_end 0 1n
let half = vddv / 2
let n = length(time)
let q_hi = v(q) gt half
let crossed = (q_hi[1, n - 1] ne q_hi[0, n - 2]) * (time[1, n - 1] gt ten)
let moves_en_low = floor(mean(crossed) * (n - 1) + 0.5)
print moves_en_low

let stuck_moves = $stop_a + $stop_b + $en_high + moves_en_low
print stuck_moves
.endc
.end
