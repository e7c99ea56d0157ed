* body-bias reference ladder and tap select

.subckt bb_ladder vbbref vneg rbb zbb fbb tap vdd vss

* ladder, 0.8 MOhm a segment
* The ladder is 3.4 MOhm at nominal and 2.9 MOhm at res low and -40 C, so it draws under 0.4 uA
* and a 10 kOhm source on vbbref moves the +0.25 V tap by under 3 mV.
XR11 vneg n11 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR14 n13 tap_rbb vss sky130_fd_pr__res_high_po w=0.35 l=214
XR21 tap_rbb n21 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR22 n21 n22 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR23 n22 n23 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR24 n23 tap_zbb vss sky130_fd_pr__res_high_po w=0.35 l=214
XR31 tap_zbb n31 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR32 n31 n32 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR33 n32 n33 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR34 n33 tap_fbb vss sky130_fd_pr__res_high_po w=0.35 l=214
XR41 tap_fbb n41 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR42 n41 n42 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR43 n42 n43 vss sky130_fd_pr__res_high_po w=0.35 l=214
XR44 n43 vbbref vss sky130_fd_pr__res_high_po w=0.35 l=214

* tap switches, p-well on vneg
* The +0.25 V switch has only about 0.25 V of overdrive at ss, -40 C, 1.62 V. It feeds a gate and carries no DC current.
XMR tap_rbb rbb tap vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMZ tap_zbb zbb tap vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMF tap_fbb fbb tap vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* no code asserted: fall back to the 0 V tap
XNONE rbb zbb fbb vss vss vdd vdd none sky130_fd_sc_hd__nor3_1
XMN tap_zbb none tap vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends
