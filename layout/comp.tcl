source [file join [file dirname [file normalize [info script]]] common.tcl]

drc off
snap internal
load comp
cellname writeable comp true

set gap 0.6     ;# between device footprints, pads included
set margin 1.2  ;# devices to guard ring, sideways
set pitch 0.6   ;# lane and trunk pitch

# ---- SIZES ----

# The schematic's devices, W being the total width in um. A device split into parts in the rows
# below (M1.a, M1.b) gets an equal share of the fingers in each part.
set devices {
    MNCK   sg13_lv_nmos 0.5 0.13 1  clkb  clk  vss
    MPCK   sg13_lv_pmos 1   0.13 1  clkb  clk  vdd
    MT     sg13_lv_pmos 0.5 1    1  tail  clkb vdd
    M1     sg13_lv_pmos 4   0.3  2  x1    inp  tail
    M2     sg13_lv_pmos 4   0.3  2  x2    inn  tail
    M3     sg13_lv_pmos 2   0.5  1  sn    sp   x1
    M4     sg13_lv_pmos 2   0.5  1  sp    sn   x2
    M5     sg13_lv_nmos 2   0.4  1  sn    sp   vss
    M6     sg13_lv_nmos 2   0.4  1  sp    sn   vss
    MR1    sg13_lv_nmos 0.3 0.13 1  x1    clkb vss
    MR2    sg13_lv_nmos 0.3 0.13 1  x2    clkb vss
    MR3    sg13_lv_nmos 0.3 0.13 1  sn    clkb vss
    MR4    sg13_lv_nmos 0.3 0.13 1  sp    clkb vss
    MNSP   sg13_lv_nmos 0.3 0.5  1  spb   sp   vss
    MPSP   sg13_lv_pmos 1   0.13 1  spb   sp   vdd
    MNSN   sg13_lv_nmos 0.3 0.5  1  snb   sn   vss
    MPSN   sg13_lv_pmos 1   0.13 1  snb   sn   vdd
    MNLQA  sg13_lv_nmos 0.6 0.13 1  q     spb  n_lq
    MNLQB  sg13_lv_nmos 0.6 0.13 1  n_lq  qb   vss
    MPLQA  sg13_lv_pmos 0.6 0.13 1  q     spb  vdd
    MPLQB  sg13_lv_pmos 0.6 0.13 1  q     qb   vdd
    MNLQBA sg13_lv_nmos 0.6 0.13 1  qb    snb  n_lqb
    MNLQBB sg13_lv_nmos 0.6 0.13 1  n_lqb q    vss
    MPLQBA sg13_lv_pmos 0.6 0.13 1  qb    snb  vdd
    MPLQBB sg13_lv_pmos 0.6 0.13 1  qb    q    vdd
    MNRDYA sg13_lv_nmos 0.4 0.13 1  ready spb  n_rdy
    MNRDYB sg13_lv_nmos 0.4 0.13 1  n_rdy snb  vss
    MNRDYC sg13_lv_nmos 0.4 0.13 1  ready q    n_rdq
    MNRDYD sg13_lv_nmos 0.4 0.13 1  n_rdq qb   vss
    MPRDYA sg13_lv_pmos 0.4 0.13 1  p_rdy spb  vdd
    MPRDYB sg13_lv_pmos 0.4 0.13 1  p_rdy snb  vdd
    MPRDYC sg13_lv_pmos 0.4 0.13 1  ready q    p_rdy
    MPRDYD sg13_lv_pmos 0.4 0.13 1  ready qb   p_rdy
    MNDO1  sg13_lv_nmos 0.3 0.13 1  doutb q    vss
    MPDO1  sg13_lv_pmos 0.6 0.13 1  doutb q    vdd
    MNDO2  sg13_lv_nmos 0.6 0.13 1  dout  doutb vss
    MPDO2  sg13_lv_pmos 1.2 0.13 1  dout  doutb vdd
}

# Capacitors: name, width, height, top plate, bottom plate, side. Each side's caps are placed from
# the axis outwards in this order.
set caps {
    CK1 3.1 3.1 inp clkb left
    CK2 3.1 3.1 inn clkb right
    CN2 2.0 2.0 inn x1   left
    CN1 2.0 2.0 inp x2   right
}

# ---- ROWS ----

