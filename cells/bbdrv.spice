* body-bias driver: tap ladder and unity-gain follower into the array p-well

.subckt bbdrv vbbref rbb zbb fbb ib vpw vdd vneg vss
Xladder vbbref vneg rbb zbb fbb tap vdd vss bb_ladder
Xota tap vpw vpw ib vdd vneg vss bb_ota
.ends
