# comparator slice for the flash_adc array, drawn with the kit's device generators
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

# sizes: total width, length and fingers of each device of the schematics
set size(input)    {24.0 0.2 4}
set size(tail)     {10.0 0.4 2}

# each input device is drawn as the four units of a common-centroid quad
set unit_fingers [expr {[lindex $size(input) 2] / 4}]
lassign $size(input) w l nf
set size(unit) [list [expr {$w / 4.0}] $l $unit_fingers]
set size(dummy) [list [expr {$w / $nf}] $l 1]

set size(mna)  {12.0 0.2 2}
set size(fixed) {1.0 13.5}

# trim branches: rppd of width w and length l from VDD, each in series with its PMOS switch
# size(rbit) is the length of bit 4 and doubles toward bit 0; drawn as straight segments in series
set trim_bits 5
set size(rbit) {0.5 28.0}
set trim_segment 14.0
set size(sw4)  {4.0 0.13 1}
set size(sw3)  {2.0 0.13 1}
set size(sw2)  {1.0 0.13 1}
set size(sw1)  {0.5 0.13 1}
set size(sw0)  {0.3 0.13 1}
set size(invn) {0.3 0.13 1}
set size(invp) {0.5 0.13 1}
set size(nandn) {1.0 0.13 2}
set size(nandp) {0.3 0.13 1}
set column_pitch 1.2
set size(segment) [list [lindex $size(rbit) 0] $trim_segment]

set size(mci1) {1.0 0.13 1}
set size(mci2) {2.0 0.13 1}
set size(msi1) {1.4 0.13 1}
set size(msi2) {2.1 0.13 1}
set size(msw)  {2.0 0.13 1}
set size(meq)  {3.0 0.13 1}
set size(mt1)  {2.0 0.13 1}
# drawn as two fingers, so that the latch tail on the axis is symmetric
set size(mt1drawn) {2.0 0.13 2}
set size(m1)   {10.0 0.4 2}
set size(mpr)  {2.0 0.13 1}
set size(mt2)  {14.0 0.13 2}
set size(mcp)  {5.0 0.18 1}
set size(mcn)  {2.0 0.25 1}
set size(m2)   {4.0 0.2 1}

set size(srp)  {1.12 0.13 1}
set size(srn)  {0.74 0.13 1}

# fingers wider than this are split further, to keep the rows low
set max_finger 6.0

# slice frame
set height 32.0
set rail 0.8

# geometry helpers, um
proc fmt {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [fmt [expr {min($x0,$x1)}]] [fmt [expr {min($y0,$y1)}]] [fmt [expr {max($x0,$x1)}]] [fmt [expr {max($y0,$y1)}]]
    paint $layer
}

# columns are kept per net, so that two nets never share one
set vertical {}
proc note_vertical {net x y0 y1} {
    global vertical
    lappend vertical [list $net $x [expr {min($y0,$y1)}] [expr {max($y0,$y1)}]]
}

proc check_verticals {} {
    global vertical
    set bad 0
    set n [llength $vertical]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $vertical $i] na xa a0 a1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $vertical $j] nb xb b0 b1
            if {$na eq $nb} continue
            if {[string match m4:* $na] != [string match m4:* $nb]} continue
            if {abs($xa - $xb) < 0.42 && $a0 < $b1 + 0.42 && $b0 < $a1 + 0.42} {
                puts "collision: $na at $xa ($a0..$a1) and $nb at $xb ($b0..$b1)"
                incr bad
            }
        }
    }
    return $bad
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 up to metal4 at one point; magic stacks no via2 on a via1, so the via2 sits beside it
proc stack {x y} {
    via1 $x $y
    set up [expr {$y + 0.4}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$up + 0.2}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$up + 0.15}]
    via2 $x $up
    via3 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$up + 0.2}]
}

# column from a via1 to a track: metal2 from rows with their gates above, metal4 from rows
# with their gates below, so that the two rows facing one channel never compete for a column
proc drop {net x y track {layer metal2}} {
    global trackx tracky tracklayer
    set ty $tracky($track)
    via1 $x $y
    if {$layer eq "metal2"} {
        if {$tracklayer($track) ne "metal3"} {error "no metal2 column reaches track $track"}
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via2 $x $ty
        note_vertical $net $x $y $ty
    } else {
        stack $x $y
        rect metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        onto $x $track
        note_vertical m4:$net $x $y $ty
    }
    lappend trackx($track) $x
}

# device placement
# side t: gate contacts above the diffusion, whose bottom edge is at y
# side b: gate contacts below the diffusion, whose top edge is at y
set gencache [dict create]
proc fingers {sizename} {
    global size max_finger
    lassign $size($sizename) w l nf
    if {$w / $nf > $max_finger + 1e-9} {
        # an even count keeps a device on the latch axis symmetric
        set nf [expr {int(ceil($w / $max_finger - 1e-9))}]
        set nf [expr {$nf + $nf % 2}]
    }
    return [list $w $l $nf]
}

proc mos {name type sizename x y side {joined 1}} {
    global dev gencache
    lassign [fingers $sizename] w l nf
    set fw [expr {$w / $nf}]
    set key [list $type $fw $l $nf $side $joined]
    if {![dict exists $gencache $key]} {
        box 0 0 0 0
        if {$side eq "t"} {set tc 1; set bc 0} else {set tc 0; set bc 1}
        magic::gencell sg13g2::$type gen_tmp w [fmt $fw] l $l nf $nf guard 0 topc $tc botc $bc \
            conn_gates $joined viasrc 0 viadrn 0 viagate 0
        select cell gen_tmp
        dict set gencache $key [instance list celldef gen_tmp]
        delete
    }
    set pitch [expr {$l + 0.38}]
    if {$side eq "t"} {
        set d0 $y
        set oy [expr {$y + $fw / 2.0 + 0.095}]
    } else {
        set d0 [expr {$y - $fw}]
        set oy [expr {$y - $fw / 2.0 - 0.095}]
    }
    set d1 [expr {$d0 + $fw}]
    box 0 0 0 0
    getcell [dict get $gencache $key] child 0 0 parent [fmt $x] [fmt $oy]
    identify $name
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set dev($name,strips) $strips
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set dev($name,gates) $gates
    set dev($name,d0) $d0
    set dev($name,d1) $d1
    set dev($name,side) $side
    if {$side eq "t"} {
        set dev($name,gy) [expr {$d1 + 0.22}]
    } else {
        set dev($name,gy) [expr {$d0 - 0.22}]
    }
}

