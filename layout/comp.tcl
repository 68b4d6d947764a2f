source [file join [file dirname [file normalize [info script]]] common.tcl]

drc off
snap internal
load comp
cellname writeable comp true

set gap 0.6     ;# between device footprints, pads included
set margin 1.8  ;# devices to guard ring, sideways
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

# From the top: row, guard ring tap, ring net, the channel that its pins reach, devices from left to
# right. The devices between the two bars are centred on the axis, and those on the right are drawn
# in mirror image. The input pair is common-centroid with a shorted dummy of its finger at each end.
# Two rows share each channel, so that the latch's nodes stay between their own devices.
set rows {
    1 ntap vdd 1 {MPLQBB MPLQBA MPRDYD MPRDYB | | MPRDYA MPRDYC MPLQA MPLQB MPDO1 MPDO2}
    2 ptap vss 1 {MNLQBB MNLQBA MNRDYD MNRDYB | | MNRDYA MNRDYC MNLQA MNLQB MNDO1 MNDO2}
    3 ptap vss 2 {MNSN MR1 MR3 M5 | MNCK | M6 MR4 MR2 MNSP}
    4 ntap vdd 2 {MPSN M3 dummy M1.a M2.a | MT MPCK | M2.b M1.b dummy M4 MPSP}
}
set caprow 3
set stack {row 1 channel 1 row 2 row 3 channel 2 row 4 channel 3 row caps}

# The input pair's gates go down to the capacitors' channel
set reroute {4 {inp 3 inn 3}}

# Nets of the left half, each with its mirror image on the right
set mirrored {x1 x2 sn sp snb spb qb q n_lqb n_lq inp inn}
set ports {vdd vss inp inn clk q qb ready dout}
set partner {}
foreach {a b} $mirrored {
    dict set partner $a $b
    dict set partner $b $a
}

# Lane order in each channel from the top. Each pair whose nets both cross the axis lies between
# two quiet lanes (vss, vdd, vss2 or a shield tied to the vss trunks; vss2 is a second vss lane reached
# through the guard ring), so that the two nets of the
# pair see the same neighbours. The order also keeps the risers of the rows above and below a
# channel apart (checked below).
set order {
    1 {shield qb q vdd p_rdy ready dout doutb snb vss n_rdy n_rdq n_lqb}
    2 {vss vss2 sn sp shield clk vdd clkb snb tail shield x1 x2 shield}
    3 {vdd inp inn vss clkb x1}
}

# supply lanes that each ring's corners reach: net, channel
set ringpins {
    1 {vdd 1}
    2 {vss 1}
    3 {vss 2 vss2 2}
    4 {vdd 2 vdd 3}
    caps {vss 3}
}

# ---- PLACEMENT PLAN ----

foreach {name model w l nf drain gate source} $devices {
    dict set size $name [list $model $w $l $nf]
    dict set terminal $name [list $drain $gate $source]
}

# parts of each device
set parts {}
foreach {row tap bulk channel items} $rows {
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

proc channel_of {row net} {
    if {[dict exists $::reroute $row $net]} {return [dict get $::reroute $row $net]}
    return [dict get $::home $row]
}

# x of every device, the half-width of every ring, the nets of each channel with their sides
set plan {}
set halfwidth 0.0
foreach {row tap bulk channel items} $rows {
    dict set home $row $channel
    dict set rowinfo $row [list $tap $bulk $items]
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
            set ch [channel_of $row $net]
            if {abs($x1 + $x2) < 0.01} {
                if {[dict exists $partner $net]} {error "$item on the axis carries $net of a pair"}
                dict set sidesof $ch $net left 1
                dict set sidesof $ch $net right 1
            } else {
                dict set sidesof $ch $net $side 1
            }
        }
    }
}

# caps from the axis outwards, each side on its own, in a vss ring
set xs {left 1.5 right 1.5}
set capplan {}
foreach {name w l top bottom side} $caps {
    set half [expr {$w / 2.0 + 0.6}]
    set xc [expr {[dict get $xs $side] + $half}]
    dict set xs $side [expr {$xc + $half + 2.0}]
    set x [expr {$side eq "left" ? -$xc : $xc}]
    lappend capplan [list $name $w $l $top $bottom $x [expr {$side eq "right"}]]
    foreach net [list $top $bottom] {dict set sidesof $caprow $net $side 1}
}
set caprx [expr {max([dict get $xs left], [dict get $xs right])}]
set halfwidth [expr {max($halfwidth, $caprx + 0.5)}]

