source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval int1 {
    variable pins {}
    variable lanes {}
}

drc off
snap internal

# ---- MOS WITH STRAPPED FINGERS ----

# Places a kit MOS centred at (cx, cy), flipped upside down when flip is 1, and straps its fingers on
# metal2: drains to a pin on the left, sources to a pin on the right, the gate row to a pin on the
# gate side. Returns {xD yD xS yS xG yG half} with half the guard ring's half-width.
proc int1::mos {type w l nf cx cy flip} {
    # The kit cell's own metal2 covers whole contact stripes, which a strap could not cross: the
    # stripes are left on metal1 here and reached by vias of their own.
    set cell [lay::device sg13_lv_$type w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0]
    box [lay::snap $cx]um [lay::snap $cy]um [lay::snap $cx]um [lay::snap $cy]um
    if {$flip} {getcell $cell v child 0 0} else {getcell $cell child 0 0}
    select clear
    set s [expr {$flip ? -1 : 1}]
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    # a 0.5 um stripe has room for one strap height only: single-finger straps face each other
    set sy [expr {$w < 1 ? 0.0 : 0.23}]
    set yD [expr {$cy + $s * $sy}]
    set yS [expr {$cy - $s * $sy}]
    set xD [expr {$cx - $half - 0.4}]
    set xS [expr {$cx + $half + 0.4}]
    set lastD [expr {$cx - $half + ($nf - $nf % 2) * $pitch}]
    set firstS [expr {$cx - $half + $pitch}]
    lay::rect m2 [expr {$xD - 0.15}] [expr {$yD - 0.11}] [expr {$lastD + 0.15}] [expr {$yD + 0.11}]
    lay::rect m2 [expr {$firstS - 0.15}] [expr {$yS - 0.11}] [expr {$xS + 0.15}] [expr {$yS + 0.11}]
    for {set i 0} {$i <= $nf} {incr i} {
        lay::square via1 [expr {$cx - $half + $i * $pitch}] [expr {$i % 2 ? $yS : $yD}] 0.1
    }

    # gate rows on both sides: metal2 wide enough for the minimum area
    set xG [expr {$cx - $half + $pitch / 2.0}]
    set xGlast [expr {$cx + $half - $pitch / 2.0}]
    foreach side {1 -1} {
        set y [expr {$cy + $side * ($w / 2.0 + 0.22)}]
        lay::rect m2 [expr {$xG - 0.275}] [expr {$y - 0.145}] [expr {$xGlast + 0.275}] [expr {$y + 0.145}]
    }
    set yG [expr {$cy + $s * ($w / 2.0 + 0.22)}]
    return [list $xD $yD $xS $yS $xG $yG [expr {$half + 0.66}]]
}

# ---- PINS AND LANES ----

proc int1::pin {net x y} {
    lappend int1::pins [list $net [lay::snap $x] [lay::snap $y]]
}

# Every pin rises on metal3 to its net's lane (metal4); each lane runs over its pins.
proc int1::connect {} {
    set spans {}
    foreach p $int1::pins {
        lassign $p net x y
        if {![dict exists $int1::lanes $net]} {error "net $net has no lane"}
        set ly [dict get $int1::lanes $net]
        lay::square via2 $x $y 0.1
        lay::rect m3 [expr {$x - 0.1}] [expr {min($y, $ly) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ly) + 0.15}]
        lay::square via3 $x $ly 0.1
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set ly [dict get $int1::lanes $net]
        lay::hwire m4 $ly [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    }
    set int1::pins {}
}

# A pin on a guard ring's metal1, for its bulk net.
proc int1::ringpin {net x y} {
    lay::square m1 $x $y 0.2
    lay::square via1 $x $y 0.1
    lay::square m2 $x $y 0.2
    int1::pin $net $x $y
}

# ---- SWITCH GROUPS ----

