# Measurement procedures shared by the bench post scripts
package require Tcl 8.6
package require math::fourier
package require math::linearalgebra

namespace eval measure {}

# Any problem with the data ends the script with a non-zero exit, so a
# garbled or missing file can never turn into a figure.
proc measure::fail {message} {
    puts stderr "measure: $message"
    exit 1
}

# wrdata columns
# ngspice writes a time column before every vector, so a file of n vectors
# has 2n numbers a line; return the time column and one list per vector.
proc measure::read_wrdata {path vectors} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set time {}
    set columns [lrepeat $vectors {}]
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $vectors} {
            fail "$path: expected [expr {2 * $vectors}] numbers, got '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path: not a number in '$line'"
            }
        }
        set t [lindex $fields 0]
        if {[llength $time] && $t < [lindex $time end]} {
            fail "$path: time runs backwards at $t"
        }
        lappend time $t
        for {set i 0} {$i < $vectors} {incr i} {
            lset columns $i end+1 [lindex $fields [expr {2 * $i + 1}]]
        }
        incr count
    }
    if {$count < 2} {
        fail "$path: no data"
    }
    return [list $time {*}$columns]
}

# Threshold crossings
# Times at which a waveform crosses level in the given direction (rise or
# fall), linearly interpolated between points.
proc measure::crossings {time values level direction} {
    set result {}
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        } else {
            fail "unknown edge direction $direction"
        }
        if {$hit} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            lappend result [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $result
}

