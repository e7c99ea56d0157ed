# sram_abb

sram_abb is a 16-word by 16-bit retention SRAM macro for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) that sorts its own die at every wake. It measures the subthreshold leakage of a replica of its bitcell pull-down devices, decides whether the die is slow, nominal or leaky, and drives the array's p-well to +0.25 V (forward body bias, FBB), 0 V (ZBB) or -0.25 V (reverse body bias, RBB) before the first access. The technique is leakage monitoring for inter-die Vt binning with adaptive body bias, after Mukhopadhyay, Kang, Mahmoodi and Roy, "Reliable and Self-Repairing SRAM in Nano-scale Technologies using Leakage and Delay Monitoring", sections 3.1 and 4.1.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the calibration sequencer is synthesisable SystemVerilog, simulated inside the top deck through ngspice's d_cosim with Icarus. The leakage monitor core (lmon_core: the replica array, the common-centroid mirrors, the integrating capacitors and the four comparators) is drawn in Magic from the kit's device generators and standard cells, and every bench that holds it (thr and the whole macro) simulates its extracted layout. The rest of the macro is simulated as its schematic, with junction areas and estimated wire loads. The results table says which view each figure comes from.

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

The table holds the specification's rows as the whole sign-off run measured them (`.ci/run` on a clean clone, 2026-12-23, both configurations). The source column says what was simulated: "extracted" rows ran lmon_core as its extracted layout (capacitance only) and the rest of the circuit as its schematic, and "schematic" rows have no drawn block in them. Figures at the nominal tt point (1.80 V, 27 C) of benches that the sign-off runs only at the temperature and supply ends come from `signoff sim signoff/sram_abb.toml BENCH --corner tt --at temp=27 --at vdd=1.8 --samples 0`.

| row | figure | limit | worst in the sign-off run | at tt, 1.80 V, 27 C | source |
|---|---|---|---|---|---|
| main_typical, main, main_memory_corners | top.main_ok | 1 | 1 at all 15 points (tt, ss, ff at the four ends; sf; fs) | 1 | extracted |
| wake_to_ready | top.t_ready_us | at most 12 us | 6.695 us (ff, -40 C, 1.98 V) | 6.69 us | extracted |
| wake_to_ready_stretch | top.t_ready_us | at most 7 us (stretch) | 6.695 us (ff, -40 C, 1.98 V), met | | extracted |
| bin_matches_replica | top.bin_ok | 1 | 1 at all 15 points | 1: bins 00 and 10 for 100.2 nA and 3.03 uA | extracted |
| words_read_back | top.words_ok | at least 32 | 32 at all 15 points | 32 | extracted |
| threshold_low_error | thr.lo_err_pct | at most 30 % | 4.10 % (tt, -40 C, 1.62 V) | 1.37 % | extracted |
| threshold_high_error | thr.hi_err_pct | at most 30 % | 2.27 % (ss, 85 C, 1.98 V) | 0.25 % | extracted |
| threshold_low_error_mismatch | thr.lo_err_pct | every one of 30 samples at most 30 % | 8.36 % (sample 17) | | extracted |
| threshold_high_error_mismatch | thr.hi_err_pct | every one of 30 samples at most 30 % | 3.92 % (sample 14) | | extracted |
| threshold_low_error (signoff/lmon_core.toml) | thr.lo_err_pct | at most 30 % | 4.06 % (ss); 0.11 % at tt, 0.27 % at ff | | extracted, lmon_core alone |
| bias_driver_phase_margin | bbd_ac.pm_deg | at least 60 deg | 74.7 deg (ff, 85 C, 1.62 V) | 81.3 deg | schematic |
| read_snm | snm.rsnm_mv | mean less 3 sigma at least 120 mV | 316.6 mV (tt, 85 C, 1.62 V, 30 samples) | | schematic |
| retention_periphery_current | top.i_ret_ua | at most 20 uA | 8.75 uA | 8.75 uA | extracted |
| calibration_supply_current | top.i_cal_ua | at most 60 uA | 10.31 uA | 10.31 uA | extracted |
| model_trip_agreement, sequencer_bench, sequencer_reset, flow rows | | | not built yet, open in signoff/pending | | |

