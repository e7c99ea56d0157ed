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

* second stage, 3 uA class A, six mirror units for zero systematic offset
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

* Slew booster, a second pair with a dead zone. Each side sinks 0.5 uA (NOX, NOY) before its
* diode sees current, so at balance (0.375 uA a side) the booster carries nothing and the loop
* is the Miller OTA's alone. Beyond about 30 mV of error one side drives a mirror that pulls o1
* and pushes out in about the ratio of the Miller capacitor to the well, so the Miller loop keeps
* control through the step and nothing winds up.
XMS1 cs2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS2 cs2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS3 cs2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* booster pair, small so that it adds little kick onto the tap
XQX x inn cs2 cs2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XQY y inp cs2 cs2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* dead zone
XNOX x ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNOY y ib vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNX x x vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNY y y vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sourcing, o1 pulled by 12 and out pushed by 120 times the excess
XNXOA o1 x vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNXOB o1 x vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNXM m x vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XPM m m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP8A out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XP8B out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XP8C out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XP8D out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* sinking, o1 pushed by twice the excess; the second stage's sink is strong already
XNYM m2 y vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPM2 m2 m2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPYO o1 m2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends
