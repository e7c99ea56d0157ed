* array_rw: 16x16 array write and read at 100 MHz, three p-well levels, access latency after rdy

.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/wdrv.spice
.include ../cells/sa.spice
.include ../cells/rowdec.spice
.include ../cells/ctrl.spice
.include ../cells/core.spice
.include ../cells/column.spice
.include ../cells/columns.spice
.include ../cells/pwell.spice
.include ../cells/array.spice

* The Sparse solver finds the p-well diode series resistance singular, so KLU is used. Device
* bypass and the looser current and voltage tolerances keep the timestep from collapsing at the
* p-well diodes and cut the run time by a third.
.options klu bypass=1 abstol=1e-10 vntol=1e-5

.param vpw_zbb=0 vpw_fbb=0.25 vpw_rbb=-0.25

* vpw_offset moves every level, to check the words at the edges of the well's excursion during
* accesses in the whole macro; 0 in sign-off.
.param vpw_offset=0

* Wake trials, off in sign-off: wake_trials above 0 replaces the schedule below by short trials
* with rdy falling across a write pulse, wake_first ns after its clock edge and 0.1 ns apart.
.param wake_trials=0 wake_first=-2.0
.csparam wake_trials={wake_trials}
.csparam wake_first={wake_first}
.csparam vdd_v={vdd}

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* p-well level: zbb for the writes and first read, fbb from 540 ns, rbb from 860 ns
Vpw vpwsrc 0 pwl(0 {vpw_zbb+vpw_offset} 540n {vpw_zbb+vpw_offset} 541n {vpw_fbb+vpw_offset}
+ 860n {vpw_fbb+vpw_offset} 861n {vpw_rbb+vpw_offset})
Rpw vpwsrc vpw 10k

* clock bursts, rising edges at 20-510, 680-830, 1000-1150 and 1300-1480 ns
* The clock is held low between bursts while vpw steps and while rdy is low.
Vclk1 ck1 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n 50)
Vclk2 ck2 ck1 pulse(0 {vdd} 680n 100p 100p 4.9n 10n 16)
Vclk3 ck3 ck2 pulse(0 {vdd} 1000n 100p 100p 4.9n 10n 16)
Vclk4 ck4 ck3 pulse(0 {vdd} 1300n 100p 100p 4.9n 10n 19)
Rclk ck4 clkin 50
Xbclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* rdy high before the first burst, low from 1200 to 1250 ns
Vrdy rdysrc 0 pwl(0 0 10n 0 10.1n {vdd} 1200n {vdd} 1200.1n 0 1250n 0 1250.1n {vdd})
Rrdy rdysrc rdyin 50
Xbrdy rdyin 0 0 vdd vdd rdy sky130_fd_sc_hd__buf_2

* ce always high
Vce cesrc 0 pwl(0 0 1n 0 1.1n {vdd})
Rce cesrc cein 50
Xbce cein 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2

* we for edges up to 350 ns and for the first three edges of the last burst
Vwe wesrc 0 pwl(0 {vdd} 355n {vdd} 355.1n 0 1295n 0 1295.1n {vdd} 1325n {vdd} 1325.1n 0)
Rwe wesrc wein 50
Xbwe wein 0 0 vdd vdd we sky130_fd_sc_hd__buf_2

* address counter, word 0 at 40, 200, 360, 680, 1000 and 1320 ns, changing mid-cycle
Va0 a0src 0 pulse(0 {vdd} 45n 100p 100p 9.9n 20n)
Va1 a1src 0 pulse(0 {vdd} 55n 100p 100p 19.9n 40n)
Va2 a2src 0 pulse(0 {vdd} 75n 100p 100p 39.9n 80n)
Va3 a3src 0 pulse(0 {vdd} 115n 100p 100p 79.9n 160n)
Ra0 a0src a0in 50
Ra1 a1src a1in 50
Ra2 a2src a2in 50
Ra3 a3src a3in 50
Xba0 a0in 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xba1 a1in 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xba2 a2in 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Xba3 a3in 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2

