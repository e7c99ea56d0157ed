# sram_abb

sram_abb is a 16-word by 16-bit retention SRAM macro for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) that sorts its own die at every wake. It measures the subthreshold leakage of a replica of its bitcell pull-down devices, decides whether the die is slow, nominal or leaky, and drives the array's p-well to +0.25 V (forward body bias, FBB), 0 V (ZBB) or -0.25 V (reverse body bias, RBB) before the first access. The technique is leakage monitoring for inter-die Vt binning with adaptive body bias, after Mukhopadhyay, Kang, Mahmoodi and Roy, "Reliable and Self-Repairing SRAM in Nano-scale Technologies using Leakage and Delay Monitoring", sections 3.1 and 4.1.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the calibration sequencer is synthesisable SystemVerilog, simulated inside the top deck through ngspice's d_cosim with Icarus. The leakage monitor core (lmon_core: the replica array, the common-centroid mirrors, the integrating capacitors and the four comparators) is drawn in Magic from the kit's device generators and standard cells, and every bench that holds it (thr and the whole macro) simulates its extracted layout. The rest of the macro is simulated as its schematic, with junction areas and estimated wire loads. The sequencer has its own self-checking testbench around a real-number model of the monitor, a reset test in Icarus, and a run through the stock OpenROAD flow on sky130hd. The results table says which view each figure comes from, and doc/datasheet.md is the macro's datasheet.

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

## Results

The table holds the specification's rows as the whole sign-off run measured them (`.ci/run` on a clean clone, 2026-12-23, both configurations, each ending `SIGNOFF PASS`). The source column says what was simulated: "extracted" rows ran lmon_core as its extracted layout (capacitance only) and the rest of the circuit as its schematic, and "schematic" rows have no drawn block in them. The thr figures at the nominal tt point (1.80 V, 27 C) come from the model bench, which runs thr there in the same sign-off run. doc/datasheet.md gives the same results with the run behind each, and its plots.

| row | figure | limit | worst in the sign-off run | at tt, 1.80 V, 27 C | source |
|---|---|---|---|---|---|
| main_typical, main, main_memory_corners | top.main_ok | 1 | 1 at all 15 points (tt, ss, ff at the four ends; sf; fs) | 1 | extracted |
| wake_to_ready | top.t_ready_us | at most 12 us | 6.694 us (ss, -40 C, 1.62 V) | 6.69 us | extracted |
| wake_to_ready_stretch | top.t_ready_us | at most 7 us (stretch) | 6.694 us (ss, -40 C, 1.62 V), met | | extracted |
| bin_matches_replica | top.bin_ok | 1 | 1 at all 15 points | 1: bins 00 and 10 for 100.1 nA and 3.03 uA | extracted |
| words_read_back | top.words_ok | at least 32 | 32 at all 15 points | 32 | extracted |
| threshold_low_error | thr.lo_err_pct | at most 30 % | 4.10 % (tt, -40 C, 1.62 V) | 1.37 % | extracted |
| threshold_high_error | thr.hi_err_pct | at most 30 % | 2.27 % (ss, 85 C, 1.98 V) | 0.25 % | extracted |
| threshold_low_error_mismatch | thr.lo_err_pct | every one of 30 samples at most 30 % | 8.36 % (sample 17) | | extracted |
| threshold_high_error_mismatch | thr.hi_err_pct | every one of 30 samples at most 30 % | 3.92 % (sample 14) | | extracted |
| threshold_low_error (signoff/lmon_core.toml) | thr.lo_err_pct | at most 30 % | 4.06 % (ss); 0.11 % at tt, 0.27 % at ff | | extracted, lmon_core alone |
| bias_driver_phase_margin | bbd_ac.pm_deg | at least 60 deg | 74.7 deg (ff, 85 C, 1.62 V) | 81.3 deg | schematic |
| read_snm | snm.rsnm_mv | mean less 3 sigma at least 120 mV | 316.6 mV (tt, 85 C, 1.62 V, 30 samples) | | schematic |
| retention_periphery_current | top.i_ret_ua | at most 20 uA | 8.42 uA | 8.42 uA | extracted |
| calibration_supply_current | top.i_cal_ua | at most 60 uA | 10.29 uA | 10.29 uA | extracted |
| model_trip_agreement | model.trip_err_pct | at most 10 % | 4.59 % (ff); 0.80 % at tt, 1.06 % at ss | 0.80 % | model against extracted |
| sequencer_bench | seq_tb.failures | 0 | 0 of 88,946 checks | | RTL and model, Icarus |
| sequencer_reset | seq_reset.unknown_outputs | 0 | 0 | | RTL, Icarus |
| flow_setup_slack | flow.setup_slack_ns | at least 0 | 7.64 ns (slow, -40 C, 1.60 V, 5 % derate) | | routed cal_seq |
| flow_hold_slack | flow.hold_slack_ns | at least 0 | 0.107 ns (fast, -40 C, 1.95 V, 5 % derate) | | routed cal_seq |
| flow_route_violations | flow.route_violations | 0 | 0 | | routed cal_seq |
| flow_derate | flow.derate_pct | at least 5 % | 5 % | | routed cal_seq |

