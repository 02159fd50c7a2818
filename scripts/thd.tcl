# Preamp distortion figure from the sampled output
source [file join [file dirname [info script]] measure.tcl]

array set option [measure::options $argv {
    tone 1000 clock 1.024e6 drop 0.5 periods 2 order 5 degree 4 before 5e-9
}]

set path [measure::run_file thd.txt]
lassign [measure::read_wrdata $path 2] time clk out
set half [expr {[measure::env_number SIGNOFF_VDD] / 2.0}]

# Output as the modulator samples it
# integ1 opens its sampling switch at the rising clock edge, so the output
# is read a few ns before each rising edge.
set edges [measure::crossings $time $clk $half rise]
set start [expr {double($option(drop)) / $option(tone)}]
set count [expr {int(round(double($option(clock)) * $option(periods) / $option(tone)))}]
set instants {}
foreach t $edges {
    if {$t - $option(before) >= $start} {
        lappend instants [expr {$t - $option(before)}]
    }
}
if {[llength $instants] < $count} {
    measure::fail "[llength $instants] samples after the dropped periods, need $count"
}
set samples [measure::sample $time $out [lrange $instants 0 [expr {$count - 1}]]]

# Distortion without the slow drift
# The tone shifts the preamp's DC level, which settles with the high-pass time
# constant (5 to 32 ms), and through the rectangular window that decay reads as harmonics.
set periods [expr {int($option(periods))}]
set order [expr {int($option(order))}]
set samples [measure::remove_drift $samples $periods $order $option(degree)]
puts [format "thd_db = %.2f" [measure::thd_db $samples $periods $order]]
