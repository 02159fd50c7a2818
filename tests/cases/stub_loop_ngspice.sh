#!/bin/sh
# Stand-in for ngspice in the tests of scripts/loop_start.tcl. The deck's
# transient alone ("write NAME_settle.raw") writes an ASCII raw file of two
# points; the whole deck prints how many nodesets it includes and a figure.
# STUB_CASE makes either run fall back, fail, stop or garble what it writes.
deck=$2
if [ ! -r "$deck" ]; then
    echo "stub: no deck $deck"
    exit 1
fi
grep -q '^\.include .*header' "$deck" || { echo "stub: the deck does not include the header"; exit 1; }
grep -q '^\.include .*cells' "$deck" || { echo "stub: the deck does not include the cells"; exit 1; }
raw=$(sed -n 's/^write \([a-z0-9_]*_settle\.raw\)$/\1/p' "$deck")
if [ -n "$raw" ]; then
    stop=$(sed -n 's/^tran \S* \(\S*\) \S* \S*$/\1/p' "$deck")
    [ -n "$stop" ] || { echo "stub: no transient with a start and largest step"; exit 1; }
    case "$STUB_CASE" in
        settlefallback)
            echo "Warning: source stepping failed"
            echo "Note: Transient op started"
            echo "Note: Transient op finished successfully" ;;
        settlestop)
            echo "doAnalyses: TRAN:  Timestep too small; time = 4.1e-06, timestep = 2.5e-20: trouble with node \"outp\""
            exit 1 ;;
    esac
    [ "$STUB_CASE" = short ] && stop=5e-06
    {
        printf 'Title: stub\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n'
        printf '\t0\ttime\ttime\n\t1\tv(x060.xamp.cmfb)\tvoltage\n\t2\tv(outp060)\tvoltage\n\t3\tvdd#branch\tcurrent\n'
        printf 'Values:\n 0\t9.49e-06\n\t0.5\n\t0.9\n\t-1.0e-05\n\n'
        printf ' 1\t%s\n\t2.75e-01\n' "$stop"
        [ "$STUB_CASE" = garbledraw ] && printf '\tn/a\n' || printf '\t6.01e-01\n'
        printf '\t-2.0e-05\n\n'
    } > "$raw"
    exit 0
fi
[ "$STUB_CASE" = none ] && { echo "no figures: the holders did not settle"; exit 0; }
start=$(sed -n 's/^\.include \(.*_nodeset\.inc\)$/\1/p' "$deck")
if [ -n "$start" ]; then
    echo "nodesets = $(grep -c '^\.nodeset ' "$start")"
    grep -q '^\.nodeset v(x060\.xamp\.cmfb)=2\.75e-01$' "$start" && echo "nodeset_cmfb = 1"
fi
case "$STUB_CASE" in
    fallback)
        echo "Warning: source stepping failed"
        echo "Note: Transient op started"
        echo "Note: Transient op finished successfully" ;;
    error)
        echo "Error: no such vector v(outp060)"
        exit 0 ;;
    nolog)
        rm -f "${deck%.sp}.log"
        exit 0 ;;
    garbled)
        echo "pm_deg = 8l.5"
        exit 0 ;;
esac
echo "pm_deg = 81.5"
exit 0
