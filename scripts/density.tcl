# Production-test figure: serial count from the test logic against the ideal density
source [file join [file dirname [info script]] measure.tcl]

array set option [measure::options $argv {clocks 256 bits 9}]

set path [measure::run_file test.txt]
lassign [measure::read_wrdata $path 3] time clk sdo frame
set half [expr {[measure::env_number SIGNOFF_VDD] / 2.0}]
set vtest [measure::env_number SIGNOFF_VTEST]
set vref [measure::env_number SIGNOFF_VREF]

# Serial word
# The logic moves sdo and frame on the rising edge, so both are read on
# the falling edge, half a clock later.
set edges [measure::crossings $time $clk $half fall]
set framed [measure::to_bits [measure::sample $time $frame $edges] $half]
set data [measure::to_bits [measure::sample $time $sdo $edges] $half]
set first [lsearch $framed 1]
if {$first < 0} {
    measure::fail "frame never rose"
}
set width [expr {int($option(bits))}]
set last [expr {$first + $width - 1}]
if {[lsearch [lrange $framed $first $last] 0] >= 0 || [llength $framed] <= $last + 1} {
    measure::fail "frame is not exactly $width clocks long"
}
if {[lindex $framed [expr {$last + 1}]] != 0} {
    measure::fail "frame is longer than $width clocks"
}
set count 0
foreach b [lrange $data $first $last] {
    set count [expr {2 * $count + $b}]
}

set clocks [expr {int($option(clocks))}]
if {$count > $clocks} {
    measure::fail "count $count exceeds $clocks clocks"
}
set ideal [expr {0.5 + $vtest / (2.0 * $vref)}]
puts "ones_count = $count"
puts [format "density_err = %.5f" [expr {abs(double($count) / $clocks - $ideal)}]]