* write data, odd bits from dodd and even bits from deven
* 40-190 ns: inverse checkerboard (word 0 = 0xAAAA), 200-350 ns: checkerboard (word 0 = 0x5555),
* 1300-1320 ns: inverse data for words 14, 15 and 0
Vdodd doddsrc 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0 325n 0 325.1n {vdd} 335n {vdd} 335.1n 0 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0 1295n 0 1295.1n {vdd} 1305n {vdd} 1305.1n 0 1315n 0 1315.1n {vdd} 1325n {vdd} 1325.1n 0)
Vdeven devensrc 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0 215n 0 215.1n {vdd} 225n {vdd} 225.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0 255n 0 255.1n {vdd} 265n {vdd} 265.1n 0 275n 0 275.1n {vdd} 285n {vdd} 285.1n 0 295n 0 295.1n {vdd} 305n {vdd} 305.1n 0 315n 0 315.1n {vdd} 325n {vdd} 325.1n 0 335n 0 335.1n {vdd} 345n {vdd} 345.1n 0 355n 0 355.1n {vdd} 1295n {vdd} 1295.1n 0 1305n 0 1305.1n {vdd} 1315n {vdd} 1315.1n 0 1325n 0 1325.1n {vdd})
Rdodd doddsrc doddin 50
Rdeven devensrc devenin 50
Xbd0 devenin 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 doddin 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 devenin 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 doddin 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 devenin 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbd5 doddin 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbd6 devenin 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbd7 doddin 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Xbd8 devenin 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Xbd9 doddin 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Xbd10 devenin 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Xbd11 doddin 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Xbd12 devenin 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Xbd13 doddin 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Xbd14 devenin 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Xbd15 doddin 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2

* device under test
Xarr clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy well vdd vdda 0 array
Xpw vpw well vdda pwell