# width of a device's diffusion, to place rows edge to edge
proc span {sizename} {
    lassign [fingers $sizename] w l nf
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# devices drawn as mirror images of a partner; with an odd number of fingers their d and s swap sides
set mirrored {mswn meqn mcnn m2n mprp mcpn m1n mbn1 mbn2 mbp1 mbp2
    ma1b ma2b ma1d ma2d mb1b mb2b mb1d mb2d sn0 sn1 sn2 sn3 sn4}

# strips of one terminal: d on even strips, s on odd ones
proc strips_of {name term} {
    global dev mirrored
    if {[lsearch -exact $mirrored $name] >= 0 && [llength $dev($name,strips)] % 2 == 0} {
        set term [expr {$term eq "d" ? "s" : "d"}]
    }
    set result {}
    set i 0
    foreach sx $dev($name,strips) {
        if {($term eq "d" && $i % 2 == 0) || ($term eq "s" && $i % 2 == 1)} {lappend result $sx}
        incr i
    }
    return $result
}

# a terminal's strips in metal1 straight to a rail edge at ry
proc torail {name term ry} {
    global dev
    foreach sx [strips_of $name $term] {
        if {$dev($name,side) eq "t"} {
            rect metal1 [expr {$sx - 0.13}] $ry [expr {$sx + 0.13}] [expr {$dev($name,d0) + 0.2}]
        } else {
            rect metal1 [expr {$sx - 0.13}] [expr {$dev($name,d1) - 0.2}] [expr {$sx + 0.13}] $ry
        }
    }
}

# a terminal's strips up or down to a track, through a via1 at the gate end of each strip
proc hook {name term net track} {
    global dev
    foreach sx [strips_of $name $term] {
        # the strip's metal1 grows toward the rail, away from the gates, for the minimum area
        if {$dev($name,side) eq "t"} {
            set vy [expr {$dev($name,d1) - 0.22}]
            rect metal1 [expr {$sx - 0.13}] [expr {$vy - 0.25}] [expr {$sx + 0.13}] [expr {$vy + 0.15}]
        } else {
            set vy [expr {$dev($name,d0) + 0.22}]
            rect metal1 [expr {$sx - 0.13}] [expr {$vy - 0.15}] [expr {$sx + 0.13}] [expr {$vy + 0.25}]
        }
        drop $net $sx $vy $track [expr {$dev($name,side) eq "t" ? "metal2" : "metal4"}]
    }
}

# the gate bar, extended to the left (l) or right (r) of the device, to a track
proc ghook {name net track {where l} {layer ""}} {
    global dev
    set gy $dev($name,gy)
    set first [lindex $dev($name,strips) 0]
    set last [lindex $dev($name,strips) end]
    if {$where eq "l"} {
        set vx [expr {$first - 0.55}]
        rect metal1 [expr {$vx - 0.1}] [expr {$gy - 0.08}] [expr {$first + 0.2}] [expr {$gy + 0.08}]
    } else {
        set vx [expr {$last + 0.55}]
        rect metal1 [expr {$last - 0.2}] [expr {$gy - 0.08}] [expr {$vx + 0.1}] [expr {$gy + 0.08}]
    }
    if {$dev($name,side) eq "t"} {
        set vy [expr {$gy + 0.07}]
    } else {
        set vy [expr {$gy - 0.07}]
    }
    if {$layer eq ""} {set layer [expr {$dev($name,side) eq "t" ? "metal2" : "metal4"}]}
    drop $net $vx $vy $track $layer
}

# tracks: one height per net, kept for the whole slice, on metal3 or, for long low-capacitance runs, metal5
proc track {name y {layer metal3}} {
    global tracky trackx tracklayer
    set tracklayer($name) $layer
    if {[info exists tracky($name)] && abs($tracky($name) - $y) > 1e-6} {
        error "track $name asked at two heights"
    }
    set tracky($name) $y
    if {![info exists trackx($name)]} {set trackx($name) {}}
}

proc tracks {names y0 step {layer metal3}} {
    set y $y0
    foreach name $names {
        # a dot keeps a height free
        if {$name ne "."} {track $name $y $layer}
        set y [expr {$y + $step}]
    }
}

# a metal4 column's via onto a track
proc onto {x name} {
    global tracky tracklayer
    if {$tracklayer($name) eq "metal5"} {
        via4 $x $tracky($name)
    } else {
        via3 $x $tracky($name)
    }
}

# the two tracks of a differential pair run equally far
set pairs {LATP LATN p.REFP p.REFN p.SA p.SB}

proc finish_tracks {} {
    global tracky trackx tracklayer pairs
    foreach {a b} $pairs {
        if {[info exists trackx($a)] && [info exists trackx($b)]} {
            set both [concat $trackx($a) $trackx($b)]
            set trackx($a) $both
            set trackx($b) $both
        }
    }
    set spans {}
    foreach t [array names tracky] {
        set xs $trackx($t)
        if {[llength $xs] == 0} continue
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [expr {max([tcl::mathfunc::max {*}$xs], $lo + 0.4)}]
        rect $tracklayer($t) [expr {$lo - 0.15}] [expr {$tracky($t) - 0.15}] [expr {$hi + 0.15}] [expr {$tracky($t) + 0.15}]
        lappend spans [list $t $tracky($t) $lo $hi]
    }
    set bad 0
    foreach a $spans {
        foreach b $spans {
            lassign $a na ya la ha
            lassign $b nb yb lb hb
            if {[string compare $na $nb] >= 0} continue
            if {$tracklayer($na) ne $tracklayer($nb)} continue
            if {abs($ya - $yb) < 0.51 && $la < $hb + 0.51 && $lb < $ha + 0.51} {
                puts "warning: tracks $na and $nb overlap"
                incr bad
            }
        }
    }
    return $bad
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    label $name c $layer
    port make
}

# rows: NMOS diffusions stand on yn, PMOS diffusions hang from yp
set yn [expr {$rail + 0.7}]
set yp [expr {$height - $rail - 0.7}]
set gap 1.3

# place a row left to right from x; each entry is name type size
proc row {x y side entries} {
    global gap
    foreach entry $entries {
        lassign $entry name type sizename joined
        if {$joined eq ""} {set joined 1}
        set w [span $sizename]
        mos $name $type $sizename [expr {$x + $w / 2.0}] $y $side $joined
        set x [expr {$x + $w + $gap}]
    }
    return $x
}

# input pairs: two common-centroid quads with dummies at the row ends, tails outside them
# pair a compares INP with REFP, pair b INN with REFN, and their drains cross onto DN and DP
proc inputs {x} {
    global yn rail size gap dev
    lassign $size(unit) w l nf
    set fw [expr {$w / $nf}]
    set y2 [expr {$yn + 2 * $fw + 7.75}]

    set x [row $x $yn t {{mta0 sg13_lv_nmos tail} {mtb0 sg13_lv_nmos tail}}]
    set xq $x
    set x [row $x $yn t {
        {xa1 sg13_lv_nmos dummy} {ma1a sg13_lv_nmos unit} {ma2a sg13_lv_nmos unit} {ma2b sg13_lv_nmos unit} {ma1b sg13_lv_nmos unit} {xa2 sg13_lv_nmos dummy}
        {xb1 sg13_lv_nmos dummy} {mb1a sg13_lv_nmos unit} {mb2a sg13_lv_nmos unit} {mb2b sg13_lv_nmos unit} {mb1b sg13_lv_nmos unit} {xb2 sg13_lv_nmos dummy}}]
    row [expr {$xq - [span mna] - $gap}] $y2 b {{mna sg13_lv_nmos mna}}
    row $xq $y2 b {
        {xa3 sg13_lv_nmos dummy} {ma2c sg13_lv_nmos unit} {ma1c sg13_lv_nmos unit} {ma1d sg13_lv_nmos unit} {ma2d sg13_lv_nmos unit} {xa4 sg13_lv_nmos dummy}
        {xb3 sg13_lv_nmos dummy} {mb2c sg13_lv_nmos unit} {mb1c sg13_lv_nmos unit} {mb1d sg13_lv_nmos unit} {mb2d sg13_lv_nmos unit} {xb4 sg13_lv_nmos dummy}
        {mnb sg13_lv_nmos mna}}
    set x [row $x $yn t {{mtb1 sg13_lv_nmos tail} {mta1 sg13_lv_nmos tail}}]

    # gate capacitors from each input to the opposite output
    foreach {name gate drain} {mna INP DP mnb INN DN} {
        gather $name d $drain
        gather $name s $drain
        ghook $name $gate p.$gate [expr {$name eq "mna" ? "l" : "r"}]
    }
    foreach {name source side} {mta0 SA l mtb0 SB r mtb1 SB l mta1 SA r} {
        torail $name s $rail
        hook $name d $source p.$source
        ghook $name NBIAS p.NBIAS $side
    }
    foreach {pair first second gfirst gsecond dfirst dsecond} {a 1 2 INP REFP DN DP b 1 2 INN REFN DP DN} {
        set source [string toupper S$pair]
        foreach unit {a b c d} {
            set side [expr {$unit eq "a" || $unit eq "c" ? "l" : "r"}]
            gather m$pair$first$unit d $dfirst
            hook m$pair$first$unit s $source p.$source
            ghook m$pair$first$unit $gfirst p.$gfirst $side
            gather m$pair$second$unit d $dsecond
            hook m$pair$second$unit s $source p.$source
            ghook m$pair$second$unit $gsecond p.$gsecond $side
        }
        foreach dummy {1 2} {
            torail x$pair$dummy d $rail
            torail x$pair$dummy s $rail
            ghook x$pair$dummy VSS p.VSS [expr {$dummy == 1 ? "l" : "r"}]
        }
        foreach dummy {3 4} {
            hook x$pair$dummy d VSS p.VSS
            hook x$pair$dummy s VSS p.VSS
            ghook x$pair$dummy VSS p.VSS [expr {$dummy == 3 ? "l" : "r"}]
        }
    }

    # a substrate tie along the top of the upper row, joined to VSS through the strips of its
    # dummies: the rail's tie is 20.6 um from the row's upper end, and the kit's rule LU.b allows
    # 20 um from every part of N+ diffusion to a tie; the tie clears the row's strip ends by 0.57 um,
    # which are the same for both outputs
    set yt [expr {$y2 + 0.7}]
    set x0 [expr {[lindex $dev(mna,strips) 0] - 0.15}]
    set x1 [expr {[lindex $dev(mnb,strips) end] + 0.15}]
    rect psubdiff $x0 [expr {$yt - 0.3}] $x1 [expr {$yt + 0.3}]
    rect psubdiffcont [expr {$x0 + 0.1}] [expr {$yt - 0.1}] [expr {$x1 - 0.1}] [expr {$yt + 0.1}]
    rect metal1 $x0 [expr {$yt - 0.2}] $x1 [expr {$yt + 0.2}]
    foreach name {xa3 xa4 xb3 xb4} {
        foreach sx $dev($name,strips) {
            rect metal1 [expr {$sx - 0.13}] [expr {$dev($name,d1) - 0.2}] [expr {$sx + 0.13}] $yt
        }
    }
    return $x
}

# output lines: the drains of each row meet on a metal4 line across the row, and one metal5
# column per output joins the two rows, passes the branch lines on metal4 and turns toward the
# latch, far from wide metal and from the other output
set drainy(DP,low) 3.0
set drainy(DN,low) 5.5
set drainy(DN,high) 16.7
set drainy(DP,high) 18.3
set outy(DP) 26.0
set outy(DN) 29.8
set crossy 18.85

proc gather {name term net} {
    global dev drainy drainx
    set row [expr {$dev($name,side) eq "t" ? "low" : "high"}]
    foreach sx [strips_of $name $term] {
        stack $sx $drainy($net,$row)
        lappend drainx($net,$row) $sx
    }
}

# a metal4 column from y0 up to a metal5 output line at x
proc up_to_line {net x y0 line} {
    global outy
    rect metal4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$outy($line) + 0.15}]
    via4 $x $outy($line)
    note_vertical m4:$net $x $y0 $outy($line)
}

