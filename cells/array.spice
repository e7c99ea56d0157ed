* 16x16 array with its periphery and p-well

.subckt array clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy vpw vdd vdda vss

* control and row decoder
Xctrl clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rdy aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 pre_b wlen sae wen vdd vss ctrl
Xrowdec aq0 aq1 aq2 aq3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rowdec

* p-well, rows 4k to 4k+3 on section rk
Xpwell vpw r0 r1 r2 r3 vdd pwell

* column periphery
Xpre0 bl0 blb0 pre_b vdd precharge
Xwdrv0 bl0 blb0 dq0 wen vdd vss wdrv
Xsa0 bl0 blb0 sae q0 vdd vss sa
Xpre1 bl1 blb1 pre_b vdd precharge
Xwdrv1 bl1 blb1 dq1 wen vdd vss wdrv
Xsa1 bl1 blb1 sae q1 vdd vss sa
Xpre2 bl2 blb2 pre_b vdd precharge
Xwdrv2 bl2 blb2 dq2 wen vdd vss wdrv
Xsa2 bl2 blb2 sae q2 vdd vss sa
Xpre3 bl3 blb3 pre_b vdd precharge
Xwdrv3 bl3 blb3 dq3 wen vdd vss wdrv
Xsa3 bl3 blb3 sae q3 vdd vss sa
Xpre4 bl4 blb4 pre_b vdd precharge
Xwdrv4 bl4 blb4 dq4 wen vdd vss wdrv
Xsa4 bl4 blb4 sae q4 vdd vss sa
Xpre5 bl5 blb5 pre_b vdd precharge
Xwdrv5 bl5 blb5 dq5 wen vdd vss wdrv
Xsa5 bl5 blb5 sae q5 vdd vss sa
Xpre6 bl6 blb6 pre_b vdd precharge
Xwdrv6 bl6 blb6 dq6 wen vdd vss wdrv
Xsa6 bl6 blb6 sae q6 vdd vss sa
Xpre7 bl7 blb7 pre_b vdd precharge
Xwdrv7 bl7 blb7 dq7 wen vdd vss wdrv
Xsa7 bl7 blb7 sae q7 vdd vss sa
Xpre8 bl8 blb8 pre_b vdd precharge
Xwdrv8 bl8 blb8 dq8 wen vdd vss wdrv
Xsa8 bl8 blb8 sae q8 vdd vss sa
Xpre9 bl9 blb9 pre_b vdd precharge
Xwdrv9 bl9 blb9 dq9 wen vdd vss wdrv
Xsa9 bl9 blb9 sae q9 vdd vss sa
Xpre10 bl10 blb10 pre_b vdd precharge
Xwdrv10 bl10 blb10 dq10 wen vdd vss wdrv
Xsa10 bl10 blb10 sae q10 vdd vss sa
Xpre11 bl11 blb11 pre_b vdd precharge
Xwdrv11 bl11 blb11 dq11 wen vdd vss wdrv
Xsa11 bl11 blb11 sae q11 vdd vss sa
Xpre12 bl12 blb12 pre_b vdd precharge
Xwdrv12 bl12 blb12 dq12 wen vdd vss wdrv
Xsa12 bl12 blb12 sae q12 vdd vss sa
Xpre13 bl13 blb13 pre_b vdd precharge
Xwdrv13 bl13 blb13 dq13 wen vdd vss wdrv
Xsa13 bl13 blb13 sae q13 vdd vss sa
Xpre14 bl14 blb14 pre_b vdd precharge
Xwdrv14 bl14 blb14 dq14 wen vdd vss wdrv
Xsa14 bl14 blb14 sae q14 vdd vss sa
Xpre15 bl15 blb15 pre_b vdd precharge
Xwdrv15 bl15 blb15 dq15 wen vdd vss wdrv
Xsa15 bl15 blb15 sae q15 vdd vss sa

