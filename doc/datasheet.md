# sram_abb datasheet

sram_abb is a 16-word by 16-bit retention SRAM macro for SKY130 at 1.8 V that sorts its own die at every wake. Before the first access it measures the subthreshold leakage of a replica of the bitcell pull-down devices, decides whether the die is slow, nominal or leaky, and drives the array's p-well to +0.25 V (forward body bias, FBB), 0 V (ZBB) or -0.25 V (reverse body bias, RBB). A slow die gets its pull-downs strengthened, and a leaky one gets its leakage cut. The technique follows Mukhopadhyay, Kang, Mahmoodi and Roy, "Reliable and Self-Repairing SRAM in Nano-scale Technologies using Leakage and Delay Monitoring" (sections 3.1 and 4.1).

## Block diagram

```
 vgrep --[replica, 64 nfet_01v8]--+                 iref (100 nA sunk by the system)
                                  |                        |
              [PMOS mirrors: rep->C, rep->3C, ref->3C, ref->C, iref/3 pre-bias, x20 OTA bias]
                                  |
              [MIM integrators C, 3C, 3C, C with reset switches and 3:1 dummy loads]
                    lo: rep/C vs ref/3C          hi: rep/3C vs ref/C
              [StrongARM lo]                     [StrongARM hi]
                          \                        /
 clk_cal, wake, rst_n --> [cal_seq, SystemVerilog] --> ready, bin[1:0]
                                   | code (RBB, ZBB, FBB)
 vneg, vbbref --> [res_high_po ladder, thick-oxide switches] --> [Miller OTA follower] --> vpw
                                                                                          |
 clk, ce, we, a, d --> [ctrl] --> [rowdec] --> [16x16 6T array, p-well on vpw] --> [precharge, wdrv, StrongARM sa] --> q
```

The replica is 64 nfet_01v8 devices with the pull-down's width and length in their own p-well. Its gate is held at vgrep, a bench voltage that follows temperature so that a typical die draws 100 nA. Over a 4 us window the replica current charges a capacitor C and a capacitor 3C through PMOS mirrors, and the 100 nA reference charges a matched 3C and C. The lo comparator weighs the replica on C against the reference on 3C and trips at I_LO = IREF/3 = 33.3 nA. The hi comparator weighs the replica on 3C against the reference on C and trips at I_HI = 3 IREF = 300 nA. At both thresholds the two compared ramps are identical, so the window length and the clock's accuracy cancel.

## Ports

| port | direction | level | use |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | periphery, monitor, body-bias driver, deep n-wells |
| vdda | supply | equal to vdd | bitcells only |
| vss | ground | 0 V | every ground and the substrate |
| vneg | supply | -0.5 V | body-bias driver's negative rail and ladder bottom |
| vbbref | reference in | +0.5 V | ladder top, about 0.3 uA |
| iref | reference in | 100 nA sunk by the system | monitor reference and, through a x20 mirror, the OTA bias |
| vgrep | reference in | follows temperature | replica gate; a typical die draws 100 nA |
| vssrep | reference in | 0 V | replica source return |
| clk_cal | in | 10 MHz | sequencer clock, kept running through retention |
| rst_n | in | asynchronous, active low | sequencer reset; the code is ZBB |
| wake | in | rising edge | starts a calibration; a wake during a calibration restarts it |
| ready | out | | low from wake until the p-well has settled at the new code |
| bin[1:0] | out | | 00 nominal (ZBB), 01 slow (FBB), 10 leaky (RBB), 11 invalid pair (ZBB) |
| clk | in | 100 MHz | access clock, run by the system only after ready |
| ce, we, a[3:0], d[15:0] | in | | captured at the rising edge of clk |
| q[15:0] | out | | read data, valid before the next rising edge of clk |

The first access is taken on the third rising edge of clk after ready, because ce and we pass a two-flop synchroniser on clk.

## Operating conditions

| condition | range |
|---|---|
| supply vdd, vdda | 1.62 to 1.98 V |
| junction temperature | -40 to 85 C |
| vneg | -0.5 V from a chip pin |
| process | SKY130 (sky130A), tt, ss, ff, sf and fs |

