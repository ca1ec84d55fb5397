* insdbl_integrator: the passive RC integrator, R1 C1
.subckt insdbl_integrator vss in tri
* R1 C1 = 2.5 ns: the crossing falls T/4 (1 - T/(8 R1C1)) after each edge,
* 4.2% short of 50% duty at 0.6 GHz, which the comparator path's delay makes
* up; the triangle swings about VDD T/(4 R1C1) = 0.3 Vpp with a slope of
* VDD/(2 R1C1) = 0.36 mV/ps at its mean, linear enough for the pair.
* R1: 1 kohm for 0.8 mW of drive power (VDD^2/4R1), res_high_po 2.85 um wide,
* 8 um long (325 ohm/sq plus the heads).
XR1 in tri vss sky130_fd_pr__res_high_po_2p85 l=8 mult=1
* C1: 2.5 pF of MIM as two 25 x 25 um plates (2 fF/um2), top plate on tri.
XC1a tri vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
XC1b tri vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
.ends insdbl_integrator
