#!/bin/sh
# Stand-in for ngspice in the tests of scripts/preamp_start.tcl and the
# settled start of scripts/channel_tran.tcl. A settling deck ("write
# settleN.raw") stops, fails or writes an ASCII raw file as STUB_CASE says; any
# other deck prints the start levels that it includes and a figure.
deck=$2
if [ ! -r "$deck" ]; then
    echo "stub: no deck $deck"
    exit 1
fi
raw=$(sed -n 's/^write \(settle[0-9]*\.raw\)$/\1/p' "$deck")
if [ -n "$raw" ]; then
    grep -q '^tran .* uic$' "$deck" || { echo "stub: the settling transient does not start from zero"; exit 1; }
    case "$STUB_CASE:$raw" in
        stoponce:settle1.raw|stopall:*)
            echo "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05, timestep = 2.5e-15: trouble with node \"vcm\""
            exit 1 ;;
    esac
    last=1.0
    [ "$STUB_CASE" = short ] && last=0.5
    {
        printf 'Title: stub\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 5\nNo. Points: 2\nVariables:\n'
        printf '\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n\t2\tv(xdut.x)\tvoltage\n'
        printf '\t3\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage\n\t4\tvsup#branch\tcurrent\n'
        printf 'Values:\n 0\t0.000000e+00\n\t0.0\n\t0.0\n\t0.0\n\t0.0\n\n'
        printf ' 1\t%s\n\t6.015e-01\n\t3.125e-01\n\t1.0e-01\n\t-2.0e-05\n' "$last"
        [ "$STUB_CASE" = garbled ] || printf '\n'
        [ "$STUB_CASE" = garbled ] && printf ' 2\t1.0\n\t0.6\n'
    } > "$raw"
    exit 0
fi
start=$(sed -n 's/^\.include \(.*start\.inc\)$/\1/p' "$deck")
if [ -n "$start" ]; then
    echo "start_lines = $(grep -c '^\.\(nodeset\|ic\) ' "$start")"
    grep -q '^\.nodeset v(xdut\.x)=3\.125e-01$' "$start" && echo "nodeset_x = 1"
    grep -q '^\.ic v(xdut\.xpre\.x)=3\.125e-01$' "$start" && echo "ic_x = 1"
fi
[ "$STUB_CASE" = deckfallback ] && echo "Note: Transient op started"
[ "$STUB_CASE" = deckerror ] && { echo "Error on line 3: unknown model"; exit 1; }
[ "$STUB_CASE" = deckstop ] && { echo "doAnalyses: TRAN:  Timestep too small; time = 1.05e-04, timestep = 6.25e-20: trouble with node \"vdd\""; exit 1; }
echo "gain_db = 46.0"
exit 0
