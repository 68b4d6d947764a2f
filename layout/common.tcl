namespace eval lay {
    variable cells {}      ;# generated device cell by parameter key
    variable geometry {}   ;# parsed rectangles by cell name
    variable pins {}       ;# {net channel x y level} for every pin
    variable lanes {}      ;# lane y by channel and net
    variable trunks {}     ;# {x ybottom} by net
    variable extensions {} ;# lane ends past the pins, by channel and net
    variable heads {}      ;# resistor heads by name
    variable wire 0.3      ;# metal3 and metal4 wire width
}

# ---- PAINTING ----

proc lay::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc lay::rect {type x1 y1 x2 y2} {
    set a [lay::snap [expr {min($x1, $x2)}]]
    set b [lay::snap [expr {min($y1, $y2)}]]
    set c [lay::snap [expr {max($x1, $x2)}]]
    set d [lay::snap [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $type
}

proc lay::square {type x y half} {
    lay::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack, pads of minimum area
proc lay::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        lay::square m$level $x $y 0.2
        lay::square via$level $x $y 0.1
    }
    lay::square m$to $x $y 0.2
}

# Via stack between metal levels from and to (2..7), each cut with its own pad size
proc lay::tower {x y from to} {
    set pad {2 0.3 3 0.3 4 0.3 5 0.6 6 0.9 7 1.2}
    set cut {2 0.2 3 0.2 4 0.2 5 0.4 6 1.0}
    for {set level $from} {$level <= $to} {incr level} {
        lay::square m$level $x $y [dict get $pad $level]
        if {$level < $to} {lay::square via$level $x $y [dict get $cut $level]}
    }
}

proc lay::hwire {layer y x1 x2 {width ""}} {
    if {$width eq ""} {set width $lay::wire}
    set h [expr {$width / 2.0}]
    lay::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc lay::vwire {layer x y1 y2 {width ""}} {
    if {$width eq ""} {set width $lay::wire}
    set h [expr {$width / 2.0}]
    lay::rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc lay::port {net layer x y} {
    lay::square $layer $x $y 0.15
    box [lay::snap $x]um [lay::snap $y]um [lay::snap $x]um [lay::snap $y]um
    magic::label $net c $layer
    magic::port make
}

# ---- KIT DEVICES ----

# Rectangles of a .mag file in the current folder, in um, by layer
proc lay::parse {cell} {
    if {[dict exists $lay::geometry $cell]} {return [dict get $lay::geometry $cell]}
    set file [open $cell.mag]
    set scale 0.01
    set layer ""
    set result {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer in {checkpaint labels properties}} continue
            dict lappend result $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    dict set lay::geometry $cell $result
    return $result
}

# Kit device cell, generated once a parameter set. It is written to the current folder at once,
# because its rectangles are read back from that file.
proc lay::device {kind args} {
    set key "$kind $args"
    if {[dict exists $lay::cells $key]} {return [dict get $lay::cells $key]}
    set here [box values]
    box 0 0 0 0
    magic::gencell sg13g2::$kind lay_scratch {*}$args
    set cell [instance list celldef lay_scratch]
    select cell lay_scratch
    delete
    select clear
    eval box $here
    writeall force $cell
    dict set lay::cells $key $cell
    return $cell
}

# Port labels of a built cell's .mag file: {x y layer} by name, in um
proc lay::labels {file} {
    set in [open $file]
    set scale 0.01
    set found {}
    foreach line [split [read $in] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {($x1 + $x2) * $scale / 2.0}] [expr {($y1 + $y2) * $scale / 2.0}] $layer]
        }
    }
    close $in
    return $found
}

proc lay::bbox {cell} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} [lay::parse $cell] {
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc lay::place {cell name x y} {
    box [lay::snap $x]um [lay::snap $y]um [lay::snap $x]um [lay::snap $y]um
    getcell $cell child 0 0
    identify $name
    select clear
}

# Source/drain contact stripes of a MOS cell, left to right: {xcentre y1 y2 m1bottom m1top}, the
# last two being the Metal1 that the generator drew on the stripe.
proc lay::stripes {cell} {
    set geometry [lay::parse $cell]
    set found {}
    foreach type {pdiffc ndiffc} {
        if {![dict exists $geometry $type]} continue
        foreach r [dict get $geometry $type] {
            lassign $r a b c d
            set xc [expr {($a + $c) / 2.0}]
            set lo $b; set hi $d
            foreach m [dict get $geometry metal1] {
                lassign $m ma mb mc md
                if {$ma < $xc && $mc > $xc && $mb <= $hi + 0.001 && $md >= $lo - 0.001} {
                    set lo [expr {min($lo, $mb)}]; set hi [expr {max($hi, $md)}]
                }
            }
            lappend found [list $xc $b $d $lo $hi]
        }
    }
    return [lsort -real -index 0 $found]
}

# Top gate contact row of a MOS cell: {x1 x2 ycentre}
proc lay::gate_row {cell} {
    set top -1e9
    foreach r [dict get [lay::parse $cell] polycont] {
        set top [expr {max($top, [lindex $r 3])}]
    }
    set x1 1e9; set x2 -1e9; set yc 0
    foreach r [dict get [lay::parse $cell] polycont] {
        lassign $r a b c d
        if {abs($d - $top) > 0.001} continue
        set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
        set yc [expr {($b + $d) / 2.0}]
    }
    return [list $x1 $x2 $yc]
}

# ---- PINS, LANES AND TRUNKS ----

# A pin is a pad on metal2 (level 2) or metal4 (level 4) that rises on metal3 to its lane.
proc lay::pin {net channel x y {level 2}} {
    lappend lay::pins [list $net $channel [lay::snap $x] [lay::snap $y] $level]
}

proc lay::lanes {channel ytop pitch groups} {
    set y [expr {$ytop - $pitch}]
    foreach group $groups {
        foreach net $group {dict set lay::lanes $channel $net $y}
        set y [expr {$y - $pitch}]
    }
    return [expr {$y + $pitch}]
}

# A lane that runs on past its pins to x, where a port is labelled
proc lay::extend {channel net x} {
    dict lappend lay::extensions "$channel $net" [lay::snap $x]
}

# A trunk joins a net's lanes; a port's trunk also runs down to ybottom, the block's edge.
proc lay::trunk {net x {ybottom ""}} {
    dict set lay::trunks $net [list [lay::snap $x] $ybottom]
}

# Each pin rises on metal3 to its net's lane (metal4) in the channel that serves its row; every
# lane runs from its outermost pin to the net's trunk (metal3) where the net has one.
proc lay::connect {} {
    set spans {}
    foreach p $lay::pins {
        lassign $p net channel x y level
        if {![dict exists $lay::lanes $channel $net]} {
            error "net $net has no lane in channel $channel"
        }
        set ly [dict get $lay::lanes $channel $net]
        lay::square [expr {$level == 2 ? "via2" : "via3"}] $x $y 0.1
        lay::vwire m3 $x $y $ly
        lay::square via3 $x $ly 0.1
        dict lappend spans "$channel $net" $x
    }
    set ends {}
    dict for {key xs} $spans {
        lassign $key channel net
        set ly [dict get $lay::lanes $channel $net]
        if {[dict exists $lay::extensions $key]} {
            lappend xs {*}[dict get $lay::extensions $key]
        }
        if {[dict exists $lay::trunks $net]} {
            set tx [lindex [dict get $lay::trunks $net] 0]
            lappend xs $tx
            lay::square via3 $tx $ly 0.1
            dict lappend ends $net $ly
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x2 - $x1 < 0.3} {set x2 [expr {$x1 + 0.3}]}
        lay::hwire m4 $ly $x1 $x2
        dict set ends "lane $channel $net" [list $x1 $x2 $ly]
    }
    lay::check_lanes $ends
    dict for {net trunk} $lay::trunks {
        lassign $trunk x ybottom
        if {![dict exists $ends $net]} {error "trunk $net joins no lane"}
        set ys [dict get $ends $net]
        if {$ybottom ne ""} {lappend ys $ybottom}
        lay::vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# Two nets that share a lane must not overlap along it.
proc lay::check_lanes {ends} {
    set used {}
    dict for {key span} $ends {
        if {[lindex $key 0] ne "lane"} continue
        lassign $span x1 x2 y
        foreach other $used {
            lassign $other name a b oy
            if {abs($oy - $y) < 0.01 && $x1 < $b + 0.6 && $a < $x2 + 0.6} {
                error "lanes of [lindex $key 2] and $name overlap at y = $y"
            }
        }
        lappend used [list [lindex $key 2] $x1 $x2 $y]
    }
}

# ---- GUARD RINGS ----

# Guard ring, 0.3 um wide: ptap in the substrate, or ntap with its n-well 0.46 um beyond it
proc lay::ring {tap x1 y1 x2 y2} {
    if {$tap eq "ptap"} {
        set diff psubdiff; set cont psubdiffcont
    } else {
        set diff nsubdiff; set cont nsubdiffcont
        lay::rect nwell [expr {$x1 - 0.46}] [expr {$y1 - 0.46}] [expr {$x2 + 0.46}] [expr {$y2 + 0.46}]
    }
    set h 0.15
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 2 * $h}] $x1 [expr {$y2 - 2 * $h}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 2 * $h}] $y2 [expr {$x2 - 2 * $h}] $y1 $x2 $y2] {
        lay::rect $diff $a $b $c $d
        lay::rect m1 $a $b $c $d
    }
    lay::rect $cont [expr {$x1 + 0.5}] [expr {$y1 + 0.07}] [expr {$x2 - 0.5}] [expr {$y1 + 0.23}]
    lay::rect $cont [expr {$x1 + 0.5}] [expr {$y2 - 0.23}] [expr {$x2 - 0.5}] [expr {$y2 - 0.07}]
    lay::rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.5}] [expr {$x1 + 0.23}] [expr {$y2 - 0.5}]
    lay::rect $cont [expr {$x2 - 0.23}] [expr {$y1 + 0.5}] [expr {$x2 - 0.07}] [expr {$y2 - 0.5}]
}

