* bitline precharge and equaliser, one column

.subckt precharge bl blb pre_b vdd

* precharge, full restore within the clk low phase
XMP1 bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMP2 blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* equaliser
XMEQ bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
