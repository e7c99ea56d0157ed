# sram_abb

sram_abb is a 16-word by 16-bit retention SRAM macro for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) that sorts its own die at every wake. It measures the subthreshold leakage of a replica of its bitcell pull-down devices, decides whether the die is slow, nominal or leaky, and drives the array's p-well to +0.25 V (forward body bias, FBB), 0 V (ZBB) or -0.25 V (reverse body bias, RBB) before the first access. The technique is leakage monitoring for inter-die Vt binning with adaptive body bias, after Mukhopadhyay, Kang, Mahmoodi and Roy, "Reliable and Self-Repairing SRAM in Nano-scale Technologies using Leakage and Delay Monitoring", sections 3.1 and 4.1.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the calibration sequencer is synthesisable SystemVerilog, simulated inside the top deck through ngspice's d_cosim with Icarus. Three blocks are drawn in Magic from the kit's device generators and standard cells: the leakage monitor core (lmon_core: the replica array, the common-centroid mirrors, the integrating capacitors and the four comparators), the 16 x 16 array with its column periphery, access control and row decoder, and the body-bias driver (tap ladder and Miller OTA follower). Every bench that holds one of them simulates its extracted layout (capacitance only), and the array's p-well resistance and junction, which such an extraction does not carry, stay a schematic beside it. What is left as schematic (the sequencer's kit buffers and bridges, the bench loads and the top-level wire estimates) is simulated with junction areas and estimated wire loads. The sequencer has its own self-checking testbench around a real-number model of the monitor, a reset test in Icarus, and a run through the stock OpenROAD flow on sky130hd. The results table says which view each figure comes from, and doc/datasheet.md is the macro's datasheet.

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

The table holds the specification's rows as the whole sign-off run measured them (`.ci/run` on a clean clone of this change with an empty HOME, 2026-12-24, all four configurations, each ending `SIGNOFF PASS`). The source column says what was simulated. "extracted" rows ran lmon_core, the array and the body-bias driver as their extracted layouts (capacitance only), with the array's p-well resistance and junction, the sequencer's kit buffers and bridges and the top-level wire estimates as schematic. The thr figures at the nominal tt point (1.80 V, 27 C) come from the model bench, which runs thr there in the same sign-off run. The two current rows count vdd in retention and vdd with vdda from wake to ready; the current that returns through vneg (the driver's OTA and ladder) is not counted apart. doc/datasheet.md gives the same results with the run behind each.