## Calibration sequence

A rising edge of wake steps a two-bit Gray count of wake edges, which pulls ready low at once and opens a kit clock gate (sky130_fd_sc_hd__dlclkp_1) on clk_cal. The count passes a two-flop synchroniser, and the state machine starts a calibration whenever the synchronised count differs from the last one it served, so two wakes within one clk_cal cycle still leave a request.

| step | cycles of clk_cal | what happens |
|---|---|---|
| sync | 2 to 3 | request synchronised and acknowledged, ready low |
| settle | 10 | replica on, integrators held in reset, replica mirror from its iref/3 pre-bias |
| window | 40 (4.0 us) | integrators released |
| clear | 1 | comparator latches cleared |
| evaluate | 1 | both StrongARMs decide, the pair (lo, hi) is sampled |
| apply | 11 | code updated, replica off, integrators reset, the p-well settles |
| ready | | ready high, the code is held through retention until the next wake |

| lo | hi | bin | code | p-well |
|---|---|---|---|---|
| 1 | 0 | 00 nominal | ZBB | 0 V |
| 0 | 0 | 01 slow | FBB | +0.25 V |
| 1 | 1 | 10 leaky | RBB | -0.25 V |
| 0 | 1 | 11 invalid | ZBB | 0 V |

A wake during a calibration restarts it. With rst_n low the code is ZBB and ready is low. In retention the clock gate stays closed while clk_cal keeps running, and the pre-bias switch holds the replica mirror at the I_LO operating point.

![First wake at tt](wake_tt.png)

The wake plot is the first wake of a whole-macro run at tt, 27 C, 1.8 V (`make plots`, top on the extracted monitor, 2026-12-23). A typical die draws 100 nA, the same as the reference, so the two ramps on C run together (about 0.4 V at the end of the window) and so do the two on 3C (about 0.14 V). The lo comparator sees the replica on C far above the reference on 3C and the hi comparator sees the replica on 3C far below the reference on C, so the pair is (1, 0), the bin nominal and the p-well stays at 0 V. The integrating nodes start at the supply before the first reset, and the short rise at the end of the window is the comparators' evaluation.

## Results

Every figure below comes from the sign-off run of 2026-12-23 (`.ci/run` on a clean clone, `signoff run` on both configurations, each ending SIGNOFF PASS) unless its row names another run. The source column says what was simulated. "Extracted" means that lmon_core ran as its extracted layout (capacitance only) and the rest of the circuit as its schematic with junction areas and wire-load estimates. "Schematic" rows hold no drawn block. "Model" figures come from the real-number model in Icarus, fitted to block simulations made at the same corner.