proc output_lines {xdn xdp ends} {
    global drainy drainx outy crossy
    foreach net {DN DP} x [list $xdn $xdp] {
        foreach row {low high} {
            set xs [concat $drainx($net,$row) $x]
            set y $drainy($net,$row)
            rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
            via4 $x $y
        }
        set end [dict get $ends $net]
        rect metal5 [expr {$x - 0.15}] [expr {$drainy($net,low) - 0.15}] [expr {$x + 0.15}] [expr {$crossy + 0.15}]
        via4 $x $crossy
        up_to_line OUT$net $x $crossy $net
        rect metal5 [expr {$x - 0.15}] [expr {$outy($net) - 0.15}] [expr {$end + 0.15}] [expr {$outy($net) + 0.15}]
    }
}

# the gate and drain nodes of the two halves share a height, each on its own half
proc latch_tracks {} {
    global tracky
    tracks {GATEP . g.N . g.P . l.VSS1 TAIL1 STROBE CONNECT l.VSS2 . DRAINN . l.VSS3 . LATP . LATN .
        l.VSS4 STROBEB CONNECTB TAIL2 l.VSS5} 7.8 0.55
    track GATEN $tracky(GATEP)
    track DRAINP $tracky(DRAINN)
}

# a PMOS input switch in the NMOS row, on its own nwell island with a tie to the VDD rail
proc island {name} {
    global dev height rail
    set x0 [expr {[lindex $dev($name,strips) 0] - 0.46}]
    set x1 [expr {[lindex $dev($name,strips) end] + 0.46}]
    set xc [expr {($x0 + $x1) / 2.0}]
    set ty [expr {$dev($name,gy) + 0.9}]
    rect nwell $x0 [expr {$dev($name,d0) - 0.31}] $x1 [expr {$ty + 0.55}]
    rect nsubdiff [expr {$xc - 0.3}] [expr {$ty - 0.3}] [expr {$xc + 0.3}] [expr {$ty + 0.3}]
    rect nsubdiffcont [expr {$xc - 0.08}] [expr {$ty - 0.08}] [expr {$xc + 0.08}] [expr {$ty + 0.08}]
    rect metal1 [expr {$xc - 0.15}] [expr {$ty - 0.15}] [expr {$xc + 0.15}] [expr {$height - $rail}]
}

