source [file join [file dirname [file normalize [info script]]] common.tcl]

# sizes, w per finger
array set cmfb_size {
    pair       {w 5 l 0.5 nf 4}
    load       {w 19.6 l 0.35 nf 1}
    load_casc  {w 4 l 0.35 nf 8}
    switch_n   {w 4 l 0.15 nf 1}
    switch_p   {w 4 l 0.35 nf 2}
    gate_n     {w 0.42 l 0.15 nf 1}
    gate_p     {w 0.42 l 0.35 nf 1}
    average    {w 6 l 6}
    shift      {w 13.4 l 13.4}
    decouple   {w 15.66 l 15.66}
    divider    {l 15.3}
    xmnrc      {w 8.67 l 0.5}
    xmnpc      {w 8.67 l 0.5}
    xmntc      {w 8.67 l 0.5}
    xmna       {w 0.79 l 4.35}
    xmnd       {w 3.47 l 0.5}
    xmprc      {w 4.395 l 0.5 nf 2}
    xmptp      {w 4 l 0.35 nf 4}
    xmpn       {w 12.8 l 1 nf 1}
    xmpa       {w 4.67 l 1}
    xmbd       {w 5 l 0.5 nf 2}
    xmt        {w 0.85 l 4.35}
    xmpb       {w 4.67 l 1}
    xmpf       {w 1.2 l 1}
    xmpg       {w 0.42 l 5}
    xmdf       {w 1.73 l 0.5}
    xmtf       {w 0.42 l 4}
    xmnf       {w 0.79 l 4.35}
    xmdg       {w 1.76 l 0.5}
    xmtg       {w 0.42 l 1.5}
}

# lowest row and gate track pitch
set cmfb_bottom 3.0
set cmfb_pitch 0.65

# transistor centred at x with its guard ring's lower side on ybottom, gate
# strapped up to the track at ygate, even diffusions strapped on a lower
# metal2 bar and odd ones on an upper bar; tie puts the even ones on the
# guard ring, mirror counts the diffusions from the right
proc cmfb_mos {name model size x ybottom ygate {tie 0} {mirror 0}} {
    global cmfb_at
    set size [dict merge {nf 1} $size]
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set bbox [place_cell $name $model [concat $size {topc 1 botc 0 viagb 100}] $x $ybottom bottom]
    set y [expr {$ybottom - [lindex $bbox 1]}]

    # finger pitch and contact offsets as the kit's generator draws them with
    # only the top gate contact
    set nmos [string match n* $model]
    set pitch [expr {$l + 0.29}]
    set ydiff [expr {$y + ($nmos ? -0.155 : -0.18)}]
    set ypad [expr {$y + $w / 2.0 + ($nmos ? 0.12 : 0.14)}]
    # Both bars sit on the 5 nm grid. A via2 stacked off the grid on a via1 is lost when
    # Magic writes the GDS.
    set offset [expr {$w >= 1.5 ? $w / 4.0 : 0.0}]
    set ylow [expr {round(($ydiff - $offset) * 200.0) / 200.0}]
    set yhigh [expr {round(($ydiff + $offset) * 200.0) / 200.0}]

    # gate
    set gfirst [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set glast [expr {$x + ($nf - 1) * $pitch / 2.0}]
    paint_rect metal1 [expr {$gfirst - 0.1}] [expr {$ypad - 0.115}] [expr {$glast + 0.1}] [expr {$ypad + 0.115}]
    paint_rect metal1 [expr {$x - 0.115}] [expr {$ypad - 0.115}] [expr {$x + 0.115}] $ygate
    via 1 $x $ygate

    # diffusions
    set left {}
    set right {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($mirror ? -1 : 1) * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            lappend left $xs
            if {$tie} {
                paint_rect metal1 [expr {$xs - 0.115}] $ybottom [expr {$xs + 0.115}] $ydiff
            } else {
                via 1 $xs $ylow
            }
        } else {
            lappend right $xs
            via 1 $xs $yhigh
        }
    }
    if {!$tie} {wire metal2 0.37 [lindex $left 0] $ylow [lindex $left end] $ylow}
    wire metal2 0.37 [lindex $right 0] $yhigh [lindex $right end] $yhigh
    set left [lsort -real $left]
    set right [lsort -real $right]
    array set cmfb_at [list $name,g $x $name,l0 [lindex $left 0] $name,l1 [lindex $left end] $name,ly $ylow \
        $name,r0 [lindex $right 0] $name,r1 [lindex $right end] $name,ry $yhigh]
}