# supply lanes, reached from the corners of the rings beside them
dict for {ring lanes} $ringpins {
    foreach {net ch} $lanes {
        dict set sidesof $ch $net left 1
        dict set sidesof $ch $net right 1
    }
}

# ---- RISER CLASHES ----

# Where each device's pins will stand (lay::mos): {net x} pairs
proc pin_xs {spec origin mirror} {
    lassign $spec model w l nf nets
    set cell [cell_of $spec]
    set stripes [lay::stripes $cell]
    lassign [lay::gate_row $cell] gx1 gx2
    if {[dict exists $nets all]} {
        set mx1 1e9; set mx2 -1e9
        set geometry [lay::parse $cell]
        foreach type {metal1 pdiffc ndiffc polycont} {
            if {![dict exists $geometry $type]} continue
            foreach r [dict get $geometry $type] {
                set mx1 [expr {min($mx1, [lindex $r 0])}]
                set mx2 [expr {max($mx2, [lindex $r 2])}]
            }
        }
        return [list [dict get $nets all] [expr {$origin + ($mx1 + $mx2) / 2.0}]]
    }
    if {$nf == 1} {
        return [list [dict get $nets a] [expr {$origin + [lindex $stripes 0 0] - 0.6}] \
                    [dict get $nets b] [expr {$origin + [lindex $stripes 1 0] + 0.6}] \
                    [dict get $nets g] [expr {$origin + ($gx1 + $gx2) / 2.0}]]
    }
    set result {}
    foreach side {a b} first {0 1} {
        set own {}
        for {set i $first} {$i < [llength $stripes]} {incr i 2} {lappend own [lindex $stripes $i 0]}
        lappend result [dict get $nets $side] [expr {$origin + ($mirror ? [lindex $own end] : [lindex $own 0])}]
    }
    set gx [expr {$mirror ? [lindex $stripes 0 0] + 0.25 : [lindex $stripes end 0] - 0.25}]
    lappend result [dict get $nets g] [expr {$origin + $gx}]
    return $result
}

# pins by channel and by the side of the channel they come from
set position 0
foreach {kind name} $stack {
    incr position
    dict set level $kind$name $position
}
set riser {}
foreach {row tap bulk channel items} $rows {
    foreach p [lindex [dict get $plan $row] 0] {
        lassign $p item spec mirror origin
        foreach {net x} [pin_xs $spec $origin $mirror] {
            set ch [channel_of $row $net]
            set from [expr {[dict get $level row$row] < [dict get $level channel$ch] ? "upper" : "lower"}]
            dict lappend riser "$ch $from" [list $net $x]
        }
    }
}
foreach c $capplan {
    lassign $c cap w l top bottom x mirror
    set s [expr {$mirror ? 1.0 : -1.0}]
    dict lappend riser "$caprow lower" [list $top $x] [list $bottom [expr {$x - $s * 1.4}]]
}
dict for {ring lanes} $ringpins {
    set rx [expr {$ring eq "caps" ? $caprx : [lindex [dict get $plan $ring] 1]}]
    set key [expr {$ring eq "caps" ? "rowcaps" : "row$ring"}]
    foreach {net ch} $lanes {
        set from [expr {[dict get $level $key] < [dict get $level channel$ch] ? "upper" : "lower"}]
        set inset [expr {[string index $net end] eq "2" ? 0.85 : 0.15}]
        foreach x [list [expr {-$rx + $inset}] [expr {$rx - $inset}]] {
            dict lappend riser "$ch $from" [list $net $x]
        }
    }
}
set clashes {}
foreach {kind ch} $stack {
    if {$kind ne "channel"} continue
    dict set clashes $ch {}
    if {![dict exists $riser "$ch upper"] || ![dict exists $riser "$ch lower"]} continue
    foreach u [dict get $riser "$ch upper"] {
        foreach d [dict get $riser "$ch lower"] {
            if {[lindex $u 0] ne [lindex $d 0] && abs([lindex $u 1] - [lindex $d 1]) < 0.6} {
                dict lappend clashes $ch [lindex $u 0] [lindex $d 0]
            }
        }
    }
}

# ---- TRUNKS ----

