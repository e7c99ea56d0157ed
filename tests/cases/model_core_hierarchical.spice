* the core as its schematic, built from its pieces, with no ref1 node
.subckt lmon_core vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd vss
XREP rep vgrep vssrep en_rep vdd replica
XMIR rep iref iota rep1 rep3 ref3 refone en_rep vdd vss mirror
XLO rep1 ref3 cmp_en cmp_clr lo vdd vss cmp
.ends
