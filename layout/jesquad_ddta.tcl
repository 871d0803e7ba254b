# SIZES: total W, L and fingers of every device (MIM: W and L; resistor: W and L of each segment),
# as in the leaf schematics; dummies take their neighbours' entries
array set size {
    XMB      {8.0 16 1}
    XM3      {16 16 1}
    XM4      {16 16 1}
    XM1      {36 0.18 6}
    XM2      {36 0.18 6}
    XM7      {24 0.18 4}
    XM8      {24 0.18 4}
    XCB1Y1   {22.4 22.4}
    XMN1Y1A  {2.8 13.3 1}
    XMN1Y1B  {2.8 13.3 1}
    XMD1Y1A  {48 0.17 4}
    XMD1Y1B  {48 0.17 4}
    XMD1Y1C  {48 0.17 4}
    XMD1Y1D  {48 0.17 4}
    XMU1Y1A  {48 0.17 4}
    XMU1Y1B  {48 0.17 4}
    XMU1Y1C  {48 0.17 4}
    XMU1Y1D  {48 0.17 4}
    XMF1Y1A  {192 0.16 32}
    XMF1Y1B  {192 0.16 32}
    XCB1Y3   {22.4 22.4}
    XMN1Y3A  {2.8 13.3 1}
    XMN1Y3B  {2.8 13.3 1}
    XMD1Y3A  {48 0.17 4}
    XMD1Y3B  {48 0.17 4}
    XMD1Y3C  {48 0.17 4}
    XMD1Y3D  {48 0.17 4}
    XMU1Y3A  {48 0.17 4}
    XMU1Y3B  {48 0.17 4}
    XMU1Y3C  {48 0.17 4}
    XMU1Y3D  {48 0.17 4}
    XMF1Y3A  {192 0.16 32}
    XMF1Y3B  {192 0.16 32}
    XCB2Y2   {22.4 22.4}
    XMN2Y2A  {2.8 13.3 1}
    XMN2Y2B  {2.8 13.3 1}
    XMD2Y2A  {48 0.17 4}
    XMD2Y2B  {48 0.17 4}
    XMD2Y2C  {48 0.17 4}
    XMD2Y2D  {48 0.17 4}
    XMU2Y2A  {48 0.17 4}
    XMU2Y2B  {48 0.17 4}
    XMU2Y2C  {48 0.17 4}
    XMU2Y2D  {48 0.17 4}
    XMF2Y2A  {192 0.16 32}
    XMF2Y2B  {192 0.16 32}
    XCB2FB   {22.4 22.4}
    XMN2FBA  {2.8 13.3 1}
    XMN2FBB  {2.8 13.3 1}
    XMD2FBA  {48 0.17 4}
    XMD2FBB  {48 0.17 4}
    XMD2FBC  {48 0.17 4}
    XMD2FBD  {48 0.17 4}
    XMU2FBA  {48 0.17 4}
    XMU2FBB  {48 0.17 4}
    XMU2FBC  {48 0.17 4}
    XMU2FBD  {48 0.17 4}
    XMF2FBA  {192 0.16 32}
    XMF2FBB  {192 0.16 32}
    XM11     {48 0.18 8}
    XM12     {48 0.18 8}
    XM5      {3 3 1}
    XM6      {3 3 1}
    XM9      {1.8 3 1}
    XM10     {1.8 3 1}
    XM15     {3 3 1}
    XM16     {3 3 1}
    XM17A    {8 0.15 1}
    XM17B    {64 0.15 8}
    XM18A    {8 0.15 1}
    XM18B    {64 0.15 8}
    XM22     {32 16 1}
    XM21A    {16 0.15 2}
    XM21B    {128 0.15 16}
    XM20A    {80 0.15 8}
    XM20B    {640 0.15 64}
    XM19     {64 4 4}
    XCC      {45 45}
    XRZ      {0.35 57}
    TA_XM1   {408 0.25 24}
    TA_XM2   {408 0.25 24}
    TA_XM11  {0.42 1 1}
    TA_XM12  {0.42 15 1}
    TA_XM3   {5.6 4 4}
    TA_XM3C  {11.2 0.5 8}
    TA_XM4   {5.6 4 4}
    TA_XM4C  {11.2 0.5 8}
    TA_XM9   {1.4 4 1}
    TA_XM9C  {2.8 0.5 2}
    TA_XM10  {1.4 4 1}
    TA_XM10C {2.8 0.5 2}
    TA_XM6   {4.2 4 3}
    TA_XM6C  {8.4 0.5 6}
    TA_XM5   {4.2 4 3}
    TA_XM5C  {8.4 0.5 6}
    TA_XM7L1 {54 0.18 3}
    TA_XM7L2 {54 0.18 3}
    TA_XM7L3 {54 0.18 3}
    TA_XM7C  {96 0.18 6}
    TA_XM8L1 {54 0.18 3}
    TA_XM8L2 {54 0.18 3}
    TA_XM8L3 {54 0.18 3}
    TA_XM8C  {96 0.18 6}
}

# SPACING, in microns
set gap_x      1.4   ;# between cells of a row; keeps unrelated n-wells 1.27 apart
set track_w    0.34
set track_p    1.0
set via_w      0.26
set via_end    0.1   ;# metal past a via along the wire, for the adjacent-side enclosure
set chan_edge  0.8   ;# from a row's cells to its nearest track
set trunk_p    1.0
set trunk_edge 2.0
set cap_max    30.0  ;# the generator's largest MIM side
set pad_gap    1.4   ;# MIM plate to its top-plate landing pad

set gen(p) sky130_fd_pr__pfet_01v8
set gen(n) sky130_fd_pr__nfet_01v8_lvt
set gen(c) sky130_fd_pr__cap_mim_m3_1
set gen(r) sky130_fd_pr__res_high_po_0p35
set polycont(p) 0.32
set polycont(n) 0.275

# UNITS: internal, 200 to the micron
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc paintbox {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {layer x y {size 0}} {
    global via_w
    if {$size == 0} {set size [u $via_w]}
    set h [expr {$size / 2}]
    paintbox $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$layer == "via1"} {
        # metal1 pad for via.5a in either direction
        set h [expr {$h + [u 0.03]}]
        paintbox metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    if {$layer == "via2"} {
        set h [expr {$h + [u 0.05]}]
        paintbox metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# A vertical or horizontal wire whose ends pass the via centres by the enclosure
proc wire {layer x1 y1 x2 y2 {width 0}} {
    global via_w via_end
    if {$width == 0} {set width [u $via_w]}
    set h [expr {$width / 2}]
    set e [expr {[u $via_w] / 2 + [u $via_end]}]
    if {$x1 == $x2} {
        paintbox $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $e}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $e}]
    } else {
        paintbox $layer [expr {min($x1,$x2) - $e}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $e}] [expr {$y1 + $h}]
    }
}

# GENERATED CELLS
# Each new cell waits a few units from the last: Magic refuses a copy on top of another
proc gencell {inst kind args} {
    global gen staged
    select clear
    incr staged 2
    box values $staged 0 $staged 0
    magic::gencell sky130::$gen($kind) $inst {*}$args
    select cell $inst
    return [box values]
}

# Finger pitch, from the widths of two probe cells that differ by one finger
proc pitch {kind w l} {
    global pitch_cache
    set key "$kind $w $l"
    if {![info exists pitch_cache($key)]} {
        set b2 [gencell probe2 $kind w $w l $l nf 2 guard 1]
        delete
        set b3 [gencell probe3 $kind w $w l $l nf 3 guard 1]
        delete
        set pitch_cache($key) [expr {([lindex $b3 2] - [lindex $b3 0]) - ([lindex $b2 2] - [lindex $b2 0])}]
    }
    return $pitch_cache($key)
}

# One MOS cell: its size, the nets on D G S B, whether drain and source change sides, and any
# further generator parameters
proc mos {inst kind W L nf nets {flip 0} {extra {}}} {
    global cell
    set w [expr {$W / double($nf)}]
    set b [gencell $inst $kind w $w l $L nf $nf guard 1 {*}$extra]
    set cell($inst) [list mos $kind $w $L $nf $nets [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}] $flip]
    if {$nf > 1} {pitch $kind $w $L}
    return $inst
}

# One MIM cell or a square array of equal units: nets on the top and bottom plates
proc mim {inst W L nets} {
    global cell cap_max pad_gap
    set n [expr {int(ceil(max($W, $L) / $cap_max))}]
    set W [expr {double($W)}]
    set L [expr {double($L)}]
    set units {}
    for {set k 0} {$k < $n * $n} {incr k} {
        set name [expr {$n == 1 ? $inst : "${inst}_$k"}]
        set b [gencell $name c w [expr {$W / $n}] l [expr {$L / $n}]]
        set bw [expr {[lindex $b 2] - [lindex $b 0]}]
        set bh [expr {[lindex $b 3] - [lindex $b 1]}]
        set cell($name) [list mim c [expr {$W / $n}] [expr {$L / $n}] 1 $nets $bw \
            [expr {$bh + [u 1.8] + [u $pad_gap] + [u 1.6]}] 0]
        lappend units $name
    }
    return $units
}

# One poly resistor cell: nets on its top and bottom heads and on its substrate ring
proc res {inst W L nets} {
    global cell
    set b [gencell $inst r w $W l $L guard 1]
    set cell($inst) [list res r $W $L 1 $nets [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}] 0]
    return $inst
}

# Exits of a cell placed with its frame's lower left at x y: {net up|down x y}
proc place {inst x y} {
    global cell polycont pitch_cache
    lassign $cell($inst) type kind w l nf nets bw bh flip
    select cell $inst
    if {$type == "mim"} {
        move to [expr {$x / 200.0}]um [expr {($y + [u 1.8]) / 200.0}]um
        return [mim_wires $inst $nets]
    }
    if {$type == "res"} {
        move to [expr {$x / 200.0}]um [expr {$y / 200.0}]um
        return [res_wires $inst $x $y]
    }
    move to [expr {$x / 200.0}]um [expr {$y / 200.0}]um
    lassign $nets d g s bulk
    set cx [expr {$x + $bw / 2}]
    set cy [expr {$y + $bh / 2}]
    set ring_r [expr {$x + $bw - [u 0.265]}]
    set ring_b [expr {$y + [u 0.265]}]
    if {$nf == 1} {
        set half [u [expr {$l / 2.0 + 0.145}]]
        set sd [list [expr {$cx - $half}] [expr {$cx + $half}]]
        # drain and source landings apart in y where the finger is tall enough
        set yd $cy
        set ys $cy
        if {$w >= 1.0} {
            set yd [expr {$cy + [u [expr {$w / 2.0 - 0.2}]]}]
            set ys [expr {$cy - [u [expr {$w / 2.0 - 0.2}]]}]
        }
        set gates [list $cx]
    } else {
        set dx $pitch_cache($kind\ $w\ $l)
        set sd {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend sd [expr {$cx + (2 * $i - $nf) * $dx / 2}]
        }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$cx + (2 * $k + 1 - $nf) * $dx / 2}]
        }
        set yd [expr {$cy + [u [expr {$w / 2.0 - 0.2}]]}]
        set ys [expr {$cy - [u [expr {$w / 2.0 - 0.2}]]}]
    }

    if {$flip} {
        lassign [list $ys $yd] yd ys
    }

    # drains and sources: one bar each on metal2
    set dlist {}
    set slist {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [lindex $sd $i]
        if {$i % 2 == 0} {
            via via1 $xs $yd
            lappend dlist $xs
        } else {
            via via1 $xs $ys
            lappend slist $xs
        }
    }
    if {[llength $dlist] > 1} {wire metal2 [lindex $dlist 0] $yd [lindex $dlist end] $yd}
    if {[llength $slist] > 1} {wire metal2 [lindex $slist 0] $ys [lindex $slist end] $ys}

    # gate pads: the top row; under L = 0.26 the generator alternates fingers between top and
    # bottom contacts, so there the bottom row joins the top one on the ring's right side
    set gy [u [expr {$w / 2.0 + $polycont($kind)}]]
    set gtop [expr {$cy + $gy}]
    set gbot [expr {$cy - $gy}]
    set padh [u 0.23]
    set gx0 [expr {[lindex $gates 0] - [u 0.145]}]
    set gx1 [expr {$ring_r + $padh / 2}]
    paintbox metal1 $gx0 [expr {$gtop - $padh / 2}] $gx1 [expr {$gtop + $padh / 2}]
    if {$nf > 1 && $l < 0.26} {
        paintbox metal1 [expr {$ring_r - $padh / 2}] $gbot $gx1 $gtop
    } else {
        # bottom pads kept only to their minimum metal1 area
        set gx1 [expr {max([lindex $gates end] + [u 0.145], $gx0 + [u 0.5])}]
    }
    paintbox metal1 $gx0 [expr {$gbot - $padh / 2}] $gx1 [expr {$gbot + $padh / 2}]
    via via1 $ring_r $gtop

    # bulk: one contact on the ring's bottom side, beside the drop that leaves downwards
    set xd [lindex $dlist 0]
    set xs [lindex $slist 0]
    set xb [expr {$flip ? $xs : $xd}]
    via mcon $xb $ring_b [u 0.17]
    via via1 $xb $ring_b

    lassign [exits $inst] ed eg es eb
    return [list \
        [list $d [lindex $ed 1] $xd $yd] \
        [list $g [lindex $eg 1] $ring_r $gtop] \
        [list $s [lindex $es 1] $xs $ys] \
        [list $bulk [lindex $eb 1] $xb $ring_b]]
}

