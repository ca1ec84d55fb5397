insdbl self-test: insdbl_top with the self-test logic (rtl/selftest.sv) in d_cosim (Icarus)
* {scenario}: 0 a working macro, 1 a dead input (no LO, only a leak and noise at rf_in), 2 lo_out
* stuck low, 3 lo_out stuck high. The logic is compiled by `make rtl`; signoff sets $ROOT.

.param scenario=0 vin_pp=0.6 fin=6e8

* Tester timing. The first tck edge comes 2 ns after test_en, the phase that counts the most tck
* edges before done.
.param ttck=50n tedge=1n ten=10n ttck0={ten + 2n}
* The run ends 5 ns after done rises, with done, fail and count settled (the logic then holds them
* until test_en falls), and at the latest 8.5 tck cycles after test_en: the timeout latches on the 8th
* edge, the 9th if test_en lands inside the first synchroniser flop's recovery window, and both are
* inside the run.
.param tstop={ten + 8.5*ttck}
.csparam scen={scenario}
.csparam vmid={vdd/2}
.csparam thold=5e-9

.include ../cells/insdbl_top.spice
xtop vdd vss rf_in ibias test_en lo_out clk_in8 clk_out8 insdbl_top

vsup vsup 0 {vdd}
rsup vsup vdd 0.1
vgnd vss 0 0
ibias vdd ibias 20u

* LO source, 50 ohm. A dead input (scenario 1) has no LO, only a 10 mVpp leak at {fin} (30 dB under
* 0.3 Vpp) and 1 mV rms of gaussian noise, new every 50 ps. The noise comes from trrandom in series,
* which repeats with ngspice's seed (trnoise does not; a current source's trrandom keeps its first
* value in this ngspice). Its steps start 7.3 ps off the whole-ns grid of the tester's edges.
* The sine starts at the doubler bench's phase, where the operating point agrees with the running
* circuit (see the .ic below).
.param phase={360*(0.78 + 0.2e-9*fin)}
vrf rf_sin 0 dc 0 sin(0 {scenario == 1 ? 5m : vin_pp/2} {fin} 0 0 {phase})
vnoise rf_src rf_sin dc 0 trrandom(2 {scenario == 1 ? 50p : 1u} 7.3p {scenario == 1 ? 1m : 0} 0)
rrf rf_src rf_in 50

* 50 fF gate load standing for the mixer LO buffer, on its own supply as in the doubler bench
vload vddl 0 {vdd}
xmln lo_load lo_out vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmlp lo_load lo_out vddl vddl sky130_fd_pr__pfet_01v8 w=22 l=0.15 as=6.38 ad=6.38 ps=44.58 pd=44.58

* stuck output: 1 ohm to vss (scenario 2) or to vdd (scenario 3), else 1 Tohm
rstucklo lo_out vss {scenario == 2 ? 1 : 1e12}
rstuckhi lo_out vdd {scenario == 3 ? 1 : 1e12}

* tester pins: 1 ns edges through 50 ohm onto pin and wire
vtck tck_src 0 pulse(0 {vdd} {ttck0} {tedge} {tedge} {ttck/2 - tedge} {ttck})
rtck tck_src tck 50
ctck tck vss 20f
vten ten_src 0 pulse(0 {vdd} {ten} {tedge} {tedge} 1 2)
rten ten_src test_en 50
cten test_en vss 20f

* the logic's clock pins and wire
cin8 clk_in8 vss 10f
cout8 clk_out8 vss 10f

* The self-test logic. Bridges at vdd/2 with 10 ps delays (XSPICE defaults to 1 ns).
aadc [clk_in8 clk_out8 tck test_en] [d_clk_in8 d_clk_out8 d_tck d_test_en] adc_mid
.model adc_mid adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* Power-up: the logic's test_en input is unknown for the first ns, then follows test_en. Icarus starts
* every input at 0 with no event, so without this the low test_en would never clear the registers
* (a flop's asynchronous clear acts on a level; the RTL's on an edge) and they would stay unknown.
vpor por 0 pwl(0 {vdd/2} 1n {vdd/2} 1.01n 0)
apor [por] [d_por] adc_band
.model adc_band adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
aen [d_test_en d_por] d_test_en_l or_fast
.model or_fast d_or (rise_delay=10p fall_delay=10p)
* d_cosim: inputs and outputs in the module's port order, buses MSB first
alogic [d_clk_in8 d_clk_out8 d_tck d_test_en_l] [d_done d_fail d_c3 d_c2 d_c1 d_c0] selftest_ivl
.model selftest_ivl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest.vvp"] delay=10p
adac [d_done d_fail d_c3 d_c2 d_c1 d_c0] [done fail c3 c2 c1 c0] dac_rail
.model dac_rail dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* The tester raises test_en on a running macro: supply and LO on for a microsecond and more, past the
* start-up (startup bench: under 0.3 us at every corner). The run starts there, as the doubler bench does,
* from the settled slow nodes: the triangle at its mean and Cc's gate node at the input stage's bias plus
* the sine's value at t = 0; test_en starts low.
.ic v(xtop.xin.g)={vdd/2 + (scenario == 1 ? 5m : vin_pp/2)*sin(phase*3.14159265/180)} v(xtop.xcore.tri)={vdd/2}
* With no LO the input prescaler's Schmitt trigger sits inside its hysteresis, where the operating point
* may find its unstable middle state; a powered-up macro has settled into one of its states, so the
* Schmitt's tap (a core port, named alike in the schematic and the extracted core) starts high.
.nodeset v(xtop.sq_tap)={vdd}

