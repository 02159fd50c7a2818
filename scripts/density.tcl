# Production-test figure: serial count from the test logic against the ideal density
source [file join [file dirname [info script]] measure.tcl]

array set option [measure::options $argv {clocks 256 bits 9}]

set path [measure::run_file test.txt]
set half [expr {[measure::env_number SIGNOFF_VDD] / 2.0}]
set vtest [measure::env_number SIGNOFF_VTEST]
set vref [measure::env_number SIGNOFF_VREF]
set count [measure::serial_count $path $half [expr {int($option(bits))}]]

set clocks [expr {int($option(clocks))}]
if {$count > $clocks} {
    measure::fail "count $count exceeds $clocks clocks"
}
set ideal [expr {0.5 + $vtest / (2.0 * $vref)}]
puts "ones_count = $count"
puts [format "density_err = %.5f" [expr {abs(double($count) / $clocks - $ideal)}]]
