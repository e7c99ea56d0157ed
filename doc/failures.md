# Design failures

Each entry names a failure met while the macro was built, its cause and its fix, with the bench and corner of the figures.

## Sequencer never started in the whole macro

In the first whole-macro run at tt the sequencer stayed in its reset state: int_rst never fell, ready never rose and every read returned the precharge level. The input bridges into Icarus had two thresholds (30 and 70 % of vdd), so an analog sample on a kit buffer's edge reached Verilog as x, and a 0-x-1 transition on wake counts as two rising edges. The wake request toggled twice and cancelled itself, and clk_cal was counted twice per cycle. The bridges now have a single threshold at half of vdd, and the sequencer-only deck reaches ready 7.55 us after wake (top deck's sequencer part alone, tt).

## Kit delay cell aborts at the slow corner
The first sae delay chain used sky130_fd_sc_hd__dlygate4sd3_1. At ss, -40 C its pfet_01v8_hvt devices of w=0.42 l=0.5 fail the BSIM4 parameter check (Dsub and Pclm negative), so every ss run aborted before the transient (delay cell check deck, ss). The chain now uses three clkdlybuf4s50_1, which measure 0.63 ns rise each at ss, -40 C, 1.62 V and 0.37 ns at tt.

## Read SNM picked the wrong lobe at sf
The first snm deck took the lobes between the first, second and third zero crossings of the rotated-curve difference. At sf, -40 C the two read VTCs run at a slope near -1 through the metastable region, the difference wiggles through zero five times there, and the deck printed 1.3 mV (snm, sf, ZBB). The lobes are now taken between the outer crossings (the stable points) as the largest positive and negative difference, which gives 333 mV for the same case and 311 mV at sf, 85 C, 1.62 V.

## Metastable bitcells at the operating point
The first array_rw run solved its operating point with the cells of rows 0 and 1 at q = qb = 0.70 V, which drew enough crowbar and impact-ionisation current to lift the p-well to 0.46 V behind its 10 kOhm source, and the transient stopped at 0.11 ns (array_rw, tt). Every bitcell q node and every q output now starts from .ic, and the operating point puts the p-well at -45 uV.

## Sparse solver singular at the p-well diodes
With cells/pwell.spice and both device types in one deck the operating point failed with a singular matrix at the internal node of the kit's pw2dn diode (p-well test deck, tt). The KLU solver finds the operating point (p-well at 0.26 uV in the test deck), so array_rw sets it.

## Timestep collapse at the p-well diodes
With KLU the array_rw transient still stopped between 0.02 and 70 ns with "timestep too small" at the pw2dn diode instances (array_rw short runs, tt), while the same deck without the four diodes ran. Device bypass with abstol 1e-10 and vntol 1e-5 lets the run through, and the first full run at tt finished in 6.1 minutes.

## Run time set by the print step
The first array_rw transient used a 20 ps print step, which also capped the internal timestep at 20 ps, and the run had not finished after 11 minutes of CPU at tt. A 0.5 ns print step leaves the step to the truncation-error control and the 100 ps source edges.

## Failed-measure sentinel caught valid outputs
The first complete array_rw run reported 16 failed measurements because a q output sampled a few microvolts below ground was taken for the -1 sentinel (array_rw, tt). The sentinel is now -10 and is tested against -5.

## Deep n-well diode corrupts the replica current at vssrep

The replica first carried the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn, 320 um2) from vssrep to vdd. In transient it passed a spurious 4 to 12 nA into vssrep although its operating-point leakage is 1.8 pA, so thr read 32.4 nA at vssrep while the 64 devices drew 43.9 nA (thr, tt, one step at dvg = -50 mV), and in gen/vgrep.tcl's DC sweep it moved the 100 nA gate voltage by 15 mV. The diode was removed from cells/replica.spice with a comment, after which vssrep and the device currents agree (43.8 nA) and the typical die draws 100.0 nA at dvg = 0.

## Comparator kickback of 0.25 V from a switched tail

With a strong tail switch turned on by cmp_en, the input pair's gate-source coupling lifted every integrating node by about 0.25 V at the start of evaluation, and the C and 3C nodes moved by 0.242 and 0.251 V, a 9 mV differential error (thr, tt, debug run at 32 nA). The tail is now a current-limited PMOS (w=0.42 l=2) turned on by cmp_clr or cmp_en, so the pair reaches its operating point in the clear cycle and the step lands alike on all nodes a cycle before the decision. The differential disturbance at the decision is now 0.1 to 2.4 mV (cmp, tt and ss) and both thresholds trip within 1 % at tt.

## Slow latch with standard-Vt cross-coupled PMOS

