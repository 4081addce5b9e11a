# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc, from build/layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]
source [file join $layout_dir ota.tcl]
source [file join $layout_dir cmfb.tcl]

# nets between the two parts, a pair on one track row
set crossing {p1 p2 vdd vss ibias vrn vrp vbp vbt ra rb rt pa pt ca cb {outp outn}}
set ports {vdd vss ibias outp outn xp xn cmi vcm vicm cmo p1 p1b p2 p2b sa}

# inner nets that testbenches probe, named as on the schematic (xdut.xota.fn is xota_fn)
set probes {vrn vrp}
set ota_probes {fn fp pn pp tail gn gp hn hp}
set track_space 0.5
set track_margin 2.0
set signal_track 0.8
set supply_track 4.0

# pins of a saved part, as name -> list of {layer x1 y1 x2 y2} in um
proc part_pins {cell} {
    set scale 0.01
    set pins [dict create]
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        }
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict lappend pins $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $pins
}

# metal3 pins of one net that touch the facing edge at y
proc edge_pins {pins name y} {
    set found {}
    if {![dict exists $pins $name]} {return $found}
    foreach pin [dict get $pins $name] {
        lassign $pin layer x1 y1 x2 y2
        if {$layer eq "metal3" && (abs($y1 - $y) < 0.01 || abs($y2 - $y) < 0.01)} {
            lappend found [list $x1 $x2]
        }
    }
    return $found
}

proc overlap {a b gap} {
    lassign $a a1 a2
    lassign $b b1 b2
    return [expr {$a1 < $b2 + $gap && $b1 < $a2 + $gap}]
}

# parts
draw_ota
save kaofold_core_ota
draw_cmfb
save kaofold_core_cmfb
set ota_pins [part_pins kaofold_core_ota]
set cmfb_pins [part_pins kaofold_core_cmfb]

# track order
# A net whose lower pin lies under another net's upper pin must take the lower track, so
# the two verticals on metal3 never meet. Each row is placed as soon as nothing is below it.
# Where no order exists, the upper part is moved sideways by half a micron at a time.
proc track_order {crossing ota_pins cmfb_pins shift} {
    set below [dict create]
    foreach row $crossing {
        dict set below $row {}
        foreach other $crossing {
            if {$other eq $row} continue
            foreach net $other {
                foreach lower [edge_pins $ota_pins $net 0] {
                    foreach net_above $row {
                        foreach upper [edge_pins $cmfb_pins $net_above 0] {
                            lassign $upper x1 x2
                            set upper [list [expr {$x1 + $shift}] [expr {$x2 + $shift}]]
                            if {[overlap $lower $upper 0.5]} {dict lappend below $row $other}
                        }
                    }
                }
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $crossing]} {
        set placed 0
        foreach row $crossing {
            if {$row in $order} continue
            set ready 1
            foreach other [dict get $below $row] {
                if {$other ni $order} {set ready 0}
            }
            if {$ready} {lappend order $row; set placed 1}
        }
        if {!$placed} {return {}}
    }
    return $order
}

foreach shift {0 0.5 -0.5 1 -1 1.5 -1.5 2 -2 2.5 -2.5} {
    set order [track_order $crossing $ota_pins $cmfb_pins $shift]
    if {[llength $order]} break
}
if {![llength $order]} {error "channel: the pins of the two parts cross, no track order exists"}

# track heights
set y $track_margin
set tracks [dict create]
foreach row $order {
    set width [expr {[lindex $row 0] in {vdd vss} ? $supply_track : $signal_track}]
    dict set tracks $row [list [expr {$y}] [expr {$y + $width}]]
    set y [expr {$y + $width + $track_space}]
}
set channel [expr {$y - $track_space + $track_margin}]
set channel [expr {ceil($channel)}]

# top cell
load kaofold_core
getcell kaofold_core_ota child 0um 0um parent 0um 0um
getcell kaofold_core_cmfb child 0um 0um parent [um $shift] [um $channel]

# channel, metal3 down from the pins and metal4 along the tracks
set labelled {}
foreach row $order {
    lassign [dict get $tracks $row] t1 t2
    foreach net $row {
        set spans {}
        set lower {}
        foreach span [edge_pins $ota_pins $net 0] {
            lassign $span x1 x2
            paint_rect metal3 $x1 0 $x2 $t2
            paint_rect via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
            lappend spans $x1 $x2
            lappend lower $span
        }
        foreach span [edge_pins $cmfb_pins $net 0] {
            lassign $span x1 x2
            set x1 [expr {$x1 + $shift}]
            set x2 [expr {$x2 + $shift}]
            paint_rect metal3 $x1 $t1 $x2 $channel
            paint_rect via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
            lappend spans $x1 $x2

            # a lower pin of the same net closer than the metal3 spacing is joined along the track
            foreach other $lower {
                lassign $other l1 l2
                if {[overlap $other [list $x1 $x2] 0.3]} {
                    paint_rect metal3 [expr {min($l1, $x1)}] $t1 [expr {max($l2, $x2)}] $t2
                }
            }
        }
        if {[llength $spans] < 4} {error "channel: net $net needs a pin on both parts"}
        set left [tcl::mathfunc::min {*}$spans]
        set right [tcl::mathfunc::max {*}$spans]
        paint_rect metal4 $left $t1 $right $t2
        if {$net in $ports || $net in $probes} {
            lappend labelled $net
            box [um $left] [um $t1] [um [expr {$left + 1}]] [um $t2]
            label $net FreeSans 0.4um 0 0 0 c metal4
        }
    }
}

# outer ports, labelled on copies of the parts' pins
foreach {pins dx dy} [list $ota_pins 0 0 $cmfb_pins $shift $channel] {
    foreach net $ports {
        if {$net in [concat {*}$crossing] || ![dict exists $pins $net]} continue
        lassign [lindex [dict get $pins $net] 0] layer x1 y1 x2 y2
        paint_rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        label $net FreeSans 0.4um 0 0 0 c $layer
        lappend labelled $net
    }
}
foreach net [concat $ports $probes] {
    if {$net ni $labelled} {error "port $net has no pin"}
}
foreach net $ota_probes {
    if {![dict exists $ota_pins $net]} {error "OTA part: $net has no label"}
    lassign [lindex [dict get $ota_pins $net] 0] layer x1 y1 x2 y2
    paint_rect $layer $x1 $y1 $x2 $y2
    label xota_$net FreeSans 0.4um 0 0 0 c $layer
}

select top cell
save kaofold_core
gds write kaofold_core.gds
quit -noprompt