# A net that two channels carry, or a port, gets a trunk: a pair's nets at their own sides, any
# other net at each side where it has pins, in mirrored order.
set channelsof {}
dict for {channel byNet} $sidesof {
    dict for {net sides} $byNet {
        dict lappend channelsof $net $channel
        foreach side [dict keys $sides] {dict set netsides $net $side 1}
    }
}
proc needs_trunk {net} {
    if {$net eq "vss2"} {return 0}
    return [expr {$net in $::ports || [llength [dict get $::channelsof $net]] > 1}]
}
set column {left {} right {}}
foreach net [lsort [dict keys $channelsof]] {
    if {[dict exists $partner $net] || ![needs_trunk $net]} continue
    if {[dict size [dict get $netsides $net]] == 2} {
        dict lappend column left $net
        dict lappend column right $net
    }
}
foreach {a b} $mirrored {
    if {![dict exists $channelsof $a] || ![needs_trunk $a]} continue
    dict lappend column left $a
    dict lappend column right $b
}
foreach net [lsort [dict keys $channelsof]] {
    if {[dict exists $partner $net] || ![needs_trunk $net] || [dict size [dict get $netsides $net]] == 2} continue
    dict lappend column [dict keys [dict get $netsides $net]] $net
}
set trunkx {}
foreach side {left right} sign {-1 1} {
    set i 0
    foreach net [dict get $column $side] {
        dict set trunkx $net $side [expr {$sign * ($halfwidth + 1.0 + $i * $pitch)}]
        incr i
    }
}

# ---- LANES ----

# The listed order first, a shield as an empty track and a pair that keeps to its own halves on
# one track under its left net, then any net not listed
proc tracks {channel} {
    set listed [dict get $::order $channel]
    set groups {}
    set placed {}
    foreach net $listed {
        if {$net eq "shield"} {
            lappend groups {}
            continue
        }
        if {![dict exists $::sidesof $channel $net]} continue
        set group [list $net]
        if {[dict exists $::partner $net]} {
            set other [dict get $::partner $net]
            if {$other ni $listed && [dict exists $::sidesof $channel $other]} {lappend group $other}
        }
        lappend groups $group
        lappend placed {*}$group
    }
    foreach net [lsort [dict keys [dict get $::sidesof $channel]]] {
        if {$net ni $placed} {lappend groups [list $net]}
    }
    return [check_tracks $channel $groups]
}

# A riser from the row above a channel and one from the row below cannot share an x where their
# heights overlap, so the upper one's lane must lie higher. The order is checked, not changed, so
# that a pair never loses its quiet neighbours unseen.
proc check_tracks {channel groups} {
    set rank {}
    set i 0
    foreach group $groups {
        foreach net $group {dict set rank $net $i}
        incr i
    }
    set wrong {}
    foreach {upper lower} [dict get $::clashes $channel] {
        if {![dict exists $rank $upper] || ![dict exists $rank $lower]} continue
        if {[dict get $rank $upper] >= [dict get $rank $lower]} {lappend wrong "$upper over $lower"}
    }
    if {[llength $wrong]} {error "channel $channel: risers clash unless [join [lsort -unique $wrong] {, }]"}
    return $groups
}

# ---- DRAWING ----

set y 0.0
set rings {}
foreach {kind name} $stack {
    if {$kind eq "channel"} {
        dict set channeltop $name [expr {$y + $pitch - 0.8}]
        set y [lay::lanes $name [expr {$y + $pitch - 0.8}] $pitch [tracks $name]]
        set y [expr {$y - 0.8}]
    } elseif {$name eq "caps"} {
        set ringtop $y
        set ypin [expr {$y - 0.9}]
        set platetop [expr {$ypin - 1.6}]
        set lowest $platetop
        foreach c $capplan {
            lassign $c cap w l top bottom x mirror
            set yc [expr {$platetop - $l / 2.0 - 0.6}]
            lay::mim $cap $w $x $yc $ypin $top $bottom $caprow $mirror $l 1
            set lowest [expr {min($lowest, $yc - $l / 2.0 - 0.6)}]
        }
        set ringbottom [expr {$lowest - 1.0}]
        lay::ring ptap -$caprx $ringbottom $caprx $ringtop
        lappend rings [list caps $caprx $ringtop $ringbottom]
        set y $ringbottom
    } else {
        lassign [dict get $rowinfo $name] tap bulk items
        lassign [dict get $plan $name] placed rx
        set ringtop $y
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
            lay::mos [string map {. _} $item] $model $w $l $nf $origin $yc $nets row$name $mirror
        }
        set ringbottom [expr {$yc + $bottom - 0.8}]
        lay::ring $tap -$rx $ringbottom $rx $ringtop
        lappend rings [list $name $rx $ringtop $ringbottom]
        set y [expr {$ringbottom - 1.0}]
    }
}
set edge [expr {$y - 0.6}]