With the tail current limited to a few uA, the pfet_01v8 (l=1) cross-coupled pair needed about 0.9 V on xp and xm before the outputs moved, and the lo comparator left its latch at 0.93 to 0.98 V after the 100 ns compare cycle at 4 nA (thr, tt, dvg = -150 mV). The pair is now pfet_01v8_lvt w=2 l=0.5, and the decision takes 6.6 to 9.6 ns at tt and 12.5 to 15.9 ns at ss, 1.62 V, -40 C (cmp).

## Comparator offset above 2.5 mV

The first StrongARM (lvt input pair w=16 l=3, lvt cross-coupled PMOS w=2 l=0.5) showed an offset sigma of 2.85 mV at 0.167 V common mode over 30 mismatch samples (offset bisection deck on the cmp bench netlist, tt). The cross-coupled PMOS went to w=4 l=1 (2.49 mV) and the input pair to w=24 l=3 (2.07 mV at 0.167 V, 1.74 mV at 0.5 V). With the stronger tail of the next note it is 2.29 mV at 0.167 V and 1.74 mV at 0.5 V.

## Slow decision at fs and low common mode

With the tail at w=0.42 l=2 the comparator took 44.4 ns to decide at 0.1 V common mode at fs, 1.62 V, 85 C (cmp, fs), because the few uA of tail current charged the tail, xp, xm and output nodes slowly up to the inverter threshold. The tail is now w=0.42 l=1, and the slowest case over tt, ss, ff, sf and fs is 22.0 ns (fs, 0.1 V).

## Mirror matching above 8 % at 3 sigma

With three units of w=2 l=8 per mirror device, the rep/ref gain ratio at the lo threshold had a sigma of 3.4 % (10.2 % at 3 sigma) over 100 mismatch samples (DC mirror deck, tt), because the units ran near weak inversion at 11 nA each. Narrower and longer units of the same or larger area move them towards strong inversion. At w=1 l=16 the sigma was 2.8 % (8.4 % at 3 sigma), still above the budget, and the units are now w=1 l=20 with 2.4 % (7.2 % at 3 sigma) at the lo threshold and 1.8 % at the hi threshold.

## Kit p-well diode gives a false DC solution

The first ota_dc run at tt put the p-well at -1.19 V for a 0 V input, with 196 uA drawn from vneg and tens of uA flowing into diode nodes that carried only pA. ngspice divides the series resistance of the kit's level-3 diode (sky130_fd_pr__model__parasitic__diode_pw2dn) by its area, so at 150 um2 it falls to about 6e-12 Ohm, and the Newton solution loses KCL at the diode's internal node. pwell now gives each diode a token area (1e-7) and carries the floor junction as extra perimeter of equal zero-bias capacitance, and the same run gives 60 uV at 0 V input (ota_dc, tt).

## Follower operating point falls back to gmin stepping

ota_dc at tt took 9.5 minutes for a 61-point sweep and the first bbd_ac runs spent about 25 s in each operating point, because Newton did not converge from zero for the two-stage follower and every gmin step paid for the 256 bitcell nodesets (0.1 to 0.3 s an iteration). Hints on five follower nodes (vpw, out, tail, both first-stage drains) bring an operating point from 176 iterations to 24, so ota_dc at tt runs in 38 s with 13 points and bbd_ac at tt in 73 s.

## Trapezoidal ringing fakes a late settling excursion

In the corner sweep, bbd_ac at tt, -40 C, 1.62 V printed t_settle_us = 2.84 while every other point gave 0.6 to 1.0 us. The far well section (r3) swung by about 3 mV from point to point from 2.7 us onward, the trapezoidal rule ringing on the 0.3 ns well sections at the 10 ns step, and the 5 mV test caught it. The deck now runs with Gear integration and the same point gives 0.80 us with a flat tail at -250.67 mV.

## Whole-macro run over its 10 minute aim

The first complete whole-macro run at tt took 22.7 minutes on one thread (top, tt). About 3,300 kit devices give 17,900 circuit equations, since the kit's MOSFET models add a body-resistance network, and each of the 520 edges of clk_cal alone costs 15 to 20 time steps. Three changes were tried and kept: the KLU solver (transient of a 1 us trial from 57 to 32 s), a smooth calibration clock without breakpoints (3 us trial from 140 to 102 s), and device bypass with a 10 uV node tolerance (the full runs at tt just before and after it took 25.0 and 19.2 minutes with the same bins and words, though some blocks were also edited between the two; on the earlier netlist, bypass with a 100 pA current tolerance as well gave 17.5 minutes but moved the 10 nA replica figure by 1 %, so that tolerance was left out). The run now takes 19.2 minutes at tt and 20.0 minutes at ss, 1.62 V, -40 C, still over the aim; the count of devices and edges is set by the specification's array and bench, so the miss is recorded.

## Post script read the operating-point listing as a wake line

The first whole-macro run with a working sequencer printed no figures, because ngspice lists every node of the operating point and the node named wake matched the deck's own "wake" result lines, which meas/top.tcl then refused as garbled (top, tt). The deck's result lines now start with "wake:", "qsample:", "bench:" and "current:", and tests/top.test holds a case with such a node listing.

