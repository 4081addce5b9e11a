# sizes, w per finger
array set cmfb_size {
    pair       {w 5 l 0.5 nf 4}
    load       {w 4.9 l 0.35 nf 4}
    load_casc  {w 4 l 0.35 nf 8}
    switch_n   {w 4 l 0.15 nf 1}
    switch_p   {w 4 l 0.35 nf 2}
    gate_n     {w 0.42 l 0.15 nf 1}
    gate_p     {w 0.42 l 0.35 nf 1}
    average    {w 8.51 l 8.51}
    shift      {w 15.66 l 15.66}
    decouple   {w 15.66 l 15.66}
    divider    {l 15.3}
    xmnrc      {w 4.11 l 0.9}
    xmnpc      {w 4.11 l 0.9}
    xmntc      {w 4.11 l 0.9}
    xmnc       {w 1.58 l 4.35}
    xmna       {w 0.79 l 4.35}
    xmnd       {w 1.64 l 0.9}
    xmprc      {w 4.165 l 0.5 nf 2}
    xmptp      {w 4 l 0.35 nf 4}
    xmpd       {w 2 l 3}
    xmpn       {w 3.2 l 1 nf 4}
    xmpa       {w 4.67 l 1}
    xra        {l 41.4}
    xrd        {l 29.33}
}

# row bottoms and track pitch
set cmfb_row(n1) 3.0
set cmfb_row(p1) 14.0
set cmfb_row(n2) 25.0
set cmfb_row(p2) 30.0
set cmfb_row(cap) 36.0
set cmfb_pitch 0.65

# rectangle in um, drawn in internal units of 5 nm
proc cmfb_rect {layer x1 y1 x2 y2} {
    box {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %di [expr {round($v * 200.0)}]}]
    paint $layer
}

# straight wire, its ends stopping at the via landing
proc cmfb_path {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    set e 0.13
    if {$y1 == $y2} {
        cmfb_rect $layer [expr {min($x1, $x2) - $e}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $e}] [expr {$y1 + $h}]
    } else {
        cmfb_rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $e}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $e}]
    }
}

