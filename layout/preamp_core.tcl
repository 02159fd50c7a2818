# preamp_core layout: capacitor arrays, OTA, bias and input network from the kit's generators

# MIM capacitor arrays of preamp_core, drawn from the kit's cap_cmim generator

proc caps_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc caps_port {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# The generator clamps w and l to lmax and wmax (30 um by default) and only
# warns on stderr, so both limits are raised to MIM.g's 75 um square.
proc caps_unit {size} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim caps_first w $size l $size lmax 75 wmax 75 doports 0
    set unit [instance list celldef caps_first]
    select cell caps_first
    delete
    select clear
    return $unit
}

proc caps_place {unit name x y} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $unit
    identify $name
    select clear
}

# Four quarters of a metal-only dummy plate. Whole plates would fail Slt.c,
# since metal wider than 30 um needs slits unless it sits on MIM.
proc caps_quarters {layer x y size inset xgap ygap} {
    set middle [expr {$size / 2.0}]
    foreach {x1 x2} [list $inset [expr {$middle - $xgap / 2.0}] [expr {$middle + $xgap / 2.0}] [expr {$size - $inset}]] {
        foreach {y1 y2} [list $inset [expr {$middle - $ygap / 2.0}] [expr {$middle + $ygap / 2.0}] [expr {$size - $inset}]] {
            caps_box $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }
    }
}

# Cin of one side: 6 x 4 units of 5 pF inside a ring of metal-only dummies
proc preamp_cin {cell top bottom} {
    load $cell
    set unit [caps_unit 57.74]
    set plate 58.94
    set pitch 59.54
    set half [expr {$plate / 2.0}]
    set strap 10.0
    set bottom_exit 4
    set top_exit 3

    # units and top plate bridges
    set n 0
    for {set j 1} {$j <= 4} {incr j} {
        for {set i 1} {$i <= 6} {incr i} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            caps_place $unit cin[incr n] $x $y
            if {$i < 6} {
                caps_box m6 [expr {$x + $half}] [expr {$y + $half - 2}] [expr {$x + $pitch + $half}] [expr {$y + $half + 2}]
            }
            if {$j < 4} {
                caps_box m6 [expr {$x + $half - 2}] [expr {$y + $half}] [expr {$x + $half + 2}] [expr {$y + $pitch + $half}]
            }
        }
    }

    # bottom plate sheet
    caps_box m5 $pitch $pitch [expr {6 * $pitch + $plate}] [expr {4 * $pitch + $plate}]

    # dummy ring
    for {set j 0} {$j <= 5} {incr j} {
        for {set i 0} {$i <= 7} {incr i} {
            if {$i >= 1 && $i <= 6 && $j >= 1 && $j <= 4} continue
            # widen the slit where a strap passes, by its spacing on each side (M5.f, TM1.b)
            set m5gap 2.0
            set m6gap 2.0
            if {$j == 0 && $i == $bottom_exit} {set m5gap [expr {$strap + 1.2}]}
            if {$j == 5 && $i == $top_exit} {set m6gap [expr {$strap + 3.28}]}
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            caps_quarters m5 $x $y $plate 0 $m5gap 2.0
            caps_quarters m6 $x $y $plate 0.8 $m6gap 2.0

            # Every dummy is tied to vss. Left floating, their pieces were most of the
            # extracted core's nets, and a power-up run took 1.5 times as long.
            set near [expr {$x + 0.25 * $plate}]
            set far [expr {$x + 0.75 * $plate}]
            set low [expr {$y + 0.25 * $plate}]
            set high [expr {$y + 0.75 * $plate}]
            foreach cx [list $near $far] {
                foreach cy [list $low $high] {
                    caps_box via5 [expr {$cx - 0.5}] [expr {$cy - 0.5}] [expr {$cx + 0.5}] [expr {$cy + 0.5}]
                }
                caps_box m6 [expr {$cx - 1}] [expr {$y + $half - 2}] [expr {$cx + 1}] [expr {$y + $half + 2}]
            }
            # the vertical slit is bridged on the layer that no exit strap runs through
            set layer [expr {$m6gap > 2.0 ? "m5" : "m6"}]
            set gap [expr {$layer eq "m5" ? $m5gap : $m6gap}]
            foreach cy [list $low $high] {
                caps_box $layer [expr {$x + $half - $gap / 2 - 1}] [expr {$cy - 1}] [expr {$x + $half + $gap / 2 + 1}] [expr {$cy + 1}]
            }

            # Metal5 bridges to the next dummy of the ring
            if {($j == 0 || $j == 5) && $i < 7} {
                caps_box m5 [expr {$x + $plate - 1}] [expr {$low - 1}] [expr {$x + $pitch + 1}] [expr {$low + 1}]
            }
            if {($i == 0 || $i == 7) && $j < 5} {
                caps_box m5 [expr {$near - 1}] [expr {$y + $plate - 1}] [expr {$near + 1}] [expr {$y + $pitch + 1}]
            }
        }
    }

    # exit straps through the dummy slits, and the ring's vss port
    set height [expr {6 * $pitch - 0.6}]
    set x [expr {$bottom_exit * $pitch + $half}]
    caps_box m5 [expr {$x - $strap / 2}] 0 [expr {$x + $strap / 2}] [expr {$pitch + 1}]
    caps_port $bottom m5 [expr {$x - $strap / 2}] 0 [expr {$x + $strap / 2}] 5
    set x [expr {$top_exit * $pitch + $half}]
    caps_box m6 [expr {$x - $strap / 2}] [expr {4 * $pitch + $half}] [expr {$x + $strap / 2}] $height
    caps_port $top m6 [expr {$x - $strap / 2}] [expr {$height - 5}] [expr {$x + $strap / 2}] $height
    set x [expr {$pitch + 0.25 * $plate}]
    caps_port vss m6 [expr {$x - 2}] [expr {$height - 4.8}] [expr {$x + 2}] [expr {$height - 0.8}]
}

