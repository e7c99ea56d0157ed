#!/bin/sh
# stand-in for ngspice in tests/snm.test: prints the canned log of the deck it is given
# (SNM_CASE selects the cell log, SNM_REPLICA_NA the replica current)
deck=$(basename "$2" .sp)
case "$deck" in
    replica)
        grep -q "^\.include .*header" "$2" || { echo "Error: no header"; exit 1; }
        echo "i_rep_na = ${SNM_REPLICA_NA:-25.5}"
        echo "replica_done = 1" ;;
    cell)
        grep -q "^\.csparam i_rep_na=${SNM_REPLICA_NA:-25.5} vpw_offset_mv=${SIGNOFF_VPW_OFFSET_MV:-0}$" "$2" || { echo "Error: no replica current"; exit 1; }
        case "${SNM_CASE:-two}" in
            two) printf 'rsnm_mv_fbb = 401.2\nrsnm_mv_zbb = 420.7\nbias_mv = 250\nrsnm_mv = 401.2\ncell_done = 1\n' ;;
            error) printf 'Error: singular matrix\n' ;;
            cut) printf 'rsnm_mv_fbb = 401.2\n' ;;
            garbled) printf 'rsnm_mv_fbb = 401.2\nbias_mv = 250\nrsnm_mv = nan-ish\ncell_done = 1\n' ;;
        esac ;;
esac