* start every bitcell and output latch from a defined state
.ic v(xarr.xcore.xcell0_0.q)=0 v(xarr.xcore.xcell0_1.q)=0 v(xarr.xcore.xcell0_2.q)=0 v(xarr.xcore.xcell0_3.q)=0 v(xarr.xcore.xcell0_4.q)=0 v(xarr.xcore.xcell0_5.q)=0 v(xarr.xcore.xcell0_6.q)=0 v(xarr.xcore.xcell0_7.q)=0 v(xarr.xcore.xcell0_8.q)=0 v(xarr.xcore.xcell0_9.q)=0 v(xarr.xcore.xcell0_10.q)=0 v(xarr.xcore.xcell0_11.q)=0 v(xarr.xcore.xcell0_12.q)=0 v(xarr.xcore.xcell0_13.q)=0 v(xarr.xcore.xcell0_14.q)=0 v(xarr.xcore.xcell0_15.q)=0
.ic v(xarr.xcore.xcell1_0.q)=0 v(xarr.xcore.xcell1_1.q)=0 v(xarr.xcore.xcell1_2.q)=0 v(xarr.xcore.xcell1_3.q)=0 v(xarr.xcore.xcell1_4.q)=0 v(xarr.xcore.xcell1_5.q)=0 v(xarr.xcore.xcell1_6.q)=0 v(xarr.xcore.xcell1_7.q)=0 v(xarr.xcore.xcell1_8.q)=0 v(xarr.xcore.xcell1_9.q)=0 v(xarr.xcore.xcell1_10.q)=0 v(xarr.xcore.xcell1_11.q)=0 v(xarr.xcore.xcell1_12.q)=0 v(xarr.xcore.xcell1_13.q)=0 v(xarr.xcore.xcell1_14.q)=0 v(xarr.xcore.xcell1_15.q)=0
.ic v(xarr.xcore.xcell2_0.q)=0 v(xarr.xcore.xcell2_1.q)=0 v(xarr.xcore.xcell2_2.q)=0 v(xarr.xcore.xcell2_3.q)=0 v(xarr.xcore.xcell2_4.q)=0 v(xarr.xcore.xcell2_5.q)=0 v(xarr.xcore.xcell2_6.q)=0 v(xarr.xcore.xcell2_7.q)=0 v(xarr.xcore.xcell2_8.q)=0 v(xarr.xcore.xcell2_9.q)=0 v(xarr.xcore.xcell2_10.q)=0 v(xarr.xcore.xcell2_11.q)=0 v(xarr.xcore.xcell2_12.q)=0 v(xarr.xcore.xcell2_13.q)=0 v(xarr.xcore.xcell2_14.q)=0 v(xarr.xcore.xcell2_15.q)=0
.ic v(xarr.xcore.xcell3_0.q)=0 v(xarr.xcore.xcell3_1.q)=0 v(xarr.xcore.xcell3_2.q)=0 v(xarr.xcore.xcell3_3.q)=0 v(xarr.xcore.xcell3_4.q)=0 v(xarr.xcore.xcell3_5.q)=0 v(xarr.xcore.xcell3_6.q)=0 v(xarr.xcore.xcell3_7.q)=0 v(xarr.xcore.xcell3_8.q)=0 v(xarr.xcore.xcell3_9.q)=0 v(xarr.xcore.xcell3_10.q)=0 v(xarr.xcore.xcell3_11.q)=0 v(xarr.xcore.xcell3_12.q)=0 v(xarr.xcore.xcell3_13.q)=0 v(xarr.xcore.xcell3_14.q)=0 v(xarr.xcore.xcell3_15.q)=0
.ic v(xarr.xcore.xcell4_0.q)=0 v(xarr.xcore.xcell4_1.q)=0 v(xarr.xcore.xcell4_2.q)=0 v(xarr.xcore.xcell4_3.q)=0 v(xarr.xcore.xcell4_4.q)=0 v(xarr.xcore.xcell4_5.q)=0 v(xarr.xcore.xcell4_6.q)=0 v(xarr.xcore.xcell4_7.q)=0 v(xarr.xcore.xcell4_8.q)=0 v(xarr.xcore.xcell4_9.q)=0 v(xarr.xcore.xcell4_10.q)=0 v(xarr.xcore.xcell4_11.q)=0 v(xarr.xcore.xcell4_12.q)=0 v(xarr.xcore.xcell4_13.q)=0 v(xarr.xcore.xcell4_14.q)=0 v(xarr.xcore.xcell4_15.q)=0
.ic v(xarr.xcore.xcell5_0.q)=0 v(xarr.xcore.xcell5_1.q)=0 v(xarr.xcore.xcell5_2.q)=0 v(xarr.xcore.xcell5_3.q)=0 v(xarr.xcore.xcell5_4.q)=0 v(xarr.xcore.xcell5_5.q)=0 v(xarr.xcore.xcell5_6.q)=0 v(xarr.xcore.xcell5_7.q)=0 v(xarr.xcore.xcell5_8.q)=0 v(xarr.xcore.xcell5_9.q)=0 v(xarr.xcore.xcell5_10.q)=0 v(xarr.xcore.xcell5_11.q)=0 v(xarr.xcore.xcell5_12.q)=0 v(xarr.xcore.xcell5_13.q)=0 v(xarr.xcore.xcell5_14.q)=0 v(xarr.xcore.xcell5_15.q)=0
.ic v(xarr.xcore.xcell6_0.q)=0 v(xarr.xcore.xcell6_1.q)=0 v(xarr.xcore.xcell6_2.q)=0 v(xarr.xcore.xcell6_3.q)=0 v(xarr.xcore.xcell6_4.q)=0 v(xarr.xcore.xcell6_5.q)=0 v(xarr.xcore.xcell6_6.q)=0 v(xarr.xcore.xcell6_7.q)=0 v(xarr.xcore.xcell6_8.q)=0 v(xarr.xcore.xcell6_9.q)=0 v(xarr.xcore.xcell6_10.q)=0 v(xarr.xcore.xcell6_11.q)=0 v(xarr.xcore.xcell6_12.q)=0 v(xarr.xcore.xcell6_13.q)=0 v(xarr.xcore.xcell6_14.q)=0 v(xarr.xcore.xcell6_15.q)=0
.ic v(xarr.xcore.xcell7_0.q)=0 v(xarr.xcore.xcell7_1.q)=0 v(xarr.xcore.xcell7_2.q)=0 v(xarr.xcore.xcell7_3.q)=0 v(xarr.xcore.xcell7_4.q)=0 v(xarr.xcore.xcell7_5.q)=0 v(xarr.xcore.xcell7_6.q)=0 v(xarr.xcore.xcell7_7.q)=0 v(xarr.xcore.xcell7_8.q)=0 v(xarr.xcore.xcell7_9.q)=0 v(xarr.xcore.xcell7_10.q)=0 v(xarr.xcore.xcell7_11.q)=0 v(xarr.xcore.xcell7_12.q)=0 v(xarr.xcore.xcell7_13.q)=0 v(xarr.xcore.xcell7_14.q)=0 v(xarr.xcore.xcell7_15.q)=0
.ic v(xarr.xcore.xcell8_0.q)=0 v(xarr.xcore.xcell8_1.q)=0 v(xarr.xcore.xcell8_2.q)=0 v(xarr.xcore.xcell8_3.q)=0 v(xarr.xcore.xcell8_4.q)=0 v(xarr.xcore.xcell8_5.q)=0 v(xarr.xcore.xcell8_6.q)=0 v(xarr.xcore.xcell8_7.q)=0 v(xarr.xcore.xcell8_8.q)=0 v(xarr.xcore.xcell8_9.q)=0 v(xarr.xcore.xcell8_10.q)=0 v(xarr.xcore.xcell8_11.q)=0 v(xarr.xcore.xcell8_12.q)=0 v(xarr.xcore.xcell8_13.q)=0 v(xarr.xcore.xcell8_14.q)=0 v(xarr.xcore.xcell8_15.q)=0
.ic v(xarr.xcore.xcell9_0.q)=0 v(xarr.xcore.xcell9_1.q)=0 v(xarr.xcore.xcell9_2.q)=0 v(xarr.xcore.xcell9_3.q)=0 v(xarr.xcore.xcell9_4.q)=0 v(xarr.xcore.xcell9_5.q)=0 v(xarr.xcore.xcell9_6.q)=0 v(xarr.xcore.xcell9_7.q)=0 v(xarr.xcore.xcell9_8.q)=0 v(xarr.xcore.xcell9_9.q)=0 v(xarr.xcore.xcell9_10.q)=0 v(xarr.xcore.xcell9_11.q)=0 v(xarr.xcore.xcell9_12.q)=0 v(xarr.xcore.xcell9_13.q)=0 v(xarr.xcore.xcell9_14.q)=0 v(xarr.xcore.xcell9_15.q)=0
.ic v(xarr.xcore.xcell10_0.q)=0 v(xarr.xcore.xcell10_1.q)=0 v(xarr.xcore.xcell10_2.q)=0 v(xarr.xcore.xcell10_3.q)=0 v(xarr.xcore.xcell10_4.q)=0 v(xarr.xcore.xcell10_5.q)=0 v(xarr.xcore.xcell10_6.q)=0 v(xarr.xcore.xcell10_7.q)=0 v(xarr.xcore.xcell10_8.q)=0 v(xarr.xcore.xcell10_9.q)=0 v(xarr.xcore.xcell10_10.q)=0 v(xarr.xcore.xcell10_11.q)=0 v(xarr.xcore.xcell10_12.q)=0 v(xarr.xcore.xcell10_13.q)=0 v(xarr.xcore.xcell10_14.q)=0 v(xarr.xcore.xcell10_15.q)=0
.ic v(xarr.xcore.xcell11_0.q)=0 v(xarr.xcore.xcell11_1.q)=0 v(xarr.xcore.xcell11_2.q)=0 v(xarr.xcore.xcell11_3.q)=0 v(xarr.xcore.xcell11_4.q)=0 v(xarr.xcore.xcell11_5.q)=0 v(xarr.xcore.xcell11_6.q)=0 v(xarr.xcore.xcell11_7.q)=0 v(xarr.xcore.xcell11_8.q)=0 v(xarr.xcore.xcell11_9.q)=0 v(xarr.xcore.xcell11_10.q)=0 v(xarr.xcore.xcell11_11.q)=0 v(xarr.xcore.xcell11_12.q)=0 v(xarr.xcore.xcell11_13.q)=0 v(xarr.xcore.xcell11_14.q)=0 v(xarr.xcore.xcell11_15.q)=0
.ic v(xarr.xcore.xcell12_0.q)=0 v(xarr.xcore.xcell12_1.q)=0 v(xarr.xcore.xcell12_2.q)=0 v(xarr.xcore.xcell12_3.q)=0 v(xarr.xcore.xcell12_4.q)=0 v(xarr.xcore.xcell12_5.q)=0 v(xarr.xcore.xcell12_6.q)=0 v(xarr.xcore.xcell12_7.q)=0 v(xarr.xcore.xcell12_8.q)=0 v(xarr.xcore.xcell12_9.q)=0 v(xarr.xcore.xcell12_10.q)=0 v(xarr.xcore.xcell12_11.q)=0 v(xarr.xcore.xcell12_12.q)=0 v(xarr.xcore.xcell12_13.q)=0 v(xarr.xcore.xcell12_14.q)=0 v(xarr.xcore.xcell12_15.q)=0
.ic v(xarr.xcore.xcell13_0.q)=0 v(xarr.xcore.xcell13_1.q)=0 v(xarr.xcore.xcell13_2.q)=0 v(xarr.xcore.xcell13_3.q)=0 v(xarr.xcore.xcell13_4.q)=0 v(xarr.xcore.xcell13_5.q)=0 v(xarr.xcore.xcell13_6.q)=0 v(xarr.xcore.xcell13_7.q)=0 v(xarr.xcore.xcell13_8.q)=0 v(xarr.xcore.xcell13_9.q)=0 v(xarr.xcore.xcell13_10.q)=0 v(xarr.xcore.xcell13_11.q)=0 v(xarr.xcore.xcell13_12.q)=0 v(xarr.xcore.xcell13_13.q)=0 v(xarr.xcore.xcell13_14.q)=0 v(xarr.xcore.xcell13_15.q)=0
.ic v(xarr.xcore.xcell14_0.q)=0 v(xarr.xcore.xcell14_1.q)=0 v(xarr.xcore.xcell14_2.q)=0 v(xarr.xcore.xcell14_3.q)=0 v(xarr.xcore.xcell14_4.q)=0 v(xarr.xcore.xcell14_5.q)=0 v(xarr.xcore.xcell14_6.q)=0 v(xarr.xcore.xcell14_7.q)=0 v(xarr.xcore.xcell14_8.q)=0 v(xarr.xcore.xcell14_9.q)=0 v(xarr.xcore.xcell14_10.q)=0 v(xarr.xcore.xcell14_11.q)=0 v(xarr.xcore.xcell14_12.q)=0 v(xarr.xcore.xcell14_13.q)=0 v(xarr.xcore.xcell14_14.q)=0 v(xarr.xcore.xcell14_15.q)=0
.ic v(xarr.xcore.xcell15_0.q)=0 v(xarr.xcore.xcell15_1.q)=0 v(xarr.xcore.xcell15_2.q)=0 v(xarr.xcore.xcell15_3.q)=0 v(xarr.xcore.xcell15_4.q)=0 v(xarr.xcore.xcell15_5.q)=0 v(xarr.xcore.xcell15_6.q)=0 v(xarr.xcore.xcell15_7.q)=0 v(xarr.xcore.xcell15_8.q)=0 v(xarr.xcore.xcell15_9.q)=0 v(xarr.xcore.xcell15_10.q)=0 v(xarr.xcore.xcell15_11.q)=0 v(xarr.xcore.xcell15_12.q)=0 v(xarr.xcore.xcell15_13.q)=0 v(xarr.xcore.xcell15_14.q)=0 v(xarr.xcore.xcell15_15.q)=0
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* output loads
Xlq0 q0 0 0 vdd vdd lq0 sky130_fd_sc_hd__buf_2
Xlq1 q1 0 0 vdd vdd lq1 sky130_fd_sc_hd__buf_2
Xlq2 q2 0 0 vdd vdd lq2 sky130_fd_sc_hd__buf_2
Xlq3 q3 0 0 vdd vdd lq3 sky130_fd_sc_hd__buf_2
Xlq4 q4 0 0 vdd vdd lq4 sky130_fd_sc_hd__buf_2
Xlq5 q5 0 0 vdd vdd lq5 sky130_fd_sc_hd__buf_2
Xlq6 q6 0 0 vdd vdd lq6 sky130_fd_sc_hd__buf_2
Xlq7 q7 0 0 vdd vdd lq7 sky130_fd_sc_hd__buf_2
Xlq8 q8 0 0 vdd vdd lq8 sky130_fd_sc_hd__buf_2
Xlq9 q9 0 0 vdd vdd lq9 sky130_fd_sc_hd__buf_2
Xlq10 q10 0 0 vdd vdd lq10 sky130_fd_sc_hd__buf_2
Xlq11 q11 0 0 vdd vdd lq11 sky130_fd_sc_hd__buf_2
Xlq12 q12 0 0 vdd vdd lq12 sky130_fd_sc_hd__buf_2
Xlq13 q13 0 0 vdd vdd lq13 sky130_fd_sc_hd__buf_2
Xlq14 q14 0 0 vdd vdd lq14 sky130_fd_sc_hd__buf_2
Xlq15 q15 0 0 vdd vdd lq15 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
shell echo 'puts [open start.ms w] [clock milliseconds]' | tclsh

