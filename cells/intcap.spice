* integrating capacitors C and 3C with reset switches

.subckt intcap rep1 rep3 ref3 ref1 int_rst vss

* 0.8 pF units, top plate on the integrating node
XC1 rep1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC3R1 rep3 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC3R2 rep3 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC3R3 rep3 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC3F1 ref3 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC3F2 ref3 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC3F3 ref3 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XC1F ref1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* edge dummies
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD3 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD4 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD5 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD6 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD7 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD8 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD9 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD17 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD18 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD19 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD20 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD21 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCD22 vss vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* reset switches, long for low leakage at ff and 85 C
XS1 rep1 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS1F ref1 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* The two extra switches on each 3C node are driven like the real one, so that their
* charge injection scales 3:1 with the capacitor as well as their leakage.
XS3R1 rep3 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3R2 rep3 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3R3 rep3 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3F1 ref3 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3F2 ref3 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3F3 ref3 int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
