# Merges the fingers of each transistor in a flat netlist from Magic
package require Tcl 8.6

set tool merge_fingers
set output ""
set partial ""

proc fail {message} {
    global tool output partial
    puts stderr "$tool: $message"
    foreach path [list $partial $output] {
        if {$path ne "" && [file isfile $path]} {
            file delete $path
        }
    }
    exit 1
}

# SPICE numbers
# Only a scale factor may follow the digits. ngspice would read 5uu as 5u and
# drop the rest, which hides a typing error, so such a value fails here.
array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

proc spice_number {text where} {
    global scale
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $text -> digits suffix]} {
        fail "$where: cannot read $text as a number"
    }
    set value [expr {double($digits)}]
    if {$suffix ne ""} {
        set value [expr {$value * $scale([string tolower $suffix])}]
    }
    return $value
}

# Twelve digits keep a sum of a few hundred fingers exact well past 1e-6.
proc spice_text {value} {
    if {$value == 0} {
        return 0
    }
    foreach {factor suffix} {1e12 t 1e9 g 1e6 meg 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f 1e-18 a} {
        if {abs($value) >= $factor} {
            return [format %.12g [expr {$value / $factor}]]$suffix
        }
    }
    return [format %.12g $value]
}

proc key_number {value} {
    return [format %.9g $value]
}

# Arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
    exit 1
}
lassign $argv input target
if {[file normalize $input] eq [file normalize $target]} {
    puts stderr "$tool: $input would be written over"
    exit 1
}
if {[file isdirectory $target]} {
    puts stderr "$tool: $target is a folder"
    exit 1
}
set output $target

if {![file isfile $input] || ![file readable $input]} {
    fail "cannot read $input"
}
if {[catch {
    set handle [open $input r]
    set text [read $handle]
    close $handle
} message]} {
    fail "cannot read $input: $message"
}
if {[string index $text end] eq "\n"} {
    set text [string range $text 0 end-1]
}
set lines [split $text \n]

# Statements
# A statement is one line and its + continuations. Comment lines that sit
# between them keep their own place.
set statements {}
set owner {}
set current -1
set number 0
foreach line $lines {
    incr number
    set trimmed [string trim $line]
    if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
        lappend owner -1
    } elseif {[string index $trimmed 0] eq "+"} {
        if {$current < 0} {
            fail "$input:$number: continuation line with no line before it"
        }
        lset statements $current 1 "[lindex $statements $current 1] [string range $trimmed 1 end]"
        lappend owner $current
    } else {
        lappend statements [list $number $trimmed]
        set current [expr {[llength $statements] - 1}]
        lappend owner $current
    }
}

# Transistors
set geometry {ad as pd ps}
set subckt 0
set mos_count 0
set left_out 0
array set mode {}
array set groups {}
set group_order {}