# a switch source straight up to its metal5 output line
proc rise {name net line} {
    global dev
    foreach sx [strips_of $name s] {
        set vy [expr {$dev($name,d1) - 0.22}]
        rect metal1 [expr {$sx - 0.13}] [expr {$vy - 0.25}] [expr {$sx + 0.13}] [expr {$vy + 0.15}]
        stack $sx $vy
        up_to_line $net $sx $vy $line
    }
}

# latch, mirrored about its own vertical centre line
proc latch {x} {
    global yn yp rail height gap dev tracky trackx
    # the latch nodes keep an empty track on each side, because a VSS shield beside them would
    # double their load; the mirror still gives both halves the same neighbours
    latch_tracks
    set xs [expr {$x - 1.0}]
    drop VSS $xs [expr {$rail - 0.2}] l.VSS5
    foreach shield {l.VSS1 l.VSS2 l.VSS3 l.VSS4} {
        via2 $xs $tracky($shield)
        lappend trackx($shield) $xs
    }

    set xn [row $x $yn t {{mci1 sg13_lv_nmos mci1} {msi1 sg13_lv_nmos msi1}}]
    set xp [row $x $yp b {{mci2 sg13_lv_pmos mci2} {msi2 sg13_lv_pmos msi2}}]
    set left [expr {max($xn, $xp) + 0.5}]

    # the input switches sit in the NMOS row between the equalizer and the first-stage gates,
    # to keep the gate nodes a few microns long
    set inner {meq sg13_lv_nmos msw sg13_lv_pmos m1 sg13_lv_nmos mcn sg13_lv_nmos m2 sg13_lv_nmos}
    set nhalf [expr {[span meq] + [span msw] + [span m1] + [span mcn] + [span m2] + 5 * $gap}]
    set half [expr {$nhalf + [span mt1drawn] / 2.0 + $gap}]
    set axis [expr {$left + $half}]

    mos mt1 sg13_lv_nmos mt1drawn $axis $yn t
    mos mt2 sg13_lv_pmos mt2 $axis $yp b
    foreach {side sign} {p -1 n 1} {
        set edge [expr {[span mt1drawn] / 2.0 + $gap}]
        foreach {sizename type} $inner {
            set w [span $sizename]
            mos $sizename$side $type $sizename [expr {$axis + $sign * ($edge + $w / 2.0)}] $yn t
            set edge [expr {$edge + $w + $gap}]
        }
    }

    # PMOS row: the cross pair beside the tail, the reset devices outside the switch islands
    set reach [expr {[span mt2] / 2.0 + $gap + [span mcp] / 2.0}]
    set outer [expr {[span mt1drawn] / 2.0 + 2 * $gap + [span meq] + [span msw] + 0.8 + [span mpr] / 2.0}]
    mos mcpp sg13_lv_pmos mcp [expr {$axis - $reach}] $yp b
    mos mcpn sg13_lv_pmos mcp [expr {$axis + $reach}] $yp b
    mos mprn sg13_lv_pmos mpr [expr {$axis - $outer}] $yp b
    mos mprp sg13_lv_pmos mpr [expr {$axis + $outer}] $yp b

    # inverters for CONNECTB and STROBEB
    torail mci1 s $rail
    hook mci1 d CONNECTB CONNECTB
    ghook mci1 CONNECT CONNECT
    torail mci2 s [expr {$height - $rail}]
    hook mci2 d CONNECTB CONNECTB
    ghook mci2 CONNECT CONNECT
    torail msi1 s $rail
    hook msi1 d STROBEB STROBEB
    ghook msi1 STROBE STROBE
    torail msi2 s [expr {$height - $rail}]
    hook msi2 d STROBEB STROBEB
    ghook msi2 STROBE STROBE

    # input switches and the input short; the short's two columns and the first-stage gate
    # columns leave on metal4 beside metal2 ones, so that no two columns of these nodes run side by side
    island mswp
    island mswn
    hook mswp d GATEP GATEP
    rise mswp PREP DP
    ghook mswp CONNECTB CONNECTB r
    hook mswn d GATEN GATEN
    rise mswn PREN DN
    ghook mswn CONNECTB CONNECTB l
    hook meqp d GATEP GATEP
    ghook meqp LATP LATP r
    hook meqn d GATEN GATEN
    ghook meqn LATN LATN l

    # each gate node on its own half, the two sharing one height; the short's far terminals cross
    # the axis on two tracks of their own and drop onto the other half
    foreach {name net cross} {meqp GATEN g.N meqn GATEP g.P} {
        set sx [lindex [strips_of $name s] 0]
        set vy [expr {$dev($name,d1) - 0.22}]
        rect metal1 [expr {$sx - 0.13}] [expr {$vy - 0.25}] [expr {$sx + 0.13}] [expr {$vy + 0.15}]
        drop $net $sx $vy $cross metal4
        set xd [expr {2 * $axis - $sx + ($sx < $axis ? 1.01 : -1.01)}]
        riser $net $xd $tracky($net) $tracky($cross) [list $net $cross]
    }

    # first stage
    torail mt1 s $rail
    hook mt1 d TAIL1 TAIL1
    ghook mt1 STROBE STROBE l
    ghook mt1 STROBE STROBE r
    hook m1p d DRAINN DRAINN
    hook m1p s TAIL1 TAIL1
    ghook m1p GATEP GATEP r metal4
    hook m1n d DRAINP DRAINP
    hook m1n s TAIL1 TAIL1
    ghook m1n GATEN GATEN l metal4
    torail mprn d [expr {$height - $rail}]
    hook mprn s DRAINN DRAINN
    ghook mprn STROBE STROBE l
    torail mprp d [expr {$height - $rail}]
    hook mprp s DRAINP DRAINP
    ghook mprp STROBE STROBE r

    # second stage
    torail mt2 s [expr {$height - $rail}]
    hook mt2 d TAIL2 TAIL2
    ghook mt2 STROBEB STROBEB l
    ghook mt2 STROBEB STROBEB r
    hook mcpp d TAIL2 TAIL2
    hook mcpp s LATP LATP
    ghook mcpp LATN LATN r
    hook mcpn d TAIL2 TAIL2
    hook mcpn s LATN LATN
    ghook mcpn LATP LATP l
    torail mcnp s $rail
    hook mcnp d LATP LATP
    ghook mcnp LATN LATN r
    torail mcnn s $rail
    hook mcnn d LATN LATN
    ghook mcnn LATP LATP l
    torail m2p s $rail
    hook m2p d LATP LATP
    ghook m2p DRAINN DRAINN l
    torail m2n s $rail
    hook m2n d LATN LATN
    ghook m2n DRAINP DRAINP r

    # the shields run the whole width
    foreach shield {l.VSS1 l.VSS2 l.VSS3 l.VSS4 l.VSS5} {
        lappend trackx($shield) [expr {$axis + $half - 0.5}]
    }
    return [expr {$axis + $half}]
}

