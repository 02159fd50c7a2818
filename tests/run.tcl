# Tests of the measurement scripts on synthetic records with known answers
source [file join [file dirname [info script]] generate.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set missed {}
# Cases that fail today and are kept as listed misses
set known_misses {}

proc result {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        lappend missed $name
        puts "miss  $name  ($detail)"
    } else {
        incr failed
        puts "FAIL  $name  ($detail)"
    }
}

# One script run
# Returns the exit status and output; the bench's variables are cleared
# first, so a case sees only those it names.
proc run_script {script folder arguments environment} {
    global root
    set command [list env -u SIGNOFF_VDD -u SIGNOFF_VTEST -u SIGNOFF_VREF -u SIGNOFF_HEADER -u SIGNOFF_NETLIST SIGNOFF_DIR=$folder]
    foreach {name value} $environment {
        lappend command $name=$value
    }
    set status 0
    if {[catch {exec {*}$command tclsh [file join $root scripts $script] {*}$arguments 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc case_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    return $folder
}

# Expects a figure within [low, high]
proc expect_figure {name script file_maker arguments environment figure_name low high} {
    set folder [case_folder $name]
    {*}$file_maker $folder
    lassign [run_script $script $folder $arguments $environment] status output
    set value [figure $output $figure_name]
    if {$status != 0 || $value eq ""} {
        result $name 0 "no figure: $output"
        return
    }
    result $name [expr {$value >= $low && $value <= $high}] "$figure_name = $value, expected $low to $high"
}

# Expects a non-zero exit and no figure
proc expect_failure {name script file_maker arguments environment figure_name} {
    set folder [case_folder $name]
    {*}$file_maker $folder
    lassign [run_script $script $folder $arguments $environment] status output
    result $name [expr {$status != 0 && [figure $output $figure_name] eq ""}] "status $status: $output"
}

set vdd 1.2
set clock 1.024e6
set period [expr {1.0 / $clock}]
set pi [expr {acos(-1.0)}]

# Tone records
proc tone_record {frequency amplitude phase_deg clocks folder} {
    global vdd period pi
    set inputs {}
    for {set k 0} {$k < $clocks} {incr k} {
        set t [expr {($k + 0.5) * $period}]
        lappend inputs [expr {$amplitude * sin(2.0 * $pi * $frequency * $t - $phase_deg * $pi / 180.0)}]
    }
    generate::clocked [file join $folder record.txt] $vdd $period [list [generate::modulator $inputs]]
}

set tone_env [list SIGNOFF_VDD $vdd]
set tone_args {-tone 2000 -settle 64 -sinc 16}
expect_figure tone_known tone_corr.tcl {tone_record 2000 0.5 0 600} $tone_args $tone_env tone_corr 0.95 1.0
expect_figure tone_small_lag tone_corr.tcl {tone_record 2000 0.5 10 600} $tone_args $tone_env tone_corr 0.93 0.99
expect_figure tone_lag_given tone_corr.tcl {tone_record 2000 0.5 40 600} {-tone 2000 -settle 64 -sinc 16 -preamp_deg 40} $tone_env tone_corr 0.95 1.0
expect_figure tone_phase_error tone_corr.tcl {tone_record 2000 0.5 30 600} $tone_args $tone_env tone_corr -1.0 0.89
expect_figure tone_swapped_sign tone_corr.tcl {tone_record 2000 -0.5 0 600} $tone_args $tone_env tone_corr -1.0 -0.9
expect_figure tone_wrong_frequency tone_corr.tcl {tone_record 2500 0.5 0 600} $tone_args $tone_env tone_corr -1.0 0.6
expect_figure tone_double_frequency tone_corr.tcl {tone_record 4000 0.5 0 600} $tone_args $tone_env tone_corr -0.3 0.3
expect_figure tone_half_frequency tone_corr.tcl {tone_record 1000 0.5 0 600} $tone_args $tone_env tone_corr -1.0 0.7
expect_figure tone_no_signal tone_corr.tcl {tone_record 2000 0.0 0 600} $tone_args $tone_env tone_corr -0.3 0.3
expect_failure tone_short_record tone_corr.tcl {tone_record 2000 0.5 0 500} $tone_args $tone_env tone_corr
expect_failure tone_missing_file tone_corr.tcl {list} $tone_args $tone_env tone_corr
expect_failure tone_missing_vdd tone_corr.tcl {tone_record 2000 0.5 0 600} $tone_args {} tone_corr
expect_failure tone_bad_option tone_corr.tcl {tone_record 2000 0.5 0 600} {-tone two} $tone_env tone_corr
expect_failure tone_unknown_option tone_corr.tcl {tone_record 2000 0.5 0 600} {-frequency 2000} $tone_env tone_corr

proc garble {name line folder} {
    set handle [open [file join $folder $name] w]
    puts $handle "1.0e-9 0.0 1.0e-9 0.0"
    puts $handle $line
    puts $handle "3.0e-9 0.0 3.0e-9 0.0"
    close $handle
}
expect_failure tone_garbled_text tone_corr.tcl {garble record.txt "2.0e-9 0.0 2.0e-9 nan?"} $tone_args $tone_env tone_corr
expect_failure tone_garbled_columns tone_corr.tcl {garble record.txt "2.0e-9 0.0 2.0e-9"} $tone_args $tone_env tone_corr
expect_failure tone_time_backwards tone_corr.tcl {garble record.txt "0.5e-9 0.0 0.5e-9 0.0"} $tone_args $tone_env tone_corr

# Serial count records
# The count goes out MSB first with frame high, changing on rising edges.
proc serial_record {count width padding folder {change rise}} {
    global vdd period
    set frame [lrepeat $padding 0]
    set sdo [lrepeat $padding 0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend frame 1
        lappend sdo [expr {($count >> $i) & 1}]
    }
    lappend frame 0 0 0
    lappend sdo 0 0 0
    generate::clocked [file join $folder test.txt] $vdd $period [list $sdo $frame] $change
}

proc density_env {vtest} {
    return [list SIGNOFF_VDD 1.2 SIGNOFF_VTEST $vtest SIGNOFF_VREF 0.4]
}
expect_figure density_exact_high density.tcl {serial_record 192 9 5} {} [density_env 0.2] density_err 0.0 1e-6
expect_figure density_exact_low density.tcl {serial_record 64 9 5} {} [density_env -0.2] density_err 0.0 1e-6
expect_figure density_exact_zero density.tcl {serial_record 128 9 5} {} [density_env 0.0] density_err 0.0 1e-6
expect_figure density_off_by_eight density.tcl {serial_record 200 9 5} {} [density_env 0.2] density_err 0.0312 0.0313
expect_figure density_swapped_sign density.tcl {serial_record 64 9 5} {} [density_env 0.2] density_err 0.49 0.51
expect_figure density_full_count density.tcl {serial_record 256 9 5} {} [density_env 0.0] density_err 0.49 0.51
expect_failure density_short_frame density.tcl {serial_record 100 8 5} {} [density_env 0.0] density_err
expect_failure density_long_frame density.tcl {serial_record 100 10 5} {} [density_env 0.0] density_err
expect_failure density_no_frame density.tcl {serial_record 0 0 5} {} [density_env 0.0] density_err
expect_failure density_missing_vtest density.tcl {serial_record 128 9 5} {} {SIGNOFF_VDD 1.2 SIGNOFF_VREF 0.4} density_err
expect_failure density_missing_file density.tcl {list} {} [density_env 0.0] density_err
expect_failure density_garbled density.tcl {garble test.txt "2.0e-9 0.0 2.0e-9 1.0 2.0e-9 x"} {} [density_env 0.0] density_err

# Model agreement
# The transistor count comes from the serial record and the model's from
# model_count.txt; the difference must not depend on which is larger.
proc model_count_file {text folder} {
    set handle [open [file join $folder model_count.txt] w]
    puts $handle $text
    close $handle
}
proc count_case {transistor model folder} {
    serial_record $transistor 9 5 $folder
    model_count_file "model_count = $model" $folder
}
expect_figure count_diff_model_higher count_diff.tcl {count_case 127 130} {} [density_env 0.0] count_diff 3 3
expect_figure count_diff_model_lower count_diff.tcl {count_case 130 127} {} [density_env 0.0] count_diff 3 3
expect_figure count_diff_equal count_diff.tcl {count_case 192 192} {} [density_env 0.2] count_diff 0 0
expect_figure count_diff_far count_diff.tcl {count_case 64 192} {} [density_env 0.2] count_diff 128 128
expect_failure count_diff_missing_model count_diff.tcl {serial_record 128 9 5} {} [density_env 0.0] count_diff
expect_failure count_diff_empty_model count_diff.tcl {count_case 128 ""} {} [density_env 0.0] count_diff
expect_failure count_diff_garbled_model count_diff.tcl {count_case 128 12x} {} [density_env 0.0] count_diff
expect_failure count_diff_model_over count_diff.tcl {count_case 128 300} {} [density_env 0.0] count_diff
expect_failure count_diff_missing_record count_diff.tcl {model_count_file "model_count = 128"} {} [density_env 0.0] count_diff
proc frameless_case {folder} {
    serial_record 0 0 5 $folder
    model_count_file "model_count = 128" $folder
}
expect_failure count_diff_no_frame count_diff.tcl frameless_case {} [density_env 0.0] count_diff

# A record read on the wrong edge: data that changes on falling edges and
# is stable at rising ones reads shifted by one bit on the falling edge,
# so 192 (011000000) must not come back as 192.
proc shifted_case {} {
    set folder [case_folder density_edge_sensitivity]
    serial_record 192 9 5 $folder fall
    lassign [run_script density.tcl $folder {} [density_env 0.2]] status output
    set value [figure $output density_err]
    result density_edge_sensitivity [expr {$value eq "" || $value > 0.1}] "density_err = $value on a record moved by half a clock"
}
shifted_case

# Distortion records
set harmonic2 0.0
set harmonic3 0.0
set harmonic6 0.0
set harmonic7 0.0
set settling 0.0
set drift 0.0
set drift_time 1.0
set slope 0.0
# The settling term is a ramp that ends exactly at 0.5 ms, inside the dropped half period.
# The drift term decays from t = 0 and runs on through the whole record.
proc preamp_out {t} {
    global pi harmonic2 harmonic3 harmonic6 harmonic7 settling drift drift_time slope
    set w [expr {2.0 * $pi * 1000.0 * $t}]
    set start [expr {$t < 0.5e-3 ? $settling * (1.0 - $t / 0.5e-3) : 0.0}]
    set level [expr {0.6 + $start + $drift * exp(-$t / $drift_time) + $slope * $t}]
    set tone [expr {0.2 * sin($w) + 0.2 * $harmonic2 * sin(2.0 * $w) + 0.2 * $harmonic3 * sin(3.0 * $w + 0.3)}]
    set high [expr {0.2 * $harmonic6 * sin(6.0 * $w + 1.0) + 0.2 * $harmonic7 * sin(7.0 * $w + 2.0)}]
    return [expr {$level + $tone + $high}]
}
proc thd_record {h2 h3 clocks folder} {
    thd_settling_record 0.0 $h2 $h3 $clocks $folder
}
proc thd_settling_record {start h2 h3 clocks folder} {
    global harmonic2 harmonic3 settling vdd period
    set harmonic2 $h2
    set harmonic3 $h3
    set settling $start
    generate::analog [file join $folder thd.txt] $vdd $period $clocks preamp_out
    set settling 0.0
}
proc thd_drift_record {amplitude time_constant ramp h2 h3 clocks folder} {
    global drift drift_time slope
    set drift $amplitude
    set drift_time $time_constant
    set slope $ramp
    thd_record $h2 $h3 $clocks $folder
    set drift 0.0
    set slope 0.0
}
set thd_env [list SIGNOFF_VDD $vdd]
expect_figure thd_pure thd.tcl {thd_record 0.0 0.0 5200} {} $thd_env thd_db -400 -100
expect_figure thd_second thd.tcl {thd_record 0.01 0.0 5200} {} $thd_env thd_db -40.1 -39.9
expect_figure thd_third thd.tcl {thd_record 0.0 0.001 5200} {} $thd_env thd_db -60.1 -59.9
expect_figure thd_double thd.tcl {thd_record 0.002 0.0 5200} {} $thd_env thd_db -54.1 -53.9
expect_figure thd_both thd.tcl {thd_record 0.001 0.001 5200} {} $thd_env thd_db -57.1 -56.9
expect_figure thd_settling_dropped thd.tcl {thd_settling_record 0.05 0.0 0.0 5200} {} $thd_env thd_db -400 -100
expect_failure thd_short_record thd.tcl {thd_record 0.0 0.0 2500} {} $thd_env thd_db
expect_failure thd_missing_file thd.tcl {list} {} $thd_env thd_db
expect_failure thd_garbled thd.tcl {garble thd.txt "2.0e-9 0.0 2.0e-9 --"} {} $thd_env thd_db

# Drifting records
# 20 mV decaying from t = 0 with 30 ms and 5 ms, and a ramp of 2 mV/ms.
expect_figure thd_drift_slow thd.tcl {thd_drift_record 0.02 30e-3 0.0 0.0 0.0 5200} {} $thd_env thd_db -400 -100
expect_figure thd_drift_fast thd.tcl {thd_drift_record 0.02 5e-3 0.0 0.0 0.0 5200} {} $thd_env thd_db -400 -100
expect_figure thd_drift_linear thd.tcl {thd_drift_record 0.0 1.0 2.0 0.0 0.0 5200} {} $thd_env thd_db -400 -100
expect_figure thd_drift_fast_third thd.tcl {thd_drift_record 0.02 5e-3 0.0 0.0 0.001 5200} {} $thd_env thd_db -60.2 -59.8
expect_figure thd_drift_falling_third thd.tcl {thd_drift_record -0.02 5e-3 -2.0 0.0 0.001 5200} {} $thd_env thd_db -60.2 -59.8
expect_figure thd_drift_slow_second thd.tcl {thd_drift_record 0.02 30e-3 2.0 0.001 0.0 5200} {} $thd_env thd_db -60.2 -59.8
expect_figure thd_drift_double thd.tcl {thd_drift_record 0.02 5e-3 0.0 0.002 0.0 5200} {} $thd_env thd_db -54.2 -53.8
expect_failure thd_drift_bad_degree thd.tcl {thd_drift_record 0.02 5e-3 0.0 0.0 0.0 5200} {-degree 2.5} $thd_env thd_db
expect_failure thd_drift_negative_degree thd.tcl {thd_drift_record 0.02 5e-3 0.0 0.0 0.0 5200} {-degree -1} $thd_env thd_db
expect_failure thd_missing_vdd thd.tcl {thd_record 0.0 0.0 5200} {} {} thd_db

# Distortion procedures on sampled records
source [file join $root scripts measure.tcl]

proc expect_value {name value low high} {
    result $name [expr {$value >= $low && $value <= $high}] "[format %.3f $value], expected $low to $high"
}

# 4096 samples from 1 ms on, at the clock
proc thd_samples {amplitude time_constant h3 h6 h7} {
    global drift drift_time harmonic3 harmonic6 harmonic7 clock
    set drift $amplitude
    set drift_time $time_constant
    set harmonic3 $h3
    set harmonic6 $h6
    set harmonic7 $h7
    set values {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend values [preamp_out [expr {1e-3 + $i / $clock}]]
    }
    set drift 0.0
    set harmonic3 0.0
    set harmonic6 0.0
    set harmonic7 0.0
    return $values
}

# The decay alone reads near -52 dB through the plain rectangular window.
set values [thd_samples 0.02 5e-3 0.0 0.0 0.0]
expect_value thd_rectangular_drift [measure::thd_db $values 4 5] -54.0 -50.0
expect_value thd_removed_drift [measure::thd_db [measure::remove_drift $values 4 5 4] 4 5] -400 -100

# Harmonics 6 and 7 lie outside the fit and must not move the figure.
set values [thd_samples 0.0 1.0 0.001 0.001 0.001]
set plain [measure::thd_db $values 4 5]
set removed [measure::thd_db [measure::remove_drift $values 4 5 4] 4 5]
expect_value thd_periodic_plain $plain -60.1 -59.9
expect_value thd_periodic_unchanged [expr {abs($removed - $plain)}] 0.0 0.1

# Overload recovery records
# out sits at 0.6 V, rails at 1.19 V during the step from 5 to 6 ms with 1 us
# edges, and then returns from 0.3 V away with a time constant tau. It is
# back within a band b of 0.6 V at tau ln(0.3 / b) after the step's end,
# 68.02 ms for 10 mV and 114.08 ms for 1 mV at tau = 20 ms.
set recovery_sign -1.0
set recovery_tau 20e-3
set recovery_bump 0.0
set recovery_slope 0.0
proc recovery_out {t} {
    global recovery_sign recovery_tau recovery_bump recovery_slope
    set low [expr {0.6 + 0.3 * $recovery_sign}]
    if {$t <= 5e-3} {
        return [expr {0.6 + $recovery_slope * ($t - 5e-3)}]
    }
    if {$t < 5.001e-3} {
        return [expr {0.6 + 0.59 * ($t - 5e-3) / 1e-6}]
    }
    if {$t <= 6e-3} {
        return 1.19
    }
    if {$t < 6.001e-3} {
        return [expr {1.19 + ($low - 1.19) * ($t - 6e-3) / 1e-6}]
    }

    # a triangle of height recovery_bump from 200 to 220 ms after the step
    set after [expr {$t - 6.001e-3}]
    set bump [expr {max(0.0, 1.0 - abs($after - 0.21) / 0.01) * $recovery_bump}]
    return [expr {0.6 + 0.3 * $recovery_sign * exp(-$after / $recovery_tau) + $bump}]
}

# A point every 50 us up to length, and the step's corners
proc recovery_record {sign tau bump slope length folder} {
    global recovery_sign recovery_tau recovery_bump recovery_slope
    set recovery_sign $sign
    set recovery_tau $tau
    set recovery_bump $bump
    set recovery_slope $slope
    set times {5e-3 5.001e-3 6e-3 6.001e-3}
    for {set k 0} {$k * 50e-6 <= $length} {incr k} {
        lappend times [expr {$k * 50e-6}]
    }
    set times [lsort -real -unique [lmap t $times {format %.9e $t}]]
    generate::trace [file join $folder recovery.txt] $times recovery_out
    set recovery_bump 0.0
    set recovery_slope 0.0
}

# A record written by hand, with one line replaced when line is given
proc recovery_case {name line folder} {
    global root
    set handle [open [file join $root tests cases $name] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {$line ne ""} {
        lset lines 4 $line
    }
    set handle [open [file join $folder recovery.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

expect_figure recovery_falling_wide recovery.tcl {recovery_record -1.0 20e-3 0.0 0.0 0.5} {} {} recovery_10mv_ms 67.95 68.10
expect_figure recovery_falling_narrow recovery.tcl {recovery_record -1.0 20e-3 0.0 0.0 0.5} {} {} recovery_1mv_ms 114.00 114.15
expect_figure recovery_rising_wide recovery.tcl {recovery_record 1.0 20e-3 0.0 0.0 0.5} {} {} recovery_10mv_ms 67.95 68.10
expect_figure recovery_rising_narrow recovery.tcl {recovery_record 1.0 20e-3 0.0 0.0 0.5} {} {} recovery_1mv_ms 114.00 114.15
expect_figure recovery_level recovery.tcl {recovery_record -1.0 20e-3 0.0 0.0 0.5} {} {} out_before_v 0.59999 0.60001

# A 5 mV bump after the return leaves the 1 mV band until 218 ms after the
# step, and the 10 mV band not at all.
expect_figure recovery_bump_wide recovery.tcl {recovery_record -1.0 20e-3 5e-3 0.0 0.5} {} {} recovery_10mv_ms 67.95 68.10
expect_figure recovery_bump_narrow recovery.tcl {recovery_record -1.0 20e-3 5e-3 0.0 0.5} {} {} recovery_1mv_ms 217.90 218.10

# tests/cases/recovery_linear.txt returns at 5 mV/ms from 7 ms to 107 ms
expect_figure recovery_linear_wide recovery.tcl {recovery_case recovery_linear.txt ""} {} {} recovery_10mv_ms 98.99 99.01
expect_figure recovery_linear_narrow recovery.tcl {recovery_case recovery_linear.txt ""} {} {} recovery_1mv_ms 100.79 100.81

expect_failure recovery_never_settles recovery.tcl {recovery_record -1.0 1.0 0.0 0.0 0.5} {} {} recovery_1mv_ms
expect_failure recovery_settles_at_end recovery.tcl {recovery_record -1.0 20e-3 0.0 0.0 0.2} {} {} recovery_1mv_ms
expect_failure recovery_no_step recovery.tcl {recovery_record -1.0 20e-3 0.0 0.0 0.5} {-start 1e-3 -end 2e-3} {} recovery_10mv_ms
expect_failure recovery_drifting_start recovery.tcl {recovery_record -1.0 20e-3 0.0 0.2 0.5} {} {} recovery_10mv_ms
# The same drift of 0.2 V/s moves out by 0.2 mV over a quiet time of 1 ms, under
# the quarter of the 1 mV band, and the level is the mean over that time.
expect_figure recovery_drift_before_quiet recovery.tcl {recovery_record -1.0 20e-3 0.0 0.2 0.5} {-quiet 1e-3} {} recovery_10mv_ms 67.7 68.4
expect_failure recovery_ends_in_step recovery.tcl {recovery_record -1.0 20e-3 0.0 0.0 5.5e-3} {} {} recovery_10mv_ms
expect_failure recovery_missing_file recovery.tcl {list} {} {} recovery_10mv_ms
expect_failure recovery_garbled_text recovery.tcl {recovery_case recovery_linear.txt "6.000e-03 1.19O"} {} {} recovery_10mv_ms
expect_failure recovery_garbled_columns recovery.tcl {recovery_case recovery_linear.txt "6.000e-03 1.190 6.000e-03 0.0"} {} {} recovery_10mv_ms
expect_failure recovery_end_before_start recovery.tcl {recovery_case recovery_linear.txt ""} {-start 6e-3 -end 5e-3} {} recovery_10mv_ms
expect_failure recovery_bad_option recovery.tcl {recovery_case recovery_linear.txt ""} {-end soon} {} recovery_10mv_ms

# Channel transient runner
# A stand-in for ngspice answers each case; the runner must take the fast
# run's figures, fall back to the header's setting only on a stop, and
# fail on everything else.
proc script_case {name script stub_case arguments expect_status present absent} {
    set folder [case_folder $name]
    foreach file {header.spice cells.spice} {
        set handle [open [file join $folder $file] w]
        puts $handle "* $file"
        close $handle
    }
    set environment [list SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] STUB_CASE $stub_case]
    if {$name eq "runner_missing_header"} {
        set environment [lreplace $environment 0 1 SIGNOFF_HEADER ""]
    }
    lassign [run_script $script $folder $arguments $environment] status output
    set ok [expr {$status == $expect_status}]
    foreach pair $present {
        lassign $pair figure_name value
        if {[figure $output $figure_name] ne $value} {
            set ok 0
        }
    }
    foreach figure_name $absent {
        if {[figure $output $figure_name] ne ""} {
            set ok 0
        }
    }
    result $name $ok "status $status: $output"
}
proc runner_case {name stub_case arguments expect_status present absent} {
    script_case $name channel_tran.tcl $stub_case $arguments $expect_status $present $absent
}
set runner_args {-deck tests/cases/stub_deck.sp -fast "method=gear reltol=1e-3" -ngspice tests/cases/stub_ngspice.sh -post tests/cases/stub_post.tcl}
runner_case runner_fast ok $runner_args 0 {{fast_figure 1} {post_figure 4}} {tight_figure measured}
runner_case runner_stop_retry stop $runner_args 0 {{retry_figure 3} {post_figure 4}} {fast_figure tight_figure}
runner_case runner_stop_twice stoptwice $runner_args 0 {{tight_figure 2} {post_figure 4}} {fast_figure retry_figure}
runner_case runner_stop_all stopall $runner_args 1 {} {fast_figure retry_figure tight_figure post_figure}
runner_case runner_error error $runner_args 1 {} {fast_figure tight_figure post_figure}
runner_case runner_error_exit_zero quiet $runner_args 1 {} {fast_figure tight_figure post_figure}
runner_case runner_post_fails norecord $runner_args 1 {} {post_figure}
runner_case runner_logic_missing nologic $runner_args 1 {} {fast_figure tight_figure post_figure}
runner_case runner_transient_op fallback $runner_args 1 {} {fast_figure tight_figure post_figure}
runner_case runner_missing_header ok $runner_args 1 {} {fast_figure tight_figure}
runner_case runner_missing_deck ok {-deck tests/cases/no_deck.sp -fast "reltol=1e-3" -ngspice tests/cases/stub_ngspice.sh} 1 {} {fast_figure tight_figure}
runner_case runner_bad_setting ok {-deck tests/cases/stub_deck.sp -fast "reltol=1e-3\n.include x" -ngspice tests/cases/stub_ngspice.sh} 1 {} {fast_figure tight_figure}
runner_case runner_unknown_option ok {-deck tests/cases/stub_deck.sp -fast "reltol=1e-3" -speed high -ngspice tests/cases/stub_ngspice.sh} 1 {} {fast_figure tight_figure}
proc runner_decks {} {
    # two stops leave three decks: the fast one with its setting and the
    # included file's $ROOT resolved, the retry at the default retry setting,
    # and the tight one with no setting of its own
    set folder [file join $::scratch runner_stop_twice]
    foreach name {fast retry tight} {
        set path [file join $folder $name.sp]
        if {![file exists $path]} {
            result runner_decks 0 "no $name.sp in $folder"
            return
        }
        set handle [open $path r]; set text($name) [read $handle]; close $handle
    }
    set ok [regexp -line {^\.option method=gear reltol=1e-3$} $text(fast)]
    set ok [expr {$ok && [string first "sim_args=\[\"$::root/build/rtl/prodtest\"\]" $text(fast)] >= 0}]
    set ok [expr {$ok && [string first {$ROOT} $text(fast)] < 0}]
    set ok [expr {$ok && [regexp -line {^\.option method=gear reltol=1e-4 xtrtol=5$} $text(retry)]}]
    set ok [expr {$ok && ![regexp -line {^\.option } $text(tight)]}]
    result runner_decks $ok "fast.sp, retry.sp and tight.sp in $folder"
}
runner_decks

# without -fast the runner uses its own fast setting
runner_case runner_default_fast ok {-deck tests/cases/stub_deck.sp -ngspice tests/cases/stub_ngspice.sh} 0 {{fast_figure 1}} {tight_figure}
proc runner_default_setting {} {
    set path [file join $::scratch runner_default_fast fast.sp]
    set ok [file readable $path]
    if {$ok} {
        set handle [open $path r]; set text [read $handle]; close $handle
        set ok [regexp -line {^\.option method=gear reltol=1e-4 xtrtol=7$} $text]
    }
    result runner_default_setting $ok "the default fast setting in $path"
}
runner_default_setting

# Settled start
# A stand-in for ngspice writes the settling run's raw file; the deck must
# start from its last levels, skip device-internal nodes and currents, and
# fail on a stop at every attempt or an unreadable record.
set start_args {-deck tests/cases/stub_deck.sp -ngspice tests/cases/stub_settle_ngspice.sh}
script_case start_nodeset preamp_start.tcl ok $start_args 0 {{start_lines 2} {nodeset_x 1} {gain_db 46.0}} {ic_x}
script_case start_retry preamp_start.tcl stoponce $start_args 0 {{start_lines 2} {gain_db 46.0}} {}
script_case start_stop_all preamp_start.tcl stopall $start_args 1 {} {gain_db start_lines}
script_case start_short preamp_start.tcl short $start_args 1 {} {gain_db start_lines}
script_case start_garbled preamp_start.tcl garbled $start_args 1 {} {gain_db start_lines}
script_case start_deck_error preamp_start.tcl deckerror $start_args 1 {} {gain_db}
script_case start_deck_stop preamp_start.tcl deckstop $start_args 1 {} {gain_db}
script_case start_deck_transient_op preamp_start.tcl deckfallback $start_args 1 {} {gain_db}
script_case start_ic_renamed preamp_start.tcl ok [concat $start_args {-start ic -from xdut. -to xdut.xpre.}] 0 {{start_lines 1} {ic_x 1} {gain_db 46.0}} {nodeset_x}
script_case start_ic_needs_from preamp_start.tcl ok [concat $start_args {-start ic}] 1 {} {gain_db}
script_case start_bad_kind preamp_start.tcl ok [concat $start_args {-start op}] 1 {} {gain_db}
script_case start_channel channel_tran.tcl ok [concat $start_args {-settle tests/cases/stub_deck.sp -from xdut. -to xdut.xpre.}] 0 {{start_lines 1} {ic_x 1} {gain_db 46.0}} {nodeset_x}

# Held start of the loop decks
# A stand-in for ngspice runs the deck's transient alone and then the whole
# deck; the nodesets must be the levels at the deck's reading time, and a
# transient operating point in either run, a stop, an error, a missing or
# garbled log or raw file, or a log without figures must fail.
set loop_args {-deck tests/cases/stub_loop_deck.sp -ngspice tests/cases/stub_loop_ngspice.sh}
script_case loop_clean loop_start.tcl ok $loop_args 0 {{nodesets 2} {nodeset_cmfb 1} {pm_deg 81.5}} {}
script_case loop_fallback loop_start.tcl fallback $loop_args 1 {} {pm_deg}
script_case loop_settle_fallback loop_start.tcl settlefallback $loop_args 1 {} {pm_deg nodesets}
script_case loop_settle_stop loop_start.tcl settlestop $loop_args 1 {} {pm_deg nodesets}
script_case loop_short loop_start.tcl short $loop_args 1 {} {pm_deg nodesets}
script_case loop_garbled_raw loop_start.tcl garbledraw $loop_args 1 {} {pm_deg nodesets}
script_case loop_error loop_start.tcl error $loop_args 1 {} {pm_deg}
script_case loop_no_log loop_start.tcl nolog $loop_args 1 {} {pm_deg}
script_case loop_garbled_log loop_start.tcl garbled $loop_args 1 {} {pm_deg}
script_case loop_no_figure loop_start.tcl none $loop_args 1 {} {pm_deg}
script_case loop_missing_deck loop_start.tcl ok {-deck tests/cases/no_deck.sp -ngspice tests/cases/stub_loop_ngspice.sh} 1 {} {pm_deg}
script_case loop_no_reading_time loop_start.tcl ok {-deck tests/cases/stub_deck.sp -ngspice tests/cases/stub_loop_ngspice.sh} 1 {} {pm_deg nodesets}
proc loop_decks {} {
    # the transient alone stops at the reading time, not at the deck's end,
    # and writes only its last ten steps
    set folder [file join $::scratch loop_clean]
    set path [file join $folder deck_settle.sp]
    set ok [file readable $path]
    if {$ok} {
        set handle [open $path r]; set text [read $handle]; close $handle
        set ok [regexp -line {^tran 1e-09 9.5e-06 9.49e-06 1e-09$} $text]
        set ok [expr {$ok && ![regexp -line {^\s*meas } $text]}]
    }
    result loop_settle_deck $ok "the transient alone in $path"
}
loop_decks

# Two reading times leave the held levels undefined
proc loop_two_times {} {
    set folder [case_folder loop_two_times]
    set handle [open [file join $::root tests cases stub_loop_deck.sp] r]
    set text [read $handle]
    close $handle
    set text [string map {"v(x060.sump) at=9.5e-06" "v(x060.sump) at=9.6e-06"} $text]
    set deck [file join $folder two_times.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    script_case loop_two_times loop_start.tcl ok [list -deck $deck -ngspice tests/cases/stub_loop_ngspice.sh] 1 {} {pm_deg nodesets}
}
loop_two_times

# Another script calls the held start with its own run names, and each run
# keeps its own files
proc loop_caller {} {
    global root
    set folder [case_folder loop_caller]
    foreach file {header.spice cells.spice} {
        set handle [open [file join $folder $file] w]
        puts $handle "* $file"
        close $handle
    }
    lassign [run_script ../tests/cases/stub_held_caller.tcl $folder {} [list SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] STUB_CASE ok]] status output
    set ok [expr {$status == 0 && [figure $output ota1_pm_deg] eq "81.5" && [figure $output ota2_pm_deg] eq "81.5"}]
    foreach file {ota1.log ota1_settle.log ota1_nodeset.inc ota2.log ota2_settle.log ota2_nodeset.inc} {
        if {![file exists [file join $folder $file]]} {
            set ok 0
        }
    }
    result loop_caller $ok "status $status: $output"
}
loop_caller

# Finger merging
# tests/cases/merge_fingers.spice holds four fingers of one PMOS, two of them
# turned round, so the drain side of the merged X1 takes the source areas of
# X2 and X4: ad = 1 + 5 + 7 + 17 = 30p and pd = 4 + 12 + 16 + 30 = 62u. X9
# already has two fingers, and X7 is a dummy shorted on all four terminals.
proc merge_input {folder old new} {
    global root
    set handle [open [file join $root tests cases merge_fingers.spice] r]
    set text [read $handle]
    close $handle
    set start [string first $old $text]
    if {$old ne "" && $start >= 0} {
        set text [string replace $text $start [expr {$start + [string length $old] - 1}] $new]
    }
    set handle [open [file join $folder in.spice] w]
    puts -nonewline $handle $text
    close $handle
}

proc merge_run {name old new} {
    set folder [case_folder $name]
    merge_input $folder $old $new
    set output [file join $folder out.spice]
    lassign [run_script merge_fingers.tcl $folder [list [file join $folder in.spice] $output] {}] status text
    set lines {}
    if {[file readable $output]} {
        set handle [open $output r]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
    }
    return [list $status $text $lines]
}

proc merge_checks {} {
    lassign [merge_run merge_fingers "" ""] status text lines
    result merge_summary [expr {$status == 0 && [string trim $text] eq "merged 9 MOS instances into 4, 1 left out"}] \
        "status $status: $text"
    result merge_header [string match "* Generated by scripts/merge_fingers.tcl from *" [lindex $lines 0]] [lindex $lines 0]

    set expected "X1 d1 g1 tail tail sg13_lv_pmos ad=30p pd=62u as=29p ps=58u w=20u ng=4 l=1u pre_layout=0"
    result merge_turned_fingers [expr {[lsearch -exact $lines $expected] == 3}] "X1 reads [lsearch -inline -glob $lines {X1 *}]"
    set expected "X9 vss g2 d2 vss sg13_lv_nmos ad=900f pd=4.7u as=1.6p ps=8.9u w=6u l=1u ng=3 pre_layout=0"
    result merge_given_fingers [expr {$expected in $lines}] "X9 reads [lsearch -inline -glob $lines {X9 *}]"

    set kept [expr {"X5 d2 g2 tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0" in $lines
        && "X6 d2 g2 tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=3u pre_layout=0" in $lines}]
    result merge_lengths_apart $kept "X5 and X6 must stay as written"
    set gone 1
    foreach name {X2 X3 X4 X7 X10} {
        if {[lsearch -glob $lines "$name *"] >= 0} {
            set gone 0
        }
    }
    result merge_absorbed_and_dummy $gone "X2, X3, X4, X7 and X10 must not be written"

    # Everything but the transistors, in the order of the input
    set others {}
    foreach line [lrange $lines 1 end] {
        if {![string match "X* sg13_*" $line]} {
            lappend others $line
        }
    }
    set expected [list "* input pair slice, written by hand" ".subckt pair d1 d2 g1 g2 tail vss" "C1 d1 vss 59f" \
        "Rfloat0 d2 0" "+ 1e15" "X8 g1 g2 cap_cmim l=7.63u w=7.63u" ".ends pair"]
    result merge_copied_lines [expr {$others eq $expected}] "other lines: [join $others { | }]"
}
merge_checks

# A failed run must leave no output, so a stale one is put in its place first.
proc merge_failure {name old new {input ""}} {
    set folder [case_folder $name]
    merge_input $folder $old $new
    if {$input eq ""} {
        set input [file join $folder in.spice]
    }
    set output [file join $folder out.spice]
    set handle [open $output w]
    puts $handle "* stale"
    close $handle
    lassign [run_script merge_fingers.tcl $folder [list $input $output] {}] status text
    result $name [expr {$status != 0 && ![file exists $output] && ![string match "merged *" $text]}] "status $status: $text"
}
merge_failure merge_missing_file "" "" [file join $scratch merge_missing_file none.spice]
merge_failure merge_no_length "w=5u l=1u pre_layout=0" "w=5u pre_layout=0"
merge_failure merge_no_width "w=2u l=2u" "l=2u"
merge_failure merge_garbled_value "w=5u" "w=5uu"
merge_failure merge_three_nets "X5 d2 g2 tail tail" "X5 d2 g2 tail"
merge_failure merge_parameter_form "l=3u pre_layout=0" "l=3u pre_layout"
merge_failure merge_no_subckt ".subckt pair" "* .subckt pair"

# One-bit streams
# A dithered stream has a known SNDR: with P(1) = (1 + x)/2 each bit is x
# plus independent noise, so the noise is white with power 1 - <x^2> over the
# 32768 bins up to fs/2. x is a tone of amplitude a at frequency f and, if
# given, a second one of amplitude b at 3 kHz, which counts as distortion.
set sndr_points 65536
set sndr_streams [dict create]
proc dithered_text {a f b seed codes} {
    global sndr_points sndr_streams clock pi
    set key [list $a $f $b $seed $codes]
    if {[dict exists $sndr_streams $key]} {
        return [dict get $sndr_streams $key]
    }
    expr {srand($seed)}
    set lines {}
    for {set n 0} {$n < $sndr_points} {incr n} {
        set x [expr {$a * sin(2.0 * $pi * $f * $n / $clock) + $b * sin(2.0 * $pi * 3000.0 * $n / $clock)}]
        set one [expr {rand() < (1.0 + $x) / 2.0}]
        if {$codes eq "01"} {
            lappend lines $one
        } else {
            lappend lines [expr {$one ? "+1" : "-1"}]
        }
    }
    set text "[join $lines \n]\n"
    dict set sndr_streams $key $text
    return $text
}
proc dithered_record {a f b codes drop padding folder} {
    set text [dithered_text $a $f $b 7 $codes]
    if {$drop} {
        set text [string range $text [expr {2 * $drop}] end]
    }
    set text "[string repeat 1\n $padding]$text"
    set handle [open [file join $folder bits.txt] w]
    puts -nonewline $handle $text
    close $handle
}
proc dithered_sndr {a b bins} {
    global sndr_points
    set noise [expr {(1.0 - $a * $a / 2.0 - $b * $b / 2.0) * $bins / ($sndr_points / 2.0) + $b * $b / 2.0}]
    return [expr {10.0 * log10($a * $a / 2.0 / $noise)}]
}
proc expect_near {name file_maker arguments figure_name value tolerance} {
    expect_figure $name sndr.tcl $file_maker $arguments {} $figure_name \
        [expr {$value - $tolerance}] [expr {$value + $tolerance}]
}

# The default band holds bins 5 to 256 (DC lobe out, up to 4 kHz), the wide
# one 5 to 4096. Over seeds the figure of such a stream scatters by 0.4 dB
# (one sigma) with 252 bins, by 0.17 dB with 4092 and by 0.6 dB with 156, and
# its tone level by 0.13 dB. The tolerances are 2.5 sigma or more and under
# a factor of 2 in noise power (3 dB).
set wide {-high_hz 64000}
set plain {dithered_record 0.5 1000 0.0 01 0 0}
expect_near sndr_dithered_band $plain {} sndr_db [dithered_sndr 0.5 0.0 252] 1.0
expect_near sndr_dithered_wide $plain $wide sndr_db [dithered_sndr 0.5 0.0 4092] 0.5
expect_near sndr_dithered_level $plain $wide tone_dbfs -6.02 0.4
expect_near sndr_plus_minus_codes {dithered_record 0.5 1000 0.0 pm 0 0} $wide sndr_db [dithered_sndr 0.5 0.0 4092] 0.5
expect_near sndr_other_tone {dithered_record 0.7 2000 0.0 01 0 0} {-frequency_hz 2000 -high_hz 64000} sndr_db [dithered_sndr 0.7 0.0 4092] 0.5
expect_near sndr_second_tone_in_band {dithered_record 0.5 1000 0.25 01 0 0} {} sndr_db [dithered_sndr 0.5 0.25 252] 0.8
expect_near sndr_second_tone_cut {dithered_record 0.5 1000 0.25 01 0 0} {-high_hz 2500} sndr_db [dithered_sndr 0.5 0.0 156] 1.5
expect_near sndr_low_edge $plain {-low_hz 100 -high_hz 64000} sndr_db [dithered_sndr 0.5 0.0 4090] 0.5

# A longer record is cut to its last 65536 bits.
expect_near sndr_longer_record {dithered_record 0.5 1000 0.0 01 0 1000} $wide sndr_db [dithered_sndr 0.5 0.0 4092] 0.5

# The ideal loop of generate::modulator at -6 dBFS, 1 kHz: its shaped noise
# must not leak into the band through the window.
proc ideal_record {folder} {
    global sndr_points clock pi
    set inputs {}
    for {set n 0} {$n < $sndr_points} {incr n} {
        lappend inputs [expr {0.5 * sin(2.0 * $pi * 1000.0 * $n / $clock)}]
    }
    set handle [open [file join $folder bits.txt] w]
    puts $handle [join [generate::modulator $inputs] \n]
    close $handle
}
expect_figure sndr_ideal_modulator sndr.tcl ideal_record {} {} sndr_db 78.0 95.0

proc mixed_codes {folder} {
    set handle [open [file join $folder bits.txt] w]
    puts $handle [join [lrepeat 40000 1 0] \n]
    puts $handle -1
    close $handle
}
proc garbled_bits {line folder} {
    dithered_record 0.5 1000 0.0 01 0 0 $folder
    set handle [open [file join $folder bits.txt] a]
    puts $handle $line
    close $handle
}
expect_failure sndr_wrong_frequency sndr.tcl $plain {-frequency_hz 1500} {} sndr_db
expect_failure sndr_tone_out_of_band sndr.tcl $plain {-frequency_hz 5000} {} sndr_db
expect_failure sndr_short_record sndr.tcl {dithered_record 0.5 1000 0.0 01 1 0} {} {} sndr_db
expect_failure sndr_missing_file sndr.tcl {list} {} {} sndr_db
expect_failure sndr_garbled_code sndr.tcl {garbled_bits 2} {} {} sndr_db
expect_failure sndr_garbled_text sndr.tcl {garbled_bits "1 0"} {} {} sndr_db
expect_failure sndr_blank_line sndr.tcl {garbled_bits "\n1"} {} {} sndr_db
expect_failure sndr_mixed_codes sndr.tcl mixed_codes {} {} sndr_db
expect_failure sndr_bad_points sndr.tcl $plain {-points 60000} {} sndr_db
expect_failure sndr_bad_option sndr.tcl $plain {-high_hz four} {} sndr_db

# Channel model
# tests/cases/model_typical.txt holds one set of plusargs; given ones go
# first, because $value$plusargs takes the first match.
set model_vvp [file join $root build model model_tb]
set model_typical {}
set handle [open [file join $root tests cases model_typical.txt] r]
foreach line [split [read $handle] \n] {
    if {[string trim $line] ne ""} {
        lappend model_typical [string trim $line]
    }
}
close $handle

proc run_model {arguments {drop ""}} {
    global model_vvp model_typical
    set given {}
    foreach argument [concat $arguments $model_typical] {
        if {$drop ne "" && [string match "+$drop=*" $argument]} continue
        lappend given $argument
    }
    set status 0
    if {[catch {exec vvp -n $model_vvp {*}$given 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

proc model_count_case {name vtest low high} {
    set out [file join [case_folder $name] count.txt]
    lassign [run_model [list +mode=test +vtest=$vtest +out=$out]] status output
    set value [figure $output model_count]
    set written ""
    if {[file readable $out]} {
        set handle [open $out r]
        set written [figure [read $handle] model_count]
        close $handle
    }
    result $name [expr {$status == 0 && $value ne "" && $value == $written && $value >= $low && $value <= $high}] \
        "status $status, model_count $value, file $written, expected $low to $high: $output"
}
model_count_case model_count_low -0.2 62 66
model_count_case model_count_zero 0 126 130
model_count_case model_count_high 0.2 190 194

# Every parameter that a mode reads must be given.
proc model_missing_case {name mode_arguments names} {
    set folder [case_folder $name]
    set wrong {}
    foreach parameter $names {
        lassign [run_model [concat $mode_arguments +out=[file join $folder out.txt]] $parameter] status output
        if {$status == 0 || ![string match "*+$parameter*" $output]} {
            lappend wrong $parameter
        }
    }
    result $name [expr {[llength $wrong] == 0}] "ran or did not name: $wrong"
}
set modulator_names {cs1_pf ci1_pf ota1_a0_db ota1_gbw_mhz ota1_slew_vus ota1_tau_ns ota1_white_nv
    ota1_flicker_v2 cs2_pf ci2_pf ota2_a0_db ota2_gbw_mhz ota2_slew_vus ota2_tau_ns cmp_offset_mv temp_c vref seed}
set preamp_names {pre_gain_db pre_flow_hz pre_fhigh_khz pre_white_nv pre_flicker_v2}
model_missing_case model_missing_test {+mode=test +vtest=0.2} [concat $modulator_names mode out vtest]
model_missing_case model_missing_sndr {+mode=sndr +amplitude=0.2 +frequency_hz=1000 +clocks=100} \
    [concat $modulator_names clocks amplitude frequency_hz]
model_missing_case model_missing_channel {+mode=channel +amplitude=1e-3 +frequency_hz=1000 +clocks=100} $preamp_names

proc model_garbled_case {name argument parameter} {
    set folder [case_folder $name]
    lassign [run_model [list $argument +mode=sndr +amplitude=0.2 +frequency_hz=1000 +clocks=100 +out=[file join $folder out.txt]]] status output
    result $name [expr {$status != 0 && [string match "*+$parameter*" $output]}] "status $status: $output"
}
model_garbled_case model_garbled_number +ota1_a0_db=6o ota1_a0_db
model_garbled_case model_garbled_exponent +ota1_flicker_v2=1e- ota1_flicker_v2
model_garbled_case model_garbled_clocks +clocks=1e3 clocks
model_garbled_case model_negative_capacitor +cs2_pf=-0.25 cs2_pf
model_garbled_case model_unknown_mode +mode=record mode

# Typical figures and repeatability
# The same seed gives the same stream; at -6 dBFS the model reads 76 to 82 dB
# and its first integrator swings about 0.27 V a side (0.55 V differential).
proc model_stream {name arguments} {
    set out [file join [case_folder $name] bits.txt]
    lassign [run_model [concat $arguments [list +out=$out]]] status output
    return [list $status $output $out]
}
set sndr_arguments {+mode=sndr +amplitude=0.2 +frequency_hz=1000 +clocks=65536}
lassign [model_stream model_sndr_typical $sndr_arguments] status output first_stream
set swing [figure $output integrator1_peak_v]
result model_swing [expr {$swing ne "" && $swing > 0.45 && $swing < 0.65}] "integrator1_peak_v = $swing"
if {$status == 0} {
    lassign [run_script sndr.tcl [file dirname $first_stream] {} {}] status output
    set value [figure $output sndr_db]
    result model_sndr_typical [expr {$status == 0 && $value ne "" && $value >= 76.0 && $value <= 82.0}] "sndr_db = $value: $output"
} else {
    result model_sndr_typical 0 "model run failed: $output"
}
lassign [model_stream model_repeat [concat +clocks=2000 $sndr_arguments]] status output second_stream
lassign [model_stream model_other_seed [concat +clocks=2000 +seed=2 $sndr_arguments]] status output third_stream
proc head_text {path count} {
    if {![file readable $path]} {
        return ""
    }
    set handle [open $path r]
    set lines [lrange [split [read $handle] \n] 0 [expr {$count - 1}]]
    close $handle
    return $lines
}
set reference [head_text $first_stream 2000]
result model_same_seed [expr {[llength $reference] == 2000 && $reference eq [head_text $second_stream 2000]}] "streams differ"
result model_other_seed [expr {[llength $reference] == 2000 && $reference ne [head_text $third_stream 2000]}] "streams equal"

proc model_channel_case {} {
    lassign [model_stream model_channel {+mode=channel +amplitude=1e-3 +frequency_hz=1000 +clocks=65536}] status output stream
    if {$status != 0} {
        result model_channel 0 "model run failed: $output"
        return
    }
    lassign [run_script sndr.tcl [file dirname $stream] {-low_hz 100} {}] status output
    set level [figure $output tone_dbfs]
    set value [figure $output sndr_db]
    # 40 nV/rtHz and 1e-12 V2/f from 100 Hz to 4 kHz are 3.15 uVrms, 47.0 dB under 1 mV peak.
    result model_channel [expr {$status == 0 && $value ne "" && abs($value - 47.0) < 1.0 && abs($level + 6.24) < 0.1}] \
        "tone_dbfs = $level, sndr_db = $value"
}
model_channel_case

# Clock generator records
# Five clocks of the six phases with 0.5 ns edges. Phase 1 leaves with p1e at
# 10 ns and p1eb at 10.2 ns, then p1 after the advance and p1b 0.1 ns later, and
# p2 rises gap12 after p1b (p2b skew ns after p2). Phase 2 leaves with p2 at
# half a period plus 10 ns and p2b 0.1 ns later, and p1e rises gap21 after p2b.
proc clock_edges {gap12 gap21 advance skew} {
    global period
    set ns 1e-9
    set half [expr {$period / 2}]
    foreach name {p1 p1b p1e p1eb p2 p2b} {
        set edges($name) {}
    }
    for {set k 0} {$k < 5} {incr k} {
        set base [expr {(($k + 1) * $period) / $ns}]
        set early_off [expr {$base + 10.2}]
        set first_off [expr {$early_off + $advance + 0.1}]
        set second_off [expr {$base + $half / $ns + 10.1}]
        set first_on [expr {$second_off + $gap21}]
        lappend edges(p1e) [list [expr {$base + 10.0}] 0] [list $first_on 1]
        lappend edges(p1eb) [list $early_off 1] [list [expr {$first_on + 0.1}] 0]
        lappend edges(p1) [list [expr {$first_off - 0.1}] 0] [list [expr {$first_on + 5.0}] 1]
        lappend edges(p1b) [list $first_off 1] [list [expr {$first_on + 5.1}] 0]
        lappend edges(p2) [list [expr {$first_off + $gap12}] 1] [list [expr {$second_off - 0.1}] 0]
        lappend edges(p2b) [list [expr {$first_off + $gap12 + $skew}] 0] [list $second_off 1]
    }
    return [array get edges]
}

# Level of one phase at t (ns), from its edges and its level before the first
proc clock_level {edges start t} {
    global vdd
    set level $start
    foreach edge $edges {
        lassign $edge centre to
        set from [expr {$to ? 0.0 : $vdd}]
        set target [expr {$to ? $vdd : 0.0}]
        if {$t <= $centre - 0.25} {
            break
        } elseif {$t >= $centre + 0.25} {
            set level $target
        } else {
            set level [expr {$from + ($target - $from) * ($t - $centre + 0.25) / 0.5}]
            break
        }
    }
    return $level
}

proc clock_record {gap12 gap21 advance skew folder} {
    global vdd period
    array set edges [clock_edges $gap12 $gap21 $advance $skew]
    array set start [list p1 $vdd p1b 0.0 p1e $vdd p1eb 0.0 p2 0.0 p2b $vdd]
    set grid [list 500.0 [expr {6.5 * $period / 1e-9}]]
    foreach name [array names edges] {
        foreach edge $edges($name) {
            set centre [lindex $edge 0]
            lappend grid [expr {$centre - 0.25}] [expr {$centre + 0.25}]
        }
    }
    set handle [open [file join $folder clock.txt] w]
    foreach t [lsort -real -unique $grid] {
        set line ""
        foreach name {p1 p1b p1e p1eb p2 p2b} {
            append line [format " %.12e %.9e" [expr {$t * 1e-9}] [clock_level $edges($name) $start($name) $t]]
        }
        puts $handle [string trim $line]
    }
    close $handle
}

proc clock_flat {folder} {
    set handle [open [file join $folder clock.txt] w]
    foreach t {1e-6 2e-6 3e-6} {
        puts $handle "$t 1.2 $t 0.0 $t 1.2 $t 0.0 $t 0.0 $t 1.2"
    }
    close $handle
}

# A good record with one number of its tenth line made unreadable
proc clock_garbled {folder} {
    clock_record 7.0 9.0 6.0 0.1 $folder
    set path [file join $folder clock.txt]
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lset lines 9 [regsub {\S+$} [lindex $lines 9] 1.2.0]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

set clock_env [list SIGNOFF_VDD $vdd]
expect_figure clock_gaps clock_timing.tcl {clock_record 7.0 9.0 6.0 0.1} {} $clock_env nonoverlap_ns 6.99 7.01
expect_figure clock_gaps_other_order clock_timing.tcl {clock_record 9.0 7.0 6.0 0.1} {} $clock_env nonoverlap_ns 6.99 7.01
expect_figure clock_advance clock_timing.tcl {clock_record 7.0 9.0 6.0 0.1} {} $clock_env p1e_advance_ns 5.99 6.01
expect_figure clock_advance_swapped clock_timing.tcl {clock_record 7.0 9.0 -2.0 0.1} {} $clock_env p1e_advance_ns -2.01 -1.99
expect_figure clock_complement_early clock_timing.tcl {clock_record 7.0 9.0 6.0 -10.0} {} $clock_env nonoverlap_ns -3.01 -2.99
expect_failure clock_missing_file clock_timing.tcl {list} {} $clock_env nonoverlap_ns
expect_failure clock_missing_vdd clock_timing.tcl {clock_record 7.0 9.0 6.0 0.1} {} {} nonoverlap_ns
expect_failure clock_garbled clock_timing.tcl {clock_garbled} {} $clock_env nonoverlap_ns
expect_failure clock_short_line clock_timing.tcl {garble clock.txt "2.0e-9 0.0 2.0e-9 1.0"} {} $clock_env nonoverlap_ns
expect_failure clock_no_edges clock_timing.tcl {clock_flat} {} $clock_env nonoverlap_ns


# clockgen run time
# A stand-in for ngspice burns twice the CPU time on the old cell's deck, so
# the ratio reads near 0.5; a swapped pair would read 2.
proc speed_case {name stub_case arguments expect_status low high} {
    set folder [case_folder $name]
    set handle [open [file join $folder header.spice] w]
    puts $handle "* header"
    close $handle
    set handle [open [file join $folder cells.spice] w]
    puts $handle ".subckt clockgen clk p1 vdd vss\n.ends clockgen"
    close $handle
    set handle [open [file join $folder clockgen_old.spice] w]
    puts $handle "* old cell\n.subckt clockgen clk p1 vdd vss\nr1 clk p1 1k\n.ends clockgen"
    close $handle
    set environment [list SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] STUB_CASE $stub_case]
    set arguments [string map [list FOLDER $folder] $arguments]
    lassign [run_script clockgen_speed.tcl $folder $arguments $environment] status output
    set ratio [figure $output cpu_ratio]
    if {$expect_status == 0} {
        set ok [expr {$status == 0 && $ratio ne "" && $ratio >= $low && $ratio <= $high
            && [figure $output old_points] == 1000 && [figure $output new_points] == 800}]
    } else {
        set ok [expr {$status != 0 && $ratio eq ""}]
    }
    result $name $ok "status $status: $output"
}
set speed_args {-deck tests/cases/stub_deck.sp -ngspice tests/cases/stub_speed_ngspice.sh -old FOLDER/clockgen_old.spice}
speed_case speed_half ok $speed_args 0 0.35 0.65
speed_case speed_stop stop $speed_args 1 0 0
speed_case speed_no_points nopoints $speed_args 1 0 0
speed_case speed_no_old ok {-deck tests/cases/stub_deck.sp -ngspice tests/cases/stub_speed_ngspice.sh} 1 0 0
speed_case speed_old_without_cell ok {-deck tests/cases/stub_deck.sp -ngspice tests/cases/stub_speed_ngspice.sh -old FOLDER/header.spice} 1 0 0

puts ""
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
