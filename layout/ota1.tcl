source [file join [file dirname [file normalize [info script]]] common.tcl]

drc off
snap internal
load ota1
cellname writeable ota1 true

set gap 2.0     ;# between devices of a row, room for two risers
set margin 2.0  ;# devices to guard ring, sideways
set pitch 0.8   ;# lane pitch

# ---- DEVICES, ROW BY ROW ----

# Sizes are the schematic's finger for finger, and only their grouping is the layout's. Row 1
# splits M0 into two halves of 12 fingers around Mbp. Row 2 is ABBA, each input device in two
# groups of 20 fingers, with a shorted dummy at each end. Row 3 interdigitates the loads finger by
# finger between the two diodes. A row's entry: channel, guard ring tap, ring net, devices as
# {name model w l fingers nets mirrored}.
set rows {
    1 ntap vdd {
        {M5p  sg13_lv_pmos 4 0.5 18 {a vdd b outp g ctrl} 0}
        {Mpa  sg13_lv_pmos 4 0.5 3  {a vb3a b vdd g ib} 0}
        {M0a  sg13_lv_pmos 4 0.5 12 {a vdd b tail g ib} 0}
        {Mbp  sg13_lv_pmos 4 0.5 5  {a ib b vdd g ib} 0}
        {M0b  sg13_lv_pmos 4 0.5 12 {a vdd b tail g ib} 1}
        {M5r  sg13_lv_pmos 4 0.5 3  {a vdd b vb3 g ctrl} 1}
        {M5n  sg13_lv_pmos 4 0.5 18 {a vdd b outn g ctrl} 1}
    }
    2 ntap tail {
        {M1dl sg13_lv_pmos 5 0.5 1  {all tail} 0}
        {M1pa sg13_lv_pmos 5 0.5 20 {a tail b n1p g inp} 0}
        {M1na sg13_lv_pmos 5 0.5 20 {a tail b n1n g inn} 0}
        {M1nb sg13_lv_pmos 5 0.5 20 {a tail b n1n g inn} 1}
        {M1pb sg13_lv_pmos 5 0.5 20 {a tail b n1p g inp} 1}
        {M1dr sg13_lv_pmos 5 0.5 1  {all tail} 1}
    }
    3 ptap vss {
        {Mda  sg13_lv_nmos 6.25 5 1 {a vb3a b vss g vb3a} 0}
        {M3bp sg13_lv_nmos 6.25 5 1 {a n1p b vss g vb3} 0}
        {M3p1 sg13_lv_nmos 6.25 5 1 {a n1p b vss g vb3a} 0}
        {M3n1 sg13_lv_nmos 6.25 5 1 {a n1n b vss g vb3a} 0}
        {M3p2 sg13_lv_nmos 6.25 5 1 {a n1p b vss g vb3a} 0}
        {M3n2 sg13_lv_nmos 6.25 5 1 {a vss b n1n g vb3a} 1}
        {M3p3 sg13_lv_nmos 6.25 5 1 {a vss b n1p g vb3a} 1}
        {M3n3 sg13_lv_nmos 6.25 5 1 {a vss b n1n g vb3a} 1}
        {M3bn sg13_lv_nmos 6.25 5 1 {a vss b n1n g vb3} 1}
        {Md   sg13_lv_nmos 6.25 5 1 {a vss b vb3 g vb3} 1}
    }
    4 ptap vss {
        {Rz1p rppd 0.5 4.5 {top n1p bottom zmp} 0}
        {Rz2p rppd 0.5 4.5 {top zp bottom zmp} 0}
        {M2p  sg13_lv_nmos 4 1.35 6  {a vss b outp g n1p} 0}
        {Sa1p sg13_lv_nmos 0.3 0.3 1 {a outp b sap g ph1} 0}
        {Sa2p sg13_lv_nmos 0.3 0.3 1 {a vcmo b sap g ph2} 0}
        {Sb1pn sg13_lv_nmos 0.5 0.5 1 {a ctrl b sbp g ph1} 0}
        {Sb2pn sg13_lv_nmos 0.5 0.5 1 {a ib b sbp g ph2} 0}
        {Msp  sg13_lv_nmos 1 2 1     {a xd b es g outp} 0}
        {Mr1  sg13_lv_nmos 1 2 1     {a xe b es g vcmo} 0}
        {Men  sg13_lv_nmos 2 0.5 1   {a es b vss g rst} 0}
        {Srn  sg13_lv_nmos 1 0.5 1   {a xe b ctrl g rst} 0}
        {Mr2  sg13_lv_nmos 1 2 1     {a es b xe g vcmo} 1}
        {Msn  sg13_lv_nmos 1 2 1     {a es b xd g outn} 1}
        {Sb2nn sg13_lv_nmos 0.5 0.5 1 {a sbn b ib g ph2} 1}
        {Sb1nn sg13_lv_nmos 0.5 0.5 1 {a sbn b ctrl g ph1} 1}
        {Sa2n sg13_lv_nmos 0.3 0.3 1 {a san b vcmo g ph2} 1}
        {Sa1n sg13_lv_nmos 0.3 0.3 1 {a san b outn g ph1} 1}
        {M2n  sg13_lv_nmos 4 1.35 6  {a vss b outn g n1n} 1}
        {Rz2n rppd 0.5 4.5 {top zn bottom zmn} 1}
        {Rz1n rppd 0.5 4.5 {top n1n bottom zmn} 1}
    }
    5 ntap vdd {
        {Sb2pp sg13_lv_pmos 1 0.13 1 {a ib b sbp g ph2b} 0}
        {Sb1pp sg13_lv_pmos 1 0.13 1 {a ctrl b sbp g ph1b} 0}
        {Mpd  sg13_lv_pmos 1 1 1     {a xd b vdd g xd} 0}
        {Mpm  sg13_lv_pmos 1 1 1     {a xe b vdd g xd} 0}
        {Srp  sg13_lv_pmos 1 0.13 1  {a xe b ctrl g rstb} 1}
        {Sb1np sg13_lv_pmos 1 0.13 1 {a sbn b ctrl g ph1b} 1}
        {Sb2np sg13_lv_pmos 1 0.13 1 {a sbn b ib g ph2b} 1}
    }
}