# ---- GDS MARKER CELLS ----

# Magic writes no EXTBlock (111/0) over an rppd, so a read-only GDS cell carries it. The cell is
# written here in plain GDSII and read back with 'gds readonly true', which keeps its layers.
proc lay::gds_record {type data} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

proc lay::gds_marker {path cell layer datatype boxes} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set name $cell
    if {[string length $name] % 2} {append name "\0"}
    set out [lay::gds_record 0x0002 [binary format S 600]]
    append out [lay::gds_record 0x0102 $stamp]
    append out [lay::gds_record 0x0206 $name]
    append out [lay::gds_record 0x0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append out [lay::gds_record 0x0502 $stamp]
    append out [lay::gds_record 0x0606 $name]
    foreach b $boxes {
        set nm {}
        foreach v $b {lappend nm [expr {round($v * 1000)}]}
        lassign $nm x1 y1 x2 y2
        append out [lay::gds_record 0x0800 ""]
        append out [lay::gds_record 0x0D02 [binary format S $layer]]
        append out [lay::gds_record 0x0E02 [binary format S $datatype]]
        append out [lay::gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [lay::gds_record 0x1100 ""]
    }
    append out [lay::gds_record 0x0700 ""]
    append out [lay::gds_record 0x0400 ""]
    set file [open $path wb]
    puts -nonewline $file $out
    close $file
    gds readonly true
    gds read $path
    gds readonly false
}

# ---- PLACED DEVICES ----

# A single finger gets no lower gate contact, whose Metal1 alone would be under the minimum area.
# With rows 1 a wide device also keeps only the upper one, which halves the gate's field poly.
proc lay::mos_cell {kind w l nf {rows 2}} {
    return [lay::device $kind w $w l $l nf $nf guard 0 gate_ring 0 conn_gates 1 \
                viasrc 0 viadrn 0 viagate 0 topc 1 botc [expr {$nf > 1 && $rows > 1}] doports 0]
}

# A MOS of the kit, its source/drain stripes alternating between nets a (even stripes, counted from
# the left) and b (odd), gate on g; or a dummy with every terminal on one net (nets {all NET}).
# Single-finger devices bring a and b out sideways on metal1; wider ones strap them on metal2.
# A mirrored device takes its taps in mirror image, to keep the two halves alike.
proc lay::mos {name kind w l nf x y nets channel {mirror 0} {rows 2}} {
    set cell [lay::mos_cell $kind $w $l $nf $rows]
    lay::place $cell $name $x $y
    set stripes {}
    foreach s [lay::stripes $cell] {
        lassign $s sx y1 y2 m1 m2
        lappend stripes [list [expr {$sx + $x}] [expr {$y1 + $y}] [expr {$y2 + $y}] \
                             [expr {$m1 + $y}] [expr {$m2 + $y}]]
    }
    lassign [lay::gate_row $cell] gx1 gx2 gy
    set gy [expr {$gy + $y}]

    if {[dict exists $nets all]} {
        set geometry [lay::parse $cell]
        set mx1 1e9; set my1 1e9; set mx2 -1e9; set my2 -1e9
        foreach type {metal1 pdiffc ndiffc polycont} {
            if {![dict exists $geometry $type]} continue
            foreach r [dict get $geometry $type] {
                lassign $r a b c d
                set mx1 [expr {min($mx1, $a)}]; set my1 [expr {min($my1, $b)}]
                set mx2 [expr {max($mx2, $c)}]; set my2 [expr {max($my2, $d)}]
            }
        }
        lay::rect m1 [expr {$x + $mx1}] [expr {$y + $my1}] [expr {$x + $mx2}] [expr {$y + $my2}]
        set px [expr {$x + ($mx1 + $mx2) / 2.0}]
        set py [expr {$y + $my2 - 0.2}]
        lay::stack $px $py 1 2
        lay::pin [dict get $nets all] $channel $px $py
        return
    }

    if {$nf == 1} {
        lassign [lindex $stripes 0] ax ay1 ay2 am1 am2
        lassign [lindex $stripes 1] bx by1 by2 bm1 bm2
        set ay [expr {($ay1 + $ay2) / 2.0}]
        set by [expr {($by1 + $by2) / 2.0}]
        # The stub keeps the stripe's own height for 0.2 um, clear of the gate contact's Metal1.
        lay::rect m1 [expr {$ax - 0.75}] [expr {$ay - 0.15}] [expr {$ax - 0.2}] [expr {$ay + 0.15}]
        lay::rect m1 [expr {$ax - 0.2}] $am1 $ax $am2
        lay::rect m1 [expr {$bx + 0.2}] [expr {$by - 0.15}] [expr {$bx + 0.75}] [expr {$by + 0.15}]
        lay::rect m1 $bx $bm1 [expr {$bx + 0.2}] $bm2
        lay::stack [expr {$ax - 0.6}] $ay 1 2
        lay::stack [expr {$bx + 0.6}] $by 1 2
        lay::pin [dict get $nets a] $channel [expr {$ax - 0.6}] $ay
        lay::pin [dict get $nets b] $channel [expr {$bx + 0.6}] $by
        set gx [expr {($gx1 + $gx2) / 2.0 + $x}]
    } else {
        set first [lindex $stripes 0]
        set last [lindex $stripes end]
        set yc [expr {([lindex $first 1] + [lindex $first 2]) / 2.0}]
        set quarter [expr {$w / 4.0}]
        set half [expr {min(0.3, $w / 4.0 - 0.2)}]
        foreach side {a b} ys [list [expr {$yc + $quarter}] [expr {$yc - $quarter}]] {
            lay::rect m2 [expr {[lindex $first 0] - 0.15}] [expr {$ys - $half}] \
                [expr {[lindex $last 0] + 0.15}] [expr {$ys + $half}]
            set own {}
            for {set i [expr {$side eq "a" ? 0 : 1}]} {$i < [llength $stripes]} {incr i 2} {
                set sx [lindex $stripes $i 0]
                lay::square via1 $sx $ys 0.1
                lappend own $sx
            }
            set tap [expr {$mirror ? [lindex $own end] : [lindex $own 0]}]
            lay::pin [dict get $nets $side] $channel $tap $ys
        }
        set gx [expr {$mirror ? [lindex $first 0] + 0.25 : [lindex $last 0] - 0.25}]
    }

    lay::rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.3}]
    lay::square via1 $gx $gy 0.1
    lay::square m2 $gx $gy 0.2
    lay::pin [dict get $nets g] $channel $gx $gy
}