if wake_trials > 0

  * Wake trials in one transient on the same sources, with clk running at 100 MHz from 5 ns.
  * Trial k takes six cycles from t0 = 25 ns + 60k ns: a read of word 0 (the previous trial's
  * result), word 0 written 0x5555 at t0 + 10 ns and 0xAAAA at t0 + 20 ns with rdy falling
  * wake_first + 0.1k ns after that edge, an edge at t0 + 30 ns that would write 0xFFFF if it
  * were taken with rdy low, rdy back at t0 + 33 ns, and the two synchroniser edges.
  let n_cycles = 6*wake_trials + 3
  alter @vclk1[pulse] = [ 0 $&vdd_v 5n 100p 100p 4.9n 10n $&n_cycles ]
  alter @vclk2[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  alter @vclk3[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  alter @vclk4[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  alter @va0[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  alter @va1[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  alter @va2[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  alter @va3[pulse] = [ 0 0 1 100p 100p 1n 2n 1 ]
  set rdy_points = ( 0 0 1n 0 1.1n $&vdd_v )
  set we_points = ( 0 0 )
  set dodd_points = ( 0 0 )
  set deven_points = ( 0 0 )
  let trial = 0
  while trial < wake_trials
    let t0 = (25 + 60*trial)*1e-9
    let t_fall = t0 + (20 + wake_first + 0.1*trial)*1e-9
    let t_low = t_fall + 0.1e-9
    let t_back = t0 + 33e-9
    let t_high = t_back + 0.1e-9
    set rdy_points = ( $rdy_points $&t_fall $&vdd_v $&t_low 0 $&t_back 0 $&t_high $&vdd_v )
    let t_a = t0 + 5e-9
    let t_b = t_a + 0.1e-9
    let t_c = t0 + 15e-9
    let t_d = t_c + 0.1e-9
    let t_e = t0 + 25e-9
    let t_f = t_e + 0.1e-9
    let t_g = t0 + 35e-9
    let t_h = t_g + 0.1e-9
    set we_points = ( $we_points $&t_a 0 $&t_b $&vdd_v $&t_g $&vdd_v $&t_h 0 )
    set dodd_points = ( $dodd_points $&t_c 0 $&t_d $&vdd_v $&t_g $&vdd_v $&t_h 0 )
    set deven_points = ( $deven_points $&t_a 0 $&t_b $&vdd_v $&t_c $&vdd_v $&t_d 0 $&t_e 0 $&t_f $&vdd_v $&t_g $&vdd_v $&t_h 0 )
    let trial = trial + 1
  end
  alter @vrdy[pwl] = [ $rdy_points ]
  alter @vwe[pwl] = [ $we_points ]
  alter @vdodd[pwl] = [ $dodd_points ]
  alter @vdeven[pwl] = [ $deven_points ]
  let t_stop = (25 + 60*wake_trials + 10)*1e-9
  save v(clk) v(rdy) v(xarr.wl0) v(xarr.xcols.wen) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
  + v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  tran 0.5n $&t_stop

  let vhalf = vdd_v/2
  let word_old = 21845
  let word_new = 43690
  let n_old = 0
  let n_new = 0
  let n_neither = 0
  let trial = 0
  while trial < wake_trials
    let t0 = (25 + 60*trial)*1e-9

    * rdy against clk at the array's pins, and the write pulse as wen and the wordline saw it
    let t_write = t0 + 19e-9
    let t_clk = -10
    let t_rdy = -10
    meas tran t_clk when v(clk)=$&vhalf rise=1 td=$&t_write
    meas tran t_rdy when v(rdy)=$&vhalf fall=1 td=$&t0
    if min(t_clk, t_rdy) < -5
      echo "error: clk or rdy edge of trial $&trial not found"
      quit 1
    end
    let rdy_ns = (t_rdy - t_clk)*1e9
    let t_end = t0 + 29e-9
    let wen_max = 0
    let wl_max = 0
    meas tran wen_max max v(xarr.xcols.wen) from=$&t_write to=$&t_end
    meas tran wl_max max v(xarr.wl0) from=$&t_write to=$&t_end
    let wen_ns = 0
    let wl_ns = 0
    if wen_max gt vhalf
      let t_on = -10
      let t_off = -10
      meas tran t_on when v(xarr.xcols.wen)=$&vhalf rise=1 td=$&t_write
      meas tran t_off when v(xarr.xcols.wen)=$&vhalf fall=1 td=$&t_write
      let wen_ns = (t_off - t_on)*1e9
    end
    if wl_max gt vhalf
      let t_on = -10
      let t_off = -10
      meas tran t_on when v(xarr.wl0)=$&vhalf rise=1 td=$&t_write
      meas tran t_off when v(xarr.wl0)=$&vhalf fall=1 td=$&t_write
      let wl_ns = (t_off - t_on)*1e9
    end

    * no wordline from the edge taken with rdy low to the next read
    let t_late = t0 + 30.5e-9
    let t_read = t0 + 59.5e-9
    let wl_late = 10
    meas tran wl_late max v(xarr.wl0) from=$&t_late to=$&t_read

    * word 0 as the next read gives it, 0.3 ns before the edge after it
    let t_sample = t0 + 69.7e-9
    let word = 0
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let qv = -10
      meas tran qv find v(q$bit) at=$&t_sample
      if qv < -5
        echo "error: q$bit of trial $&trial not measured"
        quit 1
      end
      if qv gt vhalf
        let word = word + 2^$bit
      end
    end
    if wl_late gt vhalf
      let word = -1
    end
    if word eq word_old
      let n_old = n_old + 1
      set result = old
    else
      if word eq word_new
        let n_new = n_new + 1
        set result = new
      else
        let n_neither = n_neither + 1
        set result = neither
      end
    end
    echo "wake trial $&trial: rdy $&rdy_ns ns after clk, wen $&wen_ns ns, wl0 $&wl_ns ns, word $&word, $result"
    let trial = trial + 1
  end
  echo "wake_old = $&n_old"
  echo "wake_new = $&n_new"
  echo "wake_neither = $&n_neither"

else
  save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  + v(xarr.wl0) v(xarr.wl15) v(xarr.xcols.sae) v(xarr.bl0) v(xarr.blb0) v(xarr.xcore.xcell0_0.q)
  tran 0.5n 1495n

  let vsup = -10
  meas tran vsup find v(vdd) at=5n
  let vhalf = vsup/2
  if vsup < -5
    echo "error: supply not measured"
    quit 1
  end

  * read check: q sampled 0.3 ns before the next edge, expected checkerboard (word 0 = 0x5555)
  let errors = 0
  foreach start 360 680 1000
    let good = 0
    let w = 0
    while w < 16
      let tsample = ($start + 10*w + 9.7)*1e-9
      let wodd = w - 2*floor(w/2)
      let wrong = 0
      foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let qv = -10
        meas tran qv find v(q$bit) at=$&tsample
        let bodd = $bit - 2*floor($bit/2)
        let want = (bodd eq wodd)
        if qv < -5
          let errors = errors + 1
          let wrong = wrong + 1
        else
          let got = (qv gt vhalf)
          if got ne want
            let wrong = wrong + 1
          end
        end
      end
      if wrong eq 0
        let good = good + 1
      end
      let w = w + 1
    end
    if $start eq 360
      let words_zbb = good
    end
    if $start eq 680
      let words_fbb = good
    end
    if $start eq 1000
      let words_rbb = good
    end
  end
  let words_ok = words_zbb + words_fbb + words_rbb

  * latency: writes on edges 1 and 2 after rdy (words 14, 15) ignored, edge 3 (word 0) taken
  let latency_ok = 1
  foreach word 14 15 0
    if $word eq 14
      let tsample = 1469.7e-9
      let wantodd = 0
    end
    if $word eq 15
      let tsample = 1479.7e-9
      let wantodd = 1
    end
    if $word eq 0
      let tsample = 1489.7e-9
      let wantodd = 1
    end
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let qv = -10
      meas tran qv find v(q$bit) at=$&tsample
      let bodd = $bit - 2*floor($bit/2)
      let want = (bodd eq wantodd)
      let got = (qv gt vhalf)
      if qv < -5
        let errors = errors + 1
        let latency_ok = 0
      end
      if got ne want
        let latency_ok = 0
      end
    end
  end

  * access time, clk to q, every read from the second of each burst on
  let t_access = 0
  foreach start 360 680 1000
    let w = 1
    while w < 16
      let tedge = ($start + 10*w)*1e-9
      foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let ta = -10
        meas tran ta trig v(clk) val=$&vhalf rise=1 td=$&tedge targ v(q$bit) val=$&vhalf cross=1 td=$&tedge
        if ta < -5
          let errors = errors + 1
          let ta = 1
        end
        if ta gt t_access
          let t_access = ta
        end
      end
      let w = w + 1
    end
  end

  * wordline delay from clk, bitline split at sae and precharge level, one read per p-well level
  let t_wl = 0
  let split_min = 10
  let pre_err = 0
  foreach start 360 680 1000
    let tedge = $start*1e-9
    let tw = -10
    meas tran tw trig v(clk) val=$&vhalf rise=1 td=$&tedge targ v(xarr.wl0) val=$&vhalf rise=1 td=$&tedge
    let tsae = -10
    meas tran tsae when v(xarr.xcols.sae)=$&vhalf rise=1 td=$&tedge
    if tw < -5
      let errors = errors + 1
    end
    if tw gt t_wl
      let t_wl = tw
    end
    if tsae < -5
      let errors = errors + 1
      let tsae = tedge + 9e-9
    end
    let blsae = -10
    let blbsae = -10
    meas tran blsae find v(xarr.bl0) at=$&tsae
    meas tran blbsae find v(xarr.blb0) at=$&tsae
    if min(blsae, blbsae) < -5
      let errors = errors + 1
    end
    let split = abs(blsae - blbsae)
    if split lt split_min
      let split_min = split
    end
    let tend = tedge + 9.9e-9
    let blend = -10
    let blbend = -10
    meas tran blend find v(xarr.bl0) at=$&tend
    meas tran blbend find v(xarr.blb0) at=$&tend
    if min(blend, blbend) < -5
      let errors = errors + 1
    end
    let droop = vsup - min(blend, blbend)
    if droop gt pre_err
      let pre_err = droop
    end
  end

  * precharge after a full-swing write (word 15 at 190 ns, word 0 at 200 ns)
  foreach tend 199.9e-9 209.9e-9
    let blend = -10
    let blbend = -10
    meas tran blend find v(xarr.bl0) at=$tend
    meas tran blbend find v(xarr.blb0) at=$tend
    if min(blend, blbend) < -5
      let errors = errors + 1
    end
    let droop = vsup - min(blend, blbend)
    if droop gt pre_err
      let pre_err = droop
    end
  end

  * cell (0,0) flips from 0 to 1 in the write at 200 ns
  let t_flip = -10
  meas tran t_flip trig v(xarr.wl0) val=$&vhalf rise=1 td=199n targ v(xarr.xcore.xcell0_0.q) val=$&vhalf rise=1 td=199n
  if t_flip < -5
    let errors = errors + 1
    let t_flip = 1
  end

  if errors gt 0
    echo "error: $&errors measurements failed"
    quit 1
  end

  let t_access_ns = t_access*1e9
  let t_wl_ns = t_wl*1e9
  let t_flip_ns = t_flip*1e9
  let split_mv = split_min*1000
  let pre_err_mv = pre_err*1000
  echo "words_ok = $&words_ok"
  echo "words_ok_zbb = $&words_zbb"
  echo "words_ok_fbb = $&words_fbb"
  echo "words_ok_rbb = $&words_rbb"
  echo "latency_ok = $&latency_ok"
  echo "t_access_ns = $&t_access_ns"
  echo "t_wl_ns = $&t_wl_ns"
  echo "split_mv = $&split_mv"
  echo "pre_err_mv = $&pre_err_mv"
  echo "t_flip_ns = $&t_flip_ns"

end
shell echo 'puts run_time_s=[expr {[clock milliseconds] / 1000.0 - [read [open start.ms]] / 1000.0}]' | tclsh
.endc

.end