Four rows and two goals of the project's own sit beside them in signoff/sram_abb.toml. bias_step_holds_data checks that the checkerboard cells nearest and farthest from the well contact keep their data across the FBB-to-RBB step in bbd_ac (1 at all 20 points), and bias_driver_phase_margin_typical holds the phase margin at the nominal point (81.3 deg). sequencer_retention_current and sequencer_calibration_current hold the sequencer's own current, synthesised onto sky130_fd_sc_hd and simulated at transistor level by seq_power at tt: 0.074 uA in retention and 4.82 uA from wake to ready. The goals add them to the specification's two current rows: 8.50 uA in retention against 20 uA, and 15.11 uA in calibration against 60 uA.

The sequencer runs in d_cosim in the whole macro and draws no supply current there, so i_ret_ua and i_cal_ua cover the transistor-level cells only (every analog block, the array with its periphery and the kit buffers around the sequencer), and only the goals' sums include the logic. seq_power leaves out the clock tree and the port buffers that the flow adds (three clkbuf_16 in the routed block).

The body-bias driver's OTA is biased through the monitor's x20 mirror from the 100 nA reference, at 2.01 to 2.33 uA over the 20 points. Its tap error is at most 3.4 mV, and the p-well is within 2.6 mV (ss, 85 C, 1.62 V) of its level at the end of the apply step. In the whole-macro runs the second die moves the p-well by 0.5 V with data held at ss, -40 C, 1.62 V and fs (FBB to RBB) and at ff, -40 C, 1.98 V and sf (RBB to FBB), and by 0.25 V at the other eleven points.

The real-number model (model/lmon_model.sv) is fitted at each corner to block simulations of the replica, the mirror and the extracted monitor, and its trip currents are compared with thr's on the extracted lmon_core in the same bench. Its 10,000-die sweep (`make sweep`, doc/sweep.md) binned 5 dies (0.05 %) away from the bin of their true replica current, all just above I_LO at tt, -40 C, 1.62 V.

Two block budgets of the architecture are missed, although every row that they serve holds. The replica mirror is up to 11.9 % from its final current at the start of the window on the extracted monitor (budget 2 %), and the comparator's kickback reaches 5.35 mV (budget about 1.5 mV). Three attempts at each are recorded in doc/failures.md, and both are printed from signoff/pending.

## Layout

lmon_core is drawn by layout/lmon_core.tcl, which sources one Magic script for each piece (replica.tcl, mirror.tcl, intcap.tcl, cmp.tcl, with the drawing procs they share in draw.tcl) and straps them in one channel. `make layout` writes build/layout/lmon_core.gds and one GDS for each piece, and `make png` draws doc/lmon_core.png from it. The block is 261.8 um by 151.0 um, and signoff reports a drawn area of 38,593 um2.

![lmon_core](doc/lmon_core.png)

| piece | what is drawn |
|---|---|
| replica | 64 nfet_01v8 units in an 8 by 8 core with a ring of 36 shorted dummies, in its own p-well tapped to vssrep inside a deep n-well on vdd, and the enable footer |
| mirror | 33 pfet_01v8 units of w=1 l=20 in 11 rows of three columns, every output's centroid on its diode's, the 3:1 dummy drains beside the 3C outputs and shorted dummies at both row ends; the pre-bias NMOS, the transmission gate, the kit's inv_1 and the x20 OTA bias below |
| intcap | 30 MIM units of 19.85 by 19.85 um in three rows: the eight active units (C, 3C, 3C, C) in the middle row, each with its own identical top-plate strap, and 22 dummies round them; the eight reset switches in a row below |
| cmp | one StrongARM with its SR latch and the kit's cells; placed four times (the lo and hi comparators and the two dummies) with the right pair mirrored about the block's centre line |