## Balanced bitcells in the bias-driver bench

bbd_ac's array load was meant to hold a checkerboard, but every one of its 256 cells sat at q = qb = 0.75 V in the operating point (bbd_ac, tt, with a new check of the rows nearest and farthest from the well contact). The .nodeset lines inside the cell subcircuits are ignored by ngspice, and with the default 100 Newton iterations the operating point fell back to gmin stepping, which starts from a balanced array and keeps it so. The nodesets are now given at top level for every q and qb and itl1 = 1000, which held the checkerboard at tt. The first CI run of that deck still lost it at 3 of its 20 points (tt, ss and fs at -40 C), and a further check after every operating point showed it lost in some code's operating point at two more (sf at -40 C, 1.98 V and ss at -40 C, 1.62 V) and at the ss crossing with low resistors and capacitors, where gmin stepping had run while the figures were printed as if nothing was wrong. gmin at 1e-15 S with a 1 TOhm shunt on every node fixed some points and not others, because source stepping also starts balanced. The control section now turns gmin and source stepping off (optran 1 0 0 100n 20u 0), so that a Newton failure goes on to ngspice's transient operating point from where Newton stopped, and the code sources are split into a DC part for the operating points and a step part that is zero at time zero. Every operating point at those five corner points and at tt then keeps the checkerboard (bbd_ac, signoff sim at each), and the least phase margin at tt moved from 80.3 deg in the first cut to 81.3 deg.

## Interpolation points too close for the hi threshold at ff

With the interpolated search, thr stopped at ff, 85 C, 1.98 V with "interpolation points too close", because the typical die there draws about 290 nA and the point aimed at 300 nA landed 2 % from it. A pair closer than 7 % in current now takes a further point 13 to 15 % beyond the target, and the run finishes in 14 transients (thr, ff, 85 C, 1.98 V).

## Deep n-well too close to the mirror's n-well

The first strapped lmon_core had three Magic errors nwell.7 (deep n-well to n-well under 4.5 um) between the replica's deep n-well and the mirror, which sat 3 um away (signoff run signoff/lmon_core.toml --only drc,lvs,pex). The mirror and the comparator row moved 4.5 um to the right, and both decks report no error.

## Flipped comparators off their row

The first placement took each piece's corner from Magic's selection box, which put the comparators 0.38 um low, and it stepped the row by two widths, so the comparator rails and the cmp_en, cmp_clr, lo and hi drops missed each other and LVS reported those ports without their gates. Every piece now has its origin at its lower-left corner and is placed by that point (a flipped one by its lower-right corner), and LVS matches.

## Replica mirror still settling in the window

On the extracted monitor the replica mirror's gate (rep) rises by 5 mV through the 4 us window at the lo threshold, so the mirror output starts the window 6.6 % above its final current against the 2 % budget (thr, tt, N_SETTLE = 10; 5.4 % with N_SETTLE = 15). The replica current itself is flat to 0.1 % from the start of the window. Two things move rep. The pre-bias holds it at 0.7915 V, 4.5 mV below where the 33 nA replica current settles (0.796 V). When the footer turns on, the replica's common source node, which floats up to 0.22 V while the footer is off, is discharged through the 64 replica devices from rep, and rep dips by another 3.3 mV. From there it recovers with the diode's own time constant of about 1.5 us at 33 nA (transients on the extracted netlist, tt, at the lo trip). The schematic showed 2.0 % at the same point. The effect on the trip currents is part of thr's figure (1.4 % at tt on the lo threshold), far inside the 30 % limit, so N_SETTLE stays at 10 and the budget is recorded as missed.

## Whole-macro run still over 7 CPU minutes

The two-wake bench with the array started by .ic, 300 ps edges on clk and data and N_SETTLE = N_BIAS = 10 took 13.5 CPU minutes at ss, -40 C, 1.62 V (79,300 Newton iterations, 11,700 accepted and 4,700 rejected time steps), against the 7 minute budget. Its profile put 5,760 of the accepted steps in the 34 access cycles after the first wake, about 170 a cycle, and 1,350 in each calibration. Three further attempts were timed on the first 7.6 us of the same run, which holds the first wake and its accesses:

| attempt | Newton iterations | accepted / rejected steps | result |
|---|---|---|---|
| as above | 48,390 | 7,280 / 2,918 | reference |
| digital pins as sums of smooth tanh steps, so that no source sets breakpoints | 50,900 | 6,650 / 3,055 | no gain, dropped |
| itl4 = 25, or trtol = 15 | 48,390 | 7,280 / 2,918 | no change at all, dropped |
| reltol = 2e-3 | 33,292 | 5,031 / 1,619 | 31 % fewer iterations |
| reltol = 3e-3 | 28,777 | 4,292 / 1,216 | 41 % fewer iterations, kept |

