# Shared steps of the command benches that build and run their own ngspice decks
package require Tcl 8.6

namespace eval spice {
    variable tool spice
    variable root [pwd]
    variable ngspice ngspice
}

proc spice::fail {message} {
    variable tool
    puts stderr "$tool: $message"
    exit 1
}

proc spice::env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc spice::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Options as pairs over the defaults in the array named by holder
proc spice::options {holder arguments} {
    upvar 1 $holder option
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![info exists option($name)]} {
            fail "unknown option $name"
        }
        set option($name) $value
    }
}

proc spice::setting_ok {setting} {
    return [regexp {^[A-Za-z0-9_.=+ -]+$} $setting]
}

# Files that a deck includes from $ROOT are read in place, so that $ROOT inside
# them (the logic's path for d_cosim) is resolved as well.
proc spice::resolve {text {depth 0}} {
    variable root
    if {$depth > 8} {
        fail "includes nested more than 8 deep"
    }
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            lappend result "* from $path" [resolve [read_text [file join $root $path]] [expr {$depth + 1}]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $result \n]
}

# A deck as signoff would run it: its title, then its own lines with $ROOT
# resolved. Returns the title, the circuit and the control block with .end.
proc spice::read_deck {path} {
    variable root
    set lines [split [read_text [file join $root $path]] \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index [string trim $title] 0] eq "."} {
        fail "$path does not start with a title line"
    }
    set body [resolve [join [lrange $lines 1 end] \n]]
    if {![regexp -line {^\.end\s*$} $body]} {
        fail "$path has no .end line"
    }
    set start [regexp -inline -indices -line {^\.control\s*$} $body]
    if {$start eq ""} {
        return [list $title $body ""]
    }
    set at [lindex $start 0 0]
    return [list $title [string range $body 0 [expr {$at - 1}]] [string range $body $at end]]
}

# ngspice reads .spiceinit from the folder it starts in: one thread, and the
# kit's compiled device models. signoff hands a command its header and netlist
# but not its own init, so these lines repeat signoff's defaults and must follow
# any [spice] init or osdi set in signoff/channel.toml.
proc spice::write_init {folder} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        append init "osdi $path\n"
    }
    write_text [file join $folder .spiceinit] $init
}

# The run's folder, header and netlist from signoff, the ngspice to use and
# its .spiceinit in the folder
proc spice::prepare {program} {
    variable root
    variable ngspice
    if {[string first / $program] >= 0} {
        set program [file normalize [file join $root $program]]
    }
    set ngspice $program
    set folder [env_path SIGNOFF_DIR]
    set header [env_path SIGNOFF_HEADER]
    set netlist [env_path SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    write_init $folder
    return [list $folder $header $netlist]
}

# Runs one deck in folder as name.sp; returns {ok log}, {stopped time} or
# {failed reason}
proc spice::run {folder name text} {
    variable ngspice
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_text $deck $text
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && exec "$2" -b "$3" < /dev/null > "$4" 2>&1} \
            sh $folder $ngspice $deck $log
    } message]
    if {![file readable $log]} {
        return [list failed "$name.log was not written: $message"]
    }
    set output [read_text $log]
    if {[regexp -line {Timestep too small[^\n]*} $output stop]} {
        if {![regexp {time = (\S+),} $stop -> when]} {
            set when "an unread time"
        }
        return [list stopped $when]
    }
    if {$status} {
        return [list failed "ngspice exited with an error, see $name.log"]
    }
    if {[regexp -nocase -line {^.*\m(error|aborted)\M.*$} $output line]} {
        return [list failed "'[string trim $line]' in $name.log"]
    }

    # d_cosim only warns when it cannot load the logic, and the run goes on
    # with the logic idle
    if {[regexp -line {^.*(Unable to open|mismatched XSPICE/co-simulator).*$} $output line]} {
        return [list failed "'[string trim $line]' in $name.log"]
    }
    return [list ok $output]
}

# The deck's own figures, as it printed them
proc spice::print_figures {output} {
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} [string trim $line] -> name value]
            && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
}

# The post script reads what the run wrote in $SIGNOFF_DIR
proc spice::run_post {command} {
    variable root
    if {$command eq ""} {
        return
    }
    set words [regexp -all -inline {\S+} $command]
    if {[catch {exec tclsh [file join $root [lindex $words 0]] {*}[lrange $words 1 end] 2>@1} post]} {
        puts $post
        fail "the post script [lindex $words 0] failed"
    }
    puts $post
}