# Caps from the axis outwards, the p side's: name, width, height, top plate, bottom plate. All
# stand 27 um tall, so that the Miller cap's two plates fit the block's width.
set caps {
    {Csp  3    27 sap sbp}
    {Cmp  7.25 27 outp ctrl}
    {Cc1p 18.9 27 zp outp}
    {Cc2p 18.9 27 zp outp}
}

# Nets wired inside their row: each joins the lower heads of Rz's two halves.
set local {zmp zmn}

# The input pair keeps one gate contact row: its field poly over the tail's well is most of the
# virtual grounds' wiring capacitance. Empty lanes keep the input lanes off tail and off each other.
set gate_rows {2 1}

set channels {
    1 {{outp outn} vdd ctrl ib tail {vb3a vb3}}
    2 {n1p n1n tail {} inp {} inn}
    3 {n1p n1n vss vb3a vb3}
    4 {{n1p n1n} {zp zn} {outp outn} {sap san} {sbp sbn} vss vcmo ctrl ib ph1 ph2 xd xe es rst}
    5 {{sbp sbn} ib ctrl ph1b ph2b xd xe rstb vdd}
    6 {{zp zn} {outp outn} ctrl {sap san} {sbp sbn}}
}

proc cell_of {spec contacts} {
    lassign $spec name kind w l nf
    if {$kind eq "rppd"} {
        return [lay::device rppd w $w l $l bar 0 guard 0 doports 0]
    }
    return [lay::mos_cell $kind $w $l $nf $contacts]
}

# ---- PLACEMENT ----