An abstol of 1e-10 A was tried too and gave the nominal bin to a 21.5 nA die at ss, so it was dropped. With reltol = 3e-3 and the extracted monitor the whole run takes 9.3 CPU minutes at ss, -40 C, 1.62 V (47,100 iterations, 6,940 accepted steps, timed with six other simulations running on the machine). The access cycles still take 3,350 steps after the first wake, and the count of accesses is set by the checkerboard that the specification asks for, so the 7 minute budget is missed and recorded.

## P-well not settled at the end of a 10-cycle apply step

With N_BIAS = 10 the p-well settled within 5 mV of the RBB level before ready at ss, -40 C, 1.62 V (1.11 mV left) and at ff, 85 C, 1.98 V (0.07 mV), the two points named for the cut, but the sign-off run showed 5.46 mV left at ss, 85 C, 1.62 V, where the FBB-to-RBB step takes 1.012 us to come within 5 mV (bbd_ac, vpw_apply_err_mv, every corner). N_BIAS is now 11, which leaves 2.60 mV at that point and puts wake to ready at about 6.7 us, still inside the 7 us stretch.

## Sign-off over 210 CPU minutes

The first complete run of this sign-off on a clean clone took 254 CPU minutes (user plus system of every child of .ci/run, 34 minutes on 8 cores), against 210. The whole-macro runs took 137 of them (15 runs of 7.4 to 10.8 minutes each with eight running at once), and the other 117 went to the threshold, bias-driver and read-margin runs, the planted fault, which reran all twenty bias-driver points, and the layout checks. Two changes had been made before that run (the whole-macro bench, from about 20 to about 9 minutes a run, and the loop-gain sweeps of bbd_ac at 10 points a decade from 1 Hz instead of 20 from 0.1 Hz). One more followed it: the planted OTA fault now aims at a phase-margin row at the nominal point alone (bias_driver_phase_margin_typical), so that it reruns one bbd_ac run instead of twenty. The next run on a clean clone took 202 CPU minutes (29.3 minutes on 8 cores), within the budget.

## Two wakes within one clock cycle were lost
The sequencer's testbench (seq_tb) found that two rising edges of wake within one cycle of clk_cal (15 to 50 ns apart) left no request: the wake flop toggled twice before the synchroniser sampled it, no calibration ran, and ready went high again on the old code. Right after reset ready stayed low with the clock gate closed. A second wake after the first synchroniser edge made ready pulse high while a calibration was pending, and left the synchroniser a stale value, so the next calibration ran one or two cycles short. Wake edges are now counted in a two-bit Gray code, with the synchroniser, the acknowledge and the ready gate two bits wide, and seq_tb counts no failure (seq_tb, 88,946 checks).

## Comparator kickback above 1 % of the lo swing
The kickback budget (inp - inm moving by at most 1 % of the lo swing, about 1.5 mV, between the end of the clear cycle and the decision) is missed at every crossing, worst at ff, 85 C, 1.98 V with res and cap high (5.35 mV at 0.1 V common mode, cmp bench). The current-limited tail that is turned on in the clear cycle (above) was the first attempt. Two more were simulated on the cmp schematic at the same crossing and not kept:

| attempt | worst kickback | result |
|---|---|---|
| current-limited tail, on from the clear cycle (the design) | 5.35 mV | kept |
| input pair halved to w=12 l=3 (half the gate-drain coupling, 1.8 mV offset sigma) | 4.85 mV | missed, dropped |
| cross-coupled neutralising devices, w=12 l=0.35 with drain and source on the opposite pair node | 4.39 mV | missed, dropped |

The rest of the kickback comes from the regeneration on the winning side and lands at 0.1 V common mode, where the input pair is deepest in inversion. It is part of what thr measures, because thr bisects the comparator's own decision on the loaded integrating nodes, and both thresholds trip within 4.4 % at that crossing. The budget stays listed as missed in signoff/pending.

## Replica mirror settling against N_SETTLE
After the analysis above, the settle step was lengthened on the extracted monitor (thr at tt, settle_err_pct, the mirror output at the start of the window against its final current):

| N_SETTLE | settle error | lo error |
|---|---|---|
| 10 (the design) | 6.6 % | 1.4 % |
| 15 | 5.4 % | |
| 20 | 4.6 % | 1.7 % |
| 30 | 3.3 % | 2.6 % |

Even 30 cycles, which would put wake to ready at 8.7 us past the 7 us stretch, leave the mirror above its 2 % budget, and the trip error does not improve with it. The slow part is the recovery of the replica diode from the footer's turn-on dip with a time constant of about 1.5 us at 33 nA. N_SETTLE stays at 10 and the budget stays listed as missed.

## Wordline later than 1.5 ns after clk
With the first cut's address settle delay (clkdlybuf4s50_1 ahead of the wordline enable) the wordline came 1.75 ns after clk at ss, -40 C, 1.62 V against its 1.5 ns budget (array_rw, ss_cold_low). Three changes were run at that crossing:

| attempt | wordline from clk | result |
|---|---|---|
| word gates nand3_2 and drivers inv_4 | 1.84 ns | later, because wlen and the predecode lines then carry twice the gate load; dropped |
| drivers inv_4 alone | 1.74 ns | no gain; dropped |
| address settle delay clkdlybuf4s25_1 | 1.48 ns | kept |

The settle delay must still outlast the address flops and the predecoder, or a wrong wordline glitches and flips a held bit of the row that was last selected. The checkerboard puts the inverse data in each next word, so array_rw would read such a flip back. With the shorter delay it reads all 48 words at all six crossings, and the wordline comes within 1.48 ns at ss, -40 C, 1.62 V with and without high passives (doc/crossings.md).

## Kit flops lost a cycle under loose tolerances in seq_power
The first seq_power runs used the whole-macro bench's relative tolerance of 3e-3 and device bypass on the synthesised sequencer. With the tolerance, a kit flop lost its data, and with bypass the sequencer gained a cycle, so ready rose 100 ns early while every check inside the deck still passed (seq_power, tt). The kit's cell netlists carry no junction areas, so some nodes inside the cells are nearly floating. seq_power now runs with KLU alone and checks its ready time against the same stimulus on the RTL in Icarus (within 20 ns, 7126.2 against 7125.15 ns). The whole-macro bench still uses 3e-3 on ctrl's kit flops; words_ok would catch a lost write or read there, but a shift by one cycle would not show.

## Wake waveforms missing from the first plot run
The first whole-macro run for the datasheet plot stopped at its last line with "no such vector xdut.xmon.rep1", because the four integrating nodes had been added to wrdata but not to the save list, and the run's figures were void (top, tt). The nodes are now saved with the others, and the run at tt meets every row.

## Sign-off at the edge of 210 CPU minutes
With the model, the sequencer's benches, the flow, seq_power and four planted faults added, the whole .ci/run on a clean clone took 209.98 CPU minutes (12,471 s user and 128 s system time of every child) and 30.2 minutes on 8 cores. A second run on a clean clone of the same benches, whose model deck generator had only been restructured (the decks it writes are byte-identical), took 249.2 CPU minutes (14,811 s user and 142 s system) and 35.8 minutes. The whole-macro runs went from 2 % faster to 22 % slower point by point (136.3 against 123.7 CPU minutes for the 15, sf 12.2 against 10.0), and the rest took 113 against 86. The budget of 210 CPU minutes is therefore met in one run and missed in the other. The whole-macro runs still take about 60 % of it, at 7.2 to 12.2 CPU minutes each against 7 (see above), and that is where time would have to be found.

## The macro's lo threshold lay below thr's
At ss, 85 C, 1.62 V the whole macro binned a 32.1 nA die nominal although thr put the lo trip at 34.03 nA. Debug decks of top's first wake showed the mirror gates iref and rep 18 and 28 mV below their settled levels at the start of the window and still rising. At the operating point the sequencer's d_cosim outputs are 0, so int_rst was low and all four integrators sat at vdd. The first reset, 1.5 ns into the run, discharged them and pulled both gates down by 70 mV through the mirror outputs, and 100 nA needs microseconds to recharge them. top now starts the integrators at 0 V by .ic, as the sequencer's reset holds them. The ramps then still ended 7 % low, because device bypass held the mirror outputs at stale currents. Without bypass the macro's end-of-window rep1 - ref3 equals thr's within 0.1 mV for the same die (debug decks, ss, 85 C, 1.62 V), for 6 % more run time.

## Comparator decision not monotonic near the lo trip
At ff, 85 C, 1.98 V the new thr search put the lo trip at 33.25 nA where the old search had found 32.15 nA on the same extracted netlist. A deck that ran the points of both searches gave decisions high at 32.55 nA, low at 32.92 nA and high again at 33.35 nA, so near the trip the decision depends on more than the replica current, and each search stops on its own side of the band. The comparator decides there about 8 mV below the ramp zero (lo_cmp_shift_pct -6.7 %). What makes the decision jump within the band was not isolated, and no fix was made. thr's lo trip at that corner is defined to about 1.5 %, which is recorded with the search's figures in doc/design_review.rst.

## Lo threshold moved once the reset kick was balanced
With the strap channel shielded, int_rst couples 0.25 fF onto rep1 and 0.80 fF onto ref3 instead of 4.26 and 2.45 fF, so its falling edge no longer starts the replica's ramp on C about 5 mV below the reference's ramp on 3C. That kick had been holding the lo trip up against the comparator's own decision shift. The lo trip fell from 33.66 to 32.01 nA at tt (thr, 4.0 %) and to 28.64 nA at ff, 85 C, 1.98 V with high passives (14.1 %), where lo_cmp_shift_pct is -14.1 %. Every trip stays within the specification's 30 %. The shift belongs to the comparator's kickback, whose budget is already listed as missed, and was not compensated by an unbalanced coupling.

