# Held deck for signoff, each .op started from the deck's own settled transient
source [file join [file dirname [info script]] spice_lib.tcl]
set spice::tool loop_start

array set option {-deck "" -ngspice ngspice}
spice::options option $argv
if {$option(-deck) eq ""} {
    spice::fail "no -deck given"
}
lassign [spice::prepare $option(-ngspice)] folder header netlist

set log [spice::held_start $folder $header $netlist $option(-deck)]
set figures [spice::read_figures $log]
if {[llength $figures] == 0} {
    spice::fail "[file tail $log] gives no figure"
}
puts "loop_start: figures from [file tail $log]"
foreach {name value} $figures {
    puts "$name = $value"
}
