* insdbl_squarer: turns the input stage's amplified sine into a rail-to-rail
* square, and feeds the integrator driver, the direct path and the input
* prescaler's tap.
* in: insdbl_inbuf's out. sq_int: drives R1 of the integrator. sq_dir: the
* direct path's start (same phase as sq_int). sq_tap: the input prescaler's
* clock, taken through a Schmitt trigger at the input stage's output so that
* a dead input's amplified noise can't clock it (review case: a dead input
* must not pass the self-test).
.subckt insdbl_squarer vdd vss in sq_int sq_dir sq_tap
* s1: same ratio and L as the input stage (centred cell in fingers, entry
* C-1.5-0.5-k4f: VM - VDD/2 = -6.9 / +1.5 / +5.1 mV at the three corners),
* 4 units: its trip point tracks the input stage's bias, and its area lowers
* sigma(VM) for the mismatch budget (DR-6).
XM1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 as=0.87 ad=0.58 ps=7.74 pd=5.16
XM1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 as=1.305 ad=0.87 ps=10.74 pd=7.16
XM1pl n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=4 as=0.435 ad=0.29 ps=4.74 pd=3.16
* s2: the centred cell with its pfet_01v8 widened from 12 to 18 um, so that
* its rise and fall into the two drivers' 60 fF match (entry D-C2.25-8-60f:
* 28.7 / 25.5 ps at tt, against 37.8 / 25.7 ps at 12 um, D-C8-60f; doubler
* bench: a 13 ps duty error at 12 um); its input is already near
* rail-to-rail, so its own trip point (-26 mV at tt) weighs little.
XM2n sq n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 as=1.45 ad=1.16 ps=12.9 pd=10.32
XM2p sq n1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=8 as=3.262 ad=2.61 ps=25.4 pd=20.32
XM2pl sq n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 as=0.725 ad=0.58 ps=7.9 pd=6.32
* Integrator driver: into R1 = 1 kohm. Ron of N 16/0.15 about 60 ohm and of
* P 44/0.15 about 60 ohm, so the driver adds under 7% to R1 and its up and
* down resistances and edges match (entry D-N16P44-1k2.5p: 12.5 / 12.4 ps at
* tt; at 36 um, D-N16P36-1k2.5p, the rise came 1 to 5 ps later).
XMin sq_int sq vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMip sq_int sq vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 as=12.76 ad=12.76 ps=88.58 pd=88.58
* Direct-path driver: the integrator driver scaled by about 1/4, into the
* XOR's first delay-line inverter. Its delay is ~8 ps longer than the big
* driver's into R1 (entries D-N4P11-10f, D-N16P44-1k2.5p: 21 against 12 ps at
* tt); the direct path's delay line absorbs it.
XMdn sq_dir sq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMdp sq_dir sq vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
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
* Estimated wire loads (until the block is drawn).
Cw_n1 n1 vss 2f
Cw_sq sq vss 4f
Cw_int sq_int vss 5f
Cw_dir sq_dir vss 3f
.ends insdbl_squarer