# Value at an instant
# Linear interpolation; times must lie inside the record and be ascending.
proc measure::sample {time values instants} {
    set result {}
    set n [llength $time]
    set i 1
    foreach t $instants {
        if {$t < [lindex $time 0] || $t > [lindex $time end]} {
            fail "sample time $t lies outside the record"
        }
        while {$i < $n - 1 && [lindex $time $i] < $t} {
            incr i
        }
        set t0 [lindex $time [expr {$i - 1}]]
        set t1 [lindex $time $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Logic levels
proc measure::to_bits {values level} {
    set result {}
    foreach v $values {
        lappend result [expr {$v > $level ? 1 : 0}]
    }
    return $result
}

# Sinc-squared filter
# Two cascaded moving averages of length n on a +-1 stream, computed at
# every clock; the output is valid from sample 2n-2 on and lags by n-1.
proc measure::sinc2 {bits n} {
    set first {}
    set sum 0.0
    set window {}
    foreach b $bits {
        set x [expr {$b ? 1.0 : -1.0}]
        lappend window $x
        set sum [expr {$sum + $x}]
        if {[llength $window] > $n} {
            set sum [expr {$sum - [lindex $window 0]}]
            set window [lrange $window 1 end]
        }
        lappend first [expr {$sum / $n}]
    }
    set second {}
    set sum 0.0
    set window {}
    foreach x $first {
        lappend window $x
        set sum [expr {$sum + $x}]
        if {[llength $window] > $n} {
            set sum [expr {$sum - [lindex $window 0]}]
            set window [lrange $window 1 end]
        }
        lappend second [expr {$sum / $n}]
    }
    return $second
}

# Normalised correlation
# Means are removed first, so an offset in either record does not count.
proc measure::correlation {a b} {
    set n [llength $a]
    if {$n != [llength $b] || $n < 2} {
        fail "correlation of records of unequal or no length"
    }
    set mean_a 0.0
    set mean_b 0.0
    foreach x $a y $b {
        set mean_a [expr {$mean_a + $x}]
        set mean_b [expr {$mean_b + $y}]
    }
    set mean_a [expr {$mean_a / $n}]
    set mean_b [expr {$mean_b / $n}]
    set sab 0.0
    set saa 0.0
    set sbb 0.0
    foreach x $a y $b {
        set dx [expr {$x - $mean_a}]
        set dy [expr {$y - $mean_b}]
        set sab [expr {$sab + $dx * $dy}]
        set saa [expr {$saa + $dx * $dx}]
        set sbb [expr {$sbb + $dy * $dy}]
    }
    if {$saa <= 0.0 || $sbb <= 0.0} {
        return 0.0
    }
    return [expr {$sab / sqrt($saa * $sbb)}]
}

# Harmonic distortion
# The record must hold a whole number of periods of the fundamental, which
# then falls exactly on bin `periods`; harmonics up to `order` are summed.
proc measure::thd_db {values periods order} {
    set n [llength $values]
    if {$n & ($n - 1)} {
        fail "FFT length $n is not a power of two"
    }
    if {$order * $periods >= $n / 2} {
        fail "harmonic $order lies above the Nyquist bin"
    }
    set mean 0.0
    foreach v $values {
        set mean [expr {$mean + $v}]
    }
    set mean [expr {$mean / $n}]
    set data {}
    foreach v $values {
        lappend data [list [expr {$v - $mean}] 0.0]
    }
    set spectrum [math::fourier::dft $data]
    set power {}
    foreach bin $spectrum {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }
    set fundamental [lindex $power $periods]
    if {$fundamental <= 0.0} {
        fail "no fundamental in the record"
    }
    set harmonics 0.0
    for {set k 2} {$k <= $order} {incr k} {
        set harmonics [expr {$harmonics + [lindex $power [expr {$k * $periods}]]}]
    }
    if {$harmonics <= 0.0} {
        set harmonics 1e-300
    }
    return [expr {10.0 * log10($harmonics / $fundamental)}]
}

# Slow drift
# A Legendre polynomial up to degree is fitted jointly with the tone and its
# harmonics up to order, and only the polynomial is taken away. An exactly
# periodic record then fits with zero drift and keeps its harmonics.
proc measure::remove_drift {values periods order degree} {
    set n [llength $values]
    if {![string is integer -strict $degree] || $degree < 0} {
        fail "drift degree must be a whole number from 0, got '$degree'"
    }
    set size [expr {$degree + 1 + 2 * $order}]
    if {$n < 2 * $size} {
        fail "$n samples are too few for a drift fit of $size terms"
    }
    set pi [expr {acos(-1.0)}]

    # Basis
    set columns {}
    for {set m 0} {$m <= $degree} {incr m} {
        lappend columns {}
    }
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {2.0 * $i / ($n - 1) - 1.0}]
        set previous 1.0
        set current $u
        lset columns 0 end+1 1.0
        if {$degree >= 1} {
            lset columns 1 end+1 $u
        }
        for {set m 1} {$m < $degree} {incr m} {
            set next [expr {((2 * $m + 1) * $u * $current - $m * $previous) / ($m + 1)}]
            set previous $current
            set current $next
            lset columns [expr {$m + 1}] end+1 $next
        }
    }
    for {set k 1} {$k <= $order} {incr k} {
        set cosine {}
        set sine {}
        for {set i 0} {$i < $n} {incr i} {
            set phase [expr {2.0 * $pi * $k * $periods * $i / $n}]
            lappend cosine [expr {cos($phase)}]
            lappend sine [expr {sin($phase)}]
        }
        lappend columns $cosine $sine
    }

    # Normal equations
    set gram {}
    set right {}
    for {set a 0} {$a < $size} {incr a} {
        set row {}
        set column_a [lindex $columns $a]
        for {set b 0} {$b < $size} {incr b} {
            if {$b < $a} {
                lappend row [lindex $gram $b $a]
                continue
            }
            set sum 0.0
            foreach x $column_a y [lindex $columns $b] {
                set sum [expr {$sum + $x * $y}]
            }
            lappend row $sum
        }
        lappend gram $row
        set sum 0.0
        foreach x $column_a v $values {
            set sum [expr {$sum + $x * $v}]
        }
        lappend right $sum
    }
    set weights [math::linearalgebra::solvePGauss $gram $right]

    # Drift taken away
    set result $values
    for {set m 0} {$m <= $degree} {incr m} {
        set weight [lindex $weights $m]
        set i 0
        foreach x [lindex $columns $m] {
            lset result $i [expr {[lindex $result $i] - $weight * $x}]
            incr i
        }
    }
    return $result
}

# Serial word of the test logic
# The logic moves sdo and frame on the rising clock edge, so both are read on
# the falling edge, half a clock later. The record holds clk, sdo and frame.
proc measure::serial_count {path half width} {
    lassign [read_wrdata $path 3] time clk sdo frame
    set edges [crossings $time $clk $half fall]
    set framed [to_bits [sample $time $frame $edges] $half]
    set data [to_bits [sample $time $sdo $edges] $half]
    set first [lsearch $framed 1]
    if {$first < 0} {
        fail "frame never rose"
    }
    set last [expr {$first + $width - 1}]
    if {[lsearch [lrange $framed $first $last] 0] >= 0 || [llength $framed] <= $last + 1} {
        fail "frame is not exactly $width clocks long"
    }
    if {[lindex $framed [expr {$last + 1}]] != 0} {
        fail "frame is longer than $width clocks"
    }
    set count 0
    foreach b [lrange $data $first $last] {
        set count [expr {2 * $count + $b}]
    }
    return $count
}

# Windowed power spectrum
# Four-term Blackman-Harris window with sidelobes under -92 dB, so the shaped
# noise above a band cannot leak into it. The mean is removed first. Returns
# the power of bins 0 to n/2 and the window's summed square.
proc measure::windowed_power {values} {
    set points [llength $values]
    set pi [expr {acos(-1.0)}]
    set mean 0.0
    foreach v $values {
        set mean [expr {$mean + $v}]
    }
    set mean [expr {$mean / $points}]
    set data {}
    set window_power 0.0
    set n 0
    foreach v $values {
        set x [expr {2.0 * $pi * $n / $points}]
        set w [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2.0 * $x) - 0.01168 * cos(3.0 * $x)}]
        set window_power [expr {$window_power + $w * $w}]
        lappend data [list [expr {($v - $mean) * $w}] 0.0]
        incr n
    }
    set power {}
    set half [expr {$points / 2}]
    set bin 0
    foreach pair [math::fourier::dft $data] {
        if {$bin > $half} break
        lassign $pair re im
        lappend power [expr {$re * $re + $im * $im}]
        incr bin
    }
    return [list $power $window_power]
}

# Command-line options
# Every option named in defaults must be given or keep its default; an
# unknown option or a non-numeric value is an error.
proc measure::options {argv defaults} {
    array set value $defaults
    if {[llength $argv] % 2} {
        fail "options come in pairs: $argv"
    }
    foreach {key given} $argv {
        set name [string trimleft $key -]
        if {![info exists value($name)]} {
            fail "unknown option $key"
        }
        if {![string is double -strict $given]} {
            fail "option $key needs a number, got '$given'"
        }
        set value($name) $given
    }
    return [array get value]
}

# Run folder
proc measure::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc measure::env_number {name} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        fail "environment variable $name is missing or not a number"
    }
    return $::env($name)
}
