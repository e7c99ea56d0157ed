* bitcell array, 16 rows of 16

* The deep n-well under the array is vdda: the cells' n-wells merge with it, and its ring's
* taps and the cells' n-taps are on vdda too.

.subckt core bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vss vpw

* row 0
Xcell0_0 bl0 blb0 wl0 vdda vss vpw bitcell
Xcell0_1 bl1 blb1 wl0 vdda vss vpw bitcell
Xcell0_2 bl2 blb2 wl0 vdda vss vpw bitcell
Xcell0_3 bl3 blb3 wl0 vdda vss vpw bitcell
Xcell0_4 bl4 blb4 wl0 vdda vss vpw bitcell
Xcell0_5 bl5 blb5 wl0 vdda vss vpw bitcell
Xcell0_6 bl6 blb6 wl0 vdda vss vpw bitcell
Xcell0_7 bl7 blb7 wl0 vdda vss vpw bitcell
Xcell0_8 bl8 blb8 wl0 vdda vss vpw bitcell
Xcell0_9 bl9 blb9 wl0 vdda vss vpw bitcell
Xcell0_10 bl10 blb10 wl0 vdda vss vpw bitcell
Xcell0_11 bl11 blb11 wl0 vdda vss vpw bitcell
Xcell0_12 bl12 blb12 wl0 vdda vss vpw bitcell
Xcell0_13 bl13 blb13 wl0 vdda vss vpw bitcell
Xcell0_14 bl14 blb14 wl0 vdda vss vpw bitcell
Xcell0_15 bl15 blb15 wl0 vdda vss vpw bitcell

* row 1
Xcell1_0 bl0 blb0 wl1 vdda vss vpw bitcell
Xcell1_1 bl1 blb1 wl1 vdda vss vpw bitcell
Xcell1_2 bl2 blb2 wl1 vdda vss vpw bitcell
Xcell1_3 bl3 blb3 wl1 vdda vss vpw bitcell
Xcell1_4 bl4 blb4 wl1 vdda vss vpw bitcell
Xcell1_5 bl5 blb5 wl1 vdda vss vpw bitcell
Xcell1_6 bl6 blb6 wl1 vdda vss vpw bitcell
Xcell1_7 bl7 blb7 wl1 vdda vss vpw bitcell
Xcell1_8 bl8 blb8 wl1 vdda vss vpw bitcell
Xcell1_9 bl9 blb9 wl1 vdda vss vpw bitcell
Xcell1_10 bl10 blb10 wl1 vdda vss vpw bitcell
Xcell1_11 bl11 blb11 wl1 vdda vss vpw bitcell
Xcell1_12 bl12 blb12 wl1 vdda vss vpw bitcell
Xcell1_13 bl13 blb13 wl1 vdda vss vpw bitcell
Xcell1_14 bl14 blb14 wl1 vdda vss vpw bitcell
Xcell1_15 bl15 blb15 wl1 vdda vss vpw bitcell

* row 2
Xcell2_0 bl0 blb0 wl2 vdda vss vpw bitcell
Xcell2_1 bl1 blb1 wl2 vdda vss vpw bitcell
Xcell2_2 bl2 blb2 wl2 vdda vss vpw bitcell
Xcell2_3 bl3 blb3 wl2 vdda vss vpw bitcell
Xcell2_4 bl4 blb4 wl2 vdda vss vpw bitcell
Xcell2_5 bl5 blb5 wl2 vdda vss vpw bitcell
Xcell2_6 bl6 blb6 wl2 vdda vss vpw bitcell
Xcell2_7 bl7 blb7 wl2 vdda vss vpw bitcell
Xcell2_8 bl8 blb8 wl2 vdda vss vpw bitcell
Xcell2_9 bl9 blb9 wl2 vdda vss vpw bitcell
Xcell2_10 bl10 blb10 wl2 vdda vss vpw bitcell
Xcell2_11 bl11 blb11 wl2 vdda vss vpw bitcell
Xcell2_12 bl12 blb12 wl2 vdda vss vpw bitcell
Xcell2_13 bl13 blb13 wl2 vdda vss vpw bitcell
Xcell2_14 bl14 blb14 wl2 vdda vss vpw bitcell
Xcell2_15 bl15 blb15 wl2 vdda vss vpw bitcell

