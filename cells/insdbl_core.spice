* insdbl_core: the squarer-integrator-comparator-XOR core, the drawn part
.include insdbl_squarer.spice
.include insdbl_integrator.spice
.include insdbl_comparator.spice
.include insdbl_xor.spice
.subckt insdbl_core vdd vss in ibias lo sq_tap
xsq vdd vss in sq_int sq_dir sq_tap insdbl_squarer
xint vss sq_int tri insdbl_integrator
xcmp vdd vss tri ibias cmp insdbl_comparator
xxor vdd vss sq_dir cmp lo insdbl_xor
.ends insdbl_core