Two rows of the project's own sit beside them in signoff/sram_abb.toml: bias_step_holds_data (the checkerboard cells nearest and farthest from the well contact keep their data across the FBB-to-RBB step in bbd_ac, 1 at all 20 points) and bias_driver_phase_margin_typical (81.3 deg at tt, 27 C, 1.8 V). The body-bias driver's OTA is biased through the monitor's x20 mirror from the 100 nA reference, at 2.01 to 2.33 uA over the 20 points; its tap error is at most 3.4 mV and the p-well is within 2.6 mV (ss, 85 C, 1.62 V) of its level at the end of the apply step. In the whole-macro runs the second die moves the p-well by 0.5 V with data held at ss, -40 C, 1.62 V and fs (FBB to RBB) and at ff, -40 C, 1.98 V and sf (RBB to FBB), and by 0.25 V at the other eleven points.

The sequencer draws no supply current in d_cosim, so i_ret_ua and i_cal_ua cover the transistor-level cells only: every analog block, the array with its periphery and the kit buffers around the sequencer.

Some block budgets of the architecture are missed, although every row that they serve holds: the replica mirror is up to 11.9 % from its final current at the start of the window on the extracted monitor (budget 2 %), the comparator's kickback reaches 5.3 mV (budget about 1.5 mV), and the wordline comes 1.75 ns after clk at ss, -40 C, 1.62 V (budget 1.5 ns). They are printed from signoff/pending, and doc/crossings.md and doc/failures.md give the measurements.

## Layout

lmon_core is drawn by layout/lmon_core.tcl, which sources one Magic script for each piece (replica.tcl, mirror.tcl, intcap.tcl, cmp.tcl, with the drawing procs they share in draw.tcl) and straps them in one channel. `make layout` writes build/layout/lmon_core.gds and one GDS for each piece, and `make png` draws doc/lmon_core.png from it. The block is 261.8 um by 151.0 um, and signoff reports a drawn area of 38,593 um2.

![lmon_core](doc/lmon_core.png)

| piece | what is drawn |
|---|---|
| replica | 64 nfet_01v8 units in an 8 by 8 core with a ring of 36 shorted dummies, in its own p-well tapped to vssrep inside a deep n-well on vdd, and the enable footer |
| mirror | 33 pfet_01v8 units of w=1 l=20 in 11 rows of three columns, every output's centroid on its diode's, the 3:1 dummy drains beside the 3C outputs and shorted dummies at both row ends; the pre-bias NMOS, the transmission gate, the kit's inv_1 and the x20 OTA bias below |
| intcap | 30 MIM units of 19.85 by 19.85 um in three rows: the eight active units (C, 3C, 3C, C) in the middle row, each with its own identical top-plate strap, and 22 dummies round them; the eight reset switches in a row below |
| cmp | one StrongARM with its SR latch and the kit's cells; placed four times (the lo and hi comparators and the two dummies) with the right pair mirrored about the block's centre line |

