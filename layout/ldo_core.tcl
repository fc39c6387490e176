# ----------------------------------------------------------------------------
# ldo_core.tcl   drawn core of the AP stage, replica and EAs
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Constants (um)
# ----------------------------------------------------------------------------

set OUT         build/layout/ldo_core.gds
set MPA_FINGERS 170       ;# 2 um fingers of MPA, an even number
set MPA_ROWS    3         ;# rows of MPA, the top one split around MPR
set STRAP       0.40      ;# m2 strap over a device body, at most
set BUS         0.36      ;# m2 gate bus over the poly contacts
set RAIL        0.36      ;# m2 rail over the bottom side of a guard ring
set WIRE        0.40      ;# m3 and m4 signal width
set POWER       1.00      ;# m3 and m4 supply width
set OVERHANG    1.20      ;# m2 pin of a single finger beyond its ring
set SPACE       {m2 0.14 m3 0.30 m4 0.30}
set SUPPLY      {vin vss vout}      ;# nets drawn at the supply width

set EA_PITCH    52.0      ;# between the left edges of the two EAs
set BUS_Y       -0.4      ;# top of the m4 bus under the EAs
set CAP_Y       25.0      ;# C_B above the EAs
set CAP_GAP     2.0       ;# between MIM units
set AP_GAP      6.0       ;# from the EAs to the first column
set BAND_GAP    1.0       ;# between a column and its band
set WELL_GAP    2.0       ;# between guard rings of unlike wells
set CAP_ROW     7.0       ;# AP capacitors above the highest column
set CAP_DROP    2.0       ;# plate risers end this far under their row
set CD_GAP      5.0       ;# from C_B to the damping capacitor above it

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# Every m2, m3 and m4 shape carries its net, and a shape that comes within
# the spacing rule of another net stops the script, so a short is found here
# rather than in LVS.

snap internal
proc u {value} { return [expr {round($value / 0.005)}] }
proc um {units} { return [expr {$units * 0.005}] }

array set SHAPES {m2 {} m3 {} m4 {}}

# a shape of a net, checked against those of other nets, not painted
proc claim {layer net a1 b1 a2 b2} {
    global SHAPES SPACE
    set s [expr {[dict get $SPACE $layer] - 0.001}]
    foreach shape $SHAPES($layer) {
        lassign $shape other c1 d1 c2 d2
        if {$other ne $net && $a1 < $c2 + $s && $c1 < $a2 + $s && $b1 < $d2 + $s && $d1 < $b2 + $s} {
            error "$layer of $net at [format {%.2f %.2f %.2f %.2f} $a1 $b1 $a2 $b2] meets $other"
        }
    }
    lappend SHAPES($layer) [list $net $a1 $b1 $a2 $b2]
}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    global SPACE
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {$net ne "" && [dict exists $SPACE $layer]} { claim $layer $net {*}$box }
    box values {*}[lmap v $box {u $v}]
    paint $layer
}

proc hwire {layer net y x1 x2 {width 0.40}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}] $net
}

# the same without the ends grown, for rows that stop at a guard ring
proc hbar {layer net y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] $net
}

proc vwire {layer net x y1 y2 {width 0.40}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}] $net
}

