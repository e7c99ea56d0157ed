# sram_abb

sram_abb is a 16-word by 16-bit retention SRAM macro for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C) that sorts its own die at every wake. It measures the subthreshold leakage of a replica of its bitcell pull-down devices, decides whether the die is slow, nominal or leaky, and drives the array's p-well to +0.25 V (forward body bias, FBB), 0 V (ZBB) or -0.25 V (reverse body bias, RBB) before the first access. The technique is leakage monitoring for inter-die Vt binning with adaptive body bias, after Mukhopadhyay, Kang, Mahmoodi and Roy, "Reliable and Self-Repairing SRAM in Nano-scale Technologies using Leakage and Delay Monitoring", sections 3.1 and 4.1.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the calibration sequencer is synthesisable SystemVerilog, simulated inside the top deck through ngspice's d_cosim with Icarus. Nothing is drawn yet, so every figure below comes from the schematic.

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

The table holds the specification's rows. "Schematic" means the hand-written netlists with junction areas and estimated wire loads; the monitor's rows are the specification's on the extracted layout, which does not exist yet, so they stay open. Run names are `signoff sim signoff/sram_abb.toml BENCH` at the corner given.

| row | figure | limit | value | source, run |
|---|---|---|---|---|
| main_typical | top.main_ok | 1 | 1 | schematic, top at tt, 1.80 V, 27 C |
| wake_to_ready | top.t_ready_us | at most 12 us (stretch 7 us) | 7.55 us | schematic, top at tt; 7.55 us at ss, 1.62 V, -40 C |
| bin_matches_replica | top.bin_ok | 1 | 1 (bins 00, 01, 10 at 100.0, 10.1 and 1003 nA) | schematic, top at tt |
| words_read_back | top.words_ok | at least 32 | 32 | schematic, top at tt; 32 at ss, 1.62 V, -40 C |
| retention_periphery_current | top.i_ret_ua | at most 20 uA | 8.0 uA | schematic, top at tt |
| calibration_supply_current | top.i_cal_ua | at most 60 uA | 9.5 uA | schematic, top at tt |
| threshold_low_error | thr.lo_err_pct | at most 30 % | 0.09 % (tt) | schematic, thr at tt; extracted layout not drawn |
| threshold_high_error | thr.hi_err_pct | at most 30 % | 0.82 % (tt) | schematic, thr at tt; extracted layout not drawn |
| threshold mismatch rows | thr.lo_err_pct, thr.hi_err_pct | every one of 30 samples at most 30 % | worst 8.0 % and 3.4 % | schematic, thr at tt, 30 samples |
| bias_driver_phase_margin | bbd_ac.pm_deg | at least 60 deg | 80.3 deg (tt), 74.4 deg worst of 20 points | schematic, bbd_ac at tt and at every corner end |
| read_snm | snm.rsnm_mv | mean less 3 sigma at least 120 mV | 316.6 mV worst of the tt ends, 30 samples | schematic, snm at tt |
| model_trip_agreement, sequencer and flow rows | | | not built yet | listed in signoff/pending |

The sequencer draws no supply current in d_cosim, so i_ret_ua and i_cal_ua cover the transistor-level cells only: every analog block, the array with its periphery and the kit buffers around the sequencer.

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
| settle | 15 | replica on, integrators held in reset; the replica mirror starts from the iref/3 pre-bias |
| window | 40 (4.0 us) | integrators released; replica and reference currents charge C and 3C |
| clear | 1 | both comparators' SR latches cleared, tails turned on |
| evaluate | 1 | both StrongARMs decide; the pair (lo, hi) is sampled at the end of the cycle |
| apply | 15 | code updated, replica off, integrators reset; the p-well settles |

Wake to ready is 75 to 76 cycles, about 7.55 us, against the specification's 12 us and its 7 us stretch. The lo comparator trips at I_LO = IREF/3 = 33.3 nA, where the replica ramp on C meets the reference ramp on 3C, and the hi comparator at I_HI = 3 IREF = 300 nA. At both thresholds the two compared ramps are identical, so the window length and the clock's accuracy cancel.

The pre-bias switch on the replica mirror gate is closed whenever the replica is off, retention included, so a wake after a long retention starts from the I_LO operating point.

## Sign-off

The project needs the `signoff` command, which is installed on the machine image and not part of this repository. `signoff run signoff/sram_abb.toml` runs every bench of the configuration at the specification's corners and holds each figure to the locked limits in signoff/sram_abb.limits.toml. Only a last line of `SIGNOFF PASS` means signed off. While rows and parts are still listed in signoff/pending, the last line is `SIGNOFF OPEN`, and the macro is not signed off.

## Set-up and use

On a fresh machine with the image's tools (ngspice, Icarus Verilog, the sky130A kit under PDK_ROOT and `signoff`), two commands do everything:

```
make top        # builds the sequencer for d_cosim and runs the whole-macro bench at tt
.ci/run         # installs what it uses, then runs the test command: make test
```

`make test` is the test command. It runs the tcltest suite (tests/all.tcl) and then `signoff run signoff/sram_abb.toml`, whole. `make sim BENCH=thr CORNER=ss` runs any one bench at one corner.

| folder | contents |
|---|---|
| cells/ | one block a file: the leaf cells, then array, lmon_core, bbdrv and the macro sram_abb |
| rtl/ | cal_seq.sv, the calibration sequencer |
| benches/ | ngspice decks, the d_cosim wrapper of the sequencer, and two generated includes |
| gen/ | generators of benches/vgrep.inc (`make vgrep`) and benches/top_stim.inc (`make stim`) |
| meas/ | Tcl measurements outside ngspice: the whole-macro figures and the vgrep fit |
| tests/ | tcltest suites; tests/cases/ holds inputs written for them |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the design review and the design failures met so far |

benches/vgrep.inc holds the replica gate voltage of a typical die (100 nA), a slow die (10 nA) and a leaky die (1 uA) as quadratics in temperature, fitted by gen/vgrep.tcl from replica simulations at tt. benches/top_stim.inc is the whole-macro bench's digital stimulus, written by gen/top_stim.tcl from the access schedule in meas/top.tcl; CI regenerates it and fails if it differs.
