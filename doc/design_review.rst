Design review
=============

The plan was reviewed twice before the circuits were drawn up: once for ordinary operation,
mode changes and budgets, and once more for the sequencing and the benches. Every finding below
was worked as a concrete failing case and had a fix in the plan before the first circuit was
written. The table gives the case, its severity, the fix and the test or run that covers it,
with the result of that run so far. Figures are from the schematic. Runs named "signoff sim"
were made with ``signoff sim signoff/sram_abb.toml BENCH`` at the corner given; runs marked
"design run" were made with decks kept outside the project and have no project bench yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its result so far
   * - 1
     - A pfet_01v8 pair in the hi comparator sits below threshold at its 0.5 V trip point at
       ss, -40 C, 1.62 V, so its latch keeps a stale bin.
     - high
     - pfet_01v8_lvt input pair; the SR latches are cleared a cycle before the decision and the
       comparators evaluate for a whole cycle.
     - cmp bench, 2 mV overdrive: decision 13.3, 7.3 and 7.2 ns at 0.1, 0.5 and 0.6 V common
       mode at tt, and 15.3, 12.9 and 15.1 ns at ss, -40 C, 1.62 V, against 40 ns (signoff
       sim, tt and ss). thr at ss is in the corner runs of CI.
   * - 2
     - The body-bias follower runs out of tail headroom at the FBB input at ss, -40 C, 1.62 V.
     - high
     - PMOS pair with its n-well on its common source, in weak inversion; fallback to an lvt
       pair under a thick-oxide cascode if the tail keeps less than 0.1 V.
     - ota_dc sweep from -0.3 to +0.3 V: the least tail Vsd over -0.25 to +0.25 V is 617 mV
       at tt, 252 mV at ss, -40 C, 1.62 V and 209 mV at sf, -40 C, 1.62 V, so the thick-oxide
       pair stays and the fallback is not used (signoff sim). bbd_ac at the same points gives
       at least 74.4 deg of phase margin.
   * - 3
     - The threshold error budget adds to 29 to 31 %, because the 3C nodes see the same
       parasitic as the C nodes and kickback was not counted.
     - high
     - Each 3C node carries two more switch sets, six more mirror drains and a dummy comparator
       with both inputs on it, so the parasitic and the kickback scale 3:1.
     - thr: 0.09 % and 0.82 % at tt; at most 1.62 % and 1.57 % over tt, ss and ff at the four
       temperature and supply ends; at most 8.0 % and 3.4 % over 30 mismatch samples at tt
       (signoff sim).
   * - 4
     - The invalid bin was written as "comparators disagree", which is exactly a nominal die,
       so a typical die would read bin 11.
     - medium
     - The bin is defined by the pair (lo, hi): (1,0) nominal, (0,0) slow, (1,1) leaky and
       (0,1) invalid with ZBB, in rtl/cal_seq.sv.
     - top at tt reads bins 00, 01 and 10 for the typical, slow and leaky dies. The
       self-checking sequencer bench that drives all four pairs is not built yet (pending).
   * - 5
     - Retention assumed stopped clocks while the wake needs clk_cal running, and the sequencer
       in d_cosim draws no current.
     - medium
     - The wake latch opens a kit clock gate; retention current is measured with clk_cal
       running into the closed gate, and the current figures cover transistor-level cells only.
     - top at tt measures i_ret_ua over 0.38 us of retention with clk_cal running.
   * - 6
     - The replica mirror had no defined start, so settling from cold took 8 % of the budget.
     - medium
     - A diode-connected unit carrying iref/3 pre-biases the replica mirror gate.
     - thr prints the pre-bias current: 34.45 nA at tt, +3.4 % of I_LO. With the pre-bias
       forced 20 % high and low, the lo trip moved from 33.59 to 34.03 and 32.74 nA at ss,
       -40 C, 1.62 V (design run).
   * - 7
     - The CI time missed its aim, and a whole-macro run of 12 minutes had no support.
     - medium
     - The whole-macro bench keeps 0.5 us of retention and three wakes, timed at one corner
       before CI.
     - top on one thread: 19.2 minutes at tt and 20.0 minutes at ss, -40 C, 1.62 V, run side
       by side (signoff sim). The 10 minute aim is missed; the parse of 3,300 kit devices, the
       17,900 circuit equations and about 28,000 time steps set the time.
   * - 8
     - A 1 MOhm ladder behind vbbref's 10 kOhm source moves the FBB tap by 7.4 mV and draws
       more than 1 uA at its low-resistance corner.
     - low
     - Ladder of at least 2 MOhm at the low-resistance corner.
     - bbd_ac prints the tap error with the 10 kOhm source: at most 2.15 mV at tt and 3.37 mV
       over all 20 corner points; the ladder is 3.42 MOhm at tt and 2.93 MOhm at ff, -40 C
       (signoff sim).
   * - 9
     - The whole-macro run never exercised FBB or the 0.5 V step from FBB to RBB with data held.
     - medium
     - Three wakes in top (typical, slow, leaky) with a read-back after each; bbd_ac steps the
       code from FBB to RBB into the p-well load.
     - top at tt: the p-well sits at +0.248 V after the slow die's wake and at -0.251 V after
       the leaky die's, and every word reads back after both. bbd_ac steps the code from FBB
       to RBB: the p-well settles within 5 mV in 0.81 us at tt and at most 1.01 us over the
       20 corner points, against the 1.5 us of the apply step.
   * - 10
     - Writes issued from the first clk edge after ready are dropped by the synchroniser, so
       two words read wrong.
     - medium
     - The first access is taken on the third rising edge of clk after ready, as the port
       table states.
     - top issues a write on the first two edges after every wake; after the second and third
       wakes they target words 0 and 1 with inverted data, and both words still read back
       right at tt.
   * - 11
     - The bench's 1 GOhm shunt on iref raises both thresholds by 1.6 %.
     - low
     - Counted in the budget (26.1 % against 30 %).
     - thr prints both trip currents at every end, 1.98 V included.
   * - 12
     - ready stayed high for up to 300 ns after wake until the synchroniser saw it, so a
       system waiting for ready could start accessing on the old bias.
     - high
     - ready is the registered ready AND NOT (request XOR acknowledge), so it falls with the
       wake edge itself; the access synchroniser flops clear asynchronously when ready falls.
     - top requires ready low 20 ns after every wake as part of main_ok; at tt it is 0.5 uV.
       The check without any clk_cal edge belongs to the sequencer bench (pending).
   * - 13
     - After a long retention the replica mirror gate drifts to picoamp level, and the iref/3
       pre-bias cannot recharge it in the 200 ns sync step.
     - medium
     - The pre-bias switch is closed whenever en_rep is low, retention included.
     - thr starts every bisection step from the operating point of the idle state, not from
       the end of the step before.
   * - 14
     - The bench wrote one checkerboard into cells that the operating point left balanced,
       so a write that cannot flip a held bit would pass.
     - medium
     - top writes the inverse checkerboard to every word first, then the checkerboard, and
       reads back the second.
     - top at every corner; at tt all 16 words read back.
   * - 15
     - words_ok counted any 32 good reads of 48, so losing every word in the FBB to RBB step
       could still print 32.
     - medium
     - A word of the second sixteen counts only if it reads right after both the second and
       the third wake.
     - tests/top.test cases top-4 and top-5 (one and sixteen words lost after the third wake
       give 31 and 16).