# Cut area of at least the minimum size, and the metals grown by {dx dy}
# beyond it, which meets the larger enclosure on one pair of sides. Magic
# fills a larger area with an array of cuts.
proc via {kind net x y {w 0} {h 0}} {
    set size [dict get {v1 0.26 v2 0.28 v3 0.32} $kind]
    set cut  [dict get {v1 via1 v2 via2 v3 via3} $kind]
    set grow [dict get {
        v1 {m1 {0.05 0}    m2 {0.05 0}}
        v2 {m2 {0.05 0}    m3 {0.05 0.025}}
        v3 {m3 {0.05 0}    m4 {0.005 0.005}}
    } $kind]
    set hw [expr {max($w, $size) / 2.0}]
    set hh [expr {max($h, $size) / 2.0}]
    dict for {metal d} $grow {
        lassign $d dx dy
        rect $metal [expr {$x - $hw - $dx}] [expr {$y - $hh - $dy}] [expr {$x + $hw + $dx}] [expr {$y + $hh + $dy}] $net
    }
    rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc label_at {net layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
}

# bounding box of one layer within the edit cell, in um
proc extent {layer {area {-1e4 -1e4 1e4 1e4}}} {
    box values {*}[lmap v $area {u $v}]
    select clear
    select area $layer
    set found [lmap v [select bbox] {um $v}]
    select clear
    return $found
}

# ----------------------------------------------------------------------------
# Kit generators
# ----------------------------------------------------------------------------

array set CELL {}

proc generate {model params} {
    global CELL
    set key "$model $params"
    if {![info exists CELL($key)]} {
        set name ldo_core_d[array size CELL]
        cellname create $name
        pushstack $name
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
        popstack
        set CELL($key) $name
    }
    return $CELL($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------
# gates holds the net of every finger and strips the net of every diffusion
# strip, from the left. A finger whose gate and both strips share a net is a
# dummy. The guard ring is the body, and (x, y) its lower left corner. Gate
# buses, straps and the rail are m2 pins DEV(name,net) = {{y x1 x2} ...}.

array set DEV {}

# Devices whose odd strips carry metal only over their upper quarter and
# even strips only over their lower quarter, with the odd net's strap on
# top. N1 is the odd net of all three, and its metal then runs beside no
# source metal, which took a third off the wiring capacitance of MP.
set APART {mp mk mn1}

proc mos {name model w l gates strips body x y} {
    global DEV STRAP BUS RAIL OVERHANG
    set nf [llength $gates]
    set dummy {}
    set inputs {}
    for {set j 0} {$j < $nf} {incr j} {
        set g [lindex $gates $j]
        set is [expr {$g eq [lindex $strips $j] && $g eq [lindex $strips $j+1]}]
        lappend dummy $is
        if {!$is && $g ni $inputs} { lappend inputs $g }
    }
    set botc [expr {[llength $inputs] > 1}]
    set apart [expr {$name in $::APART}]
    set cover [expr {$apart ? {viasrc -25 viadrn +25} : {}}]
    set cell [generate $model [list w $w l $l nf $nf guard 1 topc 1 botc $botc \
        min_allc 0 min_effl 0.25 viagb 100 {*}$cover]]

    # strips of the body go down to the ring, unless bottom contacts are in the way
    set straps {}
    foreach net $strips {
        if {($net ne $body || $botc) && $net ni $straps} { lappend straps $net }
    }
    if {$apart} {
        set odd [lindex $strips 1]
        set straps [concat [lsearch -all -inline $straps $odd] [lsearch -all -inline -not $straps $odd]]
    }
    set split [expr {$nf == 1 && [llength $straps] == 2 && $w < 0.9}]

    # geometry in the cell's own frame, moved so that the ring starts at (x, y)
    set p [string index $model 14]
    pushstack $cell
    set sd   [extent ${p}diffc]
    set ring [extent [expr {$p eq "p" ? "nsubdiffcont" : "psubdiffcont"}]]
    set top  [extent polycont [list -1e4 [lindex $sd 3] 1e4 1e4]]
    set bot  [expr {$botc ? [extent polycont [list -1e4 -1e4 1e4 [lindex $sd 1]]] : {}}]
    popstack
    set left [expr {$split && [lindex $strips 0] ne $body ? $OVERHANG : 0}]
    set ox [expr {$x + $left - [lindex $ring 0] + 0.03}]
    set oy [expr {$y - [lindex $ring 1] + 0.03}]
    place $cell $ox $oy
    lassign $sd sx1 sy1 sx2 sy2
    set pitch [expr {($sx2 - $sx1 - 0.17) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$ox + $sx1 + 0.085 + $i * $pitch}] }
    set rx1 [expr {$ox + [lindex $ring 0] - 0.03}]
    set rx2 [expr {$ox + [lindex $ring 2] + 0.03}]
    set ry1 [expr {$oy + [lindex $ring 1] - 0.03}]
    set ry2 [expr {$oy + [lindex $ring 3] + 0.03}]
    set cy1 [expr {$oy + $sy1}]
    set cy2 [expr {$oy + $sy2}]
    set DEV($name,strips) $xs

    # dummies, tied through their outer strip
    set ty [expr {$oy + ([lindex $top 1] + [lindex $top 3]) / 2.0}]
    for {set j 0} {$j < $nf} {incr j} {
        if {![lindex $dummy $j]} continue
        set xo [lindex $xs [expr {$j == 0 ? 0 : $j + 1}]]
        set xc [expr {([lindex $xs $j] + [lindex $xs $j+1]) / 2.0}]
        rect m1 [expr {$xo - 0.115}] [expr {$cy2 - 0.3}] [expr {$xo + 0.115}] [expr {$ty + 0.115}]
        rect m1 $xo [expr {$ty - 0.115}] $xc [expr {$ty + 0.115}]
    }

    # gate buses, top and bottom
    set rows [list $ty]
    if {$botc} { lappend rows [expr {$oy + ([lindex $bot 1] + [lindex $bot 3]) / 2.0}] }
    foreach net $inputs gy $rows {
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $gates $j] eq $net && ![lindex $dummy $j]} {
                via v1 $net [expr {([lindex $xs $j] + [lindex $xs $j+1]) / 2.0}] $gy
            }
        }
        hbar m2 $net $gy $rx1 $rx2 $BUS
        lappend DEV($name,$net) [list $gy $rx1 $rx2 $BUS]
    }

    # body strips
    set taps {}
    foreach net $strips xv $xs {
        if {$net eq $body && !$botc} {
            rect m1 [expr {$xv - 0.115}] [expr {$ry1 + 0.1}] [expr {$xv + 0.115}] [expr {$cy1 + 0.05}]
            lappend taps $xv
        }
    }

    # straps, stacked over the body, or a single narrow finger sending its
    # two nets out to opposite sides
    set k [llength $straps]
    set room [expr {$cy2 - $cy1 - 0.1}]
    if {$k == 1 && $apart} {
        set height $STRAP
        set ys [list [expr {$cy2 - 0.05 - 0.125 * ($cy2 - $cy1)}]]
    } elseif {$k == 1 || $split} {
        set height [expr {min($k == 1 ? 1.2 : $STRAP, $room)}]
        set ys [lrepeat $k [expr {($cy1 + $cy2) / 2.0}]]
    } elseif {$k > 1} {
        set height [expr {min($STRAP, ($room - ($k - 1) * 0.16) / $k)}]
        if {$height < 0.28} { error "$name: no room for $k straps" }
        set step [expr {($room - $height) / ($k - 1)}]
        set ys {}
        for {set n 0} {$n < $k} {incr n} { lappend ys [expr {$cy2 - 0.05 - $height / 2.0 - $n * $step}] }
    }
    foreach net $straps sy [lrange $ys 0 $k-1] {
        if {$split} {
            # m1 out over the side of the ring, which is only li there
            set xv [lindex $xs [expr {[lindex $strips 0] eq $net ? 0 : 1}]]
            set x1 [expr {$xv < ($rx1 + $rx2) / 2.0 ? $rx1 - $OVERHANG : $rx2 + 0.2}]
            set x2 [expr {$x1 + $OVERHANG - 0.2}]
            set xe [expr {$xv < ($rx1 + $rx2) / 2.0 ? $x1 + 0.2 : $x2 - 0.2}]
            rect m1 $xv [expr {$sy - 0.115}] $xe [expr {$sy + 0.115}]
            via v1 $net $xe $sy
        } else {
            set x1 $rx1
            set x2 $rx2
            foreach n $strips xv $xs { if {$n eq $net} { via v1 $net $xv $sy } }
        }
        hbar m2 $net $sy $x1 $x2 $height
        lappend DEV($name,$net) [list $sy $x1 $x2 $height [expr {$split && $x2 < $rx1}]]
    }

    # rail over the bottom side of the ring
    set yr [expr {$ry1 + 0.115}]
    if {$taps eq {}} {
        for {set xv [expr {$rx1 + 0.4}]} {$xv < $rx2 - 0.3} {set xv [expr {$xv + 1.0}]} { lappend taps $xv }
    }
    foreach xv $taps { via v1 $body $xv $yr }
    hbar m2 $body $yr $rx1 $rx2 $RAIL
    lappend DEV($name,$body) [list $yr $rx1 $rx2 $RAIL]

    set right [expr {$split && [lindex $strips end] ne $body ? $OVERHANG : 0}]
    set DEV($name,box) [list [expr {$rx1 - $left}] $ry1 [expr {$rx2 + $right}] $ry2]
    set DEV($name,nets) [lsort -unique [concat $inputs $straps $body]]
    set DEV($name,well) [expr {$p eq "p" ? $body : "psub"}]
    return $DEV($name,box)
}

# a transistor of nf equal fingers, sources outermost
proc fet {name type w l nf gate d s body x y} {
    set model sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8 plvt pfet_01v8_lvt} $type]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 ? $d : $s}] }
    return [mos $name $model $w $l [lrepeat $nf $gate] $strips $body $x $y]
}

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# n equal segments of res_high_po joined in series by m1 at alternate ends,
# n odd, so that end a is the bottom of the first segment and end b the top
# of the last. The guard ring is vss.

