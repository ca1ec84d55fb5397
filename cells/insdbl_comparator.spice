* insdbl_comparator: fires where the triangle crosses its own mean
.subckt insdbl_comparator vdd vss tri ibias cmp

* level shift
* tri is AC-coupled onto vb = 0.65 VDD so that the lvt pair's tail keeps about 0.2 V at ss_cold (the
* triangle's own mean, VDD/2, left it 0.06 V and in triode). Cx 1.8 pF against the pair's 50 fF of gate
* passes 97% of the triangle; Rb Cx = 20 ns, some 12 periods of the triangle.
XCx g2 tri sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XRb vb g2 vss sky130_fd_pr__res_high_po_0p35 l=12 mult=1
* vb divider, 65k over 121k, 9.7 uA at tt
XRt vdd vb vss sky130_fd_pr__res_high_po_0p35 l=70 mult=1
XRu vb vss vss sky130_fd_pr__res_high_po_0p35 l=130 mult=1
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1

* reference low-pass, R2 C2 = 10 ns
XR2 g2 ref vss sky130_fd_pr__res_high_po_0p35 l=20 mult=1
XC2 ref vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mult=1

* tail mirror, 20 uA in, 46:1, 0.86 mA out at tt (0.82 at ss_cold, 0.87 at ff_hot)
* L = 1 um: at L = 0.5 the tail's current followed the tail node, which moves with the triangle, and the
* product of that with the pair's steering put a 13 to 23 ps alternate error into d2.
XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=92 l=1 nf=46 as=13.92 ad=13.34 ps=109.9 pd=105.3

* pair, 0.43 mA each at balance
XM1 d1 ref tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=8 as=4.35 ad=3.48 ps=32.9 pd=26.32
XM2 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=8 as=4.35 ad=3.48 ps=32.9 pd=26.32

* mirror, with RL across the drains for a gain of 2 and a fast drain
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32
XRL d2 d1 vss sky130_fd_pr__res_high_po_1p41 l=4 mult=1

* AC coupling into the decision inverter
* Cac's bottom plate, with its capacitance to the substrate, goes on the driven node d2. Rf Cac = 40 ns:
* the current that Rf returns from the switching output moves both crossings early by about 14 ps, and the
* bias settles from a start-up error within 10 ns at ss_cold.
XCac cg d2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
XRf cg co vss sky130_fd_pr__res_high_po_0p35 l=54 mult=1

* decision inverter, self-biased at its trip point
* Two units of the input stage's symmetric cell (entry S-2): 151 / 51 / 277 uA a unit at the trip point
* (tt / ss_cold / ff_hot), and a curve that stays point-symmetric at ss_cold, so the decision neither slows
* 2.5 times nor takes a duty error of its own there. The standard-Vt centred cell fell to 9 uA a unit.
XM7a co cg vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=10 as=0.87 ad=0.725 ps=9.48 pd=7.9
XM7b co cg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.29 ps=5.16 pd=2.58
XM7c co cg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=8 as=2.175 ad=1.74 ps=17.9 pd=14.32

* i2, one unit of the same cell with five pfet fingers in place of four
* The fifth finger balances i2's rise against its fall into the splitter: with four, the comparator's
* output ran 15 to 18 ps short of half a period at every corner.
XM8a cmp co vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 nf=5 as=0.435 ad=0.435 ps=4.74 pd=4.74
XM8b cmp co vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM8c cmp co vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=5 as=1.305 ad=1.305 ps=10.74 pd=10.74
.ends insdbl_comparator
