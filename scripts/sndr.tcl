# Signal to noise and distortion of a one-bit stream
source [file join [file dirname [info script]] measure.tcl]

# An odd argument count means the first one is the bitstream's path;
# otherwise the stream is bits.txt in the run folder.
set arguments $argv
if {[llength $arguments] % 2} {
    set path [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
} else {
    set path [measure::run_file bits.txt]
}
array set option [measure::options $arguments {low_hz 0 high_hz 4000 fs 1.024e6 frequency_hz 1000 points 65536}]

set points $option(points)
if {![string is integer -strict $points] || $points < 1024 || ($points & ($points - 1))} {
    measure::fail "-points must be a power of two from 1024, got $points"
}
set fs $option(fs)
set low $option(low_hz)
set high $option(high_hz)
set frequency $option(frequency_hz)
if {$fs <= 0 || $low < 0 || $high <= $low || $high > $fs / 2} {
    measure::fail "band $low to $high Hz does not fit under fs/2 = [expr {$fs / 2}] Hz"
}
if {$frequency < $low || $frequency > $high} {
    measure::fail "tone $frequency Hz lies outside the band $low to $high Hz"
}

# Bitstream
# One code a line, either 0/1 or -1/+1; a file that mixes 0 and -1 is garbled.
if {![file readable $path]} {
    measure::fail "cannot read $path"
}
set handle [open $path r]
set text [read $handle]
close $handle
set values {}
set zeros 0
set minus 0
set number 0
foreach line [split [string trimright $text \n] \n] {
    incr number
    switch -exact -- [string trim $line] {
        1 - +1 {lappend values 1.0}
        0 {lappend values -1.0; incr zeros}
        -1 {lappend values -1.0; incr minus}
        default {measure::fail "$path line $number: expected 0, 1 or -1, got '$line'"}
    }
}
if {$zeros && $minus} {
    measure::fail "$path mixes 0 and -1 codes"
}
if {[llength $values] < $points} {
    measure::fail "$path holds [llength $values] bits, fewer than the $points of the FFT"
}
set values [lrange $values end-[expr {$points - 1}] end]

# Blackman-Harris window
# The main lobe spans 4 bins either side of a tone.
set lobe 4
lassign [measure::windowed_power $values] power window_power
set half [expr {$points / 2}]

# Band and tone
# Bins under the window's main lobe around DC are never counted as noise.
set resolution [expr {double($fs) / $points}]
set first [expr {max(int(ceil($low / $resolution - 1e-9)), $lobe + 1)}]
set last [expr {min(int(floor($high / $resolution + 1e-9)), $half)}]
if {$last - $first < 4 * $lobe} {
    measure::fail "band of bins $first to $last is too narrow"
}
set expected [expr {$frequency / $resolution}]
set peak $first
for {set k $first} {$k <= $last} {incr k} {
    if {[lindex $power $k] > [lindex $power $peak]} {
        set peak $k
    }
}
if {abs($peak - $expected) > 1.0} {
    measure::fail [format "largest tone in the band at bin %d (%.1f Hz), expected bin %.1f (%.1f Hz)" \
        $peak [expr {$peak * $resolution}] $expected $frequency]
}

# Signal and noise
# The tone's lobe hides some noise bins; the noise found in the others is
# scaled up to the whole band.
set signal 0.0
for {set k [expr {max($peak - $lobe, 0)}]} {$k <= min($peak + $lobe, $half)} {incr k} {
    set signal [expr {$signal + [lindex $power $k]}]
}
set noise 0.0
set counted 0
for {set k $first} {$k <= $last} {incr k} {
    if {abs($k - $peak) <= $lobe} continue
    set noise [expr {$noise + [lindex $power $k]}]
    incr counted
}
if {$counted < 2 * $lobe} {
    measure::fail "only $counted noise bins in the band"
}
set noise [expr {$noise * ($last - $first + 1) / $counted}]
if {$noise <= 0.0} {
    measure::fail "no noise in the band"
}
set amplitude [expr {2.0 * sqrt($signal / ($points * $window_power))}]
puts [format "tone_dbfs = %.2f" [expr {20.0 * log10($amplitude)}]]
puts [format "sndr_db = %.2f" [expr {10.0 * log10($signal / $noise)}]]
