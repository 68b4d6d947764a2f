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
    1 ntap vdd {MPLQBB MPLQBA MPSN MPRDYD MPRDYB | MPCK | MPRDYA MPRDYC MPSP MPLQA MPLQB MPDO1 MPDO2}
    2 ptap vss {MNLQBB MNLQBA MNSN MNRDYD MNRDYB | | MNRDYA MNRDYC MNSP MNLQA MNLQB MNDO1 MNDO2}
    3 ptap vss {MR1 MR3 M5 | MNCK | M6 MR4 MR2}
    4 ntap vdd {M3 dummy M1.a M2.a | MT | M2.b M1.b dummy M4}
}
set caprow 5

# Nets of the left half, each with its mirror image on the right
set mirrored {x1 x2 sn sp snb spb qb q n_lqb n_lq inp inn}
set ports {vdd vss inp inn clk q qb ready dout}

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

# The cell's extent across the row with the metal1 pads that a single finger's nets take sideways
proc footprint {spec} {
    set cell [cell_of $spec]
    lassign [lay::bbox $cell] x1 y1 x2 y2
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
        dict for {key net} [lindex $spec 4] {
            dict lappend reach "$row $net" [expr {$x1 - 0.8}] [expr {$x2 + 0.8}]
        }
    }
    dict lappend reach "$row $bulk" [expr {-$rx + 0.15}]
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
    foreach net [list $top $bottom] {
        dict lappend reach "$caprow $net" [expr {$x - $half}] [expr {$x + $half}]
    }
    set halfwidth [expr {max($halfwidth, $xc + $half + 0.5)}]
}

# ---- TRUNKS ----

# A net that two channels carry, or a port, gets a trunk on the side of its pins; one with pins on
# both sides gets a trunk on each, so that the two halves see the same wire.
set channels {}
set sides {}
dict for {key xs} $reach {
    lassign $key channel net
    dict lappend channels $net $channel
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x1 < 0} {dict set sides $net left 1}
    if {$x2 > 0} {dict set sides $net right 1}
}
set leftnets {}
set rightnets {}
foreach {a b} $mirrored {
    lappend leftnets $a
    lappend rightnets $b
}
set column {left {} right {}}
foreach net [lsort [dict keys $channels]] {
    if {[llength [dict get $channels $net]] < 2 && $net ni $ports} continue
    if {$net in $leftnets || $net in $rightnets} continue
    foreach side {left right} {
        if {[dict exists $sides $net $side]} {dict lappend column $side $net}
    }
}
foreach a $leftnets b $rightnets {
    if {[llength [dict get $channels $a]] < 2 && $a ni $ports} continue
    dict lappend column left $a
    dict lappend column right $b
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

# Each channel's nets share tracks where their spans (trunks included) leave room; a right-hand net
# takes its mirror image's track where it fits.
proc tracks {channel} {
    set spans {}
    dict for {key xs} $::reach {
        lassign $key ch net
        if {$ch != $channel} continue
        if {[dict exists $::trunkx $net]} {lappend xs {*}[dict values [dict get $::trunkx $net]]}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set tracks {}
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net x1 x2
        set index [lsearch $::rightnets $net]
        set order [lsearch -all [lrepeat [llength $tracks] 0] 0]
        if {$index >= 0} {
            set image [lindex $::leftnets $index]
            for {set t 0} {$t < [llength $tracks]} {incr t} {
                if {$image in [lindex $tracks $t 0]} {set order [linsert $order 0 $t]}
            }
        }
        set done 0
        foreach t $order {
            lassign [lindex $tracks $t] nets end
            if {$end + 1.0 < $x1} {
                lset tracks $t [list [concat $nets $net] $x2]
                set done 1
                break
            }
        }
        if {!$done} {lappend tracks [list [list $net] $x2]}
    }
    set groups {}
    foreach t $tracks {lappend groups [lindex $t 0]}
    return $groups
}

# ---- DEVICE ROWS ----

set y 0.0
foreach {row tap bulk items} $rows {
    set y [lay::lanes $row $y $pitch [tracks $row]]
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
    lay::stack [expr {-$rx + 0.15}] [expr {$ringtop - 0.15}] 1 2
    lay::pin $bulk $row [expr {-$rx + 0.15}] [expr {$ringtop - 0.15}]
    set y [expr {$ringbottom - 0.8}]
}

# ---- CAPACITORS ----

# Plates' upper edges aligned, so that every tab ends at one height
set y [lay::lanes $caprow $y $pitch [tracks $caprow]]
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

set edge [expr {$lowest - 1.0}]
dict for {net place} $trunkx {
    set bottom [expr {$net in $ports ? $edge : ""}]
    if {[dict exists $place left]} {
        lay::trunk $net [dict get $place left] $bottom
        if {[dict exists $place right]} {
            foreach channel [dict get $channels $net] {lay::extend $channel $net [dict get $place right]}
        }
    } else {
        lay::trunk $net [dict get $place right] $bottom
    }
}
lay::connect

# the right-hand trunk of a net that has one on each side
dict for {net place} $trunkx {
    if {![dict exists $place left] || ![dict exists $place right]} continue
    set x [dict get $place right]
    set ys {}
    foreach channel [dict get $channels $net] {
        set ly [dict get $lay::lanes $channel $net]
        lay::square via3 $x $ly 0.1
        lappend ys $ly
    }
    if {$net in $ports} {lappend ys $edge}
    lay::vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ---- PORTS ----

foreach net $ports {
    set place [dict get $trunkx $net]
    set x [dict get $place [expr {[dict exists $place left] ? "left" : "right"}]]
    lay::port $net m3 $x [expr {$edge + 0.15}]
    puts [format "port %s: m3 at (%.3f, %.3f) um" $net $x [expr {$edge + 0.15}]]
}

select top cell
puts "comp: [box values] um"
writeall force
gds write comp.gds
quit -noprompt