# NOR SR latch, SET from LATP and RESET from LATN; its NMOS row stands just under the PMOS row's
# well, so that the cross-coupled nodes stay a few microns long
proc sr_latch {x} {
    global yp rail height
    tracks {Q . QB QX QBX} 23.9 0.6
    set xn [row $x 22.0 t {{mqn1 sg13_lv_nmos srn} {mqn2 sg13_lv_nmos srn} {mbn2 sg13_lv_nmos srn} {mbn1 sg13_lv_nmos srn}}]
    set xp [row $x $yp b {{mqp1 sg13_lv_pmos srp} {mqp2 sg13_lv_pmos srp} {mbp2 sg13_lv_pmos srp} {mbp1 sg13_lv_pmos srp}}]

    torail mqp1 s [expr {$height - $rail}]
    hook mqp1 d QX QX
    ghook mqp1 LATN LATN l
    hook mqp2 s QX QX
    hook mqp2 d Q Q
    ghook mqp2 QB QB l
    torail mbp1 s [expr {$height - $rail}]
    hook mbp1 d QBX QBX
    ghook mbp1 LATP LATP r
    hook mbp2 s QBX QBX
    hook mbp2 d QB QB
    ghook mbp2 Q Q r
    torail mqn1 s $rail
    hook mqn1 d Q Q
    ghook mqn1 LATN LATN l
    torail mqn2 s $rail
    hook mqn2 d Q Q
    ghook mqn2 QB QB l
    torail mbn1 s $rail
    hook mbn1 d QB QB
    ghook mbn1 LATP LATP r
    torail mbn2 s $rail
    hook mbn2 d QB QB
    ghook mbn2 Q Q r

    # a substrate tie under the raised NMOS row, on the source lines to the VSS rail
    set ties {}
    foreach name {mqn1 mqn2 mbn2 mbn1} {set ties [concat $ties [strips_of $name s]]}
    set yt 21.2
    rect psubdiff [expr {[tcl::mathfunc::min {*}$ties] - 0.3}] [expr {$yt - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$ties] + 0.3}] [expr {$yt + 0.3}]
    foreach sx $ties {
        rect psubdiffcont [expr {$sx - 0.08}] [expr {$yt - 0.08}] [expr {$sx + 0.08}] [expr {$yt + 0.08}]
    }
    return [expr {max($xn, $xp)}]
}

