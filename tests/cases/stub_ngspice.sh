#!/bin/sh
# Stand-in for ngspice in the tests of scripts/channel_tran.tcl. It is called
# as "stub_ngspice.sh -b DECK" and answers as STUB_CASE says. The deck's
# setting line ("* setting of this run: fast" or "retry") names its run, a
# deck without one is the tight run, and each prints its own figure
# (fast_figure = 1, retry_figure = 3, tight_figure = 2), or may stop, fail
# or write its record.
deck=$2
if [ ! -r "$deck" ]; then
    echo "stub: no deck $deck"
    exit 1
fi
setting=$(sed -n 's/^\* setting of this run: \(.*\)$/\1/p' "$deck")
[ -n "$setting" ] || setting=tight
grep -q '^\.include .*header' "$deck" || { echo "stub: the deck does not include the header"; exit 1; }
grep -q '^\.include .*cells' "$deck" || { echo "stub: the deck does not include the cells"; exit 1; }
case "$STUB_CASE:$setting" in
    stop:fast|stoptwice:fast|stoptwice:retry|stopall:*)
        echo "doAnalyses: TRAN:  Timestep too small; time = 1.5e-05, timestep = 2.5e-20: cause unrecorded."
        echo "tran simulation(s) aborted"
        echo "test: transient stopped at 1.5E-05 s"
        exit 1 ;;
    error:fast)
        echo "Error on line 12: unknown subcircuit"
        exit 1 ;;
    quiet:fast)
        echo "Error: no such vector v(x)"
        exit 0 ;;
    fallback:fast)
        echo "Note: Transient op started"
        echo "Note: Transient op finished successfully"
        echo "fast_figure = 1"
        exit 0 ;;
    nologic:fast)
        echo "Instance: aprodtest   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."
        echo "fast_figure = 1"
        exit 0 ;;
esac
case $setting in
    fast) echo "fast_figure = 1" ;;
    retry) echo "retry_figure = 3" ;;
    *) echo "tight_figure = 2" ;;
esac
echo "measured  =  3.5e-04 from= 2.0e-05 to= 5.6e-04"
[ "$STUB_CASE" = norecord ] || echo "1.0e-9 0.6 1.0e-9 0.2" > record.txt
exit 0
