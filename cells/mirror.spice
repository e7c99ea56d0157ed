* PMOS current mirrors of the leakage monitor, replica and reference sides

.subckt mirror rep iref iota rep1 rep3 ref3 ref1 en_rep vdd vss

* Every mirror device is three units of w=1 l=20, narrow and long for about 1.2 % current
* sigma per device at 33 nA.

* replica diode
XRD1 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRD2 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRD3 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica to C and 3C
XRC1 rep1 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRC2 rep1 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRC3 rep1 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRT1 rep3 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRT2 rep3 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRT3 rep3 rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reference diode
XFD1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFD2 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFD3 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reference to 3C and C
XFT1 ref3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFT2 ref3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFT3 ref3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFC1 ref1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFC2 ref1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFC3 ref1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* dummy drains, two sets on each 3C node
XDR1 rep3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR2 rep3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR3 rep3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR4 rep3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR5 rep3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR6 rep3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF1 ref3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF2 ref3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF3 ref3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF4 ref3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF5 ref3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDF6 ref3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pre-bias source, a copy of iref divided by three in the NMOS mirror
XPB1 pbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPB2 pbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPB3 pbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNB1 pbn pbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNB2 pbn pbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNB3 pbn pbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNS pbs pbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* The pre-bias switch is closed whenever en_rep is low, retention included, so that the
* replica gate never relaxes and the settle step starts from the I_LO operating point.
XINV en_rep vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
XTN pbs en_b rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XTP pbs en_rep rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* OTA bias, about 20 x iref, short units sized at tt
XOB1 iota iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
XOB2 iota iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
XOB3 iota iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
XOB4 iota iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58

.ends