# One row of NMOS (ring bottoms at y = 0, pins rising) and one row of PMOS to its right (flipped,
# ring tops at ytop, pins falling), with the lanes between them. Devices are {type w l nf D G S}.
# The NMOS rings are joined on metal1 for nrail, the PMOS rings for prail. Returns the x just
# right of the last ring and the lane of every net.
proc int1::group {nrow prow nrail prail lanes x0} {
    set tallest 0
    foreach d $nrow {set tallest [expr {max($tallest, [lindex $d 1] + 1.48)}]}
    set y [expr {$tallest + 0.7}]
    set int1::lanes {}
    foreach net $lanes {
        dict set int1::lanes $net $y
        set y [expr {$y + 0.6}]
    }
    set ptallest 0
    foreach d $prow {set ptallest [expr {max($ptallest, [lindex $d 1] + 1.48)}]}
    set ytop [expr {$y + 0.4 + $ptallest}]

    set x $x0
    foreach row [list $nrow $prow] flip {0 1} rail [list $nrail $prail] {
        if {![llength $row]} continue
        set start $x
        foreach d $row {
            lassign $d type w l nf nd ng ns
            set half [expr {$nf * ($l + 0.38) / 2.0 + 0.66}]
            set cx [expr {$x + $half}]
            set cy [expr {$flip ? $ytop - $w / 2.0 - 0.74 : $w / 2.0 + 0.74}]
            lassign [int1::mos $type $w $l $nf $cx $cy $flip] xD yD xS yS xG yG
            int1::pin $nd $xD $yD
            int1::pin $ns $xS $yS
            int1::pin $ng $xG $yG
            set x [expr {$x + 2 * $half + 0.3}]
        }
        set yr [expr {$flip ? $ytop - 0.15 : 0.15}]
        lay::rect m1 $start [expr {$yr - 0.08}] [expr {$x + 0.8}] [expr {$yr + 0.08}]
        int1::ringpin $rail [expr {$x + 0.5}] $yr
        set x [expr {$x + 2.0}]
    }
    int1::connect
    return [list $x $int1::lanes [expr {$ytop + 0.31}]]
}

# ---- BOOTSTRAPPED SWITCH ----

load int1_swboot
# Sizes are the swboot schematic's (its reasons are there); one finger each.
set sw_nmos {}
lappend sw_nmos {nmos 2   0.13 1 b g   a}        ;# MS, the switch
lappend sw_nmos {nmos 1   0.5  1 c enb vss}      ;# MC0, charges CB while off
lappend sw_nmos {nmos 1   0.8  1 c g   a}        ;# MCA, CB's foot onto the input
lappend sw_nmos {nmos 1   0.8  1 x en  c}        ;# MX1
lappend sw_nmos {nmos 1   0.13 1 g vdd k}        ;# MGC, gate clamp
lappend sw_nmos {nmos 1   0.13 1 k enb vss}      ;# MG0, gate discharge
set sw_pmos {}
lappend sw_pmos {pmos 1   0.8  1 t g vdd}        ;# MT0, CB's top to vdd while off
lappend sw_pmos {pmos 1   0.8  1 g x t}          ;# MTG, CB's top onto the gate
lappend sw_pmos {pmos 0.5 0.13 1 x en vdd}       ;# MX2, holds MTG off
set sw_lanes {c a b vss en enb g k x vdd t}
set sw_ports {a b en enb vdd vss}
lassign [int1::group $sw_nmos $sw_pmos vss t $sw_lanes 0] sw_right sw_lane sw_top
set sw_width [expr {$sw_right + 0.5}]

# bootstrap capacitor, plates reached from the lanes on its right side
set cb_x -9.8
set cb_y [expr {$sw_top / 2.0}]
set cell [lay::device cap_cmim w 14 l 14]         ;# CB, the swboot schematic's 14 um square
box [lay::snap $cb_x]um [lay::snap $cb_y]um [lay::snap $cb_x]um [lay::snap $cb_y]um
getcell $cell child 0 0
select clear
set yc [dict get $sw_lane c]
lay::rect m5 [expr {$cb_x + 7.3}] [expr {$yc - 0.3}] [expr {$cb_x + 8.35}] [expr {$yc + 0.3}]
lay::square via4 [expr {$cb_x + 8.05}] $yc 0.2
lay::hwire m4 $yc [expr {$cb_x + 8.05}] $sw_right 0.3
set yt [dict get $sw_lane t]
set xt [expr {$cb_x + 9.0}]
lay::rect m6 [expr {$cb_x + 6.0}] [expr {$yt - 0.9}] [expr {$xt + 0.9}] [expr {$yt + 0.9}]
lay::tower $xt $yt 4 6
lay::hwire m4 $yt $xt $sw_right 0.3
foreach net $sw_ports {
    lay::hwire m4 [dict get $sw_lane $net] 0 $sw_width 0.3
}
set sw_left [expr {$cb_x - 7.6}]

# ---- DAC SWITCHES ----

load int1_dac
# swn4 and swp4 as drawn in their schematics: 4 fingers of 1 um and of 2 um
set dac_nmos {}
lappend dac_nmos {nmos 1 0.13 4 vrefn db bp_p}    ;# xrn_p
lappend dac_nmos {nmos 1 0.13 4 vrefn da bp_n}    ;# xrn_n
set dac_pmos {}
lappend dac_pmos {pmos 2 0.13 4 bp_p dab vrefp}   ;# xrp_p
lappend dac_pmos {pmos 2 0.13 4 bp_n dbb vrefp}   ;# xrp_n
set dac_lanes {vrefn bp_p bp_n da db vss vdd dab dbb vrefp}
lassign [int1::group $dac_nmos $dac_pmos vss vdd $dac_lanes 0] dac_right dac_lane dac_top
set dac_width [expr {$dac_right + 0.5}]
foreach net $dac_lanes {
    lay::hwire m4 [dict get $dac_lane $net] 0 $dac_width 0.3
}

# ---- TEST-LEVEL TRANSMISSION GATES ----

load int1_tg
# swt10 as drawn in its schematic: 2 NMOS fingers and 4 PMOS fingers of 2.5 um, 0.5 um long
set tg_nmos {{nmos 2.5 0.5 2 a en b}}
set tg_pmos {{pmos 2.5 0.5 4 b enb a}}
set tg_lanes {a b en enb vss vdd}
lassign [int1::group $tg_nmos $tg_pmos vss vdd $tg_lanes 0] tg_right tg_lane tg_top
set tg_width [expr {$tg_right + 0.5}]
foreach net $tg_lanes {
    lay::hwire m4 [dict get $tg_lane $net] 0 $tg_width 0.3
}

# ---- TOP-PLATE AND RESET SWITCHES ----

load int1_tsw
# swn2, swn4, swn and swnl2 as drawn in their schematics, one finger per um
set tsw_nmos {}
lappend tsw_nmos {nmos 1 0.13 2 ts_p ph1 vcmi}   ;# xs1_p, swn2
lappend tsw_nmos {nmos 1 0.13 4 ts_p ph2 vg_p}   ;# xs2_p, swn4
lappend tsw_nmos {nmos 1 0.13 1 vg_p rst vcmi}   ;# xr_p, swn
lappend tsw_nmos {nmos 1 0.5  2 outp rst outn}   ;# xr_o, swnl2 (0.5 um long)
lappend tsw_nmos {nmos 1 0.13 1 vg_n rst vcmi}   ;# xr_n, swn
lappend tsw_nmos {nmos 1 0.13 4 ts_n ph2 vg_n}   ;# xs2_n, swn4
lappend tsw_nmos {nmos 1 0.13 2 ts_n ph1 vcmi}   ;# xs1_n, swn2
# Each virtual ground's lane lies next to a quiet one. ph1 runs between the two top plates so that
# both take the same charge from its fall: with ph1 beside ts_p alone the modulator had a 6 mV offset.
set tsw_lanes {vg_p vcmi ts_p ph1 ts_n rst outp outn ph2 vss vg_n}
lassign [int1::group $tsw_nmos {} vss {} $tsw_lanes 2.0] tsw_right tsw_lane tsw_top
set tsw_width [expr {$tsw_right + 0.5}]
foreach net $tsw_lanes {
    lay::hwire m4 [dict get $tsw_lane $net] 0 $tsw_width 0.3
}

# ---- OTA1 ----

# The OTA is read from its own build (Magic runs in build/layout/int1), and its port positions
# from the labels of the .mag file that its build leaves. Read-only keeps the GDS layers that Magic
# has no type for (EXTBlock over the rppd).
gds readonly true
gds read ../ota1.gds
gds readonly false
set ota_pin [lay::labels ../ota1/ota1.mag]
load ota1
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2

# ---- TOP CELL ----

load int1
set pitch_x 16.09                       ;# 14.69 um plate and a 1.4 um gap for the bottom-plate tabs
set pitch_y 15.49                       ;# 14.69 um plate and 0.8 um, over the 0.6 um wide-metal5 space
set bus 0.8

# switch column: the DAC group, then each side's input switch and its two test-level gates
set sw_bottom [expr {$cb_y - 7.6}]
set xs [expr {0.5 - $sw_left}]
set y 0.5
box [lay::snap $xs]um ${y}um [lay::snap $xs]um ${y}um
getcell int1_dac child 0 0
select clear
set dac_y $y
set y [expr {$y + $dac_top + 0.6}]
# cell, then a, b, en and enb of each sampling switch
set samplers {}
lappend samplers {int1_swboot inp bp_p ein einb}   ;# xin_p
lappend samplers {int1_tg     tp  bp_p es  esb}    ;# xtp_p
lappend samplers {int1_tg     tn  bp_p ex  exb}    ;# xtn_p
lappend samplers {int1_swboot inn bp_n ein einb}   ;# xin_n
lappend samplers {int1_tg     tn  bp_n es  esb}    ;# xtn_n
lappend samplers {int1_tg     tp  bp_n ex  exb}    ;# xtp_n
set sampler_y {}
foreach b $samplers {
    set cell [lindex $b 0]
    if {$cell eq "int1_swboot"} {
        set yc [expr {$y - $sw_bottom}]
        set height 15.2
    } else {
        set yc $y
        set height $tg_top
    }
    box [lay::snap $xs]um [lay::snap $yc]um [lay::snap $xs]um [lay::snap $yc]um
    getcell $cell child 0 0
    select clear
    lappend sampler_y $yc
    set y [expr {$y + $height + 0.6}]
}
set column_top [expr {$y - 0.6}]

# left buses (metal3); the bottom plates of Cs1 come in from the array, so their buses are nearest it
set left_nets {ph1d ph1db ph2d ph2db inp inn tp tn ein einb es esb ex exb da dab db dbb vrefp vrefn vdd vss bp_p bp_n}
set xl [expr {$xs + max($sw_width, $dac_width, $tg_width) + 1.0}]
foreach net $left_nets {
    dict set xbus_left $net $xl
    set xl [expr {$xl + $bus}]
}

# array origin: ring's lower-left plate corner
set xa [expr {$xl + 1.5}]
set x0 [expr {$xa + 7.345}]
set xr_edge [expr {$x0 + 9 * $pitch_x + 7.345}]
set ya [expr {0.5 + $tsw_top + 6.0}]
set y0 [expr {$ya + 7.345}]
set yr_edge [expr {$y0 + 6 * $pitch_y + 7.345}]

# right buses (metal3), mirrored about vcmi so that ts_p and ts_n have like neighbours
set right_nets {vdd vg_p ts_p vcmi ts_n vg_n vss outp outn rst ph1 ph2}
set xr [expr {$xr_edge + 2.0}]
# the virtual grounds get 1.2 um more on either side, against the sidewall coupling of a long bus
foreach net $right_nets {
    if {$net in {vg_p vg_n}} {set xr [expr {$xr + 1.2}]}
    dict set xbus_right $net $xr
    set xr [expr {$xr + $bus}]
    if {$net in {vg_p vg_n}} {set xr [expr {$xr + 1.2}]}
}

# ---- CAPACITOR ARRAY ----

# Core rows from the bottom: A and B are Ci1 of the P and N sides, C and D Cs1. Each set has its
# centroid at the array's centre, and the ring around the core is dummy units tied to vss. Ci1
# takes whole rows, so that its plates join without a track over the other virtual ground's.
set pattern {
    {A A A A A A A A}
    {B B B B B B B B}
    {C D C D D C D C}
    {B B B B B B B B}
    {A A A A A A A A}
}
# top plate, bottom plate, side of the row's centre line that its tracks take
set role {A {vg_p outp 1} B {vg_n outn -1} C {ts_p bp_p 1} D {ts_n bp_n -1}}
set unit [lay::device cap_cmim w 13.49 l 13.49]  ;# 0.275 pF unit of the schematic
set top_x {}
set bottom_x {}
set m4_rows {}
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set cx [expr {$x0 + $c * $pitch_x}]
        set cy [expr {$y0 + $r * $pitch_y}]
        box [lay::snap $cx]um [lay::snap $cy]um [lay::snap $cx]um [lay::snap $cy]um
        getcell $unit child 0 0
        select clear
        if {$r == 0 || $r == 6 || $c == 0 || $c == 9} continue
        set letter [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        lassign [dict get $role $letter] top bottom side
        if {$top in {vg_p vg_n} && $c < 8} {
            # Ci1 plates join their right neighbour on TopMetal1 and metal5 across the gap; only
            # the row's last unit goes out to the buses
            if {[lindex $pattern [expr {$r - 1}] $c] ne $letter} {error "Ci1 row $r is not one set"}
            lay::rect m6 [expr {$cx + 6.0}] [expr {$cy - 1.0}] [expr {$cx + $pitch_x - 6.0}] [expr {$cy + 1.0}]
            lay::rect m5 [expr {$cx + 7.0}] [expr {$cy - 2.0}] [expr {$cx + $pitch_x - 7.0}] [expr {$cy + 2.0}]
            continue
        }
        # top plate: TopVia2 onto the row's TopMetal2 track
        set yt [expr {$cy + $side * 3.5}]
        lay::square via6 $cx $yt 1.0
        dict lappend top_x "$r $top" $cx
        # bottom plate: a metal5 tab into the gap on the right, Via4 0.81 um clear of the MIM
        set yb [expr {$cy + $side * 1.5}]
        lay::rect m5 [expr {$cx + 7.0}] [expr {$yb - 0.3}] [expr {$cx + 8.05}] [expr {$yb + 0.3}]
        lay::square via4 [expr {$cx + 7.8}] $yb 0.2
        dict lappend bottom_x "$r $bottom" [expr {$cx + 7.8}]
    }
}

# tracks: TopMetal2 for the top plates, metal4 for the bottom plates, out to their buses
dict for {key spots} $top_x {
    lassign $key r net
    set side [expr {$net in {vg_p ts_p} ? 1 : -1}]
    set yt [expr {$y0 + $r * $pitch_y + $side * 3.5}]
    set xb [dict get $xbus_right $net]
    lay::hwire m7 $yt [tcl::mathfunc::min {*}$spots] $xb 2.4
    lay::tower $xb $yt 3 7
    lappend m4_rows $yt $net
}
dict for {key spots} $bottom_x {
    lassign $key r net
    set side [expr {$net in {outp bp_p} ? 1 : -1}]
    set yb [expr {$y0 + $r * $pitch_y + $side * 1.5}]
    if {$net in {bp_p bp_n}} {
        set xb [dict get $xbus_left $net]
        lay::hwire m4 $yb $xb [tcl::mathfunc::max {*}$spots] 0.6
    } else {
        set xb [dict get $xbus_right $net]
        lay::hwire m4 $yb [tcl::mathfunc::min {*}$spots] $xb 0.6
        lappend m4_rows $yb $net
    }
    lay::square via3 $xb $yb 0.1
}