# via of level 1 (m1-m2), 2 (m2-m3) or 3 (m3-m4); 12 and 23 stack two
proc cmfb_via {level x y} {
    foreach step [split $level ""] {
        switch $step {
            1 {
                cmfb_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                cmfb_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.185}] [expr {$x + 0.13}] [expr {$y + 0.185}]
                cmfb_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            2 {
                cmfb_rect metal2 [expr {$x - 0.23}] [expr {$y - 0.185}] [expr {$x + 0.23}] [expr {$y + 0.185}]
                cmfb_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                cmfb_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            3 {
                cmfb_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                cmfb_rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
                cmfb_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
}

# place a gencell with its origin at x y (or its lower edge on y), optionally
# flipped left to right
proc cmfb_place {name device params x y {anchor origin} {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    set bbox [lmap v [cellname property [instance list celldef $name] FIXED_BBOX] {expr {$v * 0.005}}]
    select cell $name
    if {$flip} {sideways}
    set dx [expr {round(($x + [lindex $bbox 0]) * 200.0)}]
    set dy [expr {round(($anchor eq "bottom" ? $y : $y + [lindex $bbox 1]) * 200.0)}]
    if {$dx != 0} {move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]i}
    if {$dy != 0} {move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]i}
    select clear
    return $bbox
}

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
    set bbox [cmfb_place $name $model [concat $size {topc 1 botc 0 viagb 100}] $x $ybottom bottom]
    set y [expr {$ybottom - [lindex $bbox 1]}]

    # finger pitch and contact offsets as the kit's generator draws them with
    # only the top gate contact
    set nmos [string match n* $model]
    set pitch [expr {$l + 0.29}]
    set ydiff [expr {$y + ($nmos ? -0.155 : -0.18)}]
    set ypad [expr {$y + $w / 2.0 + ($nmos ? 0.12 : 0.14)}]
    if {$w >= 1.5} {
        set ylow [expr {$ydiff - $w / 4.0}]
        set yhigh [expr {$ydiff + $w / 4.0}]
    } else {
        set ylow $ydiff
        set yhigh $ydiff
    }

    # gate
    set gfirst [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set glast [expr {$x + ($nf - 1) * $pitch / 2.0}]
    cmfb_rect metal1 [expr {$gfirst - 0.1}] [expr {$ypad - 0.115}] [expr {$glast + 0.1}] [expr {$ypad + 0.115}]
    cmfb_rect metal1 [expr {$x - 0.115}] [expr {$ypad - 0.115}] [expr {$x + 0.115}] $ygate
    cmfb_via 1 $x $ygate

    # diffusions
    set left {}
    set right {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($mirror ? -1 : 1) * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            lappend left $xs
            if {$tie} {
                cmfb_rect metal1 [expr {$xs - 0.115}] $ybottom [expr {$xs + 0.115}] $ydiff
            } else {
                cmfb_via 1 $xs $ylow
            }
        } else {
            lappend right $xs
            cmfb_via 1 $xs $yhigh
        }
    }
    if {!$tie} {cmfb_path metal2 0.37 [lindex $left 0] $ylow [lindex $left end] $ylow}
    cmfb_path metal2 0.37 [lindex $right 0] $yhigh [lindex $right end] $yhigh
    set left [lsort -real $left]
    set right [lsort -real $right]
    set cmfb_at($name) [dict create \
        left [list [lindex $left 0] [lindex $left end] $ylow] \
        right [list [lindex $right 0] [lindex $right end] $yhigh]]
}

proc cmfb_pin {net x y {width 1.0}} {
    set h [expr {$width / 2.0}]
    cmfb_rect metal3 [expr {$x - $h}] [expr {$y - 0.5}] [expr {$x + $h}] [expr {$y + 0.5}]
    label $net c metal3
}

proc draw_cmfb {} {
    global cmfb_size cmfb_row cmfb_pitch cmfb_at
    load kaofold_core_cmfb
    edit

    # track heights above each row
    foreach {row top} {n1 9.26 p1 20.21 n2 26.68 p2 31.73} {
        for {set k 0} {$k < 6} {incr k} {
            set track($row,$k) [expr {$top + 0.6 + $k * $cmfb_pitch}]
        }
    }

    # pairs, output-side gates and loads, mirrored about x = 0
    foreach {side sense ref switch load cascode switchp} {
        1 xmbs xmbr xmt1n xmps xmpsr xmt1p
        -1 xmas xmar xmt2n xmpc xmpcr xmt2p
    } {
        cmfb_mos $sense nfet_01v8 $cmfb_size(pair) [expr {$side * 3.35}] $cmfb_row(n1) $track(n1,0)
        cmfb_mos $ref nfet_01v8 $cmfb_size(pair) [expr {$side * 9.15}] $cmfb_row(n1) $track(n1,1)
        cmfb_mos $switch nfet_01v8_lvt $cmfb_size(switch_n) [expr {$side * 15.0}] $cmfb_row(n1) $track(n1,3) 0 [expr {$side < 0}]
        cmfb_mos $load pfet_01v8 $cmfb_size(load) [expr {$side * 3.05}] $cmfb_row(p1) $track(p1,0) 1
        cmfb_mos $cascode pfet_01v8 $cmfb_size(load_casc) [expr {$side * 10.13}] $cmfb_row(p1) $track(p1,1)
        cmfb_mos $switchp pfet_01v8_lvt $cmfb_size(switch_p) [expr {$side * 16.21}] $cmfb_row(p1) $track(p1,2)
    }

    # transmission gates, from the axis out: sense, refresh to vcb, refresh to vcm
    foreach {side names} {1 {xt5 xt13 xt9} -1 {xt6 xt14 xt10}} {
        foreach name $names x {5.8 8.1 10.4} t {0 1 1} {
            cmfb_mos ${name}n nfet_01v8_lvt $cmfb_size(gate_n) [expr {$side * $x}] $cmfb_row(n2) $track(n2,$t) 0 [expr {$side < 0}]
            cmfb_mos ${name}p pfet_01v8_lvt $cmfb_size(gate_p) [expr {$side * $x}] $cmfb_row(p2) $track(p2,$t) 0 [expr {$side < 0}]
        }
    }

    # one n-well for each pmos row
    cmfb_rect nwell -17.8 13.6 17.8 20.6
    cmfb_rect nwell 29.2 13.6 57.2 20.6
    cmfb_rect nwell -11.6 29.6 11.6 32.1

    # capacitors, bottom-plate contacts facing the axis
    cmfb_place xcap cap_mim_m3_1 $cmfb_size(average) 10.0 $cmfb_row(cap) bottom 1
    cmfb_place xcan cap_mim_m3_1 $cmfb_size(average) -10.0 $cmfb_row(cap) bottom 0
    cmfb_place xsap cap_mim_m3_1 $cmfb_size(shift) 26.0 $cmfb_row(cap) bottom 0
    cmfb_place xsan cap_mim_m3_1 $cmfb_size(shift) -26.0 $cmfb_row(cap) bottom 1
    cmfb_place xcvcb cap_mim_m3_1 $cmfb_size(decouple) -30.0 2.5 bottom 1

    # divider, eight segments and a dummy at each end
    set bbox [cmfb_place xr res_high_po_0p35 [concat $cmfb_size(divider) {nx 10 viagb 100}] 41.0 $cmfb_row(cap) bottom]
    set dy [expr {$cmfb_row(cap) - [lindex $bbox 1]}]
    set length [dict get $cmfb_size(divider) l]
    set ptop [expr {$dy + $length / 2.0 + 1.0}]
    set pbottom [expr {$dy - $length / 2.0 - 1.0}]
    for {set k 0} {$k < 10} {incr k} {
        set seg($k) [expr {41.0 + ($k - 4.5) * 0.83}]
    }
    foreach {k y} [list 1 $pbottom 2 $ptop 3 $pbottom 4 $ptop 5 $pbottom 6 $ptop 7 $pbottom 8 $ptop] {
        cmfb_path metal1 0.25 $seg($k) $y $seg([expr {$k + 1}]) $y
    }
    foreach k {0 9} {
        cmfb_path metal1 0.25 $seg($k) $ptop $seg($k) $cmfb_row(cap)
    }

    # supply rails along the guard rings and trunks at the right
    set vdd1 59.0
    set vdd2 63.5
    set vss 68.0
    set ytop 56.5
    foreach {row net} {n1 vss p1 vdd n2 vss p2 vdd} {
        if {$net eq "vss"} {
            cmfb_path metal1 0.3 -20.6 $cmfb_row($row) [expr {$row eq "n1" ? 75.0 : $vss}] $cmfb_row($row)
            cmfb_via 12 $vss $cmfb_row($row)
        } else {
            cmfb_path metal1 0.3 -17.6 $cmfb_row($row) $vdd2 $cmfb_row($row)
            cmfb_via 12 $vdd1 $cmfb_row($row)
            cmfb_via 12 $vdd2 $cmfb_row($row)
        }
    }
    cmfb_path metal1 0.3 36.6 $cmfb_row(cap) $vss $cmfb_row(cap)
    cmfb_via 12 $vss $cmfb_row(cap)
    cmfb_via 1 $seg(1) [expr {$ptop + 0.6}]
    cmfb_path metal2 0.37 $seg(1) [expr {$ptop + 0.6}] $vdd2 [expr {$ptop + 0.6}]
    cmfb_via 2 $vdd1 [expr {$ptop + 0.6}]
    cmfb_via 2 $vdd2 [expr {$ptop + 0.6}]
    cmfb_rect metal3 [expr {$vdd1 - 0.5}] 0 [expr {$vdd1 + 0.5}] $ytop
    cmfb_rect metal3 [expr {$vdd2 - 0.5}] 0 [expr {$vdd2 + 0.5}] $ytop
    cmfb_rect metal3 [expr {$vss - 0.5}] 0 [expr {$vss + 0.5}] $ytop
    cmfb_rect metal3 -21.24 2.5 -20.2 18.0
    cmfb_via 12 -20.6 $cmfb_row(n1)
    cmfb_rect metal3 -32.0 0 -28.0 2.6
    cmfb_pin vss -30.0 0.5 4.0
    cmfb_pin vss $vss 0.5 4.0
    cmfb_pin vdd $vdd1 0.5 4.0
    cmfb_pin vdd $vdd2 0.5 4.0

    # sense node
    set ysa [lindex [dict get $cmfb_at(xt5n) left] 2]
    set ysb [lindex [dict get $cmfb_at(xt5p) left] 2]
    set yavg [expr {$cmfb_row(cap) + [dict get $cmfb_size(average) w] / 2.0 + 0.2}]
    cmfb_path metal2 0.37 -3.35 $track(n1,0) 3.35 $track(n1,0)
    cmfb_path metal2 0.37 -5.58 $ysa 5.58 $ysa
    cmfb_path metal2 0.37 -5.48 $ysb 5.48 $ysb
    foreach y [list $track(n1,0) $ysa $ysb] {cmfb_via 2 0 $y}
    cmfb_path metal3 0.3 0 $track(n1,0) 0 57.5
    cmfb_via 3 0 $yavg
    cmfb_path metal4 0.4 -5.075 $yavg 5.075 $yavg
    cmfb_pin sa 0 57.5

    # sense and cmo branches
    set ydrain [lindex [dict get $cmfb_at(xmbs) right] 2]
    set ysource [lindex [dict get $cmfb_at(xmbs) left] 2]
    set ycasc [lindex [dict get $cmfb_at(xmpsr) right] 2]
    set ycascs [lindex [dict get $cmfb_at(xmpsr) left] 2]
    set yload [lindex [dict get $cmfb_at(xmps) right] 2]
    cmfb_path metal2 0.37 -4.14 $ydrain 6.0 $ydrain
    cmfb_via 2 6.0 $ydrain
    cmfb_path metal3 0.4 6.0 $ydrain 6.0 $track(p1,0)
    cmfb_path metal2 0.37 6.0 $ycasc 8.21 $ycasc
    cmfb_via 2 6.0 $ycasc
    cmfb_path metal2 0.37 3.05 $track(p1,0) 6.0 $track(p1,0)
    cmfb_via 2 6.0 $track(p1,0)
    foreach side {1 -1} {
        cmfb_path metal2 0.37 [expr {$side * 3.37}] $yload [expr {$side * 5.2}] $yload
        cmfb_via 2 [expr {$side * 5.2}] $yload
        cmfb_path metal3 0.4 [expr {$side * 5.2}] $yload [expr {$side * 5.2}] $ycascs
        cmfb_via 2 [expr {$side * 5.2}] $ycascs
        cmfb_path metal2 0.37 [expr {$side * 5.2}] $ycascs [expr {$side * 7.57}] $ycascs
        cmfb_via 2 [expr {$side * 9.15}] $ydrain
        cmfb_path metal3 0.4 [expr {$side * 9.15}] $ydrain [expr {$side * 9.15}] $track(n1,2)
        cmfb_via 2 [expr {$side * 9.15}] $track(n1,2)
    }
    cmfb_path metal2 0.37 -9.15 $track(n1,2) 9.15 $track(n1,2)
    cmfb_path metal3 0.4 -9.15 $track(n1,2) -9.15 $track(p1,0)
    cmfb_via 2 -9.15 $ycasc
    cmfb_path metal2 0.37 -3.05 $track(p1,0) -9.15 $track(p1,0)
    cmfb_via 2 -9.15 $track(p1,0)

    # pair sources
    foreach {side net} {1 cb -1 ca} {
        cmfb_path metal2 0.37 [expr {$side * 1.77}] $ysource [expr {$side * 10.73}] $ysource
        cmfb_via 2 [expr {$side * 6.0}] $ysource
        cmfb_path metal3 0.4 [expr {$side * 6.0}] $ysource [expr {$side * 6.0}] 0.5
        cmfb_pin $net [expr {$side * 6.0}] 0.5
    }

    # vcb to the reference gates, the refresh gates and the decoupling capacitor
    set ynb [lindex [dict get $cmfb_at(xt13n) right] 2]
    set ypb [lindex [dict get $cmfb_at(xt13p) right] 2]
    cmfb_path metal2 0.37 -16.5 $track(n1,1) 12.0 $track(n1,1)
    foreach side {1 -1} {
        cmfb_via 2 [expr {$side * 12.0}] $track(n1,1)
        cmfb_path metal3 0.4 [expr {$side * 12.0}] $track(n1,1) [expr {$side * 12.0}] $track(p1,3)
        cmfb_via 2 [expr {$side * 12.0}] $track(p1,3)
        cmfb_path metal2 0.37 [expr {$side * 12.0}] $track(p1,3) [expr {$side * 8.82}] $track(p1,3)
        cmfb_via 2 [expr {$side * 8.82}] $track(p1,3)
        cmfb_path metal3 0.4 [expr {$side * 8.82}] $track(p1,3) [expr {$side * 8.82}] $ypb
        cmfb_path metal2 0.37 [expr {$side * 8.32}] $ynb [expr {$side * 8.82}] $ynb
        cmfb_path metal2 0.37 [expr {$side * 8.42}] $ypb [expr {$side * 8.82}] $ypb
        cmfb_via 2 [expr {$side * 8.82}] $ynb
        cmfb_via 2 [expr {$side * 8.82}] $ypb
    }
    cmfb_via 23 -16.5 $track(n1,1)
    cmfb_path metal4 0.4 -16.5 $track(n1,1) -22.0 $track(n1,1)

    # outputs and output-side gates
    set yswl [lindex [dict get $cmfb_at(xmt1n) left] 2]
    set yswh [lindex [dict get $cmfb_at(xmt1n) right] 2]
    set ypl [lindex [dict get $cmfb_at(xmt1p) left] 2]
    set yph [lindex [dict get $cmfb_at(xmt1p) right] 2]
    set yshift [expr {$cmfb_row(cap) - 1.5}]
    foreach {side out shifted} {1 outp oap -1 outn oan} {
        set xo [expr {$side * 13.6}]
        set xa [expr {$side * 18.6}]
        cmfb_path metal2 0.37 [expr {$side * 14.78}] $yswl $xo $yswl
        cmfb_path metal2 0.37 [expr {$side * 15.57}] $ypl $xo $ypl
        cmfb_via 2 $xo $yswl
        cmfb_via 2 $xo $ypl
        cmfb_path metal3 0.4 $xo 0.5 $xo $yshift
        cmfb_via 3 $xo $yshift
        cmfb_path metal4 0.4 $xo $yshift $xo [expr {$cmfb_row(cap) + 1.2}]
        cmfb_pin $out $xo 0.5
        cmfb_path metal2 0.37 [expr {$side * 15.22}] $yswh $xa $yswh
        cmfb_path metal2 0.37 [expr {$side * 16.21}] $yph $xa $yph
        cmfb_path metal2 0.37 [expr {$side * 10.62}] $ysa $xa $ysa
        cmfb_path metal2 0.37 [expr {$side * 10.72}] $ysb $xa $ysb
        foreach y [list $yswh $yph $ysa $ysb] {cmfb_via 2 $xa $y}
        cmfb_path metal3 0.4 $xa $yswh $xa $yshift
        cmfb_via 3 $xa $yshift
        cmfb_path metal4 0.4 $xa $yshift $xa [expr {$cmfb_row(cap) + 1.2}]
    }

    # level-shift bottom plates
    foreach side {1 -1} {
        set xs [expr {$side * 7.0}]
        cmfb_path metal2 0.37 [expr {$side * 6.02}] $ysa [expr {$side * 7.88}] $ysa
        cmfb_path metal2 0.37 [expr {$side * 6.12}] $ysb [expr {$side * 7.78}] $ysb
        cmfb_via 2 $xs $ysa
        cmfb_via 2 $xs $ysb
        cmfb_path metal3 0.4 $xs $ysa $xs $track(p2,2)
        cmfb_via 2 $xs $track(p2,2)
        cmfb_path metal2 0.37 $xs $track(p2,2) [expr {$side * 20.5}] $track(p2,2)
        cmfb_via 2 [expr {$side * 20.5}] $track(p2,2)
        cmfb_path metal3 0.4 [expr {$side * 20.5}] $track(p2,2) [expr {$side * 20.5}] [expr {$cmfb_row(cap) + 0.8}]
    }

    # vcm from the divider to the refresh gates
    foreach side {1 -1} {
        set xv [expr {$side * 9.68}]
        cmfb_path metal2 0.37 [expr {$side * 10.18}] $ysa $xv $ysa
        cmfb_path metal2 0.37 [expr {$side * 10.08}] $ysb $xv $ysb
        cmfb_via 2 $xv $ysa
        cmfb_via 2 $xv $ysb
        cmfb_path metal3 0.4 $xv $ysa $xv $track(p2,3)
        cmfb_via 2 $xv $track(p2,3)
    }
    cmfb_path metal2 0.37 -9.68 $track(p2,3) 39.0 $track(p2,3)
    cmfb_via 2 39.0 $track(p2,3)
    cmfb_path metal3 0.4 39.0 $track(p2,3) 39.0 57.5
    cmfb_via 1 41.0 $ptop
    cmfb_path metal2 0.37 41.0 $ptop 39.0 $ptop
    cmfb_via 2 39.0 $ptop
    cmfb_pin vcm 39.0 57.5

    # vicm from the divider to the load cascodes
    set xi 43.5
    cmfb_via 12 $xi $pbottom
    cmfb_path metal3 0.4 $xi $track(p1,1) $xi 57.5
    cmfb_path metal2 0.37 -10.13 $track(p1,1) $xi $track(p1,1)
    cmfb_via 2 $xi $track(p1,1)
    cmfb_pin vicm $xi 57.5

    # clocks
    cmfb_path metal2 0.37 -15.0 $track(n1,3) 15.0 $track(n1,3)
    cmfb_path metal2 0.37 -16.21 $track(p1,2) 16.21 $track(p1,2)
    cmfb_path metal2 0.37 -5.8 $track(n2,0) 5.8 $track(n2,0)
    cmfb_path metal2 0.37 -10.4 $track(n2,1) 10.4 $track(n2,1)
    cmfb_path metal2 0.37 -5.8 $track(p2,0) 5.8 $track(p2,0)
    cmfb_path metal2 0.37 -10.4 $track(p2,1) 10.4 $track(p2,1)
    foreach {net x ylist yjog xpin} [list \
        p1 -2.0 [list $track(n1,3) $track(n2,0)] 46.4 -5.0 \
        p1b 2.0 [list $track(p1,2) $track(p2,0)] 46.4 5.0 \
        p2 -3.0 [list $track(n2,1)] 47.1 -9.0 \
        p2b 3.0 [list $track(p2,1)] 47.1 9.0 \
        cmo -4.0 [list $track(n1,2)] 47.8 -13.0] {
        foreach y $ylist {cmfb_via 2 $x $y}
        cmfb_path metal3 0.4 $x [lindex $ylist 0] $x $yjog
        cmfb_via 2 $x $yjog
        cmfb_path metal2 0.37 $x $yjog $xpin $yjog
        cmfb_via 2 $xpin $yjog
        cmfb_path metal3 0.4 $xpin $yjog $xpin 57.5
        cmfb_pin $net $xpin 57.5
    }

    set vcb $track(n1,1)
    set ibias $track(n1,4)
    set vcn $track(n1,5)
    set vcp $track(p1,0)
    set vicm $track(p1,1)
    set start $track(p1,3)

    # bias nmos row
    foreach {name x ygate tie} [list xmnrc 21.5 $vcn 0 xmnpc 30.5 $vcn 0 xmntc 36.5 $vcn 0 \
        xmnc 42.5 $ibias 1 xmna 49.0 $ibias 1 xmnd 54.0 $vcb 0] {
        cmfb_mos $name nfet_01v8 $cmfb_size($name) $x $cmfb_row(n1) $ygate $tie
    }

    # bias pmos row
    foreach {name x ygate tie} [list xmprc 31.0 $vcp 0 xmptp 37.5 $vicm 0 xmpd 43.5 $vcp 1 \
        xmpn 50.5 $start 1 xmpa 55.5 $start 1] {
        cmfb_mos $name pfet_01v8 $cmfb_size($name) $x $cmfb_row(p1) $ygate $tie
    }

    # resistors, bottom ends on the vss rail
    set bra [cmfb_place xra res_high_po_0p35 [concat $cmfb_size(xra) {viagb 100}] 71.0 $cmfb_row(n1) bottom]
    set brd [cmfb_place xrd res_high_po_0p35 [concat $cmfb_size(xrd) {nx 2 viagb 100}] 74.0 $cmfb_row(n1) bottom]
    set la [dict get $cmfb_size(xra) l]
    set ld [dict get $cmfb_size(xrd) l]
    set ya [expr {$cmfb_row(n1) - [lindex $bra 1]}]
    set yd [expr {$cmfb_row(n1) - [lindex $brd 1]}]
    set ralow [expr {$ya - $la / 2.0 - 1.0}]
    set rahigh [expr {$ya + $la / 2.0 + 1.0}]

    # nmos drains and sources to their pins
    foreach {name side net xpin} {
        xmnrc left ra 20.0 xmnrc right ibias 23.0 xmnpc left rb 29.0 xmnpc right vbp 32.0
        xmntc left rt 35.0 xmntc right vbt 38.0
    } {
        lassign [dict get $cmfb_at($name) $side] x1 x2 y
        cmfb_path metal2 0.37 $x1 $y $xpin $y
        cmfb_via 2 $xpin $y
        cmfb_path metal3 0.4 $xpin $y $xpin 0.5
        cmfb_pin $net $xpin 0.5
    }

    # pmos drains and sources to their pins
    lassign [dict get $cmfb_at(xmprc) left] x1 x2 ypa
    cmfb_path metal2 0.37 26.0 $ypa $x2 $ypa
    cmfb_via 2 26.0 $ypa
    cmfb_path metal3 0.4 26.0 $ypa 26.0 0.5
    cmfb_pin pa 26.0 0.5
    lassign [dict get $cmfb_at(xmprc) right] x1 x2 ybp
    cmfb_path metal2 0.37 $x1 $ybp 32.0 $ybp
    cmfb_via 2 32.0 $ybp
    cmfb_path metal3 0.4 32.0 $ybp 32.0 0.5
    lassign [dict get $cmfb_at(xmptp) left] x1 x2 ypt
    cmfb_path metal2 0.37 $x1 $ypt 41.0 $ypt
    cmfb_via 2 41.0 $ypt
    cmfb_path metal3 0.4 41.0 $ypt 41.0 0.5
    cmfb_pin pt 41.0 0.5
    lassign [dict get $cmfb_at(xmptp) right] x1 x2 ybt
    cmfb_via 2 38.0 $ybt
    cmfb_path metal3 0.4 38.0 $ybt 38.0 0.5

    # ibias to the start-up and pmos cascode mirrors
    cmfb_path metal3 0.4 23.0 0.5 23.0 $ibias
    cmfb_via 2 23.0 $ibias
    cmfb_path metal2 0.37 23.0 $ibias 49.0 $ibias

    # vcn to the nmos cascode gates, the start-up pmos and xra
    lassign [dict get $cmfb_at(xmpn) right] x1 x2 ycn
    cmfb_path metal2 0.37 44.0 $ycn $x2 $ycn
    cmfb_via 2 44.0 $ycn
    cmfb_path metal3 0.4 44.0 0.5 44.0 $ycn
    cmfb_via 2 44.0 $vcn
    cmfb_path metal2 0.37 21.5 $vcn 71.0 $vcn
    cmfb_via 2 71.0 $vcn
    cmfb_path metal3 0.4 71.0 $vcn 71.0 $ralow
    cmfb_via 21 71.0 $ralow
    cmfb_pin vcn 44.0 0.5

    # vcp
    lassign [dict get $cmfb_at(xmnc) right] x1 x2 ycp
    cmfb_path metal2 0.37 $x1 $ycp 47.0 $ycp
    cmfb_via 2 47.0 $ycp
    lassign [dict get $cmfb_at(xmpd) right] x1 x2 ycp
    cmfb_path metal2 0.37 $x1 $ycp 47.0 $ycp
    cmfb_via 2 47.0 $ycp
    cmfb_path metal2 0.37 31.0 $vcp 47.0 $vcp
    cmfb_via 2 47.0 $vcp
    cmfb_path metal3 0.4 47.0 0.5 47.0 $vcp
    cmfb_pin vcp 47.0 0.5

    # start-up node
    lassign [dict get $cmfb_at(xmna) right] x1 x2 yst
    cmfb_path metal2 0.37 $x1 $yst 52.3 $yst
    cmfb_via 2 52.3 $yst
    cmfb_path metal3 0.4 52.3 $yst 52.3 $start
    cmfb_via 2 52.3 $start
    lassign [dict get $cmfb_at(xmpa) right] x1 x2 ypd
    cmfb_via 2 $x1 $ypd
    cmfb_path metal3 0.4 $x1 $ypd $x1 $start
    cmfb_via 2 $x1 $start
    cmfb_path metal2 0.37 50.5 $start $x1 $start

    # vcb from xmnd to xra
    lassign [dict get $cmfb_at(xmnd) right] x1 x2 ycb
    cmfb_via 2 $x1 $ycb
    cmfb_path metal3 0.4 $x1 $ycb $x1 $rahigh
    cmfb_via 2 $x1 $vcb
    cmfb_path metal2 0.37 12.0 $vcb $x1 $vcb
    cmfb_via 2 $x1 $rahigh
    cmfb_path metal2 0.37 $x1 $rahigh 71.0 $rahigh
    cmfb_via 1 71.0 $rahigh

    # xmnd source through xrd1 and xrd2 to vss
    lassign [dict get $cmfb_at(xmnd) left] x1 x2 yrd
    set rd1 [expr {74.0 - 0.415}]
    set rd2 [expr {74.0 + 0.415}]
    cmfb_path metal2 0.37 $x1 $yrd $rd1 $yrd
    cmfb_via 1 $rd1 $yrd
    set rdhigh [expr {$yd + $ld / 2.0 + 1.0}]
    cmfb_path metal1 0.25 $rd1 $rdhigh $rd2 $rdhigh
    cmfb_path metal1 0.25 $rd2 [expr {$yd - $ld / 2.0 - 1.0}] $rd2 $cmfb_row(n1)
    return
}