## Replica source shield left most of its coupling
The first change put a vssrep line on metal2 over each source column and moved the drains to metal2, and the coupling of the source node onto rep fell only from 18.7 to 14.0 fF (signoff extract of the replica). The rest sat in the unit devices' own metal1 drain stripes beside their source stripes. The units are now drawn without metal1 on the drain, with one contact and via on each, which brought it to 10.2 fF. What is left is in the devices' contacts and local interconnect. thr's settle_err_pct fell from 6.6 to 5.7 % at tt, against 2 %, because the larger part of the error is the pre-bias holding rep 4 % below I_LO.

## Bitcell over its area
The first bitcell, drawn for a 3.6 um row pitch, passed DRC and LVS but measured 28.6 um2 in signoff's drawn area (its bounding box, with the diffusion shared with the next row, the corner taps and the n-well band) against 20 um2. A 2.72 um row pitch, taps on the left corners only (the core adds the last column's), and an n-well band trimmed to what it must enclose brought it to 18.2 um2 (signoff, bitcell alone).

## Poly resistors lost their implant in a shared Magic session
LVS of bb_ota first failed with one res_generic_po in the layout and none in the schematic, and bb_ota and bb_ladder failed the same way whenever they were written second or third in one Magic session. Magic leaves the resistor implant layer (86/20) out of every GDS after the first one a session writes, and out of a GDS written after a DRC check. The driver's cells are now written by one Magic run each, and all three match.

## Metal1 gap at the OTA's diode links
Magic's full DRC found met1.2 errors, a 0.05 um gap at the diode links of the last units of a group (MB0D and M4) in the first bb_ota. Extending each link onto its gate line cleared them.

## Wordline later than its budget on the drawn periphery
With the column block drawn, the wordline came 2.41 ns after clk at ss, -40 C, 1.62 V in a short deck of the clock path (column block extracted, row decoder schematic), against 1.33 ns on the schematic and the 1.5 ns budget. The kit's cell netlists carry no junction areas, so the extracted cells alone added about 0.43 ns, and the routing about 0.65 ns. Placing the clock buffer, the address settle delay, the wlen gate and the ce flop beside the pulse drivers brought it to 2.25 ns. On the whole extracted array the wordline comes 2.87 ns after clk there, and every word still reads back at 100 MHz (array_rw, ss: 48 of 48, access 6.74 ns). The clock buffer and the settle delay in cells/ctrl.spice were not resized, because the settle delay must still outlast the extracted address flops and predecoder, and that has not been simulated. The budget is listed in signoff/pending.

## Column block's first draw
Magic's full DRC found 146 errors in the first column. 68 were metal3 spacing (0.3 um) between the via stacks on the rails and the wen, sae and pre_b lines, cleared by moving the lines away from the rails. An li spacing error came from two mirrored two-finger write-driver stacks that put the d and db gate contacts side by side; the stack is now four single-finger devices with their contacts at +-0.44 um.

## Mismatch decks out of memory
The sweep's mirror mismatch deck with 100 replica and mirror pairs on the extracted pieces grew to 13 GB before its operating point, because every mismatched device carries its own model in ngspice. The samples now run in five decks of 20, each with its own seed, at about 2 GB each (make sweep).

## Whole-macro run over its CPU budget
With the array, the driver and the monitor all extracted (13,250 wiring capacitors) and device bypass off, one whole-macro run took 14.3 CPU minutes at tt, 27 C, 1.8 V (9,228 time points, 45,275 iterations) against 12. Device bypass had cut the Newton work but held the mirror outputs at stale currents, which slowed the integrator ramps by 7 % and moved the macro's lo threshold 4 % from thr's, so it stays off. No other attempt was made; the budget is listed in signoff/pending.

## Sourcing step slower than the apply step
bbd_ac now steps the code from RBB to FBB too, where the OTA's class-A second stage must charge the well through its 3 uA source. On the extracted driver that step settles within 5 mV in up to 1.40 us (ss, 85 C, 1.62 V), longer than the 11 cycles of N_BIAS at 9 of the 20 points, and at the end of the apply step the well is up to 22.4 mV short of its level (fs, 85 C, 1.62 V), against 0.09 to 1.4 mV in the sinking direction (sign-off run). The same step on the schematic driver at tt settled in 0.74 us against 1.10 us extracted. The well is within 25 mV of its level after at most 1.06 us everywhere, and the checkerboard is held through both steps at every point. A larger second-stage current or a longer apply step (which would pass the 7 us stretch at 14 cycles) were not tried; the budget is listed in signoff/pending.

