* insdbl_top: input stage, core and the self-test's two prescalers
.include insdbl_inbuf.spice
.include insdbl_core.spice
.include insdbl_div8.spice
.subckt insdbl_top vdd vss rf_in ibias test_en lo_out clk_in8 clk_out8
xin vdd vss rf_in bufo insdbl_inbuf
xcore vdd vss bufo ibias lo_out sq_tap insdbl_core
xdi vdd vss sq_tap test_en clk_in8 insdbl_div8
xdo vdd vss lo_out test_en clk_out8 insdbl_div8
.ends insdbl_top
