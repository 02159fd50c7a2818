# Spectrum of a bitstream for a plot: frequency and power a bin, in dBFS
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    measure::fail "usage: plot_spectrum.tcl BITS.txt OUT.dat"
}
lassign $argv source target
set points 65536
set fs 1.024e6

if {![file readable $source]} {
    measure::fail "cannot read $source"
}
set handle [open $source]
set values {}
foreach line [split [string trim [read $handle]] \n] {
    switch -exact -- [string trim $line] {
        1 {lappend values 1.0}
        0 {lappend values -1.0}
        default {measure::fail "$source: expected 0 or 1, got '$line'"}
    }
}
close $handle
if {[llength $values] < $points} {
    measure::fail "$source holds [llength $values] bits, fewer than $points"
}
lassign [measure::windowed_power [lrange $values end-[expr {$points - 1}] end]] power window_power

# A full-scale sine whose power falls in one bin reads 0 dBFS.
set handle [open $target w]
puts $handle "# frequency_hz power_dbfs, Blackman-Harris window, $points points"
for {set k 1} {$k < [llength $power]} {incr k} {
    set level [expr {4.0 * [lindex $power $k] / ($points * $window_power)}]
    puts $handle [format "%.3f %.2f" [expr {$k * $fs / $points}] [expr {10.0 * log10(max($level, 1e-20))}]]
}
close $handle