## Sign-off over its CPU and time budget
With the array and the driver drawn, the whole .ci/run on a clean clone took 335.5 CPU minutes (20,041 s user and 91 s system of every child, /usr/bin/time -v) and 57.7 minutes on 8 cores, against 300 CPU minutes and 45 minutes. The 15 whole-macro runs took 201.6 CPU minutes of it (11.8 to 16.3 each), the array's own array_rw runs 12 to 13 minutes each, and the snm samples about the same as before. No attempt was made to cut it beyond the first profile of the whole-macro run (above); the miss is listed in signoff/pending.

## Threshold search lost the planted mirror fault
The first bracketing search in thr held its estimate of the ramp zero within 0.7 to 1.4 times the target. With the planted mirror fault the lo trip moves to about 53 nA, 1.6 times the target, so thr stopped with "no bracket of the ramp zero and the decision in 7 points", and the fault counted as not caught because a crashed run is no catch (signoff run of signoff/lmon_core.toml, faults). The estimate is now held within a quarter of the target and four times it, and the fault is caught.

## Whole-macro cell names of the extracted array
The first whole-macro run with the array extracted stopped with an .ic syntax error: the inverse checkerboard was set on schematic node names (xdut.xarray.xcore.xcell0_0.q), which the flat extracted netlist names xcore_xcell0_0_q. signoff renames such nodes only in instances that the deck itself makes, and the array sits inside sram_abb. gen/top_stim.tcl now writes the extracted names, so top runs only with the array extracted.

## Second code step lost the array load
bbd_ac's first version of the two code steps changed the step's direction with a parameter and a reset. At ss, -40 C, 1.62 V the operating point after the reset left the array load out of its checkerboard, and the run failed its check (signoff run of signoff/bbdrv.toml). The direction is now a DC source that the control section alters, with no reset, and both steps start from the checkerboard at every point.

## Wake trials spent their time in the operating point
The first wake trials of array_rw ran one transient each on the extracted array, and two trials took 378 s at tt (signoff sim), about 130 s of each in the operating point. All trials of a run now share one transient of 60 ns a trial, 15 trials a run, about 16 to 17 minutes a run at tt and ss.

## Wake trials read every word as zero
In the first trial schedule two clock pulse sources ran in series and overlapped: the 35 ns pulse held clk high into the 40 ns one, so one synchroniser edge was lost and the read came an edge late, reading 0x0000 (array_rw wake trials, tt). The bench now has one continuous 100 MHz clock. The design was not at fault.

## Wake sweep started after the capture boundary
The first sweep of rdy's fall started 0.5 ns before the write's clock edge, but at ss, -40 C, 1.62 V ce is still captured when rdy falls 0.39 ns before clk at the array's pins, so the sweep never saw the boundary between old and new data. It now starts 2.0 ns before the edge.

## Driver's steps pass their level after the slew booster
The class-A second stage sourced only 3 uA, so the RBB-to-FBB step ended the apply step 22.4 mV short in bbd_ac and the whole macro at fs, 85 C, 1.62 V with the leaky die first was 43.3 mV off at ready (main_ok 0). A dead-zone slew booster beside the Miller OTA fixed the step, and its sizing took four attempts (schematic driver in a test deck at fs, 85 C, 1.62 V unless named):

1. The booster pulled the first stage's output down 8 times its excess current and pushed 120 times into the well. The well stalled 45 mV short for 0.4 us and ended the step 2.5 mV short, because the output rose faster than the Miller loop let the first stage follow and the second stage's sink absorbed the booster's current.
2. With the pull raised to 32 to 48 times against 160 on the well, the first stage fell below the sink's threshold, the Miller loop wound up and the well overshot by 8 to 78 mV. At 24 against 120 it settled in 0.84 us with no overshoot.
3. The 24 units drawn as four devices of w=6 overshot 35 to 52 mV at fs, 85 C and ss, -40 C, because wide devices carry more than their width ratio against the w=1 reference. Two devices of w=6 (12 times) settled in at most 0.83 us with at most 0.6 mV of overshoot at every point of the test deck.
4. On the extracted driver in bbd_ac the steps end the apply step within 3.10 mV at the 19 points run and the macro is 1.08 mV off at ready, but the well passes its level by up to 34.9 mV (fs, -40 C, 1.62 V). The input pair's common source follows the well and kicks the 0.7 MOhm ladder tap, and the well follows the tap. Halving the input pair cut the overshoot at fs, 85 C, 1.62 V from 10.3 to 7.5 mV (extracted, bbd_ac) but raised the OTA's offset sigma from 4.1 to 5.0 mV (30 schematic seeds at tt), so it was not taken.

The overshoot stays in signoff/pending. A lower-impedance tap is the next lever.