`signoff run signoff/lmon_core.toml` checks the block and each piece with the kit's KLayout deck and Magic's full rules, matches each against its schematic, extracts it and holds the IREF/3 threshold of the extracted block to the specification at tt, ss and ff. Two planted faults guard it. The intcap fault (tests/faults/intcap_unit_on_ref3.patch, one 3C unit strapped to the other side's bus in the layout alone) is caught by lvs. The mirror fault (tests/faults/mirror_rep1_unit_dummy.patch) is a slip made in both views: one of the three rep->C units is entered as a 3C dummy drain in the common-centroid plan of layout/mirror.tcl and in cells/mirror.spice, so LVS still matches. Its build step redraws the block, and the extracted IREF/3 trip moves to 53.1 nA at tt (59.2 % off, 54.6 % at the best corner), which fails threshold_low_error. With the patch applied to a copy of the project and the block redrawn, the model bench at tt moved the model's lo trip from 33.96 to 50.86 nA and the transistors' from 33.79 to 53.73 nA (5.3 % apart), because the model's four mirror gains are fitted from the simulated mirror (gain_rep1 fell to 0.671).

## Ports

| port | direction | level | use |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | periphery, monitor, body-bias driver, deep n-wells |
| vdda | supply | equal to vdd | bitcells only, so that array current can be measured apart |
| vss | ground | 0 V | every ground and the substrate |
| vneg | supply | -0.5 V | body-bias driver's negative rail and ladder bottom |
| vbbref | reference in | +0.5 V | ladder top; draws about 0.3 uA |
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
| q[15:0] | out | | read data, valid before the next rising edge of clk, held until the next read |

Accesses are ignored until ready has passed a two-flop synchroniser on clk, so the first access is taken on the third rising edge of clk after ready. The synchroniser clears as soon as ready falls, because clk is stopped during a calibration and a stale high would let accesses through on the old bias.

## Operation

A rising edge of wake steps a two-bit Gray count of wake edges in the sequencer. That pulls ready low at once and opens a kit clock gate (sky130_fd_sc_hd__dlclkp) on clk_cal, which the system keeps running. The request passes a two-flop synchroniser, and one more cycle hands it to the state machine, which then steps through the calibration:

| step | cycles of clk_cal | what happens |
|---|---|---|
| settle | 10 | replica on, integrators held in reset; the replica mirror starts from the iref/3 pre-bias |
| window | 40 (4.0 us) | integrators released; replica and reference currents charge C and 3C |
| clear | 1 | both comparators' SR latches cleared, tails turned on |
| evaluate | 1 | both StrongARMs decide; the pair (lo, hi) is sampled at the end of the cycle |
| apply | 11 | code updated, replica off, integrators reset; the p-well settles |

Wake to ready is 66 to 67 cycles, about 6.69 us, against the specification's 12 us and its 7 us stretch. The lo comparator trips at I_LO = IREF/3 = 33.3 nA, where the replica ramp on C meets the reference ramp on 3C, and the hi comparator at I_HI = 3 IREF = 300 nA. At both thresholds the two compared ramps are identical, so the window length and the clock's accuracy cancel.

The pre-bias switch on the replica mirror gate is closed whenever the replica is off, retention included, so a wake after a long retention starts from the I_LO operating point.

Wakes are counted rather than toggled, so that two wake edges within one cycle of clk_cal still leave a request. A single toggle flop lost them, and no calibration ran (doc/failures.md). Four wake edges within one synchroniser delay would still wrap the count.

## Run times

A whole-macro run (top) carries 3,300 kit devices, 17,900 circuit equations and the extracted monitor through 15 us: reset, a wake of the corner's typical die, 34 access cycles, 0.5 us of retention, a wake of the die on the far side of the first bin and 18 more access cycles. The array starts in the inverse checkerboard by .ic, so each of the 16 checkerboard writes flips a held bit. At ss, -40 C, 1.62 V one run took 7.2 CPU minutes in the sign-off run (45,900 Newton iterations over 6,700 accepted time steps, of which the access cycles after the first wake take 3,140), and the slowest point, sf, took 10.0 minutes, against the 7 minute budget, which is missed. doc/failures.md has the profile and the attempts that did not pay.

| part of the sign-off run | runs | CPU minutes |
|---|---|---|
| top | 15, of 7.2 to 10.0 minutes each | 124 |
| thr, bbd_ac, snm, model, seq_tb, seq_reset, flow, seq_power, the four planted faults, layout, DRC, LVS, extraction, tcltest and builds | thr 42 and 3 in signoff/lmon_core.toml, bbd_ac 21 and 1 for the fault, snm 120 (30 samples at each end of tt), model 3 of about 1 minute, flow and seq_power about 1.5 minutes each | 86 |
| all of .ci/run | | 210 |

The top figure is the sum of ngspice's elapsed times in the 15 run logs, each run on one thread; the second line is the rest of the total. The whole .ci/run took 209.98 CPU minutes (12,471 s user and 128 s system time of every child, /usr/bin/time -v) and 30.2 minutes on 8 cores, one second within the 210 CPU minutes that a CI machine with two cores and 120 minutes allows. The top runs ran eight at a time. A second .ci/run on a clean clone of the same benches (only the model bench's deck generator was restructured, with byte-identical decks) took 249.2 CPU minutes (14,811 s user and 142 s system) and 35.8 minutes on the same machine, with the top runs from 2 % faster to 22 % slower point by point (136.3 CPU minutes for the 15 against 123.7). That run misses the budget. The spread between the two runs comes from the machine, not the benches, so the sign-off sits at the edge of its budget and is recorded as a miss in doc/failures.md.

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and not part of this repository. There are two configurations. `signoff run signoff/lmon_core.toml` judges the drawn monitor alone (DRC, LVS, extraction and its threshold row, with the locked signoff/lmon_core.limits.toml). `signoff run signoff/sram_abb.toml` runs every bench of the macro at the specification's corners and holds each figure to the locked limits in signoff/sram_abb.limits.toml, with the project's own rows, goals and planted faults. Only a last line of `SIGNOFF PASS` means signed off, and both configurations ended that way in the sign-off run of 2026-12-23. signoff/pending lists what is still missed (two block budgets, which no row of the specification holds), and CI prints it.

