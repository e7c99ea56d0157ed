* array p-well: well resistance in four sections and its junction to the deep n-well

.subckt pwell vpw r0 r1 r2 r3 vdd

* well resistance, one section per four rows
* Estimate for a 16 x 16 array of 2.6 x 1.8 um cells with the contact at the row 0 edge. The p-well
* stripes run along the columns and fill about half the width, so a four-row section is about 7.2 um
* long and 19 um wide, 0.38 squares at the kit's 3.05 kOhm/sq isolated p-well figure.
R0 vpw r0 1.2k
R1 r0 r1 1.2k
R2 r1 r2 1.2k
R3 r2 r3 1.2k

* p-well to deep n-well, per section: 150 um2 of floor and 230 um of stripe edge
* ngspice divides the kit diode's series resistance by the area, so at 150 um2 it falls to 6e-12 Ohm
* and the DC solution picks up tens of uA of false current. We give the diode a token area and carry
* the floor as 153 um of extra edge, which has the same zero-bias capacitance (0.38 fF/um2 against 0.37 fF/um).
XD0 r0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-7 perim=383
XD1 r1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-7 perim=383
XD2 r2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-7 perim=383
XD3 r3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-7 perim=383

.ends
