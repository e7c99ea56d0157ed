* column periphery with its access control: sixteen columns and ctrl

.subckt columns bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy aq0 aq1 aq2 aq3 wlen vdd vss

Xctrl clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rdy aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 pre_b wlen sae wen vdd vss ctrl

Xcol0 bl0 blb0 pre_b wen sae dq0 q0 vdd vss column
Xcol1 bl1 blb1 pre_b wen sae dq1 q1 vdd vss column
Xcol2 bl2 blb2 pre_b wen sae dq2 q2 vdd vss column
Xcol3 bl3 blb3 pre_b wen sae dq3 q3 vdd vss column
Xcol4 bl4 blb4 pre_b wen sae dq4 q4 vdd vss column
Xcol5 bl5 blb5 pre_b wen sae dq5 q5 vdd vss column
Xcol6 bl6 blb6 pre_b wen sae dq6 q6 vdd vss column
Xcol7 bl7 blb7 pre_b wen sae dq7 q7 vdd vss column
Xcol8 bl8 blb8 pre_b wen sae dq8 q8 vdd vss column
Xcol9 bl9 blb9 pre_b wen sae dq9 q9 vdd vss column
Xcol10 bl10 blb10 pre_b wen sae dq10 q10 vdd vss column
Xcol11 bl11 blb11 pre_b wen sae dq11 q11 vdd vss column
Xcol12 bl12 blb12 pre_b wen sae dq12 q12 vdd vss column
Xcol13 bl13 blb13 pre_b wen sae dq13 q13 vdd vss column
Xcol14 bl14 blb14 pre_b wen sae dq14 q14 vdd vss column
Xcol15 bl15 blb15 pre_b wen sae dq15 q15 vdd vss column

.ends
