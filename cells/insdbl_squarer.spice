* insdbl_squarer: the input stage's amplified sine into a rail-to-rail square
.subckt insdbl_squarer vdd vss in sq_int sq_dir sq_tap
* s1: 4 units of the input stage's symmetric cell (entry S-4), so it trips
* where the input stage's output sits, with the same curve. At 4 units
* against s2 it follows its slow input at 0.3 Vpp closely (a 2-unit s1 lagged
* on its rising edge and left 10 to 20 ps of duty error there), and its area
* lowers sigma(VM) for the mismatch budget. Its pfet_01v8_lvt count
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
* Direct-path driver: into the direct path's front splitter. At 10/27.5 it
* comes 9 to 16 ps after the integrator driver (squarer bench, skew_ps), a
* delay common to both of sq_dir's edges, which the direct path's
* capacitors are sized to take up.
XMdn sq_dir sq vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMdp sq_dir sq vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 as=7.975 ad=7.975 ps=55.58 pd=55.58
* Schmitt trigger on in, so that a dead input's amplified leak and noise
* can't clock the input prescaler (six devices): thresholds VDD/2 +0.16/-0.11 V at tt,
* +0.21/-0.11 V at ss_cold, +0.09/-0.15 V at ff_hot (DC sweep), outside a dead
* input's leak and noise (+-30 mV around the bias at bufo) and inside the
* smallest signal (+-0.36 V at 0.3 Vpp and 0.66 GHz, ss_cold, into the drawn
* core). The stacks are lvt: with standard-Vt stacks the devices sit near
* threshold at ss_cold, the hysteresis opened to +0.26/-0.39 V, and sb, with
* the drawn core's 11 fF of wiring, rose too slowly to flip at 0.3 Vpp.
XMs1 sa in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMs2 sb in sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMs3 sa sb vdd vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XMs4 sc in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMs5 sb in sc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMs6 sc sb vss vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* Tap buffer: restores the Schmitt's edges and drives the prescaler's gate,
* small so as to load sb lightly.
XMtn sq_tap sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMtp sq_tap sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends insdbl_squarer
