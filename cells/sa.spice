* StrongARM sense amplifier with SR output latch, one column

.subckt sa bl blb sae q vdd vss

* tail
XMT tail sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair, long for offset
XMIN1 x1 bl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMIN2 x2 blb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58

* regenerative pair
XMN1 outn outp x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMN2 outp outn x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMP1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMP2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* reset
XMR1 outn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMR2 outp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMR3 x1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMR4 x2 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output latch, holds q while both outputs sit at reset
XL1 outn qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
XL2 outp q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

.ends
