* sram_abb: 16x16 retention SRAM with leakage-binned adaptive body bias

.subckt sram_abb vdd vdda vss vneg vbbref iref vgrep vssrep clk_cal rst_n wake ready bin0 bin1
+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* memory
Xarray clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready well vdd vdda vss array
Xpwell vpw well vdda pwell

* bias loop
Xabb vdd vss vneg vbbref iref vgrep vssrep clk_cal rst_n wake ready bin0 bin1 vpw abb

.ends
