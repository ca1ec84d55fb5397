* insdbl_inbuf: AC-coupled self-biased input inverter
.subckt insdbl_inbuf vdd vss in out
* Cc: 2 pF (w = l = 31.62 um at 2 fF/um2). With Rf/(1+A0) at the gate the
* high-pass corner is about 20 MHz; Cc >> the gate's Miller capacitance, so
* a few percent of the sine is lost. Top plate on in.
XCc in g sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 mult=1
* Rf: about 50 kohm (res_high_po 0.35 um wide, 50 um long). Rf Cc = 100 ns
* sets the bias's large-signal settling (start-up < 1 us).
XRf g out vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1
* Rf forces mean(g) = mean(out), so the stage sits at its highest gain
* whatever the source's DC level. Driven hard, that same loop moves the bias
* wherever the transfer curve is not point-symmetric about VM, and the duty of
* everything after it moves with the bias: the cell is chosen for a symmetric
* curve as well as for VM (scripts/tables/inv_symmetry.csv).
* Inverter: 2 units of the symmetric cell (entry S-2): per unit
* nfet_01v8_lvt 5 x 0.5/0.35, nfet_01v8 1/0.15, pfet_01v8_lvt 4 x 1.5/0.35.
* Both sides are mostly low-Vt devices of one length, so the pull-up a
* falling input gives matches the pull-down of an equal rising one better
* over the corners (Ip/In at 0.2 V: 0.80 / 0.71 / 0.86 at tt / ss_cold /
* ff_hot, against 0.71 / 0.37 / 0.80 for the centred cell); the short
* nfet_01v8 trims VM (+13 / +4 / +12 mV). s1 is the same cell, so it trips
* where this stage's output sits. Driven at 1.2 Vpp at ss_cold the bias
* still sits 27 mV under VDD/2 with s1's gates on the output (10 mV with a
* light load; the centred cell: 28 mV), and that is most of the squared
* input's duty error there.
XMnl out g vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=10 as=0.87 ad=0.725 ps=9.48 pd=7.9
XMn out g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XMpl out g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=8 as=2.175 ad=1.74 ps=17.9 pd=14.32
* Estimated wire loads (until the block is drawn): gate net and output net.
Cw_g g vss 3f
Cw_out out vss 3f
.ends insdbl_inbuf