# supply pins on the side of the ring that faces the lane, a second lane further in
foreach ring $rings {
    lassign $ring name rx ringtop ringbottom
    foreach {net ch} [dict get $ringpins $name] {
        set ly [dict get $lay::lanes $ch $net]
        set yp [expr {$ly > $ringtop ? $ringtop - 0.15 : $ringbottom + 0.15}]
        set inset [expr {[string index $net end] eq "2" ? 0.85 : 0.15}]
        foreach x [list [expr {-$rx + $inset}] [expr {$rx - $inset}]] {
            lay::stack $x $yp 1 2
            lay::pin $net $ch $x $yp
        }
    }
}

# ---- WIRING ----

# device pins to their net's channel
set pins {}
foreach p $lay::pins {
    lassign $p net channel x y level
    if {[regexp {^row(\d+)$} $channel -> row]} {set channel [channel_of $row $net]}
    lappend pins [list $net $channel $x $y $level]
}
set lay::pins $pins

# every pair's lanes mirror images of each other, every other lane symmetric about the axis
set reach {}
foreach p $lay::pins {
    lassign $p net channel x
    dict lappend reach "$channel $net" $x
}
dict for {net place} $trunkx {
    foreach ch [dict get $channelsof $net] {
        dict for {side x} $place {dict lappend reach "$ch $net" $x}
    }
}
dict for {key xs} $reach {
    lassign $key ch net
    set image [expr {[dict exists $partner $net] ? [dict get $partner $net] : $net}]
    if {![dict exists $reach "$ch $image"]} continue
    foreach x [dict get $reach "$ch $image"] {lay::extend $ch $net [expr {-$x}]}
}

# trunks: the first side's through lay::connect, the second's drawn here
dict for {net place} $trunkx {
    set side [lindex [dict keys $place] 0]
    lay::trunk $net [dict get $place $side] [expr {$net in $ports ? $edge : ""}]
    if {[dict size $place] == 2} {
        foreach ch [dict get $channelsof $net] {lay::extend $ch $net [dict get $place right]}
    }
}
lay::connect

# shields: vss across, tied to both vss trunks
foreach {kind ch} $stack {
    if {$kind ne "channel"} continue
    set ytop [expr {[dict get $channeltop $ch]}]
    set i 0
    foreach group [tracks $ch] {
        incr i
        if {[llength $group]} continue
        set ys [expr {$ytop - $i * $pitch}]
        lassign [dict values [dict get $trunkx vss]] x1 x2
        lay::hwire m4 $ys $x1 $x2
        foreach x [list $x1 $x2] {
            lay::square via3 $x $ys 0.1
            lay::vwire m3 $x $ys [dict get $lay::lanes $ch vss]
        }
    }
}

# two risers of one net closer than a riser's spacing are joined at their lane
set byLane {}
foreach p $lay::pins {
    lassign $p net channel x
    dict lappend byLane "$channel $net" $x
}
dict for {key xs} $byLane {
    lassign $key channel net
    set ly [dict get $lay::lanes $channel $net]
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > 0.01 && $b - $a < 0.6} {lay::hwire m3 $ly $a $b}
    }
}
dict for {net place} $trunkx {
    if {[dict size $place] < 2} continue
    set x [dict get $place right]
    set ys {}
    foreach ch [dict get $channelsof $net] {
        set ly [dict get $lay::lanes $ch $net]
        lay::square via3 $x $ly 0.1
        lappend ys $ly
    }
    if {$net in $ports} {lappend ys $edge}
    lay::vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ---- PORTS ----

foreach net $ports {
    set place [dict get $trunkx $net]
    set x [dict get $place [lindex [dict keys $place] 0]]
    lay::port $net m3 $x [expr {$edge + 0.15}]
    puts [format "port %s: m3 at (%.3f, %.3f) um" $net $x [expr {$edge + 0.15}]]
}

select top cell
puts "comp: [box values] um"
writeall force
gds write comp.gds
quit -noprompt