# Settled start
# A transient of the settle deck's circuit from zero supply settles the preamp
# chains, and each node's last level then starts another deck, as .nodeset for
# an .op or as .ic for a transient whose circuit differs. With from, only the
# nets under it are written, renamed to under to. Returns how many were written.
# The settle deck's sources ramp from zero. Whether a run stops ("timestep too
# small") depends on its step sequence, so a stopped run is repeated with other
# first and largest steps, up to four times in all.
proc spice::settled_start {folder header netlist settle kind from to} {
    variable tool
    set seconds 1.0
    lassign [read_deck $settle] title circuit control

    # The chain nodes start up one after another, each fast once it moves,
    # and a step that has grown long while they wait ends in a stop. A source
    # that feeds nothing but puts a corner every twentieth of the time so far
    # (at least 1 us apart) keeps the steps that short.
    set corners "0 0"
    set time 0.0
    set gap 1e-6
    while {$time < $seconds} {
        set time [expr {$time + $gap}]
        append corners [format " %.6g 0" $time]
        set gap [expr {max(1e-6, $time / 20.0)}]
    }

    set attempt 0
    foreach {first largest} {1u 2m 3u 2m 0.1u 1m 0.3u 0.5m} {
        incr attempt
        set name settle$attempt
        set text "$title\n.include $header\n.include $netlist\n$circuit"
        append text "* step grid\nvstepgrid stepgrid 0 pwl($corners)\nrstepgrid stepgrid 0 1k\n"
        append text ".control\ntran $first $seconds 0 $largest uic\n"
        append text "set filetype=ascii\nwrite $name.raw\n.endc\n.end\n"
        lassign [run $folder $name $text] verdict output
        if {$verdict ne "stopped"} {
            break
        }
        puts "$tool: the settling transient at steps of $first to $largest stopped at $output s ($name.log)"
    }
    if {$verdict eq "stopped"} {
        fail "every settling transient stopped"
    }
    if {$verdict ne "ok"} {
        fail "the settling transient failed: $output"
    }

    set start "* start levels from $name.raw\n"
    set used 0
    set levels [last_levels [file join $folder $name.raw] $seconds]
    file delete [file join $folder $name.raw]
    foreach {node value} $levels {
        if {$from ne ""} {
            if {[string first $from $node] != 0} {
                continue
            }
            set node $to[string range $node [string length $from] end]
        }
        append start ".$kind v($node)=$value\n"
        incr used
    }
    if {$used == 0} {
        fail "no node of $name.raw to start the deck from"
    }
    write_text [file join $folder start.inc] $start
    puts "$tool: $used start levels from $name.raw"
    return $used
}

# Last level of every node voltage in an ASCII raw file of a transient that
# must reach seconds. ngspice writes the variables with their types, then each
# point as its index and time followed by one value a line and a blank line.
proc spice::last_levels {path seconds} {
    set lines [split [read_text $path] \n]
    set count ""
    set points ""
    set names {}
    set types {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            if {$count eq ""} {
                fail "$path gives no variable count"
            }
            for {set k 0} {$k < $count} {incr k} {
                if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} [lindex $lines $index] -> number name type]
                    || $number != $k} {
                    fail "$path: unread variable line '[lindex $lines $index]'"
                }
                lappend names $name
                lappend types $type
                incr index
            }
            continue
        }
        if {[string match Values:* $line]} {
            break
        }
    }
    if {$points eq "" || $points < 2 || [llength $names] == 0} {
        fail "$path holds no transient"
    }
    set values {}
    foreach line [lrange $lines $index end] {
        if {[string trim $line] ne ""} {
            lappend values $line
        }
    }
    if {[llength $values] != $points * [llength $names]} {
        fail "$path holds [llength $values] values, not $points points of [llength $names]"
    }
    set per_point [llength $names]
    set first [expr {($points - 1) * $per_point}]
    set last {}
    for {set k 0} {$k < $per_point} {incr k} {
        set field [lindex [regexp -all -inline {\S+} [lindex $values [expr {$first + $k}]]] end]
        if {![string is double -strict $field]} {
            fail "$path: unread value '$field' of [lindex $names $k] at its last point"
        }
        lappend last $field
    }
    if {[lindex $names 0] ne "time" || [lindex $last 0] < 0.999 * $seconds} {
        fail "$path ends at [lindex $last 0] s, short of $seconds s"
    }
    set levels {}
    foreach name $names type $types value $last {
        regexp {^v\((.*)\)$} $name -> name
        if {$type eq "voltage" && [string first # $name] < 0} {
            lappend levels $name $value
        }
    }
    return $levels
}

