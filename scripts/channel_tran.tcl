# Whole-channel transient for signoff, with retries after a stop
#
# At a loose setting a long step into a fast edge can give a Newton iterate at which
# the kit's PSP model takes the logarithm of a negative number. ngspice then retries
# every smaller step from that NaN, and the run stops with "timestep too small".
# Where and whether that happens depends on the exact step sequence, so after a stop
# the deck runs once more at a slightly tighter setting, and only after a second stop
# at the header's setting. The figures of the first run that reaches its end stand.
source [file join [file dirname [info script]] spice_lib.tcl]
set spice::tool channel_tran

# Options
# The fast setting gives back the trtol of 7 that XSPICE cuts to 1 once the
# logic's A devices are in the circuit (doc/ci_time.rst).
# With -settle, the preamp nets under -from start as .ic from a settling
# transient of that deck's circuit, renamed to under -to.
array set option {-deck "" -fast "method=gear reltol=1e-4 xtrtol=7" -retry "method=gear reltol=1e-4 xtrtol=5" -settle "" -from "" -to "" -post "" -ngspice ngspice}
spice::options option $argv
if {$option(-deck) eq ""} {
    spice::fail "no -deck given"
}
foreach name {fast retry} {
    if {$option(-$name) eq ""} {
        spice::fail "the $name setting is empty"
    }
    if {![spice::setting_ok $option(-$name)]} {
        spice::fail "the $name setting '$option(-$name)' is not a list of ngspice options"
    }
}
lassign [spice::prepare $option(-ngspice)] folder header netlist
set start ""
if {$option(-settle) ne ""} {
    if {$option(-from) eq ""} {
        spice::fail "a settled start needs -from, the nets that it holds"
    }
    spice::settled_start $folder $header $netlist $option(-settle) ic $option(-from) $option(-to)
    set start ".include [file join $folder start.inc]\n"
}
lassign [spice::read_deck $option(-deck)] title circuit control

# One run of the deck at a setting after the header's
proc run_at {name setting} {
    global title header netlist circuit control folder start
    set text "$title\n.include $header\n.include $netlist\n$start"
    if {$setting ne ""} {
        append text "* setting of this run: $name\n.option $setting\n"
    }
    append text "$circuit$control\n"
    return [spice::run $folder $name $text]
}

lassign [run_at fast $option(-fast)] verdict output
if {$verdict eq "stopped"} {
    puts "channel_tran: the run at the fast setting ($option(-fast)) stopped at $output s, before its end (fast.log); the deck runs again at $option(-retry)"
    lassign [run_at retry $option(-retry)] verdict output
    if {$verdict eq "stopped"} {
        puts "channel_tran: the run at $option(-retry) stopped at $output s as well (retry.log); the deck runs again at the header's setting"
        lassign [run_at tight ""] verdict output
        if {$verdict ne "ok"} {
            spice::fail "the run at the header's setting also failed: $output"
        }
        puts "channel_tran: figures from the run at the header's setting (tight.log)"
    } elseif {$verdict eq "ok"} {
        puts "channel_tran: figures from the run at $option(-retry), retry.log"
    } else {
        spice::fail "the run at $option(-retry) failed: $output"
    }
} elseif {$verdict eq "ok"} {
    puts "channel_tran: figures from the run at the fast setting ($option(-fast)), fast.log"
} else {
    spice::fail "the run at the fast setting failed: $output"
}

if {[spice::fell_back $output]} {
    spice::fail "the operating point at the start fell back to a transient one"
}
spice::print_figures $output
spice::run_post $option(-post)
