# booster devices from the outer end in, each as name, type, w, l, drain, gate and source
# The pair and its tail come first and the mirrors last, with the type changing once.
set boost_devices(n) {
    xma pfet_lvt 8 0.5 da sense tail
    xmb pfet_lvt 8 0.5 db ref tail
    xmt pfet 7 1 tail bias vdd
    xmpm pfet_lvt 2 1 cross cross vdd
    xmup pfet_lvt 2 1 out cross vdd
    xmdn nfet 1.4 1.4 out db vss
    xmdb nfet 1.4 1.4 db db vss
    xmfa nfet 1.4 1.4 cross da vss
    xmda nfet 1.4 1.4 da da vss
}
set boost_devices(p) {
    xma nfet 4 0.5 da sense tail
    xmb nfet 4 0.5 db ref tail
    xmt nfet 1.2 4.35 tail bias vss
    xmnm nfet 0.5 0.5 cross cross vss
    xmdn nfet 1 0.5 out cross vss
    xmup pfet_lvt 2 0.5 out db vdd
    xmdb pfet_lvt 1 0.5 db db vdd
    xmfa pfet_lvt 1 0.5 cross da vdd
    xmda pfet_lvt 1 0.5 da da vdd
}

# drain and source nets on tracks beyond the diffusions, the last one farthest out
set boost_tracks {tail da db cross out}
set boost_track_pitch 0.7

# distance from the diffusions' near edge to the ties' far edge
proc booster_depth {kind} {
    global boost_devices boost_tracks boost_track_pitch
    set wmax [tcl::mathfunc::max {*}[lmap {name type w l drain gate source} $boost_devices($kind) {set w}]]
    return [expr {$wmax + 0.6 + ([llength $boost_tracks] - 1) * $boost_track_pitch + 1.1}]
}

