* two cells in the form of the bench's netlist, the core flat as Magic extracts it
.subckt lmon_core vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd vss
X0 xlo_tail rep1 xlo_xp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=3
X5 rep3 vss sky130_fd_pr__cap_mim_m3_1 l=19.85 w=19.85
X9 ref3 vss sky130_fd_pr__cap_mim_m3_1 l=19.85 w=19.85
X17 vdd iref ref1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
.ends lmon_core

.subckt cmp inp inm en clr q vdd vss
XIEN en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
.ends cmp
