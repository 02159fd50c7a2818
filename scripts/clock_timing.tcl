# Clock generator timing: non-overlap of the two phases and the advance of p1e
source [file join [file dirname [info script]] measure.tcl]

set path [measure::run_file clock.txt]
set names {p1 p1b p1e p1eb p2 p2b}
lassign [measure::read_wrdata $path [llength $names]] time {*}$names
set half [expr {[measure::env_number SIGNOFF_VDD] / 2.0}]

# Gate polarity
# A transmission gate conducts while its NMOS gate is above vdd/2 or its PMOS
# gate below it, so each switch is on from the first of its two gates.
array set active {p1 high p1b low p1e high p1eb low p2 high p2b low}

proc gate_on {name} {
    global high active
    return [expr {$high($name) == ($active($name) eq "high")}]
}

proc states {} {
    set input [expr {[gate_on p1] || [gate_on p1b]}]
    set early [expr {[gate_on p1e] || [gate_on p1eb]}]
    set first [expr {$input || $early}]
    set second [expr {[gate_on p2] || [gate_on p2b]}]
    set fully [expr {[gate_on p1] && [gate_on p1b]}]
    return [list $first $second $early $fully]
}

# Edges of every gate, in time order
set events {}
foreach name $names {
    set values [set $name]
    set high($name) [expr {[lindex $values 0] > $half}]
    foreach direction {rise fall} {
        foreach t [measure::crossings $time $values $half $direction] {
            lappend events [list $t $name [expr {$direction eq "rise"}]]
        }
    }
}
set events [lsort -real -index 0 $events]

# Gaps and advances
# The gap runs from the moment a phase has every switch off to the moment
# the other phase turns its first switch on; an overlap gives a negative gap,
# measured to the end of the overlap. The advance runs from the vcm switch fully
# off (p1e low and p1eb high) to the first gate of the input switch leaving
# its on level.
set gaps(first) {}
set gaps(second) {}
set advances {}
lassign [states] first second early fully
set off(first) ""
set off(second) ""
set overlap(first) ""
set overlap(second) ""
set early_off ""
set pending_advance ""
set last [lindex $time end]

proc phase_off {phase t} {
    global off overlap gaps
    set other [expr {$phase eq "first" ? "second" : "first"}]
    set off($phase) $t
    if {$overlap($other) ne ""} {
        lappend gaps($other) [expr {$overlap($other) - $t}]
        set overlap($other) ""
    }
}

proc phase_on {phase t other_on} {
    global off overlap gaps
    set other [expr {$phase eq "first" ? "second" : "first"}]
    if {$other_on} {
        set overlap($phase) $t
    } elseif {$off($other) ne ""} {
        lappend gaps($phase) [expr {$t - $off($other)}]
    }
}

foreach event $events {
    lassign $event t name level
    set high($name) $level
    lassign [states] now_first now_second now_early now_fully

    if {$first && !$now_first} {
        phase_off first $t
    }
    if {$second && !$now_second} {
        phase_off second $t
    }
    if {!$second && $now_second} {
        phase_on second $t $now_first
    }
    if {!$first && $now_first} {
        phase_on first $t $now_second
    }

    if {$early && !$now_early} {
        set early_off $t
        if {$pending_advance ne ""} {
            lappend advances [expr {$pending_advance - $t}]
            set pending_advance ""
        }
    }
    if {$fully && !$now_fully} {
        if {$now_early} {
            set pending_advance $t
        } elseif {$early_off ne ""} {
            lappend advances [expr {$t - $early_off}]
        }
    }

    lassign [list $now_first $now_second $now_early $now_fully] first second early fully
}

# An overlap that lasts to the end of the record still counts.
foreach phase {first second} {
    if {$overlap($phase) ne ""} {
        lappend gaps($phase) [expr {$overlap($phase) - $last}]
    }
}
if {$pending_advance ne ""} {
    lappend advances [expr {$pending_advance - $last}]
}

if {[llength $gaps(first)] == 0 || [llength $gaps(second)] == 0} {
    measure::fail "$path: no gap between the phases in one direction or both"
}
if {[llength $advances] == 0} {
    measure::fail "$path: no p1 falling edge after p1e"
}

set worst [tcl::mathfunc::min {*}$gaps(first) {*}$gaps(second)]
puts "clock_timing: [llength $gaps(second)] gaps from p1 to p2, [llength $gaps(first)] from p2 to p1, [llength $advances] p1 falling edges"
puts [format "nonoverlap_ns = %.3f" [expr {$worst * 1e9}]]
puts [format "p1e_advance_ns = %.3f" [expr {[tcl::mathfunc::min {*}$advances] * 1e9}]]