# dummy ring: its plates joined on metal5 and on TopMetal1
set xlast [expr {$x0 + 9 * $pitch_x}]
set ylast [expr {$y0 + 6 * $pitch_y}]
foreach {a b c d} [list $x0 $y0 $xlast $y0  $x0 $ylast $xlast $ylast  $x0 $y0 $x0 $ylast  $xlast $y0 $xlast $ylast] {
    lay::rect m5 [expr {$a - 7.345}] [expr {$b - 7.345}] [expr {$c + 7.345}] [expr {$d + 7.345}]
    lay::rect m6 [expr {$a - 6.545}] [expr {$b - 6.545}] [expr {$c + 6.545}] [expr {$d + 6.545}]
}

# ---- SUPPLY STRAPS UNDER THE ARRAY ----

# vss (metal5) touches the ring's metal5; TopVia1 on it, 1.6 um from the MIM contacts, takes
# the ring's TopMetal1 down
lay::rect m5 [expr {[dict get $xbus_left vss] - 0.6}] [expr {$ya - 2.6}] [expr {[dict get $xbus_right vss] + 0.6}] $ya
lay::rect m5 [expr {[dict get $xbus_left vdd] - 0.6}] [expr {$ya - 5.0}] [expr {[dict get $xbus_right vdd] + 0.6}] [expr {$ya - 3.2}]
foreach c {0 3 6 9} {
    set cx [expr {$x0 + $c * $pitch_x}]
    lay::rect m6 [expr {$cx - 1.0}] [expr {$ya - 2.2}] [expr {$cx + 1.0}] [expr {$y0 - 6.0}]
    lay::square via5 $cx [expr {$ya - 1.2}] 0.4
}
foreach side {left right} {
    lay::tower [dict get [set xbus_$side] vss] [expr {$ya - 1.3}] 3 5
    lay::tower [dict get [set xbus_$side] vdd] [expr {$ya - 4.1}] 3 5
}

# ---- SWITCH COLUMN TO THE LEFT BUSES ----

# every port lane of a cell runs on metal4 from the cell's right edge to its bus
proc int1::reach {lanes map xfrom yoff buses} {
    dict for {net y} $lanes {
        if {![dict exists $map $net]} continue
        set target [dict get $map $net]
        set xb [dict get $buses $target]
        lay::hwire m4 [expr {$yoff + $y}] $xfrom $xb 0.3
        lay::square via3 $xb [expr {$yoff + $y}] 0.1
    }
}

set dac_map {}
foreach net $dac_lanes {dict set dac_map $net $net}
int1::reach $dac_lane $dac_map [expr {$xs + $dac_width - 0.3}] $dac_y $xbus_left
foreach b $samplers yb $sampler_y {
    lassign $b cell a bnet en enb
    set ports [list a $a b $bnet en $en enb $enb vdd vdd vss vss]
    if {$cell eq "int1_swboot"} {
        int1::reach $sw_lane $ports [expr {$xs + $sw_width - 0.3}] $yb $xbus_left
    } else {
        int1::reach $tg_lane $ports [expr {$xs + $tg_width - 0.3}] $yb $xbus_left
    }
}
set left_top [expr {max($column_top, $yr_edge)}]
dict for {net xb} $xbus_left {
    lay::vwire m3 $xb 0.3 $left_top 0.3
    lay::port $net m3 $xb $left_top
}

# ---- TOP-PLATE SWITCHES UNDER THE ARRAY ----