Second round
------------

The plan was changed after the first cut: a two-wake whole-macro bench within a CPU budget for a
CI machine with two cores, the drawn monitor with its own configuration, the logic's current by a
bench of its own, and faults in both views of the monitor. The changed plan was reviewed again
against the specification, the locked limits and the first cut's files. Figures are from the
sign-off run on a clean clone (``.ci/run``) unless a row names another run; "extracted" means
that lmon_core was simulated as its extracted layout. The rows keep the review's own numbers,
prefixed R2 to set them apart from the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its result
   * - R2.12
     - The listed means cannot bring the whole-macro run to 6 minutes: about 13,300 time steps
       at 41 ms a step remain, so the sign-off would take about 246 CPU minutes.
     - high
     - The array starts in the inverse checkerboard by .ic, clk and data get 300 ps edges, and a
       profile of one run looks for the rest; the budget is 7 minutes a run and 210 CPU minutes
       in all, and a miss is recorded.
     - One run at ss, -40 C, 1.62 V before the sign-off took 13.5 CPU minutes with the bench
       changes, and 9.3 with reltol = 3e-3 and the extracted monitor (signoff sim, with other
       simulations running). The profile and the attempts that failed are in
       doc/failures.md. The 7 minute budget is missed. The whole ``.ci/run`` took
       202 CPU minutes (29.3 minutes on 8 cores), within the 210; the run
       before it took 254 (doc/failures.md).
   * - R2.13
     - A goal on the logic's current can never be evaluated, since signoff runs a bench only for
       the rows that name it.
     - medium
     - Two rows of the project's own on seq_power's figures, and goals on the sums.
     - Not built yet: seq_power comes with the model and the sequencer benches, and is listed
       in signoff/pending with them.
   * - R2.14
     - With lmon_core's layout key a slip in a monitor schematic alone reaches no figure.
     - medium
     - The layout fault is a slip in the layout scripts alone, caught by lvs; the monitor's
       circuit fault is made in both views with a build step that redraws the block.
     - tests/faults/intcap_unit_on_ref3.patch straps one 3C unit of the replica side to the
       reference 3C bus; signoff/lmon_core.toml lists it and lvs catches it (faults check passed).
       The two-view circuit fault comes with the model (pending).
   * - R2.15
     - A trip taken from the zero of the ramp difference leaves out comparator offset and
       kickback.
     - medium
     - thr interpolates the zero from two transients and bisects the comparator's own decision
       over +-5 % of it, moving the range when the trip lies outside.
     - thr at every corner and sample on the extracted monitor (worst 4.10 % on the lo threshold at tt, -40 C,
       1.62 V, 2.27 % on the hi one at ss, 85 C, 1.98 V, 8.36 % and 3.92 % over the 30
       samples). Against the
       first cut's 10-step bisection, both with N_SETTLE = 15 on the extracted monitor, the
       trips are 33.96 and 296.94 nA against 33.97 and 295.56 nA at tt, and 34.58 and 295.73
       nA against 34.04 and 296.07 nA at ss, -40 C, 1.62 V (signoff sim of both decks, from a
       configuration outside the project). The search takes 12 to 17 transients against 21. On
       the extracted monitor the decision lies 4 to 20 % below the interpolated zero on the lo
       side (doc/crossings.md), so the range moves in most runs; the source of that systematic
       shift has not been isolated.
   * - R2.16
     - bbd_ac biased the OTA from an ideal 2 uA source.
     - low
     - The OTA is biased through the monitor's x20 mirror from the 100 nA reference, and
       bbd_ac prints iota_ua.
     - bbd_ac at all 20 points: iota_ua 2.01 to 2.33 uA, least phase margin 74.7 deg at ff, 85 C, 1.62 V (81.3 deg at tt,
       27 C, 1.8 V). The held cells are now checked after every operating point as well; the
       checks found the array balanced at several points and led to the repair in
       doc/failures.md.
   * - R2.17
     - With two wakes the 0.5 V p-well step with data held runs only where the first bin is FBB
       or RBB.
     - medium
     - Second-wake dies a factor of 100 from typical; bbd_ac checks that the checkerboard cells
       nearest and farthest from the well contact hold their data across the FBB-to-RBB step.
     - bias_step_holds_data, a row of the project's own on bbd_ac.held_ok, holds at all 20
       points (every point, after the repair of its operating points). In top the second die is leaky after FBB or ZBB and slow after RBB,
       and its bin was right at every corner (0.5 V steps at ss, -40 C, 1.62 V and fs from
       FBB to RBB and at ff, -40 C, 1.98 V and sf from RBB to FBB; 0.25 V steps at the other
       eleven points).