| row | figure | limit | worst in the sign-off run | at tt, 1.80 V, 27 C | source |
|---|---|---|---|---|---|
| main_typical, main, main_memory_corners | top.main_ok | 1 | 1 at all 15 points (tt; tt, ss and ff at the four ends; sf; fs) | 1 | extracted (monitor, array, driver) |
| wake_to_ready | top.t_ready_us | at most 12 us | 6.696 us (ff, -40 C, 1.98 V) | 6.694 us | extracted (monitor, array, driver) |
| wake_to_ready_stretch | top.t_ready_us | at most 7 us (stretch) | 6.696 us, met | | extracted (monitor, array, driver) |
| bin_matches_replica | top.bin_ok | 1 | 1 at all 12 points | 1: bins 00 and 10 for 100.3 nA and 3.03 uA | extracted (monitor, array, driver) |
| words_read_back | top.words_ok | at least 32 | 32 at all 12 points | 32 | extracted (monitor, array, driver) |
| threshold_low_error | thr.lo_err_pct | at most 30 % | 8.72 % (ss, 85 C, 1.98 V) | 3.98 % | extracted monitor |
| threshold_high_error | thr.hi_err_pct | at most 30 % | 4.33 % (ff, -40 C, 1.62 V) | 2.69 % | extracted monitor |
| threshold_low_error_mismatch | thr.lo_err_pct | every one of 30 samples at most 30 % | 9.57 % (sample 27) | | extracted monitor |
| threshold_high_error_mismatch | thr.hi_err_pct | every one of 30 samples at most 30 % | 5.43 % (sample 16) | | extracted monitor |
| threshold_low_error (signoff/lmon_core.toml) | thr.lo_err_pct | at most 30 % | 7.19 % (ff); 4.60 % at tt, 2.46 % at ss | | extracted, lmon_core alone |
| bias_driver_phase_margin | bbd_ac.pm_deg | at least 60 deg | 64.6 deg (ff, 85 C, 1.62 V, ZBB); 64.8 deg at fs, 85 C, 1.62 V | 70.3 deg (FBB), from bias_driver_phase_margin_typical | extracted driver |
| bias_driver_phase_margin (signoff/bbdrv.toml) | bbd_ac.pm_deg | at least 60 deg | 65.3 deg (ff); 70.3 deg at tt, 80.0 deg at ss | | extracted driver alone |
| read_snm | snm.rsnm_mv | mean less 3 sigma at least 120 mV at each of the 20 points | 230.4 mV (sf, 85 C, 1.62 V, ZBB, 30 samples) | 292.2 mV (tt, 85 C, 1.62 V) | schematic bitcell |
| retention_periphery_current | top.i_ret_ua | at most 20 uA | 8.64 uA from vdd | 8.64 uA | extracted (monitor, array, driver) |
| calibration_supply_current | top.i_cal_ua | at most 60 uA | 9.96 uA from vdd and vdda | 9.96 uA | extracted (monitor, array, driver) |
| model_trip_agreement | model.trip_err_pct | at most 10 % | 2.72 % (ff); 1.72 % at tt, 0.55 % at ss | 1.72 % | model against extracted monitor |
| sequencer_bench | seq_tb.failures | 0 | 0 of 88,946 checks | | RTL and model, Icarus |
| sequencer_reset | seq_reset.unknown_outputs | 0 | 0 | | RTL, Icarus |
| flow_setup_slack | flow.setup_slack_ns | at least 0 | 7.64 ns (slow, -40 C, 1.60 V, 5 % derate) | | routed cal_seq |
| flow_hold_slack | flow.hold_slack_ns | at least 0 | 0.107 ns (fast, -40 C, 1.95 V, 5 % derate) | | routed cal_seq |
| flow_route_violations | flow.route_violations | 0 | 0 | | routed cal_seq |
| flow_derate | flow.derate_pct | at least 5 % | 5 % | | routed cal_seq |
| array_words_read_back (signoff/array.toml) | array_rw.words_ok | at least 48 (the project's own) | 48 at tt, ss and ff | 48 | extracted array alone |

Seven rows, a stretch row and two goals of the project's own sit beside them in signoff/sram_abb.toml. startup_first_wake ramps every supply and reference from 0 V in 0.5 us with no initial condition and wakes the bias loop (monitor, sequencer and driver, as the macro wires them, into the array's p-well) 40 us after the ramp, at tt and at ss, -40 C, 1.62 V, and asks for the right bin and a p-well within 25 mV of its level at ready (startup in the sign-off run: 100.3 nA gives 00 with the well 1.75 mV off, and 21.8 nA gives 01 with 1.96 mV). The stretch row startup_early_wake wakes 1 us after the ramp instead and is printed, not gated: it gives bin 10 at both points, so it stays as a known miss in signoff/pending. bias_step_apply_error holds bbd_ac's p-well within 5 mV of its level at the end of the apply step at all 20 points (3.10 mV worst, ss, 85 C, 1.62 V), and main_sourcing_step runs the whole macro at fs, 85 C, 1.62 V with the leaky die first (first_die = 1), so that its second wake steps the p-well from RBB to FBB, and asks for main_ok 1 there (1, with the p-well 1.14 mV from its level when that wake's ready rose). bias_step_holds_data checks that the checkerboard cells of the first and last rows keep their data across the FBB-to-RBB and RBB-to-FBB steps in bbd_ac (1 at all 20 points), and bias_driver_phase_margin_typical holds the phase margin at the nominal point (70.3 deg). sequencer_retention_current and sequencer_calibration_current hold the sequencer's own current, synthesised onto sky130_fd_sc_hd and simulated at transistor level by seq_power at tt: 0.074 uA in retention and 4.82 uA from wake to ready. The goals add them to the specification's two current rows: 8.71 uA in retention against 20 uA, and 14.78 uA in calibration against 60 uA.

The sequencer runs in d_cosim in the whole macro and draws no supply current there, so i_ret_ua and i_cal_ua cover the transistor-level cells only (every analog block, the array with its periphery and the kit buffers around the sequencer), and only the goals' sums include the logic. seq_power leaves out the clock tree and the port buffers that the flow adds (three clkbuf_16 in the routed block).