* bitcells, row r column c
Xcell0_0 bl0 blb0 wl0 vdda vss r0 bitcell
Xcell0_1 bl1 blb1 wl0 vdda vss r0 bitcell
Xcell0_2 bl2 blb2 wl0 vdda vss r0 bitcell
Xcell0_3 bl3 blb3 wl0 vdda vss r0 bitcell
Xcell0_4 bl4 blb4 wl0 vdda vss r0 bitcell
Xcell0_5 bl5 blb5 wl0 vdda vss r0 bitcell
Xcell0_6 bl6 blb6 wl0 vdda vss r0 bitcell
Xcell0_7 bl7 blb7 wl0 vdda vss r0 bitcell
Xcell0_8 bl8 blb8 wl0 vdda vss r0 bitcell
Xcell0_9 bl9 blb9 wl0 vdda vss r0 bitcell
Xcell0_10 bl10 blb10 wl0 vdda vss r0 bitcell
Xcell0_11 bl11 blb11 wl0 vdda vss r0 bitcell
Xcell0_12 bl12 blb12 wl0 vdda vss r0 bitcell
Xcell0_13 bl13 blb13 wl0 vdda vss r0 bitcell
Xcell0_14 bl14 blb14 wl0 vdda vss r0 bitcell
Xcell0_15 bl15 blb15 wl0 vdda vss r0 bitcell
Xcell1_0 bl0 blb0 wl1 vdda vss r0 bitcell
Xcell1_1 bl1 blb1 wl1 vdda vss r0 bitcell
Xcell1_2 bl2 blb2 wl1 vdda vss r0 bitcell
Xcell1_3 bl3 blb3 wl1 vdda vss r0 bitcell
Xcell1_4 bl4 blb4 wl1 vdda vss r0 bitcell
Xcell1_5 bl5 blb5 wl1 vdda vss r0 bitcell
Xcell1_6 bl6 blb6 wl1 vdda vss r0 bitcell
Xcell1_7 bl7 blb7 wl1 vdda vss r0 bitcell
Xcell1_8 bl8 blb8 wl1 vdda vss r0 bitcell
Xcell1_9 bl9 blb9 wl1 vdda vss r0 bitcell
Xcell1_10 bl10 blb10 wl1 vdda vss r0 bitcell
Xcell1_11 bl11 blb11 wl1 vdda vss r0 bitcell
Xcell1_12 bl12 blb12 wl1 vdda vss r0 bitcell
Xcell1_13 bl13 blb13 wl1 vdda vss r0 bitcell
Xcell1_14 bl14 blb14 wl1 vdda vss r0 bitcell
Xcell1_15 bl15 blb15 wl1 vdda vss r0 bitcell
Xcell2_0 bl0 blb0 wl2 vdda vss r0 bitcell
Xcell2_1 bl1 blb1 wl2 vdda vss r0 bitcell
Xcell2_2 bl2 blb2 wl2 vdda vss r0 bitcell
Xcell2_3 bl3 blb3 wl2 vdda vss r0 bitcell
Xcell2_4 bl4 blb4 wl2 vdda vss r0 bitcell
Xcell2_5 bl5 blb5 wl2 vdda vss r0 bitcell
Xcell2_6 bl6 blb6 wl2 vdda vss r0 bitcell
Xcell2_7 bl7 blb7 wl2 vdda vss r0 bitcell
Xcell2_8 bl8 blb8 wl2 vdda vss r0 bitcell
Xcell2_9 bl9 blb9 wl2 vdda vss r0 bitcell
Xcell2_10 bl10 blb10 wl2 vdda vss r0 bitcell
Xcell2_11 bl11 blb11 wl2 vdda vss r0 bitcell
Xcell2_12 bl12 blb12 wl2 vdda vss r0 bitcell
Xcell2_13 bl13 blb13 wl2 vdda vss r0 bitcell
Xcell2_14 bl14 blb14 wl2 vdda vss r0 bitcell
Xcell2_15 bl15 blb15 wl2 vdda vss r0 bitcell
Xcell3_0 bl0 blb0 wl3 vdda vss r0 bitcell
Xcell3_1 bl1 blb1 wl3 vdda vss r0 bitcell
Xcell3_2 bl2 blb2 wl3 vdda vss r0 bitcell
Xcell3_3 bl3 blb3 wl3 vdda vss r0 bitcell
Xcell3_4 bl4 blb4 wl3 vdda vss r0 bitcell
Xcell3_5 bl5 blb5 wl3 vdda vss r0 bitcell
Xcell3_6 bl6 blb6 wl3 vdda vss r0 bitcell
Xcell3_7 bl7 blb7 wl3 vdda vss r0 bitcell
Xcell3_8 bl8 blb8 wl3 vdda vss r0 bitcell
Xcell3_9 bl9 blb9 wl3 vdda vss r0 bitcell
Xcell3_10 bl10 blb10 wl3 vdda vss r0 bitcell
Xcell3_11 bl11 blb11 wl3 vdda vss r0 bitcell
Xcell3_12 bl12 blb12 wl3 vdda vss r0 bitcell
Xcell3_13 bl13 blb13 wl3 vdda vss r0 bitcell
Xcell3_14 bl14 blb14 wl3 vdda vss r0 bitcell
Xcell3_15 bl15 blb15 wl3 vdda vss r0 bitcell
Xcell4_0 bl0 blb0 wl4 vdda vss r1 bitcell
Xcell4_1 bl1 blb1 wl4 vdda vss r1 bitcell
Xcell4_2 bl2 blb2 wl4 vdda vss r1 bitcell
Xcell4_3 bl3 blb3 wl4 vdda vss r1 bitcell
Xcell4_4 bl4 blb4 wl4 vdda vss r1 bitcell
Xcell4_5 bl5 blb5 wl4 vdda vss r1 bitcell
Xcell4_6 bl6 blb6 wl4 vdda vss r1 bitcell
Xcell4_7 bl7 blb7 wl4 vdda vss r1 bitcell
Xcell4_8 bl8 blb8 wl4 vdda vss r1 bitcell
Xcell4_9 bl9 blb9 wl4 vdda vss r1 bitcell
Xcell4_10 bl10 blb10 wl4 vdda vss r1 bitcell
Xcell4_11 bl11 blb11 wl4 vdda vss r1 bitcell
Xcell4_12 bl12 blb12 wl4 vdda vss r1 bitcell
Xcell4_13 bl13 blb13 wl4 vdda vss r1 bitcell
Xcell4_14 bl14 blb14 wl4 vdda vss r1 bitcell
Xcell4_15 bl15 blb15 wl4 vdda vss r1 bitcell
Xcell5_0 bl0 blb0 wl5 vdda vss r1 bitcell
Xcell5_1 bl1 blb1 wl5 vdda vss r1 bitcell
Xcell5_2 bl2 blb2 wl5 vdda vss r1 bitcell
Xcell5_3 bl3 blb3 wl5 vdda vss r1 bitcell
Xcell5_4 bl4 blb4 wl5 vdda vss r1 bitcell
Xcell5_5 bl5 blb5 wl5 vdda vss r1 bitcell
Xcell5_6 bl6 blb6 wl5 vdda vss r1 bitcell
Xcell5_7 bl7 blb7 wl5 vdda vss r1 bitcell
Xcell5_8 bl8 blb8 wl5 vdda vss r1 bitcell
Xcell5_9 bl9 blb9 wl5 vdda vss r1 bitcell
Xcell5_10 bl10 blb10 wl5 vdda vss r1 bitcell
Xcell5_11 bl11 blb11 wl5 vdda vss r1 bitcell
Xcell5_12 bl12 blb12 wl5 vdda vss r1 bitcell
Xcell5_13 bl13 blb13 wl5 vdda vss r1 bitcell
Xcell5_14 bl14 blb14 wl5 vdda vss r1 bitcell
Xcell5_15 bl15 blb15 wl5 vdda vss r1 bitcell
Xcell6_0 bl0 blb0 wl6 vdda vss r1 bitcell
Xcell6_1 bl1 blb1 wl6 vdda vss r1 bitcell
Xcell6_2 bl2 blb2 wl6 vdda vss r1 bitcell
Xcell6_3 bl3 blb3 wl6 vdda vss r1 bitcell
Xcell6_4 bl4 blb4 wl6 vdda vss r1 bitcell
Xcell6_5 bl5 blb5 wl6 vdda vss r1 bitcell
Xcell6_6 bl6 blb6 wl6 vdda vss r1 bitcell
Xcell6_7 bl7 blb7 wl6 vdda vss r1 bitcell
Xcell6_8 bl8 blb8 wl6 vdda vss r1 bitcell
Xcell6_9 bl9 blb9 wl6 vdda vss r1 bitcell
Xcell6_10 bl10 blb10 wl6 vdda vss r1 bitcell
Xcell6_11 bl11 blb11 wl6 vdda vss r1 bitcell
Xcell6_12 bl12 blb12 wl6 vdda vss r1 bitcell
Xcell6_13 bl13 blb13 wl6 vdda vss r1 bitcell
Xcell6_14 bl14 blb14 wl6 vdda vss r1 bitcell
Xcell6_15 bl15 blb15 wl6 vdda vss r1 bitcell
Xcell7_0 bl0 blb0 wl7 vdda vss r1 bitcell
Xcell7_1 bl1 blb1 wl7 vdda vss r1 bitcell
Xcell7_2 bl2 blb2 wl7 vdda vss r1 bitcell
Xcell7_3 bl3 blb3 wl7 vdda vss r1 bitcell
Xcell7_4 bl4 blb4 wl7 vdda vss r1 bitcell
Xcell7_5 bl5 blb5 wl7 vdda vss r1 bitcell
Xcell7_6 bl6 blb6 wl7 vdda vss r1 bitcell
Xcell7_7 bl7 blb7 wl7 vdda vss r1 bitcell
Xcell7_8 bl8 blb8 wl7 vdda vss r1 bitcell
Xcell7_9 bl9 blb9 wl7 vdda vss r1 bitcell
Xcell7_10 bl10 blb10 wl7 vdda vss r1 bitcell
Xcell7_11 bl11 blb11 wl7 vdda vss r1 bitcell
Xcell7_12 bl12 blb12 wl7 vdda vss r1 bitcell
Xcell7_13 bl13 blb13 wl7 vdda vss r1 bitcell
Xcell7_14 bl14 blb14 wl7 vdda vss r1 bitcell
Xcell7_15 bl15 blb15 wl7 vdda vss r1 bitcell
Xcell8_0 bl0 blb0 wl8 vdda vss r2 bitcell
Xcell8_1 bl1 blb1 wl8 vdda vss r2 bitcell
Xcell8_2 bl2 blb2 wl8 vdda vss r2 bitcell
Xcell8_3 bl3 blb3 wl8 vdda vss r2 bitcell
Xcell8_4 bl4 blb4 wl8 vdda vss r2 bitcell
Xcell8_5 bl5 blb5 wl8 vdda vss r2 bitcell
Xcell8_6 bl6 blb6 wl8 vdda vss r2 bitcell
Xcell8_7 bl7 blb7 wl8 vdda vss r2 bitcell
Xcell8_8 bl8 blb8 wl8 vdda vss r2 bitcell
Xcell8_9 bl9 blb9 wl8 vdda vss r2 bitcell
Xcell8_10 bl10 blb10 wl8 vdda vss r2 bitcell
Xcell8_11 bl11 blb11 wl8 vdda vss r2 bitcell
Xcell8_12 bl12 blb12 wl8 vdda vss r2 bitcell
Xcell8_13 bl13 blb13 wl8 vdda vss r2 bitcell
Xcell8_14 bl14 blb14 wl8 vdda vss r2 bitcell
Xcell8_15 bl15 blb15 wl8 vdda vss r2 bitcell
Xcell9_0 bl0 blb0 wl9 vdda vss r2 bitcell
Xcell9_1 bl1 blb1 wl9 vdda vss r2 bitcell
Xcell9_2 bl2 blb2 wl9 vdda vss r2 bitcell
Xcell9_3 bl3 blb3 wl9 vdda vss r2 bitcell
Xcell9_4 bl4 blb4 wl9 vdda vss r2 bitcell
Xcell9_5 bl5 blb5 wl9 vdda vss r2 bitcell
Xcell9_6 bl6 blb6 wl9 vdda vss r2 bitcell
Xcell9_7 bl7 blb7 wl9 vdda vss r2 bitcell
Xcell9_8 bl8 blb8 wl9 vdda vss r2 bitcell
Xcell9_9 bl9 blb9 wl9 vdda vss r2 bitcell
Xcell9_10 bl10 blb10 wl9 vdda vss r2 bitcell
Xcell9_11 bl11 blb11 wl9 vdda vss r2 bitcell
Xcell9_12 bl12 blb12 wl9 vdda vss r2 bitcell
Xcell9_13 bl13 blb13 wl9 vdda vss r2 bitcell
Xcell9_14 bl14 blb14 wl9 vdda vss r2 bitcell
Xcell9_15 bl15 blb15 wl9 vdda vss r2 bitcell
Xcell10_0 bl0 blb0 wl10 vdda vss r2 bitcell
Xcell10_1 bl1 blb1 wl10 vdda vss r2 bitcell
Xcell10_2 bl2 blb2 wl10 vdda vss r2 bitcell
Xcell10_3 bl3 blb3 wl10 vdda vss r2 bitcell
Xcell10_4 bl4 blb4 wl10 vdda vss r2 bitcell
Xcell10_5 bl5 blb5 wl10 vdda vss r2 bitcell
Xcell10_6 bl6 blb6 wl10 vdda vss r2 bitcell
Xcell10_7 bl7 blb7 wl10 vdda vss r2 bitcell
Xcell10_8 bl8 blb8 wl10 vdda vss r2 bitcell
Xcell10_9 bl9 blb9 wl10 vdda vss r2 bitcell
Xcell10_10 bl10 blb10 wl10 vdda vss r2 bitcell
Xcell10_11 bl11 blb11 wl10 vdda vss r2 bitcell
Xcell10_12 bl12 blb12 wl10 vdda vss r2 bitcell
Xcell10_13 bl13 blb13 wl10 vdda vss r2 bitcell
Xcell10_14 bl14 blb14 wl10 vdda vss r2 bitcell
Xcell10_15 bl15 blb15 wl10 vdda vss r2 bitcell
Xcell11_0 bl0 blb0 wl11 vdda vss r2 bitcell
Xcell11_1 bl1 blb1 wl11 vdda vss r2 bitcell
Xcell11_2 bl2 blb2 wl11 vdda vss r2 bitcell
Xcell11_3 bl3 blb3 wl11 vdda vss r2 bitcell
Xcell11_4 bl4 blb4 wl11 vdda vss r2 bitcell
Xcell11_5 bl5 blb5 wl11 vdda vss r2 bitcell
Xcell11_6 bl6 blb6 wl11 vdda vss r2 bitcell
Xcell11_7 bl7 blb7 wl11 vdda vss r2 bitcell
Xcell11_8 bl8 blb8 wl11 vdda vss r2 bitcell
Xcell11_9 bl9 blb9 wl11 vdda vss r2 bitcell
Xcell11_10 bl10 blb10 wl11 vdda vss r2 bitcell
Xcell11_11 bl11 blb11 wl11 vdda vss r2 bitcell
Xcell11_12 bl12 blb12 wl11 vdda vss r2 bitcell
Xcell11_13 bl13 blb13 wl11 vdda vss r2 bitcell
Xcell11_14 bl14 blb14 wl11 vdda vss r2 bitcell
Xcell11_15 bl15 blb15 wl11 vdda vss r2 bitcell
Xcell12_0 bl0 blb0 wl12 vdda vss r3 bitcell
Xcell12_1 bl1 blb1 wl12 vdda vss r3 bitcell
Xcell12_2 bl2 blb2 wl12 vdda vss r3 bitcell
Xcell12_3 bl3 blb3 wl12 vdda vss r3 bitcell
Xcell12_4 bl4 blb4 wl12 vdda vss r3 bitcell
Xcell12_5 bl5 blb5 wl12 vdda vss r3 bitcell
Xcell12_6 bl6 blb6 wl12 vdda vss r3 bitcell
Xcell12_7 bl7 blb7 wl12 vdda vss r3 bitcell
Xcell12_8 bl8 blb8 wl12 vdda vss r3 bitcell
Xcell12_9 bl9 blb9 wl12 vdda vss r3 bitcell
Xcell12_10 bl10 blb10 wl12 vdda vss r3 bitcell
Xcell12_11 bl11 blb11 wl12 vdda vss r3 bitcell
Xcell12_12 bl12 blb12 wl12 vdda vss r3 bitcell
Xcell12_13 bl13 blb13 wl12 vdda vss r3 bitcell
Xcell12_14 bl14 blb14 wl12 vdda vss r3 bitcell
Xcell12_15 bl15 blb15 wl12 vdda vss r3 bitcell
Xcell13_0 bl0 blb0 wl13 vdda vss r3 bitcell
Xcell13_1 bl1 blb1 wl13 vdda vss r3 bitcell
Xcell13_2 bl2 blb2 wl13 vdda vss r3 bitcell
Xcell13_3 bl3 blb3 wl13 vdda vss r3 bitcell
Xcell13_4 bl4 blb4 wl13 vdda vss r3 bitcell
Xcell13_5 bl5 blb5 wl13 vdda vss r3 bitcell
Xcell13_6 bl6 blb6 wl13 vdda vss r3 bitcell
Xcell13_7 bl7 blb7 wl13 vdda vss r3 bitcell
Xcell13_8 bl8 blb8 wl13 vdda vss r3 bitcell
Xcell13_9 bl9 blb9 wl13 vdda vss r3 bitcell
Xcell13_10 bl10 blb10 wl13 vdda vss r3 bitcell
Xcell13_11 bl11 blb11 wl13 vdda vss r3 bitcell
Xcell13_12 bl12 blb12 wl13 vdda vss r3 bitcell
Xcell13_13 bl13 blb13 wl13 vdda vss r3 bitcell
Xcell13_14 bl14 blb14 wl13 vdda vss r3 bitcell
Xcell13_15 bl15 blb15 wl13 vdda vss r3 bitcell
Xcell14_0 bl0 blb0 wl14 vdda vss r3 bitcell
Xcell14_1 bl1 blb1 wl14 vdda vss r3 bitcell
Xcell14_2 bl2 blb2 wl14 vdda vss r3 bitcell
Xcell14_3 bl3 blb3 wl14 vdda vss r3 bitcell
Xcell14_4 bl4 blb4 wl14 vdda vss r3 bitcell
Xcell14_5 bl5 blb5 wl14 vdda vss r3 bitcell
Xcell14_6 bl6 blb6 wl14 vdda vss r3 bitcell
Xcell14_7 bl7 blb7 wl14 vdda vss r3 bitcell
Xcell14_8 bl8 blb8 wl14 vdda vss r3 bitcell
Xcell14_9 bl9 blb9 wl14 vdda vss r3 bitcell
Xcell14_10 bl10 blb10 wl14 vdda vss r3 bitcell
Xcell14_11 bl11 blb11 wl14 vdda vss r3 bitcell
Xcell14_12 bl12 blb12 wl14 vdda vss r3 bitcell
Xcell14_13 bl13 blb13 wl14 vdda vss r3 bitcell
Xcell14_14 bl14 blb14 wl14 vdda vss r3 bitcell
Xcell14_15 bl15 blb15 wl14 vdda vss r3 bitcell
Xcell15_0 bl0 blb0 wl15 vdda vss r3 bitcell
Xcell15_1 bl1 blb1 wl15 vdda vss r3 bitcell
Xcell15_2 bl2 blb2 wl15 vdda vss r3 bitcell
Xcell15_3 bl3 blb3 wl15 vdda vss r3 bitcell
Xcell15_4 bl4 blb4 wl15 vdda vss r3 bitcell
Xcell15_5 bl5 blb5 wl15 vdda vss r3 bitcell
Xcell15_6 bl6 blb6 wl15 vdda vss r3 bitcell
Xcell15_7 bl7 blb7 wl15 vdda vss r3 bitcell
Xcell15_8 bl8 blb8 wl15 vdda vss r3 bitcell
Xcell15_9 bl9 blb9 wl15 vdda vss r3 bitcell
Xcell15_10 bl10 blb10 wl15 vdda vss r3 bitcell
Xcell15_11 bl11 blb11 wl15 vdda vss r3 bitcell
Xcell15_12 bl12 blb12 wl15 vdda vss r3 bitcell
Xcell15_13 bl13 blb13 wl15 vdda vss r3 bitcell
Xcell15_14 bl14 blb14 wl15 vdda vss r3 bitcell
Xcell15_15 bl15 blb15 wl15 vdda vss r3 bitcell

