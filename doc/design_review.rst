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