# Nets and the ways they leave a cell
proc exits {inst} {
    global cell
    lassign $cell($inst) type kind w l nf nets bw bh flip
    if {$type == "mim"} {
        return [list [list [lindex $nets 0] up] [list [lindex $nets 1] down]]
    }
    if {$type == "res"} {
        return [list [list [lindex $nets 0] up] [list [lindex $nets 1] down] [list [lindex $nets 2] down]]
    }
    lassign $nets d g s bulk
    if {$flip} {
        return [list [list $d down] [list $g up] [list $s up] [list $bulk down]]
    }
    return [list [list $d up] [list $g up] [list $s down] [list $bulk down]]
}

# MIM landings: the top plate on metal4 to a pad above, the bottom plate on metal3 below
proc mim_wires {inst nets} {
    global cell pad_gap
    lassign $cell($inst) type kind w l nf nets bw bh
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set cx [expr {$x1 + [u 0.2] + [u $w] / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set half [u 0.5]

    # top plate
    set pad_b [expr {$y2 + [u $pad_gap]}]
    set pad_t [expr {$pad_b + [u 1.6]}]
    paintbox metal4 [expr {$cx - $half}] $cy [expr {$cx + $half}] [expr {$pad_b + [u 0.8]}]
    paintbox metal3 [expr {$cx - $half}] $pad_b [expr {$cx + $half}] $pad_t
    via via3 $cx [expr {$pad_b + [u 0.5]}] [u 0.4]
    set ytop [expr {$pad_t - [u 0.4]}]
    via via2 $cx $ytop [u 0.4]

    # bottom plate
    set ybot [expr {$y1 - [u 1.3]}]
    paintbox metal3 [expr {$cx - $half}] [expr {$y1 + [u 0.5]}] [expr {$cx + $half}] [expr {$ybot - [u 0.4]}]
    via via2 $cx $ybot [u 0.4]

    return [list [list [lindex $nets 0] up $cx $ytop] [list [lindex $nets 1] down $cx $ybot]]
}

# Resistor landings: each head's metal1 to a via, the substrate ring's right side to VSS beside
# the lower head
proc res_wires {inst x y} {
    global cell
    lassign $cell($inst) type kind w l nf nets bw bh
    set cx [expr {$x + $bw / 2}]
    set cy [expr {$y + $bh / 2}]
    set dy [u [expr {$l / 2.0 + 1.0}]]
    set xr [expr {$cx + [u 0.74]}]
    via via1 $cx [expr {$cy + $dy}]
    via via1 $cx [expr {$cy - $dy}]
    via mcon $xr [expr {$cy - $dy}] [u 0.17]
    via via1 $xr [expr {$cy - $dy}]
    return [list \
        [list [lindex $nets 0] up $cx [expr {$cy + $dy}]] \
        [list [lindex $nets 1] down $cx [expr {$cy - $dy}]] \
        [list [lindex $nets 2] down $xr [expr {$cy - $dy}]]]
}

# ROWS AND CHANNELS
# Each row's cells stand on a line; drains, gates and top plates leave upwards into the channel
# above, sources, bulks and bottom plates downwards. A channel keeps the exits from below in its
# lower half and those from above in its upper half, one metal1 track a net, so that no two
# metal2 drops cross. Nets met in more than one half-channel join on a metal2 trunk at the left.
# Pairs of nets in antiphase keep an empty track or trunk between them
proc apart {a b pairs} {
    return [expr {[lsearch $pairs [list $a $b]] >= 0 || [lsearch $pairs [list $b $a]] >= 0}]
}

proc draw {top rows ports pairs} {
    global cell gap_x track_p track_w chan_edge trunk_p trunk_edge
    set nrows [llength $rows]

    # nets of each half-channel
    for {set c 0} {$c <= $nrows} {incr c} {
        set lower($c) {}
        set upper($c) {}
    }
    for {set r 0} {$r < $nrows} {incr r} {
        set height($r) 0
        foreach inst [lindex $rows $r] {
            lassign $cell($inst) type kind w l nf nets bw bh
            set height($r) [expr {max($height($r), $bh)}]
            foreach exit [exits $inst] {
                lassign $exit net dir
                if {$dir == "up"} {
                    lappend lower([expr {$r + 1}]) $net
                } else {
                    lappend upper($r) $net
                }
            }
        }
    }

    # track heights
    set y 0
    set halves {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set y [expr {$y + [u $chan_edge]}]
        foreach side {lower upper} {
            set last ""
            foreach net [lsort -unique [set ${side}($c)]] {
                if {[apart $net $last $pairs]} {set y [expr {$y + [u $track_p]}]}
                set last $net
                set track($c,$side,$net) $y
                lappend tracks($net) [list $c $side]
                set y [expr {$y + [u $track_p]}]
            }
        }
        set y [expr {$y - [u $track_p] + [u $chan_edge]}]
        if {$c < $nrows} {
            set rowy($c) $y
            set y [expr {$y + $height($c)}]
        }
    }

    # cells and their drops to the tracks
    set xmax 0
    for {set r 0} {$r < $nrows} {incr r} {
        set x 0
        foreach inst [lindex $rows $r] {
            lassign $cell($inst) type kind w l nf nets bw bh
            foreach exit [place $inst $x $rowy($r)] {
                lassign $exit net dir xe ye
                if {$dir == "up"} {
                    set yt $track([expr {$r + 1}],lower,$net)
                } else {
                    set yt $track($r,upper,$net)
                }
                wire metal2 $xe $ye $xe $yt
                via via1 $xe $yt
                lappend reach($net,$yt) $xe
            }
            set gap [expr {$kind == "n" && [info exists ::gap_n] ? $::gap_n : $gap_x}]
            set x [expr {$x + $bw + [u $gap]}]
        }
        set xmax [expr {max($xmax, $x)}]
    }

    # trunks and tracks: the shortest trunks nearest the cells, so that local nets stay short
    set order {}
    foreach net [array names tracks] {
        set ys {}
        foreach t $tracks($net) {
            lassign $t c side
            lappend ys $track($c,$side,$net)
        }
        lappend order [list $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
    }
    set k 0
    set last ""
    foreach entry [lsort -integer -index 1 [lsort -index 0 $order]] {
        set net [lindex $entry 0]
        set xt ""
        if {[llength $tracks($net)] > 1} {
            if {[apart $net $last $pairs]} {incr k}
            set last $net
            set xt [expr {-[u $trunk_edge] - $k * [u $trunk_p]}]
            incr k
            set ys {}
        }
        foreach t $tracks($net) {
            lassign $t c side
            set yt $track($c,$side,$net)
            set xs $reach($net,$yt)
            if {$xt != ""} {
                lappend xs $xt
                lappend ys $yt
                via via1 $xt $yt
            }
            wire metal1 [tcl::mathfunc::min {*}$xs] $yt [tcl::mathfunc::max {*}$xs] $yt [u $track_w]
        }
        if {$xt != ""} {
            wire metal2 $xt [tcl::mathfunc::min {*}$ys] $xt [tcl::mathfunc::max {*}$ys]
            set pin($net) [list metal2 $xt [lindex $ys 0]]
        } else {
            set pin($net) [list metal1 [tcl::mathfunc::min {*}$xs] $yt]
        }
    }

    # PORTS, in the schematic's order
    set n 1
    foreach net $ports {
        lassign $pin($net) layer xp yp
        set h [u 0.1]
        box values [expr {$xp - $h}] [expr {$yp - $h}] [expr {$xp + $h}] [expr {$yp + $h}]
        label $net FreeSans 0.2um 0 0 0 c $layer
        port make $n
        incr n
    }
}

proc finish {top} {
    select top cell
    drc check
    drc catchup
    puts "DRC $top: [drc list count total] errors in Magic"
    if {[info exists ::env(DRC_WHY)]} {
        foreach {why boxes} [drc listall why] {
            puts "DRC [llength $boxes] $why: [lrange $boxes 0 3]"
        }
    }
    gds write layout/$top.gds
}

file mkdir layout
units internal
snap internal
set staged 0

# DDA
# The input quad is a cross-quad of split wells: each half of M1, M2, M7 and M8 has its own
# n-well and ring, the halves of a device sit on a diagonal, so a linear gradient of threshold or
# well doping in x or y reaches both sides of each pair equally; the dummies at the row ends give
# every half the same neighbours. PPF1 (M5/M6 with M9/M10) is a row mirrored about its centre with
# dummies at both ends; its devices are whole cells, so each pair's two devices stand apart and a
# gradient along the row reaches them unequally (not common centroid). The four CB are
# equal units in a 2x2 array with each bulk's pair on a diagonal, against an oxide gradient.
# Each bulk's follower stacks share rows, away from the other bulk's. CC stands on the last row
# beside its nulling resistor, 16 equal poly segments in series.
load jesquad_dda -force
box values 0 0 0 0

# size entries of the TA carry the prefix TA_
set prefix ""
proc sz {name} { global size prefix; return $size($prefix$name) }
proc m {inst kind sizename nets {flip 0} {extra {}}} {
    lassign [sz $sizename] W L nf
    # landing: metal1 only at the end of each stripe where its via lands
    if {$extra == "landing"} {
        set extra [expr {$flip ? {viadrn +5 viasrc -5} : {viadrn -5 viasrc +5}}]
    }
    return [mos $inst $kind $W $L $nf $nets $flip $extra]
}
proc half {inst kind sizename nets} {
    lassign [sz $sizename] W L nf
    if {$nf % 2} {error "$sizename: a cross-quad half takes nf/2 fingers, so nf must be even"}
    return [mos $inst $kind [expr {$W / 2.0}] $L [expr {$nf / 2}] $nets]
}

set rows {}
lappend rows [list \
    [m XMB n XMB {IB IB VSS VSS}] \
    [m XM3 n XM3 {A IB VSS VSS}] \
    [m XM4 n XM4 {B IB VSS VSS}] \
    [m XM22 n XM22 {F IB VSS VSS}] \
    [m XM19 n XM19 {W X VSS VSS}]]
lappend rows [list \
    [m XM15 n XM15 {X C VSS VSS}] \
    [m DN1 n XM5 {VSS VSS VSS VSS}] \
    [m XM5 n XM5 {C C VSS VSS}] \
    [m XM9 n XM9 {C D VSS VSS}] \
    [m XM10 n XM10 {D C VSS VSS}] \
    [m XM6 n XM6 {D D VSS VSS}] \
    [m DN2 n XM6 {VSS VSS VSS VSS}] \
    [m XM16 n XM16 {E D VSS VSS}]]
lappend rows [list \
    [m XM11 p XM11 {C A VDD VDD}] \
    [m XM12 p XM12 {D B VDD VDD}] \
    [m XM17A p XM17A {E1 E VDD VDD}] \
    [m XM17B p XM17B {E E E1 VDD} 1] \
    [m XM18A p XM18A {X1 E VDD VDD}] \
    [m XM18B p XM18B {X E X1 VDD} 1] \
    [m XM21A p XM21A {F1 F VDD VDD}] \
    [m XM21B p XM21B {F F F1 VDD} 1] \
    [m XM20A p XM20A {W1 F VDD VDD}] \
    [m XM20B p XM20B {W F W1 VDD} 1]]
lappend rows [list \
    [half DP1 p XM1 {VDD VDD VDD VDD}] \
    [half XM1A p XM1 {A A VDD BULK1}] \
    [half XM7A p XM7 {A B VDD BULK1}] \
    [half XM8B p XM8 {B A VDD BULK2}] \
    [half XM2B p XM2 {B B VDD BULK2}] \
    [half DP2 p XM2 {VDD VDD VDD VDD}]]
lappend rows [list \
    [half DP3 p XM2 {VDD VDD VDD VDD}] \
    [half XM2A p XM2 {B B VDD BULK2}] \
    [half XM8A p XM8 {B A VDD BULK2}] \
    [half XM7B p XM7 {A B VDD BULK1}] \
    [half XM1B p XM1 {A A VDD BULK1}] \
    [half DP4 p XM1 {VDD VDD VDD VDD}]]

# bulk followers: input net, bulk, name
foreach group {{{Y1 1Y1} {Y3 1Y3}} {{Y2 2Y2} {FB 2FB}}} bulk {BULK1 BULK2} {
    set sinks {}
    set mirrors {}
    set followers {}
    foreach pair $group {
        lassign $pair in k
        lappend sinks [m XMN${k}A n XMN${k}A [list P$k $in SN${k}1 VSS]] [m XMN${k}B n XMN${k}B [list SN${k}1 $in VSS VSS] 1]
        lappend mirrors \
            [m XMD${k}A p XMD${k}A [list SD${k}1 P$k VDD VDD]] \
            [m XMD${k}B p XMD${k}B [list SD${k}2 P$k SD${k}1 VDD] 1] \
            [m XMD${k}C p XMD${k}C [list SD${k}3 P$k SD${k}2 VDD]] \
            [m XMD${k}D p XMD${k}D [list P$k P$k SD${k}3 VDD] 1] \
            [m XMU${k}A p XMU${k}A [list SU${k}1 P$k VDD VDD]] \
            [m XMU${k}B p XMU${k}B [list SU${k}2 P$k SU${k}1 VDD] 1] \
            [m XMU${k}C p XMU${k}C [list SU${k}3 P$k SU${k}2 VDD]] \
            [m XMU${k}D p XMU${k}D [list $bulk P$k SU${k}3 VDD] 1]
        lappend followers [m XMF${k}A p XMF${k}A [list SF${k}1 $in $bulk VDD]] [m XMF${k}B p XMF${k}B [list VSS $in SF${k}1 VDD] 1]
    }
    lappend rows $sinks $mirrors $followers
}

lappend rows [concat [mim XCB1Y1 {*}[sz XCB1Y1] {Y1 BULK1}] [mim XCB2Y2 {*}[sz XCB2Y2] {Y2 BULK2}]]
lappend rows [concat [mim XCB2FB {*}[sz XCB2FB] {FB BULK2}] [mim XCB1Y3 {*}[sz XCB1Y3] {Y3 BULK1}]]
# segment heads alternate between the channels above and below the row
set rz [mim XCC {*}[sz XCC] {W XZ}]
set prev XZ
for {set k 1} {$k <= 16} {incr k} {
    set next [expr {$k == 16 ? "X" : "RZ$k"}]
    set nets [expr {$k % 2 ? [list $prev $next VSS] : [list $next $prev VSS]}]
    lappend rz [res XRZ$k {*}[sz XRZ] $nets]
    set prev $next
}
lappend rows $rz

draw jesquad_dda $rows {VDD VSS Y1 Y2 Y3 FB W IB} {{A B} {C D} {D E} {BULK1 BULK2} {P1Y1 P1Y3} {P2Y2 P2FB}}
finish jesquad_dda

# TA
# The pair's two wells stand side by side on one row; the mirror halves mirror each other.
load jesquad_ta -force
box values 0 0 0 0
set prefix TA_
set gap_n 0.5   ;# nfet rings share VSS, so only the tap spacing applies
set rows {}
lappend rows [list \
    [m XM12 n XM12 {G INN VSS VSS}] \
    [m XM3 n XM3 {X3 D1 VSS VSS}] \
    [m XM3C n XM3C {D1 D1 X3 VSS} 1] \
    [m XM10 n XM10 {X10 D1 VSS VSS}] \
    [m XM10C n XM10C {D2 D1 X10 VSS} 1] \
    [m XM9C n XM9C {D1 D2 X9 VSS} 1] \
    [m XM9 n XM9 {X9 D2 VSS VSS}] \
    [m XM4C n XM4C {D2 D2 X4 VSS} 1] \
    [m XM4 n XM4 {X4 D2 VSS VSS}]]
lappend rows [list \
    [m XM6 n XM6 {X6 D1 VSS VSS}] \
    [m XM6C n XM6C {O D1 X6 VSS} 1] \
    [m XM5C n XM5C {P D2 X5 VSS} 1] \
    [m XM5 n XM5 {X5 D2 VSS VSS}]]
# The pair sits beside the diode rows, so D1 and D2 stay in two channels. Its sources take the
# outer stripes, which leaves the drains the least junction. On the wide devices metal1 covers
# only the landing end of each stripe: full stripes put 66 fF between ISET and each D node
lappend rows [list \
    [m XM1 p XM1 {ISET G D1 INP} 0 landing] \
    [m XM2 p XM2 {ISET G D2 INN} 0 landing]]
lappend rows [list \
    [m XM11 p XM11 {G G VDD VDD}] \
    [m XM7L1 p XM7L1 {Y7A P VDD VDD} 0 landing] \
    [m XM7L2 p XM7L2 {Y7B P Y7A VDD} 1 landing] \
    [m XM7L3 p XM7L3 {Y7 P Y7B VDD} 0 landing] \
    [m XM7C p XM7C {Y7 P P Y7} 1 landing] \
    [m XM8C p XM8C {O P Y8 Y8} 1 landing] \
    [m XM8L3 p XM8L3 {Y8 P Y8B VDD} 0 landing] \
    [m XM8L2 p XM8L2 {Y8B P Y8A VDD} 1 landing] \
    [m XM8L1 p XM8L1 {Y8A P VDD VDD} 0 landing]]

draw jesquad_ta $rows {VDD VSS INP INN O ISET} {{D1 D2} {INP INN}}
finish jesquad_ta

quit -noprompt
