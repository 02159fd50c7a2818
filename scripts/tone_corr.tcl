# Recording figure: decoded bitstream against the input tone
source [file join [file dirname [info script]] measure.tcl]

array set option [measure::options $argv {
    tone 2000 clock 1.024e6 settle 64 periods 1 sinc 16 preamp_deg 0
}]

set path [measure::run_file record.txt]
lassign [measure::read_wrdata $path 2] time clk bit
set half [expr {[measure::env_number SIGNOFF_VDD] / 2.0}]

# Bits at the rising clock edge
set edges [measure::crossings $time $clk $half rise]
set length [expr {int(round($option(clock) * $option(periods) / $option(tone)))}]
set settle [expr {int($option(settle))}]
set sinc [expr {int($option(sinc))}]
if {$settle < 2 * $sinc - 2} {
    measure::fail "settle of $settle clocks is shorter than the filter"
}
if {[llength $edges] < $settle + $length} {
    measure::fail "[llength $edges] clock edges, need [expr {$settle + $length}]"
}
set edges [lrange $edges 0 [expr {$settle + $length - 1}]]
set bits [measure::to_bits [measure::sample $time $bit $edges] $half]

# Decimation filter and expected tone
# The reference tone is shifted by the filter's lag, one clock of loop
# delay and the preamp's phase lag at the tone.
set filtered [lrange [measure::sinc2 $bits $sinc] $settle end]
set period [expr {1.0 / $option(clock)}]
set delay [expr {$sinc * $period + $option(preamp_deg) / (360.0 * $option(tone))}]
set pi [expr {acos(-1.0)}]
set expected {}
foreach t [lrange $edges $settle end] {
    lappend expected [expr {sin(2.0 * $pi * $option(tone) * ($t - $delay))}]
}

puts [format "tone_corr = %.4f" [measure::correlation $filtered $expected]]
