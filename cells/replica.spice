* replica of the bitcell pull-down, 64 devices in their own p-well

.subckt replica rep vgrep vssrep en_rep vdd

* Device size is the bitcell pull-down's (cells/bitcell.spice, XMPD1 and XMPD2).
* Change it here only, together with the bitcell.
.param wpd=0.84 lpd=0.15

* unit array
XU0 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU1 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU2 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU3 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU4 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU5 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU6 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU7 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU8 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU9 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU10 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU11 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU12 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU13 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU14 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU15 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU16 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU17 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU18 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU19 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU20 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU21 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU22 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU23 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU24 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU25 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU26 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU27 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU28 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU29 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU30 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU31 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU32 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU33 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU34 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU35 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU36 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU37 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU38 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU39 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU40 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU41 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU42 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU43 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU44 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU45 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU46 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU47 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU48 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU49 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU50 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU51 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU52 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU53 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU54 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU55 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU56 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU57 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU58 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU59 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU60 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU61 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU62 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}
XU63 rep vgrep src vssrep sky130_fd_pr__nfet_01v8 w={wpd} l={lpd} as={0.29*wpd} ad={0.29*wpd} ps={2*(wpd+0.29)} pd={2*(wpd+0.29)}

* enable footer, wide so that 1 uA drops under 1 mV
XEN src en_rep vssrep vssrep sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* The p-well to deep n-well junction is left out. The kit's pw2dn diode shows several nA of
* spurious transient current at a node held near 0 V, which would corrupt the replica current
* measured at vssrep, while its true leakage is a few pA.

.ends