The body-bias driver's OTA is biased through the monitor's x20 mirror from the 100 nA reference, at 2.01 to 2.33 uA over the 20 points, and its tap error is at most 2.7 mV. Its second stage sources only 3 uA of class-A current, so a slew booster beside it carries the large steps. The booster is a second, small input pair whose two sides each sink 0.5 uA before their diodes see current, so at balance it carries nothing and the follower's phase margin is the Miller OTA's. Beyond about 30 mV of error one side pulls the first stage's output down and pushes up to about 30 uA into the p-well, or pushes that output up for the sinking step, in about the ratio of the Miller capacitor to the well, so that the Miller loop stays in control and nothing winds up. It adds about 0.8 uA of quiescent current (iq_ua 5.66 uA at fs, 85 C, 1.62 V against 4.88 before). bbd_ac runs a calibration before each step as cal_seq does, with the whole monitor in the deck, so that the code changes when APPLY resets the integrators, as in the macro. On the extracted driver at fs, 85 C, 1.62 V both steps settle within 5 mV in 0.58 (RBB to FBB) and 0.88 us (FBB to RBB), inside the 1.1 us of the apply step, and end it within 1.45 mV of their final level (3.10 mV at ss, 85 C, 1.62 V and 0.31 mV at ff, -40 C, 1.98 V). The well still passes its final level by 10.3 mV after the FBB-to-RBB step at fs, 85 C, 1.62 V (5.4 and 7.0 mV at the other two points, and 33.4 mV after the RBB-to-FBB step at fs, -40 C, 1.62 V, the worst of the 20), because the input pair's common source moves with the well and kicks the high-impedance ladder tap. That remaining overshoot is listed in signoff/pending. The whole macro at fs, 85 C, 1.62 V with the leaky die first (top, first_die = 1, extracted blocks) now steps the p-well from RBB to FBB with data held and is 1.14 mV from its level at ready, where the class-A driver overshot to +295 mV and was 43.3 mV off, and main_ok is 1. Under the checkerboard at 100 MHz the p-well still moves by -59.5 to +39.8 mV from its level in the same run, and by -88.4 to +61.9 mV at ff, -40 C, 1.98 V, the worst of the 16 whole-macro runs, against a budget of 25 mV. Most of it is a dip of about 5 ns at each write, when the bitlines swing, which no loop at about 1 MHz can follow and only capacitance on the well can hold. Schematic trials with 4 to 7 pF from the well to vss cost too much phase margin, or, with a larger Miller capacitor, the RBB-to-FBB step's time, so the excursion is listed in signoff/pending.

The real-number model (model/lmon_model.sv) is fitted at each corner to block simulations of the replica, the mirror and the extracted monitor, and its trip currents are compared with thr's on the extracted lmon_core in the same bench. Its sweep (`make sweep`, doc/sweep.md) binned 1 of 10,000 spread dies away from the bin of their true replica current, and places 4,000 more dies within 30 % of the thresholds to give the misbin share against the distance from each.

Seven budgets of the architecture and of CI are missed, although every row that they serve holds. Each is printed from signoff/pending with its figure, and doc/failures.md records the attempts: the replica mirror's settling (5.7 % against 2 %), the comparator's kickback, the wordline 2.88 ns after clk at ss, -40 C, 1.62 V against 1.5 ns (every word still reads back at 100 MHz there), the overshoot of the driver's steps, the p-well's excursion under accesses, the whole-macro run's CPU time, and the sign-off's total time. The model's trips lie within 2 % of the transistors' at four of the sweep's five conditions and 4.26 % at the fifth, which is listed too.

## Layout