# A p+ poly resistor with its two heads on nets top and bottom. The bottom head is tapped 0.8 um
# to the side, so that its riser clears the top head. A net in local gets no pin (the caller wires
# it); lay::heads keeps each resistor's {x ytop ybottom}. Returns the EXTBlock box it needs.
proc lay::rppd {name w l x y top bottom channel {local {}}} {
    set cell [lay::device rppd w $w l $l bar 0 guard 0 doports 0]
    lay::place $cell $name $x $y
    set heads [lsort -real -index 1 [dict get [lay::parse $cell] polycont]]
    lassign [lindex $heads 0] a b c d
    set by [expr {$y + ($b + $d) / 2.0}]
    lassign [lindex $heads end] a b c d
    set ty [expr {$y + ($b + $d) / 2.0}]
    lay::rect m2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    lay::rect m2 [expr {$x - 0.2}] [expr {$by - 0.2}] [expr {$x + 1.0}] [expr {$by + 0.2}]
    if {$top ni $local} {lay::pin $top $channel $x $ty}
    if {$bottom ni $local} {lay::pin $bottom $channel [expr {$x + 0.8}] $by}
    dict set lay::heads $name [list $x $ty $by]
    set poly [dict get [lay::parse $cell] poly]
    set y1 1e9; set y2 -1e9; set x1 1e9; set x2 -1e9
    foreach r $poly {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {$x + $x1 - 0.18}] [expr {$y + $y1 - 0.18}] [expr {$x + $x2 + 0.18}] [expr {$y + $y2 + 0.18}]]
}