set index -1
foreach statement $statements {
    incr index
    lassign $statement number text
    set where "$input:$number"
    if {[regexp -nocase {^\.subckt\s} $text]} {
        incr subckt
        continue
    }
    if {![regexp -nocase {^x} $text]} {
        continue
    }

    # Tokens before the first key=value are the nets and the model.
    regsub {;.*$} $text "" text
    regsub -all {\s*=\s*} $text = text
    set tokens [regexp -all -inline {\S+} $text]
    set first_parameter [lsearch -glob $tokens *=*]
    if {$first_parameter < 0} {
        set first_parameter [llength $tokens]
    }
    set positional [lrange $tokens 1 [expr {$first_parameter - 1}]]
    set model [lindex $positional end]
    if {![regexp -nocase {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
        continue
    }
    incr mos_count
    set name [lindex $tokens 0]
    set nets [lrange $positional 0 end-1]
    if {[llength $nets] != 4} {
        fail "$where: $name has [llength $nets] nets, not four"
    }

    set parameters {}
    set values [dict create]
    foreach token [lrange $tokens $first_parameter end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $token -> key value_text]} {
            fail "$where: $name has a parameter written as $token"
        }
        set key [string tolower $key]
        if {[dict exists $values $key]} {
            fail "$where: $name gives $key twice"
        }
        dict set values $key [spice_number $value_text "$where: $name $key"]
        lappend parameters $key $value_text
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            fail "$where: $name has no $key"
        }
    }
    set fingers 1
    if {[dict exists $values ng]} {
        set fingers [dict get $values ng]
        if {$fingers < 1 || $fingers != round($fingers)} {
            fail "$where: $name has ng=[dict get $parameters ng], not a whole number of fingers"
        }
        set fingers [expr {int(round($fingers))}]
    }

    lassign [string tolower $nets] drain gate source bulk
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        set mode($index) dropped
        incr left_out
        continue
    }

    # Grouping
    # A finger with only some of ad, as, pd and ps is kept on its own. The kit
    # puts its own estimate in place of a missing as and zero for the others,
    # which a sum would not reproduce.
    set given 0
    foreach key $geometry {
        if {[dict exists $values $key]} {
            incr given
        }
    }
    set others {}
    foreach key [lsort [dict keys $values]] {
        if {$key ni [concat $geometry {w l ng}]} {
            lappend others $key [key_number [dict get $values $key]]
        }
    }
    set group [list $subckt [string tolower $model] $gate $bulk [lsort [list $drain $source]] \
        [key_number [expr {[dict get $values w] / $fingers}]] [key_number [dict get $values l]] $others]
    if {$given != 0 && $given != 4} {
        lappend group alone $index
    }
    if {![info exists groups($group)]} {
        lappend group_order $group
        set groups($group) {}
    }
    lappend groups($group) [dict create index $index name $name nets $nets model $model \
        parameters $parameters values $values fingers $fingers drain $drain]
}

if {$subckt == 0} {
    fail "$input holds no .subckt"
}

# Merged lines
# The first finger sets the orientation. A finger written the other way
# round brings its source area and perimeter to the drain side.
array set merged {}
foreach group $group_order {
    set members $groups($group)
    set head [lindex $members 0]
    set head_index [dict get $head index]
    if {[llength $members] == 1} {
        set mode($head_index) raw
        continue
    }

    set drain [dict get $head drain]
    set width 0.0
    set fingers 0
    array set total {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach member $members {
        set values [dict get $member values]
        set width [expr {$width + [dict get $values w]}]
        incr fingers [dict get $member fingers]
        set turned [expr {[dict get $member drain] ne $drain}]
        foreach key $geometry partner {as ad ps pd} {
            set side [expr {$turned ? $partner : $key}]
            if {[dict exists $values $side]} {
                set total($key) [expr {$total($key) + [dict get $values $side]}]
            }
        }
        set mode([dict get $member index]) absorbed
    }

    set words [concat [list [dict get $head name]] [dict get $head nets] [list [dict get $head model]]]
    set head_parameters [dict get $head parameters]
    foreach {key value_text} $head_parameters {
        switch -- $key {
            w {
                lappend words w=[spice_text $width]
                if {![dict exists $head_parameters ng]} {
                    lappend words ng=$fingers
                }
            }
            ng {
                lappend words ng=$fingers
            }
            ad - as - pd - ps {
                lappend words $key=[spice_text $total($key)]
            }
            default {
                lappend words $key=$value_text
            }
        }
    }
    set mode($head_index) merged
    set merged($head_index) [join $words " "]
}

# Output
set result [list "* Generated by scripts/merge_fingers.tcl from $input. Do not edit, run the script again."]
set written -1
foreach line $lines statement $owner {
    if {$statement < 0 || ![info exists mode($statement)]} {
        lappend result $line
        continue
    }
    switch -- $mode($statement) {
        raw {
            lappend result $line
        }
        merged {
            if {$written != $statement} {
                lappend result $merged($statement)
                set written $statement
            }
        }
    }
}

set instance_count 0
foreach statement [array names mode] {
    if {$mode($statement) in {raw merged}} {
        incr instance_count
    }
}

# The new file is written beside the target and renamed, so that a failed
# write never leaves half a netlist.
set partial $output.partial[pid]
if {[catch {
    set handle [open $partial w]
    puts $handle [join $result \n]
    close $handle
    file rename -force $partial $output
} message]} {
    fail "cannot write $output: $message"
}
set partial ""

puts "merged $mos_count MOS instances into $instance_count, $left_out left out"