proc res {name w l n a b x y} {
    global DEV RAIL
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set cell [generate $model [list l [format %.3f [expr {double($l) / $n}]] nx $n guard 1 viagb 100]]
    pushstack $cell
    set heads [extent xpolycontact]
    set upper [extent xpolycontact {-1e4 0 1e4 1e4}]
    set lower [extent xpolycontact {-1e4 -1e4 1e4 0}]
    set ring  [extent psubdiffcont]
    popstack
    set ox [expr {$x - [lindex $ring 0] + 0.03}]
    set oy [expr {$y - [lindex $ring 1] + 0.03}]
    place $cell $ox $oy
    set pitch [expr {$n > 1 ? ([lindex $heads 2] - [lindex $heads 0] - $w) / ($n - 1) : 0}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$ox + [lindex $heads 0] + $w / 2.0 + $i * $pitch}] }
    set yt [expr {$oy + ([lindex $upper 1] + [lindex $upper 3]) / 2.0}]
    set yb [expr {$oy + ([lindex $lower 1] + [lindex $lower 3]) / 2.0}]
    set rx1 [expr {$ox + [lindex $ring 0] - 0.03}]
    set rx2 [expr {$ox + [lindex $ring 2] + 0.03}]
    set ry1 [expr {$oy + [lindex $ring 1] - 0.03}]
    set ry2 [expr {$oy + [lindex $ring 3] + 0.03}]
    set half [expr {min($w, 0.35) / 2.0 - 0.05}]

    for {set i 0} {$i < $n - 1} {incr i} {
        set yj [expr {$i % 2 ? $yb : $yt}]
        rect m1 [expr {[lindex $xs $i] - $half}] [expr {$yj - 0.2}] [expr {[lindex $xs $i+1] + $half}] [expr {$yj + 0.2}]
    }
    foreach net [list $a $b] xv [list [lindex $xs 0] [lindex $xs end]] yv [list $yb $yt] {
        via v1 $net $xv $yv
        hbar m2 $net $yv $rx1 $rx2 $RAIL
        lappend DEV($name,$net) [list $yv $rx1 $rx2 $RAIL]
    }

    set yr [expr {$ry1 + 0.115}]
    for {set xv [expr {$rx1 + 0.4}]} {$xv < $rx2 - 0.3} {set xv [expr {$xv + 1.0}]} { via v1 vss $xv $yr }
    hbar m2 vss $yr $rx1 $rx2 $RAIL
    lappend DEV($name,vss) [list $yr $rx1 $rx2 $RAIL]
    set DEV($name,box) [list $rx1 $ry1 $rx2 $ry2]
    set DEV($name,nets) [lsort -unique [list $a $b vss]]
    set DEV($name,well) psub
    return $DEV($name,box)
}

# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
# The top plate is m4 and the bottom plate m3. The kit generator also brings
# the bottom plate up to an m4 strip at its right side, or its left once
# mirrored, so nothing else of m4 may cross that side.