| figure | limit | result | source | run |
|---|---|---|---|---|
| wake to ready, 10 MHz clk_cal | at most 12 us (stretch 7 us) | 6.694 us worst (ss, -40 C, 1.62 V), 6.63 and 6.69 us at tt | extracted | top, 15 points |
| bin against the replica current measured in the same run | matches | matches at all 15 points; at tt 100.1 nA gives 00 (ZBB) and 3.03 uA gives 10 (RBB) | extracted | top |
| checkerboard words read back at 100 MHz | 32 | 32 at all 15 points | extracted | top |
| whole macro wakes, bins, biases, writes and reads | 1 | 1 at tt, at the four ends of tt, ss and ff, and at sf and fs | extracted | top |
| I_LO trip error, untrimmed | at most 30 % | 4.10 % worst (tt, -40 C, 1.62 V), 1.37 % at tt, 27 C, 1.8 V | extracted | thr at 12 points, model bench at tt |
| I_HI trip error, untrimmed | at most 30 % | 2.27 % worst (ss, 85 C, 1.98 V), 0.25 % at tt, 27 C, 1.8 V | extracted | thr at 12 points, model bench at tt |
| I_LO and I_HI trip error under mismatch | at most 30 % | 8.36 % and 3.92 % worst of 30 fixed-seed samples at tt | extracted | thr, 30 samples |
| I_LO trip error, monitor alone | at most 30 % | 0.11 % at tt, 4.06 % at ss, 0.27 % at ff | extracted | signoff/lmon_core.toml, thr |
| follower phase margin into the p-well | at least 60 deg | 74.7 deg worst (ff, 85 C, 1.62 V), 81.3 deg at tt | schematic | bbd_ac, 20 points and tt |
| data held across the FBB-to-RBB step | held | held at all 20 points | schematic | bbd_ac |
| read SNM, mean less 3 sigma, under the corner's bias | at least 120 mV | 316.6 mV worst (tt, 85 C, 1.62 V) | schematic | snm, 30 samples at each end of tt |
| retention current, bias held, array supply excluded | at most 20 uA | 8.42 uA for the transistor-level cells, 8.50 uA with the sequencer | extracted, and synthesised kit cells | top at tt, seq_power |
| average supply current from wake to ready | at most 60 uA | 10.29 uA for the transistor-level cells, 15.11 uA with the sequencer | extracted, and synthesised kit cells | top at tt, seq_power |
| sequencer alone, retention and calibration | at most 20 and 60 uA | 0.074 uA and 4.82 uA | synthesised kit cells at transistor level | seq_power at tt |
| model against transistor trip currents | at most 10 % | 0.80 % at tt, 1.06 % at ss, 4.59 % at ff | model against extracted | model bench |
| share of dies binned away from their true bin | | 5 of 10,000 (0.05 %), all at tt, -40 C, 1.62 V between 33.3 and 37 nA | model | make sweep (doc/sweep.md), 2026-12-23 |
| sequencer testbench failures | 0 | 0 of 88,946 checks | RTL with the model | seq_tb |
| unknown outputs after reset | 0 | 0 | RTL | seq_reset |
| setup and hold slack with 5 % derate | at least 0 | 7.64 ns setup (slow, -40 C, 1.60 V), 0.107 ns hold (fast, -40 C, 1.95 V) | routed cal_seq, OpenROAD | flow |
| routing, antenna and unrouted violations | 0 | 0 | routed cal_seq, OpenROAD | flow |

The model and transistor trip currents of the model bench are 33.96 and 33.79 nA (lo) and 303.1 and 300.7 nA (hi) at tt, 34.06 and 34.26 nA, 303.3 and 300.2 nA at ss, and 33.63 and 32.15 nA, 301.4 and 301.0 nA at ff. The gap at ff lo is the largest. There the compared ramps still drift apart by about 3.7 mV late in the window, most likely the replica mirror settling from its pre-bias, which the model leaves out.

The sequencer runs in ngspice's d_cosim in the whole-macro run and draws no supply current there, so top's two current figures cover the transistor-level cells only (every analog block, the array with its periphery and the kit buffers around the sequencer). seq_power synthesises the sequencer onto sky130_fd_sc_hd and simulates that netlist at transistor level through one calibration and 0.5 us of retention, and the sums above add its figures to top's. It leaves out the clock tree and port buffers that the flow adds (three clkbuf_16 in the routed block).

Two block budgets of the design are missed, although every row that they serve holds. The comparator's kickback reaches 5.35 mV at ff, 85 C, 1.98 V with high passives against about 1.5 mV, and the replica mirror starts the window 6.6 % (tt) to 11.9 % (ff, high passives) from its final current against 2 %. Both are part of what thr measures. doc/failures.md gives the attempts made on each.

## Plots

![Trip currents against temperature](trips_temperature.png)

The trip currents are from thr on the extracted monitor at tt, ss and ff, at -40, 27 and 85 C and at both supply ends of each corner (`make plots`, 18 runs). Both thresholds stay within 4.1 % of their design currents (33.3 and 300 nA) over the whole range, far inside the 30 % band of the specification.

![Bin map of the Monte Carlo sweep](sweep_bins.png)

The bin map is the 10,000-die sweep of the model (`make sweep`, doc/sweep.md), with the dies' threshold spread taken from the fitted ss and ff replicas at 3 sigma and the monitor's mismatch from block simulations. The five dies binned away from their true bin lie just above I_LO at tt, -40 C, 1.62 V.

![lmon_core layout](lmon_core.png)

The layout picture is lmon_core as `make png` draws it from build/layout/lmon_core.gds (261.8 um by 151.0 um).