* wire load estimates: 16 cells of about 3.5 um along a bitline, 4 um along a wordline, about 0.15 fF/um
Cbl0 bl0 vss 10f
Cblb0 blb0 vss 10f
Cbl1 bl1 vss 10f
Cblb1 blb1 vss 10f
Cbl2 bl2 vss 10f
Cblb2 blb2 vss 10f
Cbl3 bl3 vss 10f
Cblb3 blb3 vss 10f
Cbl4 bl4 vss 10f
Cblb4 blb4 vss 10f
Cbl5 bl5 vss 10f
Cblb5 blb5 vss 10f
Cbl6 bl6 vss 10f
Cblb6 blb6 vss 10f
Cbl7 bl7 vss 10f
Cblb7 blb7 vss 10f
Cbl8 bl8 vss 10f
Cblb8 blb8 vss 10f
Cbl9 bl9 vss 10f
Cblb9 blb9 vss 10f
Cbl10 bl10 vss 10f
Cblb10 blb10 vss 10f
Cbl11 bl11 vss 10f
Cblb11 blb11 vss 10f
Cbl12 bl12 vss 10f
Cblb12 blb12 vss 10f
Cbl13 bl13 vss 10f
Cblb13 blb13 vss 10f
Cbl14 bl14 vss 10f
Cblb14 blb14 vss 10f
Cbl15 bl15 vss 10f
Cblb15 blb15 vss 10f
Cwl0 wl0 vss 10f
Cwl1 wl1 vss 10f
Cwl2 wl2 vss 10f
Cwl3 wl3 vss 10f
Cwl4 wl4 vss 10f
Cwl5 wl5 vss 10f
Cwl6 wl6 vss 10f
Cwl7 wl7 vss 10f
Cwl8 wl8 vss 10f
Cwl9 wl9 vss 10f
Cwl10 wl10 vss 10f
Cwl11 wl11 vss 10f
Cwl12 wl12 vss 10f
Cwl13 wl13 vss 10f
Cwl14 wl14 vss 10f
Cwl15 wl15 vss 10f
* wire load estimates: control lines across the 16 columns
Cpre_b pre_b vss 15f
Cwlen wlen vss 15f
Csae sae vss 15f
Cwen wen vss 15f

.ends
