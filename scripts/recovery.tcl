# Preamp overload recovery from the output record
source [file join [file dirname [info script]] measure.tcl]

array set option [measure::options $argv {start 5e-3 end 6.001e-3 hold 0.1 quiet 5e-3}]
set bands_mv {10 1}

set path [measure::run_file recovery.txt]
lassign [measure::read_wrdata $path 1] time out
if {$option(end) <= $option(start)} {
    measure::fail "the step ends at $option(end) s, not after its start at $option(start) s"
}
if {[lindex $time 0] >= $option(start) || [lindex $time end] <= $option(end)} {
    measure::fail "$path runs from [lindex $time 0] to [lindex $time end] s, not across the step"
}

# Level before the step
# out must stay within a quarter of the narrower band over the quiet time
# before the step. A larger drift means the start was not settled, and the
# figures would measure it.
set low 1e99
set high -1e99
set sum 0.0
set before 0
foreach t $time v $out {
    if {$t >= $option(start)} {
        break
    }
    if {$t < $option(start) - $option(quiet)} {
        continue
    }
    set low [expr {min($low, $v)}]
    set high [expr {max($high, $v)}]
    set sum [expr {$sum + $v}]
    incr before
}
set narrowest [expr {min([tcl::mathfunc::min {*}$bands_mv]) * 1e-3}]
if {$before < 2} {
    measure::fail "$path holds $before points in the quiet time before the step"
}
# The level is the mean of those points, so that one point's wander does not
# set it.
set level [expr {$sum / $before}]
if {$high - $low > 0.25 * $narrowest} {
    measure::fail [format "out moves by %.3f mV over the %s s before the step, the start is not settled" [expr {($high - $low) * 1e3}] $option(quiet)]
}

# The step must move out: a record whose window holds no step gives no figure.
set widest [expr {[tcl::mathfunc::max {*}$bands_mv] * 1e-3}]
set moved 0.0
foreach t $time v $out {
    if {$t >= $option(start) && $t <= $option(end)} {
        set moved [expr {max($moved, abs($v - $level))}]
    }
}
if {$moved <= $widest} {
    measure::fail [format "out moves by %.3f mV during the step from %s to %s s, not beyond the %s mV band" \
        [expr {$moved * 1e3}] $option(start) $option(end) [tcl::mathfunc::max {*}$bands_mv]]
}

# Time from the step's end to the last exit from each band
# Only the points from the step's start on count. The last point outside the
# band and the next one bound the instant at which out comes back for good.
set first [lsearch -sorted -real -bisect $time $option(start)]
incr first
set figures {}
foreach band_mv $bands_mv {
    set band [expr {$band_mv * 1e-3}]
    set outside -1
    for {set i [expr {[llength $time] - 1}]} {$i >= $first} {incr i -1} {
        if {abs([lindex $out $i] - $level) > $band} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        measure::fail "out never leaves the $band_mv mV band after the step starts"
    }
    if {$outside == [llength $time] - 1} {
        measure::fail "out is not back within $band_mv mV of its level when the record ends at [lindex $time end] s"
    }

    set t0 [lindex $time $outside]
    set t1 [lindex $time [expr {$outside + 1}]]
    set d0 [expr {abs([lindex $out $outside] - $level)}]
    set d1 [expr {abs([lindex $out [expr {$outside + 1}]] - $level)}]
    set back [expr {$t0 + ($t1 - $t0) * ($d0 - $band) / ($d0 - $d1)}]
    if {[lindex $time end] - $back < $option(hold)} {
        measure::fail [format "out is back within %s mV at %.4f s, less than %s s before the record ends" \
            $band_mv $back $option(hold)]
    }
    lappend figures [format "recovery_%smv_ms = %.2f" $band_mv [expr {max(0.0, $back - $option(end)) * 1e3}]]
}

puts [format "out_before_v = %.5f" $level]
puts [join $figures \n]
