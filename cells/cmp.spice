* StrongARM comparator with a low-Vt PMOS input pair and SR latch

.subckt cmp inp inm en clr q vdd vss

* clock phases
XIEN en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
XTON clr en vss vss vdd vdd tail_b sky130_fd_sc_hd__nor2_1

* The tail current is turned on in the clear cycle, one cycle before the input pair is released.
* The pair then sits at its operating point when en rises, so the large gate-source coupling
* step lands on all input nodes a cycle early and alike, and the decision sees little kickback.
* The tail is a narrow device that passes 6 to 17 uA over the corners.
XTAIL tail tail_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input pair, large for 1.3 mV Vt sigma
XINP xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 as=6.96 ad=6.96 ps=48.58 pd=48.58
XINM xm inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 as=6.96 ad=6.96 ps=48.58 pd=48.58

* cross-coupled pair, low Vt so that the outputs move once xp and xm pass 0.5 V
XPP outp outm xp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPM outm outp xm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNP outp outm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNM outm outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset to ground
XRXP xp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRXM xm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XROP outp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XROM outm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* The side with the lower input wins, so outm rises when inp is above inm.
XISET outm vss vss vdd vdd set_b sky130_fd_sc_hd__inv_1
XIRST outp vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1

* SR latch with clear
XICLR clr vss vss vdd vdd clr_b sky130_fd_sc_hd__inv_1
XNQ set_b qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
XNQB rst_b q clr_b vss vss vdd vdd qb sky130_fd_sc_hd__nand3_1

.ends