# resistor from the kit's generator, centred at x yc
proc res {name type sizename x yc} {
    global size gencache
    lassign $size($sizename) w l
    set key [list $type $w $l]
    if {![dict exists $gencache $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type gen_tmp w $w l $l bar 0 guard 0
        select cell gen_tmp
        dict set gencache $key [instance list celldef gen_tmp]
        delete
    }
    box 0 0 0 0
    getcell [dict get $gencache $key] child 0 0 parent [fmt $x] [fmt $yc]
    identify $name
}

# centre of a resistor's contact heads from its body centre
proc head {type sizename} {
    global size
    set l [lindex $size($sizename) 1]
    return [expr {$l / 2.0 + ($type eq "rppd" ? 0.24 : 0.2)}]
}

# the gate of one finger of a stack, straight up to a track
proc gate_up {name i net trk} {
    global dev
    set gx [lindex $dev($name,gates) $i]
    set gy $dev($name,gy)
    rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] [expr {$gy + 0.35}]
    drop $net $gx [expr {$gy + 0.15}] $trk
}

# the last strip of a stack, out to its right and up to a track
proc stack_out {name net trk} {
    global dev
    set sx [lindex $dev($name,strips) end]
    set ym [expr {($dev($name,d0) + $dev($name,d1)) / 2.0}]
    rect metal1 [expr {$sx - 0.13}] [expr {$ym - 0.1}] [expr {$sx + 0.66}] [expr {$ym + 0.1}]
    drop $net [expr {$sx + 0.55}] $ym $trk
}

# the first strip of a stack to the VSS rail
proc stack_rail {name} {
    global dev rail
    set sx [lindex $dev($name,strips) 0]
    rect metal1 [expr {$sx - 0.13}] $rail [expr {$sx + 0.13}] [expr {$dev($name,d0) + 0.2}]
}

# trim decoder: SIGNB from TRIM5, and one NAND2 per bit and string (GN of TRIM5, GP of SIGNB)
proc decoder {x} {
    global yn yp rail height trim_bits
    set nrow [list {nin sg13_lv_nmos invn}]
    set prow [list {pin sg13_lv_pmos invp}]
    for {set k 0} {$k < $trim_bits} {incr k} {
        foreach string {p n} {
            lappend nrow [list nd$string$k sg13_lv_nmos nandn 0]
            lappend prow [list pd${string}${k}a sg13_lv_pmos nandp] [list pd${string}${k}b sg13_lv_pmos nandp]
        }
    }
    set xn [row $x $yn t $nrow]
    set xp [row $x $yp b $prow]

    torail nin s $rail
    hook nin d SIGNB SIGNB
    ghook nin TRIM5 TRIM5
    torail pin s [expr {$height - $rail}]
    hook pin d SIGNB SIGNB
    ghook pin TRIM5 TRIM5
    for {set k 0} {$k < $trim_bits} {incr k} {
        foreach string {p n} sign {SIGNB TRIM5} {
            set out G[string toupper $string]$k
            stack_rail nd$string$k
            stack_out nd$string$k $out $out
            gate_up nd$string$k 0 TRIM$k TRIM$k
            gate_up nd$string$k 1 $sign $sign
            foreach half {a b} net [list $sign TRIM$k] {
                torail pd$string$k$half s [expr {$height - $rail}]
                hook pd$string$k$half d $out $out
                ghook pd$string$k$half $net $net
            }
        }
    }
    return [expr {max($xn, $xp)}]
}

# metal4 column from y0 up to y1, with vias onto the tracks it passes
proc riser {net x y0 y1 through} {
    global tracky trackx
    rect metal4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    note_vertical m4:$net $x $y0 $y1
    foreach t $through {
        onto $x $t
        lappend trackx($t) $x
    }
}

# a resistor head taken to metal4: string p lands on a metal2 strap, string n on a metal3 one,
# and the riser starts beside the head by dx; returns the riser's foot
proc landing {string x yh top dx} {
    if {$string eq "p"} {
        set ys [expr {$top ? $yh + 0.6 : $yh - 0.6}]
        set rx [expr {$x + $dx}]
        rect metal2 [expr {$x - 0.1}] $yh [expr {$x + 0.1}] $ys
        rect metal2 [expr {min($x, $rx) - 0.1}] [expr {$ys - 0.15}] [expr {max($x, $rx) + 0.1}] [expr {$ys + 0.15}]
        via2 $rx $ys
        set yv [expr {$ys + 0.4}]
        rect metal3 [expr {$rx - 0.13}] [expr {$ys - 0.15}] [expr {$rx + 0.13}] [expr {$yv + 0.15}]
    } else {
        set ys [expr {$top ? $yh - 0.4 : $yh + 0.4}]
        set rx [expr {$x + $dx}]
        set yv $ys
        rect metal2 [expr {$x - 0.1}] $yh [expr {$x + 0.1}] [expr {$top ? $ys - 0.15 : $ys + 0.15}]
        via2 $x $ys
        rect metal3 [expr {min($x, $rx) - 0.15}] [expr {$ys - 0.15}] [expr {max($x, $rx) + 0.15}] [expr {$ys + 0.15}]
    }
    via3 $rx $yv
    return [list $rx $yv]
}

