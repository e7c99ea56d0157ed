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
| vdd | supply | 1.62 to 1.98 V | periphery, monitor, body-bias driver, their deep n-wells |
| vdda | supply | equal to vdd | bitcells and the array's deep n-well, which their n-wells join |
| vss | ground | 0 V | every ground and the substrate |
| vneg | supply | -0.5 V | body-bias driver's negative rail and ladder bottom |
| vbbref | reference in | +0.5 V | ladder top, about 0.3 uA |
| iref | reference in | 100 nA sunk by the system | monitor reference and, through a x20 mirror, the OTA bias |
| vgrep | reference in | follows temperature | replica gate; a typical die draws 100 nA |
| vssrep | reference in | 0 V | replica source return |
| clk_cal | in | 10 MHz | sequencer clock, kept running through retention |
| rst_n | in | asynchronous, active low | sequencer reset; the code is ZBB |
| wake | in | rising edge | starts a calibration, the first at least 40 us after vdd, vdda, vneg, vbbref and iref are within range; a wake during a calibration restarts it |
| ready | out | | low from wake until the p-well has settled at the new code (within 1.14 mV of it after an RBB-to-FBB step at fs, 85 C, 1.62 V, top with the leaky die first, extracted) |
| bin[1:0] | out | | 00 nominal (ZBB), 01 slow (FBB), 10 leaky (RBB), 11 invalid pair (ZBB) |
| clk | in | 100 MHz | access clock, run by the system only after ready |
| ce, we, a[3:0], d[15:0] | in | | captured at the rising edge of clk |
| q[15:0] | out | | read data, valid before the next rising edge of clk |

The first access is taken on the third rising edge of clk after ready, because ce and we pass a two-flop synchroniser on clk.

