* array p-well: well resistance and its junction to the deep n-well

.subckt pwell vpw well vdda

* well resistance
* The drawn well is nine bands between the cells' n-well rows, each tapped at all 17 column
* edges, so no device lies more than 2.5 um from a tap. A half segment of 2.5 um by 3.2 um is
* 0.78 squares at the kit's 3.05 kOhm/sq, about 0.8 kOhm distributed, and 144 of them in
* parallel come to 5.6 Ohm.
R0 vpw well 5.6

* p-well to deep n-well, 2257 um2 of floor and 1530 um of edge in the drawn core
* ngspice divides the kit diode's series resistance by the area, so at 2257 um2 it falls to
* nearly nothing and the DC solution picks up tens of uA of false current. We give the diode a
* token area and carry the floor as 2318 um of extra edge, which has the same zero-bias
* capacitance (0.38 fF/um2 against 0.37 fF/um). The deep n-well is on vdda, because the cells'
* n-wells inside it join it.
XD0 well vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-7 perim=3848

.ends
