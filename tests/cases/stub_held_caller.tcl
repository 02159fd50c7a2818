# Calls the held start twice in one folder, as the model's bench will, and
# prints the figures of each run under its own name
source [file join [file dirname [info script]] .. .. scripts spice_lib.tcl]
set spice::tool stub_held_caller
lassign [spice::prepare tests/cases/stub_loop_ngspice.sh] folder header netlist
foreach name {ota1 ota2} {
    set log [spice::held_start $folder $header $netlist tests/cases/stub_loop_deck.sp $name]
    foreach {figure value} [spice::read_figures $log] {
        puts "${name}_$figure = $value"
    }
}