# centres of single-finger devices in a row from x, their guard rings 0.3 apart, and the
# row's right end; each ring reaches 0.3 past the generator's box
proc cmfb_row {x names} {
    global cmfb_size
    set centres {}
    foreach name $names {
        set half [expr {[dict get $cmfb_size($name) l] / 2.0 + 1.015}]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + 0.3}]
    }
    return [concat $centres [expr {$x - 0.3}]]
}

proc cmfb_pin {net x y {width 1.0}} {
    set h [expr {$width / 2.0}]
    paint_rect metal3 [expr {$x - $h}] [expr {$y - 0.5}] [expr {$x + $h}] [expr {$y + 0.5}]
    label $net c metal3
}

proc draw_cmfb {} {
    global cmfb_size cmfb_bottom cmfb_pitch cmfb_at
    load kaofold_core_cmfb
    edit

    # rows, each as tall as its widest finger and followed by its gate tracks
    set bottom $cmfb_bottom
    foreach {row keys margin used gap} {
        n1 {pair switch_n xmnrc xmnpc xmntc xmna xmnd xmbd xmt} 1.26 6 0.89
        p1 {load load_casc switch_p xmprc xmptp xmpn xmpa xmpb} 1.31 6 0.94
        n2 {gate_n} 1.26 2 2.07
        p2 {gate_p} 1.31 4 1.72
    } {
        set base($row) $bottom
        set top($row) [expr {$bottom + $margin + [tcl::mathfunc::max {*}[lmap key $keys {dict get $cmfb_size($key) w}]]}]
        for {set k 0} {$k < 6} {incr k} {
            set track($row,$k) [expr {$top($row) + 0.6 + $k * $cmfb_pitch}]
        }
        set bottom [expr {$track($row,[expr {$used - 1}]) + $gap}]
    }
    set base(cap) $bottom
    set wavg [dict get $cmfb_size(average) w]
    set wshift [dict get $cmfb_size(shift) w]
    set ldiv [dict get $cmfb_size(divider) l]
    set avgtop [expr {$base(cap) + $wavg + 0.4}]
    set edge [expr {ceil(10.0 * (max($wshift + 0.4, $ldiv + 5.39) + $base(cap) + 1.3)) / 10.0}]
    set ypin [expr {$edge - 0.5}]

    # pairs, output-side gates and loads, mirrored about x = 0
    foreach {side sense ref switch load cascode switchp} {
        1 xmbs xmbr xmt1n xmps xmpsr xmt1p
        -1 xmas xmar xmt2n xmpc xmpcr xmt2p
    } {
        set mirror [expr {$side < 0}]
        cmfb_mos $sense nfet_01v8 $cmfb_size(pair) [expr {$side * 3.35}] $base(n1) $track(n1,0)
        cmfb_mos $ref nfet_01v8 $cmfb_size(pair) [expr {$side * 9.15}] $base(n1) $track(n1,1)
        cmfb_mos $switch nfet_01v8_lvt $cmfb_size(switch_n) [expr {$side * 15.0}] $base(n1) $track(n1,3) 0 $mirror
        cmfb_mos $load pfet_01v8 $cmfb_size(load) [expr {$side * 3.05}] $base(p1) $track(p1,0) 1
        cmfb_mos $cascode pfet_01v8 $cmfb_size(load_casc) [expr {$side * 10.13}] $base(p1) $track(p1,1)
        cmfb_mos $switchp pfet_01v8_lvt $cmfb_size(switch_p) [expr {$side * 16.21}] $base(p1) $track(p1,2) 0 $mirror
    }

    # transmission gates, from the axis out: sense, refresh to vcb, refresh to vcm
    foreach {side names} {1 {xt5 xt13 xt9} -1 {xt6 xt14 xt10}} {
        set mirror [expr {$side < 0}]
        foreach name $names x {5.8 8.1 10.4} t {0 1 1} {
            cmfb_mos ${name}n nfet_01v8_lvt $cmfb_size(gate_n) [expr {$side * $x}] $base(n2) $track(n2,$t) 0 $mirror
            cmfb_mos ${name}p pfet_01v8_lvt $cmfb_size(gate_p) [expr {$side * $x}] $base(p2) $track(p2,$t) 0 $mirror
        }
    }

    # one n-well for each pmos row
    paint_rect nwell -17.8 [expr {$base(p1) - 0.4}] 17.8 [expr {$top(p1) + 0.39}]
    paint_rect nwell 29.2 [expr {$base(p1) - 0.4}] 61.2 [expr {$top(p1) + 0.39}]
    paint_rect nwell -11.6 [expr {$base(p2) - 0.4}] 11.6 [expr {$top(p2) + 0.37}]

    # capacitors, bottom-plate contacts facing the axis
    # The averaging pair keeps its outer edge, where the outputs land, and the level-shift
    # pair its inner edge, where both of its plates are reached.
    set xavg [expr {13.5 - $wavg / 2.0}]
    set xshift [expr {18.17 + $wshift / 2.0}]
    place_cell xcap cap_mim_m3_1 $cmfb_size(average) $xavg $base(cap) bottom 1
    place_cell xcan cap_mim_m3_1 $cmfb_size(average) -$xavg $base(cap) bottom 0
    place_cell xsap cap_mim_m3_1 $cmfb_size(shift) $xshift $base(cap) bottom 0
    place_cell xsan cap_mim_m3_1 $cmfb_size(shift) -$xshift $base(cap) bottom 1
    place_cell xcvcb cap_mim_m3_1 $cmfb_size(decouple) -30.0 2.5 bottom 1

    # divider, eight segments and a dummy at each end
    set bbox [place_cell xr res_high_po_0p35 [concat $cmfb_size(divider) {nx 10 viagb 100}] 41.0 $base(cap) bottom]
    set dy [expr {$base(cap) - [lindex $bbox 1]}]
    set ptop [expr {$dy + $ldiv / 2.0 + 1.0}]
    set pbottom [expr {$dy - $ldiv / 2.0 - 1.0}]
    for {set k 0} {$k < 10} {incr k} {
        set seg($k) [expr {41.0 + ($k - 4.5) * 0.83}]
    }
    foreach {k y} [list 1 $pbottom 2 $ptop 3 $pbottom 4 $ptop 5 $pbottom 6 $ptop 7 $pbottom 8 $ptop] {
        wire metal1 0.25 $seg($k) $y $seg([expr {$k + 1}]) $y
    }
    foreach k {0 9} {
        wire metal1 0.25 $seg($k) $ptop $seg($k) $base(cap)
    }

    # supply rails along the guard rings and trunks at the right
    set vdd1 69.5
    set vdd2 74.0
    set vss 78.5
    foreach {row net} {n1 vss p1 vdd n2 vss p2 vdd} {
        if {$net eq "vss"} {
            wire metal1 0.3 -20.6 $base($row) $vss $base($row)
            via 12 $vss $base($row)
        } else {
            wire metal1 0.3 -17.6 $base($row) $vdd2 $base($row)
            via 12 $vdd1 $base($row)
            via 12 $vdd2 $base($row)
        }
    }
    wire metal1 0.3 36.6 $base(cap) $vss $base(cap)
    via 12 $vss $base(cap)
    via 1 $seg(1) [expr {$ptop + 0.6}]
    wire metal2 0.37 $seg(1) [expr {$ptop + 0.6}] $vdd2 [expr {$ptop + 0.6}]
    via 2 $vdd1 [expr {$ptop + 0.6}]
    via 2 $vdd2 [expr {$ptop + 0.6}]
    foreach x [list $vdd1 $vdd2 $vss] {
        paint_rect metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$edge - 1.5}]
    }
    paint_rect metal3 -21.24 2.5 -20.2 18.0
    via 12 -20.6 $base(n1)
    paint_rect metal3 -32.0 0 -28.0 2.6
    cmfb_pin vss -30.0 0.5 4.0
    cmfb_pin vss $vss 0.5 4.0
    cmfb_pin vdd $vdd1 0.5 4.0
    cmfb_pin vdd $vdd2 0.5 4.0

    # sense node
    set yn $cmfb_at(xt5n,ly)
    set yp $cmfb_at(xt5p,ly)
    wire metal2 0.37 $cmfb_at(xmas,g) $track(n1,0) $cmfb_at(xmbs,g) $track(n1,0)
    wire metal2 0.37 $cmfb_at(xt6n,l1) $yn $cmfb_at(xt5n,l0) $yn
    wire metal2 0.37 $cmfb_at(xt6p,l1) $yp $cmfb_at(xt5p,l0) $yp
    foreach y [list $track(n1,0) $yn $yp] {via 2 0 $y}
    wire metal3 0.3 0 $track(n1,0) 0 $ypin
    set yavg [expr {$base(cap) + $wavg / 2.0 + 0.2}]
    set xplate [expr {$xavg - $wavg / 2.0 - 0.67}]
    via 3 0 $yavg
    wire metal4 0.4 -$xplate $yavg $xplate $yavg
    cmfb_pin sa 0 $ypin

    # sense and cmo branches
    set ydrain $cmfb_at(xmbs,ry)
    set ycasc $cmfb_at(xmpsr,ry)
    wire metal2 0.37 $cmfb_at(xmas,r0) $ydrain 6.0 $ydrain
    via 2 6.0 $ydrain
    wire metal3 0.4 6.0 $ydrain 6.0 $track(p1,0)
    wire metal2 0.37 6.0 $ycasc $cmfb_at(xmpsr,r0) $ycasc
    via 2 6.0 $ycasc
    wire metal2 0.37 $cmfb_at(xmps,g) $track(p1,0) 6.0 $track(p1,0)
    via 2 6.0 $track(p1,0)
    foreach {side load cascode ref} {1 xmps xmpsr xmbr -1 xmpc xmpcr xmar} {
        set x [expr {$side * 5.2}]
        set y $cmfb_at($load,ry)
        set ys $cmfb_at($cascode,ly)
        wire metal2 0.37 $cmfb_at($load,r[expr {$side > 0}]) $y $x $y
        via 2 $x $y
        wire metal3 0.4 $x $y $x $ys
        via 2 $x $ys
        wire metal2 0.37 $x $ys $cmfb_at($cascode,l[expr {$side < 0}]) $ys
        set x $cmfb_at($ref,g)
        via 2 $x $ydrain
        wire metal3 0.4 $x $ydrain $x $track(n1,2)
        via 2 $x $track(n1,2)
    }
    set x $cmfb_at(xmar,g)
    wire metal2 0.37 $x $track(n1,2) $cmfb_at(xmbr,g) $track(n1,2)
    wire metal3 0.4 $x $track(n1,2) $x $track(p1,0)
    via 2 $x $ycasc
    wire metal2 0.37 $cmfb_at(xmpc,g) $track(p1,0) $x $track(p1,0)
    via 2 $x $track(p1,0)

    # pair sources
    foreach {side net sense ref} {1 cb xmbs xmbr -1 ca xmas xmar} {
        set x [expr {$side * 6.0}]
        set y $cmfb_at($sense,ly)
        wire metal2 0.37 [expr {min($cmfb_at($sense,l0), $cmfb_at($ref,l0))}] $y \
            [expr {max($cmfb_at($sense,l1), $cmfb_at($ref,l1))}] $y
        via 2 $x $y
        wire metal3 0.4 $x $y $x 0.5
        cmfb_pin $net $x 0.5
    }

    # vcb to the reference gates, the refresh gates and the decoupling capacitor
    wire metal2 0.37 -16.5 $track(n1,1) 12.0 $track(n1,1)
    foreach {side name} {1 xt13 -1 xt14} {
        set x [expr {$side * 8.82}]
        set xp [expr {$side * 12.0}]
        via 2 $xp $track(n1,1)
        wire metal3 0.4 $xp $track(n1,1) $xp $track(p1,3)
        via 2 $xp $track(p1,3)
        wire metal2 0.37 $xp $track(p1,3) $x $track(p1,3)
        via 2 $x $track(p1,3)
        wire metal3 0.4 $x $track(p1,3) $x $cmfb_at(${name}p,ry)
        foreach device [list ${name}n ${name}p] {
            wire metal2 0.37 $cmfb_at($device,r0) $cmfb_at($device,ry) $x $cmfb_at($device,ry)
            via 2 $x $cmfb_at($device,ry)
        }
    }
    via 23 -16.5 $track(n1,1)
    wire metal4 0.4 -16.5 $track(n1,1) -22.0 $track(n1,1)

    # outputs and output-side gates
    set yshift [expr {$base(cap) - 1.5}]
    foreach {side out switch switchp refresh} {1 outp xmt1n xmt1p xt9 -1 outn xmt2n xmt2p xt10} {
        set inner [expr {$side > 0 ? 0 : 1}]
        set xo [expr {$side * 13.6}]
        set xa [expr {$side * 18.6}]
        foreach device [list $switch $switchp] {
            wire metal2 0.37 $cmfb_at($device,l$inner) $cmfb_at($device,ly) $xo $cmfb_at($device,ly)
            via 2 $xo $cmfb_at($device,ly)
        }
        wire metal3 0.4 $xo 0.5 $xo $yshift
        via 3 $xo $yshift
        wire metal4 0.4 $xo $yshift $xo [expr {$base(cap) + 1.2}]
        cmfb_pin $out $xo 0.5
        foreach device [list $switch $switchp ${refresh}n ${refresh}p] {
            wire metal2 0.37 $cmfb_at($device,r$inner) $cmfb_at($device,ry) $xa $cmfb_at($device,ry)
            via 2 $xa $cmfb_at($device,ry)
        }
        wire metal3 0.4 $xa $cmfb_at($switch,ry) $xa $yshift
        via 3 $xa $yshift
        wire metal4 0.4 $xa $yshift $xa [expr {$base(cap) + 1.2}]
    }

    # level-shift bottom plates
    foreach {side sense refresh} {1 xt5 xt13 -1 xt6 xt14} {
        set x [expr {$side * 7.0}]
        set xs [expr {$side * 20.5}]
        foreach type {n p} {
            set y $cmfb_at($sense$type,ry)
            wire metal2 0.37 $cmfb_at($sense$type,r0) $y $cmfb_at($refresh$type,l0) $y
            via 2 $x $y
        }
        wire metal3 0.4 $x $cmfb_at(${sense}n,ry) $x $track(p2,2)
        via 2 $x $track(p2,2)
        wire metal2 0.37 $x $track(p2,2) $xs $track(p2,2)
        via 2 $xs $track(p2,2)
        wire metal3 0.4 $xs $track(p2,2) $xs [expr {$base(cap) + 0.8}]
    }

    # vcm from the divider to the refresh gates
    foreach {side name} {1 xt9 -1 xt10} {
        set x [expr {$side * 9.68}]
        foreach type {n p} {
            set y $cmfb_at($name$type,ly)
            wire metal2 0.37 $cmfb_at($name$type,l0) $y $x $y
            via 2 $x $y
        }
        wire metal3 0.4 $x $cmfb_at(${name}n,ly) $x $track(p2,3)
        via 2 $x $track(p2,3)
    }
    wire metal2 0.37 -9.68 $track(p2,3) 39.0 $track(p2,3)
    via 2 39.0 $track(p2,3)
    wire metal3 0.4 39.0 $track(p2,3) 39.0 $ypin
    via 1 41.0 $ptop
    wire metal2 0.37 41.0 $ptop 39.0 $ptop
    via 2 39.0 $ptop
    cmfb_pin vcm 39.0 $ypin

    # vicm from the divider to the load cascodes
    set x 43.5
    via 12 $x $pbottom
    wire metal3 0.4 $x $track(p1,1) $x $ypin
    wire metal2 0.37 $cmfb_at(xmpcr,g) $track(p1,1) $x $track(p1,1)
    via 2 $x $track(p1,1)
    cmfb_pin vicm $x $ypin

    # clocks, fanned out above the averaging capacitors
    foreach {row k left right} {
        n1 3 xmt2n xmt1n p1 2 xmt2p xmt1p n2 0 xt6n xt5n n2 1 xt10n xt9n p2 0 xt6p xt5p p2 1 xt10p xt9p
    } {
        wire metal2 0.37 $cmfb_at($left,g) $track($row,$k) $cmfb_at($right,g) $track($row,$k)
    }
    foreach {net x ylist jog xpin} [list \
        p1 -2.0 [list $track(n1,3) $track(n2,0)] 1.49 -5.0 \
        p1b 2.0 [list $track(p1,2) $track(p2,0)] 1.49 5.0 \
        p2 -3.0 [list $track(n2,1)] 2.19 -9.0 \
        p2b 3.0 [list $track(p2,1)] 2.19 9.0 \
        cmo -4.0 [list $track(n1,2)] 2.89 -13.0] {
        set yjog [expr {$avgtop + $jog}]
        foreach y $ylist {via 2 $x $y}
        wire metal3 0.4 $x [lindex $ylist 0] $x $yjog
        via 2 $x $yjog
        wire metal2 0.37 $x $yjog $xpin $yjog
        via 2 $xpin $yjog
        wire metal3 0.4 $xpin $yjog $xpin $ypin
        cmfb_pin $net $xpin $ypin
    }

    # p1 and p2 down to the lower edge as well, for the OTA's gate equaliser
    foreach {net x from} [list p1 -2.0 $track(n1,3) p2 -3.0 $track(n2,1)] {
        wire metal3 0.4 $x 0.5 $x $from
        cmfb_pin $net $x 0.5 0.6
    }

    # verticals of the booster references, all metal3 and left of the trunks
    # vcf reaches down to the reference cascodes' gates and vcg across to that of xmprc.
    array set rise {vrp 61.55 vcf 62.57 vrn 64.1 vcg 65.4 ibias 66.8}

    # bias nmos row
    set vcb $track(n1,1)
    set ibias $track(n1,4)
    set vcn $track(n1,5)
    set vcf $track(n1,2)
    foreach {name x ygate tie} [list xmnrc 21.5 $vcf 0 xmnpc 30.5 $vcf 0 xmntc 36.5 $vcf 0 \
        xmna 49.0 $ibias 1 xmnd 54.0 $vcn 0 xmbd 58.5 $vcb 0 xmt 64.0 $vcn 1] {
        cmfb_mos $name nfet_01v8 $cmfb_size($name) $x $base(n1) $ygate $tie
    }

    # bias pmos row
    set vicm $track(p1,1)
    set start $track(p1,3)
    set vcg $track(p1,4)
    foreach {name x ygate tie} [list xmprc 31.0 $vcg 0 xmptp 37.5 $vicm 0 \
        xmpn 50.5 $start 1 xmpa 55.5 $start 1 xmpb 59.5 $start 1] {
        cmfb_mos $name pfet_01v8 $cmfb_size($name) $x $base(p1) $ygate $tie
    }

    # bias drains and sources to their pins, and vcn to its gate track
    foreach {net name end xpin} {
        ra xmnrc l 20.0 ibias xmnrc r 23.0 pa xmprc l 26.0 rb xmnpc l 29.0 vbp xmnpc r 32.0
        vbp xmprc r 32.0 rt xmntc l 35.0 vbt xmntc r 38.0 vbt xmptp r 38.0 pt xmptp l 41.0
        vcn xmpn r 44.0
    } {
        set y $cmfb_at($name,${end}y)
        wire metal2 0.37 $cmfb_at($name,${end}0) $y $xpin $y
        wire metal2 0.37 $cmfb_at($name,${end}1) $y $xpin $y
        via 2 $xpin $y
        if {$net eq "vcn"} {
            wire metal3 0.4 $xpin $y $xpin [set $net]
        } else {
            wire metal3 0.4 $xpin $y $xpin 0.5
            cmfb_pin $net $xpin 0.5
        }
    }

    # bias gates
    foreach {y x1 x2} [list $ibias 23.0 49.0 $vcn 44.0 64.0 $vcf 21.5 $rise(vcf) $vcg 31.0 $rise(vcg)] {
        wire metal2 0.37 $x1 $y $x2 $y
    }
    via 2 23.0 $ibias
    wire metal3 0.4 23.0 0.5 23.0 $ibias
    via 2 44.0 $vcn

    # diode-connected xmnd on vcn and xmbd on vcb
    foreach {name y} [list xmnd $vcn xmbd $vcb] {
        set x $cmfb_at($name,r0)
        via 2 $x $cmfb_at($name,ry)
        wire metal3 0.4 $x $cmfb_at($name,ry) $x $y
        via 2 $x $y
    }
    set x $cmfb_at(xmpb,r0)
    via 2 $x $cmfb_at(xmpb,ry)
    wire metal3 0.4 $x $cmfb_at(xmpb,ry) $x $vcb
    via 2 $x $vcb
    wire metal2 0.37 12.0 $vcb $x $vcb

    # common source of xmnd and xmbd, through xmt to vss
    set y $cmfb_at(xmbd,ly)
    set x $cmfb_at(xmt,r0)
    via 2 $x $cmfb_at(xmt,ry)
    wire metal3 0.4 $x $cmfb_at(xmt,ry) $x $y
    via 2 $x $y
    wire metal2 0.37 $cmfb_at(xmnd,l0) $cmfb_at(xmnd,ly) 56.6 $cmfb_at(xmnd,ly)
    wire metal2 0.37 56.6 $cmfb_at(xmnd,ly) 56.6 $y
    wire metal2 0.37 56.6 $y $x $y

    # start-up node
    set y $cmfb_at(xmna,ry)
    wire metal2 0.37 $cmfb_at(xmna,r0) $y 52.3 $y
    via 2 52.3 $y
    wire metal3 0.4 52.3 $y 52.3 $start
    via 2 52.3 $start
    set x $cmfb_at(xmpa,r0)
    via 2 $x $cmfb_at(xmpa,ry)
    wire metal3 0.4 $x $cmfb_at(xmpa,ry) $x $start
    via 2 $x $start

    # booster references right of xmpb, an nmos row on its own vss rail over the pmos
    # row's rail and a pmos row on its own vdd rail above it, partly under the supply trunks
    set nbottom [expr {$base(p1) + 0.9}]
    set widest [tcl::mathfunc::max {*}[lmap key {xmdf xmtf xmnf} {dict get $cmfb_size($key) w}]]
    set tie_ibias [expr {$nbottom + 1.26 + $widest + 0.6}]
    set tie_vcf [expr {$tie_ibias + $cmfb_pitch}]
    set pbottom [expr {$tie_vcf + 0.89}]
    set first 61.7
    lassign [cmfb_row $first {xmdf xmnf xmtf}] x1 x2 x3 nright
    cmfb_mos xmdf nfet_01v8 $cmfb_size(xmdf) $x1 $nbottom $tie_vcf
    cmfb_mos xmnf nfet_01v8 $cmfb_size(xmnf) $x2 $nbottom $tie_ibias 1 1
    cmfb_mos xmtf nfet_01v8 $cmfb_size(xmtf) $x3 $nbottom $tie_vcf 1 1
    # xmpg goes last, since left of xmdg its drain would sit under that device's bars
    set widest [tcl::mathfunc::max {*}[lmap key {xmpf xmdg xmtg xmpg} {dict get $cmfb_size($key) w}]]
    set ptop [expr {$pbottom + 1.31 + $widest}]
    set tie_vss [expr {$ptop + 0.6}]
    lassign [cmfb_row $first {xmpf xmdg xmtg xmpg}] x1 x2 x3 x4 pright
    cmfb_mos xmpf pfet_01v8 $cmfb_size(xmpf) $x1 $pbottom $start 1 1
    cmfb_mos xmdg pfet_01v8 $cmfb_size(xmdg) $x2 $pbottom $vcg
    cmfb_mos xmtg pfet_01v8 $cmfb_size(xmtg) $x3 $pbottom $vcg 1 1
    cmfb_mos xmpg pfet_01v8 $cmfb_size(xmpg) $x4 $pbottom $tie_vss 1 1
    paint_rect nwell [expr {$first - 0.6}] [expr {$pbottom - 0.7}] [expr {$pright + 0.4}] [expr {$ptop + 0.4}]
    wire metal1 0.3 $first $nbottom $vss $nbottom
    via 12 $vss $nbottom
    wire metal1 0.3 $first $pbottom [expr {max($vdd2, $pright)}] $pbottom
    via 12 $vdd1 $pbottom
    via 12 $vdd2 $pbottom

    # ibias from the bias gates' track, vcf and vcg between the rows
    wire metal2 0.37 49.0 $ibias $rise(ibias) $ibias
    wire metal2 0.37 $rise(ibias) $tie_ibias $cmfb_at(xmnf,g) $tie_ibias
    wire metal2 0.37 $rise(vcf) $tie_vcf $cmfb_at(xmtf,g) $tie_vcf
    wire metal2 0.37 $rise(vcg) $vcg $cmfb_at(xmtg,g) $vcg
    foreach {net ys} [list ibias [list $ibias $tie_ibias] \
        vcf [list $vcf $cmfb_at(xmdf,ly) $tie_vcf $cmfb_at(xmpf,ry)] \
        vcg [list $cmfb_at(xmnf,ry) $cmfb_at(xmdg,ly) $vcg]] {
        foreach y $ys {via 2 $rise($net) $y}
        wire metal3 0.4 $rise($net) [lindex $ys 0] $rise($net) [lindex $ys end]
    }
    foreach {net name end} {vcf xmdf l vcf xmpf r vcg xmnf r vcg xmdg l} {
        set y $cmfb_at($name,${end}y)
        wire metal2 0.37 $rise($net) $y $cmfb_at($name,${end}0) $y
    }

    # xmpg drain down to the vcf track between the rows, gate across to the vss trunk
    set x $cmfb_at(xmpg,r0)
    if {$x > $cmfb_at(xmtf,g)} {error "xmpg drain at $x um lies beyond the vcf track"}
    wire metal2 0.37 $x $cmfb_at(xmpg,ry) $x $tie_vcf
    wire metal2 0.37 $cmfb_at(xmpg,g) $tie_vss $vss $tie_vss
    via 2 $vss $tie_vss

    # vrn and vrp to their pins
    foreach {net source drain} {vrn xmdf xmtf vrp xmdg xmtg} {
        set y $cmfb_at($source,ry)
        set x $cmfb_at($drain,r0)
        wire metal2 0.37 [expr {min($rise($net), $cmfb_at($source,r0))}] $y $x $y
        wire metal2 0.37 $x $y $x $cmfb_at($drain,ry)
        via 2 $rise($net) $y
        wire metal3 0.4 $rise($net) $y $rise($net) 0.5
        cmfb_pin $net $rise($net) 0.5
    }
    wire metal2 0.37 $cmfb_at(xmpn,g) $start $cmfb_at(xmpf,g) $start
    return
}
