# CPU time of the test deck's first microseconds with two clockgen cells, run side by side
source [file join [file dirname [info script]] spice_lib.tcl]
set spice::tool clockgen_speed

array set option {-old "" -new "" -deck benches/test.sp -stop 20u -fast "method=gear reltol=1e-4 xtrtol=7" -ngspice ngspice}
spice::options option $argv
if {$option(-old) eq ""} {
    spice::fail "no -old given, the clockgen cell to compare with"
}
if {![spice::setting_ok $option(-fast)] || ![spice::setting_ok $option(-stop)]} {
    spice::fail "the setting or stop time is not plain ngspice text"
}
lassign [spice::prepare $option(-ngspice)] folder header netlist
lassign [spice::read_deck $option(-deck)] title circuit control

# Netlists
# The configured cells with clockgen's subcircuit swapped for the one in a file
set cells [spice::read_text $netlist]
set pattern {(?w)^\.subckt clockgen .*?^\.ends clockgen\s*$}
if {[regexp -all $pattern $cells] != 1} {
    spice::fail "$netlist does not hold exactly one clockgen subcircuit"
}
proc swapped_cells {path} {
    global cells pattern
    set text [spice::read_text [file join $spice::root $path]]
    if {![regexp $pattern $text cell]} {
        spice::fail "$path holds no clockgen subcircuit"
    }
    regsub $pattern $cells [string map {& \\& \\ \\\\} $cell] result
    return $result
}
set paths(old) [file join $folder old_cells.spice]
spice::write_text $paths(old) [swapped_cells $option(-old)]
set paths(new) $netlist
if {$option(-new) ne ""} {
    set paths(new) [file join $folder new_cells.spice]
    spice::write_text $paths(new) [swapped_cells $option(-new)]
}

# Decks at the fast setting of the channel runs
foreach name {old new} {
    set text "$title\n.include $header\n.include $paths($name)\n.option $option(-fast)\n$circuit"
    append text ".control\ntran 20n $option(-stop)\nrusage all\n.endc\n.end\n"
    spice::write_text [file join $folder $name.sp] $text
}

# Both runs start together, so that they share the machine alike.
set script {
    cd "$1"
    /usr/bin/time -f "user_seconds %U" "$2" -b old.sp < /dev/null > old.log 2>&1 &
    /usr/bin/time -f "user_seconds %U" "$2" -b new.sp < /dev/null > new.log 2>&1 &
    wait
}
exec sh -c $script sh $folder $spice::ngspice

foreach name {old new} {
    set log [spice::read_text [file join $folder $name.log]]
    if {[regexp -line {Timestep too small|^.*\merror\M.*$} $log problem]} {
        spice::fail "the $name run failed: '[string trim $problem]' in $name.log"
    }
    if {![regexp -line {^user_seconds ([0-9.]+)$} $log -> seconds($name)]} {
        spice::fail "no CPU time in $name.log"
    }
    if {![regexp -line {^Accepted timepoints = ([0-9]+)} $log -> points($name)]} {
        spice::fail "no count of time points in $name.log"
    }
}
foreach name {old new} {
    puts "${name}_cpu_s = $seconds($name)"
    puts "${name}_points = $points($name)"
}
puts [format "cpu_ratio = %.3f" [expr {$seconds(new) / $seconds(old)}]]
