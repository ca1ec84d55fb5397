# Timing repair after the tree, in place of the stock one
# The pins' delays count from tck's mean arrival at its registers, which exists only once the tree is
# built, so the SDC is read again first.
set ::clock_tree_built 1
read_sdc $::env(SELFTEST_SDC)
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
detailed_placement
check_placement -verbose
estimate_parasitics -placement
