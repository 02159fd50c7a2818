# Preamp deck for signoff, started from its own settled levels
#
# The preamp inputs reach their bias only through the gigaohm chains, and Newton
# finds that operating point only from a start within a few mV of every chain node.
# A transient of the settle deck's circuit from zero supply settles the chains first,
# and the deck then starts from every node's last level: as .nodeset for an .op,
# or as .ic for a transient whose circuit differs (clocked load). The node names come
# from the same netlist, so the start follows any sample and any drawn core.
source [file join [file dirname [info script]] spice_lib.tcl]
set spice::tool preamp_start

# Options
array set option {-deck "" -settle "" -start nodeset -from "" -to "" -post "" -ngspice ngspice}
spice::options option $argv
if {$option(-deck) eq ""} {
    spice::fail "no -deck given"
}
if {$option(-settle) eq ""} {
    set option(-settle) $option(-deck)
}
if {$option(-start) ni {nodeset ic}} {
    spice::fail "-start is nodeset or ic, not '$option(-start)'"
}
if {$option(-start) eq "ic" && $option(-from) eq ""} {
    spice::fail "an .ic start needs -from, the nets that it holds"
}
lassign [spice::prepare $option(-ngspice)] folder header netlist

# Settled start
spice::settled_start $folder $header $netlist $option(-settle) $option(-start) $option(-from) $option(-to)

# The deck at the header's setting
lassign [spice::read_deck $option(-deck)] title circuit control
set text "$title\n.include $header\n.include $netlist\n.include [file join $folder start.inc]\n$circuit$control\n"
set output [spice::run_whole $folder deck $text "the deck"]
puts "preamp_start: figures from deck.log"
spice::print_figures $output
spice::run_post $option(-post)