`signoff run signoff/lmon_core.toml` checks the block and each piece with the kit's KLayout deck and Magic's full rules, matches each against its schematic, extracts it and holds the IREF/3 threshold of the extracted block to the specification at tt, ss and ff. The intcap fault (tests/faults/intcap_unit_on_ref3.patch, one 3C unit strapped to the other side's bus) is caught by lvs.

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

A rising edge of wake toggles a request flop in the sequencer. That pulls ready low at once and opens a kit clock gate (sky130_fd_sc_hd__dlclkp) on clk_cal, which the system keeps running. The request passes a two-flop synchroniser, and one more cycle hands it to the state machine, which then steps through the calibration:

| step | cycles of clk_cal | what happens |
|---|---|---|
| settle | 10 | replica on, integrators held in reset; the replica mirror starts from the iref/3 pre-bias |
| window | 40 (4.0 us) | integrators released; replica and reference currents charge C and 3C |
| clear | 1 | both comparators' SR latches cleared, tails turned on |
| evaluate | 1 | both StrongARMs decide; the pair (lo, hi) is sampled at the end of the cycle |
| apply | 11 | code updated, replica off, integrators reset; the p-well settles |

Wake to ready is 66 to 67 cycles, about 6.69 us, against the specification's 12 us and its 7 us stretch. The lo comparator trips at I_LO = IREF/3 = 33.3 nA, where the replica ramp on C meets the reference ramp on 3C, and the hi comparator at I_HI = 3 IREF = 300 nA. At both thresholds the two compared ramps are identical, so the window length and the clock's accuracy cancel.

The pre-bias switch on the replica mirror gate is closed whenever the replica is off, retention included, so a wake after a long retention starts from the I_LO operating point.

## Run times

A whole-macro run (top) carries 3,300 kit devices, 17,900 circuit equations and the extracted monitor through 15 us: reset, a wake of the corner's typical die, 34 access cycles, 0.5 us of retention, a wake of the die on the far side of the first bin and 18 more access cycles. The array starts in the inverse checkerboard by .ic, so each of the 16 checkerboard writes flips a held bit. At ss, -40 C, 1.62 V one run took 9.3 CPU minutes in signoff sim before the sign-off run (with six other simulations on the machine) and 8.6 minutes in the sign-off run, against the 7 minute budget, which is missed. It makes about 47,000 Newton iterations over 6,900 accepted time steps, of which the access cycles after the first wake take 3,350. doc/failures.md has the profile and the attempts that did not pay.

| part of the sign-off run | runs | CPU minutes |
|---|---|---|
| top | 15, of 6.8 to 10.3 minutes each | 128 |
| thr, bbd_ac, snm, the planted faults, layout, DRC, LVS, extraction, tcltest and builds | thr 42 and 3 in signoff/lmon_core.toml, bbd_ac 21 and 1 for the fault, snm 600 | 74 |
| all of .ci/run | | 202 |

The top figure is the sum of ngspice's own analysis and parse times in the 15 run logs; the second line is the rest of the total. The whole .ci/run took 202 CPU minutes (12,024 s user and 112 s system time of every child, /usr/bin/time -v) and 29.3 minutes on 8 cores, within the 210 CPU minutes that a CI machine with two cores and 120 minutes allows. The top runs ran eight at a time.

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and not part of this repository. There are two configurations. `signoff run signoff/lmon_core.toml` judges the drawn monitor alone (DRC, LVS, extraction and its threshold row, with the locked signoff/lmon_core.limits.toml), and ends `SIGNOFF PASS`. `signoff run signoff/sram_abb.toml` runs every bench of the macro at the specification's corners and holds each figure to the locked limits in signoff/sram_abb.limits.toml. Only a last line of `SIGNOFF PASS` means signed off. While rows and parts are still listed in signoff/pending, the last line is `SIGNOFF OPEN`, and the macro is not signed off.

## Set-up and use

On a fresh machine with the image's tools (ngspice, Icarus Verilog, Magic, KLayout, the sky130A kit under PDK_ROOT and `signoff`), two commands do everything:

```
make top        # builds the sequencer and the layout, then runs the whole macro once at tt, 27 C, 1.8 V
.ci/run         # installs what it uses, then runs the test command: make test
```

`make test` is the test command. It runs the tcltest suite (tests/all.tcl) and then `signoff run` on signoff/lmon_core.toml and signoff/sram_abb.toml, whole. `make sim BENCH=thr CORNER=ss` runs any one bench at one corner and its temperature and supply ends, and `make crossings` runs each block's shortest bench at the crossings of doc/crossings.md, outside CI.

| folder | contents |
|---|---|
| cells/ | one block a file: the leaf cells, then array, lmon_core, bbdrv and the macro sram_abb |
| layout/ | the Magic scripts of lmon_core and its pieces |
| rtl/ | cal_seq.sv, the calibration sequencer |
| benches/ | ngspice decks, the d_cosim wrapper of the sequencer, two generated includes and the crossings configuration |
| gen/ | generators of benches/vgrep.inc (`make vgrep`), benches/top_stim.inc (`make stim`) and doc/lmon_core.png (`make png`) |
| meas/ | Tcl measurements outside ngspice: the whole-macro figures and the vgrep fit |
| tests/ | tcltest suites; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
| signoff/ | the two configurations, their locked limits and the open items |
| doc/ | the design review, the design failures met so far, the crossings and the layout picture |

benches/vgrep.inc holds the replica gate voltage of a typical die (100 nA), a slow die (1 nA) and a leaky die (10 uA) as quadratics in temperature, fitted by gen/vgrep.tcl from replica simulations at tt; the leaky die's is fitted with the replica drain held at half the supply, because the mirror diode limits the replica to a few uA. benches/top_stim.inc is the whole-macro bench's digital stimulus, written by gen/top_stim.tcl from the access schedule in meas/top.tcl; CI regenerates it and fails if it differs.