set y 0.0
set extblock {}
set halfwidth 0.0
foreach {row tap bulk specs} $rows {
    set y [lay::lanes $row $y $pitch [dict get $channels $row]]
    set ringtop [expr {$y - $pitch}]
    set contacts [expr {[dict exists $gate_rows $row] ? [dict get $gate_rows $row] : 2}]

    set total [expr {-$gap}]
    set top -1e9; set bottom 1e9
    foreach spec $specs {
        lassign [lay::bbox [cell_of $spec $contacts]] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1 + $gap}]
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set yc [expr {$ringtop - 1.2 - $top}]
    set x [expr {-$total / 2.0}]
    foreach spec $specs {
        lassign $spec name kind w l nf nets mirror
        lassign [lay::bbox [cell_of $spec $contacts]] x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        if {$kind eq "rppd"} {
            lassign $spec name kind w l nets mirror
            lappend extblock [lay::rppd $name $w $l $origin $yc [dict get $nets top] [dict get $nets bottom] $row $local]
        } else {
            lay::mos $name $kind $w $l $nf $origin $yc $nets $row $mirror $contacts
        }
        set x [expr {$x + $x2 - $x1 + $gap}]
    }

    set rx [expr {$total / 2.0 + $margin}]
    set ringbottom [expr {$yc + $bottom - 1.0}]
    lay::ring $tap -$rx $ringbottom $rx $ringtop
    lay::stack [expr {-$rx + 0.15}] [expr {$ringtop - 0.15}] 1 2
    lay::pin $bulk $row [expr {-$rx + 0.15}] [expr {$ringtop - 0.15}]
    set halfwidth [expr {max($halfwidth, $rx + 0.5)}]
    set y [expr {$ringbottom - 1.0}]
}

# Rz's halves: the lower heads of each pair on one Metal2 strap
foreach net $local {
    set xs {}
    dict for {name head} $lay::heads {
        lassign $head hx hy by
        if {[regexp {^Rz} $name] && [string index $name end] eq [string index $net end]} {
            lappend xs $hx
            set ybottom $by
        }
    }
    lay::hwire m2 $ybottom [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] 0.4
}

# Capacitor row: plates' upper edges aligned, so that every tab ends at one height.
set y [lay::lanes 6 $y $pitch [dict get $channels 6]]
set ypin [expr {$y - $pitch - 0.6}]
set platetop [expr {$ypin - 1.6}]
set x 1.5
set lowest 0.0
foreach cap $caps {
    lassign $cap name w l top bottom
    set half [expr {$w / 2.0 + 0.6}]
    set xc [expr {$x + $half}]
    set yc [expr {$platetop - $l / 2.0 - 0.6}]
    lay::mim $name $w -$xc $yc $ypin $top $bottom 6 0 $l
    regsub {p$} $name n mirrored
    regsub {p$} $top n ntop
    regsub {p$} $bottom n nbottom
    lay::mim $mirrored $w $xc $yc $ypin $ntop $nbottom 6 1 $l
    set x [expr {$xc + $half + 2.0}]
    set lowest [expr {min($lowest, $yc - $l / 2.0 - 0.6)}]
}
set halfwidth [expr {max($halfwidth, $x)}]

# ---- TRUNKS AND WIRING ----

set edge [expr {$lowest - 1.5}]
set ports {vdd vss inp inn outp outn vcmo ib ph1 ph1b ph2 ph2b rst rstb}
set left  {n1p tail vb3a zp sap sbp outp vdd ib vcmo ph1 ph1b rst}
set right {n1n vb3 zn san sbn ctrl xd xe outn vss ph2 ph2b rstb}
foreach side {-1 1} nets [list $left $right] {
    set i 0
    foreach net $nets {
        set tx [expr {$side * ($halfwidth + 2.0 + $i * $pitch)}]
        lay::trunk $net $tx [expr {$net in $ports ? $edge : ""}]
        incr i
    }
}

# The inputs leave on their own lanes at the sides, with no trunk beside other nets.
set outer [expr {$halfwidth + 2.0 + [llength $left] * $pitch}]
lay::extend 2 inp -$outer
lay::extend 2 inn $outer
lay::connect

# ---- EXTBLOCK OVER THE RESISTORS ----

# A parent cell reads this one from elsewhere, so Magic keeps the GDS file's absolute path.
lay::gds_marker [file normalize ota1_extblock.gds] ota1_extblock 111 0 $extblock
load ota1
box 0 0 0 0
getcell ota1_extblock child 0 0
select clear

# ---- PORTS ----

foreach net $ports {
    if {$net in {inp inn}} {
        set x [expr {$net eq "inp" ? -$outer : $outer}]
        set y [dict get $lay::lanes 2 $net]
        set layer m4
    } else {
        set x [lindex [dict get $lay::trunks $net] 0]
        set y [expr {$edge + 0.15}]
        set layer m3
    }
    lay::port $net $layer $x $y
    puts [format "port %s: %s at (%.3f, %.3f) um" $net $layer $x $y]
}

select top cell
puts "ota1: [box values] um"
writeall force
gds write ota1.gds
quit -noprompt
