#!/bin/sh
# Stand-in for ngspice in the tests of scripts/clockgen_speed.tcl. The old deck
# burns twice the CPU time of the new one, and each reports its time points.
case "$2" in
    old.sp) loops=20000000; points=1000 ;;
    new.sp) loops=10000000; points=800 ;;
    *) echo "stub: unknown deck $2"; exit 1 ;;
esac
grep -q '^\.subckt clockgen' "$(sed -n 's/^\.include \(.*cells\.spice\)$/\1/p' "$2")" || { echo "stub: no clockgen in the cells"; exit 1; }
if [ "$STUB_CASE" = stop ] && [ "$2" = new.sp ]; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-20: cause unrecorded."
    exit 1
fi
awk -v n=$loops 'BEGIN { for (i = 0; i < n; i++) s += i }'
[ "$STUB_CASE" = nopoints ] || echo "Accepted timepoints = $points"
exit 0
