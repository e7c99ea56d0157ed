* leakage monitor core: replica, mirrors, integrators and the two comparators

.subckt lmon_core vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd vss

XREP rep vgrep vssrep en_rep vdd replica
XMIR rep iref iota rep1 rep3 ref3 ref1 en_rep vdd vss mirror
XCAP rep1 rep3 ref3 ref1 int_rst vss intcap

* lo: rep on C against ref on 3C, hi: rep on 3C against ref on C
XLO rep1 ref3 cmp_en cmp_clr lo vdd vss cmp
XHI rep3 ref1 cmp_en cmp_clr hi vdd vss cmp

* Each 3C node carries a third comparator with both inputs on it. Its two input devices
* take the same kickback charge as the real ones, so the step on every node is the same.
XDR rep3 rep3 cmp_en cmp_clr dum_r vdd vss cmp
XDF ref3 ref3 cmp_en cmp_clr dum_f vdd vss cmp

.ends