* row 3
Xcell3_0 bl0 blb0 wl3 vdda vss vpw bitcell
Xcell3_1 bl1 blb1 wl3 vdda vss vpw bitcell
Xcell3_2 bl2 blb2 wl3 vdda vss vpw bitcell
Xcell3_3 bl3 blb3 wl3 vdda vss vpw bitcell
Xcell3_4 bl4 blb4 wl3 vdda vss vpw bitcell
Xcell3_5 bl5 blb5 wl3 vdda vss vpw bitcell
Xcell3_6 bl6 blb6 wl3 vdda vss vpw bitcell
Xcell3_7 bl7 blb7 wl3 vdda vss vpw bitcell
Xcell3_8 bl8 blb8 wl3 vdda vss vpw bitcell
Xcell3_9 bl9 blb9 wl3 vdda vss vpw bitcell
Xcell3_10 bl10 blb10 wl3 vdda vss vpw bitcell
Xcell3_11 bl11 blb11 wl3 vdda vss vpw bitcell
Xcell3_12 bl12 blb12 wl3 vdda vss vpw bitcell
Xcell3_13 bl13 blb13 wl3 vdda vss vpw bitcell
Xcell3_14 bl14 blb14 wl3 vdda vss vpw bitcell
Xcell3_15 bl15 blb15 wl3 vdda vss vpw bitcell

* row 4
Xcell4_0 bl0 blb0 wl4 vdda vss vpw bitcell
Xcell4_1 bl1 blb1 wl4 vdda vss vpw bitcell
Xcell4_2 bl2 blb2 wl4 vdda vss vpw bitcell
Xcell4_3 bl3 blb3 wl4 vdda vss vpw bitcell
Xcell4_4 bl4 blb4 wl4 vdda vss vpw bitcell
Xcell4_5 bl5 blb5 wl4 vdda vss vpw bitcell
Xcell4_6 bl6 blb6 wl4 vdda vss vpw bitcell
Xcell4_7 bl7 blb7 wl4 vdda vss vpw bitcell
Xcell4_8 bl8 blb8 wl4 vdda vss vpw bitcell
Xcell4_9 bl9 blb9 wl4 vdda vss vpw bitcell
Xcell4_10 bl10 blb10 wl4 vdda vss vpw bitcell
Xcell4_11 bl11 blb11 wl4 vdda vss vpw bitcell
Xcell4_12 bl12 blb12 wl4 vdda vss vpw bitcell
Xcell4_13 bl13 blb13 wl4 vdda vss vpw bitcell
Xcell4_14 bl14 blb14 wl4 vdda vss vpw bitcell
Xcell4_15 bl15 blb15 wl4 vdda vss vpw bitcell

* row 5
Xcell5_0 bl0 blb0 wl5 vdda vss vpw bitcell
Xcell5_1 bl1 blb1 wl5 vdda vss vpw bitcell
Xcell5_2 bl2 blb2 wl5 vdda vss vpw bitcell
Xcell5_3 bl3 blb3 wl5 vdda vss vpw bitcell
Xcell5_4 bl4 blb4 wl5 vdda vss vpw bitcell
Xcell5_5 bl5 blb5 wl5 vdda vss vpw bitcell
Xcell5_6 bl6 blb6 wl5 vdda vss vpw bitcell
Xcell5_7 bl7 blb7 wl5 vdda vss vpw bitcell
Xcell5_8 bl8 blb8 wl5 vdda vss vpw bitcell
Xcell5_9 bl9 blb9 wl5 vdda vss vpw bitcell
Xcell5_10 bl10 blb10 wl5 vdda vss vpw bitcell
Xcell5_11 bl11 blb11 wl5 vdda vss vpw bitcell
Xcell5_12 bl12 blb12 wl5 vdda vss vpw bitcell
Xcell5_13 bl13 blb13 wl5 vdda vss vpw bitcell
Xcell5_14 bl14 blb14 wl5 vdda vss vpw bitcell
Xcell5_15 bl15 blb15 wl5 vdda vss vpw bitcell

