* insdbl_inbuf: AC-coupled self-biased input inverter.
* in: the LO pin (50 ohm source outside); out: to the squarer.
* Rf forces mean(g) = mean(out) = the inverter's trip point VM, so the stage
* sits at its highest gain whatever the source's DC level. The PMOS is split
* into a pfet_01v8 and a pfet_01v8_lvt: their VM drifts over corners run in
* opposite directions, so VM stays within 10 mV of VDD/2 at tt, ss_cold and
* ff_hot (DR-5; inverter VM table, see docs/design-notes.md).
.subckt insdbl_inbuf vdd vss in out
* Cc: 1 pF (w = l = 22.36 um at 2 fF/um2). With Rf/(1+A0) = 100k/13 = 7.7 kohm
* at the gate the high-pass corner is about 20 MHz; Cc >> the gate's Miller
* capacitance (~60 fF) so less than 6% of the sine is lost. Top plate on in.
XCc in g sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 mult=1
* Rf: about 100 kohm (res_high_po 0.35 um wide, 100 um long: 325 ohm/sq at the
* narrow width's effective 0.33 um). Large against the inverter's output
* resistance, so it barely loads the gain; settles the bias in ~ 8 Rf Cc/(1+A0).
XRf g out vss sky130_fd_pr__res_high_po_0p35 l=100 mult=1
* Inverter: 4 units of the centred cell (N 1/0.15, P 1.5/0.15 + Plvt 0.5/0.35).
* The unit's small-signal gain at VM is 12 and it draws 25 uA idle; four units
* give gain >= 5 at 0.66 GHz into the squarer's first stage and Rf, and keep
* sigma(VM) low enough for the mismatch budget (DR-6).
XMn out g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMp out g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpl out g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Estimated wire loads (until the block is drawn): gate net and output net.
Cw_g g vss 3f
Cw_out out vss 3f
.ends insdbl_inbuf
