* two-stage Miller OTA for the body-bias follower, thick oxide, vdd to vneg

.subckt bb_ota inp inn out ib vdd vneg vss

* bias, 2 uA in, 0.5 uA to the PMOS diode
XMB0A ib ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB0B ib ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB0C ib ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB0D ib ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB1 pb ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP0A pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP0B pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* tail, 1 uA
XMT1 cs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT2 cs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT3 cs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT4 cs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input pair, weak inversion
* The pair's n-well is tied to its common source so that its threshold carries no body effect and the tail keeps headroom at +0.25 V.
XM1A o1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM1B o1 inp cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM2A d2 inn cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM2B d2 inn cs cs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load
XM3 o1 d2 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4 d2 d2 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* second stage, 3 uA, six mirror units for zero systematic offset
XM6A out o1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6B out o1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6C out o1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6D out o1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6E out o1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6F out o1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM7A out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7B out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7C out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7D out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7E out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7F out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7G out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7H out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7I out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7J out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7K out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7L out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Miller compensation, 1.2 pF and 47 kOhm
* The resistor is well above 1/gm of the second stage, so the zero sits near 3 MHz in the left half-plane and adds about 10 degrees at 85 C.
XCC out cz sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XRZ cz o1 vss sky130_fd_pr__res_high_po w=0.35 l=50

.ends
