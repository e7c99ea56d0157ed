* body-bias driver: tap ladder and unity-gain follower into the array p-well

* The follower's feedback comes in on sense, so that the loop closes at the p-well itself.
.subckt bbdrv vbbref rbb zbb fbb ib out sense vdd vneg vss
Xladder vbbref vneg rbb zbb fbb tap vdd vss bb_ladder
Xota tap sense out ib vdd vneg vss bb_ota
.ends
