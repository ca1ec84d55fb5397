* insdbl_comparator: fires where the triangle crosses its own mean.
* tri: the integrator's triangle; ibias: 20 uA sunk from the bench;
* cmp: rail-to-rail, high while tri is below ref (after the output inverter
* and a second inverter).
* A small linear nfet_01v8_lvt pair compares tri with ref = tri low-passed by
* R2 C2; its pfet mirror load is shunted by RL for a low gain G = gm RL ~ 3 and
* a fast drain node (RL Co ~ 30 ps), so the pair never clips (DR-1). Cac
* removes the drain's mean, and the self-biased output inverter trips where the
* drain crosses its own mean, i.e. where tri = ref: the pair's offset and the
* mirror's balance point cancel to first order (DR-2).
.subckt insdbl_comparator vdd vss tri ibias cmp
* Reference low-pass: R2 C2 = 10 ns = 4 R1C1. R2 about 20 kohm (res_high_po
* 0.35 um wide, 20 um long); C2 0.5 pF (15.8 um square). C2 also takes the
* ref-side gate's charge kick: ~1 fC per crossing is ~1 mV, ~3 ps (DR-4).
XR2 tri ref vss sky130_fd_pr__res_high_po_0p35 l=20 mult=1
XC2 ref vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mult=1
* Tail mirror: ibias into a diode of one 2/0.5 finger, mirrored by 23 equal
* fingers to 460 uA (equal fingers keep the ratio: one 46 um device falls in
* another model bin, entry G-N92-0.5). L = 0.5 um for output resistance.
XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=23 as=6.96 ad=6.96 ps=54.96 pd=54.96
* Pair: nfet_01v8_lvt 24/0.35 each (8.4 um2), 230 uA each (entry
* G-NL24-0.35 of scripts/tables/gmid_sized.csv): Vgs 0.69 V at tt with tri at
* 0.9 V (doubler bench operating point: tail at 0.21 V). At ss_cold the pair
* needs more Vgs than the 0.62 V budget (0.80 V at 460 uA, cmp_headroom.csv
* H-ss_cold), so the tail's headroom there is open (signoff/pending).
* M1 takes ref (its drain is the mirror's diode, a low-impedance node, so
* little kick reaches C2); M2 takes tri, whose drain kick lands on C1.
XM1 d1 ref tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM2 d2 tri tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58
* Mirror: pfet_01v8_lvt 16/0.35 at 230 uA (~14 uA/um, entry G-PL6-0.35
* scaled by width): Vsg 0.72 V, drains at 1.08 V at tt (doubler bench
* operating point), the pair's Vds well above Vdsat. A 6 um mirror at 460 uA needed Vsg = 1.26 V and left the tail
* in triode (cmp_headroom.csv, H-tt).
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
* RL: 2 kohm between the drains (res_high_po 1.41 um wide, 8 um long). The
* diode node stays at AC ground for the differential signal, so only the
* output device's half of it flows in RL: G = gm RL / 2 ~ 2.5.
XRL d2 d1 vss sky130_fd_pr__res_high_po_1p41 l=8 mult=1
* Cac: 0.4 pF (14.1 um square), top plate on the drain; with Rfo/(1+A) at the
* inverter's input, a high-pass corner near 10 MHz, far under fin.
XCac d2 cg sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 mult=1
* Rfo: ~50 kohm (res_high_po 0.35 um wide, 50 um long) self-biases the
* output inverter at its own trip point; Rfo Cac = 20 ns settles the bias in
* well under 1 us, and a longer resistor's own capacitance slowed the
* decision (comparator bench: 219 ps at 200 um, 175 ps at 50 um).
XRfo cg co vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1
* Output inverter: 4 units of the centred cell in fingers (entry
* C-1.5-0.5-k4f: VM - VDD/2 = -6.9 / +1.5 / +5.1 mV at tt / ss_cold / ff_hot,
* DR-5), deciding on the drain's ramp of G s.
XM7n co cg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 as=0.87 ad=0.58 ps=7.74 pd=5.16
XM7p co cg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 as=1.305 ad=0.87 ps=10.74 pd=7.16
XM7pl co cg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=4 as=0.435 ad=0.29 ps=4.74 pd=3.16
* Second inverter: squares the first one's edge. N 2/0.15, P 6/0.15: a light
* load on co (the first inverter's lag grows with it), and a ratio of 3 for
* equal rise and fall (entry D-N2P6-10f: 20-80% 20.4 / 20.2 ps at tt; the
* centred cell here rose 19 ps slower than it fell in the doubler bench).
XM8n cmp co vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM8p cmp co vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Estimated wire loads (until the block is drawn).
Cw_d2 d2 vss 4f
Cw_cg cg vss 2f
Cw_ref ref vss 3f
Cw_co co vss 2f
Cw_cmp cmp vss 2f
.ends insdbl_comparator