proc mim {name w l top bottom x y {mirror 0}} {
    global DEV
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    pushstack $cell
    set plate [extent mimcapcontact]
    set outer [extent m3]
    popstack
    set x0 [expr {$mirror ? $x + [lindex $outer 2] : $x - [lindex $outer 0]}]
    set y0 [expr {$y - [lindex $outer 1]}]
    place $cell $x0 $y0 [expr {$mirror ? "h" : 0}]
    set sign [expr {$mirror ? -1 : 1}]
    lassign [lsort -real [list [expr {$x0 + $sign * [lindex $plate 0]}] [expr {$x0 + $sign * [lindex $plate 2]}]]] px1 px2
    lassign [lsort -real [list [expr {$x0 + $sign * [lindex $outer 0]}] [expr {$x0 + $sign * [lindex $outer 2]}]]] ox1 ox2
    set py1 [expr {$y0 + [lindex $plate 1]}]
    set py2 [expr {$y0 + [lindex $plate 3]}]
    set oy1 [expr {$y0 + [lindex $outer 1]}]
    set oy2 [expr {$y0 + [lindex $outer 3]}]
    claim m3 $bottom $ox1 $oy1 $ox2 $oy2
    claim m4 $top $px1 $py1 $px2 $py2
    if {$mirror} {
        claim m4 $bottom $ox1 $oy1 [expr {$ox1 + 0.5}] $oy2
    } else {
        claim m4 $bottom [expr {$ox2 - 0.5}] $oy1 $ox2 $oy2
    }
    set DEV($name,plate) [list $px1 $py1 $px2 $py2]
    set DEV($name,strip) [list [expr {$mirror ? $ox1 + 0.25 : $ox2 - 0.25}] [expr {$oy1 + 0.5}]]
    set DEV($name,box) [list $ox1 $oy1 $ox2 $oy2]
    return $DEV($name,box)
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# pin: the m2 rows of a net on a device that reach x. riser: an m3 line at x
# through those rows. tap: a pin carried on m2 to x, where a spine of the net
# runs, which spine draws once every tap and link is known. link: an m4 line
# that joins spines at y.

proc pin {name net x} {
    global DEV
    if {![info exists DEV($name,$net)]} { error "$name has no pin $net" }
    set rows {}
    foreach one $DEV($name,$net) {
        lassign $one py px1 px2 h
        if {$x >= $px1 + 0.2 && $x <= $px2 - 0.2} { lappend rows [list $py $h] }
    }
    if {$rows eq {}} { error "$name: pin $net does not reach x = $x" }
    return $rows
}

proc riser {net x names {ends {}} {width 0.40}} {
    set ys $ends
    foreach name $names {
        foreach row [pin $name $net $x] {
            lassign $row py h
            if {$width > 0.5} { via v2 $net $x $py [expr {$width - 0.1}] [expr {$h - 0.1}] } else { via v2 $net $x $py }
            lappend ys $py
        }
    }
    vwire m3 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $width
}

array set SPINE {}
array set RISER {}
array set TARGET {}

proc tap {name net x {row 0}} {
    global DEV SPINE SUPPLY POWER
    lassign [lindex $DEV($name,$net) $row] py px1 px2 h
    set supply [expr {$net in $SUPPLY}]
    set width [expr {min($supply ? $POWER : 0.30, $h)}]
    if {$x < $px1} { hwire m2 $net $py $x $px1 $width } elseif {$x > $px2} { hwire m2 $net $py $px2 $x $width }
    if {$supply} { via v2 $net $x $py [expr {$POWER - 0.1}] [expr {$width - 0.1}] } else { via v2 $net $x $py }
    lappend SPINE($net,$x) $py
}

proc link {net y xs {x1 {}} {x2 {}}} {
    global SPINE WIRE POWER SUPPLY
    foreach x $xs {
        if {$net in $SUPPLY} { via v3 $net $x $y [expr {$POWER - 0.1}] [expr {$POWER - 0.1}] } else { via v3 $net $x $y }
        lappend SPINE($net,$x) $y
    }
    set ends [concat $xs $x1 $x2]
    set width [expr {$net in $::SUPPLY ? $POWER : $WIRE}]
    hwire m4 $net $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $width
}

# the free m4 track nearest to y for a link from x1 to x2
proc track {net x1 x2 y {top 1e9} {floor -1e9}} {
    global SHAPES
    set m [expr {($net in $::SUPPLY ? 0.5 : 0.2) + 0.31}]
    for {set n 0} {$n < 400} {incr n} {
        set t [expr {$y + ($n % 2 ? -1 : 1) * ($n + 1) / 2 * 0.1}]
        set free [expr {$t <= $top && $t >= $floor}]
        foreach shape $SHAPES(m4) {
            lassign $shape - c1 d1 c2 d2
            if {$x1 - $m < $c2 && $c1 < $x2 + $m && $t - $m < $d2 && $d1 < $t + $m} { set free 0; break }
        }
        if {$free} { return $t }
    }
    error "no m4 track near $y"
}

# a riser position within a to b, clear of every band of spines and of used
proc free_x {a b} {
    global BAND used
    for {set xv [expr {$b - 0.8}]} {$xv > $a + 0.8} {set xv [expr {$xv - 0.1}]} {
        set ok 1
        foreach span [concat $BAND(all) [lmap u $used {list [expr {$u - 0.5}] [expr {$u + 0.5}]}]] {
            if {$xv > [lindex $span 0] - 0.8 && $xv < [lindex $span 1] + 0.8} { set ok 0 }
        }
        if {$ok} break
    }
    lappend used $xv
    return $xv
}

proc median {values} { return [lindex [lsort -real $values] [expr {[llength $values] / 2}]] }

proc spines {} {
    global SPINE WIRE POWER
    foreach key [lsort [array names SPINE]] {
        lassign [split $key ,] net x
        set width [expr {$net in $::SUPPLY ? $POWER : $WIRE}]
        set y1 [tcl::mathfunc::min {*}$SPINE($key)]
        set y2 [expr {max([tcl::mathfunc::max {*}$SPINE($key)], $y1 + 0.4)}]
        vwire m3 $net $x $y1 $y2 $width
    }
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# Devices are stacked upwards on one left edge, and every pin is carried
# right on m2 to the spine of its net in a band beside the column. A pin
# that faces left gets a riser of its own instead, for a link to join.

proc well {spec} {
    switch [lindex $spec 0] {
        fet     { return [expr {[lindex $spec 2] eq "n" ? "psub" : [lindex $spec 9]}] }
        res     { return psub }
        default { return vin }
    }
}

proc column {x y specs} {
    global DEV
    set names {}
    set right $x
    set last {}
    foreach spec $specs {
        if {$last ne {}} {
            set a [well $last]
            set b [well $spec]
            set y [expr {$y + ($a eq "psub" && $b eq "psub" ? 0.6 : $a eq $b ? 0.3 : $::WELL_GAP)}]
        }
        set box [{*}$spec $x $y]
        set y [lindex $box 3]
        set right [expr {max($right, [lindex $box 2])}]
        set name [lindex $spec 1]
        lappend names {*}[expr {[info exists DEV($name,parts)] ? $DEV($name,parts) : $name}]
        set last $spec
    }
    return [list $right $y $names]
}

proc band {names x {first {}} {local {}}} {
    global DEV BAND
    set nets {}
    foreach name $names { foreach net $DEV($name,nets) { if {$net ni $nets && $net ni $local} { lappend nets $net } } }
    set nets [concat [lmap net $first {expr {$net in $nets ? $net : [continue]}}] [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
    set at $x
    foreach net $nets {
        set half [expr {$net in $::SUPPLY ? 0.5 : 0.2}]
        set at [expr {$at + $half}]
        set BAND($net,$x) $at
        set at [expr {$at + $half + 0.4}]
    }
    lappend BAND(all) [list $x $at]
    foreach name $names {
        foreach net $DEV($name,nets) {
            if {$net in $local} continue
            set n 0
            foreach row $DEV($name,$net) {
                lassign $row py px1 px2 - left
                if {$left eq "1"} {
                    set xp [expr {($px1 + $px2) / 2.0}]
                    via v2 $net $xp $py
                    lappend ::SPINE($net,$xp) $py
                    set ::RISER($net,$xp) 1
                } else {
                    tap $name $net $BAND($net,$x) $n
                }
                incr n
            }
        }
    }
    return $at
}

proc strip {name i} {
    global DEV
    return [lindex $DEV($name,strips) $i]
}

# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------
# Input pair AABBBBAA and mirror DDLLLLDD with a dummy at each end, on one
# finger pitch, so the drains of the two rows line up under the risers.

proc ea {tag x y inp inn out} {
    set mirror ${tag}_mirror
    set tail   ${tag}_tail
    set pair_gates  [list $tail $inp $inp $inn $inn $inn $inn $inp $inp $tail]
    set pair_strips [list $tail $tail $mirror $tail $out $tail $out $tail $mirror $tail $tail]
    set load_gates  [list vin {*}[lrepeat 8 $mirror] vin]
    set load_strips [list vin vin $mirror vin $out vin $out vin $mirror vin vin]

    set box [mos ${tag}_pair sky130_fd_pr__nfet_01v8 4 4 $pair_gates $pair_strips vss $x [expr {$y + 8.5}]]
    mos ${tag}_load sky130_fd_pr__pfet_01v8_lvt 6 4 $load_gates $load_strips vin $x [expr {[lindex $box 3] + 1.0}]
    set s2 [strip ${tag}_pair 2]
    set s4 [strip ${tag}_pair 4]
    set s5 [strip ${tag}_pair 5]
    set s6 [strip ${tag}_pair 6]
    set s8 [strip ${tag}_pair 8]
    set low [mos ${tag}_tail sky130_fd_pr__nfet_01v8 5.5 1 [list nbias nbias] [list vss $tail vss] vss [expr {$s5 - 2.4}] $y]
    mos ${tag}_offo sky130_fd_pr__nfet_01v8 1 0.15 [list enb] [list $out vss] vss [expr {$s6 - 1.6}] $y
    mos ${tag}_offm sky130_fd_pr__pfet_01v8 1 0.15 [list ena] [list $mirror vin] vin [expr {$s8 - 1.6}] $y
    if {[lindex $low 3] > [lindex $box 1] - 0.9} { error "$tag: tail row runs into the pair" }

    # drains of the pair to the mirror, both halves
    riser $mirror [expr {$s2 + 1.0}] [list ${tag}_pair ${tag}_load]
    riser $mirror [expr {$s8 - 1.0}] [list ${tag}_pair ${tag}_load ${tag}_offm]
    riser $out    [expr {$s4 + 1.0}] [list ${tag}_pair ${tag}_load]
    riser $out    [expr {$s6 - 1.0}] [list ${tag}_pair ${tag}_load ${tag}_offo]
    riser $tail   [expr {$s5 + 1.0}] [list ${tag}_pair ${tag}_tail]

    # supplies of the bottom row
    riser vss [expr {$s5 - 1.0}] [list ${tag}_tail ${tag}_pair]
    riser vss [expr {$s6 - 0.3}] [list ${tag}_offo ${tag}_pair]
    riser vin [expr {$s8 - 0.3}] [list ${tag}_offm ${tag}_load]

    # controls, down to the buses under the amplifiers
    tap ${tag}_tail nbias [expr {$s5 - 2.2}]
    tap ${tag}_offo enb   [expr {$s6 + 0.9}]
    tap ${tag}_offm ena   [expr {$s8 + 0.9}]
}

# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------
# MPA in rows of 2 um fingers, with a dummy at each end of each row. The top
# row is split around MPR, which sits between a dummy on VIN and one on VR.
# The rows lie across a column and its band, whose spines rise into the
# lowest row; the upper rows join it through risers, and MPR rises to links
# above the top row.

proc pass {name x y} {
    global DEV MPA_FINGERS MPA_ROWS
    set p sky130_fd_pr__pfet_01v8
    set full  [expr {2 * int(ceil($MPA_FINGERS / (2.0 * $MPA_ROWS)))}]
    set split [expr {$MPA_FINGERS - ($MPA_ROWS - 1) * $full}]
    set left  [expr {2 * ($split / 4)}]
    set right [expr {$split - $left}]
    if {$MPA_FINGERS % 2 || $right % 2 || $left < 2} { error "MPA needs an even number of fingers" }
    set run {}
    for {set i 0} {$i <= $full} {incr i} { lappend run [expr {$i % 2 ? "vout" : "vin"}] }

    set DEV($name,rows) {}
    for {set i 0} {$i < $MPA_ROWS - 1} {incr i} {
        set row ${name}_[string index abcdefgh $i]
        set box [mos $row $p 2 0.25 [list vin {*}[lrepeat $full x] vin] [list vin {*}$run vin] vin $x $y]
        lappend DEV($name,rows) $row
        set y [expr {[lindex $box 3] + 0.3}]
    }
    set b1 [mos ${name}_left $p 2 0.25 [list vin {*}[lrepeat $left x]] [list vin {*}[lrange $run 0 $left]] vin $x $y]
    set r  [mos ${name}_r $p 2 0.25 {vin xr vr} {vin vin vr vr} vin [expr {[lindex $b1 2] + 0.3}] $y]
    set b2 [mos ${name}_right $p 2 0.25 [list {*}[lrepeat $right x] vin] [list {*}[lrange $run 0 $right] vin] vin [expr {[lindex $r 2] + 0.3}] $y]

    # MPR up
    lassign $r rx1
    foreach net {xr vr} dx {0.3 1.1} {
        set xp [expr {$rx1 + $dx}]
        set py [lindex [pin ${name}_r $net $xp] 0 0]
        via v2 $net $xp $py
        lappend ::SPINE($net,$xp) $py [expr {[lindex $r 3] + 1.0}]
        set ::RISER($net,$xp) [expr {[lindex $r 3] + 0.8}]
    }

    # the three rails of the top row are one line
    lassign [lindex $DEV(${name}_r,vin) end] yr
    hbar m2 vin $yr [lindex $b1 0] [lindex $b2 2] $::RAIL

    lassign $DEV(${name}_a,box) - - xa
    set DEV($name,box) [list $x [lindex $DEV(${name}_a,box) 1] [expr {max($xa, [lindex $b2 2])}] [lindex $b2 3]]
    return $DEV($name,box)
}

# Both parts of the top row down through the whole rows, clear of the
# spines that rise into the lowest row
proc join_rows {name} {
    global DEV BAND POWER
    set taken {}
    foreach key [array names BAND {[xv]*}] { if {[lindex [split $key ,] 0] in {x vin vout}} { lappend taken $BAND($key) } }
    lassign $DEV(${name}_a,box) - - xa
    foreach part {left right} {
        lassign $DEV(${name}_$part,box) x1 - x2
        set x2 [expr {min($x2, $xa)}]
        set xv [expr {$x1 + 0.8}]
        foreach net {x vout vin vout} {
            set width [expr {$net eq "x" ? 0.4 : $POWER}]
            while {1} {
                set clear [expr {$xv + $width / 2.0 < $x2 - 0.3}]
                foreach other $taken { if {abs($other - $xv) < $width / 2.0 + 0.8} { set clear 0 } }
                if {$clear || $xv > $x2} break
                set xv [expr {$xv + 0.1}]
            }
            if {$xv > $x2} { error "$name: no room for a riser in $part" }
            riser $net $xv [list ${name}_$part {*}$DEV($name,rows)] {} $width
            lappend taken $xv
            set xv [expr {$xv + $width / 2.0 + 1.0}]
        }
    }
}

# Risers from both plates of a capacitor, down to y: the top plate comes
# down on m4 at xt, and the bottom plate itself is m3 at xb.
proc drop {name top bottom y xt xb} {
    global DEV WIRE SPINE RISER
    lassign $DEV($name,plate) - py1
    lassign $DEV($name,box) - oy1
    vwire m4 $top $xt $y [expr {$py1 + 0.5}] $WIRE
    via v3 $top $xt $y
    lappend SPINE($top,$xt) $y
    lappend SPINE($bottom,$xb) $y [expr {$oy1 + 0.5}]
    set RISER($top,$xt) 1
    set RISER($bottom,$xb) 1
}

# m4 from (x, y) up or down into the top plate of a capacitor
proc plate {name net x y} {
    global DEV WIRE
    lassign $DEV($name,plate) px1 py1 px2 py2
    via v3 $net $x $y
    set end [expr {$y < $py1 ? $py1 + 0.5 : $py2 - 0.5}]
    vwire m4 $net $x $y $end $WIRE
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

load ldo_core

# ----------------------------------------------------------------------------
# Error amplifiers and C_B
# ----------------------------------------------------------------------------

ea ea  0         0 vref vout eao
ea ear $EA_PITCH 0 vref vr   eaor
lassign $DEV(ea_pair,box) - - ea_right
lassign $DEV(ear_pair,box) ear_left - ear_right

# C_B, four units on EAO and one on EAOR, mirrored on the left so that the
# top plates face each other
set cb 22.5
set cbr 22
set box [mim cb1 $cb $cb eao vss 0 $CAP_Y 1]
set x2 [expr {[lindex $box 2] + $CAP_GAP}]
set box [mim cb2 $cb $cb eao vss $x2 $CAP_Y]
set y2 [expr {[lindex $box 3] + $CAP_GAP}]
mim cb3 $cb $cb eao vss 0 $y2 1
mim cb4 $cb $cb eao vss $x2 $y2
mim cbr $cbr $cbr eaor vss $EA_PITCH $CAP_Y

# C_B top plates to the EA outputs
set top [expr {$CAP_Y - 1.5}]
set xo [expr {[strip ea_pair 4] + 1.0}]
riser eao $xo ea_pair $top
plate cb1 eao $xo $top
set xo [expr {[strip ear_pair 4] + 1.0}]
riser eaor $xo ear_pair $top
plate cbr eaor $xo $top
lassign $DEV(cb1,plate) - - p1x2 p1y2
lassign $DEV(cb2,plate) p2x1
lassign $DEV(cb3,plate) - p3y1
hwire m4 eao [expr {$CAP_Y + 10}] [expr {$p1x2 - 0.5}] [expr {$p2x1 + 0.5}] $WIRE
hwire m4 eao [expr {$y2 + 10}] [expr {$p1x2 - 0.5}] [expr {$p2x1 + 0.5}] $WIRE
vwire m4 eao [expr {$p1x2 - 2}] [expr {$p1y2 - 0.5}] [expr {$p3y1 + 0.5}] $WIRE
vwire m4 eao [expr {$p2x1 + 2}] [expr {$p1y2 - 0.5}] [expr {$p3y1 + 0.5}] $WIRE

# C_B bottom plates to the supply of the pair
foreach name {cb1 cb2 cbr} {
    lassign $DEV($name,box) bx1 by1 bx2
    set xv [expr {($bx1 + $bx2) / 2.0 - 6}]
    riser vss $xv [list [string map {cb1 ea_pair cb2 ea_pair cbr ear_pair} $name]] [expr {$by1 + 1.0}] $POWER
}
foreach {lower upper} {cb1 cb3 cb2 cb4} {
    lassign $DEV($lower,box) bx1 - bx2 by2
    lassign $DEV($upper,box) - by1
    vwire m3 vss [expr {($bx1 + $bx2) / 2.0}] [expr {$by2 - 0.5}] [expr {$by1 + 0.5}] $POWER
}

# amplifier supplies and VREF joined across the gap
foreach {net name} {vss pair vin load vref pair} {
    lassign [lindex $DEV(ea_$name,$net) 0] yv
    hwire m2 $net $yv $ea_right $ear_left [expr {$net eq "vref" ? $BUS : $RAIL}]
}

# inputs, outputs and supplies down to the buses
tap ea_pair  eao  [expr {$ea_right + 0.8}]
tap ea_pair  vout [expr {$ea_right + 2.0}]
tap ear_pair vr   [expr {$ear_left - 0.8}]
tap ear_pair eaor [expr {$ear_right + 0.8}]
tap ear_pair vss  [expr {$ear_right + 2.0}]
tap ear_load vin  [expr {$ear_right + 3.4}]

# ----------------------------------------------------------------------------
# Damping capacitor
# ----------------------------------------------------------------------------
# Cd is ten units, eight in two rows above C_B and two beside its upper row,
# mirrored in pairs so that top plates face each other. Their bottom plates
# are VIN, kept apart from those of C_B.

set cd_y [expr {[lindex $DEV(cb3,box) 3] + $CD_GAP}]
set y $cd_y
foreach row {{cd0 cd1 cd2 cd3} {cd4 cd5 cd6 cd7}} {
    set x 0
    foreach name $row mirror {1 0 1 0} {
        lassign [mim $name $cb $cb dr vin $x $y $mirror] - - bx2 by2
        set x [expr {$bx2 + $CAP_GAP}]
    }
    set y [expr {$by2 + $CAP_GAP}]
}
foreach name {cd8 cd9} above {cd2 cd3} mirror {1 0} {
    mim $name $cb $cb dr vin [lindex $DEV($above,box) 0] [lindex $DEV(cb3,box) 1] $mirror
}

# plates joined across each pair and up each column, bottom plates along the
# lower row and across the gap to the two units below it
foreach {a b} {cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9} {
    lassign $DEV($a,plate) - py1 px2
    lassign $DEV($b,plate) px1
    hwire m4 dr [expr {$py1 + 10}] [expr {$px2 - 0.5}] [expr {$px1 + 0.5}] $WIRE
}
foreach {lower upper} {cd0 cd4 cd1 cd5 cd2 cd6 cd3 cd7} {
    lassign $DEV($lower,plate) px1 - px2 py2
    lassign $DEV($upper,plate) - py1
    vwire m4 dr [expr {($px1 + $px2) / 2.0}] [expr {$py2 - 0.5}] [expr {$py1 + 0.5}] $WIRE
}
foreach {lower upper} {cd0 cd4 cd1 cd5 cd2 cd6 cd3 cd7 cd8 cd2 cd9 cd3} {
    lassign $DEV($lower,box) bx1 - bx2 by2
    lassign $DEV($upper,box) - by1
    vwire m3 vin [expr {($bx1 + $bx2) / 2.0}] [expr {$by2 - 0.5}] [expr {$by1 + 0.5}] $POWER
}
foreach {a b} {cd0 cd1 cd1 cd2 cd2 cd3} {
    lassign $DEV($a,box) - by1 bx2
    lassign $DEV($b,box) bx1
    hwire m3 vin [expr {$by1 + 3}] [expr {$bx2 - 0.5}] [expr {$bx1 + 0.5}] $POWER
}

# ----------------------------------------------------------------------------
# AP stage and replica
# ----------------------------------------------------------------------------

set x [expr {max($ear_right, [lindex $DEV(cd3,box) 2]) + $AP_GAP}]

# bleed, damping and X, with MPA across the column and its band
lassign [column $x 0 {
    {fet mbs    n 5    0.15 4 holdb bs    vss   vss}
    {fet mbl    n 5    0.15 4 gb    vout  bs    vss}
    {fet mgs    n 1    1    1 nbias gb    vss   vss}
    {fet mfx    n 4    0.5  1 x     vin   gb    vss}
    {fet mdg    n 1    0.5  1 vg    vg    dm    vss}
    {fet mdn    n 5.1  0.5  2 vg    x     dm    vss}
    {fet mib    n 23   1    2 nbias x     vss   vss}
    {fet mss    p 0.72 0.5  1 x     vg    vin   vin}
    {fet mpo    p 2    0.5  1 pm    vg    vin   vin}
    {fet mpm    p 2    0.5  1 pm    pm    vin   vin}
    {fet mxup   p 1    0.15 1 parkb x     vin   vin}
    {fet msw    p 4    0.15 1 park  x     d2    vin}
}] right top1 names
set mpa_y [expr {$top1 + $WELL_GAP}]
set top1 [lindex [pass mpa $x $mpa_y] 3]
set x [expr {[band [concat $names mpa_a] [expr {$right + $BAND_GAP}] {vin vout x}] + $BAND_GAP}]
join_rows mpa
set covered [lmap key [array names BAND] {expr {$key eq "all" ? [continue] : $BAND($key)}}]
set x [expr {max($x, [lindex $DEV(mpa,box) 2] + $WELL_GAP)}]

# rest level of N1, PMOS of the clamp and hold-off, damping resistors, then
# the droop boost at the top, under CC and CN
set boost_x $x
lassign [column $x 0 {
    {fet mvkoff n 0.42 0.15 1 enb   vk    vss   vss}
    {fet mkr    n 1    0.5  1 vk    vk    vkm   vss}
    {fet mdr    n 2.8  0.15 2 vkm   vkm   vss   vss}
    {fet mbp    p 4    0.5  4 pb    pb    vin   vin}
    {fet mks    p 2    0.5  1 pb    vk    vin   vin}
    {fet mks2   p 2    0.5  1 pb    vkc   vin   vin}
    {fet mw2    p 1    0.5  1 w1    w1    vin   vin}
    {fet mw3    p 1    0.5  1 w1    eao   vin   vin}
    {res rds    1.41 0.52  1  dm    dr}
    {res rdp    0.35 20.17 3  dm    x}
    {fet mbc    n 4.2  0.15 6 vk    x     bc    vss}
    {fet mb     n 4.2  0.15 3 n1    bc    vss   vss}
    {fet mdm    n 0.42 0.15 1 n1    pm    vss   vss}
    {fet md     n 0.42 0.15 1 n1    n1    vss   vss}
    {fet mn1off n 0.42 0.15 1 enb   n1    vss   vss}
    {fet mk     n 4.8  0.5  4 vk    n1    vin   vss}
    {fet mn1    n 4.8  1    4 gn    n1    vss   vss}
    {fet mbn    n 2    1    2 nbias pb    vss   vss}
    {fet mp     p 4.8  0.5  8 gp    n1    vin   vin}
    {fet mgpoff p 0.42 0.18 1 ena   gp    vin   vin}
}] right top2 names
set x [expr {[band $names [expr {$right + $BAND_GAP}] {vss vin vout} {n1 gp gn}] + $BAND_GAP}]

# VSET and the replica's own devices, with M2 around M2R
lassign [column $x 0 {
    {fet mrsw   n 2    0.15 1 ena   rb    vss   vss}
    {fet mvroff n 0.42 0.15 1 enb   vr    vss   vss}
    {fet mibr   n 6    1    1 nbias xr    vss   vss}
    {fet mfolr  n 5.33 1    1 eaor  vin   vsetr vss}
    {fet mfsr   n 2    1    1 nbias vsetr vss   vss}
    {fet msroff n 0.42 0.15 1 enb   vsetr vss   vss}
    {fet mfol   n 8    1    2 eao   vin   vset  vss}
    {fet mfs    n 6    1    1 nbias vset  vss   vss}
    {fet msoff  n 0.42 0.15 1 enb   vset  vss   vss}
    {fet mxrup  p 0.42 0.15 1 ena   xr    vin   vin}
    {fet mswr   p 0.42 0.15 1 enb   xr    d2r   vin}
    {fet mcsw   p 4    0.15 1 hold  ns    cs    vout}
    {fet mcs    p 2    0.18 2 vset  cs    vout  vout}
    {fet mhd    p 2    0.18 1 vset  hd    vout  vout}
    {fet m2a    p 10   0.15 1 vset  d2    vout  vout}
    {fet m2r    p 2.1  0.15 1 vsetr d2r   vr    vr}
    {fet m2b    p 10   0.15 1 vset  d2    vout  vout}
    {fet mcsn   n 2    0.15 1 holdb cs    ns    vss}
}] right top3 names
set x [expr {[band $names [expr {$right + $BAND_GAP}] {vss vin vout}] + $BAND_GAP}]

# overshoot clamp with M10 around MG0, and the hold-off of the EA
lassign [column $x 0 {
    {fet mhs    n 8    1    2 nbias hd    vss   vss}
    {fet mcr    n 8    1    4 nbias ns    vss   vss}
    {fet mcoff  n 0.42 0.15 1 enb   ns    vss   vss}
    {fet m10a   n 12   0.18 4 ns    vout  vss   vss}
    {fet mg0    n 8    0.18 2 vrest vrest vss   vss}
    {fet m10b   n 12   0.18 4 ns    vout  vss   vss}
    {fet mkc    n 12   1    4 vkc   vin   ns    vss}
    {fet mkc0   n 8    1    2 vkc   vkc   vrest vss}
    {fet mvcoff n 0.42 0.15 1 enb   vkc   vss   vss}
    {fet mw1    n 2    0.18 1 ns    w1    wl    vss}
    {fet mwl    n 8    1    1 nbias wl    vss   vss}
    {fet mwh    n 2    0.15 1 hd    w1    wl    vss}
}] right top4 names
set x [expr {[band $names [expr {$right + $BAND_GAP}] {vss vin vout}] + $BAND_GAP}]

# resistors of the replica
lassign [column $x 0 {
    {res rr     0.35 237.4 15 vr    rb}
    {res rdr    0.35 52.7  5  xr    dxr}
}] right top5 names
set x [expr {[band $names [expr {$right + $BAND_GAP}] {vss vin vout}] + $BAND_GAP}]

# start hold: floor and VSET detectors, HOLD latch and PARK gate
lassign [column $x 0 {
    {fet mfs2   n 2    1    1 nbias fl    vss   vss}
    {fet mfi1   n 0.42 0.15 1 fl    flok  vss   vss}
    {fet mhi    n 1    0.15 1 hd    hdb   vss   vss}
    {fet mhoff  n 0.42 0.15 1 enb   hdb   vss   vss}
    {fet mln1   n 0.42 0.15 1 ena   hold  ln1   vss}
    {fet mln2   n 0.42 0.15 1 holdb ln1   vss   vss}
    {fet mln3   n 0.42 0.15 1 hdb   ln1   ln3   vss}
    {fet mln4   n 0.42 0.15 1 flok  ln3   vss   vss}
    {fet mli1   n 0.42 0.15 1 hold  holdb vss   vss}
    {fet mpn1   n 0.42 0.15 1 holdb park  vss   vss}
    {fet mpn2   n 0.42 0.15 1 hdb   park  vss   vss}
    {fet mpi1   n 0.42 0.15 1 park  parkb vss   vss}
    {fet mpi2   p 0.42 0.18 1 park  parkb vin   vin}
    {fet mpp1   p 0.42 0.18 1 holdb pp1   vin   vin}
    {fet mpp2   p 0.42 0.18 1 hdb   park  pp1   vin}
    {fet mli2   p 0.42 0.18 1 hold  holdb vin   vin}
    {fet mlp1   p 0.42 0.18 1 ena   hold  vin   vin}
    {fet mlp2   p 0.42 0.18 1 holdb hold  lp2   vin}
    {fet mlp3   p 0.42 0.18 1 hdb   lp2   vin   vin}
    {fet mlp4   p 0.42 0.18 1 flok  lp2   vin   vin}
    {fet mhp    p 0.42 1    1 hd    hdb   hpe   vin}
    {fet mhpe   p 0.42 0.18 1 enb   hpe   vin   vin}
    {fet mfi2   p 0.42 0.18 1 fl    flok  vin   vin}
    {fet mfl    p 2    0.25 1 vout  fl    vin   vin}
}] right top6 names
set x [expr {[band $names [expr {$right + $BAND_GAP}] {vss vin vout}] + $BAND_GAP}]

# ----------------------------------------------------------------------------
# Detectors of the droop boost
# ----------------------------------------------------------------------------
# N1, GP and GN run on risers over the boost devices rather than on spines in
# the band, and CC, RB, RN and CN sit in the capacitor row straight above.
# The three risers fit within the narrowest device that they reach (1.8 um).

set cap_y [expr {max($top1, $top2, $top3, $top4, $top5, $top6) + $CAP_ROW}]
set feed [expr {$cap_y - $CAP_DROP}]
set n1_x [expr {$boost_x + 0.45}]
set gp_x [expr {$boost_x + 1.35}]
set gn_x [expr {$boost_x + 2.2}]
riser n1 $n1_x {mb mdm md mn1off mk mn1 mp}
res rb 0.35 56 5 gp pb $boost_x $cap_y
res rn 0.35 38 3 gn nbias [expr {[lindex $DEV(rb,box) 2] + 0.6}] $cap_y
mim cc 16 16 gp vout [expr {$boost_x - $CAP_GAP - 17.86}] $cap_y 1
mim cn 20 20 gn vout [expr {[lindex $DEV(rn,box) 2] + $CAP_GAP}] $cap_y
set rn_x [lindex $DEV(rn,box) 0]

# GP and GN down from their resistors, top plates joined on m4
riser gp $gp_x {mp mgpoff rb} $feed
riser gn $gn_x {mn1} $feed
riser gn [expr {$rn_x + 0.6}] rn $feed
foreach xv [list $gp_x $gn_x [expr {$rn_x + 0.6}]] net {gp gn gn} { via v3 $net $xv $feed }
lassign $DEV(cc,plate) - py1 px2
vwire m4 gp [expr {$px2 - 0.8}] $feed [expr {$py1 + 0.5}] $WIRE
hwire m4 gp $feed [expr {$px2 - 0.8}] $gp_x $WIRE
lassign $DEV(cn,plate) px1 py1
vwire m4 gn [expr {$px1 + 0.8}] $feed [expr {$py1 + 0.5}] $WIRE
hwire m4 gn $feed $gn_x [expr {$px1 + 0.8}] $WIRE

# far ends and rings of RB and RN, and the bottom plates, to the bands
foreach {name net dx} {rb pb 4.5 rb vss 3.4 rn nbias 1.6 rn vss 2.7} {
    set xv [expr {[lindex $DEV($name,box) 0] + $dx}]
    set py [lindex [pin $name $net $xv] 0 0]
    via v2 $net $xv $py
    lappend SPINE($net,$xv) $py
    set RISER($net,$xv) 1
}

# NBIAS of RN joins the band whose NBIAS spine already reaches highest. The
# nearest one would have to rise beside XR through the replica's band.
set reach -1e9
foreach key [array names BAND nbias,*] {
    set spine $BAND($key)
    set top [tcl::mathfunc::max {*}$SPINE(nbias,$spine)]
    if {$top > $reach} { set reach $top; set TARGET(nbias,[expr {$rn_x + 1.6}]) $spine }
}

set used [lsort -unique -real [concat $n1_x $gp_x $gn_x [lmap key [array names SPINE] {lindex [split $key ,] 1}]]]
foreach name {cc cn} {
    lassign $DEV($name,box) cx1 cy1 cx2
    set xv [free_x $cx1 $cx2]
    lappend SPINE(vout,$xv) $feed [expr {$cy1 + 0.5}]
    set RISER(vout,$xv) 1
}

# ----------------------------------------------------------------------------
# Capacitors of the AP stage and replica
# ----------------------------------------------------------------------------
# The rest of the row, right to left from the last band, bottom plates on
# VOUT for C1

set x [expr {$x - $CAP_GAP}]
foreach {name w top bottom} {
    cdr 22   dxr  vss
    cvr 22   vr   vss
    c1  16   ns   vout
} {
    lassign [mim $name $w $w $top $bottom [expr {$x - $w - 1.86}] $cap_y] cx1 - cx2
    set x [expr {$cx1 - $CAP_GAP}]

    # the top plate's riser comes down within the plate
    lassign $DEV($name,plate) px1 - px2
    drop $name $top $bottom $feed [free_x $px1 $px2] [free_x $cx1 $cx2]
}

# Cd down to a track under its block, which runs on to the spine of DR, and
# its bottom plates to the nearest VIN spine on a track above that
lassign $DEV(cd1,plate) x1 py1
lassign $DEV(cd2,plate) - - x2
set x1 [expr {$x1 + 2}]
set x2 [expr {$x2 - 2}]
set spine [lindex [lsort -real [lmap key [array names BAND dr,*] {set BAND($key)}]] 0]
set yd [track dr $x1 $spine [expr {$cd_y - $CD_GAP / 2.0}] [expr {$cd_y - 0.8}] [expr {[lindex $DEV(cb3,box) 3] + 0.8}]]
link dr $yd [list $spine] $x1
vwire m4 dr $x1 $yd [expr {$py1 + 0.5}] $WIRE
vwire m4 dr $x2 [expr {[lindex $DEV(cd8,plate) 3] - 0.5}] [expr {$py1 + 0.5}] $WIRE

lassign $DEV(cd3,box) bx1 - bx2
set xv [expr {($bx1 + $bx2) / 2.0}]
set spine [lindex [lsort -real [lmap key [array names BAND vin,*] {expr {$BAND($key) > $bx2 ? $BAND($key) : [continue]}}]] 0]
set yv [track vin $xv $spine [expr {$cd_y - 1.0}] [expr {$cd_y - 0.8}] $yd]
via v3 vin $xv $yv [expr {$POWER - 0.1}] [expr {$POWER - 0.1}]
link vin $yv [list $spine] $xv

# ----------------------------------------------------------------------------
# Links and buses
# ----------------------------------------------------------------------------

set bus [dict create]
set y $BUS_Y
set half 0.2
foreach net {nbias ena enb vr eao eaor vout vss vin} {
    set next [expr {$net in $SUPPLY ? $POWER / 2.0 : $WIRE / 2.0}]
    set y [expr {$y - $half - 0.4 - $next}]
    dict set bus $net $y
    set half $next
}

# Buses join the spines of bands; a riser joins the nearest spine of its
# net on a link of its own, those of MPR first, since they need the tracks
# just above MPA.
set nets [lsort -unique [lmap key [array names SPINE] {lindex [split $key ,] 0}]]
set jobs {}
foreach net $nets {
    set xs [lsort -unique -real [lmap key [array names SPINE $net,*] {lindex [split $key ,] 1}]]
    set spines [lmap xv $xs {expr {[info exists RISER($net,$xv)] ? [continue] : $xv}}]
    if {[dict exists $bus $net]} {
        link $net [dict get $bus $net] $spines [expr {$net in {vss vin vout nbias ena enb} ? 0 : {}}]
    } elseif {[llength $spines] > 1} {
        set under [expr {[llength [lmap xv $spines {expr {$xv in $covered ? $xv : [continue]}}]] ? $mpa_y - 1.2 : 1e9}]
        set y [expr {min([median [concat {*}[lmap xv $spines {set SPINE($net,$xv)}]]], $under)}]
        link $net [track $net [lindex $spines 0] [lindex $spines end] $y $under] $spines
    }
    foreach xv $xs { if {[info exists RISER($net,$xv)]} { lappend jobs [list $RISER($net,$xv) $net $xv] } }
}
foreach job [lsort -real -decreasing -index 0 $jobs] {
    lassign $job floor net xv
    set bands [lmap key [array names BAND $net,*] {expr {$BAND($key) in $covered ? [continue] : $BAND($key)}}]
    set deep [expr {$bands eq {}}]
    if {$deep} { set bands [lmap key [array names BAND $net,*] {set BAND($key)}] }
    set near [lindex [lsort -real -command {apply {{a b} {upvar xv xv; expr {abs($a - $xv) < abs($b - $xv) ? -1 : 1}}}} $bands] 0]
    if {[info exists TARGET($net,$xv)]} { set near $TARGET($net,$xv) }
    set ends [lsort -real [list $xv $near]]
    set y [median $SPINE($net,$xv)]
    if {$deep} {
        # a spine under MPA is reached below it
        link $net [track $net {*}$ends [expr {$mpa_y - 1.2}] [expr {$mpa_y - 1.2}]] $ends
    } elseif {$y > $cap_y - $CAP_DROP - 0.1} {
        link $net [track $net {*}$ends [expr {$cap_y - $CAP_DROP - 1.0}] [expr {$cap_y - $CAP_DROP - 0.8}]] $ends
    } else {
        set floor [expr {$floor > 1 ? $floor : -1e9}]
        link $net [track $net {*}$ends [expr {max($y, $floor)}] 1e9 $floor] $ends
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net {nbias ena enb vout vss vin} { label_at $net m4 0.5 [dict get $bus $net] }
label_at vref m2 [expr {($ea_right + $ear_left) / 2.0}] [lindex $DEV(ea_pair,vref) 0 0]
foreach net {x xr} {
    set key [lindex [lsort [array names SPINE $net,*]] 0]
    label_at $net m3 [lindex [split $key ,] 1] [lindex $SPINE($key) 0]
}

spines
select top cell
file mkdir [file dirname $OUT]
gds write $OUT
quit -noprompt