# Cf of both sides in common centroid, ringed by MIM dummies on vss
proc preamp_cf {cell} {
    load $cell
    set unit [caps_unit 7.63]
    set plate 8.83
    set half [expr {$plate / 2.0}]
    set pitch 9.43
    # The rows leave 12.44 um between MIMs for four 2 um buses, and the side
    # gaps 5.64 um for two spines, each kept off the other layer's wires.
    set row 20.07
    set side 5.64
    set stub 1.8

    # column and row origins
    set xs [list $stub]
    foreach step [list [expr {$plate + $side}] $pitch $pitch $pitch [expr {$plate + $side}]] {
        lappend xs [expr {[lindex $xs end] + $step}]
    }
    set ys {}
    for {set j 0} {$j <= 4} {incr j} {lappend ys [expr {$stub + $j * $row}]}
    set left [expr {[lindex $xs 0] + $plate}]
    set right [lindex $xs 5]
    set height [expr {[lindex $ys 4] + $plate + $stub}]

    # units: A is vcm over nnon, B is fbk over ninv
    set a 0
    set b 0
    set d 0
    for {set j 0} {$j <= 4} {incr j} {
        for {set i 0} {$i <= 5} {incr i} {
            set x [lindex $xs $i]
            set y [lindex $ys $j]
            set cx [expr {$x + $half}]
            set cy [expr {$y + $half}]
            set top [expr {$y + $plate}]
            if {$i == 0 || $i == 5 || $j == 0 || $j == 4} {
                caps_place $unit dummy[incr d] $x $y

                # Every dummy gets its own TopVia1 stub out of the ring, so that its plates
                # are shorted even where a spine cuts one of the bridge layers.
                if {$j == 0 || $j == 4} {
                    set out [expr {$j == 0 ? -1 : 1}]
                    set edge [expr {$j == 0 ? $y : $y + $plate}]
                    caps_box m5 [expr {$cx - 1}] $edge [expr {$cx + 1}] [expr {$edge + $out * 1.4}]
                    caps_box via5 [expr {$cx - 0.5}] [expr {$edge + $out * 0.4}] [expr {$cx + 0.5}] [expr {$edge + $out * 1.4}]
                    caps_box m6 [expr {$cx - 1}] $cy [expr {$cx + 1}] [expr {$edge + $out * $stub}]
                } elseif {$i == 0 || $i == 5} {
                    set out [expr {$i == 0 ? -1 : 1}]
                    set edge [expr {$i == 0 ? $x : $x + $plate}]
                    caps_box m5 $edge [expr {$cy - 1}] [expr {$edge + $out * 1.4}] [expr {$cy + 1}]
                    caps_box via5 [expr {$edge + $out * 0.4}] [expr {$cy - 0.5}] [expr {$edge + $out * 1.4}] [expr {$cy + 0.5}]
                    caps_box m6 $cx [expr {$cy - 1}] [expr {$edge + $out * $stub}] [expr {$cy + 1}]
                }
                continue
            }
            set outer [expr {$i == 1 || $i == 4}]
            if {$outer != ($j == 2)} {
                caps_place $unit cfnon[incr a] $x $y
                caps_box m6 [expr {$cx - 1}] $cy [expr {$cx + 1}] [expr {$top - 0.6 + 5.4}]
                caps_box m5 [expr {$cx - 1}] $cy [expr {$cx + 1}] [expr {$top + 0.6}]
            } else {
                caps_place $unit cfinv[incr b] $x $y
                caps_box m6 [expr {$cx - 1}] [expr {$y - $row + $plate - 0.6 + 7.04}] [expr {$cx + 1}] $cy
                caps_box m5 [expr {$cx - 1}] [expr {$y - 0.6}] [expr {$cx + 1}] $cy
            }
        }
    }

    # Channel buses, placed from the MIM top edge of the row below. The A
    # units of that row reach up to nnon and vcm, the B units of the row above
    # reach down to ninv and fbk, so a tab only ever crosses a bus of its own side.
    for {set j 0} {$j <= 3} {incr j} {
        set m [expr {[lindex $ys $j] + $plate - 0.6}]
        if {$j >= 1} {
            caps_box m5 [expr {$left + 0.6}] [expr {$m + 1.2}] [expr {$right - 5.0}] [expr {$m + 3.2}]
            caps_box m6 [expr {$left + 2.8}] [expr {$m + 3.4}] [expr {$right - 6.44}] [expr {$m + 5.4}]
        }
        if {$j <= 2} {
            caps_box m6 [expr {$left + 6.44}] [expr {$m + 7.04}] [expr {$right - 2.8}] [expr {$m + 9.04}]
            caps_box m5 [expr {$left + 5.0}] [expr {$m + 9.24}] [expr {$right - 0.6}] [expr {$m + 11.24}]
        }
    }

    # spines, each leaving through a side gap of the ring
    set m0 [expr {[lindex $ys 0] + $plate - 0.6}]
    set m1 [expr {[lindex $ys 1] + $plate - 0.6}]
    set m2 [expr {[lindex $ys 2] + $plate - 0.6}]
    set m3 [expr {[lindex $ys 3] + $plate - 0.6}]
    caps_box m5 [expr {$left + 0.6}] 0 [expr {$left + 2.6}] [expr {$m3 + 3.2}]
    caps_box m6 [expr {$left + 2.8}] [expr {$m1 + 3.4}] [expr {$left + 4.8}] $height
    caps_box m5 [expr {$right - 2.6}] [expr {$m0 + 9.24}] [expr {$right - 0.6}] $height
    caps_box m6 [expr {$right - 4.8}] 0 [expr {$right - 2.8}] [expr {$m2 + 9.04}]

    # dummy ring: bridges, skipping the layer of a spine that passes
    foreach j {0 4} {
        set cy [expr {[lindex $ys $j] + $half}]
        for {set i 0} {$i <= 4} {incr i} {
            set layers {m5 m6}
            if {$i == 0} {set layers [expr {$j == 0 ? "m6" : "m5"}]}
            if {$i == 4} {set layers [expr {$j == 0 ? "m5" : "m6"}]}
            foreach layer $layers {
                caps_box $layer [expr {[lindex $xs $i] + $half}] [expr {$cy - 1}] [expr {[lindex $xs [expr {$i + 1}]] + $half}] [expr {$cy + 1}]
            }
        }
    }
    foreach i {0 5} {
        set cx [expr {[lindex $xs $i] + $half}]
        for {set j 0} {$j <= 3} {incr j} {
            foreach layer {m5 m6} {
                caps_box $layer [expr {$cx - 1}] [expr {[lindex $ys $j] + $half}] [expr {$cx + 1}] [expr {[lindex $ys [expr {$j + 1}]] + $half}]
            }
        }
    }

    # ports
    caps_port vcm m6 [expr {$left + 2.8}] [expr {$height - 2}] [expr {$left + 4.8}] $height
    caps_port nnon m5 [expr {$left + 0.6}] 0 [expr {$left + 2.6}] 2
    caps_port fbk m6 [expr {$right - 4.8}] 0 [expr {$right - 2.8}] 2
    caps_port ninv m5 [expr {$right - 2.6}] [expr {$height - 2}] [expr {$right - 0.6}] $height
    set cy [expr {[lindex $ys 2] + $half}]
    caps_port vss m5 [expr {$stub - 1.4}] [expr {$cy - 1}] $stub [expr {$cy + 1}]
}