Third and fourth rounds
-----------------------

With both configurations signed off, the landed netlists, logs, benches, model and flow were read
once more (third round), and then the plan for the drawn array and driver and for the
delay-monitor variant (fourth round). The rows below are the findings of those rounds that bear on
the drawn macro, prefixed R3 and R4 with the review's own numbers. "signoff sim" runs used
``signoff sim signoff/sram_abb.toml BENCH`` at the point given, on the extracted lmon_core;
"debug deck" runs are copies of a signoff run deck with changed saves or options, run outside the
project with the same kit files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its result
   * - R3.18
     - At ss, 85 C, 1.62 V the whole macro binned a 32.1 nA die nominal while thr put the lo
       trip at 34.03 nA; the macro's ramps ended the window with rep1 3.3 mV above ref3 and
       thr's 8.7 mV below it.
     - medium
     - Two differences between the benches were found, both in top. (1) At the operating
       point the sequencer's d_cosim outputs are still 0, so int_rst was low and the four
       integrators sat at vdd; the reset 1.5 ns later discharged them and pulled the mirror
       gates iref and rep down by 70 mV, and at the first window they were still 18 and 28 mV
       short and rising. top now starts the integrators at 0 V by .ic, as the sequencer's reset
       holds them. (2) Device bypass held the mirror outputs at stale currents and slowed
       every ramp by 7 %; top now runs without it. thr's stimulus needed no change.
     - Debug decks of top's first wake at ss, 85 C, 1.62 V against thr's first transient at
       the same die (32.0 nA): end-of-window rep1 - ref3 of +5.1 mV as landed, -7.6 mV with
       the .ic, -8.22 mV with the .ic and default tolerances, -8.24 mV with the .ic and no
       bypass, against -8.24 mV in thr. The run without bypass took 323 s for the first 7 us
       against 305 s with it. Then, on the redrawn monitor (R3.20), thr puts the lo trip at
       31.62 nA there, and top with its first die at 0.970 and 1.030 times that (dvg_first,
       30.68 and 32.58 nA) bins them slow (FBB) and nominal, each by its side; its
       end-of-window rep1 - ref3 differs from thr's interpolated one by 0.04 and 0.02 mV, or
       0.05 and 0.03 % of the replica current (signoff sim of both benches). In the sign-off
       run the corner's own typical die (32.11 nA, 1.5 % above that trip) bins nominal.
   * - R3.19
     - thr's two interpolation points both lay above I_LO, and the lo ramp difference is
       concave in the replica current, so the interpolated zero landed 4 to 20 % from the
       decision, the figure lo_decision_shift_pct measured the search, and the search took 17
       to 19 transients.
     - low
     - thr brackets the ramp zero with one point on each side, less than 15 % apart, and a
       decision low and high, then halves the decision's bracket to 0.65 %. The figure is
       renamed lo_cmp_shift_pct (and hi_): the comparator's decision against the ramp zero.
       thr prints the points it took for each threshold.
     - On the landed monitor (signoff sim): at tt, 27 C, 1.8 V the trips moved from 33.79 and
       300.75 nA to 33.66 and 302.10 nA (-0.38 and +0.45 %) and the transients from 17 to 14;
       at ff, 85 C, 1.98 V the hi trip moved from 300.99 to 300.91 nA and the transients from
       23 to 16, but the lo trip from 32.15 to 33.25 nA. There the comparator's decision is not
       monotonic in the replica current over 32.5 to 33.4 nA (a debug deck of the same run:
       high at 32.55, low at 32.92, high at 33.35 nA), so the two searches, which probe
       different currents, stop on different sides of that band, and the lo trip there is
       defined to about 1.5 %. On the redrawn monitor thr takes 15 transients at tt and at ss,
       85 C, 1.62 V and 17 at ff, 85 C, 1.98 V with high passives.
   * - R3.20
     - Extracted couplings that the schematic lacks: the replica's source strap 18.7 fF onto
       the mirror gate rep, cmp_en 8.48 fF onto ref1, int_rst 4.26 fF onto rep1 against
       2.45 fF onto ref3, the integrating tracks side by side at about 16 fF.
     - medium
     - The channel in layout/lmon_core.tcl carries a vss track on each side of every
       integrating node and of rep; int_rst leaves the capacitor array at its left end, clear
       of the node buses, with vss lines on metal1 beside the reset line and on metal2 over
       it; the replica's drains go up to the rep bus on metal2, each source column has a vssrep
       line on metal2 above it, and the unit devices carry no metal1 over their drains.
     - Extracted lmon_core, before and after: int_rst onto rep1, rep3, ref3, ref1 4.26, 1.68,
       2.45, 0.31 fF became 0.25, 0.76, 0.80, 0.25 fF (3.0 and 3.2 to 1); cmp_en 0.53, 1.19,
       1.98, 8.48 fF became 0.47, 1.10, 0.97, 0.33 fF; hi onto rep 4.11 fF became 0.002 fF;
       rep1 to rep3 16.3 fF became 9.8 fF (the rest inside the mirror and the capacitor array);
       the source strap onto rep 18.7 fF became 10.2 fF, most of it now inside the unit devices
       (their contacts and local interconnect). thr's settle_err_pct went from 6.6 to 5.7 % at
       tt and from 11.9 to 6.0 % at ff, 85 C, 1.98 V with high passives, still above the 2 %
       budget: the pre-bias holds rep 4 % below I_LO (prebias_err_pct -4.0 % at tt) and the
       source node still discharges through the replica when the footer turns on. With the
       int_rst kick balanced the lo trip fell from 33.66 to 32.01 nA at tt and is 28.64 nA
       (14.1 %) at ff, 85 C, 1.98 V with high passives, because the comparator's own decision
       shift (lo_cmp_shift_pct -5.4 and -14.1 %) is no longer offset by the kick. Every trip
       stays within the 30 % rows; budget_mirror_settling and budget_cmp_kickback stay in
       signoff/pending with these figures.
   * - R3.21
     - The sweep's headline share was a property of its die spread: with ss and ff at 3 sigma,
       21 of 10,000 dies lay beyond a threshold and both corner dies binned nominal at 27 C.
     - medium
     - make sweep places 400 dies evenly in log current within 30 % of each threshold at every
       condition, each with its own mismatch draw, and tables the misbin share against the
       distance from each threshold; it also runs the ss and ff dies without mismatch at each
       condition and states their bins.
     - make sweep (doc/sweep.md, model on the redrawn monitor): 1 of 10,000 spread dies
       misbinned (5 of 10,000 before). Near the thresholds, over the five conditions, the share
       is 72.6 % for lo dies 0 to 2 % below I_LO and 8.6 % for those 0 to 2 % above it, 33.3 %
       at 2 to 5 % below, 5.8 % at 5 to 10 % below and none further out; for hi 91.5 %, 36.5 %
       and 0.8 % at 0 to 2, 2 to 5 and 5 to 10 % below I_HI and none above it. Both thresholds
       trip below their design current (the model's lo trip 32.2 to 32.8 nA, hi 292 nA), which
       is what the misbins just below them show. The ss die (27 to 60 nA) bins slow only at
       -40 C, 1.62 V and nominal at the other four conditions; the ff die (151 to 287 nA)
       bins nominal at all five.
   * - R3.22
     - The sweep's mismatch sigmas were below the project's own transistor figures (40 and 24
       schematic samples), and the model left out mirror settling and tripped low where it
       misbinned.
     - medium
     - The mismatch decks run 100 replica and mirror pairs and 100 comparator pairs on the
       replica, mirror and comparator extracted from the drawn monitor, in decks of 20 with
       seeds 1 to 5 (one deck of 100 took 13 GB). No settling term was added: the model bench
       takes its comparator offsets in the load of the core at each condition, and its trips
       were compared with thr's at every condition of the sweep.
     - make sweep: gain sigmas 1.657, 0.826, 1.141 and 1.122 % against 1.532, 0.724, 1.019 and
       1.009 % before, comparator offsets 2.186 and 1.692 mV against 1.806 and 1.688 mV. The
       model's trips lie within 0.69 to 1.72 % of the transistors' at four conditions and
       4.26 % at tt, 85 C, 1.98 V (model 32.24 nA against 30.92 nA on lo), so the 2 % aim is
       missed there and stays in signoff/pending; the locked 10 % row holds. The gap is where
       the comparator's decision shift is largest, which a static offset in the core's load
       does not carry.
   * - R4.27
     - bbd_ac stepped only from FBB to RBB, where the OTA's second stage sinks the well
       current, never the slow sourcing direction.
     - medium
     - bbd_ac steps from FBB to RBB and then from RBB to FBB into the same load, each with
       its settling time, its error at the end of the apply step and the held-data check of
       the first and last rows; t_settle_us, vpw_apply_err_mv and held_ok are the worse of the
       two.
     - bbd_ac on the schematic driver at tt, 27 C, 1.8 V (signoff sim): 0.764 us down and
       0.736 us up. On the extracted driver in the sign-off run, at all 20 points: down 0.56
       to 0.98 us, within N_BIAS (1.1 us), ending the apply step within 1.4 mV; up 0.73 to
       1.40 us (ss, 85 C, 1.62 V), beyond N_BIAS at 9 points, ending the apply step up to
       22.4 mV short (fs, 85 C, 1.62 V), and within 25 mV after at most 1.06 us. The data are
       held through both steps at every point (bias_step_holds_data). The slow sourcing step
       is listed in signoff/pending and doc/failures.md.

Fifth round
-----------

With the three drawn blocks extracted in the macro, the landed netlists, benches, sequencer,
layout scripts and pending list were read again, and whole-macro runs were made at points that
no configuration runs. The rows below are the findings of that round that this design answers,
prefixed R5 with the review's own numbers. "Before" figures come from the design as it stood
when the round was held, "after" figures from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its result
   * - R5.29
     - A wake cut off the access in flight. ready fell with wake, and rdy cleared ctrl's ce
       flop asynchronously, which gates wlen and wen, so a wake during a write pulse truncated
       it, and a bit caught while flipping could end neither old nor new.
     - medium
     - Only the two synchroniser flops clear when rdy falls. ce is gated by the synchronised
       ready before a plain flop, so an access captured before the wake keeps its wordline and
       write pulses to the fall of clk, and none is captured while ready is low. ctrl was
       redrawn with the plain flop; the array's lvs matches.
     - Before: no bench ran a wake during an access. After: array_rw wake trials on the
       extracted array (make wake-access, doc/wake_access.md), rdy falling from 2.0 ns before
       to 8.5 ns after the write's clock edge in 0.1 ns steps, 106 trials at each corner. At
       tt, 27 C, 1.8 V 18 read back old and 88 new; at ss, -40 C, 1.62 V 15 old and 91 new;
       none neither, and every write taken kept its whole pulse (wen 4.83 to 4.90 ns at tt,
       4.53 to 4.75 ns at ss).
   * - R5.30
     - read_snm was judged at tt alone and under ZBB alone, because the row named no corners
       and snm's mismatch samples ran at the typical corner only. FBB and RBB were never
       judged under mismatch.
     - high
     - The locked row names tt, ss, ff, sf and fs, with 30 samples at each temperature and
       supply end. snm runs as two decks a sample (benches/snm.tcl): the replica's operating
       point selects the biases, and the bitcell's butterflies are then swept under each bias
       within 30 % of its range, keeping the lowest margin. The replica's 65 devices had made
       five sixths of every sweep point, so 600 samples now cost about 15 CPU minutes.
     - Before: 316.6 mV mean less 3 sigma at tt, 85 C, 1.62 V, ZBB, 30 samples, the only
       point judged. After (signoff sim snm at all 20 points, 30 samples each, schematic
       bitcell): at least 230.4 mV (sf, 85 C, 1.62 V, ZBB), every point met; FBB judged at
       ss and fs, RBB at ff and sf (the datasheet gives the bias at each point).
   * - R5.32
     - The driver's second stage sourced only its 3 uA class-A current, so the RBB-to-FBB step
       slewed at about 0.6 V/us. The whole macro at fs, 85 C, 1.62 V with a leaky die and then
       a slow one overshot to +295 mV and was 43.3 mV from its level when ready rose
       (main_ok 0), while bbd_ac at that point reported the step 22.4 mV short: the bench did
       not start from the macro's state.
     - high
     - A slew booster beside the Miller OTA: a second, small input pair whose sides each sink
       0.5 uA before their diodes conduct, so it carries nothing near balance and, beyond
       about 30 mV of error, moves the first stage's output so that the second stage pushes up
       to about 30 uA into the well or pulls it out. bbd_ac runs a calibration before each
       step, with the whole monitor in the deck, so that the code changes as APPLY resets the
       integrators, and it prints the overshoot beside the error at the end of the apply
       step. N_BIAS stays 11. Rows of the project's own hold bbd_ac.vpw_apply_err_mv to 5 mV
       at all 20 points and the whole macro with the leaky die first to main_ok 1.
     - Before: top at fs, 85 C, 1.62 V, first_die = 1 (signoff sim, extracted blocks) 43.28 mV
       from the level at ready, main_ok 0. After: the same run 1.08 mV at ready (1.71 mV at
       the first wake), main_ok 1; bbd_ac (signoff sim, extracted driver) 0.56 to 3.10 mV at
       the end of the apply step at the points run while the booster was designed, phase
       margin at least 64.8 deg. The overshoot is still up to 34.9 mV (fs, -40 C, 1.62 V),
       against 5 mV, and stays in signoff/pending with the attempts in doc/failures.md.
       make crossings was not rerun on the redrawn driver.
   * - R5.33
     - The checkerboard at 100 MHz moved the p-well by -82 to +57 mV from its level in five
       whole-macro runs, and no bench printed it.
     - medium
     - top prints the p-well's largest excursion over each wake's accesses
       (vpw_excursion_mv). No decoupling that kept the phase margin and the step time was
       found, so the far ends were checked instead: snm and array_rw take a p-well offset
       (vpw_offset_mv and vpw_offset) and were run at the worst corners with the well moved
       by -85 and +60 mV.
     - Before: -61.0 to +41.0 mV (top at fs, 85 C, 1.62 V, first_die = 1, extracted blocks).
       After: -60.1 to +39.8 mV in the same run with the booster, listed in signoff/pending.
       snm at sf, 85 C, 1.62 V, 30 samples (signoff sim, schematic bitcell): 236.1 mV with
       the well 85 mV low and 225.7 mV with it 60 mV high, against 230.4 mV at its level and
       120 mV required.
   * - R5.28, power-up
     - A wake 1 us after a fast supply ramp binned a typical die leaky: the mirror gates need
       about 30 us to come down.
     - medium
     - The datasheet states 40 us to the first wake.
     - startup at tt and ss; the 1 us wake is printed failing.
   * - R5.32, documents
     - The phase margin and current rows still gave the run before the slew booster (71.7 deg,
       7.84 and 9.17 uA).
     - low
     - Both tables give the sign-off run of 2026-12-24.
     - .ci/run, 2026-12-24: 64.6 deg, 8.64 and 9.96 uA.
