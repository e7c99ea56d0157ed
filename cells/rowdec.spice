* row decoder: 2+2 predecode, word gates and wordline drivers

.subckt rowdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
Xinv0 a0 vss vss vdd vdd a0b sky130_fd_sc_hd__inv_1
Xinv1 a1 vss vss vdd vdd a1b sky130_fd_sc_hd__inv_1
Xinv2 a2 vss vss vdd vdd a2b sky130_fd_sc_hd__inv_1
Xinv3 a3 vss vss vdd vdd a3b sky130_fd_sc_hd__inv_1

* predecode a1:a0
Xprelo0 a0 a1 vss vss vdd vdd pl0 sky130_fd_sc_hd__nor2_1
Xprelo1 a0b a1 vss vss vdd vdd pl1 sky130_fd_sc_hd__nor2_1
Xprelo2 a0 a1b vss vss vdd vdd pl2 sky130_fd_sc_hd__nor2_1
Xprelo3 a0b a1b vss vss vdd vdd pl3 sky130_fd_sc_hd__nor2_1

* predecode a3:a2
Xprehi0 a2 a3 vss vss vdd vdd ph0 sky130_fd_sc_hd__nor2_1
Xprehi1 a2b a3 vss vss vdd vdd ph1 sky130_fd_sc_hd__nor2_1
Xprehi2 a2 a3b vss vss vdd vdd ph2 sky130_fd_sc_hd__nor2_1
Xprehi3 a2b a3b vss vss vdd vdd ph3 sky130_fd_sc_hd__nor2_1

* word gates, wlen on the input nearest the output
Xgate0 wlen pl0 ph0 vss vss vdd vdd wlb0 sky130_fd_sc_hd__nand3_1
Xgate1 wlen pl1 ph0 vss vss vdd vdd wlb1 sky130_fd_sc_hd__nand3_1
Xgate2 wlen pl2 ph0 vss vss vdd vdd wlb2 sky130_fd_sc_hd__nand3_1
Xgate3 wlen pl3 ph0 vss vss vdd vdd wlb3 sky130_fd_sc_hd__nand3_1
Xgate4 wlen pl0 ph1 vss vss vdd vdd wlb4 sky130_fd_sc_hd__nand3_1
Xgate5 wlen pl1 ph1 vss vss vdd vdd wlb5 sky130_fd_sc_hd__nand3_1
Xgate6 wlen pl2 ph1 vss vss vdd vdd wlb6 sky130_fd_sc_hd__nand3_1
Xgate7 wlen pl3 ph1 vss vss vdd vdd wlb7 sky130_fd_sc_hd__nand3_1
Xgate8 wlen pl0 ph2 vss vss vdd vdd wlb8 sky130_fd_sc_hd__nand3_1
Xgate9 wlen pl1 ph2 vss vss vdd vdd wlb9 sky130_fd_sc_hd__nand3_1
Xgate10 wlen pl2 ph2 vss vss vdd vdd wlb10 sky130_fd_sc_hd__nand3_1
Xgate11 wlen pl3 ph2 vss vss vdd vdd wlb11 sky130_fd_sc_hd__nand3_1
Xgate12 wlen pl0 ph3 vss vss vdd vdd wlb12 sky130_fd_sc_hd__nand3_1
Xgate13 wlen pl1 ph3 vss vss vdd vdd wlb13 sky130_fd_sc_hd__nand3_1
Xgate14 wlen pl2 ph3 vss vss vdd vdd wlb14 sky130_fd_sc_hd__nand3_1
Xgate15 wlen pl3 ph3 vss vss vdd vdd wlb15 sky130_fd_sc_hd__nand3_1

* wordline drivers
Xdrv0 wlb0 vss vss vdd vdd wl0 sky130_fd_sc_hd__inv_2
Xdrv1 wlb1 vss vss vdd vdd wl1 sky130_fd_sc_hd__inv_2
Xdrv2 wlb2 vss vss vdd vdd wl2 sky130_fd_sc_hd__inv_2
Xdrv3 wlb3 vss vss vdd vdd wl3 sky130_fd_sc_hd__inv_2
Xdrv4 wlb4 vss vss vdd vdd wl4 sky130_fd_sc_hd__inv_2
Xdrv5 wlb5 vss vss vdd vdd wl5 sky130_fd_sc_hd__inv_2
Xdrv6 wlb6 vss vss vdd vdd wl6 sky130_fd_sc_hd__inv_2
Xdrv7 wlb7 vss vss vdd vdd wl7 sky130_fd_sc_hd__inv_2
Xdrv8 wlb8 vss vss vdd vdd wl8 sky130_fd_sc_hd__inv_2
Xdrv9 wlb9 vss vss vdd vdd wl9 sky130_fd_sc_hd__inv_2
Xdrv10 wlb10 vss vss vdd vdd wl10 sky130_fd_sc_hd__inv_2
Xdrv11 wlb11 vss vss vdd vdd wl11 sky130_fd_sc_hd__inv_2
Xdrv12 wlb12 vss vss vdd vdd wl12 sky130_fd_sc_hd__inv_2
Xdrv13 wlb13 vss vss vdd vdd wl13 sky130_fd_sc_hd__inv_2
Xdrv14 wlb14 vss vss vdd vdd wl14 sky130_fd_sc_hd__inv_2
Xdrv15 wlb15 vss vss vdd vdd wl15 sky130_fd_sc_hd__inv_2

.ends