# A SPICE number with its scale suffix (1n, 10.7372u, 2meg) as a plain
# double, or "" when it is not one
proc spice::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $scales {
        if {[string first $name $suffix] == 0} {
            return [expr {$mantissa * $scale}]
        }
    }
    return ""
}

# ngspice falls back to a transient operating point after gmin and source
# stepping fail, and notes it in the log
proc spice::fell_back {output} {
    return [regexp {Transient op started} $output]
}

# One run that must reach its end from a defined operating point; what names
# the run in a failure. Returns the log's text.
proc spice::run_whole {folder name text what} {
    lassign [run $folder $name $text] verdict output
    if {$verdict eq "stopped"} {
        fail "$what stopped at $output s ($name.log)"
    }
    if {$verdict ne "ok"} {
        fail "$what failed: $output"
    }
    if {[fell_back $output]} {
        fail "an operating point of $what fell back to a transient one ($name.log)"
    }
    return $output
}

# Held start
# A held deck runs a clocked transient, reads its floating nodes at one time
# (meas tran ... at=TIME), holds them and takes .op, .ac or .noise there.
# ngspice starts every .op from scratch and has no control command for a
# nodeset, so the deck's circuit first runs its transient alone up to that
# time, and every node's level there becomes a .nodeset of the whole deck.
# Fails on a stop, an error or a transient operating point in either run.
# Returns the path of the whole deck's log; its files are named after name.
proc spice::held_start {folder header netlist deck {name deck}} {
    variable tool
    lassign [read_deck $deck] title circuit control

    # the deck's first transient and its one reading time
    if {![regexp -line {^\s*tran\s+(\S+)\s+(\S+)} $control -> step stop]} {
        fail "$deck runs no transient in its control block"
    }
    set step [number $step]
    set times {}
    foreach {-> at} [regexp -all -inline -line {^\s*meas\s+tran\s+.*\mat=(\S+)} $control] {
        if {[number $at] eq ""} {
            fail "$deck reads its held levels at an unread time '$at'"
        }
        if {$at ni $times} {
            lappend times $at
        }
    }
    if {[llength $times] != 1} {
        fail "$deck reads its held levels at [llength $times] times, not one"
    }
    set at [number [lindex $times 0]]
    if {$step eq "" || $step <= 0 || $at <= 10 * $step} {
        fail "$deck: transient step '$step' does not fit the reading time $at"
    }

    # Only the last ten steps are written. The largest step is given because
    # ngspice would otherwise cap it at a fiftieth of that short span.
    set settle ${name}_settle
    set times [format "%.9g %.9g %.9g %.9g" $step $at [expr {$at - 10 * $step}] $step]
    set text "$title\n.include $header\n.include $netlist\n$circuit"
    append text ".control\ntran $times\nset filetype=ascii\nwrite $settle.raw\n.endc\n.end\n"
    run_whole $folder $settle $text "the transient of $deck"

    set raw [file join $folder $settle.raw]
    set start "* held levels of $deck at $at s\n"
    set used 0
    foreach {node value} [last_levels $raw $at] {
        append start ".nodeset v($node)=$value\n"
        incr used
    }
    file delete $raw
    if {$used == 0} {
        fail "no node of $settle.raw to start $deck from"
    }
    set include [file join $folder ${name}_nodeset.inc]
    write_text $include $start
    puts "$tool: $used nodesets from the transient of $deck at $at s"

    set text "$title\n.include $header\n.include $netlist\n.include $include\n$circuit$control\n"
    run_whole $folder $name $text $deck
    return [file join $folder $name.log]
}

# Figures that a log prints as "name = number", in order, as name value pairs.
# A line of that form whose value is no number fails, so that a garbled figure
# is never taken as a missing one.
proc spice::read_figures {log} {
    set figures {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                fail "[file tail $log] prints $name as '$value', not a number"
            }
            lappend figures $name $value
        }
    }
    return $figures
}