## Set-up and use

On a fresh machine with the image's tools (ngspice, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, the sky130A kit under PDK_ROOT and `signoff`), two commands do everything:

```
make top        # builds the sequencer and the layout, then runs the whole macro once at tt, 27 C, 1.8 V
.ci/run         # installs what it uses, then runs the test command: make test
```

`make test` is the test command. It runs the tcltest suite (tests/all.tcl) and then `signoff run` on signoff/lmon_core.toml and signoff/sram_abb.toml, whole. `make sim BENCH=thr CORNER=ss` runs any one bench at one corner and its temperature and supply ends, and `make crossings` runs each block's shortest bench at the crossings of doc/crossings.md, outside CI. `make sweep` runs the model's 10,000-die sweep and writes doc/sweep.md, and `make plots` (after `make sweep`) runs a whole-macro wake and thr at tt, ss and ff and draws the datasheet's plots into doc/, with matplotlib from PyPI in a virtual environment under build/. Both are outside CI.

| folder | contents |
|---|---|
| cells/ | one block a file: the leaf cells, then array, lmon_core, bbdrv and the macro sram_abb |
| layout/ | the Magic scripts of lmon_core and its pieces |
| rtl/ | cal_seq.sv, the calibration sequencer |
| model/ | the real-number model of the monitor, its fit, its command bench and the Monte Carlo sweep |
| flow/ | run.tcl, which takes cal_seq through the stock OpenROAD flow and times it, with its SDC and configuration |
| benches/ | ngspice decks, the sequencer's testbenches and its d_cosim wrapper, the seq_power bench with its netlist converter, two generated includes and the crossings configuration |
| gen/ | generators of benches/vgrep.inc (`make vgrep`), benches/top_stim.inc (`make stim`), doc/lmon_core.png (`make png`) and the datasheet plots (`make plots`) |
| meas/ | Tcl measurements outside ngspice: the whole-macro figures and the vgrep fit |
| tests/ | tcltest suites; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
| signoff/ | the two configurations, their locked limits and the open items |
| doc/ | the datasheet with its plots, the design review, the design failures met so far, the crossings, the sweep and the layout picture |

benches/vgrep.inc holds the replica gate voltage of a typical die (100 nA), a slow die (1 nA) and a leaky die (10 uA) as quadratics in temperature, fitted by gen/vgrep.tcl from replica simulations at tt; the leaky die's is fitted with the replica drain held at half the supply, because the mirror diode limits the replica to a few uA. benches/top_stim.inc is the whole-macro bench's digital stimulus, written by gen/top_stim.tcl from the access schedule in meas/top.tcl; CI regenerates it and fails if it differs.