# Lag capacitor: one 5 pF unit, wl over x
proc preamp_lagcap {cell} {
    load $cell
    set unit [caps_unit 57.74]
    set plate 58.94
    set half [expr {$plate / 2.0}]
    caps_place $unit cwl 0 0
    caps_box m5 0 0 $plate $plate
    caps_box m6 [expr {$half - 2}] [expr {$half - 2}] [expr {$half + 2}] [expr {$half + 2}]
    caps_port wl m6 [expr {$half - 2}] [expr {$half - 2}] [expr {$half + 2}] [expr {$half + 2}]
    caps_port x m5 0 [expr {$half - 2}] 0.6 [expr {$half + 2}]
}

# Cres: one 2.5 pF unit, out over vss
proc preamp_cres {cell} {
    load $cell
    set unit [caps_unit 40.8]
    set half [expr {42.0 / 2.0}]
    caps_place $unit cres 0 0
    caps_port out m6 [expr {$half - 2}] [expr {$half - 2}] [expr {$half + 2}] [expr {$half + 2}]
    caps_port vss m5 0 [expr {$half - 2}] 0.6 [expr {$half + 2}]
}

# preamp_ota layout from the IHP SG13G2 Magic device generators

proc ota_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota_paint {layer x1 y1 x2 y2} {
    set xl [ota_snap [expr {min($x1, $x2)}]]
    set xh [ota_snap [expr {max($x1, $x2)}]]
    set yl [ota_snap [expr {min($y1, $y2)}]]
    set yh [ota_snap [expr {max($y1, $y2)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

proc ota_place {name cx cy} {
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [ota_snap [expr {$cx - $width / 2.0}]]um [ota_snap [expr {$cy - $height / 2.0}]]um
    select clear
}

# well or substrate tap, built like a source/drain strip
proc ota_tap {kind x cy w} {
    if {$kind eq "pmos"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    set half [expr {$w / 2.0}]
    ota_paint $diff $x [expr {$cy - $half}] [expr {$x + 0.3}] [expr {$cy + $half}]
    ota_paint $cont [expr {$x + 0.07}] [expr {$cy - $half + 0.07}] [expr {$x + 0.23}] [expr {$cy + $half - 0.07}]
    ota_paint m1 $x [expr {$cy - $half + 0.07}] [expr {$x + 0.3}] [expr {$cy + $half - 0.07}]
    ota_paint via1 [expr {$x + 0.05}] [expr {$cy - $half + 0.075}] [expr {$x + 0.25}] [expr {$cy + $half - 0.075}]
    ota_paint m2 [expr {$x + 0.05}] [expr {$cy - $half + 0.03}] [expr {$x + 0.25}] [expr {$cy + $half - 0.03}]
}

# Metal3 from x1 to the net's Metal4 line, with Via3 on the line
proc ota_via3 {net x1 y1 y2 linesVar} {
    upvar $linesVar lines
    set lx [dict get $lines $net x]
    ota_paint m3 $x1 $y1 [expr {$x1 < $lx ? $lx + 0.8 : $lx}] $y2
    ota_paint via3 [expr {$lx + 0.1}] [expr {$y1 + 0.05}] [expr {$lx + 0.7}] [expr {$y2 - 0.05}]
    dict set lines $net low [expr {min([dict get $lines $net low], $y1)}]
    dict set lines $net high [expr {max([dict get $lines $net high], $y2)}]
}

# Each row has Metal3 tracks over the source/drain strips and a gate bus above
# and below. All of them run right to a channel of Metal4 lines, one per net.
proc draw_preamp_ota {} {
    load preamp_ota
    box values 0 0 0 0

    # name: kind l w fingers-per-unit gate even-column odd-column
    set devices {
        xm1   {pmos 2  2 10 vbp   tail vdd}
        xm11  {pmos 2  2 8  vbp   out  vdd}
        xm2   {pmos 1  5 25 inp   d1   tail}
        xm3   {pmos 1  5 25 inn   d2   tail}
        dummy {pmos 1  5 2  tail  tail tail}
        xm4   {pmos 1  5 20 vcasp out1 d1}
        xm5   {pmos 1  5 20 vcasp d4   d2}
        xm6   {nmos 1  5 2  vcasn d4   s6}
        xm7   {nmos 1  5 2  vcasn out1 s7}
        xm8   {nmos 20 5 2  d4    s6   vss}
        xm9   {nmos 20 5 2  d4    s7   vss}
        xm10  {nmos 2  5 2  out1  out  vss}
    }

    # rows from the bottom: kind w tracks gate-buses {body units}...
    set rows {
        {nmos 5 {s6 vss s7 vss out} {d4 out1}  {vss {xm9 xm8 xm8 xm9 xm10}}}
        {nmos 5 {s6 vss s7}         {d4}       {vss {xm8 xm9 xm9 xm8}}}
        {nmos 5 {d4 s6 s7 out1 vss} {vcasn}    {vss {xm6 xm7 xm7 xm6}}}
        {pmos 5 {d1 out1 d4 d2}     {vcasp vcasp} {d1 {xm4}} {d2 {xm5}}}
        {pmos 5 {tail d1 tail d2 tail} {inp inn} {tail {dummy xm2 xm3 xm3 xm2 dummy}}}
        {pmos 5 {tail d1 tail d2 tail} {inp inn} {tail {dummy xm3 xm2 xm2 xm3 dummy}}}
        {pmos 2 {tail vdd out}      {vbp}      {vdd {xm1 xm11 xm11 xm1}}}
    }
    set ports {inp inn out vbp vcasn vcasp vdd vss}
    set order {vss vdd inp inn vbp vcasn vcasp out d1 tail d2 d4 s6 s7 out1}

    set gap 0.8
    set left 0.31
    set buses {}
    set count [dict create]
    set cy 5.0
    set bottom 0.2
    set right 0
    set previous 0
    set wells [dict create]

    # device rows
    foreach row $rows {
        lassign $row kind w tracks gates
        set cy [expr {$cy + $previous / 2.0 + $w / 2.0 + ($previous > 0 ? 2.6 : 0)}]
        set previous $w
        set half [expr {$w / 2.0}]
        set x $left
        set columns {}
        set gatepads {}
        set below $wells
        set wells [dict create]

        foreach segment [lrange $row 4 end] {
            lassign $segment body units
            set start $x
            ota_tap $kind $x $cy $w
            lappend columns [list [expr {$x + 0.15}] $body]
            set x [expr {$x + 0.3 + $gap}]

            foreach unit $units {
                lassign [dict get $devices $unit] type l uw nf gate even odd
                set pitch [expr {$l + 0.38}]
                set width [expr {$nf * $pitch + 0.3}]
                dict incr count $unit
                set name "${unit}_[dict get $count $unit]"
                box values 0 0 0 0
                magic::gencell sg13g2::sg13_lv_$type $name w $uw l $l nf $nf doports 0
                ota_place $name [expr {$x + $width / 2.0}] $cy

                for {set k 0} {$k <= $nf} {incr k} {
                    lappend columns [list [expr {$x + 0.15 + $k * $pitch}] [expr {$k % 2 ? $odd : $even}]]
                }
                if {$unit eq "dummy"} {
                    # Metal1 over the whole dummy ties gate, source and drain together
                    ota_paint m1 $x [expr {$cy - $half - 0.325}] [expr {$x + $width}] [expr {$cy + $half + 0.325}]
                } else {
                    for {set k 0} {$k < $nf} {incr k} {
                        lappend gatepads [list [expr {$x + 0.15 + ($k + 0.5) * $pitch}] $l $gate]
                    }
                }
                set x [expr {$x + $width + $gap}]
                ota_tap $kind $x $cy $w
                lappend columns [list [expr {$x + 0.15}] $body]
                set x [expr {$x + 0.3 + $gap}]
            }

            # a well on the same net as the one below is joined to it
            if {$kind eq "pmos"} {
                set low [expr {$cy - $half - 0.31}]
                if {[dict exists $below $body]} {set low [dict get $below $body]}
                ota_paint nwell [expr {$start - 0.31}] $low [expr {$x - $gap + 0.31}] [expr {$cy + $half + 0.31}]
                dict set wells $body [expr {$cy + $half + 0.31}]
            }
            # wells on different nets need 1.8 um of p-well between them
            set x [expr {$x + 2.2}]
        }
        set right [expr {max($right, $x)}]

        # gate buses start at their first pad
        # Tracks span the whole row so that d1 and d2 see the same load.
        set reach [dict create]
        foreach pad $gatepads {
            lassign $pad gx l net
            if {![dict exists $reach gate:$net]} {dict set reach gate:$net [expr {$gx - $l / 2.0}]}
        }

        # Metal3 tracks over the strips, Via2 where the net matches
        set count_tracks [llength $tracks]
        set pitch_track [expr {($w - 0.34 + 0.3) / $count_tracks}]
        set top [expr {$cy + $half - 0.17}]
        set track_y {}
        for {set t 0} {$t < $count_tracks} {incr t} {
            set y2 [ota_snap [expr {$top - $t * $pitch_track}]]
            set y1 [ota_snap [expr {$y2 - $pitch_track + 0.3}]]
            lappend track_y [list $y1 $y2]
            lappend buses [list [lindex $tracks $t] $left $y1 $y2]
        }
        foreach column $columns {
            lassign $column cx net
            foreach t [lsearch -all -exact $tracks $net] {
                lassign [lindex $track_y $t] y1 y2
                ota_paint via2 [expr {$cx - 0.1}] [expr {$y1 + 0.05}] [expr {$cx + 0.1}] [expr {$y2 - 0.05}]
            }
        }

        # gate buses, the upper one first
        # A bus with no pads of its own is a shield and spans the row.
        set sides {1 -1}
        foreach gate $gates side $sides {
            if {$gate eq ""} continue
            set start $left
            if {[dict exists $reach gate:$gate] && [lsearch $gates $gate] == [lsearch $sides $side]} {
                set start [dict get $reach gate:$gate]
            }
            set y1 [expr {$cy + $side * ($half + 0.075)}]
            set y2 [expr {$cy + $side * ($half + 0.455)}]
            lappend buses [list $gate $start [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        foreach pad $gatepads {
            lassign $pad gx l net
            set side [expr {$net eq [lindex $gates 0] ? 1 : -1}]
            set y1 [expr {$cy + $side * ($half + 0.12)}]
            set y2 [expr {$cy + $side * ($half + 0.32)}]
            ota_paint via2 [expr {$gx - $l / 2.0 + 0.11}] [expr {min($y1, $y2)}] \
                [expr {$gx + $l / 2.0 - 0.11}] [expr {max($y1, $y2)}]
        }
    }

    # Metal4 channel
    set channel [expr {$right + 1.0}]
    set lines [dict create]
    foreach net $order {
        dict set lines $net [dict create x $channel low 1e9 high -1e9]
        set channel [expr {$channel + 1.4}]
    }
    foreach bus $buses {
        lassign $bus net x1 y1 y2
        ota_via3 $net $x1 $y1 $y2 lines
    }

    # compensation resistor, out1 at the top end and nz at the bottom
    set rx [expr {$channel + 2.0}]
    set ry 35.0
    box values 0 0 0 0
    magic::gencell sg13g2::rppd xrz w 1 l 15 bar 0 doports 0
    ota_place xrz [expr {$rx + 1.52}] $ry
    set cx [expr {$rx + 1.52}]

    # The generator puts the head contacts of this rppd 7.6 to 7.88 um from its centre.
    ota_paint via2 [expr {$cx - 0.43}] [expr {$ry + 7.6}] [expr {$cx + 0.43}] [expr {$ry + 7.88}]
    ota_via3 out1 [expr {$cx + 0.48}] [expr {$ry + 7.55}] [expr {$ry + 7.93}] lines
    ota_paint via2 [expr {$cx - 0.43}] [expr {$ry - 7.88}] [expr {$cx + 0.43}] [expr {$ry - 7.6}]

    # nz stack from Metal2 up to TopMetal1
    set sx [expr {$rx + 4.0}]
    set sy [expr {$ry - 7.74}]
    ota_paint m3 [expr {$cx - 0.48}] [expr {$ry - 7.93}] $sx [expr {$ry - 7.55}]
    foreach layer {m3 m4 m5 m6} {
        ota_paint $layer $sx [expr {$sy - 1.5}] [expr {$sx + 3.0}] [expr {$sy + 1.5}]
    }
    foreach via {via3 via4} {
        ota_paint $via [expr {$sx + 0.5}] [expr {$sy - 1.0}] [expr {$sx + 2.5}] [expr {$sy + 1.0}]
    }
    ota_paint via5 [expr {$sx + 0.6}] [expr {$sy - 0.9}] [expr {$sx + 2.4}] [expr {$sy + 0.9}]

    # Miller capacitor, top plate nz on TopMetal1, bottom plate out on Metal5
    set capx [expr {$sx + 6.0}]
    box values 0 0 0 0

    # The generator clamps a cap_cmim to 30 um unless wmax and lmax are raised.
    # 75 um matches the 5625 um2 that MIM.g allows for one device.
    magic::gencell sg13g2::cap_cmim xcc w 51.6 l 51.6 wmax 75 lmax 75 doports 0
    ota_place xcc [expr {$capx + 26.4}] [expr {$bottom + 26.4}]
    ota_paint m6 $sx [expr {$sy - 1.5}] [expr {$capx + 6.0}] [expr {$sy + 1.5}]
    set outx [dict get $lines out x]
    ota_paint m5 $outx [expr {$bottom + 3.0}] [expr {$capx + 1.0}] [expr {$bottom + 5.0}]
    ota_paint via4 [expr {$outx + 0.1}] [expr {$bottom + 3.1}] [expr {$outx + 0.7}] [expr {$bottom + 4.9}]

    # lines, ports at their lower ends
    foreach net $order {
        set lx [dict get $lines $net x]
        set low [dict get $lines $net low]
        if {$net in $ports} {set low $bottom}
        ota_paint m4 $lx [expr {$low - 0.2}] [expr {$lx + 0.8}] [expr {[dict get $lines $net high] + 0.2}]
    }
    set index 0
    foreach net $ports {
        set lx [dict get $lines $net x]
        box values [ota_snap $lx]um [ota_snap [expr {$bottom - 0.2}]]um [ota_snap [expr {$lx + 0.8}]]um [ota_snap [expr {$bottom + 0.6}]]um
        label $net c m4
        port make [incr index]
    }
    select clear
}

# Bias generator and preamp input-bias network, drawn in device rows

namespace eval rows {
    variable gap 2.0
    variable wellgap 3.0
    variable pitch 0.8
    variable count 0
}

proc rows::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc rows::square {layer x y {half 0.15}} {
    rows::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rows::spot {name label} {
    goto $name/$label
    return [lrange [box values] 0 1]
}

proc rows::shift {name x y} {
    select cell $name
    box values {*}[lmap value [select bbox] {set value ${value}um}]
    magic::move to ${x}um ${y}um
    set bbox [select bbox]
    select clear
    return $bbox
}

# Magic refuses a new cell on top of an identical one, so each device is
# made at its own spot below the cell before it is moved into its row.
proc rows::place {name generator x turn args} {
    variable count
    set spot [expr {-1000 - 50 * [incr count]}]
    box values 0 ${spot}um 0 ${spot}um
    magic::gencell sg13g2::$generator $name {*}$args
    if {$turn} {
        select cell $name
        clockwise 90
        select clear
    }
    return [rows::shift $name $x 0]
}

proc rows::well {item} {
    switch [lindex $item 0] {
        mos {return [lindex $item 5]}
        ntap {return [lindex $item 1]}
        default {return ""}
    }
}

proc rows::nets {item} {
    switch [lindex $item 0] {
        mos {return [list [lindex $item 6] {*}[lindex $item 7]]}
        rppd - rhigh {return [lrange $item 4 5]}
        ntap - ptap {return [lindex $item 1]}
        default {return {}}
    }
}

# Every item is a device, a tap or a gap, left to right:
#   mos NAME W L NF WELL GATE COLUMNS   (WELL empty for NMOS, COLUMNS left to right)
#   rppd|rhigh NAME W L LEFT RIGHT
#   ntap NET, ptap NET, gap UM
# Terminals rise on Metal2 to Metal3 tracks above their row, and a net that
# leaves the row or the cell runs on a Metal4 spine left of x = 0.
proc rows::draw {rowlist ports} {
    variable gap
    variable wellgap
    variable pitch

    # spines
    set seen [dict create]
    foreach row $rowlist {
        foreach net [lsort -unique [concat {*}[lmap item $row {rows::nets $item}]]] {
            dict incr seen $net
        }
    }
    set spines [dict create]
    foreach net [concat $ports [dict keys $seen]] {
        if {$net ne "" && ![dict exists $spines $net] && ($net in $ports || [dict get $seen $net] > 1)} {
            dict set spines $net [expr {-1.5 - [dict size $spines] * $pitch}]
        }
    }
    set tracks [dict create]
    set wells [dict create]
    set base 0.0

    foreach row $rowlist {

        # placement
        set x 0.0
        set previous ""
        set forced ""
        set placed {}
        foreach item $row {
            lassign $item kind name
            if {$kind eq "gap"} {
                set forced $name
                continue
            }
            set well [rows::well $item]
            if {$forced ne ""} {
                set x [expr {$x + $forced}]
            } elseif {[llength $placed]} {
                set x [expr {$x + ($well eq $previous ? $gap : $wellgap)}]
            }
            set forced ""
            switch $kind {
                mos {
                    lassign $item kind name w l nf well
                    set generator [expr {$well eq "" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                    set bbox [rows::place $name $generator $x 0 w $w l $l nf $nf guard 0 \
                        botc 0 viasrc 0 viadrn 0 viagate 0 doports 1]
                }
                rppd - rhigh {
                    lassign $item kind name w l
                    set bbox [rows::place $name $kind $x 1 w $w l $l bar 0 guard 0]
                }
                ntap - ptap {
                    set bbox [list $x -0.5 [expr {$x + 0.4}] 0.5]
                }
            }
            lappend placed $item $bbox
            set x [lindex $bbox 2]
            set previous $well
        }

        # centre line
        set half 0.0
        foreach {item bbox} $placed {
            set half [expr {max($half, ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0)}]
        }
        set middle [expr {$base + $half + 1.5}]

        # terminals
        set stubs {}
        foreach {item bbox} $placed {
            lassign $bbox x0 y0 x1 y1
            lassign $item kind name
            switch $kind {
                ntap - ptap {
                    set center [expr {($x0 + $x1) / 2.0}]
                    set type [string index $kind 0]
                    rows::rect ${type}sd [expr {$center - 0.2}] [expr {$middle - 0.5}] \
                        [expr {$center + 0.2}] [expr {$middle + 0.5}]
                    rows::rect ${type}sc [expr {$center - 0.08}] [expr {$middle - 0.3}] \
                        [expr {$center + 0.08}] [expr {$middle + 0.3}]
                    rows::rect metal1 [expr {$center - 0.15}] [expr {$middle - 0.4}] \
                        [expr {$center + 0.15}] [expr {$middle + 0.4}]
                    rows::square via1 $center $middle
                    lappend stubs $name $center $middle
                }
                rppd - rhigh {
                    rows::shift $name $x0 [expr {$middle - ($y1 - $y0) / 2.0}]
                    foreach label {R2 R1} net [lrange $item 4 5] {
                        lappend stubs $net {*}[rows::spot $name $label]
                    }
                }
                mos {
                    lassign $item kind name w l nf well gate columns
                    rows::shift $name $x0 [expr {$middle - ($y1 - $y0) / 2.0}]
                    set suffix [expr {$nf > 1 ? "0" : ""}]
                    lassign [rows::spot $name D$suffix] first level
                    set step [expr {[lindex [rows::spot $name S[expr {$nf > 1 ? 1 : ""}]] 0] - $first}]
                    set top [lindex [rows::spot $name G$suffix] 1]
                    set k 0
                    foreach net $columns {
                        set column [expr {$first + $k * $step}]
                        if {$net eq ""} {
                            # The kit leaves too little Metal1 on a narrow inner contact (M1.d).
                            if {$w < 0.5} {
                                rows::rect metal1 [expr {$column - 0.13}] [expr {$level - 0.5}] \
                                    [expr {$column + 0.13}] [expr {$level + 0.08}]
                            }
                        } elseif {$w >= 0.5} {
                            rows::square via1 $column $level
                            lappend stubs $net $column $level
                        } else {
                            # Narrow devices have no room for a via in the contact
                            # column, so the landing sits outboard of the end contact.
                            set out [expr {$k == 0 ? -1 : 1}]
                            rows::rect metal1 $column [expr {$level - 0.1}] \
                                [expr {$column + $out * 0.8}] [expr {$level + 0.1}]
                            set column [expr {$column + $out * 0.65}]
                            rows::square via1 $column $level
                            lappend stubs $net $column $level
                        }
                        incr k
                    }
                    if {$gate ne ""} {
                        for {set k 0} {$k < $nf} {incr k} {
                            set column [expr {$first + ($k + 0.5) * $step}]
                            rows::square via1 $column $top
                            lappend stubs $gate $column $top
                        }
                    }
                }
            }
        }

        # wells
        # A tie strip runs under every well group, because the long PMOS rows
        # would otherwise leave P+ more than 20 um from a tie (LU.a).
        set group ""
        foreach {item bbox} [concat $placed {{} {0 0 0 0}}] {
            set well [rows::well $item]
            if {$group ne "" && $well ne $group} {
                set low [expr {$middle - $half - 0.7}]
                set high [expr {$middle - $half - 0.3}]
                set outline [list [expr {$left - 0.5}] [expr {$low - 0.5}] \
                    [expr {$right + 0.5}] [expr {$middle + $half + 0.5}]]
                rows::rect nwell {*}$outline
                dict lappend wells $group $outline
                rows::rect nsd $left $low $right $high
                rows::rect nsc [expr {$left + 0.12}] [expr {$low + 0.12}] \
                    [expr {$right - 0.12}] [expr {$high - 0.12}]
                rows::rect metal1 [expr {$left + 0.07}] [expr {$low + 0.06}] \
                    [expr {$right - 0.07}] [expr {$high - 0.06}]
                foreach tap $taps {
                    rows::rect nsd $tap $low [expr {$tap + 0.4}] $middle
                    rows::rect metal1 [expr {$tap + 0.05}] [expr {$high - 0.06}] \
                        [expr {$tap + 0.35}] $middle
                }
            }
            if {$well ne "" && $well ne $group} {
                set left [lindex $bbox 0]
                set taps {}
            }
            if {[lindex $item 0] eq "ntap"} {
                lappend taps [lindex $bbox 0]
            }
            set right [lindex $bbox 2]
            set group $well
        }

        # tracks
        set roof [expr {$middle + $half}]
        set order {}
        foreach {net column level} $stubs {
            set roof [expr {max($roof, $level + 0.15)}]
            if {$net ni $order} {lappend order $net}
        }
        set level [expr {$roof + 0.8}]
        foreach net $order {
            set low 1e9
            set high -1e9
            foreach {other column start} $stubs {
                if {$other ne $net} continue
                rows::rect metal2 [expr {$column - 0.15}] [expr {$start - 0.15}] \
                    [expr {$column + 0.15}] [expr {$level + 0.15}]
                rows::square via2 $column $level
                set low [expr {min($low, $column)}]
                set high [expr {max($high, $column)}]
            }
            if {[dict exists $spines $net]} {
                set low [dict get $spines $net]
            }
            rows::rect metal3 [expr {$low - 0.15}] [expr {$level - 0.15}] \
                [expr {$high + 0.15}] [expr {$level + 0.15}]
            dict lappend tracks $net $level
            set level [expr {$level + $pitch}]
        }
        set base [expr {max($level + 0.4, $middle + $half + 2.2)}]
    }

    # one well for each body net, across the channels between its rows
    dict for {net outlines} $wells {
        if {[llength $outlines] > 1} {
            rows::rect nwell {*}[lindex $outlines 0 0] [lindex $outlines 0 1] \
                {*}[lrange [lindex $outlines end] 2 3]
        }
    }

    # spines and ports
    # A port spine runs the full height of the cell, so the level above can
    # reach it from either edge.
    dict for {net column} $spines {
        set levels [lsort -real [dict get $tracks $net]]
        set low [expr {[lindex $levels 0] - 0.15}]
        set high [expr {[lindex $levels end] + 0.45}]
        set index [lsearch $ports $net]
        if {$index >= 0} {
            set low 0.0
            set high $base
        }
        rows::rect metal4 [expr {$column - 0.15}] $low [expr {$column + 0.15}] $high
        foreach level $levels {
            rows::square via3 $column $level
        }
        if {$index >= 0} {
            box values ${column}um [expr {$high - 0.15}]um ${column}um [expr {$high - 0.15}]um
            label $net c metal4
            port make [expr {$index + 1}]
        }
    }
    select clear
}

proc bias {} {
    load bias
    rows::draw {
        {
            {ptap vss}
            {mos xm1 4 2 1 "" vbn {vbn vss}}
            {ptap vss}
            {mos xm2 4 2 8 "" vbn {ns vbp ns vbp ns vbp ns vbp ns}}
            {ptap vss}
            {mos xms2 4 1 1 "" vbn {nst vss}}
            {mos xms3 0.5 1 1 "" nst {vbp vss}}
            {ptap vss}
            {mos xm6 1 10 1 "" vcasn {vcasn vss}}
            {ptap vss}
            {mos xm7 5 1 4 "" vcm {vbin vdd vbin vdd vbin}}
            {mos xm8 4 2 2 "" vbn {vss vcasp vss}}
            {ptap vss}
            {mos xm12 0.3 30 1 "" vbn {vpr vss}}
            {ptap vss}
            {rppd xrs 0.5 140 ns vss}
        }
        {
            {ntap vdd}
            {mos xm3 2 2 1 vdd vbp {vbn vdd}}
            {mos xm4 2 2 1 vdd vbp {vbp vdd}}
            {mos xm5 2 2 1 vdd vbp {vcasn vdd}}
            {mos xm9 2 2 5 vdd vbp {ib1 vdd ib1 vdd ib1 vdd}}
            {mos xm10 2 2 3 vdd vbp {ib2 vdd ib2 vdd}}
            {mos xms1 0.15 40 1 vdd vss {nst vdd}}
            {ntap vdd}
            {rppd xrc 0.5 145 vbin vcasp}
        }
        {
            {ntap vbin}
            {mos xm11 1 10 25 vbin vpr {vbin vpr vbin vpr vbin vpr vbin vpr vbin vpr vbin vpr vbin
                vpr vbin vpr vbin vpr vbin vpr vbin vpr vbin vpr vbin vpr}}
            {ntap vbin}
        }
    } {vdd vss vcm vbin vpr vbp vbn vcasn vcasp ib1 ib2}
}

proc preamp_network {} {
    load preamp_network
    set inner16 [lrepeat 15 ""]
    set inner8 [lrepeat 7 ""]
    set inner6 [lrepeat 5 ""]
    rows::draw [list \
        {
            {ptap vss}
            {mos xmls1 5 1 4 "" fbk {ls vdd ls vdd ls}}
            {ptap vss}
            {mos xmls2 4 2 2 "" vbn {vss ls vss}}
            {ptap vss}
            {rhigh xrtop7 0.5 110 dv6 x}
            {rhigh xrbot 0.5 36.8 x vbin}
        } {
            {rhigh xrtop1 0.5 110 ls dv1}
            {rhigh xrtop2 0.5 110 dv1 dv2}
        } {
            {rhigh xrtop3 0.5 110 dv2 dv3}
            {rhigh xrtop4 0.5 110 dv3 dv4}
        } {
            {rhigh xrtop5 0.5 110 dv4 dv5}
            {rhigh xrtop6 0.5 110 dv5 dv6}
        } [list \
            {ntap x} \
            [list mos xmpinv1 1 10 16 x vpr [list ninv {*}$inner16 invc16]] \
            {ntap x} \
            {gap 3} \
            {ntap wl} \
            [list mos xmpinv17 1 10 8 wl vpr [list invc16 {*}$inner8 x]] \
            {mos xleak 2 20 1 wl vpr {wl wl}} \
            {ntap wl} \
        ] [list \
            {ntap vbin} \
            [list mos xmpnon1 1 10 16 vbin vpr [list nnon {*}$inner16 nonc16]] \
            {ntap vbin} \
            {gap 3} \
            {ntap vbin} \
            [list mos xmpnon17 1 10 8 vbin vpr [list nonc16 {*}$inner8 vbin]] \
            {ntap vbin} \
        ] [list \
            {ntap ls} \
            [list mos xwl1 0.2 30 6 ls vpr [list ls {*}$inner6 wr6]] \
            {ntap ls} \
        ] [list \
            {ntap ls} \
            [list mos xwl7 0.2 30 6 ls vpr [list wr6 {*}$inner6 wl]] \
            {ntap ls} \
        ] \
    ] {nnon ninv x vbin wl ls vpr fbk vbn vdd vss}
}

# Top level: the eight cells around one Metal3 channel

namespace eval core {
    variable buses [dict create]
}

proc core::place {cell name {flip 0}} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select clear
    select cell $name
    if {$flip} {sideways}
    set bbox [select bbox]
    select clear
    return $bbox
}

proc core::width {bbox} {
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

proc core::spot {instance name} {
    goto $instance/$name
    return [box values]
}

# via stack from Metal5 or TopMetal1 down to Metal4
proc core::stack {from x y size} {
    set half [expr {$size / 2.0}]
    set layers [expr {$from eq "m6" ? {m4 m5 m6} : {m4 m5}}]
    foreach layer $layers {
        ota_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set inner [expr {$half - 0.5}]
    ota_paint via4 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    if {$from eq "m6"} {
        set inner [expr {$half - 0.6}]
        ota_paint via5 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    }
}

# Metal4 from y to the net's bus, with Via3 where it lands
proc core::drop {net x y width} {
    variable buses
    lassign [dict get $buses $net] low high left right
    set half [expr {$width / 2.0}]
    set far [expr {$y > $high ? $low : $high}]
    ota_paint m4 [expr {$x - $half}] $y [expr {$x + $half}] $far
    set cut [expr {$width < 0.5 ? $half : $half - 0.1}]
    ota_paint via3 [expr {$x - $cut}] [expr {$low + 0.1}] [expr {$x + $cut}] [expr {$high - 0.1}]
    dict set buses $net [list $low $high [expr {min($left, $x - $half)}] [expr {max($right, $x + $half)}]]
}

proc core::pin {name layer index x1 y1 x2 y2} {
    ota_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc preamp_core {} {
    variable core::buses
    set ports {inp inn out fbk vcm ib1 ib2 vdd vss}

    # Bus order from the bottom. nnon and ninv sit next to the Cin arrays with
    # vss between them and the quiet vcm above ninv. Side by side they coupled
    # by 15 fF more, and x next to ninv added 10 fF across the chain. out runs
    # along the top, away from both inputs.
    set order {nnon vss ninv vcm x wl vbin vpr vbn fbk vbp vcasn vcasp ib1 ib2 vdd out}

    # cells
    preamp_cin preamp_cin_non nnon inp
    preamp_cin preamp_cin_inv ninv inn
    preamp_cf preamp_cf
    preamp_lagcap preamp_lagcap
    preamp_cres preamp_cres
    draw_preamp_ota
    bias
    preamp_network
    load preamp_core

    # lower row, lag capacitor at the left
    # cin_non is mirrored so that the two Cin exits face each other across the OTA inputs.
    set lag [core::place preamp_lagcap lagcap]
    core::place preamp_cin_non cin_non 1
    core::place preamp_cin_inv cin_inv
    set cin [rows::shift cin_non [expr {[core::width $lag] + 20.0}] 0]
    set cin [rows::shift cin_inv [expr {[lindex $cin 2] + 5.0}] 0]
    set roof [lindex $cin 3]
    set lag [rows::shift lagcap 8.0 [expr {$roof - [lindex $lag 3] + [lindex $lag 1]}]]

    # channel
    set buses [dict create]
    set y [expr {$roof + 9.0}]
    foreach net $order {
        set height [expr {$net in {vdd vss} ? 3.0 : 1.0}]
        dict set buses $net [list $y [expr {$y + $height}] 1e9 -1e9]
        set y [expr {$y + $height + 0.8}]
    }
    set floor [expr {$y + 8.2}]

    # upper row, OTA inputs centred between the two Cin exits
    set ota [core::place preamp_ota ota]
    set cf [core::place preamp_cf cf]
    set bias [core::place bias bias]
    core::place preamp_network network
    core::place preamp_cres cres
    set inputs [expr {([lindex [core::spot ota inp] 0] + [lindex [core::spot ota inn] 2]) / 2.0}]
    set exits [expr {([lindex [core::spot cin_non nnon] 0] + [lindex [core::spot cin_inv ninv] 2]) / 2.0}]
    set ota [rows::shift ota [expr {round(($exits - $inputs) * 200) / 200.0}] $floor]
    set cf [rows::shift cf [expr {[lindex $ota 0] - 10.0 - [core::width $cf]}] $floor]
    rows::shift bias [expr {[lindex $cf 0] - 12.0 - [core::width $bias]}] $floor
    set network [rows::shift network [expr {[lindex $ota 2] + 10.0}] $floor]
    rows::shift cres [expr {[lindex $network 2] + 8.0}] $floor

    # Cin exits and their dummy rings
    foreach {instance net} {cin_non nnon cin_inv ninv cin_non vss cin_inv vss} {
        lassign [core::spot $instance $net] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        ota_paint m6 $x1 $y1 $x2 [expr {$roof + 6.5}]
        core::stack m6 $x [expr {$roof + 4.5}] 4.0
        core::drop $net $x [expr {$roof + 4.5}] 1.0
    }

    # lag capacitor, x off the bottom plate and wl up through the top plate
    lassign [core::spot lagcap x] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    ota_paint m5 [expr {$x1 - 5.5}] $y1 $x2 $y2
    core::stack m5 [expr {$x1 - 4.0}] $y 3.0
    core::drop x [expr {$x1 - 4.0}] $y 1.0
    set x [expr {[lindex $lag 0] + 30.0}]
    ota_paint m6 [expr {$x - 1.0}] [expr {$roof - 8.0}] [expr {$x + 1.0}] [expr {$roof + 6.5}]
    core::stack m6 $x [expr {$roof + 4.5}] 4.0
    core::drop wl $x [expr {$roof + 4.5}] 1.0

    # Cf, nnon and fbk straight down
    set low [expr {$floor - 4.5}]
    foreach {net layer} {nnon m5 fbk m6} {
        lassign [core::spot cf $net] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        ota_paint $layer $x1 [expr {$low - 2.0}] $x2 $y2
        core::stack $layer $x $low 4.0
        core::drop $net $x $low 1.0
    }

    # Cf, vcm and ninv leave at the top and come round the sides
    lassign $cf left - right top
    set high [expr {$top + 4.0}]
    lassign [core::spot cf vcm] x1 y1 x2 y2
    ota_paint m6 $x1 $y1 $x2 [expr {$high + 1.0}]
    ota_paint m6 [expr {$left - 7.5}] [expr {$high - 1.0}] $x2 [expr {$high + 1.0}]
    core::stack m6 [expr {$left - 7.5}] $high 4.0
    core::drop vcm [expr {$left - 7.5}] $high 1.0
    lassign [core::spot cf ninv] x1 y1 x2 y2
    ota_paint m5 $x1 $y1 $x2 [expr {$high + 1.0}]
    ota_paint m5 $x1 [expr {$high - 1.0}] [expr {$right + 4.0}] [expr {$high + 1.0}]
    core::stack m5 [expr {$right + 4.0}] $high 3.0
    core::drop ninv [expr {$right + 4.0}] $high 1.0

    # bottom plates on vss, Cf dummy ring and Cres
    foreach instance {cf cres} {
        lassign [core::spot $instance vss] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        ota_paint m5 [expr {$x1 - 4.5}] [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        core::stack m5 [expr {$x1 - 3.0}] $y 3.0
        core::drop vss [expr {$x1 - 3.0}] $y 1.0
    }

    # Cres top plate
    lassign [core::spot cres out] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    ota_paint m6 [expr {$x - 1.0}] [expr {$low - 2.0}] [expr {$x + 1.0}] $y2
    core::stack m6 $x $low 4.0
    core::drop out $x $low 1.0

    # Metal4 lines and spines of the transistor cells
    foreach {port net} {inp nnon inn ninv out out vbp vbp vcasn vcasn vcasp vcasp vdd vdd vss vss} {
        lassign [core::spot ota $port] x1
        core::drop $net [expr {$x1 + 0.4}] $floor 0.8
    }
    foreach net {vdd vss vcm vbin vpr vbp vbn vcasn vcasp ib1 ib2} {
        core::drop $net [lindex [core::spot bias $net] 0] $floor 0.3
    }
    foreach net {nnon ninv x vbin wl vpr fbk vbn vdd vss} {
        core::drop $net [lindex [core::spot network $net] 0] $floor 0.3
    }

    # buses, the port nets run out to the left edge
    dict for {net bus} $buses {
        lassign $bus low high left right
        if {$net in $ports} {
            set left 0.0
            core::pin $net m3 [expr {[lsearch $ports $net] + 1}] 0.0 $low 2.0 $high
        }
        ota_paint m3 $left $low $right $high
    }

    # input ports on the Cin bottom plate straps
    foreach {instance net} {cin_non inp cin_inv inn} {
        core::pin $net m5 [expr {[lsearch $ports $net] + 1}] {*}[core::spot $instance $net]
    }

    select clear
    gds write build/layout/preamp_core.gds
}
