# device sizes, w and l in um per finger
set ota_pair_w 30
set ota_pair_l 0.35
set ota_tail_w 23.33
set ota_tail_l 1
set ota_tailcm_w 117.6
set ota_tailcm_l 0.35
set ota_tailcm_nf 4
set ota_sink_w 3.96
set ota_sink_l 4.35
set ota_ncas_w 78.1
set ota_ncas_l 0.9
set ota_ncas_nf 2
set ota_pcas_w 158.3
set ota_pcas_l 0.5
set ota_pcas_nf 4
set ota_load_w 23.33
set ota_load_l 1
set ota_nref_w 3.96
set ota_nref_l 4.35
set ota_cmtail_w 7.92
set ota_cmtail_l 4.35
set ota_cmtail_nf 2
set ota_pref_w 23.33
set ota_pref_l 1

# row pitches and pin places
set ota_sink_pitch 5.2
set ota_load_pitch 2.0
set ota_pair_pitch 1.4
set ota_cascode_x 64.5
set ota_top_pins {
    outn -64.5 vss -48 vcp -40 vbp -34 vdd -24 ca -18.2 ibias -13 pa -9.1
    ra -5.2 rb 0 rt 5.2 pt 9.1 vcn 13 cb 18.2 vdd 24 vbt 34 vss 48 outp 64.5
}

