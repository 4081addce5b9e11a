source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] boost.tcl]

# device sizes in um, w summed over the fingers
set ota_pair_w 30
set ota_pair_l 0.35
set ota_tail_w 23.33
set ota_tail_l 1
set ota_tail_cmfb_w 137.2
set ota_tail_cmfb_l 0.35
set ota_tail_cmfb_nf 7
set ota_sink_w 3.96
set ota_sink_l 4.35
set ota_ncascode_w 52
set ota_ncascode_l 0.5
set ota_ncascode_nf 4
set ota_ncascode_band 12
set ota_pcascode_w 158.3
set ota_pcascode_l 0.5
set ota_pcascode_nf 4
set ota_load_w 23.33
set ota_load_l 1
set ota_nmos_reference_w 3.96
set ota_nmos_reference_l 4.35
set ota_cmfb_tail_w 7.92
set ota_cmfb_tail_l 4.35
set ota_cmfb_tail_nf 2
set ota_pmos_reference_w 23.33
set ota_pmos_reference_l 1
set ota_equaliser_w 4
set ota_equaliser_l 0.15

# sink array rows from the top down, each as the net of its left half, the sinks in a half
# and the reference fingers between the halves, each as {net drain ?x?}, with its drain
# facing out from the axis or in towards it and, if x is given, rising at x
set ota_sink_fingers 35
set ota_sink_rows {
    {fn 9 {}}
    {fp 9 {{ca in} {cb out}}}
    {fp 8 {{ra out} {rb out 1.2} {rt out}}}
    {fn 9 {{cb out} {ca in -0.28}}}
}

# row pitches, the gap between the load row and its cascodes, the vss straps' distance from
# the axis, and pin places (the outputs' and the reference drains' pins are placed where those
# nets rise)
set ota_sink_pitch [expr {$ota_sink_l + 0.85}]
set ota_load_pitch 2.0
set ota_pair_pitch 1.4
set ota_cascode_gap 1.0
set ota_vss_strap 48
set ota_top_pins {
    vss -48 vrn -44 vrp -40 ibias -38 vbp -34 ibias -29 vdd -24 p1 -16 pa -9.1
    pt 9.1 p2 16 vdd 24 vbt 34 ibias 38 vrp 40 vrn 44 vss 48
}

# boosters' distance from their cascodes, and the risers of their reference and bias gates
set ota_booster_gap 0.9
set ota_booster_risers {vrn 44 vbp 42 vrp 40 ibias 38}

# Place a transistor by the centre of its diffusion in x and the top of its diffusion in y,
# and return the finger width and the span in y of its gate contact bar.
# The generator puts the lower left corner of the instance box on the cursor box, and
# that corner sits below the diffusion by the gate contact or the n-well edge. It also
# rounds the finger width to 10 nm, so the width is rounded here first.
proc ota_fet {name type w l nf gate x top {extra {}}} {
    set finger [format %.2f [expr {round($w / $nf * 100.0) / 100.0}]]
    set bottom [expr {$top - $finger}]
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    set pmos [string match pfet* $type]
    set device sky130::sky130_fd_pr__[string map {fet fet_01v8} $type]
    set near [expr {$pmos ? 0.205 : 0.16}]
    if {$pmos} {
        set width [expr {$width + 0.36}]
        set below [expr {$gate eq "top" ? 0.31 : 0.5}]
    } else {
        set below [expr {$gate eq "top" ? 0.13 : 0.44}]
    }
    set_box [expr {$x - $width / 2.0}] [expr {$bottom - $below}] \
        [expr {$x - $width / 2.0}] [expr {$bottom - $below}]
    if {$gate eq "top"} {
        magic::gencell $device $name w $finger l $l nf $nf guard 0 topc 1 botc 0 {*}$extra
        set low [expr {$bottom + $finger + $near}]
    } else {
        magic::gencell $device $name w $finger l $l nf $nf guard 0 topc 0 botc 1 {*}$extra
        set low [expr {$bottom - $near - 0.23}]
    }
    return [list $finger $low [expr {$low + 0.23}]]
}

# label of a net that testbenches probe, copied to the top cell
proc ota_probe {net layer x y} {
    set_box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c $layer
}

# x of source or drain column k of a device centred on x
proc ota_column {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# well or substrate tie, with local interconnect and, if asked, metal1 over it
proc ota_tap {type x1 y1 x2 y2 {metal 0}} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    set diff [dict get {n nsubstratendiff p psubstratepdiff} $type]
    set contact [dict get {n nsubstratencontact p psubstratepcontact} $type]
    paint_rect $diff $x1 $y1 $x2 $y2
    paint_rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    paint_rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    if {$metal} {
        paint_rect metal1 $x1 $y1 $x2 $y2
        paint_rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    }
}

