* insdbl_squarer: turns the input stage's amplified sine into a rail-to-rail
* square, and feeds the integrator driver, the direct path and the input
* prescaler's tap.
* in: insdbl_inbuf's out. sq_int: drives R1 of the integrator. sq_dir: the
* direct path's start (same phase as sq_int). sq_tap: the input prescaler's
* clock, taken through a Schmitt trigger at the input stage's output so that
* a dead input's amplified noise can't clock it (review case: a dead input
* must not pass the self-test).
.subckt insdbl_squarer vdd vss in sq_int sq_dir sq_tap
* s1: 4 units of the input stage's symmetric cell (entry S-4), so it trips
* where the input stage's output sits, with the same curve. At 4 units
* against s2 it follows its slow input at 0.3 Vpp closely (a 2-unit s1 lagged
* on its rising edge and left 10 to 20 ps of duty error there), and its area
* lowers sigma(VM) for the mismatch budget (DR-6). Its pfet_01v8_lvt count
* is the duty's most sensitive size: 14 or 18 fingers in place of 16 move the
* squared input by -10 to -19 ps or +9 to +18 ps.
XM1nl n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=20 as=1.595 ad=1.45 ps=17.38 pd=15.8
XM1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 as=0.87 ad=0.58 ps=7.74 pd=5.16
XM1pl n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=16 as=3.915 ad=3.48 ps=32.22 pd=28.64
* s2: nfet_01v8 against pfet_01v8_lvt alone (entry N8-PL20). Its input is
* already rail to rail, so its trip point (+60 mV) weighs little; what counts
* is that its rise and fall into the two drivers track over corners, which a
* pfet_01v8 does not (with 18 um of pfet_01v8 it added +10 to +13 ps at
* ss_cold and -8 ps at ff_hot).
XM2n sq n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.16 ps=12.9 pd=10.32
XM2pl sq n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=8 as=3.625 ad=2.9 ps=27.9 pd=22.32
* Integrator driver: into R1 = 1 kohm. Ron of N 16/0.15 about 60 ohm and of
* P 44/0.15 about 60 ohm, so the driver adds under 7% to R1 and its up and
* down resistances match (entry D-N16P44-1k2.5p).
XMin sq_int sq vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMip sq_int sq vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 as=12.76 ad=12.76 ps=88.58 pd=88.58
* Direct-path driver: into the XOR's first delay-line inverter. At 4/11 it
* came 9 to 15 ps after the integrator driver, whose resistive load makes
* it fast; at 10/27.5 it comes 4 to 10 ps after (squarer bench, skew_ps).
XMdn sq_dir sq vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMdp sq_dir sq vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 as=7.975 ad=7.975 ps=55.58 pd=55.58
* Schmitt trigger on in (six devices): thresholds VDD/2 +0.20/-0.24 V at tt,
* +0.26/-0.39 V at ss_cold, +0.18/-0.16 V at ff_hot (DC sweep), far above the
* amplified leak or noise of a dead input (tens of mV there) and below the
* smallest signal (+-0.68 V at 0.3 Vpp in, ss_cold, squarer bench). Stacks of
* 1/0.15 (N) and 2/0.15 (P); the feedback devices at the kit's least width
* set the hysteresis (with 1 um and 2 um feedback it was +-0.34 V at tt and
* +0.38/-0.45 V at ss_cold, more than the signal there).
XMs1 sa in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs2 sb in sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs3 sa sb vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMs4 sc in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMs5 sb in sc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMs6 sc sb vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* Tap buffer: restores the Schmitt's edges and drives the prescaler's gate.
XMtn sq_tap sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtp sq_tap sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Estimated wire loads (until the block is drawn). The Schmitt's inner nets
* are short local straps; sq_tap runs to the input prescaler's gate.
Cw_n1 n1 vss 3f
Cw_sq sq vss 5f
Cw_int sq_int vss 5f
Cw_dir sq_dir vss 3f
Cw_sa sa vss 0.5f
Cw_sb sb vss 1f
Cw_sc sc vss 0.5f
Cw_tap sq_tap vss 2f
.ends insdbl_squarer