proc ota_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota_box {x1 y1 x2 y2} {
    set xa [ota_grid [expr {min($x1, $x2)}]]
    set xb [ota_grid [expr {max($x1, $x2)}]]
    set ya [ota_grid [expr {min($y1, $y2)}]]
    set yb [ota_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
}

proc ota_paint {layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    paint $layer
}

# stacked contacts centred on x y, from metal level "from" up to "to"
proc ota_via {x y from to {w 0.5} {h 0.5}} {
    set cut {1 m2contact 2 m3contact 3 via3}
    set least {1 0.32 2 0.36 3 0.38}
    set metal {1 metal1 2 metal2 3 metal3 4 metal4}
    for {set level $from} {$level < $to} {incr level} {
        set size [dict get $least $level]
        set cw [expr {max($w - 0.14, $size)}]
        set ch [expr {max($h - 0.14, $size)}]
        set pw [expr {$cw + 0.14}]
        set ph [expr {$ch + 0.14}]
        foreach layer [list [dict get $metal $level] [dict get $metal [expr {$level + 1}]]] {
            ota_paint $layer [expr {$x - $pw / 2.0}] [expr {$y - $ph / 2.0}] [expr {$x + $pw / 2.0}] [expr {$y + $ph / 2.0}]
        }
        ota_paint [dict get $cut $level] [expr {$x - $cw / 2.0}] [expr {$y - $ch / 2.0}] \
            [expr {$x + $cw / 2.0}] [expr {$y + $ch / 2.0}]
    }
}

# via1 along a source or drain column, from y1 to y2
proc ota_column_via {x y1 y2} {
    ota_paint metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    ota_paint metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    ota_paint m2contact [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Place a transistor by the centre of its diffusion in x and its diffusion bottom in y.
# The generator puts the lower left corner of the instance box on the cursor box, and
# that corner sits below the diffusion by the gate contact or the n-well edge.
proc ota_fet {name type w l nf gate x ybottom} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    if {$type eq "pfet"} {
        set width [expr {$width + 0.36}]
        set below [expr {$gate eq "top" ? 0.31 : 0.5}]
    } else {
        set below [expr {$gate eq "top" ? 0.13 : 0.44}]
    }
    set topc [expr {$gate eq "top" ? 1 : 0}]
    set botc [expr {$gate eq "top" ? 0 : 1}]
    ota_box [expr {$x - $width / 2.0}] [expr {$ybottom - $below}] \
        [expr {$x - $width / 2.0}] [expr {$ybottom - $below}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf \
        guard 0 topc $topc botc $botc
}

# finger width on the generator's 10 nm grid
proc ota_finger {w nf} {
    return [format %.2f [expr {round($w / $nf * 100.0) / 100.0}]]
}

# x of source or drain column k of a device centred on x
proc ota_column {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# gate contact bar of a device with diffusion from bottom to top
proc ota_bar {type gate bottom top} {
    set near [expr {$type eq "pfet" ? 0.205 : 0.16}]
    if {$gate eq "top"} {
        return [list [expr {$top + $near}] [expr {$top + $near + 0.23}]]
    }
    return [list [expr {$bottom - $near - 0.23}] [expr {$bottom - $near}]]
}

# well or substrate tap, with local interconnect and, if asked, metal1 over it
proc ota_tap {type x1 y1 x2 y2 {metal 0}} {
    if {$type eq "n"} {
        ota_paint nsubstratendiff $x1 $y1 $x2 $y2
        ota_paint nsubstratencontact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] \
            [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    } else {
        ota_paint psubstratepdiff $x1 $y1 $x2 $y2
        ota_paint psubstratepcontact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] \
            [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    }
    ota_paint locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    if {$metal} {
        ota_paint metal1 $x1 $y1 $x2 $y2
        ota_paint viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    }
}

proc ota_pin {net x y1 y2 {w 1.0}} {
    ota_paint metal3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    ota_box [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    label $net c metal3
}

proc draw_ota {} {
    foreach var [info globals ota_*] {global $var}

    load kaofold_core_ota
    edit
    select top cell
    delete

    # vertical plan, from the top edge down
    set track {vcn -2.2 vcp -3.0 vbt -3.8 vbp -4.6}
    set load_top -6.2
    set load_bottom [expr {$load_top - $ota_load_w}]
    set load_tap [expr {$load_bottom - 0.7}]
    set row1_top [expr {$load_bottom - 3.6}]
    set row1_bottom [expr {$row1_top - $ota_pair_w}]
    set pair_tap [expr {$row1_bottom - 0.7}]
    set row2_top [expr {$row1_bottom - 1.4}]
    set row2_bottom [expr {$row2_top - $ota_pair_w}]
    set sink_top [expr {$row2_bottom - 6.15}]
    set sink_bottom [expr {$sink_top - $ota_sink_w}]
    set sink_tap [expr {$sink_top + 0.7}]
    set bottom [expr {$sink_bottom - 2.5}]
    set xc $ota_cascode_x
    set pins [dict create]
    foreach {net x} $ota_top_pins {dict lappend pins $net $x}

    # load row, references in the middle, each half mirrored
    set half {}
    for {set k 0} {$k < 29} {incr k} {
        lappend half [lindex {own other tail own other tail tail own} \
            [expr {$k < 27 ? $k % 3 : $k - 21}]]
    }
    set load_nets dummy
    foreach kind [lreverse $half] {lappend load_nets [dict get {own pn other pp tail tail} $kind]}
    lappend load_nets pa pt
    foreach kind $half {lappend load_nets [dict get {own pp other pn tail tail} $kind]}
    lappend load_nets dummy
    set gate_net {pn vbp pp vbp pa vbp tail vbt pt vbt}
    set size [list pn [list $ota_load_w $ota_load_l] pp [list $ota_load_w $ota_load_l] \
        tail [list $ota_tail_w $ota_tail_l] pa [list $ota_pref_w $ota_pref_l] \
        pt [list $ota_pref_w $ota_pref_l] dummy [list $ota_load_w $ota_load_l]]
    set bus {pa {-1.4 -0.8} pt {-2.5 -1.9} pn {-5.0 -3.0} pp {-7.5 -5.5} tail {-18.5 -8.5}}
    set count [llength $load_nets]
    set span [dict create]
    lassign [ota_bar pfet top 0 $load_top] bar_low bar_high
    set index 0
    foreach net $load_nets {
        lassign [dict get $size $net] w l
        set w [ota_finger $w 1]
        set x [expr {($index - ($count - 1) / 2.0) * $ota_load_pitch}]
        ota_fet load$index pfet $w $l 1 top $x [expr {$load_top - $w}]
        set out [expr {$x >= 0 ? 1 : -1}]
        set source [expr {$x - $out * ($l / 2.0 + 0.145)}]
        set drain [expr {$x + $out * ($l / 2.0 + 0.145)}]
        if {$net eq "dummy"} {
            ota_paint metal1 [expr {$x - $l / 2.0 - 0.26}] [expr {$load_tap - 0.25}] \
                [expr {$x + $l / 2.0 + 0.26}] [expr {$load_top + 1.25}]
            ota_paint viali [expr {$x - 0.3}] [expr {$load_top + 0.915}] \
                [expr {$x + 0.3}] [expr {$load_top + 1.085}]
        } else {
            ota_paint metal1 [expr {$source - 0.115}] [expr {$load_tap - 0.25}] \
                [expr {$source + 0.115}] $load_top
            lassign [dict get $bus $net] y1 y2
            ota_column_via $drain [expr {$load_top + $y1}] [expr {$load_top + $y2}]
            dict lappend span $net $drain
            set gate [dict get $gate_net $net]
            set y [dict get $track $gate]
            ota_paint metal1 [expr {$x - 0.15}] $bar_low [expr {$x + 0.15}] $y
            ota_via $x $y 1 2 0.46 0.46
            dict lappend span $gate $x
        }
        incr index
    }
    set load_edge [expr {($count - 1) / 2.0 * $ota_load_pitch + $ota_load_l / 2.0 + 0.29}]
    ota_tap n [expr {-$load_edge}] [expr {$load_tap - 0.25}] $load_edge [expr {$load_tap + 0.25}] 1

    # pmos cascodes beside the load row
    set wf [ota_finger $ota_pcas_w $ota_pcas_nf]
    set pcas_bottom [expr {$load_top - $wf}]
    set pcas_edge [expr {$ota_pcas_nf * ($ota_pcas_l + 0.29) / 2.0 + 0.145}]
    set out_y [expr {$pcas_bottom + 2.5}]
    foreach side {-1 1} name {xm7 xm8} source_net {pn pp} out {outn outp} {
        set x [expr {$side * $xc}]
        ota_fet $name pfet $wf $ota_pcas_l $ota_pcas_nf top $x $pcas_bottom
        set first [ota_column $x $ota_pcas_l $ota_pcas_nf 0]
        set last [ota_column $x $ota_pcas_l $ota_pcas_nf $ota_pcas_nf]
        ota_paint metal1 [expr {$first + 0.2}] $bar_low [expr {$last - 0.2}] $bar_high
        ota_paint metal1 [expr {$x - 0.15}] $bar_low [expr {$x + 0.15}] [dict get $track vcp]
        ota_via $x [dict get $track vcp] 1 2 0.46 0.46
        lassign [dict get $bus $source_net] y1 y2
        for {set k 0} {$k <= $ota_pcas_nf} {incr k} {
            set column [ota_column $x $ota_pcas_l $ota_pcas_nf $k]
            if {$k % 2 == 0} {
                ota_column_via $column [expr {$load_top + $y1}] [expr {$load_top + $y2}]
                dict lappend span $source_net $column
            } else {
                ota_column_via $column [expr {$out_y - 0.5}] [expr {$out_y + 0.5}]
            }
        }
        ota_paint metal2 [expr {$x - $pcas_edge + 0.5}] [expr {$out_y - 0.5}] \
            [expr {$x + $pcas_edge - 0.5}] [expr {$out_y + 0.5}]
        ota_via $x $out_y 2 3

        # well ties beside it, joined to the strip above the load row
        set tap_x [expr {$x + $side * ($pcas_edge + 0.6)}]
        ota_tap n [expr {$tap_x - 0.25}] [expr {$pcas_bottom - 0.3}] [expr {$tap_x + 0.25}] \
            [expr {$load_top + 0.75}]
        ota_paint locali [expr {$tap_x - 0.165}] [expr {$load_top + 0.5}] [expr {$tap_x + 0.165}] \
            [expr {$load_top + 1.0}]
        ota_paint nwell [expr {$x - $side * ($pcas_edge + 0.36)}] [expr {$pcas_bottom - 0.5}] \
            [expr {$tap_x + $side * 0.45}] [expr {$load_top + 1.45}]
    }
    set well_edge [expr {$xc + $pcas_edge + 1.3}]
    ota_tap n [expr {-$well_edge + 0.45}] [expr {$load_top + 0.75}] [expr {$well_edge - 0.45}] \
        [expr {$load_top + 1.25}]
    ota_paint nwell [expr {-$well_edge}] [expr {$load_tap - 0.45}] $well_edge [expr {$load_top + 1.45}]

    # load row buses and gate tracks
    dict for {net xs} $span {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $bus $net]} {
            lassign [dict get $bus $net] y1 y2
            if {$net eq "pa"} {set x1 [expr {[dict get $pins pa] - 0.5}]}
            if {$net eq "pt"} {set x2 [expr {[dict get $pins pt] + 0.5}]}
            ota_paint metal2 $x1 [expr {$load_top + $y1}] $x2 [expr {$load_top + $y2}]
        } else {
            set y [dict get $track $net]
            set x2 [expr {max($x2, -$x1)}]
            ota_paint metal2 [expr {-$x2}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        }
    }
    set vcn_x [expr {$xc + 2.6}]
    foreach net {vcn vcp} reach [list [expr {$vcn_x + 0.3}] [expr {$xc + 0.3}]] {
        set y [dict get $track $net]
        ota_paint metal2 [expr {-$reach}] [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
    }
    foreach net {pa pt} {
        set x [dict get $pins $net]
        lassign [dict get $bus $net] y1 y2
        ota_via $x [expr {$load_top + ($y1 + $y2) / 2.0}] 2 3
        ota_paint metal3 [expr {$x - 0.3}] [expr {$load_top + ($y1 + $y2) / 2.0}] [expr {$x + 0.3}] 0
    }

    # input pair, two rows in common centroid, gates to the outer side of each row
    set tailcm_x [expr {4.5 * $ota_pair_pitch + $ota_pair_l / 2.0 + 0.29 + 0.3 \
        + ($ota_tailcm_nf * ($ota_tailcm_l + 0.29) + 0.29) / 2.0}]
    set tailcm_edge [expr {$tailcm_x + ($ota_tailcm_nf * ($ota_tailcm_l + 0.29) + 0.29) / 2.0}]
    set pair_edge [expr {4.5 * $ota_pair_pitch + $ota_pair_l / 2.0 + 0.29}]
    set pair_span [expr {4.5 * $ota_pair_pitch + $ota_pair_l / 2.0 + 0.145 + 0.25}]
    set wire {xp -7.8 xn 7.8 fn -3.4 fp 3.4}
    foreach row {1 2} pattern {{A A B B A A B B} {B B A A B B A A}} {
        set top [set row${row}_top]
        set w [ota_finger $ota_pair_w 1]
        set middle [expr {$top - $w / 2.0}]
        if {$row == 1} {
            set gate top
            set near [expr {$top + 1.1}]
            set far [expr {$top + 1.9}]
            set rails [list fp [list 4 6] fn [list 1 3] tail [list -7 0]]
            set tracks [list xn $near xp $far]
            set tap_end [expr {$pair_tap - 0.25}]
        } else {
            set gate bottom
            set near [expr {$top - $w - 1.1}]
            set far [expr {$top - $w - 1.9}]
            set rails [list fn [list -6 -4] fp [list -3 -1] tail [list 0 7]]
            set tracks [list xp $near xn $far]
            set tap_end [expr {$pair_tap + 0.25}]
        }
        lassign [ota_bar pfet $gate [expr {$top - $w}] $top] low high
        set nets [concat dummy $pattern dummy]
        for {set j 0} {$j < 10} {incr j} {
            set x [expr {($j - 4.5) * $ota_pair_pitch}]
            ota_fet pair${row}_$j pfet $w $ota_pair_l 1 $gate $x [expr {$top - $w}]
            set kind [lindex $nets $j]
            if {$kind eq "dummy"} {
                ota_paint metal1 [expr {$x - $ota_pair_l / 2.0 - 0.26}] [expr {min($low, $tap_end)}] \
                    [expr {$x + $ota_pair_l / 2.0 + 0.26}] [expr {max($high, $tap_end)}]
                continue
            }
            set out [expr {$x >= 0 ? 1 : -1}]
            set source [expr {$x - $out * ($ota_pair_l / 2.0 + 0.145)}]
            set drain [expr {$x + $out * ($ota_pair_l / 2.0 + 0.145)}]
            set input [dict get {A xp B xn} $kind]
            set output [dict get {A fn B fp} $kind]
            lassign [dict get $rails tail] y1 y2
            ota_column_via $source [expr {$middle + $y1}] [expr {$middle + $y2}]
            lassign [dict get $rails $output] y1 y2
            ota_column_via $drain [expr {$middle + $y1}] [expr {$middle + $y2}]
            set y [dict get $tracks $input]
            ota_paint metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $y
            ota_via $x $y 1 2 0.46 0.46
        }
        dict for {net range} $rails {
            lassign $range y1 y2
            set x2 [expr {$net eq "tail" ? $pair_span + 0.35 : $pair_span}]
            set x1 [expr {-$x2}]
            if {$net eq "tail" && $row == 2} {set x2 [expr {$tailcm_edge - 0.3}]}
            ota_paint metal2 $x1 [expr {$middle + $y1}] $x2 [expr {$middle + $y2}]
            if {$net ne "tail"} {ota_via [dict get $wire $net] [expr {$middle + ($y1 + $y2) / 2.0}] 2 3 0.8 1.2}
        }
        dict for {net y} $tracks {
            ota_paint metal2 -8.1 [expr {$y - 0.2}] 8.1 [expr {$y + 0.2}]
            ota_via [dict get $wire $net] $y 2 3 0.6 0.4
        }
        set tail_y [expr {$middle + ([lindex [dict get $rails tail] 0] + [lindex [dict get $rails tail] 1]) / 2.0}]
        ota_via 0 $tail_y 2 3 3.0 6.0
        ota_via -5.0 $tail_y 2 3 1.4 6.0
        ota_via 5.0 $tail_y 2 3 1.4 6.0
    }

    # cmfb share of the tail beside the lower row
    set wf [ota_finger $ota_tailcm_w $ota_tailcm_nf]
    set tailcm_bottom [expr {$row2_top - $wf}]
    ota_fet xmb1b pfet $wf $ota_tailcm_l $ota_tailcm_nf bottom $tailcm_x $tailcm_bottom
    lassign [ota_bar pfet bottom $tailcm_bottom $row2_top] low high
    set first [ota_column $tailcm_x $ota_tailcm_l $ota_tailcm_nf 0]
    ota_paint metal1 [expr {$first + 0.2}] $low 13.3 $high
    ota_via 13 [expr {($low + $high) / 2.0}] 1 3
    set middle [expr {$row2_top - $ota_pair_w / 2.0}]
    for {set k 0} {$k <= $ota_tailcm_nf} {incr k} {
        set column [ota_column $tailcm_x $ota_tailcm_l $ota_tailcm_nf $k]
        if {$k % 2 == 0} {
            ota_paint metal1 [expr {$column - 0.115}] $row2_top [expr {$column + 0.115}] $pair_tap
        } else {
            ota_column_via $column $middle [expr {$middle + 7}]
        }
    }

    # pair well and its ties
    set tie_left [expr {-$pair_edge - 0.35}]
    set tie_right [expr {$tailcm_edge + 0.35}]
    ota_tap n [expr {$tie_left - 0.5}] [expr {$row2_bottom - 0.3}] $tie_left [expr {$row1_top + 0.3}]
    ota_tap n $tie_right [expr {$row2_bottom - 0.3}] [expr {$tie_right + 0.5}] [expr {$row1_top + 0.3}]
    ota_tap n $tie_left [expr {$pair_tap - 0.25}] $tie_right [expr {$pair_tap + 0.25}] 1
    ota_paint metal1 -26 [expr {$pair_tap - 0.25}] 26 [expr {$pair_tap + 0.25}]
    ota_paint nwell [expr {$tie_left - 0.7}] [expr {$row2_bottom - 0.5}] [expr {$tie_right + 0.7}] \
        [expr {$row1_top + 0.5}]

    # nmos cascodes under the pmos cascodes
    set wf [ota_finger $ota_ncas_w $ota_ncas_nf]
    set ncas_bottom [expr {$sink_tap + 1.25}]
    set ncas_top [expr {$ncas_bottom + $wf}]
    set ncas_edge [expr {$ota_ncas_nf * ($ota_ncas_l + 0.29) / 2.0 + 0.145}]
    lassign [ota_bar nfet top $ncas_bottom $ncas_top] low high
    foreach side {-1 1} name {xm5 xm6} {
        set x [expr {$side * $xc}]
        ota_fet $name nfet $wf $ota_ncas_l $ota_ncas_nf top $x $ncas_bottom
        set first [ota_column $x $ota_ncas_l $ota_ncas_nf 0]
        set last [ota_column $x $ota_ncas_l $ota_ncas_nf $ota_ncas_nf]
        set gate_x [expr {$side * $vcn_x}]
        ota_paint metal1 [expr {$side < 0 ? $gate_x : $first + 0.2}] $low \
            [expr {$side < 0 ? $last - 0.2 : $gate_x}] $high
        ota_via $gate_x [expr {($low + $high) / 2.0}] 1 4
        ota_paint metal4 [expr {$gate_x - 0.3}] [expr {($low + $high) / 2.0}] [expr {$gate_x + 0.3}] \
            [dict get $track vcn]
        ota_via $gate_x [dict get $track vcn] 2 4
        for {set k 0} {$k <= $ota_ncas_nf} {incr k} {
            set column [ota_column $x $ota_ncas_l $ota_ncas_nf $k]
            if {$k % 2 == 0} {
                ota_column_via $column [expr {$ncas_bottom + 0.5}] [expr {$ncas_bottom + 1.5}]
            } else {
                ota_column_via $column [expr {$ncas_top - 1.5}] [expr {$ncas_top - 0.5}]
            }
        }
        ota_paint metal2 [expr {$first - 0.2}] [expr {$ncas_bottom + 0.5}] [expr {$last + 0.2}] \
            [expr {$ncas_bottom + 1.5}]
        ota_via $x [expr {$ncas_bottom + 1.0}] 2 3
        ota_via $x [expr {$ncas_top - 1.0}] 2 3
        ota_paint metal3 [expr {$x - 0.25}] [expr {$ncas_top - 1.0}] [expr {$x + 0.25}] 0
        set tap_x [expr {$x + $side * ($ncas_edge + 0.6)}]
        ota_tap p [expr {$tap_x - 0.25}] [expr {$sink_tap + 0.25}] [expr {$tap_x + 0.25}] $ncas_top
        ota_paint locali [expr {$tap_x - 0.165}] $sink_tap [expr {$tap_x + 0.165}] [expr {$sink_tap + 0.5}]
    }

    # sink row, references in the middle, each half mirrored
    set half {}
    for {set k 0} {$k < 35} {incr k} {lappend half [expr {$k % 2 ? "other" : "own"}]}
    set sink_nets dummy
    foreach kind [lreverse $half] {lappend sink_nets [dict get {own fn other fp} $kind]}
    lappend sink_nets ca cb ra rb rt cb ca
    foreach kind $half {lappend sink_nets [dict get {own fp other fn} $kind]}
    lappend sink_nets dummy
    set count [llength $sink_nets]
    set size [list fn [list $ota_sink_w $ota_sink_l 1] fp [list $ota_sink_w $ota_sink_l 1] \
        ra [list $ota_nref_w $ota_nref_l 1] rb [list $ota_nref_w $ota_nref_l 1] \
        rt [list $ota_nref_w $ota_nref_l 1] ca [list $ota_cmtail_w $ota_cmtail_l $ota_cmtail_nf] \
        cb [list $ota_cmtail_w $ota_cmtail_l $ota_cmtail_nf] dummy [list $ota_sink_w $ota_sink_l 1]]
    set rails [list fn [list 0.35 1.45] fp [list 2.45 3.55]]
    set strap {ca 1.7 cb 2.5}
    set gaps {}
    set span [dict create]
    set index 0
    foreach net $sink_nets {
        lassign [dict get $size $net] w l nf
        set w [ota_finger $w $nf]
        set x [expr {($index - ($count - 1) / 2.0) * $ota_sink_pitch}]
        ota_fet sink$index nfet $w $l 1 bottom $x [expr {$sink_top - $w}]
        lassign [ota_bar nfet bottom [expr {$sink_top - $w}] $sink_top] low high
        set out [expr {$x >= 0 ? 1 : -1}]
        set source [expr {$x - $out * ($l / 2.0 + 0.145)}]
        set drain [expr {$x + $out * ($l / 2.0 + 0.145)}]
        incr index
        if {$net eq "dummy"} {
            ota_paint metal1 [expr {$x - $l / 2.0 - 0.26}] $low [expr {$x + $l / 2.0 + 0.26}] [expr {$sink_tap + 0.25}]
            continue
        }
        dict lappend span bars [expr {$x - $l / 2.0 + 0.02}] [expr {$x + $l / 2.0 - 0.02}]
        ota_paint metal1 [expr {$source - 0.115}] $sink_top [expr {$source + 0.115}] [expr {$sink_tap + 0.25}]
        if {[dict exists $rails $net]} {
            lassign [dict get $rails $net] y1 y2
            ota_column_via $drain [expr {$sink_bottom + $y1}] [expr {$sink_bottom + $y2}]
            dict lappend span $net $drain
            continue
        }
        lappend gaps $drain
        if {[dict exists $strap $net]} {
            set y [expr {$sink_top + [dict get $strap $net]}]
            ota_paint metal1 [expr {$drain - 0.115}] $sink_top [expr {$drain + 0.115}] $y
            ota_via $drain $y 1 2 0.46 0.46
            dict lappend span $net $drain
        } else {
            set y [expr {$sink_top + 3.3}]
            set x [dict get $pins $net]
            ota_paint metal1 [expr {$drain - 0.115}] $sink_top [expr {$drain + 0.115}] $y
            ota_via $drain $y 1 2 0.46 0.46
            ota_paint metal2 [expr {min($x, $drain) - 0.23}] [expr {$y - 0.23}] \
                [expr {max($x, $drain) + 0.23}] [expr {$y + 0.23}]
            ota_via $x $y 2 4
            ota_paint metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] -1.5
        }
    }
    foreach net {ca cb} {
        set x [dict get $pins $net]
        set y [expr {$sink_top + [dict get $strap $net]}]
        set xs [concat [dict get $span $net] $x]
        ota_paint metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.23}] [expr {$y - 0.23}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.23}] [expr {$y + 0.23}]
        ota_via $x $y 2 4
        ota_paint metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] -1.5
    }
    set row_edge [expr {($count - 1) / 2.0 * $ota_sink_pitch + $ota_sink_l / 2.0 + 0.29}]
    ota_tap p [expr {-$row_edge}] [expr {$sink_tap - 0.25}] $row_edge [expr {$sink_tap + 0.25}]
    set x1 [expr {-$row_edge}]
    foreach x [concat [lsort -real $gaps] [expr {$row_edge + 0.4}]] {
        ota_paint metal1 $x1 [expr {$sink_tap - 0.25}] [expr {$x - 0.4}] [expr {$sink_tap + 0.25}]
        ota_paint viali [expr {$x1 + 0.165}] [expr {$sink_tap - 0.085}] [expr {$x - 0.565}] \
            [expr {$sink_tap + 0.085}]
        set x1 [expr {$x + 0.4}]
    }

    # sink row gates, buses and the nets that cross up to the folding nodes
    set xs [dict get $span bars]
    lassign [ota_bar nfet bottom $sink_bottom $sink_top] low high
    ota_paint metal1 [tcl::mathfunc::min {*}$xs] [expr {$sink_bottom - 0.9}] \
        [tcl::mathfunc::max {*}$xs] $high
    set x [dict get $pins ibias]
    ota_via $x [expr {$sink_bottom - 0.55}] 1 4
    ota_paint metal4 [expr {$x - 0.3}] [expr {$sink_bottom - 0.55}] [expr {$x + 0.3}] -1.5
    set reach [expr {$xc + 1.5}]
    foreach net {fn fp} side {-1 1} {
        lassign [dict get $rails $net] y1 y2
        ota_paint metal2 [expr {-$row_edge + 0.1}] [expr {$sink_bottom + $y1}] [expr {$row_edge - 0.1}] \
            [expr {$sink_bottom + $y2}]
        set y [expr {$sink_bottom + ($y1 + $y2) / 2.0}]
        ota_via [expr {$side * $xc}] $y 2 3
        ota_paint metal3 [expr {$side * $xc - 0.4}] $y [expr {$side * $xc + 0.4}] [expr {$ncas_bottom + 1.0}]
        set x [dict get $wire $net]
        ota_via $x $y 2 3 0.8 1.0
        ota_paint metal3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$row1_top - $ota_pair_w / 2.0 + 5}]
    }

    # tail, input and cmfb verticals
    set tail_top [expr {$load_top - 13.5}]
    set tail_low [expr {$row2_top - $ota_pair_w / 2.0 + 3.5}]
    ota_via 0 $tail_top 2 3 3.0 9.0
    ota_via -5.0 $tail_top 2 3 1.4 9.0
    ota_via 5.0 $tail_top 2 3 1.4 9.0
    ota_paint metal3 -1.5 $tail_low 1.5 $tail_top
    ota_paint metal3 -5.7 $tail_low -4.3 $tail_top
    ota_paint metal3 4.3 $tail_low 5.7 $tail_top
    ota_paint metal3 -8.1 $bottom -7.5 [expr {$row1_top + 1.9}]
    ota_paint metal3 7.5 $bottom 8.1 [expr {$row1_top + 1.1}]
    ota_paint metal3 12.7 $bottom 13.3 [expr {$row2_bottom + 0.3}]

    # supplies
    foreach side {-1 1} {
        set x [expr {$side * 24}]
        ota_via $x $load_tap 1 4 4.0 0.5
        ota_via $x $pair_tap 1 4 4.0 0.5
        ota_paint metal4 [expr {$x - 2}] $pair_tap [expr {$x + 2}] -1.5
        set x [expr {$side * 48}]
        ota_via $x $sink_tap 1 4 4.0 0.5
        ota_paint metal4 [expr {$x - 2}] $sink_tap [expr {$x + 2}] -1.5
    }

    # pins
    dict for {net xs} $pins {
        foreach x $xs {
            set w [expr {$net in {vdd vss} ? 4.0 : 1.0}]
            if {$net ni {outp outn pa pt vcp vbp vbt vcn}} {
                ota_via $x -1.9 3 4 $w 0.6
                ota_paint metal3 [expr {$x - $w / 2.0}] -2.2 [expr {$x + $w / 2.0}] 0
            } elseif {$net ni {outp outn pa pt}} {
                set y [dict get $track $net]
                ota_via $x $y 2 3
                ota_paint metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 0
            }
            ota_pin $net $x -1 0 $w
        }
    }
    foreach net {xp xn cmi} x {-7.8 7.8 13} {
        ota_pin $net $x $bottom [expr {$bottom + 1}]
    }
}