# From the top: channel, guard ring tap, ring net, devices from left to right. The devices between
# the two bars are centred on the axis, and those on the right are drawn in mirror image. The input
# pair is common-centroid with a shorted dummy of its finger at each end.
set rows {
    1 ntap vdd {MPLQBB MPLQBA MPRDYD MPRDYB | | MPRDYA MPRDYC MPLQA MPLQB MPDO1 MPDO2}
    2 ptap vss {MNLQBB MNLQBA MNRDYD MNRDYB | | MNRDYA MNRDYC MNLQA MNLQB MNDO1 MNDO2}
    3 ptap vss {MNSN MR1 MR3 M5 | MNCK | M6 MR4 MR2 MNSP}
    4 ntap vdd {MPSN M3 dummy M1.a M2.a | MT MPCK | M2.b M1.b dummy M4 MPSP}
}
set caprow 5

# Nets of the left half, each with its mirror image on the right
set mirrored {x1 x2 sn sp snb spb qb q n_lqb n_lq inp inn}
set ports {vdd vss inp inn clk q qb ready dout}
set partner {}
foreach {a b} $mirrored {
    dict set partner $a $b
    dict set partner $b $a
}

# ---- PLACEMENT PLAN ----

foreach {name model w l nf drain gate source} $devices {
    dict set size $name [list $model $w $l $nf]
    dict set terminal $name [list $drain $gate $source]
}

# parts of each device
set parts {}
foreach {row tap bulk items} $rows {
    foreach item $items {
        if {$item in {| dummy}} continue
        dict incr parts [lindex [split $item .] 0]
    }
}
foreach name [dict keys $size] {
    if {![dict exists $parts $name]} {error "$name is in no row"}
}

# {model w l nf nets}: w per finger; nets a and b are the outer and inner stripes of the left half
proc part {item side bulk} {
    if {$item eq "dummy"} {
        lassign [dict get $::size M1] model w l nf
        return [list $model [expr {$w / $nf}] $l 1 [list all $bulk]]
    }
    set name [lindex [split $item .] 0]
    if {![dict exists $::size $name]} {error "$item has no size"}
    lassign [dict get $::size $name] model w l nf
    set count [dict get $::parts $name]
    if {$nf % $count} {error "$name: $nf fingers do not split into $count parts"}
    lassign [dict get $::terminal $name] drain gate source
    if {$nf / $count == 1 && $side ne "right"} {
        set nets [list a $drain b $source g $gate]
    } else {
        set nets [list a $source b $drain g $gate]
    }
    return [list $model [expr {$w / $nf}] $l [expr {$nf / $count}] $nets]
}

proc cell_of {spec} {
    lassign $spec model w l nf
    return [lay::mos_cell $model $w $l $nf]
}