A wake may come while an access is in flight. ready falls with wake and clears only the two synchroniser flops on clk, so an access taken at a rising edge of clk before ready fell keeps its full wordline and write pulses until clk falls, and no access is taken while ready is low. A write in flight at a wake therefore leaves its word with either its old or its new data. doc/wake_access.md gives the trials at tt and ss (106 at each corner, rdy falling from 2 ns before to 8.5 ns after the write's clock edge in 0.1 ns steps, on the extracted array): every word read back old or new.

## Operating conditions

| condition | range |
|---|---|
| supply vdd, vdda | 1.62 to 1.98 V |
| junction temperature | -40 to 85 C |
| vneg | -0.5 V from a chip pin |
| process | SKY130 (sky130A), tt, ss, ff, sf and fs |
| first wake after power-up | at least 40 us after vdd, vdda, vneg, vbbref and iref are within range |

The least time to the first wake comes from the mirror gates. A fast supply ramp couples the long-channel PMOS mirror gates (iref, about 2 pF, and the replica's gate rep) up with vdd, and they come down only on the 100 nA reference and the iref/3 pre-bias. After a 0.5 us ramp of every supply and reference, iref, the OTA bias and the p-well are within 5 mV of their operating points about 11 us later (the p-well, coupled up to +0.51 V at tt and +0.63 V at ss during the ramp, holds no data yet), and rep is within 1 mV after 27.5 us at tt, 27 C, 1.8 V and 31.6 us at ss, -40 C, 1.62 V (startup bench, extracted monitor and driver). A wake 40 us after the ramp bins right and leaves the p-well within 2 mV of its level at ready at both points. An earlier wake can give a wrong bin and a wrong bias while ready still rises on time: 1 us after the ramp a typical die is binned leaky (10) at both points and the p-well is 365 mV (tt) and 513 mV (ss) from the RBB level at ready. Until rep has settled the replica mirror starts its window far from its pre-bias, so the thresholds move, and a typical die far from them can still bin right (it did 5 to 30 us after the ramp) while a die near I_LO would not.

![Start-up at tt and ss](startup.png)

The start-up plot shows both points of the startup bench (`make startup-plot`, extracted monitor and driver, 2026-12-24): the supply ramp, the mirror gates and the OTA bias coming down to their operating points, the p-well, and the wake at 40 us.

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

The wake plot is the first wake of a whole-macro run at tt, 27 C, 1.8 V (`make plots`, top on the extracted monitor, 2026-12-23). A typical die draws 100 nA, the same as the reference, so the two ramps on C run together (about 0.4 V at the end of the window) and so do the two on 3C (about 0.14 V). The lo comparator sees the replica on C far above the reference on 3C and the hi comparator sees the replica on 3C far below the reference on C, so the pair is (1, 0), the bin nominal and the p-well stays at 0 V. The plot was drawn before the whole-macro bench started its integrators in their reset state (design review R3.18), so here they start at the supply and are discharged by the first reset; the bench now starts them at 0 V. The short rise at the end of the window is the comparators' evaluation.

## Results

Every figure below comes from the sign-off run of 2026-12-24 (`.ci/run` on a clean clone with an empty HOME, `signoff run` on all four configurations, each ending SIGNOFF PASS) unless its row names another run. The source column says what was simulated. "Extracted" means that lmon_core, the array and the body-bias driver ran as their extracted layouts (capacitance only), with the array's p-well resistance and junction, the sequencer's kit buffers and bridges and the top-level wire estimates as schematic. "Schematic" rows hold no drawn block. "Model" figures come from the real-number model in Icarus, fitted to block simulations made at the same corner.

| figure | limit | result | source | run |
|---|---|---|---|---|
| wake to ready, 10 MHz clk_cal | at most 12 us (stretch 7 us) | 6.696 us worst (ff, -40 C, 1.98 V), 6.694 us at tt | extracted | top, 12 points |
| bin against the replica current measured in the same run | matches | matches in all 16 whole-macro runs; at tt 100.3 nA gives 00 (ZBB) and 3.03 uA gives 10 (RBB) | extracted | top |
| checkerboard words read back at 100 MHz | 32 | 32 in all 16 whole-macro runs | extracted | top |
| whole macro wakes, bins, biases, writes and reads | 1 | 1 at tt, at the four ends of tt, ss and ff, at sf and fs, and at fs with the leaky die first | extracted | top |
| words read back by the array alone, three p-well levels | 48 | 48 at tt, ss and ff; wordline 1.61, 2.88 and 1.23 ns after clk, access 3.81, 6.64 and 2.91 ns | extracted array | signoff/array.toml, array_rw |
| I_LO trip error, untrimmed | at most 30 % | 8.72 % worst (ss, 85 C, 1.98 V), 3.98 % at tt, 27 C, 1.8 V | extracted | thr at 12 points, model bench at tt |
| I_HI trip error, untrimmed | at most 30 % | 4.33 % worst (ff, -40 C, 1.62 V), 2.69 % at tt, 27 C, 1.8 V | extracted | thr at 12 points, model bench at tt |
| I_LO and I_HI trip error under mismatch | at most 30 % | 9.57 % and 5.43 % worst of 30 fixed-seed samples at tt | extracted | thr, 30 samples |
| I_LO trip error, monitor alone | at most 30 % | 4.60 % at tt, 2.46 % at ss, 7.19 % at ff | extracted | signoff/lmon_core.toml, thr |
| follower phase margin into the p-well | at least 60 deg | 64.6 deg worst (ff, 85 C, 1.62 V, ZBB), 64.8 deg at fs, 85 C, 1.62 V, 70.3 deg at tt (FBB) | extracted driver | bbd_ac, 20 points and tt, loop broken at the driver's output by double injection into bbd_ac's array load |
| follower phase margin, driver alone | at least 60 deg | 70.3 deg at tt, 80.0 deg at ss, 65.3 deg at ff | extracted driver | signoff/bbdrv.toml, bbd_ac |
| p-well step, FBB to RBB and RBB to FBB, within 5 mV | within the 1.1 us apply step (budget) | 0.88 us down and 0.58 us up at fs, 85 C, 1.62 V; 0.92 and 0.92 us at ss, 85 C, 1.62 V; 0.52 and 0.69 us at ff, -40 C, 1.98 V | extracted driver | bbd_ac, three of the 20 points |
| p-well error at the end of the apply step | at most 5 mV (budget) | 1.45 mV (fs, 85 C, 1.62 V), 3.10 mV (ss, 85 C, 1.62 V, the worst of the 20), 0.31 mV (ff, -40 C, 1.98 V) | extracted driver | bbd_ac, 20 points |
| p-well overshoot beyond its final level | at most 5 mV (budget) | 10.3 mV (fs, 85 C, 1.62 V, FBB to RBB), 5.4 mV (ss, 85 C, 1.62 V), 7.0 mV (ff, -40 C, 1.98 V); 33.4 mV worst (fs, -40 C, 1.62 V, RBB to FBB) | extracted driver | bbd_ac, 20 points |
| p-well at ready, whole macro, RBB to FBB | within 5 mV | 1.14 mV (1.71 mV at the first wake) | extracted | top at fs, 85 C, 1.62 V with the leaky die first |
| p-well excursion under the checkerboard at 100 MHz | within 25 mV (budget) | -59.5 to +39.8 mV at RBB, -50.6 to +25.6 mV at FBB (fs, 85 C, 1.62 V, leaky die first); -88.4 to +61.9 mV worst over the 16 runs (ff, -40 C, 1.98 V, RBB) | extracted | top, 16 runs |
| data held across both steps | held | held at all 20 points | extracted driver, schematic load | bbd_ac |
| first wake 40 us after a 0.5 us ramp of every supply and reference | bin matches, p-well within 25 mV at ready | tt: 100.3 nA gives 00, 1.75 mV; ss, -40 C, 1.62 V: 21.8 nA gives 01, 1.96 mV | extracted monitor and driver, schematic p-well load | startup, tt and ss |
| first wake 1 us after the ramp (a known miss, printed) | the same | tt: 109.5 nA gives 10, 365 mV; ss: 37.9 nA gives 10, 513 mV | extracted monitor and driver, schematic p-well load | startup, tt and ss |
| read SNM, mean less 3 sigma, under the corner's bias | at least 120 mV | 230.4 mV worst (sf, 85 C, 1.62 V, ZBB) | schematic bitcell | snm, 30 samples at each of the 20 points |
| retention current from vdd, bias held, array supply excluded | at most 20 uA | 8.64 uA for the transistor-level cells, 8.71 uA with the sequencer | extracted, and synthesised kit cells | top at tt, seq_power |
| average supply current from vdd and vdda, wake to ready | at most 60 uA | 9.96 uA for the transistor-level cells, 14.78 uA with the sequencer | extracted, and synthesised kit cells | top at tt, seq_power |
| sequencer alone, retention and calibration | at most 20 and 60 uA | 0.074 uA and 4.82 uA | synthesised kit cells at transistor level | seq_power at tt |
| model against transistor trip currents | at most 10 % | 1.72 % at tt, 0.55 % at ss, 2.72 % at ff | model against extracted | model bench |
| share of spread dies binned away from their true bin | | 1 of 10,000 (0.01 %) | model | make sweep (doc/sweep.md), 2026-12-23 |
| sequencer testbench failures | 0 | 0 of 88,946 checks | RTL with the model | seq_tb |
| unknown outputs after reset | 0 | 0 | RTL | seq_reset |
| setup and hold slack with 5 % derate | at least 0 | 7.64 ns setup (slow, -40 C, 1.60 V), 0.107 ns hold (fast, -40 C, 1.95 V) | routed cal_seq, OpenROAD | flow |
| routing, antenna and unrouted violations | 0 | 0 | routed cal_seq, OpenROAD | flow |

The model and transistor trip currents of the model bench are 32.56 and 32.01 nA (lo) and 292.3 and 291.9 nA (hi) at tt, 32.79 and 32.87 nA, 292.9 and 291.3 nA at ss, and 32.19 and 31.34 nA, 291.3 and 292.6 nA at ff. Both thresholds trip below their design currents: the comparators decide a few millivolts before their compared ramps cross, which the model carries as offsets measured in the load of the core.

The sequencer runs in ngspice's d_cosim in the whole-macro run and draws no supply current there, so top's two current figures cover the transistor-level cells only (every analog block, the array with its periphery and the kit buffers around the sequencer). They count vdd in retention and vdd with vdda from wake to ready; the current that returns through vneg, the driver's OTA and ladder, is not counted apart. seq_power synthesises the sequencer onto sky130_fd_sc_hd and simulates that netlist at transistor level through one calibration and 0.5 us of retention, and the sums above add its figures to top's. It leaves out the clock tree and port buffers that the flow adds (three clkbuf_16 in the routed block).

Some budgets of the design are missed, although every row that they serve holds: the comparator's kickback, the replica mirror's settling (5.7 % at tt against 2 %), the wordline's delay on the extracted array (2.88 ns after clk at ss, -40 C, 1.62 V against 1.5 ns), the overshoot of the driver's steps and the p-well's excursion under accesses. signoff/pending lists each with its figure, and doc/failures.md gives the attempts made.

### Read SNM at each point

snm takes the replica's current at each point and sample with the replica on its mirror diode at the typical die's gate voltage, as in the monitor. Each bias whose range the current lies in, or lies within 30 % of, is judged, and the lower margin is kept. The table gives the bias that set each sample's margin, from the read_snm row of the sign-off run of 2026-12-24, 30 fixed-seed samples at each temperature and supply end of each corner (schematic bitcell, wordline and both bitlines on the supply).

| corner | temperature | supply | replica current | bias judged | read SNM, mean less 3 sigma |
|---|---|---|---|---|---|
| tt | -40 C | 1.62 V | 84.0 to 118.7 nA | ZBB | 320.2 mV |
| tt | -40 C | 1.98 V | 130.1 to 183.6 nA | ZBB | 388.2 mV |
| tt | 85 C | 1.62 V | 82.3 to 102.5 nA | ZBB | 292.2 mV |
| tt | 85 C | 1.98 V | 114.6 to 142.7 nA | ZBB | 333.4 mV |
| ss | -40 C | 1.62 V | 23.8 to 35.6 nA | FBB | 328.5 mV |
| ss | -40 C | 1.98 V | 36.7 to 54.8 nA | FBB or ZBB, the lower margin of the two | 400.4 mV |
| ss | 85 C | 1.62 V | 31.7 to 40.3 nA | FBB | 302.3 mV |
| ss | 85 C | 1.98 V | 43.6 to 55.4 nA | ZBB | 367.7 mV |
| ff | -40 C | 1.62 V | 261.8 to 343.3 nA | ZBB | 297.8 mV |
| ff | -40 C | 1.98 V | 416.1 to 543.2 nA | RBB | 365.9 mV |
| ff | 85 C | 1.62 V | 208.7 to 251.5 nA | ZBB | 266.5 mV |
| ff | 85 C | 1.98 V | 298.6 to 359.5 nA | ZBB | 302.3 mV |
| sf | -40 C | 1.62 V | 461.7 to 586.3 nA | RBB | 270.2 mV |
| sf | -40 C | 1.98 V | 721.5 to 914.4 nA | RBB | 341.5 mV |
| sf | 85 C | 1.62 V | 283.4 to 343.4 nA | ZBB | 230.4 mV |
| sf | 85 C | 1.98 V | 396.9 to 480.2 nA | RBB | 283.9 mV |
| fs | -40 C | 1.62 V | 10.7 to 15.8 nA | FBB | 357.0 mV |
| fs | -40 C | 1.98 V | 16.3 to 24.0 nA | FBB | 422.4 mV |
| fs | 85 C | 1.62 V | 21.5 to 27.0 nA | FBB | 328.5 mV |
| fs | 85 C | 1.98 V | 29.6 to 37.3 nA | FBB | 370.6 mV |


## Plots

The two plots below were drawn by `make plots` before the monitor's strap channel was redrawn and the array and driver were drawn (the earlier sign-off of 2026-12-23), and have not been redrawn since. The table above holds the current figures.

![Trip currents against temperature](trips_temperature.png)

The trip currents are from thr on the extracted monitor as it was then, at tt, ss and ff, at -40, 27 and 85 C and at both supply ends of each corner (`make plots`, 18 runs). Both thresholds stayed within 4.1 % of their design currents (33.3 and 300 nA) over the whole range.

![Bin map of the Monte Carlo sweep](sweep_bins.png)

The bin map is that run's 10,000-die sweep of the model, with five dies binned away from their true bin just above I_LO at tt, -40 C, 1.62 V. The current sweep is in doc/sweep.md.

![lmon_core layout](lmon_core.png)

![array layout](array.png)

![bbdrv layout](bbdrv.png)

The layout pictures are the three drawn blocks as `make png` draws them: lmon_core (266.3 by 148.0 um, 39,392 um2), the array (116.5 by 122.8 um, 14,309 um2) and the body-bias driver with the OTA's slew booster (198.2 by 100.1 um, 19,851 um2).
