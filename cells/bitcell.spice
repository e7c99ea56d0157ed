* 6T bitcell, NMOS body on the array p-well

.subckt bitcell bl blb wl vdda vss vpw

* pull-down, beta ratio 2 against the access device
XMPD1 q qb vss vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMPD2 qb q vss vpw sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* access
XMPG1 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPG2 blb wl qb vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pull-up
XMPU1 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPU2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
