* snm replica: the replica's current on its mirror diode at the typical-die gate voltage

Vdd vdd 0 {vdd}

* replica and mirror as in the monitor
Bvg vg_src 0 V = vg_typ_a0 + vg_typ_a1*temper + vg_typ_a2*temper*temper
Rvg vg_src vgrep 10k
Rret vssrep ret 10k
Vret ret 0 0
Iref iref 0 100n
Rshunt iref 0 1G
Ven en_src 0 {vdd}
Ren en_src en_in 50
Xben en_in 0 0 vdd vdd en_rep sky130_fd_sc_hd__buf_2
Xrep rep vgrep vssrep en_rep vdd replica
* Mirror outputs are held at ground as in integrator reset.
Xmir rep iref iota 0 0 0 0 en_rep vdd 0 mirror
XMiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
op
let i_rep_na = i(vret)*1e9
echo "i_rep_na = $&i_rep_na"
echo "replica_done = 1"
.endc

.end
