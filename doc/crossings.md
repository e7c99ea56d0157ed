# Crossings

The corner runs of the sign-off put ss with -40 C, 1.62 V and high resistance and capacitance, ff with 85 C, 1.98 V and low resistance and capacitance, and the two skewed corners at their own ends. The ranges of the specification also allow the crossings below, where a slow device meets fast passives, a fast device meets a low supply, and so on. Each block's shortest bench was run once at each of them, outside CI, on the schematic except for lmon_core, which thr simulates as the extracted layout. The points are the corners of benches/crossings.toml:

The tables below were run before the monitor's strap channel was redrawn and before the array and the body-bias driver were drawn; `make crossings` has not been run since. Two crossings were run on the redrawn monitor alone (thr, design review R3.20): at ff, 85 C, 1.98 V with high passives the lo trip is 28.64 nA (14.1 %) and the hi trip 294.3 nA (1.9 %), with the replica mirror 6.0 % from its final current at the start of the window.

| point | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| sf_cold_low | sf | 1.62 V | -40 C | typical |
| fs_hot_low | fs | 1.62 V | 85 C | typical |

Every run was made with `signoff sim benches/crossings.toml BENCH --corner POINT --samples 0`, and `make crossings` repeats them all (logs in build/crossings). cmp and ota_dc had already been run at ss_cold_low for the first cut, and were run there again.

## Results

| bench | point | figures | budget | result |
|---|---|---|---|---|
| cmp | ss_cold_low | decision 15.3 ns at 0.1 V, 12.9 ns at 0.5 V, 15.1 ns at 0.6 V common mode; kickback up to 2.2 mV | 40 ns; kickback 1 % of the lo swing (1.5 mV) | decision met, kickback missed |
| cmp | ff_hot_low | 17.4, 8.1 and 7.6 ns; kickback up to 4.3 mV | as above | decision met, kickback missed |
| cmp | ss_rc_low | 15.1, 12.9 and 15.2 ns; kickback up to 2.7 mV | as above | decision met, kickback missed |
| cmp | ff_rc_high | 11.9, 5.3 and 4.8 ns; kickback up to 5.3 mV | as above | decision met, kickback missed |
| ota_dc | ss_cold_low | 252 mV across the tail, follower error 0.09 mV | at least 100 mV, 5 mV | met |
| ota_dc | ff_hot_low | 606 mV, 0.17 mV | as above | met |
| ota_dc | ss_rc_low | 252 mV, 0.09 mV | as above | met |
| ota_dc | ff_rc_high | 964 mV, 0.16 mV | as above | met |
| thr | ss_cold_low | I_LO 34.26 nA (2.8 %), I_HI 300.2 nA (0.05 %); mirror settling 3.1 % | 30 %; settling 2 % | thresholds met, settling missed |
| thr | ff_hot_low | 33.72 nA (1.2 %), 300.2 nA (0.08 %); settling 6.5 % | as above | thresholds met, settling missed |
| thr | ss_rc_low | 34.91 nA (4.7 %), 297.5 nA (0.8 %); settling 2.7 % | as above | thresholds met, settling missed |
| thr | ff_rc_high | 31.87 nA (4.4 %), 302.0 nA (0.7 %); settling 11.9 % | as above | thresholds met, settling missed |
| bbd_ac | ss_cold_low | phase margin 90.7 deg, tap error 2.0 mV, checkerboard held, p-well 1.1 mV from its level after 10 cycles | 60 deg, 5 mV, held, 5 mV | met |
| bbd_ac | ff_hot_low | 74.7 deg, 3.2 mV, held, 0.07 mV | as above | met |
| bbd_ac | ss_rc_low | 82.2 deg, 2.7 mV, held, 0.01 mV | as above | met after a bench repair (below) |
| bbd_ac | ff_rc_high | 86.3 deg, 2.7 mV, held, 3.6 mV | as above | met |
| snm | ss_cold_low | 405.5 mV under FBB, one cell without mismatch | 120 mV at mean less 3 sigma | met |
| snm | ff_hot_low | 348.5 mV under ZBB | as above | met |
| snm | ss_rc_low | 405.5 mV under FBB | as above | met |
| snm | ff_rc_high | 384.7 mV under ZBB | as above | met |
| snm | sf_cold_low | 347.9 mV under RBB | as above | met |
| snm | fs_hot_low | 410.7 mV under FBB | as above | met |
| array_rw | ss_cold_low | 48 of 48 words, wordline 1.48 ns from clk, flip 0.26 ns | every word; wordline 1.5 ns; flip 2 ns | met |
| array_rw | ff_hot_low | 48 of 48, 0.92 ns, 0.15 ns | as above | met |
| array_rw | ss_rc_low | 48 of 48, 1.48 ns, 0.26 ns | as above | met |
| array_rw | ff_rc_high | 48 of 48, 0.70 ns, 0.10 ns | as above | met |
| array_rw | sf_cold_low | 48 of 48, 1.24 ns, 0.19 ns | as above | met |
| array_rw | fs_hot_low | 48 of 48, 1.06 ns, 0.20 ns | as above | met |

The snm figures here are of one cell without mismatch, so they show that the bias choice and the read margin hold at these points, not the mean less three sigma that the read_snm row judges over 30 samples.

## What the misses mean

The comparator's kickback (the change of inp - inm from the end of the clear cycle to the decision, at 2 mV overdrive) already exceeded its 1 % budget at ss, -40 C, 1.62 V in the first cut (2.2 mV at 0.1 V common mode), and reaches 5.3 mV at ff with high passives. It is part of what thr measures, since thr bisects the comparator's own decision on the loaded integrating nodes: at the same point both thresholds trip within 4.4 %.

The mirror settling budget of 2 % is missed at every crossing on the extracted monitor, and most at ff with high passives (11.9 %), where the replica's source node carries the most charge into rep when the footer turns on (see doc/failures.md). The trip currents at that point are within 4.4 % and 0.7 %.

At ss_rc_low the first run of bbd_ac stopped because its array load had lost the checkerboard in the operating point. That was the bench, not the driver: gmin stepping starts from a balanced array. The bench now turns gmin and source stepping off in favour of ngspice's transient operating point and checks the cells after every operating point (doc/failures.md). The four bbd_ac rows above are from that bench, with the apply step at 10 cycles as at the time of the runs.

The array_rw rows above are from the runs with the shorter address settle delay in ctrl (clkdlybuf4s25_1). With the first cut's clkdlybuf4s50_1 the wordline came 1.75 ns after clk at ss, -40 C, 1.62 V and 1.57 ns at sf, against the 1.5 ns budget (doc/failures.md).

These are block budgets, not rows of the specification, and each of the rows that they serve (threshold_low_error, threshold_high_error) holds at the same points. They are listed in signoff/pending so that they are printed with every run.
