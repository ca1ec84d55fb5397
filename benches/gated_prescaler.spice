* gated_prescaler: insdbl_div8 gated off (test_en low) as its clock pin sees it
* The devices of insdbl_div8 that clk drives, with en_n high and enl low, and their estimated wiring. Its
* other 41 devices hold still, and in a core or block run they would double the run's time.
.subckt gated_prescaler vdd vss clk
XMl_p1 lx vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMl_p2 enl clk lx vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 as=0.348 ad=0.348 ps=2.98 pd=2.98
XMl_n enl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMg_nc ckn clk gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_ne gx enl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMg_pc ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg_pe ckn enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Cw_clk clk vss 1f
Cw_enl enl vss 1f
Cw_ckn ckn vss 1f
.ends gated_prescaler