* row 6
Xcell6_0 bl0 blb0 wl6 vdda vss vpw bitcell
Xcell6_1 bl1 blb1 wl6 vdda vss vpw bitcell
Xcell6_2 bl2 blb2 wl6 vdda vss vpw bitcell
Xcell6_3 bl3 blb3 wl6 vdda vss vpw bitcell
Xcell6_4 bl4 blb4 wl6 vdda vss vpw bitcell
Xcell6_5 bl5 blb5 wl6 vdda vss vpw bitcell
Xcell6_6 bl6 blb6 wl6 vdda vss vpw bitcell
Xcell6_7 bl7 blb7 wl6 vdda vss vpw bitcell
Xcell6_8 bl8 blb8 wl6 vdda vss vpw bitcell
Xcell6_9 bl9 blb9 wl6 vdda vss vpw bitcell
Xcell6_10 bl10 blb10 wl6 vdda vss vpw bitcell
Xcell6_11 bl11 blb11 wl6 vdda vss vpw bitcell
Xcell6_12 bl12 blb12 wl6 vdda vss vpw bitcell
Xcell6_13 bl13 blb13 wl6 vdda vss vpw bitcell
Xcell6_14 bl14 blb14 wl6 vdda vss vpw bitcell
Xcell6_15 bl15 blb15 wl6 vdda vss vpw bitcell

* row 7
Xcell7_0 bl0 blb0 wl7 vdda vss vpw bitcell
Xcell7_1 bl1 blb1 wl7 vdda vss vpw bitcell
Xcell7_2 bl2 blb2 wl7 vdda vss vpw bitcell
Xcell7_3 bl3 blb3 wl7 vdda vss vpw bitcell
Xcell7_4 bl4 blb4 wl7 vdda vss vpw bitcell
Xcell7_5 bl5 blb5 wl7 vdda vss vpw bitcell
Xcell7_6 bl6 blb6 wl7 vdda vss vpw bitcell
Xcell7_7 bl7 blb7 wl7 vdda vss vpw bitcell
Xcell7_8 bl8 blb8 wl7 vdda vss vpw bitcell
Xcell7_9 bl9 blb9 wl7 vdda vss vpw bitcell
Xcell7_10 bl10 blb10 wl7 vdda vss vpw bitcell
Xcell7_11 bl11 blb11 wl7 vdda vss vpw bitcell
Xcell7_12 bl12 blb12 wl7 vdda vss vpw bitcell
Xcell7_13 bl13 blb13 wl7 vdda vss vpw bitcell
Xcell7_14 bl14 blb14 wl7 vdda vss vpw bitcell
Xcell7_15 bl15 blb15 wl7 vdda vss vpw bitcell

* row 8
Xcell8_0 bl0 blb0 wl8 vdda vss vpw bitcell
Xcell8_1 bl1 blb1 wl8 vdda vss vpw bitcell
Xcell8_2 bl2 blb2 wl8 vdda vss vpw bitcell
Xcell8_3 bl3 blb3 wl8 vdda vss vpw bitcell
Xcell8_4 bl4 blb4 wl8 vdda vss vpw bitcell
Xcell8_5 bl5 blb5 wl8 vdda vss vpw bitcell
Xcell8_6 bl6 blb6 wl8 vdda vss vpw bitcell
Xcell8_7 bl7 blb7 wl8 vdda vss vpw bitcell
Xcell8_8 bl8 blb8 wl8 vdda vss vpw bitcell
Xcell8_9 bl9 blb9 wl8 vdda vss vpw bitcell
Xcell8_10 bl10 blb10 wl8 vdda vss vpw bitcell
Xcell8_11 bl11 blb11 wl8 vdda vss vpw bitcell
Xcell8_12 bl12 blb12 wl8 vdda vss vpw bitcell
Xcell8_13 bl13 blb13 wl8 vdda vss vpw bitcell
Xcell8_14 bl14 blb14 wl8 vdda vss vpw bitcell
Xcell8_15 bl15 blb15 wl8 vdda vss vpw bitcell

* row 9
Xcell9_0 bl0 blb0 wl9 vdda vss vpw bitcell
Xcell9_1 bl1 blb1 wl9 vdda vss vpw bitcell
Xcell9_2 bl2 blb2 wl9 vdda vss vpw bitcell
Xcell9_3 bl3 blb3 wl9 vdda vss vpw bitcell
Xcell9_4 bl4 blb4 wl9 vdda vss vpw bitcell
Xcell9_5 bl5 blb5 wl9 vdda vss vpw bitcell
Xcell9_6 bl6 blb6 wl9 vdda vss vpw bitcell
Xcell9_7 bl7 blb7 wl9 vdda vss vpw bitcell
Xcell9_8 bl8 blb8 wl9 vdda vss vpw bitcell
Xcell9_9 bl9 blb9 wl9 vdda vss vpw bitcell
Xcell9_10 bl10 blb10 wl9 vdda vss vpw bitcell
Xcell9_11 bl11 blb11 wl9 vdda vss vpw bitcell
Xcell9_12 bl12 blb12 wl9 vdda vss vpw bitcell
Xcell9_13 bl13 blb13 wl9 vdda vss vpw bitcell
Xcell9_14 bl14 blb14 wl9 vdda vss vpw bitcell
Xcell9_15 bl15 blb15 wl9 vdda vss vpw bitcell