set xt [expr {$xr_edge - $tsw_width}]
set yt 0.5
box [lay::snap $xt]um ${yt}um [lay::snap $xt]um ${yt}um
getcell int1_tsw child 0 0
select clear
dict for {net y} $tsw_lane {
    set xb [dict get $xbus_right $net]
    lay::hwire m4 [expr {$yt + $y}] [expr {$xt + $tsw_width - 0.3}] $xb 0.3
    lay::square via3 $xb [expr {$yt + $y}] 0.1
}

# ---- OTA1 AND ITS CHANNEL ----

# A port on the OTA's lower edge drops on metal3 to a metal2 lane under the OTA that runs left to
# its bus. A port on the near side (metal4) runs straight to its bus, one on the far side over the
# OTA's top. OTA1's outp is int1's outn (see the schematic).
set ota_nets {vdd vdd vss vss inp vg_p inn vg_n outp outn outn outp ph1 ph1 ph2 ph2 rst rst}
set xo [expr {[lindex [dict values $xbus_right] end] + 3.0 - $ota_x1}]
set lane_y 1.0
set yo [expr {$lane_y + 0.6 * [llength $ota_nets] / 2 + 1.0 - $ota_y1}]
box [lay::snap $xo]um [lay::snap $yo]um [lay::snap $xo]um [lay::snap $yo]um
getcell ota1 child 0 0
select clear
set y $lane_y
foreach {port net} $ota_nets {
    lassign [dict get $ota_pin $port] px py layer
    set px [expr {$xo + $px}]
    set py [expr {$yo + $py}]
    if {$layer eq "metal4" && $px > $xo} {
        # far side: over the OTA's top on TopMetal2, away from every lane, down onto the bus
        set xd [expr {$xo + $ota_x2 + 1.5}]
        set yover [expr {$yo + $ota_y2 + 1.6}]
        set xb [dict get $xbus_right $net]
        lay::hwire m4 $py $px $xd 0.3
        lay::tower $xd $py 4 7
        lay::vwire m7 $xd $py $yover 2.0
        lay::hwire m7 $yover $xb $xd 2.0
        lay::tower $xb $yover 3 7
        continue
    } elseif {$layer eq "metal4"} {
        # near side: straight across the buses on metal4, clear of the array's metal4 at the buses
        set xb [dict get $xbus_right $net]
        foreach {busy other} $m4_rows {
            if {abs($busy - $py) >= 0.75} continue
            if {$other ne $net} {error "OTA1 port $port at y = $py meets the array's metal4 of $other"}
            # its own net's stack: fill the notch between the two
            lay::rect m4 [expr {$xb - 0.3}] [expr {min($busy, $py)}] [expr {$xb + 0.3}] [expr {max($busy, $py)}]
        }
        lay::hwire m4 $py $xb $px 0.3
        lay::square via3 $xb $py 0.1
        continue
    } elseif {$layer ne "metal3"} {
        error "OTA1 port $port is on $layer"
    }
    set xb [dict get $xbus_right $net]
    lay::vwire m3 $px $y $py 0.3
    lay::square via2 $px $y 0.1
    lay::hwire m2 $y $xb $px 0.3
    lay::square via2 $xb $y 0.1
    set y [expr {$y + 0.6}]
}
foreach port {vcmo ib ph1b ph2b rstb} {
    lassign [dict get $ota_pin $port] px py layer
    if {$layer ne "metal3"} {error "OTA1 port $port is on $layer"}
    set px [expr {$xo + $px}]
    set py [expr {$yo + $py}]
    lay::vwire m3 $px [expr {$py - 1.0}] $py 0.3
    lay::port $port m3 $px [expr {$py - 1.0}]
}
set right_bottom [expr {$lane_y - 0.2}]
dict for {net xb} $xbus_right {
    lay::vwire m3 $xb $right_bottom $yr_edge 0.3
    if {$net in {vcmi ph1 ph2 rst outp outn}} {lay::port $net m3 $xb $yr_edge}
}

# ---- WRITE ----

select top cell
puts "int1: [box values] um"
gds write int1.gds
quit -noprompt
