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
