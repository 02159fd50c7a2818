# Model bench, and the model stage of the test bench
#
# Every parameter of the real-number model comes from a block run at the run's
# own corner, through the header and netlist that signoff hands this command.
# A parameter that no block run gives stops the run with its name; nothing
# stands in for it.
source [file join [file dirname [info script]] spice_lib.tcl]
set spice::tool model

array set option {-mode sndr -ngspice ngspice -model build/model/model_tb}
spice::options option $argv
if {$option(-mode) ni {sndr test}} {
    spice::fail "-mode is sndr or test, not '$option(-mode)'"
}

# The agreement is read at the corners only, so a mismatch sample of the test
# bench keeps its transistor figures and skips the model.
if {$option(-mode) eq "test" && [info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    puts "model: mismatch sample $::env(SIGNOFF_SEED), so the model stage is not run; count_diff is read in the corner runs"
    exit 0
}

lassign [spice::prepare $option(-ngspice)] folder header netlist
set model [file join $spice::root $option(-model)]
if {![file readable $model]} {
    spice::fail "cannot read the compiled model $model (make model)"
}

proc corner_number {name} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        spice::fail "environment variable $name is missing or not a number"
    }
    return $::env($name)
}

# Figures a block run printed, into the parameter array
proc take {output names run} {
    global parameter
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $output -> value]
            || ![string is double -strict $value]} {
            spice::fail "block run $run gave no $name ($run.log)"
        }
        set parameter($name) $value
        puts "$name = $value"
    }
}

# One block run of a deck, with any lines that start it ahead of its circuit
proc block_run {name deck {start ""}} {
    global folder header netlist
    lassign [spice::read_deck $deck] title circuit control
    return [spice::run_whole $folder $name "$title\n.include $header\n.include $netlist\n$start$circuit$control\n" "block run $name"]
}

# A held deck, every .op started from its own settled transient
proc held_run {name deck} {
    global folder header netlist
    return [spice::read_text [spice::held_start $folder $header $netlist $deck $name]]
}

# Capacitors
# Cs is the sampler's plate on each side and Ci the MIM units between the
# p-side summing node and outp, both as the integrator cells place them. One
# .ac run gives each at the corner's MIM model.
proc integrator_caps {cell} {
    set text [spice::read_text [file join $spice::root cells $cell.spice]]
    set side ""
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[string match xsp* [lindex $words 0]] && "sampler" in $words} {
            regexp {side=(\S+)} $line -> side
        }
        if {[lrange $words 1 3] eq {sump outp cap_cmim}} {
            if {![regexp {w=(\S+)} $line -> w] || ![regexp {l=(\S+)} $line -> l]} {
                spice::fail "$cell: unread capacitor line '$line'"
            }
            lappend units $w $l
        }
    }
    if {$side eq "" || [llength $units] == 0} {
        spice::fail "$cell: no sampling plate or no integrating capacitor found"
    }
    return [list $side $units]
}

set deck "* capacitors at the corner\n.include $header\n"
set probes {}
foreach {cell sampled integrating} {integ1 cs1_pf ci1_pf integ2 cs2_pf ci2_pf} {
    lassign [integrator_caps $cell] side units
    append deck "v$sampled n$sampled 0 dc 0 ac 1\nx$sampled n$sampled 0 cap_cmim w=$side l=$side\n"
    append deck "v$integrating n$integrating 0 dc 0 ac 1\n"
    set k 0
    foreach {w l} $units {
        append deck "x${integrating}_[incr k] n$integrating 0 cap_cmim w=$w l=$l\n"
    }
    lappend probes $sampled $integrating
}
append deck ".control\nac lin 1 1k 1k\n"
foreach name $probes {
    append deck "let c = -imag(i(v$name))/(2*pi*1k)*1e12\necho \"$name = \$&c\"\n"
}
append deck ".endc\n.end\n"
lassign [spice::run $folder capacitors $deck] verdict output
if {$verdict ne "ok"} {
    spice::fail "the capacitor run failed: $output"
}
take $output $probes capacitors

# Block runs
take [held_run model_ota1 benches/model_ota1.sp] {ota1_a0_db ota1_gbw_mhz ota1_white_nv ota1_flicker_v2} model_ota1
take [held_run model_ota2 benches/model_ota2.sp] {ota2_a0_db ota2_gbw_mhz} model_ota2
take [block_run model_step benches/model_step.sp] {ota1_slew_vus ota1_tau_ns ota2_slew_vus ota2_tau_ns} model_step
take [block_run model_comparator benches/model_comparator.sp] {cmp_offset_mv} model_comparator
if {$option(-mode) eq "sndr"} {
    spice::settled_start $folder $header $netlist benches/model_preamp.sp nodeset "" ""
    set start ".include [file join $folder start.inc]\n"
    take [block_run model_preamp benches/model_preamp.sp $start] {pre_gain_db pre_flow_hz pre_fhigh_khz pre_white_nv pre_flicker_v2} model_preamp
}

# Model runs
set parameter(temp_c) [corner_number SIGNOFF_TEMP]
set parameter(vref) [corner_number SIGNOFF_VREF]
set parameter(seed) 1

proc run_model {name arguments} {
    global parameter model folder
    set plusargs {}
    foreach key [lsort [array names parameter]] {
        lappend plusargs +$key=$parameter($key)
    }
    foreach {key value} $arguments {
        lappend plusargs +$key=$value
    }
    set log [file join $folder $name.log]
    if {[catch {exec sh -c {cd "$1" && shift && exec "$@" > "$0" 2>&1} $log $folder vvp -n $model {*}$plusargs} message]} {
        spice::fail "the model run $name failed ($name.log): $message"
    }
    set output [spice::read_text $log]
    if {[regexp -nocase -line {^.*\m(fatal|error)\M.*$} $output line]} {
        spice::fail "the model run $name reported '[string trim $line]' ($name.log)"
    }
    return $output
}

# A measurement script on the run's files; prefix goes before each figure name
proc post {script arguments {prefix ""}} {
    if {[catch {exec tclsh [file join $spice::root scripts $script] {*}$arguments 2>@1} output]} {
        puts $output
        spice::fail "$script failed"
    }
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> name value]} {
            puts "$prefix$name = $value"
        } else {
            puts $line
        }
    }
}

# The model writes 65536 clocks after a warm-up of its own.
if {$option(-mode) eq "sndr"} {
    run_model model_sndr {mode sndr amplitude 0.2 frequency_hz 1000 clocks 65536 out model_sndr.txt}
    post sndr.tcl [list [file join $folder model_sndr.txt]]
    run_model model_channel {mode channel amplitude 1e-3 frequency_hz 1000 clocks 65536 out model_channel.txt}
    post sndr.tcl [list [file join $folder model_channel.txt] -low_hz 100] channel_
} else {
    set parameter(vtest) [corner_number SIGNOFF_VTEST]
    run_model model_test {mode test out model_count.txt}
    post count_diff.tcl {}
}