* row 10
Xcell10_0 bl0 blb0 wl10 vdda vss vpw bitcell
Xcell10_1 bl1 blb1 wl10 vdda vss vpw bitcell
Xcell10_2 bl2 blb2 wl10 vdda vss vpw bitcell
Xcell10_3 bl3 blb3 wl10 vdda vss vpw bitcell
Xcell10_4 bl4 blb4 wl10 vdda vss vpw bitcell
Xcell10_5 bl5 blb5 wl10 vdda vss vpw bitcell
Xcell10_6 bl6 blb6 wl10 vdda vss vpw bitcell
Xcell10_7 bl7 blb7 wl10 vdda vss vpw bitcell
Xcell10_8 bl8 blb8 wl10 vdda vss vpw bitcell
Xcell10_9 bl9 blb9 wl10 vdda vss vpw bitcell
Xcell10_10 bl10 blb10 wl10 vdda vss vpw bitcell
Xcell10_11 bl11 blb11 wl10 vdda vss vpw bitcell
Xcell10_12 bl12 blb12 wl10 vdda vss vpw bitcell
Xcell10_13 bl13 blb13 wl10 vdda vss vpw bitcell
Xcell10_14 bl14 blb14 wl10 vdda vss vpw bitcell
Xcell10_15 bl15 blb15 wl10 vdda vss vpw bitcell

* row 11
Xcell11_0 bl0 blb0 wl11 vdda vss vpw bitcell
Xcell11_1 bl1 blb1 wl11 vdda vss vpw bitcell
Xcell11_2 bl2 blb2 wl11 vdda vss vpw bitcell
Xcell11_3 bl3 blb3 wl11 vdda vss vpw bitcell
Xcell11_4 bl4 blb4 wl11 vdda vss vpw bitcell
Xcell11_5 bl5 blb5 wl11 vdda vss vpw bitcell
Xcell11_6 bl6 blb6 wl11 vdda vss vpw bitcell
Xcell11_7 bl7 blb7 wl11 vdda vss vpw bitcell
Xcell11_8 bl8 blb8 wl11 vdda vss vpw bitcell
Xcell11_9 bl9 blb9 wl11 vdda vss vpw bitcell
Xcell11_10 bl10 blb10 wl11 vdda vss vpw bitcell
Xcell11_11 bl11 blb11 wl11 vdda vss vpw bitcell
Xcell11_12 bl12 blb12 wl11 vdda vss vpw bitcell
Xcell11_13 bl13 blb13 wl11 vdda vss vpw bitcell
Xcell11_14 bl14 blb14 wl11 vdda vss vpw bitcell
Xcell11_15 bl15 blb15 wl11 vdda vss vpw bitcell

* row 12
Xcell12_0 bl0 blb0 wl12 vdda vss vpw bitcell
Xcell12_1 bl1 blb1 wl12 vdda vss vpw bitcell
Xcell12_2 bl2 blb2 wl12 vdda vss vpw bitcell
Xcell12_3 bl3 blb3 wl12 vdda vss vpw bitcell
Xcell12_4 bl4 blb4 wl12 vdda vss vpw bitcell
Xcell12_5 bl5 blb5 wl12 vdda vss vpw bitcell
Xcell12_6 bl6 blb6 wl12 vdda vss vpw bitcell
Xcell12_7 bl7 blb7 wl12 vdda vss vpw bitcell
Xcell12_8 bl8 blb8 wl12 vdda vss vpw bitcell
Xcell12_9 bl9 blb9 wl12 vdda vss vpw bitcell
Xcell12_10 bl10 blb10 wl12 vdda vss vpw bitcell
Xcell12_11 bl11 blb11 wl12 vdda vss vpw bitcell
Xcell12_12 bl12 blb12 wl12 vdda vss vpw bitcell
Xcell12_13 bl13 blb13 wl12 vdda vss vpw bitcell
Xcell12_14 bl14 blb14 wl12 vdda vss vpw bitcell
Xcell12_15 bl15 blb15 wl12 vdda vss vpw bitcell