# strap between two heads of one string at the top or bottom of the band
proc strap {string x0 x1 yh top} {
    if {$string eq "p"} {
        set ys [expr {$top ? $yh + 0.6 : $yh - 0.6}]
        foreach x [list $x0 $x1] {rect metal2 [expr {$x - 0.1}] $yh [expr {$x + 0.1}] $ys}
        rect metal2 [expr {$x0 - 0.1}] [expr {$ys - 0.15}] [expr {$x1 + 0.1}] [expr {$ys + 0.15}]
    } else {
        set ys [expr {$top ? $yh - 0.4 : $yh + 0.4}]
        foreach x [list $x0 $x1] {
            rect metal2 [expr {$x - 0.1}] $yh [expr {$x + 0.1}] [expr {$top ? $ys - 0.15 : $ys + 0.15}]
            via2 $x $ys
        }
        rect metal3 [expr {$x0 - 0.15}] [expr {$ys - 0.15}] [expr {$x1 + 0.15}] [expr {$ys + 0.15}]
    }
}

# output cluster: the fixed loads, the ten tap switches and the risers to the latch tracks,
# kept within a few microns so that OUTP and OUTN carry little wiring
proc cluster {x} {
    global size yp height rail tracky trackx gap switch_well dev outy
    set hf [head rppd fixed]
    set ytop [expr {$yp - 0.9}]
    set yfoot [expr {$ytop - 2 * $hf}]

    # switches, mirrored about the cluster's centre
    set xs [expr {$x + 3.8}]
    set entries {}
    for {set k 0} {$k < 5} {incr k} {lappend entries [list sp$k sg13_lv_pmos sw$k]}
    for {set k 4} {$k >= 0} {incr k -1} {lappend entries [list sn$k sg13_lv_pmos sw$k]}
    set xe [expr {[row $xs $yp b $entries] - $gap}]
    set switch_well [list [expr {$xs - 0.6}] [expr {$xe + 0.6}]]
    for {set k 0} {$k < 5} {incr k} {
        hook sp$k d OUTP OUTP
        hook sp$k s BP$k BP$k
        ghook sp$k GP$k GP$k l
        hook sn$k d OUTN OUTN
        hook sn$k s BN$k BN$k
        ghook sn$k GN$k GN$k r
    }

    # the widest switches' drain columns reach up to the output lines
    via4 [lindex [strips_of sp4 d] 0] $outy(DP)
    up_to_line OUTN [lindex [strips_of sn4 d] 0] [expr {$dev(sn4,d0) + 0.5}] DN

    # fixed loads beside the switches, heads to the VDD rail and feet to the output tracks
    foreach {name xr out} [list rlp [expr {$xs - 1.8}] DP rln [expr {$xe + 1.8}] DN] {
        res $name rppd fixed $xr [expr {$ytop - $hf}]
        rect metal1 [expr {$xr - 0.3}] [expr {$ytop - 0.15}] [expr {$xr + 0.3}] [expr {$height - $rail}]
        rect metal2 [expr {$xr - 0.1}] $yfoot [expr {$xr + 0.1}] [expr {$yfoot + 0.55}]
        via2 $xr [expr {$yfoot + 0.4}]
        rect metal3 [expr {$xr - 0.13}] [expr {$yfoot + 0.25}] [expr {$xr + 0.13}] [expr {$yfoot + 0.95}]
        via3 $xr [expr {$yfoot + 0.8}]
        up_to_line OUT$out $xr [expr {$yfoot + 0.65}] $out
    }
    return [expr {$xe + 3.0}]
}

# trim branches: per bit and string a chain of rppd segments from VDD, the strings alternating
# column by column; each chain's far end goes up to its metal5 line to the switch
proc band {x} {
    global size height rail column_pitch trim_bits trim_segment tracky
    set pitch $column_pitch
    set h [head rppd segment]
    set yb [expr {$rail + 1.2}]
    set yt [expr {$yb + 2 * $h}]
    set x0 [expr {$x + $pitch}]

    # from bit 4 (shortest) to bit 0; string p runs right to left, n left to right
    set base 0
    lassign $size(rbit) rw rl
    for {set k [expr {$trim_bits - 1}]} {$k >= 0} {incr k -1} {
        set length [expr {$rl * (1 << ($trim_bits - 1 - $k))}]
        set n [expr {int(round($length / $trim_segment))}]
        if {abs($n * $trim_segment - $length) > 1e-6} {error "bit $k: $length um is no whole number of segments"}
        foreach string {p n} {
            set cols {}
            for {set j 0} {$j < $n} {incr j} {
                set c [expr {$string eq "p" ? $base + 2 * ($n - 1 - $j) : $base + 2 * $j + 1}]
                lappend cols [expr {$x0 + $c * $pitch}]
                res r$string${k}_$j rppd segment [lindex $cols end] [expr {$yb + $h}]
            }
            for {set i 1} {$i < $n} {incr i} {
                set top [expr {$i % 2 == 0}]
                set xa [lindex $cols [expr {$i - 1}]]
                set xb [lindex $cols $i]
                strap $string [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] [expr {$top ? $yt : $yb}] $top
            }
            set dx [expr {$string eq "p" ? 0 : $pitch / 2.0}]
            lassign [landing $string [lindex $cols 0] $yt 1 $dx] rx ry
            riser VDD $rx $ry $tracky(VDDT) VDDT
            set line B[string toupper $string]$k
            lassign [landing $string [lindex $cols end] $yt 1 $dx] rx ry
            riser $line $rx $ry $tracky($line) $line
        }
        set base [expr {$base + 2 * $n + 1}]
    }

    # the VDD track up to the rail
    set xv [expr {$x0 + ($base + 0.5) * $pitch}]
    set yv [expr {$height - $rail - 0.5}]
    rect metal1 [expr {$xv - 0.13}] $yv [expr {$xv + 0.13}] $height
    stack $xv $yv
    riser VDD $xv $tracky(VDDT) $yv VDDT
    return [expr {$xv + 1.0}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a line shared by the whole stack: metal5 (or metal4 where metal5 tracks pass) from edge to edge,
# down to its track at x
proc shared {name x track {layer metal5}} {
    global height tracky trackx
    set ty $tracky($track)
    if {$layer eq "metal5"} {
        port_label $name metal5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
        via4 $x [expr {$ty + 0.45}]
        rect metal4 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.65}]
    } else {
        port_label $name metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
        note_vertical m4:$name $x 0 $height
    }
    via3 $x $ty
    lappend trackx($track) $x
}

