# Test-mode agreement: the model's serial count against the transistor run's
source [file join [file dirname [info script]] measure.tcl]

array set option [measure::options $argv {clocks 256 bits 9}]
set clocks [expr {int($option(clocks))}]

set half [expr {[measure::env_number SIGNOFF_VDD] / 2.0}]
set transistor [measure::serial_count [measure::run_file test.txt] $half [expr {int($option(bits))}]]

# model_count.txt holds one line, model_count = N
set path [measure::run_file model_count.txt]
if {![file readable $path]} {
    measure::fail "cannot read $path"
}
set handle [open $path]
set text [string trim [read $handle]]
close $handle
if {![regexp {^model_count\s*=\s*(\d+)$} $text -> model]} {
    measure::fail "$path holds no count: '$text'"
}
foreach {name value} [list model $model transistor $transistor] {
    if {$value > $clocks} {
        measure::fail "$name count $value exceeds $clocks clocks"
    }
}

puts "model_count = $model"
puts "count_diff = [expr {abs($model - $transistor)}]"