## P-well excursion under accesses
The checkerboard at 100 MHz moves the p-well by -71.4 to +50.6 mV at tt, 27 C, 1.8 V and -60.1 to +39.8 mV at fs, 85 C, 1.62 V (top, extracted blocks), mostly a dip of about 5 ns at each write when the bitlines swing, which no loop near 1 MHz can follow. Three schematic trials of capacitance on the well failed: 7 pF took the phase margin to 42 deg; 7 pF with the Miller capacitor doubled to 2.4 pF kept 62 deg but left the RBB-to-FBB step 20.8 mV short; 4 pF with 1.8 pF kept 61.7 deg but left it 6.5 mV short at 1.14 us. Holding 25 mV likely needs an OTA compensated at its output, where decoupling adds margin. The read SNM was checked with the well 85 mV low and 60 mV high instead (snm at sf, 85 C, 1.62 V), and it holds.

## Booster columns shorted
The booster's NMOS and PMOS rows first shared x positions over the channel, so a PMOS riser landed on an NMOS column and shorted o1, pb and the booster's mirror nodes (lvs of bb_ota). The PMOS row now lies right of the NMOS row.

## Thick-oxide strip in the booster's ring
The p-well ring's thick-oxide strip was left 0.54 um wide in wider riser gaps and at the ring's ends (DRC hvi.1). The risers now sit in the normal 0.9 um gaps and the ring keeps 0.81 um from the end devices.

## Booster directions swapped in bbd_ac
ngspice's strcmp returns 0 for equal strings, so the die and overshoot branches of the new bbd_ac were inverted at first and printed a 499 mV overshoot. The branches were corrected before any figure was taken.

## Lost checkerboard in bbd_ac's operating point
With the monitor in bbd_ac, one SR latch sat half-way and the booster's idle nodes floated at -40 C, so operating points fell back to the transient op and lost the load's checkerboard (inverted at tt, lost at ss, -40 C, 1.62 V and fs, -40 C, 1.98 V). The first and last rows start by .ic, and the latches and the booster's idle nodes have node sets.

## Whole-macro runs past their time-out on a slower machine
On the present machine a .ci/run on a clean clone ran seven whole-macro runs side by side with an array_rw run, and each took 25.5 to 38.6 minutes, against 11.8 to 16.3 in the earlier sign-off run. The Newton work is the same (45,380 iterations and 9,270 time points at tt against 45,275 and 9,228), so the machine is slower, not the circuit. One run (ss, -40 C, 1.98 V) ended without a result after about 40 minutes, with no error in its log and no out-of-memory kill, which matches the bench's 40-minute time-out and would fail the main row. The time-out is now 90 minutes. The run was stopped unfinished when the session ended, so the total sign-off time was not measured.

## First wake soon after power-up binned wrongly
No bench started from a supply ramp: top sets its integrators by .ic and every other bench starts from an operating point. After a 0.5 us ramp of every supply and reference with no initial condition, a wake 1 us later gave a typical die bin 10 at tt, 27 C, 1.8 V (109.5 nA) and at ss, -40 C, 1.62 V (37.9 nA), with the p-well 365 and 513 mV from the RBB level at ready, and ready rose after 6.63 us as usual. The long-channel mirror gates follow vdd up through their gate capacitance and come down only on the 100 nA reference and the iref/3 pre-bias: iref, the OTA bias and the p-well are within 5 mV of their operating points about 10 to 11 us after the ramp, and the replica's gate rep within 1 mV after 27.5 us at tt and 31.6 us at ss. The startup bench (extracted monitor and driver, signoff sim, 2026-12-24) was run with the wake at seven times after the ramp. The trip currents in the table are those that the window's ramps imply (the replica current at which the compared ramps would meet at the strobe, the replica ramp taken as proportional to its current); they are not thr's trips, but their change shows how far the thresholds move.

| wake after the ramp | tt: bin, lo and hi trips from the ramps | ss, -40 C, 1.62 V: bin, lo and hi trips from the ramps |
|---|---|---|
| 1 us | 10 (wrong), 14.4 and 33.4 nA | 10 (wrong), ramps below 6 mV |
| 5 us | 00, 81.4 and 439 nA | 01, 468 and 846 nA |
| 10 us | 00, 104 and 607 nA | 01, 635 and 1805 nA |
| 20 us | 00, 44.6 and 280 nA | 01, 243 and 912 nA |
| 30 us | 00, 41.9 and 265 nA | 01, 29.5 and 203 nA |
| 40 us | 00, 41.9 and 265 nA | 01, 29.2 and 201 nA |
| 80 us | 00, 42.0 and 264 nA | 01, 29.2 and 201 nA |

From 5 us on the typical die bins right only because it lies far from thresholds that have moved, by more than a factor of 20 at ss 10 us after the ramp. At 30 us the ss thresholds are still 1.0 % off their settled values, and at 40 us both points are within 0.3 %. No circuit change was made: the datasheet and the README state 40 us from the supplies and references being within range to the first wake, startup_first_wake holds that wake at tt and ss, and the wake at 1 us stays printed by the stretch row startup_early_wake and listed in signoff/pending. A restoring path for the mirror gates at power-up, or a least interval enforced by cal_seq, would remove the restriction.