# a port at the left or right edge of the slice on its track
proc edge_port {name track x} {
    global tracky trackx
    lappend trackx($track) $x
    port_label $name metal3 [expr {$x - 0.15}] [expr {$tracky($track) - 0.15}] [expr {$x + 0.15}] [expr {$tracky($track) + 0.15}]
}

# the drawing
load slice_comparator
box 0 0 0 0
set xl 0.0

if {[catch {
    # tracks of the input pairs; the drains stay out of this channel
    # INP and INN share one height, each only as long as its own quad, with two free heights and a
    # static track on either side, so that the two inputs see the same neighbours and not each other
    lassign $size(unit) w l nf
    tracks {p.SA p.SB p.VSS . . p.INP . . p.NBIAS p.REFN . p.REFP} [expr {$yn + $w / $nf + 0.8}] 0.55
    track p.INN $tracky(p.INP)

    # tracks that run through several regions
    tracks {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIGNB} 4.0 0.55
    tracks {GP0 GP1 GP2 GP3 GP4 GN4 GN3 GN2 GN1 GN0} 19.35 0.55
    latch_tracks

    # the branch lines run on metal5 from the load band over the decoder and the input pairs to the
    # switches; they carry static current only, and each is cut off from its output while its switch is open
    tracks {BP0 BP1 BP2 BP3 BP4 BN4 BN3 BN2 BN1 BN0} 19.6 0.55 metal5
    track VDDT 18.2

    # the switch drains meet just under the switches
    track OUTP 25.0
    track OUTN 25.0

    # the load band and the decoder at the left edge, so that the SR latch can end the slice beside
    # its Q port and only static lines cross the input pairs; the trim and reference tracks pass
    # over the band between its metal3 straps
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        edge_port TRIM$bit TRIM$bit [expr {$xl + 0.15}]
    }
    set x [band $xl]
    set xdecoder $x
    set x [decoder [expr {$x + 1.0}]]

    # the shared input lines on metal4 under the branch lines, INP left of the input pairs and INN
    # right of them, each with an NBIAS column and a drop of the dummy track to the VSS rail beside
    # it at the same distances, so that both carry the same wiring
    shared NBIAS [expr {$x + 0.2}] p.NBIAS metal4
    drop VSS [expr {$x + 0.8}] [expr {$rail - 0.2}] p.VSS
    shared INP [expr {$x + 2.7}] p.INP metal4
    set x [inputs [expr {$x + 4.2}]]
    shared INN [expr {$x + 0.2}] p.INN metal4
    drop VSS [expr {$x + 2.1}] [expr {$rail - 0.2}] p.VSS
    shared NBIAS [expr {$x + 2.7}] p.NBIAS metal4
    set x [expr {$x + 1.7}]
    edge_port REFP p.REFP [expr {$xl + 0.15}]
    edge_port REFN p.REFN [expr {$xl + 0.15}]
    set xcluster $x
    set x [cluster [expr {$x + 1.0}]]

    # the clock lines ahead of the latch, away from the SR latch inputs and 2 um apart, because both
    # are charged every period
    set xlatch $x
    shared STROBE [expr {$x + 0.8}] STROBE metal4
    shared CONNECT [expr {$x + 2.8}] CONNECT metal4
    set x [latch [expr {$x + 4.4}]]
    set centre [expr {([lindex $dev(xa2,strips) end] + [lindex $dev(xb1,strips) 0]) / 2.0}]
    set ends [list DN [lindex [strips_of mswn s] 0] DP [lindex [strips_of mswp s] 0]]
    output_lines [expr {$centre - 2.5}] [expr {$centre + 2.5}] $ends
    set x [sr_latch [expr {$x + 1.0}]]
    set xr [expr {$x + 1.0}]
    edge_port Q Q [expr {$xr - 0.15}]

    if {[check_verticals] > 0} {
        puts "warning: metal columns of two nets collide"
    }
    if {[finish_tracks] > 0} {
        puts "warning: tracks of two nets overlap"
    }

    # rails with their substrate and well ties; the nwell runs along the VDD rail for the stacked neighbour
    rect metal1 $xl 0 $xr $rail
    # the tap reaches the edge, so that the implants of two slices meeting at VSS merge
    rect psubdiff [expr {$xl + 0.3}] 0 [expr {$xr - 0.3}] [expr {$rail - 0.15}]
    rect psubdiffcont [expr {$xl + 0.4}] 0.3 [expr {$xr - 0.4}] [expr {$rail - 0.3}]
    rect metal1 $xl [expr {$height - $rail}] $xr $height
    set ywell [expr {$yp - [lindex $size(sw4) 0] - 0.5}]
    rect nwell $xdecoder $ywell $xcluster $height
    rect nwell [lindex $switch_well 0] $ywell [lindex $switch_well 1] $height
    rect nwell $xlatch [expr {$yp - 6.0}] $xr $height
    rect nwell $xl [expr {$height - $rail - 0.5}] $xr $height
    rect nsubdiff [expr {$xl + 0.3}] [expr {$height - $rail + 0.25}] [expr {$xr - 0.3}] [expr {$height - 0.25}]
    rect nsubdiffcont [expr {$xl + 0.4}] [expr {$height - $rail + 0.32}] [expr {$xr - 0.4}] [expr {$height - 0.32}]
    port_label VSS metal1 $xl 0 $xr $rail
    port_label VDD metal1 $xl [expr {$height - $rail}] $xr $height

    select top cell
    puts "slice [box values]"
    drc check
    drc catchup
    puts "magic drc errors: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "drc: $why [llength $boxes] [lindex $boxes 0]" }
    file mkdir build/layout
    gds write build/layout/slice_comparator.gds
} message]} {
    puts "error: $message"
    puts $errorInfo
    exit 1
}
quit -noprompt
