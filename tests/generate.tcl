# Synthetic bench records for the measurement tests

namespace eval generate {}

# Second-order modulator
# The same loop as the channel: two delaying integrators of gain 0.5 and a
# one-bit quantiser; input and output are normalised to the reference.
proc generate::modulator {inputs} {
    set v1 0.0
    set v2 0.0
    set bits {}
    foreach u $inputs {
        set y [expr {$v2 >= 0.0 ? 1.0 : -1.0}]
        lappend bits [expr {$y > 0 ? 1 : 0}]
        set v2 [expr {$v2 + 0.5 * ($v1 - $y)}]
        set v1 [expr {$v1 + 0.5 * ($u - $y)}]
    }
    return $bits
}

# Clocked record
# A 50% clock with 1 ns edges, and each data vector held from one falling
# edge (or rising edge, with change rise) to the next; the first rising
# edge is at half a period.
proc generate::clocked {path vdd period vectors {change fall}} {
    set handle [open $path w]
    set edge 1e-9
    set count [llength [lindex $vectors 0]]
    set previous [lrepeat [llength $vectors] 0]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {($k + 0.5) * $period}]
        set fall [expr {($k + 1.0) * $period}]
        set now {}
        foreach vector $vectors {
            lappend now [expr {[lindex $vector $k] ? $vdd : 0.0}]
        }
        if {$change eq "fall"} {
            set at_rise $previous
            set at_fall $now
        } else {
            set at_rise $now
            set at_fall $now
        }
        set points [list \
            [list [expr {$rise - $period / 2 + $edge}] 0.0 $previous] \
            [list [expr {$rise}] 0.0 $previous] \
            [list [expr {$rise + $edge}] $vdd $at_rise] \
            [list [expr {$fall}] $vdd $at_rise] \
            [list [expr {$fall + $edge}] 0.0 $at_fall]]
        foreach point $points {
            lassign $point t c values
            set line [format "%.9e %.6e" $t $c]
            foreach v $values {
                append line [format " %.9e %.6e" $t $v]
            }
            puts $handle $line
        }
        set previous $now
    }
    close $handle
}

# Sampled waveform
proc generate::waveform {path period values} {
    set handle [open $path w]
    set k 0
    foreach v $values {
        set t [expr {$k * $period}]
        puts $handle [format "%.9e %.6e %.9e %.9e" $t 0.0 $t $v]
        incr k
    }
    close $handle
}

# Clock with an analog vector
# The analog value is written at every point from the expression's
# procedure, which takes the time; points fall 5 ns before each rising edge.
proc generate::analog {path vdd period count function} {
    set handle [open $path w]
    set edge 1e-9
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {($k + 0.5) * $period}]
        set fall [expr {($k + 1.0) * $period}]
        set points [list \
            [list [expr {$k * $period + $edge}] 0.0] \
            [list [expr {$rise - 5e-9}] 0.0] \
            [list $rise 0.0] \
            [list [expr {$rise + $edge}] $vdd] \
            [list $fall $vdd]]
        foreach point $points {
            lassign $point t c
            puts $handle [format "%.12e %.6e %.12e %.12e" $t $c $t [$function $t]]
        }
    }
    close $handle
}

# Single vector
# wrdata writes one time column and one value column for a single vector.
proc generate::trace {path times function} {
    set handle [open $path w]
    foreach t $times {
        puts $handle [format "%.9e %.9e" $t [$function $t]]
    }
    close $handle
}
