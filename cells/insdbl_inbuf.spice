* insdbl_inbuf: AC-coupled self-biased input inverter.
* in: the LO pin (50 ohm source outside); out: to the squarer.
* Rf forces mean(g) = mean(out) = the inverter's trip point VM, so the stage
* sits at its highest gain whatever the source's DC level. The PMOS is split
* into a pfet_01v8 and a pfet_01v8_lvt: their VM drifts over corners run in
* opposite directions, so VM stays within 10 mV of VDD/2 at tt, ss_cold and
* ff_hot (DR-5; inverter VM table, see doc/design-notes.md).
.subckt insdbl_inbuf vdd vss in out
* Cc: 2 pF (w = l = 31.62 um at 2 fF/um2). With Rf/(1+A0) = 50k/13 = 3.8 kohm
* at the gate the high-pass corner is about 20 MHz; Cc >> the gate's Miller
* capacitance (~120 fF), so about 6% of the sine is lost. Top plate on in.
XCc in g sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 mult=1
* Rf: about 50 kohm (res_high_po 0.35 um wide, 50 um long: 325 ohm/sq at the
* narrow width's effective 0.33 um). Large against the inverter's output
* resistance, so it barely loads the gain; Rf Cc = 100 ns, the bias's
* large-signal settling time constant when the output clips (start-up < 1 us).
XRf g out vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1
* Inverter: 8 units of the centred cell (entry C-1.5-0.5 of
* scripts/tables/inv_centred.csv: VM - VDD/2 = -6.9 / +5.0 / +0.2 mV at tt /
* ss_cold / ff_hot, 31 uA per unit at VM), drawn as 8 fingers so that each
* finger is a unit (one 4 um finger misses DR-5: entry C-1.5-0.5-k4, -37 mV).
* Four units gave a gain of only 4.1 at 0.66 GHz at ss_cold with 5 fF a unit
* of load (C-1.5-0.5-k4f); eight units drive the squarer's 4-unit first stage
* and the Schmitt with twice the current (their gain at ss_cold is not tabled
* yet), and the area lowers sigma(VM) for the mismatch budget (DR-6).
XMn out g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.16 ps=12.9 pd=10.32
XMp out g vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=8 as=2.175 ad=1.74 ps=17.9 pd=14.32
XMpl out g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 as=0.725 ad=0.58 ps=7.9 pd=6.32
* Estimated wire loads (until the block is drawn): gate net and output net.
Cw_g g vss 3f
Cw_out out vss 3f
.ends insdbl_inbuf