proc draw_ota {} {
    foreach var [info globals ota_*] {global $var}
    load kaofold_core_ota
    edit

    # rows from the top edge down
    set track {vbt -3.8 vbp -4.6}
    set load_top -6.2
    set load_bottom [expr {$load_top - $ota_load_w}]
    set load_tap [expr {$load_bottom - 0.7}]
    set row1_top [expr {$load_bottom - 3.6}]
    set row1_bottom [expr {$row1_top - $ota_pair_w}]
    set pair_tap [expr {$row1_bottom - 0.7}]
    set row2_top [expr {$row1_bottom - 1.4}]
    set row2_bottom [expr {$row2_top - $ota_pair_w}]
    set pair_bottom [expr {min($row2_bottom, $row2_top - $ota_tail_cmfb_w / $ota_tail_cmfb_nf)}]
    set sink_top [expr {$pair_bottom - 6.15}]
    set sink_tap [expr {$sink_top + 0.7}]
    set sink_ties [list $sink_tap]
    set sink_tops {}
    set top $sink_top
    for {set row 0} {$row < [llength $ota_sink_rows]} {incr row} {
        lappend sink_tops $top
        set low [expr {$top - $ota_sink_w}]
        if {$row % 2} {
            lappend sink_ties [expr {$low - 0.7}]
            set top [expr {$low - 1.4}]
        } else {
            set top [expr {$low - 1.28}]
        }
    }
    set bottom [expr {floor(([lindex $sink_ties end] - 1.75) * 20) / 20.0}]
    set riser {xp -11.5 xn 11.5 fn -3.4 fp 3.4 cmi 14.5}
    set tail_riser_x 5.8
    set pins [dict create]
    foreach {net x} $ota_top_pins {dict lappend pins $net $x}

    # load row, references in the middle, halves mirrored
    # The order of own and other swaps from group to group, which leaves each load's centroid
    # a ninth of a finger pitch off the axis.
    set half {}
    for {set group 0} {$group < 9} {incr group} {
        lappend half {*}[expr {$group % 2 ? {other own tail} : {own other tail}}]
    }
    lappend half tail
    set nets dummy
    foreach kind [lreverse $half] {lappend nets [dict get {own pn other pp tail tail} $kind]}
    lappend nets pa pt
    foreach kind $half {lappend nets [dict get {own pp other pn tail tail} $kind]}
    lappend nets dummy
    set gate_net {pn vbp pp vbp pa vbp tail vbt pt vbt}
    set size [list pn [list $ota_load_w $ota_load_l] pp [list $ota_load_w $ota_load_l] \
        tail [list $ota_tail_w $ota_tail_l] pa [list $ota_pmos_reference_w $ota_pmos_reference_l] \
        pt [list $ota_pmos_reference_w $ota_pmos_reference_l] dummy [list $ota_load_w $ota_load_l]]
    set rail {pa {-1.4 -0.8} pt {-2.5 -1.9} pn {-4.4 -3.2} pp {-5.9 -4.7} tail {-15.5 -9.5}}
    set count [llength $nets]
    set span [dict create]
    set index 0
    foreach net $nets {
        lassign [dict get $size $net] w l
        set x [expr {($index - ($count - 1) / 2.0) * $ota_load_pitch}]
        incr index
        lassign [ota_fet load$index pfet $w $l 1 top $x $load_top] w low high
        set out [expr {$x >= 0 ? 1 : -1}]
        set source [expr {$x - $out * ($l / 2.0 + 0.145)}]
        set drain [expr {$x + $out * ($l / 2.0 + 0.145)}]
        if {$net eq "dummy"} {
            paint_rect metal1 [expr {$x - $l / 2.0 - 0.26}] [expr {$load_tap - 0.25}] \
                [expr {$x + $l / 2.0 + 0.26}] [expr {$load_top + 1.25}]
            paint_rect viali [expr {$x - 0.3}] [expr {$load_top + 0.915}] [expr {$x + 0.3}] [expr {$load_top + 1.085}]
            continue
        }
        paint_rect metal1 [expr {$source - 0.115}] [expr {$load_tap - 0.25}] [expr {$source + 0.115}] $load_top
        lassign [dict get $rail $net] y1 y2
        via_stack $drain [expr {$load_top + ($y1 + $y2) / 2.0}] 1 2 0.46 [expr {$y2 - $y1}]
        dict lappend span $net $drain
        set gate [dict get $gate_net $net]
        set y [dict get $track $gate]
        paint_rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $y
        via_stack $x $y 1 2 0.46 0.46
        dict lappend span $gate $x $x
    }
    set load_edge [expr {($count - 1) / 2.0 * $ota_load_pitch + $ota_load_l / 2.0 + 0.29}]
    ota_tap n [expr {-$load_edge}] [expr {$load_tap - 0.25}] $load_edge [expr {$load_tap + 0.25}] 1
    via_stack 0 $load_tap 1 2 [expr {2 * $load_edge}] 0.5

    # cascodes and the output pins just beyond the load row
    set pcascode_edge [expr {$ota_pcascode_nf * ($ota_pcascode_l + 0.29) / 2.0 + 0.145}]
    set cascode_x [expr {$load_edge + $ota_cascode_gap + $pcascode_edge}]
    set ncascode_edge [expr {$ota_ncascode_nf * ($ota_ncascode_l + 0.29) / 2.0 + 0.145}]
    dict lappend pins outn -$cascode_x
    dict lappend pins outp $cascode_x

    # pmos cascodes beside the load row
    foreach side {-1 1} name {xm7 xm8} source_net {pn pp} {
        set x [expr {$side * $cascode_x}]
        lassign [ota_fet $name pfet_lvt $ota_pcascode_w $ota_pcascode_l $ota_pcascode_nf bottom $x $load_top] w low high
        set pcascode_bottom [expr {$load_top - $w}]
        set out_y [expr {$pcascode_bottom + 2.5}]
        set first [ota_column $x $ota_pcascode_l $ota_pcascode_nf 0]
        set last [ota_column $x $ota_pcascode_l $ota_pcascode_nf $ota_pcascode_nf]
        paint_rect metal1 [expr {$first + 0.2}] $low [expr {$last - 0.2}] $high
        set pcascode_gate($side) [list $low $high [expr {$side < 0 ? $last - 0.2 : $first + 0.2}]]
        lassign [dict get $rail $source_net] y1 y2
        for {set k 0} {$k <= $ota_pcascode_nf} {incr k} {
            set column [ota_column $x $ota_pcascode_l $ota_pcascode_nf $k]
            if {$k % 2 == 0} {
                via_stack $column [expr {$load_top + ($y1 + $y2) / 2.0}] 1 2 0.46 [expr {$y2 - $y1}]
                dict lappend span $source_net $column
                if {$column == $x} {
                    ota_probe $source_net metal2 $x [expr {$load_top + ($y1 + $y2) / 2.0}]
                }
            } else {
                via_stack $column $out_y 1 2 0.46 1.0
            }
        }
        paint_rect metal2 [expr {$x - $pcascode_edge + 0.5}] [expr {$out_y - 0.5}] \
            [expr {$x + $pcascode_edge - 0.5}] [expr {$out_y + 0.5}]
        via_stack $x $out_y 2 3

        # well ties beside it, joined in local interconnect to the strip above the load row
        set tap_x [expr {$x + $side * ($pcascode_edge + 0.6)}]
        ota_tap n [expr {$tap_x - 0.25}] [expr {$pcascode_bottom - 0.3}] [expr {$tap_x + 0.25}] [expr {$load_top + 0.75}]
        paint_rect locali [expr {$tap_x - 0.165}] [expr {$load_top + 0.5}] [expr {$tap_x + 0.165}] [expr {$load_top + 1.0}]
        paint_rect nwell [expr {$x - $side * ($pcascode_edge + 0.36)}] [expr {$pcascode_bottom - 0.5}] \
            [expr {$tap_x + $side * 0.45}] [expr {$load_top + 1.45}]
    }
    set well_edge [expr {$cascode_x + $pcascode_edge + 1.3}]
    ota_tap n [expr {0.45 - $well_edge}] [expr {$load_top + 0.75}] [expr {$well_edge - 0.45}] [expr {$load_top + 1.25}]
    paint_rect nwell [expr {-$well_edge}] [expr {$load_tap - 0.45}] $well_edge [expr {$load_top + 1.45}]

    # load row rails and gate tracks
    dict for {net xs} $span {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.23}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.23}]
        if {[dict exists $rail $net]} {
            lassign [dict get $rail $net] y1 y2
            if {$net eq "pa"} {set x1 [expr {[dict get $pins pa] - 0.5}]}
            if {$net eq "pt"} {set x2 [expr {[dict get $pins pt] + 0.5}]}
            paint_rect metal2 $x1 [expr {$load_top + $y1}] $x2 [expr {$load_top + $y2}]
        } else {
            set x2 [expr {max($x2, -$x1)}]
            set y [dict get $track $net]
            paint_rect metal2 [expr {-$x2}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        }
    }
    foreach net {pa pt} {
        set x [dict get $pins $net]
        lassign [dict get $rail $net] y1 y2
        set y [expr {$load_top + ($y1 + $y2) / 2.0}]
        via_stack $x $y 2 3
        paint_rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 0
    }

    # input pair in two rows, common centroid, gates on the outer side of each row
    set pair_edge [expr {4.5 * $ota_pair_pitch + $ota_pair_l / 2.0 + 0.29}]
    set pair_span [expr {$pair_edge + 0.1}]
    set tail_cmfb_half [expr {($ota_tail_cmfb_nf * ($ota_tail_cmfb_l + 0.29) + 0.29) / 2.0}]
    set tail_cmfb_x [expr {$pair_edge + 0.3 + $tail_cmfb_half}]
    set tail_cmfb_edge [expr {$tail_cmfb_x + $tail_cmfb_half}]
    foreach row {1 2} pattern {{A A B B A A B B} {B B A A B B A A}} {
        set top [set row${row}_top]
        if {$row == 1} {
            set gate top
            set tracks [list xn [expr {$top + 1.1}] xp [expr {$top + 1.9}]]
            set rails {fp {3.7 4.3} fn {1.2 1.8} tail {-14.4 -11.4}}

            # Drains carry metal1 only where they meet their own rail, which keeps it off the
            # other rails and the tail. The generator's viasrc sets the right-hand column of
            # a one-finger device and viadrn the left-hand one, and "-" covers from the top.
            set covers {fn 10 fp -37}
            set tap_end [expr {$pair_tap - 0.25}]
        } else {
            set gate bottom
            set tracks [list xp [expr {$top - $ota_pair_w - 1.1}] xn [expr {$top - $ota_pair_w - 1.9}]]
            set rails {fn {-4.3 -3.7} fp {-1.8 -1.2} tail {11.4 14.4}}
            set covers {fn +37 fp 10}
            set tap_end [expr {$pair_tap + 0.25}]
        }
        set middle [expr {$top - $ota_pair_w / 2.0}]
        set nets [concat dummy $pattern dummy]
        for {set j 0} {$j < 10} {incr j} {
            set x [expr {($j - 4.5) * $ota_pair_pitch}]
            set kind [lindex $nets $j]
            set out [expr {$j % 2 ? 1 : -1}]
            set cover {}
            if {$kind ne "dummy"} {
                set cover [list [expr {$out > 0 ? "viasrc" : "viadrn"}] [dict get $covers [dict get {A fn B fp} $kind]]]
            }
            lassign [ota_fet pair${row}_$j pfet $ota_pair_w $ota_pair_l 1 $gate $x $top $cover] w low high
            if {$kind eq "dummy"} {
                paint_rect metal1 [expr {$x - $ota_pair_l / 2.0 - 0.26}] [expr {min($low, $tap_end)}] \
                    [expr {$x + $ota_pair_l / 2.0 + 0.26}] [expr {max($high, $tap_end)}]
                continue
            }
            set source [expr {$x - $out * ($ota_pair_l / 2.0 + 0.145)}]
            set drain [expr {$x + $out * ($ota_pair_l / 2.0 + 0.145)}]
            foreach column [list $source $drain] net [list tail [dict get {A fn B fp} $kind]] {
                lassign [dict get $rails $net] y1 y2
                via_stack $column [expr {$middle + ($y1 + $y2) / 2.0}] 1 2 0.46 [expr {$y2 - $y1}]
            }
            set y [dict get $tracks [dict get {A xp B xn} $kind]]
            paint_rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $y
            via_stack $x $y 1 2 0.46 0.46
        }
        dict for {net range} $rails {
            lassign $range y1 y2
            set y [expr {$middle + ($y1 + $y2) / 2.0}]
            if {$net eq "tail"} {
                set x2 [expr {$row == 2 ? $tail_cmfb_edge - 0.3 : $pair_span}]
                paint_rect metal2 [expr {-$pair_span}] [expr {$middle + $y1}] $x2 [expr {$middle + $y2}]
                foreach x [list -$tail_riser_x 0 $tail_riser_x] width {1.4 3.0 1.4} {
                    via_stack $x $y 2 3 $width [expr {$y2 - $y1 - 0.4}]
                }
            } else {
                paint_rect metal2 [expr {-$pair_span}] [expr {$middle + $y1}] $pair_span [expr {$middle + $y2}]
                via_stack [dict get $riser $net] $y 2 3 0.6 [expr {$y2 - $y1}]
            }
        }
        dict for {net y} $tracks {
            paint_rect metal2 -11.8 [expr {$y - 0.2}] 11.8 [expr {$y + 0.2}]
            via_stack [dict get $riser $net] $y 2 3 0.6 0.4
        }
    }

    # cmfb share of the tail, beside the lower row
    lassign [ota_fet xmb1b pfet $ota_tail_cmfb_w $ota_tail_cmfb_l $ota_tail_cmfb_nf bottom $tail_cmfb_x $row2_top] w low high
    set first [ota_column $tail_cmfb_x $ota_tail_cmfb_l $ota_tail_cmfb_nf 0]
    set cmi_x [dict get $riser cmi]
    set cmi_y [expr {($low + $high) / 2.0}]
    paint_rect metal1 [expr {$first + 0.2}] $low [expr {$cmi_x + 0.3}] $high
    via_stack $cmi_x $cmi_y 1 3
    set middle [expr {$row2_top - $ota_pair_w / 2.0}]
    for {set k 0} {$k <= $ota_tail_cmfb_nf} {incr k} {
        set column [ota_column $tail_cmfb_x $ota_tail_cmfb_l $ota_tail_cmfb_nf $k]
        if {$k % 2 == 0} {
            paint_rect metal1 [expr {$column - 0.115}] $row2_top [expr {$column + 0.115}] $pair_tap
        } else {
            via_stack $column [expr {$middle + 12.9}] 1 2 0.46 3.0
        }
    }

    # pair well and its ties
    set tie_left [expr {-$pair_edge - 0.35}]
    set tie_right [expr {$tail_cmfb_edge + 0.35}]
    ota_tap n [expr {$tie_left - 0.5}] [expr {$pair_bottom - 0.3}] $tie_left [expr {$row1_top + 0.3}]
    ota_tap n $tie_right [expr {$pair_bottom - 0.3}] [expr {$tie_right + 0.5}] [expr {$row1_top + 0.3}]
    ota_tap n $tie_left [expr {$pair_tap - 0.25}] $tie_right [expr {$pair_tap + 0.25}] 1
    paint_rect metal1 -26 [expr {$pair_tap - 0.25}] 26 [expr {$pair_tap + 0.25}]
    paint_rect nwell [expr {-$tie_right - 0.7}] [expr {$pair_bottom - 0.5}] [expr {$tie_right + 0.7}] [expr {$row1_top + 0.5}]

    # nmos cascodes under the pmos cascodes
    set ncascode_bottom [expr {$sink_tap + 1.25}]
    foreach side {-1 1} name {xm5 xm6} {
        set x [expr {$side * $cascode_x}]
        set ncascode_top [expr {$ncascode_bottom + $ota_ncascode_w / $ota_ncascode_nf}]
        lassign [ota_fet $name nfet $ota_ncascode_w $ota_ncascode_l $ota_ncascode_nf top $x $ncascode_top \
            [list viadrn +$ota_ncascode_band viasrc -$ota_ncascode_band]] w low high
        set first [ota_column $x $ota_ncascode_l $ota_ncascode_nf 0]
        set last [ota_column $x $ota_ncascode_l $ota_ncascode_nf $ota_ncascode_nf]
        paint_rect metal1 [expr {$first + 0.2}] $low [expr {$last - 0.2}] $high
        set ncascode_gate($side) [list $low $high [expr {$side < 0 ? $last - 0.2 : $first + 0.2}]]

        # Source columns carry metal1 in a band at the bottom and one above the middle, drain
        # columns in one below the middle and one at the top, each band with its own metal2
        # bar. Full columns of the two nets side by side put 15 fF between fn and outn, and a
        # single band a net would leave the local interconnect to carry the current for up
        # to half the finger.
        set band [expr {$w * $ota_ncascode_band / 100.0}]
        set bar 0.5
        set gap [expr {($w - 4 * $band) / 3.0}]
        set source_y [list [expr {$ncascode_bottom + 1.0}] [expr {$ncascode_bottom + 2.5 * $band + 2 * $gap}]]
        set drain_y [list [expr {$ncascode_bottom + 1.5 * $band + $gap}] [expr {$ncascode_top - 1.0}]]
        set source_band [expr {$ncascode_bottom + 2 * ($band + $gap)}]
        set drain_band [expr {$ncascode_bottom + $band + $gap}]
        for {set k 0} {$k <= $ota_ncascode_nf} {incr k} {
            set column [ota_column $x $ota_ncascode_l $ota_ncascode_nf $k]
            set y1 [expr {$k % 2 ? $drain_band : $source_band}]
            paint_rect viali [expr {$column - 0.085}] $y1 [expr {$column + 0.085}] [expr {$y1 + $band}]
            paint_rect metal1 [expr {$column - 0.115}] [expr {$y1 - 0.06}] [expr {$column + 0.115}] [expr {$y1 + $band + 0.06}]
            foreach y [expr {$k % 2 ? $drain_y : $source_y}] {via_stack $column $y 1 2 0.46 $bar}
        }
        set inner_first [ota_column $x $ota_ncascode_l $ota_ncascode_nf 1]
        set inner_last [ota_column $x $ota_ncascode_l $ota_ncascode_nf [expr {$ota_ncascode_nf - 1}]]
        foreach y $source_y {
            paint_rect metal2 [expr {$first - 0.23}] [expr {$y - $bar / 2.0}] [expr {$last + 0.23}] [expr {$y + $bar / 2.0}]
        }
        foreach y $drain_y {
            paint_rect metal2 [expr {$inner_first - 0.23}] [expr {$y - $bar / 2.0}] [expr {$inner_last + 0.23}] [expr {$y + $bar / 2.0}]
        }
        set join_x [expr {$x - $side * 1.3}]
        foreach y $source_y {via_stack $join_x $y 2 3}
        ota_probe [dict get {-1 fn 1 fp} $side] metal2 $x [lindex $source_y 1]
        paint_rect metal3 [expr {$join_x - 0.2}] [lindex $source_y 0] [expr {$join_x + 0.2}] [lindex $source_y 1]
        via_stack $x [lindex $source_y 0] 2 3

        # the drains' join runs over a drain column, clear of the middle source column
        set drain_x [expr {$x + $side * ($ota_ncascode_l + 0.29)}]
        foreach y $drain_y {via_stack $drain_x $y 2 3}
        via_stack $x [lindex $drain_y 1] 2 3
        paint_rect metal3 [expr {$drain_x - 0.2}] [lindex $drain_y 0] [expr {$drain_x + 0.2}] [lindex $drain_y 1]
        paint_rect metal3 [expr {min($x, $drain_x) - 0.25}] [expr {[lindex $drain_y 1] - 0.25}] \
            [expr {max($x, $drain_x) + 0.25}] [expr {[lindex $drain_y 1] + 0.25}]
        paint_rect metal3 [expr {$x - 0.25}] [lindex $drain_y 1] [expr {$x + 0.25}] 0
        set tap_x [expr {$x + $side * ($ncascode_edge + 0.6)}]
        ota_tap p [expr {$tap_x - 0.25}] [expr {$sink_tap + 0.25}] [expr {$tap_x + 0.25}] $ncascode_top
        paint_rect locali [expr {$tap_x - 0.165}] $sink_tap [expr {$tap_x + 0.165}] [expr {$sink_tap + 0.5}]
    }

    # boosters beside their cascodes
    # The nmos booster's sense gate contact lines up with the folding node's upper metal1
    # band, which it meets in metal1 alone. The pmos booster ends 1.3 um above its cascode's
    # gate contact, which is at the bottom.
    set outer [expr {$cascode_x - $ncascode_edge - $ota_booster_gap}]
    set sense_x [expr {$cascode_x - $ota_ncascode_nf * ($ota_ncascode_l + 0.29) / 2.0 + 0.1}]
    set boost_y(n) [expr {[lindex $source_y 1] + 0.32}]
    set boost_y(p) [expr {$pcascode_bottom + [booster_depth p] + 1.3}]
    foreach side {-1 1} n_name {bn1_ bn2_} p_name {bp1_ bp2_} {
        set x [expr {$side * $sense_x}]
        lassign [lmap {net at} $ota_booster_risers {expr {$side * $at}}] vrn_x vbp_x vrp_x ibias_x
        set nmos [draw_booster n $n_name $side $outer $boost_y(n) 1 $x $vrn_x $vbp_x]
        set pmos [draw_booster p $p_name $side $outer $boost_y(p) -1 $x $vrp_x $ibias_x]
        set gate_out($side) [dict get $nmos out]

        # outputs straight onto the cascodes' gate bars
        # A gate bar level with the booster's own devices is reached in metal2 across the gap
        # between the two, since metal1 there would meet the outer device's columns.
        foreach booster [list $nmos $pmos] gate [list $ncascode_gate($side) $pcascode_gate($side)] \
                net [dict get {-1 {gn hn} 1 {gp hp}} $side] start [list $boost_y(n) $boost_y(p)] {
            lassign [dict get $booster out] x y
            lassign $gate low high end
            set y_gate [expr {($low + $high) / 2.0}]
            via 2 $x $y
            paint_rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_gate
            if {($y_gate - $start) * ($y_gate - $y) < 0} {
                set x_gap [expr {$side * ($outer + $ota_booster_gap / 2.0)}]
                via 2 $x $y_gate
                paint_rect metal2 $x [expr {$y_gate - 0.15}] $x_gap [expr {$y_gate + 0.15}]
                via 1 $x_gap $y_gate
                paint_rect metal1 $x_gap $low $end $high
            } else {
                via 12 $x $y_gate
                paint_rect metal1 $x $low $end $high
            }
            ota_probe $net metal3 $x [expr {($y + $y_gate) / 2.0}]
        }

        # reference and bias risers, vbp from the load gates' track
        foreach {net at} $ota_booster_risers booster [list $nmos $nmos $pmos $pmos] \
                key {ref bias ref bias} {
            lassign [dict get $booster $key] x y
            via_stack $x $y 2 4
            if {$net eq "vbp"} {
                via_stack $x [dict get $track vbp] 2 4
                paint_rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [dict get $track vbp]
            } else {
                paint_rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] -1.5
            }
        }

        # ties, vss from the strap above them and vdd from the load row's tie down a feeder
        set strap [expr {$side * $ota_vss_strap}]
        foreach booster [list $nmos $pmos] {
            lassign [dict get $booster ties vss] x1 x2 y
            set left [expr {max(min($x1, $x2), $strap - 2)}]
            set right [expr {min(max($x1, $x2), $strap + 2)}]
            if {$right - $left < 0.6} {error "booster: its vss tie misses the strap at x = $strap"}
            via_stack [expr {($left + $right) / 2.0}] $y 1 4
        }
        set feeder [expr {[dict get $pmos inner] - $side * 0.6}]
        set feeder_low [expr {[lindex [dict get $nmos ties vdd] 2] + 1.05}]
        lassign [dict get $pmos ties vdd] x1 x2 y
        paint_rect metal1 $feeder [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        via_stack $feeder $y 1 3
        via_stack $feeder $load_tap 2 3
        paint_rect metal3 [expr {$feeder - 0.2}] $load_tap [expr {$feeder + 0.2}] $feeder_low
        via 2 $feeder $feeder_low
        lassign [dict get $nmos ties vdd] x1 x2 y
        set far [expr {$side * max(abs($x1), abs($x2))}]
        paint_rect metal2 $feeder [expr {$feeder_low - 0.15}] $far [expr {$feeder_low + 0.15}]
        set near [expr {$side * min(abs($x1), abs($x2))}]
        set span [expr {abs($far - $near) - 0.6}]
        via_stack [expr {($far + $near) / 2.0}] $y 1 2 $span 0.5
        paint_rect metal2 [expr {$near + $side * 0.3}] $y [expr {$far - $side * 0.3}] $feeder_low
    }

    # gate equaliser in the pair's well, xeq2 under xmb1b and xeq1 at its mirror image
    # gn and gp come in on metal2 from the NMOS boosters' output tracks and turn down 18 um
    # from the axis. The gates rise in metal4 to the p1 and p2 pins, and the two inner
    # columns (geq) meet in metal1 below the pair's gate tracks.
    set eq_top [expr {$row2_top - $ota_tail_cmfb_w / $ota_tail_cmfb_nf - 2.0}]
    set eq_middle [expr {$eq_top - $ota_equaliser_w / 2.0}]
    set geq_y [expr {($row2_bottom - 2.13 + $sink_tap + 0.25) / 2.0}]
    set reach [expr {$ota_equaliser_l / 2.0 + 0.145}]
    foreach side {-1 1} name {xeq1 xeq2} gate {p1 p2} {
        set x [expr {$side * $tail_cmfb_x}]
        lassign [ota_fet $name pfet $ota_equaliser_w $ota_equaliser_l 1 top $x $eq_top] w low high
        set far [expr {$x + $side * $reach}]
        set near [expr {$x - $side * $reach}]

        set gate_x [dict get $pins $gate]
        set y [expr {($low + $high) / 2.0}]
        paint_rect metal1 $x $low $gate_x $high
        via_stack $gate_x $y 1 4
        paint_rect metal4 [expr {$gate_x - 0.3}] $y [expr {$gate_x + 0.3}] -1.5

        lassign $gate_out($side) x_out y_out
        set turn [expr {$side * 18.0}]
        paint_rect metal2 $x_out [expr {$y_out - 0.15}] $turn [expr {$y_out + 0.15}]
        paint_rect metal2 [expr {$turn - 0.15}] $eq_middle [expr {$turn + 0.15}] $y_out
        paint_rect metal2 $turn [expr {$eq_middle - 0.15}] $far [expr {$eq_middle + 0.15}]
        via 1 $far $eq_middle

        paint_rect metal1 [expr {$near - 0.115}] $geq_y [expr {$near + 0.115}] [expr {$eq_top - $w + 0.1}]
    }
    paint_rect metal1 [expr {$reach - $tail_cmfb_x - 0.115}] [expr {$geq_y - 0.15}] \
        [expr {$tail_cmfb_x - $reach + 0.115}] [expr {$geq_y + 0.15}]

    # sink array, sources to the tie beside their row, drains to the rail of their half
    set sinks 0
    set centres {}
    foreach spec $ota_sink_rows {
        incr sinks [lindex $spec 1]
        foreach item [lindex $spec 2] {lappend centres [lindex $item 0]}
    }
    foreach net {ca cb ra rb rt} fingers [list $ota_cmfb_tail_nf $ota_cmfb_tail_nf 1 1 1] {
        if {[llength [lsearch -all $centres $net]] != $fingers} {error "sink array: $net needs $fingers fingers"}
    }
    if {$sinks != $ota_sink_fingers} {error "sink array: $sinks sinks a side, not $ota_sink_fingers"}
    set size [list fn [list $ota_sink_w $ota_sink_l] fp [list $ota_sink_w $ota_sink_l] \
        ra [list $ota_nmos_reference_w $ota_nmos_reference_l] rb [list $ota_nmos_reference_w $ota_nmos_reference_l] \
        rt [list $ota_nmos_reference_w $ota_nmos_reference_l] \
        ca [list [expr {$ota_cmfb_tail_w / $ota_cmfb_tail_nf}] $ota_cmfb_tail_l] \
        cb [list [expr {$ota_cmfb_tail_w / $ota_cmfb_tail_nf}] $ota_cmfb_tail_l] dummy [list $ota_sink_w $ota_sink_l]]
    set dummy_gap 0.6
    set rails [dict create]
    set gate_span [dict create]
    set verticals {}
    set row 0
    foreach spec $ota_sink_rows top $sink_tops {
        lassign $spec left half centre
        set right [dict get {fn fp fp fn} $left]
        set nets [concat dummy [lrepeat $half $left] [lmap item $centre {lindex $item 0}] [lrepeat $half $right] dummy]
        set count [llength $nets]
        set gate [expr {$row % 2 ? "top" : "bottom"}]
        set toward [expr {$row % 2 ? -1 : 1}]
        set tie [lindex $sink_ties [expr {($row + 1) / 2}]]
        set tie_far [expr {$tie + $toward * 0.25}]
        set edge [expr {$toward > 0 ? $top : $top - $ota_sink_w}]
        set middle [expr {$top - $ota_sink_w / 2.0}]
        dict set rail_y $row [expr {$edge - $toward * ($ota_sink_w - 1.08)}]
        set via_y [expr {$edge - $toward * 1.08}]

        # contact metal1 cover in percent of the contact's length, from the tie's side (near)
        # or the gate's (far), long enough to reach the rail or the reference drain's via
        set near [expr {$toward > 0 ? "-" : "+"}]
        set far [expr {$toward > 0 ? "+" : "-"}]
        set length [expr {$ota_sink_w - 0.12}]
        set rail_cover $far[expr {round(77.0 / $length)}]
        set via_cover $near[expr {round(192.0 / $length)}]
        set source_cover $near[expr {round(154.0 / $length)}]
        for {set index 0} {$index < $count} {incr index} {
            set net [lindex $nets $index]
            set x [expr {($index - ($count - 1) / 2.0) * $ota_sink_pitch}]
            lassign [dict get $size $net] w l
            set out [expr {$x >= 0 ? 1 : -1}]

            # the end dummies stand off, since the outermost drain of an odd half faces them
            if {$net eq "dummy"} {set x [expr {$x + $out * $dummy_gap}]}
            set slot [expr {$index - 1 - $half}]
            set rank [expr {$slot < 0 ? -1 - $slot : $slot - [llength $centre]}]
            set drain_cover $rail_cover
            if {$slot >= 0 && $slot < [llength $centre]} {
                if {[lindex $centre $slot 1] eq "in"} {set out [expr {-$out}]}
                set drain_cover $via_cover
            } elseif {$rank % 2} {
                set out [expr {-$out}]
            }
            if {$net eq "dummy"} {
                set cover {}
            } elseif {$out > 0} {
                set cover [list viasrc $drain_cover viadrn $source_cover]
            } else {
                set cover [list viadrn $drain_cover viasrc $source_cover]
            }
            lassign [ota_fet sink${row}_$index nfet $w $l 1 $gate $x $top $cover] w low high
            set source [expr {$x - $out * ($l / 2.0 + 0.145)}]
            set drain [expr {$x + $out * ($l / 2.0 + 0.145)}]
            if {$net eq "dummy"} {
                foreach column [list $source $drain] {
                    paint_rect metal1 [expr {$column - 0.115}] [expr {$toward > 0 ? $low : $high}] \
                        [expr {$column + 0.115}] $tie_far
                }
                paint_rect metal1 [expr {$x - $l / 2.0 - 0.26}] $low [expr {$x + $l / 2.0 + 0.26}] $high
                continue
            }
            dict lappend gate_span $row [expr {$x - $l / 2.0 + 0.02}] [expr {$x + $l / 2.0 - 0.02}]
            dict set contact $row [list $low $high]
            paint_rect metal1 [expr {$source - 0.115}] [expr {$edge - $toward * 0.5}] [expr {$source + 0.115}] $tie_far
            if {$net in {fn fp}} {
                via 1 $drain [dict get $rail_y $row]
                dict lappend rails [list $row $net] $drain
            } else {
                set rise [lindex $centre $slot 2]
                if {$rise eq ""} {
                    via_stack $drain $via_y 1 4 0.46 0.6
                } else {
                    via_stack $drain $via_y 1 2 0.46 0.6
                    paint_rect metal2 $drain [expr {$via_y - 0.3}] $rise [expr {$via_y + 0.3}]
                    via_stack $rise $via_y 2 4 0.46 0.6
                    set drain $rise
                }
                lappend verticals [list $net $drain $via_y]
            }
        }
        dict set row_edge $row [expr {($count - 1) / 2.0 * $ota_sink_pitch + $dummy_gap + $ota_sink_l / 2.0 + 0.29}]
        incr row
    }

    # Each half row holds one folding node, and the halves cross over from row to row, so
    # each node is in common centroid and its rails run half the array's width. The halves
    # of rows 0 and 3 join on the inner spines, which rise to the pair, and those of rows 1
    # and 2 on the outer spines, which rise to the lower row of the pair.
    set spine_inner [expr {abs([dict get $riser fn])}]
    set spine_outer [expr {$spine_inner + 2.9}]
    set spines [dict create]
    dict for {key xs} $rails {
        lassign $key row net
        set side [expr {[lindex $xs 0] < 0 ? -1 : 1}]
        set spine [expr {$side * ([lindex $ota_sink_rows $row 0] eq "fn" ? $spine_inner : $spine_outer)}]
        set y [dict get $rail_y $row]
        lappend xs $spine
        if {$row == 0} {
            set x [expr {$side * $cascode_x}]
            lappend xs $x
            via_stack $x $y 2 3 0.6 0.5
            paint_rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$ncascode_bottom + 1.0}]
        }
        paint_rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.07}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.07}]
        via_stack $spine $y 2 3 0.6 0.5
        set xs [lsort -real $xs]
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            if {$x2 - $x1 < 1.0} {
                paint_rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
                paint_rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
            }
        }
        dict lappend spines [list $spine $net] $y
    }
    set pair_middle [expr {$row2_top - $ota_pair_w / 2.0}]
    dict for {key ys} $spines {
        lassign $key x net
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        if {abs($x) < $spine_outer} {
            set high [expr {$row1_top - $ota_pair_w / 2.0 + 4.5}]
        } else {
            set high [expr {$pair_middle + [dict get {fn -4.0 fp -1.5} $net]}]
            via_stack $x $high 2 3 0.6 0.6
        }
        paint_rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    }

    # sink gates, two rows to a bar, and ibias rising from both bars
    foreach x [dict get $pins ibias] {
        if {abs($x) != [dict get $ota_booster_risers ibias]} {set ibias_x $x}
    }
    set bar_y {}
    foreach {upper lower} {0 1 2 3} {
        set a [dict get $gate_span $upper]
        set b [dict get $gate_span $lower]
        lassign [dict get $contact $upper] a_low a_high
        lassign [dict get $contact $lower] b_low b_high
        paint_rect metal1 [tcl::mathfunc::min {*}$a] $a_low [tcl::mathfunc::max {*}$a] $a_high
        paint_rect metal1 [tcl::mathfunc::min {*}$b] $b_low [tcl::mathfunc::max {*}$b] $b_high
        paint_rect metal1 [expr {max([tcl::mathfunc::min {*}$a], [tcl::mathfunc::min {*}$b])}] $b_low \
            [expr {min([tcl::mathfunc::max {*}$a], [tcl::mathfunc::max {*}$b])}] $a_high
        set y [expr {($b_low + $a_high) / 2.0}]
        lappend bar_y $y
        via_stack $ibias_x $y 1 4
    }
    paint_rect metal4 [expr {$ibias_x - 0.3}] [tcl::mathfunc::min {*}$bar_y] [expr {$ibias_x + 0.3}] -1.5

    # reference drains rise in metal4 to their pins, two close columns of one net as one
    set columns {}
    foreach item [lsort -real -index 1 $verticals] {
        lassign $item net x y
        set last [lindex $columns end]
        if {[llength $last] && [lindex $last 0] eq $net && $x - [lindex $last 2] < 1.5} {
            set columns [lreplace $columns end end [list $net [lindex $last 1] $x [expr {min($y, [lindex $last 3])}]]]
        } else {
            lappend columns [list $net $x $x $y]
        }
    }
    set blocked [list [list [expr {$ibias_x - 0.8}] [expr {$ibias_x + 0.8}] [tcl::mathfunc::min {*}$bar_y]]]
    foreach column $columns {
        lassign $column net x1 x2 y
        paint_rect metal4 [expr {$x1 - 0.3}] $y [expr {$x2 + 0.3}] -1.5
        dict lappend pins $net [expr {($x1 + $x2) / 2.0}]
        lappend blocked [list [expr {$x1 - 0.8}] [expr {$x2 + 0.8}] $y]
    }

    # substrate ties between the rows
    # Each tie carries a metal4 strap to the vss risers, so the outer sink sources sit no
    # higher than the references. The strap is split where ibias and the references rise.
    set risers [concat [dict values $riser] [lmap key [dict keys $spines] {lindex $key 0}] $cascode_x -$cascode_x]
    set index 0
    foreach tie $sink_ties {
        set reach 0
        foreach row [list [expr {2 * $index - 1}] [expr {2 * $index}]] {
            if {[dict exists $row_edge $row]} {set reach [expr {max($reach, [dict get $row_edge $row])}]}
        }
        set strap $reach
        if {$index == 0} {set reach [expr {$cascode_x + $ncascode_edge + 0.85}]}
        ota_tap p [expr {-$reach}] [expr {$tie - 0.25}] $reach [expr {$tie + 0.25}] 1
        set cuts {}
        foreach block $blocked {
            lassign $block x1 x2 y
            if {$y < $tie} {lappend cuts [list $x1 $x2]}
        }
        set vias {}
        for {set x [expr {-floor($strap / $ota_sink_pitch) * $ota_sink_pitch}]} {$x < $strap - 1.0} \
                {set x [expr {$x + $ota_sink_pitch / 2.0}]} {
            set clear [expr {abs($x) < $strap - 1.0}]
            foreach other $risers {
                if {abs($x - $other) < 1.3} {set clear 0}
            }
            foreach cut $cuts {
                lassign $cut left right
                if {$x > $left - 0.6 && $x < $right + 0.6} {set clear 0}
            }
            if {$clear} {
                via_stack $x $tie 1 4 1.0 0.5
                lappend vias $x
            }
        }

        # pieces of the strap that no via reaches would only float, so they are left out
        set edges [list [expr {-$strap}]]
        foreach cut [lsort -real -index 0 $cuts] {lappend edges {*}$cut}
        lappend edges $strap
        foreach {left right} $edges {
            if {$right <= $left} continue
            set used 0
            foreach x $vias {
                if {$x > $left && $x < $right} {set used 1}
            }
            if {$used} {paint_rect metal4 $left [expr {$tie - 0.4}] $right [expr {$tie + 0.4}]}
        }
        incr index
    }

    # tail risers from the load row, gate risers to the bottom pins
    set tail_top [expr {$load_top - 12.5}]
    set tail_low [expr {$row2_top - $ota_pair_w / 2.0 + 11.4}]
    foreach x [list -$tail_riser_x 0 $tail_riser_x] width {1.4 3.0 1.4} {
        via_stack $x $tail_top 2 3 $width 5.6
        paint_rect metal3 [expr {$x - $width / 2.0}] $tail_low [expr {$x + $width / 2.0}] $tail_top
    }
    ota_probe tail metal3 0 $tail_top
    foreach net {xp xn} {
        set x [dict get $riser $net]
        paint_rect metal3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$row1_top + 1.9}]
    }
    paint_rect metal3 [expr {$cmi_x - 0.3}] $bottom [expr {$cmi_x + 0.3}] $cmi_y

    # supplies
    foreach side {-1 1} {
        set x [expr {$side * 24}]
        via_stack $x $load_tap 1 4 4.0 0.5
        via_stack $x $pair_tap 1 4 4.0 0.5
        paint_rect metal4 [expr {$x - 2}] $pair_tap [expr {$x + 2}] -1.5
        set x [expr {$side * $ota_vss_strap}]
        foreach tie $sink_ties {via_stack $x $tie 1 4 4.0 0.5}
        paint_rect metal4 [expr {$x - 2}] [lindex $sink_ties end] [expr {$x + 2}] -1.5
    }

    # pins, with the listed ones checked against those placed where their nets rise
    set edges {}
    dict for {net xs} $pins {
        foreach x $xs {
            set half [expr {$net in {vdd vss} ? 2.0 : 0.5}]
            lappend edges [list [expr {$x - $half}] [expr {$x + $half}] $net]
        }
    }
    set edges [lsort -real -index 0 $edges]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {[lindex $b 0] - [lindex $a 1] < 0.3} {
            error "OTA pins [lindex $a 2] and [lindex $b 2] overlap near x = [lindex $b 0], move one in ota_top_pins"
        }
    }
    dict for {net xs} $pins {
        foreach x $xs {
            set w [expr {$net in {vdd vss} ? 4.0 : 1.0}]
            if {[dict exists $track $net]} {
                set y [dict get $track $net]
                via_stack $x $y 2 3
                paint_rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 0
            } elseif {$net ni {outp outn pa pt}} {
                via_stack $x -1.9 3 4 $w 0.6
                paint_rect metal3 [expr {$x - $w / 2.0}] -2.2 [expr {$x + $w / 2.0}] 0
            }
            paint_rect metal3 [expr {$x - $w / 2.0}] -1 [expr {$x + $w / 2.0}] 0
            label $net c metal3
        }
    }
    foreach net {xp xn cmi} {
        set x [dict get $riser $net]
        paint_rect metal3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$bottom + 1}]
        label $net c metal3
    }
}