# A MIM capacitor of width w and height l (square unless given) centred at (x, y). Both plates come
# out above it: the top plate on a TopMetal1 tab and TopVia1, the bottom plate on a Metal5 tab, each
# down to a Metal4 pad at height ypin. The top plate's tab is on the left unless mirrored.
# A centred cap takes its top plate up through the middle on TopMetal1 as wide as the plate, which
# holds the generator's own TopMetal1 over the vias and so leaves no notch on a small plate; its
# bottom plate's tab is then on the right unless mirrored.
proc lay::mim {name w x y ypin top bottom channel {mirror 0} {l ""} {centred 0}} {
    if {$l eq ""} {set l $w}
    set cell [lay::device cap_cmim w $w l $l doports 0]
    lay::place $cell $name $x $y
    set s [expr {$mirror ? 1.0 : -1.0}]
    set plate [expr {$y + $l / 2.0 + 0.6}]
    if {$centred} {
        set tx $x
        set bx [expr {$x - $s * 1.4}]
        set half [expr {max(1.0, $w / 2.0 - 0.2)}]
        lay::rect m6 [expr {$x - $half}] [expr {$y - $l / 2.0}] [expr {$x + $half}] [expr {$ypin + 1.0}]
    } else {
        set tx [expr {$x + $s * $w / 4.0}]
        set bx [expr {$x - $s * $w / 4.0}]
        lay::rect m6 [expr {$tx - 1.0}] $y [expr {$tx + 1.0}] [expr {$ypin + 1.0}]
    }
    lay::square m5 $tx $ypin 0.6
    lay::square via5 $tx $ypin 0.5
    lay::square via4 $tx $ypin 0.1
    lay::square m4 $tx $ypin 0.2
    lay::rect m5 [expr {$bx - 0.5}] [expr {$plate - 0.1}] [expr {$bx + 0.5}] [expr {$ypin + 0.5}]
    lay::square via4 $bx $ypin 0.1
    lay::square m4 $bx $ypin 0.2
    lay::pin $top $channel $tx $ypin 4
    lay::pin $bottom $channel $bx $ypin 4
}