* row 13
Xcell13_0 bl0 blb0 wl13 vdda vss vpw bitcell
Xcell13_1 bl1 blb1 wl13 vdda vss vpw bitcell
Xcell13_2 bl2 blb2 wl13 vdda vss vpw bitcell
Xcell13_3 bl3 blb3 wl13 vdda vss vpw bitcell
Xcell13_4 bl4 blb4 wl13 vdda vss vpw bitcell
Xcell13_5 bl5 blb5 wl13 vdda vss vpw bitcell
Xcell13_6 bl6 blb6 wl13 vdda vss vpw bitcell
Xcell13_7 bl7 blb7 wl13 vdda vss vpw bitcell
Xcell13_8 bl8 blb8 wl13 vdda vss vpw bitcell
Xcell13_9 bl9 blb9 wl13 vdda vss vpw bitcell
Xcell13_10 bl10 blb10 wl13 vdda vss vpw bitcell
Xcell13_11 bl11 blb11 wl13 vdda vss vpw bitcell
Xcell13_12 bl12 blb12 wl13 vdda vss vpw bitcell
Xcell13_13 bl13 blb13 wl13 vdda vss vpw bitcell
Xcell13_14 bl14 blb14 wl13 vdda vss vpw bitcell
Xcell13_15 bl15 blb15 wl13 vdda vss vpw bitcell

* row 14
Xcell14_0 bl0 blb0 wl14 vdda vss vpw bitcell
Xcell14_1 bl1 blb1 wl14 vdda vss vpw bitcell
Xcell14_2 bl2 blb2 wl14 vdda vss vpw bitcell
Xcell14_3 bl3 blb3 wl14 vdda vss vpw bitcell
Xcell14_4 bl4 blb4 wl14 vdda vss vpw bitcell
Xcell14_5 bl5 blb5 wl14 vdda vss vpw bitcell
Xcell14_6 bl6 blb6 wl14 vdda vss vpw bitcell
Xcell14_7 bl7 blb7 wl14 vdda vss vpw bitcell
Xcell14_8 bl8 blb8 wl14 vdda vss vpw bitcell
Xcell14_9 bl9 blb9 wl14 vdda vss vpw bitcell
Xcell14_10 bl10 blb10 wl14 vdda vss vpw bitcell
Xcell14_11 bl11 blb11 wl14 vdda vss vpw bitcell
Xcell14_12 bl12 blb12 wl14 vdda vss vpw bitcell
Xcell14_13 bl13 blb13 wl14 vdda vss vpw bitcell
Xcell14_14 bl14 blb14 wl14 vdda vss vpw bitcell
Xcell14_15 bl15 blb15 wl14 vdda vss vpw bitcell

* row 15
Xcell15_0 bl0 blb0 wl15 vdda vss vpw bitcell
Xcell15_1 bl1 blb1 wl15 vdda vss vpw bitcell
Xcell15_2 bl2 blb2 wl15 vdda vss vpw bitcell
Xcell15_3 bl3 blb3 wl15 vdda vss vpw bitcell
Xcell15_4 bl4 blb4 wl15 vdda vss vpw bitcell
Xcell15_5 bl5 blb5 wl15 vdda vss vpw bitcell
Xcell15_6 bl6 blb6 wl15 vdda vss vpw bitcell
Xcell15_7 bl7 blb7 wl15 vdda vss vpw bitcell
Xcell15_8 bl8 blb8 wl15 vdda vss vpw bitcell
Xcell15_9 bl9 blb9 wl15 vdda vss vpw bitcell
Xcell15_10 bl10 blb10 wl15 vdda vss vpw bitcell
Xcell15_11 bl11 blb11 wl15 vdda vss vpw bitcell
Xcell15_12 bl12 blb12 wl15 vdda vss vpw bitcell
Xcell15_13 bl13 blb13 wl15 vdda vss vpw bitcell
Xcell15_14 bl14 blb14 wl15 vdda vss vpw bitcell
Xcell15_15 bl15 blb15 wl15 vdda vss vpw bitcell

.ends
