# Stand-in post script for the tests of scripts/channel_tran.tcl: prints
# post_figure = 4 when the run left record.txt in SIGNOFF_DIR, and fails
# otherwise.
if {![file readable [file join $env(SIGNOFF_DIR) record.txt]]} {
    puts stderr "stub_post: no record"
    exit 1
}
puts "post_figure = 4"
