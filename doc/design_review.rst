insdbl design review table
==========================

Each finding of the design reviews, with its failing case, its severity, the fix or the reason for none, and
the test or run that covers it with that run's figure. DR-1 to DR-7 come from the review of the first plan,
case 1 from the second review of that plan, R-1 to R-7 from the review of the first whole circuit, F-1 to
F-8 from the review of the second comparator path (doc/comparator-path.md), and R-8 to R-12 from the review of
the drawn core. Figures say schematic or extracted
and name their run. Schematic figures come from runs on the cells of commit d9be549 (transistor level with
estimated wire loads, before the core was drawn) unless a row says otherwise: "doubler" is ``signoff sim
signoff/insdbl.toml doubler --corner tt,ss_cold,ff_hot --samples 0``, "mismatch" the same bench at tt with
``--samples 30``, and the other benches likewise by name. Extracted figures come from ``signoff run`` in the
clean-clone CI of commit aba8c12 (cells of 5621a51), with the drawn core's extracted netlist in every deck
that holds the core. The clean-clone CI of commit db8f310, whose doubler and core benches take a 10 ps
step ceiling against 4 ps (design notes 31), moved the doubler's figures by at most 0.15 pp of duty and
0.34 dB of fin suppression (README). The clean-clone CI of commit f4eb4fb simulates the whole macro on the
same extraction with each transistor's parallel fingers as one device with m copies (design notes 32): against
the CI of 0793a13 the doubler's corner figures moved by at most 0.001 pp of duty and 0.013 dB of fin
suppression, and the mismatch row, whose 30 draws now fall on other devices, reads 18.5 dB (mean 33.8, sigma
5.1, least 26.6) against 21.7 dB. The clean-clone CI of commit f4a99e1 runs the doubler and core benches for
140 ns from a starting phase where the operating point agrees with the running circuit, with two windows
that must agree (design notes 33), and a 48-transistor prescaler (design notes 34); rows R-8 to R-12 name it
as "CI of f4a99e1". Rows R-13 to R-16 are faults that the runs of the fourth landing (the model, the
self-test logic's bench and flow) showed in that work; they name the clean-clone CI of commit 0e9182a as "CI
of 0e9182a". R-17 is the duty fault at the crossings of supply and temperature, and R-18 to R-22 come from a
fresh review of the direct path that replaced the six inverters (doc/comparator-path.md, "The direct path"),
given only the specification and that plan, and from the fault check that followed; they name the clean-clone
CI of commit 3c98b2a as "CI of 3c98b2a". R-24 is a layout fault that `signoff run` does not show, a break of
the kit's implant enclosure rules reported in the project's issues.

Severity: **blocks** a row of the specification, **risks** a row, or **minor**.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with its figure
   * - DR-1
     - The plain comparator is about ten times too slow: its clipped drain returns in 0.25 to 0.5 ns, duty 75
       to 90% at tt.
     - blocks
     - A linear pair (gain near 2) AC-coupled into a self-biased decision stage. The own delay of 60 ps that
       the plan asked for was not reached (280 / 368 / 234 ps at tt / ss_cold / ff_hot, comparator bench,
       schematic); instead the direct path is built to follow that delay over the corners (F-2, R-1).
     - Paths bench: comparator minus direct path 52.6 to 56.4 / 44.0 to 47.2 / 46.1 to 50.2 ps at 0.54 to 0.66
       GHz, a spread of 12 ps (schematic). Rows doubles and duty: 2 edges a period and duty 47.6 to 52.5%
       at every corner and input (extracted).
   * - DR-2
     - The plain comparator's threshold drifts 45 to 90 mV over supply and its edges are unequal.
     - blocks
     - Cac removes the drain's mean and the self-biased decision stage trips at it, so offsets cancel while
       the pair is linear. The pair's tail no longer follows the triangle (R-2).
     - Comparator bench rise minus fall 2.3 / 1.3 / 9.3 ps (schematic); row fin_suppression 27.6 to 47.9 dB
       over the three corners (doubler, schematic), 30.2 to 49.0 dB at tt and ff_hot and 23.2 to 29.2 dB at
       ss_cold (extracted, settled, CI of f4a99e1; open at ss_cold, 0.3 Vpp, 0.66 GHz, signoff/pending).
   * - DR-3
     - The mismatch row's dB statistic is skewed; sigma(dw) must stay near 2 ps.
     - blocks
     - sigma(dw) budget of 2 ps, no systematic error built in.
     - Row fin_suppression_mismatch 25.9 dB, mean minus three sigma of 30 samples at tt, 0.3 Vpp, 0.66 GHz
       (mismatch, schematic); 21.8 dB (mean 32.6, sigma 3.6, extracted), 18.5 dB (mean 33.8, sigma 5.1,
       least 26.6; extracted, fingers merged, CI of f4eb4fb), 18.8 dB (mean 31.9, sigma 4.4, least 27.2;
       settled, CI of f4a99e1; open, signoff/pending). The harmonic extractor's known-answer tests state its
       floor.
   * - DR-4
     - A large pair kicks the reference: both crossings early by about 33 ps.
     - risks
     - A 24/0.35 pair; ref sits on C2 = 0.5 pF behind R2.
     - Comparator bench: ref ripple 8.7 / 5.2 / 14.4 mV peak to peak, most of it R2 C2's own ripple, which
       moves both crossings alike (schematic).
   * - DR-5
     - A self-biased inverter that clips shifts its own bias: 10 mV of trip error is 4 ps of dw.
     - risks
     - The input stage, the squarer's first stage and the decision stage use the symmetric cell, chosen for a
       transfer curve that stays point-symmetric over the corners. Its DC trip point is +13 / +4 / +12 mV
       from VDD/2, outside the 10 mV asked, traded for the symmetry that sets the duty of a hard-driven stage
       (design notes 22).
     - Squarer bench: duty error of sq_int within -7.7 to +17.7 ps over the three corners and both
       amplitudes (schematic); open at ss_cold and 1.2 Vpp (signoff/pending).
   * - DR-6
     - Short squarer devices miss the mismatch share.
     - risks
     - Squarer and input stage in unit fingers of the symmetric cell, mostly L = 0.35 um.
     - Row fin_suppression_mismatch 25.9 dB (mismatch, schematic), 21.8 dB (extracted), 18.8 dB (extracted,
       fingers merged, settled, open); row power 4.6 to 5.0 mW at tt (doubler, schematic), 5.2 to 5.6 mW
       (extracted).
   * - DR-7
     - CI time, and a run measured too soon after a cold start.
     - risks
     - The decision stage's and the level shift's time constants were shortened (design notes 20); the
       doubler bench runs 140 ns from its .ic and shows its own settling in two windows (design notes 33).
     - ``make coldstart`` (doc/coldstart.md, extracted core, 0.3 Vpp, 0.66 GHz, 800 ns): against the
       doubler bench duty within 0.03 pp and fin suppression within 0.17 dB at every corner (see R-8). CI
       prints its simulation time by bench and its wall time (R-12; signoff/pending, ci_time).
   * - Case 1
     - A dead input's amplified noise could clock the input prescaler and pass the self-test.
     - blocks
     - The input prescaler is clocked through a Schmitt trigger; the self-test bench injects a 10 mVpp leak and
       seeded noise with no LO. The output prescaler still toggles on the leak, which the core doubles
       (design notes 25); the verdict stays right because the window never opens. The Schmitt's stacks
       are lvt, so that its thresholds stay between a dead input's leak and the smallest signal at every
       corner: +0.16/-0.11, +0.21/-0.11 and +0.09/-0.15 V at tt / ss_cold / ff_hot (design notes 29).
     - Rows dead_input_still (0 input-prescaler edges) and selftest_verdict; the project row
       dead_input_out_still lists the output prescaler's edges as a miss.
   * - R-1
     - The decision inverter does not track its copy: at ss_cold, 0.66 GHz, duty 85% and pulses merge.
     - blocks
     - The decision stage and i2 are built from the symmetric cell (51 uA a unit at ss_cold against 9 for the
       standard-Vt cell), and the direct path is six standard-Vt inverters whose delay scales as the
       comparator's does (design notes 15, 18).
     - Doubler: ratio 2 and duty 46.9 to 51.2% at every corner and input (schematic), 47.6 to 52.5%
       (extracted); paths bench above.
   * - R-2
     - The tail leaves saturation at ss_cold (Vds 74 mV against Vdsat 139 mV).
     - blocks
     - The triangle is AC-coupled onto vb = 0.65 VDD, with ref taken from the shifted node through R2 C2;
       tail mirror at L = 1 um (design notes 16).
     - Comparator at ss_cold: tail at 0.20 to 0.25 V (scratch run, schematic); d2's own alternate error
       from 21 to under 1 ps at ss_cold. At balance the tail's Vds is 0.224 V against its Vdsat of 0.198 V,
       26 mV of margin against the plan's 50 (listed as tail_headroom in signoff/pending).
   * - R-3
     - The XOR passes a direct edge through one inverter on one pulse and two on the next: 10.4 ps.
     - blocks
     - Both XOR inputs are split into true and complement by identical equal-depth splitters, each output
       from an equal inverter (design notes 19).
     - Doubler: fin suppression 27.6 to 47.9 dB at every corner and input (schematic); on the extracted
       core 23.2 to 29.2 dB at ss_cold, under 25 dB at 0.3 Vpp and 0.66 GHz (settled, CI of f4a99e1; design
       notes 27, signoff/pending).
   * - R-4
     - The settling measure passes a bias that is still ramping (the Cc slip met startup at ss_cold).
     - blocks
     - scripts/settle.py fails a stage whose tail slope would carry it more than 10 mV over the run.
     - tests/test_settle.py (slow ramps fail, settling exponentials pass); the cc_decimal_slip fault fails the
       startup row at every corner and input; startup 117 to 259 ns (schematic, commit 33f452f), 116 to
       256 ns (schematic blocks, signoff run of 5621a51).
   * - R-5
     - Only the output stuck low is tested, and the verdict ignores the count.
     - blocks
     - Scenario 3 (lo_out stuck high); the verdict checks the count (7 to 9 working, 0 for each fault); the
       dead input prints both prescalers' edges.
     - Rows selftest_verdict, selftest_done, selftest_stuck_high_verdict, selftest_stuck_high_done: no
       wrong verdict and done within 4 to 8 tester cycles at every corner and input (extracted, with the
       logic in Icarus).
   * - R-6
     - The timeout latches on the 7th tck edge, not after 8 cycles.
     - blocks
     - TIMEOUT = 6: done with fail on the 8th tck edge after test_en (the 9th when test_en lands in the first
       flop's recovery window before an edge).
     - ``make timeout`` (nine phases, all on edge 8); row selftest_done with a dead input: 8.
   * - R-7
     - The cold start was run at 0.6 GHz and compared with nothing; wire loads were missing.
     - minor
     - ``make coldstart`` runs both benches at 0.3 Vpp and 0.66 GHz at each corner and records them; every
       routed net of div8, the XOR, the comparator and the squarer got an estimated load. The core's nets
       now take theirs from the drawn core's extraction; div8 keeps its estimates.
     - doc/coldstart.md (see DR-7); div8 bench divides 1.72 GHz at ss_cold (2.8 GHz the fastest with the
       48-transistor cell, design notes 34).
   * - F-1
     - The plan's tail of 46 fingers is a 46:1 mirror (920 uA), and its headroom at ss_cold is 13 mV at
       balance and negative at the triangle's low peak.
     - risks
     - None to the ratio: the 46:1 mirror of 2/1 devices is kept and carries 0.86 / 0.82 / 0.87 mA at tt /
       ss_cold / ff_hot (scratch operating point, schematic), spent on speed within the power row. The level
       shift gives the tail its headroom (R-2).
     - Row power (see DR-6); tail headroom under R-2.
   * - F-2
     - The plan's duty equation puts ff_hot at 40.7 to 43.6%, below 44%.
     - blocks
     - The direct path became six standard-Vt inverters with no RC stage, sized so that the comparator
       minus direct delay holds 44 to 56 ps over the corners.
     - Doubler: duty 46.9 to 51.2% (schematic), 47.6 to 52.5% (extracted).
   * - F-3
     - The splitter's load on i2 gave a rise-fall imbalance of 24 / 51 / 15 ps, nothing cancelling it.
     - risks
     - i2 from the symmetric cell with a fifth pfet finger trims the comparator's constant error; the direct
       path ends in the same kind of splitter.
     - Doubler fin suppression above; comparator bench rise minus fall above.
   * - F-4
     - An RC stage in the direct path gives its first inverter a slow edge: 14 ps of dw swing.
     - risks
     - The RC stage was left out. A later try with an RC into a symmetric-cell pair gave dw of 22 to 44 ps
       (scratch paths bench), so the passives crossings stay listed (doc/crossings.md).
     - Crossings ss_rc_low and ff_rc_high (doc/crossings.md).
   * - F-5
     - The splitters' true and complement sides are not equal: dw +8 to -10 ps over TG sizes.
     - risks
     - Both splitter outputs now come from equal inverters, and the two splitters are copies, so their
       residues cancel in the XOR.
     - Doubler fin suppression above.
   * - F-6
     - Mismatch: sigma(dw) about 5.1 ps with the plan's 4-unit lvt decision stage and 2-unit i2.
     - blocks
     - Decision stage and i2 from the symmetric cell, mostly L = 0.35 um devices of larger area.
     - Row fin_suppression_mismatch 25.9 dB (mismatch, schematic), 21.8 dB (extracted), 18.8 dB (extracted,
       fingers merged, settled, open).
   * - F-7
     - At ss_cold the decision stage's bias settles with 25 to 30 ns; an 80 ns bench is not settled.
     - risks
     - Rf Cac 40 ns, Rb Cx 20 ns, the extractor's window from 50 ns (design notes 20).
     - Doubler deck at ss_cold run 80, 160 and 300 ns (design notes 20); rows settled_* (see R-8);
       doc/coldstart.md (see DR-7).
   * - F-8
     - The comparator differs from the specification's description (a pair with a PMOS mirror load and an
       output inverter).
     - minor
     - The pair, the pfet mirror and the output (decision) inverter are kept. RL, the AC coupling, the level
       shift, i2 and the splitters are added for the reasons above.
     - This table.
   * - R-8
     - The doubler bench measured a circuit still settling: fin suppression 34.0 / 17.7 / 33.3 dB over 50 to 80
       ns against 31.5 / 23.2 / 33.3 dB over 170 to 200 ns (tt / ss_cold / ff_hot, 0.3 Vpp, 0.66 GHz).
     - risks
     - The sine starts where the operating point agrees with the running circuit (the old phase put t = 0
       at the squared input's edge, 100 mV off on the triangle), runs 140 ns, and the extractor compares two
       windows over the last 30 ns; project rows settled_* and core_settled_* hold their change (design
       notes 33). The same start in the self-test and core benches.
     - Rows settled_edges_rise / fall / duty: at most 0.82 ps, 0.42 ps, 0.01 pp at every corner and input,
       and 0.09 ps, 0.36 ps, 0.006 pp over the 30 draws (CI of f4a99e1, extracted); doc/coldstart.md within
       0.17 dB of fin suppression.
   * - R-9
     - Neither path's alternate edges are evenly spaced at ss_cold: e_r 22.7 ps (direct path) and e_f 22.4 ps
       (comparator path) at 0.3 Vpp, 0.66 GHz.
     - blocks
     - The harmonic extractor prints e_r_ps and e_f_ps in every doubler and core run, with known-answer tests
       (either edge, both orders, the law against the spectrum). The direct path's splitter stands in front of
       the delay, with a chain for each output (R-23).
     - Doubler at ss_cold, 0.3 Vpp, 0.66 GHz: e_r 21.6, e_f 8.5 ps, fin suppression 26.0 dB (signoff run of
       b8d046e, extracted); tests/test_harmonics.py.
   * - R-10
     - Mismatch: the comparator path carries most of the spread (\|e_f\| mean 10.0, spread 5.9 ps).
     - blocks
     - Open: a mismatch budget by device group, sigma of e_r and e_f at most 2.5 ps each.
     - Row fin_suppression_mismatch 20.9 dB, met (mean 36.9, sigma 5.3, least 29.1; \|e_f\| 5.9 ps with a
       spread of 3.7, \|e_r\| 4.5 with 3.8; signoff run of b8d046e, extracted, settled runs). The sigmas of
       e_r and e_f are still over 2.5 ps.
   * - R-11
     - The dead-input runs were duplicates: scenario 1 reads the same at 0.3 and 1.2 Vpp.
     - minor
     - The lock runs the dead input once per frequency (rows selftest_dead_verdict, selftest_dead_done); the
       project rows dead_input_still and dead_input_out_still follow it to 0.3 Vpp.
     - Rows selftest_dead_verdict 0 and selftest_dead_done 8 at every corner, dead_input_still 0 (CI of
       f4a99e1); dead_input_out_still 7 to 39 edges (open, signoff/pending).
   * - R-12
     - CI cost depends on the machine four times over; the prescalers were 158 of the self-test deck's 230
       transistors and most of its time.
     - risks
     - A 48-transistor prescaler with no keepers (design notes 34), the core bench on the merged netlist, the
       dead input run once per frequency; CI measured against commit 9967f5c on one machine (design notes
       35).
     - CI of f4a99e1 against that of 9967f5c on one machine: 60.9 against 87.3 core-minutes (0.70; self-test
       0.53), 532 s against 753 s; div8 bench: the four holds still at every corner, 1.72 GHz divided at
       ss_cold, idle 0.467 uA at ff_hot (signoff/pending, ci_time).
   * - R-13
     - The model's block measurement took the next lo_out edge after each XOR input edge as the one it made.
       At ss_cold the dd splitter and XOR take 425 to 432 ps, more than the 380 ps between lo_out's edges, and
       the model's duty read 23.0% against the transistors' 49.2% (1.2 Vpp, 0.66 GHz).
     - blocks
     - Input edges of both paths in time order map one to one onto lo_out's edges (model/blocks.py,
       xor_delays); design notes 36.
     - Row model_duty: 0.18 to 0.80 pp at every corner and input extreme (CI of 0e9182a, model against
       extracted); tests/test_model.py, a case with an XOR delay over T/4.
   * - R-14
     - With the three clocks in asynchronous clock groups, OpenSTA dropped the max-delay bounds on the
       synchronisers' inputs: the path into win_o1 read slack INF.
     - risks
     - No clock groups; each crossing has a max delay without clock latency and no hold check
       (flow/selftest.sdc); design notes 37.
     - Rows flow_route 0, flow_slack_slow 0.437 ns, flow_slack_fast 0.159 ns (CI of 0e9182a, logic); every
       crossing reported as a bounded path (doc/flow.md).
   * - R-15
     - The model took an LO gap as a period: after 500 ns without lo_in edges two of its edges were placed
       about 1.1 us in the past, and lo_out lost a rising edge.
     - minor
     - A period over twice the last one restarts the model (model/insdbl_model.sv); design notes 39.
     - Row logic_bench 0 failures over 28 cases and 48 random phases (CI of 0e9182a, logic).
   * - R-16
     - CI's cost with the model's runs: the model bench's block runs, its whole doublers and the mismatch
       draws add about 5 core-minutes, against 4.4 left under the 0.75 ceiling by the CI of f4a99e1.
     - risks
     - The core bench and the block runs load sq_tap and lo_out with a gated prescaler as its clock pin sees
       it (benches/gated_prescaler.spice; the core bench's figures within 0.006 ps, in 0.54 of the time); the
       model bench's block runs and whole doublers run 60 ns for its duty row; design notes 38 and 40.
     - CI of 0e9182a against that of 9967f5c, one after the other on one machine: 48.0 against 66.5
       core-minutes (0.72), 512 s against 580 s (signoff/pending, ci_time).
   * - R-17
     - Duty 40.6 to 59.6% at supply-temperature crossings (extracted): inverters missed the comparator's
       process and temperature terms.
     - blocks
     - Direct path of lvt-mix stages into MIM (design notes 41).
     - Row duty, crossings: 47.8 to 51.2% (CI of 3c98b2a).
   * - R-18
     - The fits behind the direct path lump the capacitor's corner with the devices': with the passives against
       the process (ss with low, ff with high RC) its MIM moves the direct path about 2.3 times as much as the
       integrator's T/16RC term needs, some 3 points of duty.
     - risks
     - None in the circuit; the duty is measured at those crossings rather than taken from the fits.
     - ss_rc_low 46.8 to 49.7%, ff_rc_high 51.7 to 54.4% (doubler bench, extracted, outside CI;
       doc/crossings.md).
   * - R-19
     - Three fitted terms a stage cannot show that the two paths agree between the fit's points: the reviewer's
       own stage left 25 to 29 ps of residual at the combined corners.
     - risks
     - doc/comparator-path.md gives the fits as a guide to the kind of stage; the duty is judged at every
       crossing on the extracted core.
     - Twelve crossings, four input extremes: 46.8 to 53.3% (doubler bench, extracted, outside CI;
       doc/crossings.md).
   * - R-20
     - The direct path's slow edges reach the splitter and XOR, and sq_dir's edge into the first stage's 50 fF
       of gate moves its two edges apart, so e_r follows the amplitude and the corner.
     - risks
     - The splitter stands in front of the delay on sq_dir's fast edges, with a chain for each output (R-23).
     - e_r at every crossing (doc/crossings.md); row fin_suppression_mismatch 20.9 dB, least draw 29.1 dB
       (signoff run of b8d046e).
   * - R-21
     - The model must carry the direct path's delay, which now moves from about 150 to 410 ps over the corners
       on purpose.
     - minor
     - The model's block runs measure the direct path's up and down delays at each corner (model/blocks.py).
     - Row model_duty 0.16 to 0.82 pp (CI of 3c98b2a, model against extracted).
   * - R-22
     - The planted direct_driver_width_slip slows sq_dir into the direct path's front splitter so far that the block
       run at ss_cold stops doubling; its row gives no value there, and the fault check counts that as an
       error, not a catch.
     - risks
     - None: the slip stays as planted and is listed (signoff/pending); at tt and ff_hot its row reads 40.4
       and 42.4% against 44 to 56%.
     - Fault check (signoff run of b8d046e).
   * - R-23
     - e_r parted at supply-temperature crossings: 23.2 dB at tt, 1.62 V, 85 C. Review: squared-input error binds.
     - blocks
     - Front splitter, two identical chains (design notes 42).
     - insdbl_fin_crossings.toml: least 25.4 dB (signoff run of b8d046e, extracted).
   * - R-24
     - The main row's tap strips ended flush with nsdm and psdm at the core's edges: nsd.5a and psd.5a, two
       shortfalls each of 0.125 um at (0, 16.87), (220.63, 16.87) and (0, 0.24), (220.63, 0.24).
     - blocks
     - The strips' implant reaches 0.125 um past their ends (design notes 43).
     - tests/test_implant_enclosure.py on build/gds/insdbl_core.gds: no shortfall (clean-clone CI of
       30dc4d9).