Three blocks are drawn, each by Magic Tcl scripts from the kit's device generators and standard cells, with no general router. `make layouts` writes one GDS for every block and every piece into build/layout, and `make png` draws the pictures below. Areas are signoff's drawn areas (the pieces' bounding boxes).

| block | script | size | drawn area | its own configuration |
|---|---|---|---|---|
| lmon_core | layout/lmon_core.tcl with replica.tcl, mirror.tcl, intcap.tcl and cmp.tcl | 266.3 by 148.0 um | 39,392 um2 | signoff/lmon_core.toml |
| array | layout/array.tcl with bitcell.tcl, core.tcl, rowdec.tcl, column.tcl, ctrl.tcl and columns.tcl, on the floorplan of array_plan.tcl | 116.5 by 122.8 um | 14,309 um2 | signoff/array.toml |
| bbdrv | layout/bbdrv.tcl with bb_ota.tcl and bb_ladder.tcl | 198.2 by 100.1 um | 19,851 um2 | signoff/bbdrv.toml |

Each configuration is of kind analog: the kit's KLayout deck and Magic's full rules on every piece, LVS of every piece against its schematic, extraction, one row on the block alone at tt, ss and ff, and planted faults.

### lmon_core

![lmon_core](doc/lmon_core.png)

| piece | what is drawn |
|---|---|
| replica | 64 nfet_01v8 units in an 8 by 8 core with a ring of 36 shorted dummies, in its own p-well tapped to vssrep inside a deep n-well on vdd, and the enable footer; drains go up to the rep bus on metal2, and every source column carries a vssrep line on metal2 above it |
| mirror | 33 pfet_01v8 units of w=1 l=20 in 11 rows of three columns, every output's centroid on its diode's, the 3:1 dummy drains beside the 3C outputs and shorted dummies at both row ends; the pre-bias NMOS, the transmission gate, the kit's inv_1 and the x20 OTA bias below |
| intcap | 30 MIM units of 19.85 by 19.85 um in three rows: the eight active units (C, 3C, 3C, C) in the middle row, each with its own identical top-plate strap, and 22 dummies round them; the eight reset switches in a row below, their gate line brought out at the left end with vss lines beside and over it |
| cmp | one StrongARM with its SR latch and the kit's cells; placed four times (the lo and hi comparators and the two dummies) with the right pair mirrored about the block's centre line |

The pieces are strapped in one metal3 channel, where each integrating node and the mirror gate rep run between vss tracks. The coupling of int_rst onto the four integrating nodes is 0.25, 0.76, 0.80 and 0.25 fF (rep1, rep3, ref3, ref1), in the 1:3 ratio of their capacitors, and cmp_en's is 0.47, 1.10, 0.97 and 0.33 fF (doc/design_review.rst, R3.20, from the extracted block).

The intcap fault (tests/faults/intcap_unit_on_ref3.patch, one 3C unit strapped to the other side's bus in the layout alone) is caught by lvs. The mirror fault (tests/faults/mirror_rep1_unit_dummy.patch) is a slip made in both views: one of the three rep->C units is entered as a 3C dummy drain in the common-centroid plan of layout/mirror.tcl and in cells/mirror.spice, so LVS still matches; its build step redraws the block, and it fails threshold_low_error.

### array

![array](doc/array.png)

| piece | what is drawn |
|---|---|
| bitcell | the 6T cell of cells/bitcell.spice, 5.0 by 2.72 um at its pitch (18.2 um2 drawn), from the kit's generators in logic rules; bitlines on metal2, the wordline on metal1 |
| core | 16 rows of 16 cells, odd rows mirrored so that neighbours share their vss and bitline contacts, p-taps on vpw at every column edge of every row, the whole p-well in one deep n-well; the cells' n-wells join the deep n-well, so it is on vdda |
| rowdec | the kit cells of cells/rowdec.spice in rows of the core's pitch, one inv_2 wordline driver a row, beside the core's left edge |
| column | precharge, write driver and sense amplifier of one column at the column pitch of 5.0 um, the sense amplifier's input pair side by side in one orientation and its two nand2 latch gates from the kit |
| ctrl | the kit cells of cells/ctrl.spice in four rows, with a channel of one track a net |
| columns | 16 columns abutted below the core, ctrl below them, dq and the pulses pre_b, wen and sae routed up to the columns |

The array joins them with the address and wlen lines to the decoder, and vdd and vss spines on metal4 at its left edge. In the extracted array bl and blb of a column carry the same coupling to the wordlines (1.363 fF each) and the same wiring capacitance within 1.73 % (column 0, 13.16 against 13.40 fF; 0.05 % for column 7), the edge columns differing because they have a neighbour on one side only. The p-well's resistance (5.6 Ohm, 144 tapped segments in parallel) and its junction to the deep n-well (2257 um2 of floor and 1530 um of edge, about 1.4 pF) are cells/pwell.spice, recomputed from the drawn well. The array's layout fault (tests/faults/array_address_pins_crossed.patch) exchanges the decoder's a1 and a2 pin positions in layout/array.tcl and is caught by lvs.

### bbdrv

![bbdrv](doc/bbdrv.png)

| piece | what is drawn |
|---|---|
| bb_ota | the g5v0d10v5 input pair in ABBA order with a dummy at each end in its own well on the common source, the bias mirror with its output unit in the middle, the load mirror between dummies, the second stage, the PMOS row mirrored about its centre; the 1.2 pF Miller capacitor as MIM and the zero resistor as four res_high_po segments; right of the capacitor the slew booster, its NMOS row, then its PMOS row and its pair in a well of their own, on the same channel tracks; every NMOS in a vneg p-well inside a deep n-well on vdd, a substrate ring round the block |
| bb_ladder | the 16 res_high_po units of 214 um, each as 8 straight segments, interleaved so that the four sections share one centroid, with two dummy segments at each end; the thick-oxide switches in a vneg p-well inside a deep n-well; the kit nor3_1 with its tap; guard rings |

The follower's feedback is taken at the p-well rather than inside the driver: bbdrv has the OTA output (out) and its inverting input (sense) as separate ports, which the macro joins at vpw. The driver's layout fault (tests/faults/ladder_fallback_on_rbb.patch) straps the fallback switch to the RBB tap in the layout alone and is caught by lvs. The second circuit fault of the macro, the Miller capacitor at a tenth of its area (tests/faults/ota_miller_tenth.patch), is made in cells/bb_ota.spice and layout/bb_ota.tcl together, with a build step that redraws the driver, and fails bias_driver_phase_margin_typical.

## Ports

| port | direction | level | use |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | periphery, monitor, body-bias driver, their deep n-wells |
| vdda | supply | equal to vdd | bitcells and the array's deep n-well, so that array current can be measured apart |
| vss | ground | 0 V | every ground and the substrate |
| vneg | supply | -0.5 V | body-bias driver's negative rail and ladder bottom |
| vbbref | reference in | +0.5 V | ladder top; draws about 0.3 uA |
| iref | reference in | 100 nA sunk by the system | monitor reference and, through a x20 mirror, the OTA bias |
| vgrep | reference in | follows temperature | replica gate; a typical die draws 100 nA |
| vssrep | reference in | 0 V | replica source return |
| clk_cal | in | 10 MHz | sequencer clock, kept running through retention |
| rst_n | in | asynchronous, active low | sequencer reset; the code is ZBB |
| wake | in | rising edge | starts a calibration, the first at least 40 us after vdd, vdda, vneg, vbbref and iref are within range; a wake during a calibration restarts it |
| ready | out | | low from wake until the p-well has settled at the new code |
| bin[1:0] | out | | 00 nominal (ZBB), 01 slow (FBB), 10 leaky (RBB), 11 invalid pair (ZBB) |
| clk | in | 100 MHz | access clock, run by the system only after ready |
| ce, we, a[3:0], d[15:0] | in | | captured at the rising edge of clk |
| q[15:0] | out | | read data, valid before the next rising edge of clk, held until the next read |

An earlier first wake can give a wrong bin and a wrong bias while ready still rises on time, because the monitor's mirror gates take about 30 us to come down from the supply after a fast ramp (doc/datasheet.md, Operating conditions).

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

A whole-macro run (top) carries the extracted monitor, array and driver (about 13,250 wiring capacitors besides the devices) through 15 us: reset, a wake of the corner's typical die, 34 access cycles, 0.5 us of retention, a wake of the die on the far side of the first bin and 18 more access cycles. The array starts in the inverse checkerboard by .ic, so each of the 16 checkerboard writes flips a held bit. At tt, 27 C, 1.8 V one run took 9,270 time points and 45,380 Newton iterations. In the sign-off run of 2026-12-24 the 16 runs took 13.8 to 21.2 CPU minutes each (ss, -40 C, 1.98 V the slowest), against the 12 minute budget, which is missed at all 16.

| part of the sign-off run | CPU minutes |
|---|---|
| top, 16 runs | 282.8 |
| array_rw in signoff/array.toml, 3 runs | 44.7 |
| thr, bbd_ac, snm, startup, model, seq_tb, seq_reset, flow, seq_power, the planted faults, the layouts, DRC, LVS, extraction, tcltest and builds | 58.4 |
| all of .ci/run | 385.9 |

The top figure is the sum of ngspice's elapsed times in the 16 run logs, each run on one thread, and array_rw's is the time of the array configuration's spec check, whose three runs ran one after another on one core; the third line is the rest of the total (startup's four runs took 2.1 of it). The whole .ci/run took 385.9 CPU minutes (22,925 s user and 228 s system time of every child, GNU time -v) and 60.7 minutes on 8 cores, on a clean clone with an empty HOME. That misses the budget of 300 CPU minutes and 45 minutes (360 CPU minutes once the monitor's repairs are in), and both are recorded in signoff/pending. A CI machine with two cores would need more than three hours.

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and not part of this repository. There are four configurations. signoff/lmon_core.toml, signoff/array.toml and signoff/bbdrv.toml judge the three drawn blocks alone: DRC with the kit's KLayout deck and Magic's full rules, LVS and extraction of every piece, one row on the block at tt, ss and ff (the IREF/3 threshold with the locked signoff/lmon_core.limits.toml, the array's words read back, the driver's phase margin), and each block's planted faults. signoff/sram_abb.toml runs every bench of the macro at the specification's corners on the extracted blocks and holds each figure to the locked limits in signoff/sram_abb.limits.toml, with the project's own rows, goals and planted faults. Only a last line of `SIGNOFF PASS` means signed off, and all four configurations ended that way in the sign-off run of 2026-12-24. signoff/pending lists what is still missed (budgets that no row of the specification holds), and CI prints it.

## Set-up and use

On a fresh machine with the image's tools (ngspice, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, the sky130A kit under PDK_ROOT and `signoff`), two commands do everything:

```
make top        # builds the sequencer and the layouts, then runs the whole macro once at tt, 27 C, 1.8 V
.ci/run         # installs what it uses, then runs the test command: make test
```

`make test` is the test command. It runs the tcltest suite (tests/all.tcl) and then `signoff run` on signoff/lmon_core.toml, signoff/array.toml, signoff/bbdrv.toml and signoff/sram_abb.toml, whole. The three block configurations run side by side with the macro's on one core each, the macro's on seven (MACRO_CORES), and their output follows the macro's. Seven whole-macro runs (about 2.5 GB each) and an array_rw run (2.3 GB) take about 20 GB, so a machine with less memory should lower MACRO_CORES. `make wake-access CORNER=ss` runs the wake trials of doc/wake_access.md, outside CI. `make layouts` draws the three blocks (`make layout`, `make array-layout` and `make driver-layout` one each). `make sim BENCH=thr CORNER=ss` runs any one bench at one corner and its temperature and supply ends, and `make crossings` runs each block's shortest bench at the crossings of doc/crossings.md, outside CI. `make sweep` runs the model's sweep (10,000 spread dies and 4,000 near the thresholds) and writes doc/sweep.md, and `make plots` (after `make sweep`) runs a whole-macro wake and thr at tt, ss and ff and draws the datasheet's plots into doc/, with matplotlib from PyPI in a virtual environment under build/. Both are outside CI.

| folder | contents |
|---|---|
| cells/ | one block a file: the leaf cells, the array's pieces (core, column, columns) and array, pwell, lmon_core, bbdrv, the bias loop abb (monitor, sequencer and driver) and the macro sram_abb |
| layout/ | the Magic scripts of the three drawn blocks (lmon_core, array, bbdrv) and their pieces, and the array's floorplan |
| rtl/ | cal_seq.sv, the calibration sequencer |
| model/ | the real-number model of the monitor, its fit, its command bench and the Monte Carlo sweep |
| flow/ | run.tcl, which takes cal_seq through the stock OpenROAD flow and times it, with its SDC and configuration |
| benches/ | ngspice decks, the sequencer's testbenches and its d_cosim wrapper, the seq_power bench with its netlist converter, two generated includes and the crossings configuration |
| gen/ | generators of benches/vgrep.inc (`make vgrep`), benches/top_stim.inc (`make stim`), the layout pictures (`make png`) and the datasheet plots (`make plots`) |
| meas/ | Tcl measurements outside ngspice: the whole-macro and start-up figures, the post-script runner and the vgrep fit |
| tests/ | tcltest suites; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
| signoff/ | the four configurations, the locked limits and the open items |
| doc/ | the datasheet with its plots, the design review, the design failures met so far, the crossings, the sweep and the layout pictures |

benches/vgrep.inc holds the replica gate voltage of a typical die (100 nA), a slow die (1 nA) and a leaky die (10 uA) as quadratics in temperature, fitted by gen/vgrep.tcl from replica simulations at tt; the leaky die's is fitted with the replica drain held at half the supply, because the mirror diode limits the replica to a few uA. benches/top_stim.inc is the whole-macro bench's digital stimulus, written by gen/top_stim.tcl from the access schedule in meas/top.tcl; CI regenerates it and fails if it differs.