# One booster, its outer diffusion edge at outer from the axis, its diffusions starting at y
# and growing in dir (1 up, -1 down). Gate contacts face y, and the tracks and ties lie beyond
# the diffusions. The sense gate meets the cascode's source column at sense_x in metal1, and
# the reference and bias gates run in metal2 to their risers. Returns the ends to wire up.
proc draw_booster {kind label side outer y dir sense_x ref_x bias_x} {
    global boost_devices boost_tracks boost_track_pitch
    set xof [list apply {{side outer u} {expr {$side * ($outer - $u)}}} $side $outer]
    set yof [list apply {{y dir v} {expr {$y + $dir * $v}}} $y $dir]

    # places along the row, from the outer edge in
    set u 0
    set previous {}
    set devices {}
    foreach {name type w l drain gate source} $boost_devices($kind) {
        set half [expr {$l / 2.0 + 0.29}]
        if {$previous ne ""} {
            set u [expr {$u + ([string index $type 0] ne [string index $previous 0] ? 0.8 : 0.35)}]
        }
        set centre [expr {$u + $half}]
        set u [expr {$u + 2 * $half}]
        set previous $type
        lappend devices [list $name $type $w $l $drain $gate $source $centre]
    }
    set inner $u

    # devices, drains facing out
    set wmax [tcl::mathfunc::max {*}[lmap item $devices {lindex $item 2}]]
    set columns [dict create]
    set contact [dict create]
    foreach item $devices {
        lassign $item name type w l drain gate source centre
        set x [{*}$xof $centre]
        if {$dir > 0} {
            lassign [ota_fet $label$name $type $w $l 1 bottom $x [expr {$y + $w}]] w low high
        } else {
            lassign [ota_fet $label$name $type $w $l 1 top $x $y] w low high
        }
        set reach [expr {$l / 2.0 + 0.145}]
        dict lappend columns $drain [list [expr {$centre - $reach}] $w]
        dict lappend columns $source [list [expr {$centre + $reach}] $w]
        dict set contact $name [list $centre $low $high]
    }

    # tracks and ties beyond the diffusions
    set track_v [dict create]
    set v [expr {$wmax + 0.6}]
    foreach net $boost_tracks {
        dict set track_v $net $v
        set v [expr {$v + $boost_track_pitch}]
    }
    set tie_v [expr {[booster_depth $kind] - 0.5}]
    foreach net $boost_tracks {
        set us [lmap item [dict get $columns $net] {lindex $item 0}]
        if {$net eq "out"} {lappend us [lindex $devices 0 7]}
        foreach item $devices {
            if {[lindex $item 4] eq $net && [lindex $item 5] eq $net} {lappend us [lindex $item 7]}
        }
        set v [dict get $track_v $net]
        set y1 [{*}$yof [expr {$v - 0.185}]]
        set y2 [{*}$yof [expr {$v + 0.185}]]
        paint_rect metal2 [{*}$xof [expr {[tcl::mathfunc::min {*}$us] - 0.13}]] $y1 \
            [{*}$xof [expr {[tcl::mathfunc::max {*}$us] + 0.13}]] $y2
    }
    dict for {net items} $columns {
        foreach item $items {
            lassign $item u w
            set x [{*}$xof $u]
            if {$net in {vdd vss}} {
                set v [expr {$tie_v + 0.25}]
            } else {
                set v [dict get $track_v $net]
                via 1 $x [{*}$yof $v]
            }
            paint_rect metal1 [expr {$x - 0.115}] [{*}$yof [expr {$w - 0.1}]] [expr {$x + 0.115}] [{*}$yof $v]
        }
    }

    # ties, one a type, with the n-well over the pmos devices and their tie
    set groups {}
    foreach item $devices {
        lassign $item name type w l drain gate source centre
        set half [expr {$l / 2.0 + 0.29}]
        set polarity [string index $type 0]
        if {![dict exists $groups $polarity]} {dict set groups $polarity [list [expr {$centre - $half}] 0]}
        dict set groups $polarity [list [lindex [dict get $groups $polarity] 0] [expr {$centre + $half}]]
    }
    set ties [dict create]
    dict for {polarity span} $groups {
        lassign $span u1 u2
        set tie [expr {$polarity eq "p" ? "n" : "p"}]
        set net [expr {$polarity eq "p" ? "vdd" : "vss"}]
        ota_tap $tie [{*}$xof $u1] [{*}$yof $tie_v] [{*}$xof $u2] [{*}$yof [expr {$tie_v + 0.5}]] 1
        dict set ties $net [list [{*}$xof $u1] [{*}$xof $u2] [{*}$yof [expr {$tie_v + 0.25}]]]
        if {$polarity eq "p"} {
            paint_rect nwell [{*}$xof [expr {$u1 - 0.2}]] [{*}$yof -0.6] \
                [{*}$xof [expr {$u2 + 0.2}]] [{*}$yof [expr {$tie_v + 0.7}]]
        }
    }

    # gates of a mirror joined at their contacts, and a diode's gate raised to its track
    set gate_of [dict create]
    foreach item $devices {dict lappend gate_of [lindex $item 5] [lindex $item 0]}
    dict for {net names} $gate_of {
        if {$net in {sense ref bias}} continue
        set us [lmap name $names {lindex [dict get $contact $name] 0}]
        lassign [dict get $contact [lindex $names 0]] centre low high
        paint_rect metal1 [{*}$xof [tcl::mathfunc::min {*}$us]] $low [{*}$xof [tcl::mathfunc::max {*}$us]] $high
        foreach item $devices {
            lassign $item name type w l drain gate
            if {$gate ne $net || $drain ne $net} continue
            set x [{*}$xof [lindex [dict get $contact $name] 0]]
            set y_contact [{*}$yof -0.33]
            via 12 $x $y_contact
            set y_track [{*}$yof [dict get $track_v $net]]
            via 2 $x $y_track
            paint_rect metal3 [expr {$x - 0.2}] $y_contact [expr {$x + 0.2}] $y_track
        }
    }

    # sense gate to the cascode's source column
    set name [lindex [dict get $gate_of sense] 0]
    lassign [dict get $contact $name] centre low high
    paint_rect metal1 [{*}$xof $centre] $low $sense_x $high

    # reference and bias gates on metal2 to their risers
    set result [dict create]
    foreach net {ref bias} v {-1.3 -2.0} to [list $ref_x $bias_x] {
        set name [lindex [dict get $gate_of $net] 0]
        lassign [dict get $contact $name] centre low high
        set x [{*}$xof $centre]
        set y_track [{*}$yof $v]
        paint_rect metal1 [expr {$x - 0.15}] [expr {$dir > 0 ? $high : $low}] [expr {$x + 0.15}] $y_track
        via 1 $x $y_track
        paint_rect metal2 $x [expr {$y_track - 0.15}] $to [expr {$y_track + 0.15}]
        dict set result $net [list $to $y_track]
    }

    # the output leaves from above the outermost device
    set u [lindex $devices 0 7]
    dict set result out [list [{*}$xof $u] [{*}$yof [dict get $track_v out]]]
    dict set result ties $ties
    dict set result inner [{*}$xof $inner]
    return $result
}