# The cell's extent across the row, its own n-well left out (the ring's covers it), with the metal1
# pads that a single finger's nets take sideways
proc footprint {spec} {
    set cell [cell_of $spec]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} [lay::parse $cell] {
        if {$layer eq "nwell"} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    set stripes [lay::stripes $cell]
    if {[lindex $spec 3] == 1} {
        set x1 [expr {min($x1, [lindex $stripes 0 0] - 0.8)}]
        set x2 [expr {max($x2, [lindex $stripes end 0] + 0.8)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# x of every device, the half-width of every ring, the nets that each channel carries
set plan {}
set halfwidth 0.0
foreach {row tap bulk items} $rows {
    set bars [lsearch -all $items |]
    if {[llength $bars] != 2} {error "row $row needs two bars"}
    set left [lrange $items 0 [lindex $bars 0]-1]
    set centre [lrange $items [lindex $bars 0]+1 [lindex $bars 1]-1]
    set right [lrange $items [lindex $bars 1]+1 end]

    set width [expr {-$gap}]
    foreach item $centre {
        lassign [footprint [part $item centre $bulk]] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    set placed {}
    set x [expr {-$width / 2.0}]
    foreach item $centre {
        set spec [part $item centre $bulk]
        lassign [footprint $spec] x1 y1 x2 y2
        lappend placed [list $item $spec 0 [expr {$x - $x1}] $x [expr {$x + $x2 - $x1}]]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set x [expr {$width / 2.0 + $gap}]
    foreach item $right {
        set spec [part $item right $bulk]
        lassign [footprint $spec] x1 y1 x2 y2
        lappend placed [list $item $spec 1 [expr {$x - $x1}] $x [expr {$x + $x2 - $x1}]]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set extent [expr {$x - $gap}]
    set x [expr {-$width / 2.0 - $gap}]
    foreach item [lreverse $left] {
        set spec [part $item left $bulk]
        lassign [footprint $spec] x1 y1 x2 y2
        lappend placed [list $item $spec 0 [expr {$x - $x2}] [expr {$x - $x2 + $x1}] $x]
        set x [expr {$x - $x2 + $x1 - $gap}]
    }
    set extent [expr {max($extent, -$x - $gap)}]
    set rx [expr {$extent + $margin}]
    dict set plan $row [list $placed $rx]
    set halfwidth [expr {max($halfwidth, $rx + 0.5)}]

    foreach p $placed {
        lassign $p item spec mirror origin x1 x2
        set side [expr {$x1 + $x2 < 0 ? "left" : "right"}]
        dict for {key net} [lindex $spec 4] {
            if {abs($x1 + $x2) < 0.01} {
                if {[dict exists $partner $net]} {error "$item on the axis carries $net of a pair"}
                dict set sidesof $row $net left 1
                dict set sidesof $row $net right 1
            } else {
                dict set sidesof $row $net $side 1
            }
        }
    }
    dict set sidesof $row $bulk left 1
    dict set sidesof $row $bulk right 1
}

# caps from the axis outwards, each side on its own
set xs {left 1.5 right 1.5}
set capplan {}
foreach {name w l top bottom side} $caps {
    set half [expr {$w / 2.0 + 0.6}]
    set xc [expr {[dict get $xs $side] + $half}]
    dict set xs $side [expr {$xc + $half + 2.0}]
    set x [expr {$side eq "left" ? -$xc : $xc}]
    lappend capplan [list $name $w $l $top $bottom $x [expr {$side eq "right"}]]
    foreach net [list $top $bottom] {dict set sidesof $caprow $net $side 1}
    set halfwidth [expr {max($halfwidth, $xc + $half + 0.5)}]
}

# ---- TRUNKS ----

# A net of the mirrored list is split at the axis into a left and a right piece, and a track holds
# a piece on one side and its mirror image on the other, so that each net of a pair sees what its
# partner sees. Any other net takes a track of its own across the axis. Every piece that the
# other channels or a port need gets a trunk at its own side; a net with pieces on both sides
# is joined across by a bridge below the capacitors.
proc paired {net} {return [dict exists $::partner $net]}
proc mirror_side {side} {return [expr {$side eq "left" ? "right" : "left"}]}

set nets {}
dict for {channel byNet} $sidesof {
    dict for {net sides} $byNet {
        dict lappend nets $net $channel
        foreach side [dict keys $sides] {dict set netsides $net $side 1}
    }
}
set bridged {}
foreach {a b} $mirrored {
    if {[dict exists $netsides $a] && [dict size [dict get $netsides $a]] == 2} {lappend bridged $a $b}
}
proc needs_trunk {net} {
    return [expr {$net in $::ports || [llength [dict get $::nets $net]] > 1 || $net in $::bridged}]
}

set column {left {} right {}}
foreach net [lsort [dict keys $nets]] {
    if {[paired $net] || ![needs_trunk $net]} continue
    if {[dict size [dict get $netsides $net]] == 2} {
        dict lappend column left $net
        dict lappend column right $net
    }
}
foreach {a b} $mirrored {
    foreach net [list $a $b] {
        if {![dict exists $nets $net] || ![needs_trunk $net]} continue
        if {[dict exists $netsides $net left]} {
            dict lappend column left "$net left"
            dict lappend column right "[dict get $partner $net] right"
        }
    }
}
foreach net [lsort [dict keys $nets]] {
    if {[paired $net] || ![needs_trunk $net] || [dict size [dict get $netsides $net]] == 2} continue
    dict lappend column [dict keys [dict get $netsides $net]] $net
}

# trunk x by piece ("net side") or by net and side
set trunkx {}
foreach side {left right} sign {-1 1} {
    set i 0
    foreach item [dict get $column $side] {
        set net [lindex $item 0]
        dict set trunkx "$net $side" [expr {$sign * ($halfwidth + 1.0 + $i * $pitch)}]
        incr i
    }
}
set outer [expr {$halfwidth + 1.0 + max([llength [dict get $column left]], [llength [dict get $column right]]) * $pitch}]

# ---- LANES ----

# Tracks of a channel from the top, each {left-half nets, right-half nets, nets across}
proc tracks {channel} {
    set tracks {}
    set done {}
    dict for {net sides} [dict get $::sidesof $channel] {
        if {[paired $net]} continue
        lappend tracks [list {} {} $net]
    }
    foreach {a b} $::mirrored {
        foreach {l r} [list $a $b $b $a] {
            set left [expr {[dict exists $::sidesof $channel $l left] ? $l : ""}]
            set right [expr {[dict exists $::sidesof $channel $r right] ? $r : ""}]
            if {$left ne "" || $right ne ""} {lappend tracks [list $left $right {}]}
        }
    }
    return $tracks
}

# The lanes of a channel under ytop, returning the last lane's y
proc lanes {channel ytop} {
    set groups {left {} right {} across {}}
    foreach t [tracks $channel] {
        lassign $t left right across
        dict lappend groups left $left
        dict lappend groups right $right
        dict lappend groups across $across
    }
    foreach key {left right across} suffix {L R X} {
        set y [lay::lanes $channel$suffix $ytop $::pitch [dict get $groups $key]]
    }
    return $y
}

# ---- DEVICE ROWS ----

set y 0.0
set rings {}
foreach {row tap bulk items} $rows {
    set y [lanes $row $y]
    set ringtop [expr {$y - $pitch - 0.3}]
    lassign [dict get $plan $row] placed rx
    set top -1e9
    set bottom 1e9
    foreach p $placed {
        lassign [lay::bbox [cell_of [lindex $p 1]]] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set yc [expr {$ringtop - 1.2 - $top}]
    foreach p $placed {
        lassign $p item spec mirror origin
        lassign $spec model w l nf nets
        lay::mos [string map {. _} $item] $model $w $l $nf $origin $yc $nets $row $mirror
    }
    set ringbottom [expr {$yc + $bottom - 0.8}]
    lay::ring $tap -$rx $ringbottom $rx $ringtop
    foreach x [list [expr {-$rx + 0.15}] [expr {$rx - 0.15}]] {
        lay::stack $x [expr {$ringtop - 0.15}] 1 2
        lay::pin $bulk $row $x [expr {$ringtop - 0.15}]
    }
    set y [expr {$ringbottom - 0.8}]
}

# ---- CAPACITORS ----

# Plates' upper edges aligned, so that every tab ends at one height
set y [lanes $caprow $y]
set ypin [expr {$y - $pitch - 0.6}]
set platetop [expr {$ypin - 1.6}]
set lowest $platetop
foreach c $capplan {
    lassign $c name w l top bottom x mirror
    set yc [expr {$platetop - $l / 2.0 - 0.6}]
    lay::mim $name $w $x $yc $ypin $top $bottom $caprow $mirror $l 1
    set lowest [expr {min($lowest, $yc - $l / 2.0 - 0.6)}]
}

# ---- WIRING ----

# every pin to its half's lane, or to the lane across
set pins {}
foreach p $lay::pins {
    lassign $p net channel x y level
    if {[paired $net]} {
        set key $channel[expr {$x < 0 ? "L" : "R"}]
    } else {
        set key ${channel}X
    }
    lappend pins [list $net $key $x $y $level]
}
set lay::pins $pins

# lanes out to their trunks
set ends {}
dict for {channel byNet} $sidesof {
    dict for {net sides} $byNet {
        foreach side {left right} {
            if {![dict exists $trunkx "$net $side"]} continue
            if {[paired $net]} {
                if {![dict exists $sides $side]} continue
                set key $channel[string toupper [string index $side 0]]
            } else {
                set key ${channel}X
            }
            set x [dict get $trunkx "$net $side"]
            set ly [dict get $lay::lanes $key $net]
            lay::extend $key $net $x
            lay::square via3 $x $ly 0.1
            dict lappend ends "$net $side" $ly
        }
    }
}
lay::connect

# bridges, each pair between a vss and a vdd line
set y [expr {$lowest - 1.0}]
set shields {vss vdd}
set order {}
foreach {a b} $bridged {lappend order [lindex $shields [expr {[llength $order] / 3 % 2}]] $a $b}
lappend order [lindex $shields [expr {[llength $order] / 3 % 2}]]
foreach net $order {
    set x1 [dict get $trunkx "$net left"]
    set x2 [dict get $trunkx "$net right"]
    lay::hwire m4 $y $x1 $x2
    foreach x [list $x1 $x2] side {left right} {
        lay::square via3 $x $y 0.1
        dict lappend ends "$net $side" $y
    }
    set y [expr {$y - $pitch}]
}
set edge [expr {$y - 0.4}]

dict for {piece ys} $ends {
    lassign $piece net side
    if {$net in $ports} {lappend ys $edge}
    set x [dict get $trunkx $piece]
    lay::vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ---- PORTS ----

# inputs and outputs of a pair at mirrored trunks, the rest on the left where they have one
foreach net $ports {
    set side [expr {[dict exists $trunkx "$net left"] ? "left" : "right"}]
    if {$net in {inn q}} {set side right}
    if {$net in {inp qb}} {set side left}
    set x [dict get $trunkx "$net $side"]
    lay::port $net m3 $x [expr {$edge + 0.15}]
    puts [format "port %s: m3 at (%.3f, %.3f) um" $net $x [expr {$edge + 0.15}]]
}

select top cell
puts "comp: [box values] um"
writeall force
gds write comp.gds
quit -noprompt
