# Whole-channel transient for signoff, with one retry at the header's setting
#
# At a loose setting a long step into a fast edge can give a Newton iterate at which
# the kit's PSP model takes the logarithm of a negative number. ngspice then retries
# every smaller step from that NaN, and the run stops with "timestep too small". We
# run the deck at the fast setting and, only after such a stop, once more at the
# header's setting, whose figures then stand.
package require Tcl 8.6

proc fail {message} {
    puts stderr "channel_tran: $message"
    exit 1
}

proc env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Options
set option(-deck) ""
set option(-fast) ""
set option(-post) ""
set option(-ngspice) ngspice
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    if {![info exists option($name)]} {
        fail "unknown option $name"
    }
    set option($name) $value
}
if {$option(-deck) eq ""} {
    fail "no -deck given"
}
if {$option(-fast) eq ""} {
    fail "no -fast setting given"
}
if {![regexp {^[A-Za-z0-9_.=+ -]+$} $option(-fast)]} {
    fail "the fast setting '$option(-fast)' is not a list of ngspice options"
}

set root [pwd]
if {[string first / $option(-ngspice)] >= 0} {
    set option(-ngspice) [file normalize [file join $root $option(-ngspice)]]
}
set folder [env_path SIGNOFF_DIR]
set header [env_path SIGNOFF_HEADER]
set netlist [env_path SIGNOFF_NETLIST]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# The deck as signoff would run it: its title, the header with models,
# corner, seed and parameters, the cells, then the deck's own lines with
# $ROOT resolved.
set deck [read_text [file join $root $option(-deck)]]
set lines [split $deck \n]
set title [lindex $lines 0]
if {![string match {\**} $title]} {
    fail "$option(-deck) does not start with a title line"
}
# Files that the deck includes from $ROOT are read in place, so that $ROOT
# inside them (the logic's path for d_cosim) is resolved as well.
proc resolve {text depth} {
    global root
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
set body [resolve [join [lrange $lines 1 end] \n] 0]
if {![regexp -line {^\.end\s*$} $body]} {
    fail "$option(-deck) has no .end line"
}

# ngspice reads .spiceinit from the folder it starts in: one thread, and the
# kit's compiled device models.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    set path [file join $osdi $model.osdi]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    append init "osdi $path\n"
}
write_text [file join $folder .spiceinit] $init

# One run of the deck at a setting; returns ok, stopped or failed
proc run_deck {name setting} {
    global folder title header netlist body option
    set text "$title\n.include $header\n.include $netlist\n"
    if {$setting ne ""} {
        append text "* setting of this run, after the header's\n.option $setting\n"
    }
    append text "$body\n"
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_text $deck $text
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && exec "$2" -b "$3" < /dev/null > "$4" 2>&1} \
            sh $folder $option(-ngspice) $deck $log
    } message]
    if {![file readable $log]} {
        return [list failed "no log: $message"]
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

lassign [run_deck fast $option(-fast)] verdict output
if {$verdict eq "stopped"} {
    puts "channel_tran: the run at the fast setting ($option(-fast)) stopped at $output s, before its end (fast.log); the deck runs again at the header's setting"
    lassign [run_deck tight ""] verdict output
    if {$verdict ne "ok"} {
        fail "the run at the header's setting also failed: $output"
    }
    puts "channel_tran: figures from the run at the header's setting (tight.log)"
} elseif {$verdict eq "ok"} {
    puts "channel_tran: figures from the run at the fast setting ($option(-fast)), fast.log"
} else {
    fail "the run at the fast setting failed: $output"
}

# The deck's own figures, as it printed them
foreach line [split $output \n] {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} [string trim $line] -> name value]
        && [string is double -strict $value]} {
        puts "$name = $value"
    }
}

# The post script reads what the run wrote in $SIGNOFF_DIR
if {$option(-post) ne ""} {
    set words [regexp -all -inline {\S+} $option(-post)]
    if {[catch {exec tclsh [file join $root [lindex $words 0]] {*}[lrange $words 1 end] 2>@1} post]} {
        puts $post
        fail "the post script [lindex $words 0] failed"
    }
    puts $post
}