* minbreak: with trrandom's breakpoints an XSPICE event could land within 1e-22 s of a time point and
* stop ngspice with "Timestep too small"; breakpoints closer than 0.1 ps are merged instead.
.option minbreak=1e-13
* KLU: a third faster than Sparse 1.3 on the extracted core, same figures.
.options klu
.tran 5p {tstop} 0 10p
.save v(done) v(fail) v(c3) v(c2) v(c1) v(c0) v(tck) v(test_en) v(clk_in8) v(clk_out8)

.control
stop when v(done) > $&vmid
run
* done rose (or the run reached tstop): go on for 5 ns, within tstop
let t_hold = time[length(time) - 1] + thold
delete all
stop when time > $&t_hold
resume
let n = length(time)
let vlast = n - 1
* a level is known where it is at least 20% of vdd away from vdd/2, the dac's unknown level
let band = 0.4 * vmid

* first sample above vdd/2; 1 s where there is none
let t_en = vecmin(time + (1 - (v(test_en) gt vmid)))
let t_done = vecmin(time + (1 - (v(done) gt vmid)))

* done_cycles: tck rising edges after test_en up to and including done's own; 99 where done never rose
let tck_hi = v(tck) gt vmid
let rises = tck_hi[1, n - 1] gt tck_hi[0, n - 2]
let t_rise = time[1, n - 1]
let counted = rises * (t_rise gt t_en) * (t_rise le t_done)
let done_cycles = 99
if t_en < 1
  if t_done < 1
    let done_cycles = floor(mean(counted) * (n - 1) + 0.5)
  end
end

* count: the frozen count at the stop time; 99 where a bit is unknown
let b3 = v(c3)[vlast]
let b2 = v(c2)[vlast]
let b1 = v(c1)[vlast]
let b0 = v(c0)[vlast]
let unknown_bits = (abs(b3 - vmid) lt band) + (abs(b2 - vmid) lt band) + (abs(b1 - vmid) lt band) + (abs(b0 - vmid) lt band)
let count = 8 * (b3 gt vmid) + 4 * (b2 gt vmid) + 2 * (b1 gt vmid) + (b0 gt vmid)
if unknown_bits > 0
  let count = 99
end

* wrong_verdicts: 0 where, at the stop time, done is high, and fail is low with a count of 7 to 9 for
* a working macro, high with a count of 0 for every fault; else 1. An unknown level is wrong.
let done_end = v(done)[vlast]
let fail_end = v(fail)[vlast]
let done_lvl = (done_end gt vmid + band) - (abs(done_end - vmid) lt band)
let fail_lvl = (fail_end gt vmid + band) - (abs(fail_end - vmid) lt band)
let expect_fail = scen ne 0
let count_ok = (count eq 0) * expect_fail + (count ge 7) * (count le 9) * (1 - expect_fail)
let wrong_verdicts = 1
if done_lvl = 1
  if fail_lvl = expect_fail
    if count_ok = 1
      let wrong_verdicts = 0
    end
  end
end

* both prescalers' rising edges after test_en; a dead input must leave both still
let in8_hi = v(clk_in8) gt vmid
let in8_rises = (in8_hi[1, n - 1] gt in8_hi[0, n - 2]) * (t_rise gt t_en)
let in8_edges = floor(mean(in8_rises) * (n - 1) + 0.5)
let out8_hi = v(clk_out8) gt vmid
let out8_rises = (out8_hi[1, n - 1] gt out8_hi[0, n - 2]) * (t_rise gt t_en)
let out8_edges = floor(mean(out8_rises) * (n - 1) + 0.5)

echo "wrong_verdicts = $&wrong_verdicts"
echo "done_cycles = $&done_cycles"
echo "count = $&count"
echo "in8_edges = $&in8_edges"
echo "out8_edges = $&out8_edges"
.endc

.end
