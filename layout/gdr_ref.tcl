drc off
units microns
load gdr_ref
box values 0 0 0 0
source layout/rules.tcl

proc g {v} { return [expr {round($v * 200) / 200.0}] }

# Painting, with a record of every rectangle for the rule figures
proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    lappend ::drawn($layer) [list $xa $ya $xb $yb]
}

proc pad {layer x y hw {hh ""}} {
    if {$hh eq ""} { set hh $hw }
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc stack {x y lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} { pad m$k $x $y 0.2 }
    for {set k $lo} {$k < $hi} {incr k} { pad via$k $x $y 0.1 }
}

proc place {name gen x y args} {
    set key [list $gen {*}$args]
    if {![info exists ::made($key)]} { set ::made($key) [magic::gencell_makecell sg13g2::$gen {*}$args] }
    set cell $::made($key)
    load gdr_ref
    box values 0 0 0 0
    box position [g $x]um [g $y]um
    getcell $cell
    identify $name
    select cell $name
    move to [g $x]um [g $y]um
    set bb [box values]
    select clear
    return $bb
}

proc at {pin} {
    goto $pin
    return [lrange [box values] 0 1]
}

# The ring's diffusion is widened inwards to 0.35 um: as drawn, its thick-oxide band is 0.84 um wide
# wherever no device is near enough to merge with it (TGO.f)
proc ring {type x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    if {$type eq "p"} { sg13g2::hvnwell_draw } else { sg13g2::hvsubconn_guard_draw }
    set diffusion [expr {$type eq "p" ? "hvnsd" : "hvpsd"}]
    set o 0.15; set i 0.2
    foreach {a b c d} [list [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y1 + $i}] \
                            [expr {$x1 - $o}] [expr {$y2 - $i}] [expr {$x2 + $o}] [expr {$y2 + $o}] \
                            [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x1 + $i}] [expr {$y2 + $o}] \
                            [expr {$x2 - $i}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}]] {
        box values [g $a]um [g $b]um [g $c]um [g $d]um
        paint $diffusion
    }
    if {$type ne "p"} {
        foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
            lassign $side a b c d
            lappend ::ties [list [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]]
        }
    }
}

# Stubs are drawn once the channel's place is known: Metal3 rising from the row below it,
# Metal5 from anywhere else
proc stub {net x y layer} { lappend ::stubs [list $net $x $y $layer] }

# ---- MATCHED ROW: UNIT FINGERS IN ONE RING ----

# Each finger is {name w l drain gate source}, or {dummy w l}, whose terminals all go to the
# ring's net.  Drains and sources fall on Metal2 to one Metal3 strap a net below the ring,
# gates rise on Metal2 to one strap a net above it; strap stubs leave at staggered ends so
# that none crosses another strap.
proc row {type x y bulk fingers {layer m3}} {
    set gen [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set bottom {}; set top {}
    foreach f $fingers {
        lassign $f name w l d gate s
        if {$name eq "dummy"} { set d $bulk; set s $bulk }
        foreach net [list $d $s] { if {$net ni $bottom} { lappend bottom $net } }
        if {$name ne "dummy" && $gate ni $top} { lappend top $gate }
    }

    set fx [expr {$x + 3.0 + 0.8 * [llength $bottom]}]
    set dbot 1e9; set gtop -1e9
    set terminals {}; set gates {}; set dummies {}
    foreach f $fingers {
        lassign $f name w l d gate s
        if {$name eq "dummy"} {
            set name dummy[incr ::ndummy]
            set d $bulk; set gate $bulk; set s $bulk
        }
        place $name $gen $fx $y w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0 doports 1
        lassign [at $name/D] dx ym
        set sx [lindex [at $name/S] 0]
        lassign [at $name/G] gx gy
        if {![info exists first]} { set first $dx }
        lappend terminals [list $dx $ym $d] [list $sx $ym $s]
        if {$w < 0.5} {
            foreach tx [list $dx $sx] { rect m1 [expr {$tx - 0.15}] [expr {$ym - 0.35}] [expr {$tx + 0.15}] [expr {$ym + 0.1}] }
        }
        if {$gate eq $bulk} { lappend dummies [list $gx $gy] } else { lappend gates [list $gx $gy $gate] }
        set dbot [expr {min($dbot, $ym - $w / 2.0)}]
        set gtop [expr {max($gtop, $gy)}]
        if {$type eq "n"} {
            lappend ::nplus [list [expr {$dx - 0.15}] [expr {$ym - $w / 2.0}] [expr {$sx + 0.15}] [expr {$ym + $w / 2.0}]]
        }
        set fx [expr {$fx + $sx - $dx + 1.2}]
        set last $sx
    }
    set xl [expr {$first - 1.5}]; set xr [expr {$last + 1.5}]
    set yb [expr {$dbot - 1.2}]; set yt [expr {$gtop + 1.2}]
    ring $type $xl $yb $xr $yt

    foreach {gx gy} [concat {*}$dummies] {
        rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $yt
    }

    foreach net $bottom {
        set k [lsearch $bottom $net]
        set ys [expr {$yb - 0.9 - 0.6 * $k}]
        set xs [expr {$xl - 0.8 - 0.8 * $k}]
        set reach $xs
        foreach t $terminals {
            lassign $t tx ty tnet
            if {$tnet ne $net} continue
            rect m2 [expr {$tx - 0.1}] [expr {$ys - 0.15}] [expr {$tx + 0.1}] $ty
            stack $tx $ys 2 3
            set reach [expr {max($reach, $tx)}]
        }
        rect m3 [expr {$xs - 0.15}] [expr {$ys - 0.15}] [expr {$reach + 0.15}] [expr {$ys + 0.15}]
        stub $net $xs $ys $layer
    }

    set nt [llength $top]
    foreach net $top {
        set j [lsearch $top $net]
        set yg [expr {$yt + 0.9 + 0.6 * $j}]
        set xg [expr {$xr + 0.8 + 0.8 * ($nt - 1 - $j)}]
        set reach $xg
        foreach t $gates {
            lassign $t gx gy gnet
            if {$gnet ne $net} continue
            rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.5}]
            stack $gx [expr {$gy + 0.5}] 1 2
            rect m2 [expr {$gx - 0.1}] [expr {$gy + 0.5}] [expr {$gx + 0.1}] $yg
            stack $gx $yg 2 3
            set reach [expr {min($reach, $gx)}]
        }
        rect m3 [expr {$reach - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        stub $net $xg $yg $layer
    }

    if {$layer eq "m3"} {
        stack $xl $yt 1 3
        stub $bulk $xl $yt m3
    } else {
        stack $xl $yb 1 3
        stub $bulk $xl $yb m5
    }
    set ::top [expr {max($::top, $yt + 0.9 + 0.6 * $nt + ($type eq "p" ? 0.77 : 0))}]
    return [expr {max($xr + ($type eq "p" ? 0.77 : 0.3), $xr + 0.8 * $nt + 0.3)}]
}

set top -1e9
set ndummy 0
set y0 9.0

# ---- ROW BELOW THE CHANNEL ----

# Weak-inversion pair: xpa alone in its VIN well at the centre, the eight xpb units four a side
# in the XS wells, mirrored; xpbc's two halves at the outer ends
set x 1.0
set x [row p $x $y0 XS {
    {xpbc0 40 1 DB GS DBC} {dummy 40 2} {xpb0 40 2 DBC GA XS} {xpb1 40 2 DBC GA XS}
    {xpb2 40 2 DBC GA XS} {xpb3 40 2 DBC GA XS} {dummy 40 2}}]
set x [row p $x $y0 VIN {{dummy 40 2} {xpa 40 2 GA GA VIN} {dummy 40 2}}]
set x [row p $x $y0 XS {
    {dummy 40 2} {xpb4 40 2 DBC GA XS} {xpb5 40 2 DBC GA XS} {xpb6 40 2 DBC GA XS}
    {xpb7 40 2 DBC GA XS} {dummy 40 2} {xpbc1 40 1 DB GS DBC}}]

# Self-cascode copy: five xpda/xpdb units and four xpea/xpeb units alternate, D E D E D E D E D
set units {{dummy 8 10}}
foreach k {0 1 2 3 4 5 6 7 8} {
    set u [expr {$k / 2}]
    if {$k % 2 == 0} {
        lappend units [list xpda$u 2 10 PDM PD VIN] [list xpdb$u 8 10 PD PD PDM]
    } else {
        lappend units [list xpea$u 2 10 PEM PD VIN] [list xpeb$u 8 10 VREF PD PEM]
    }
}
lappend units {dummy 8 10}
set x [row p $x $y0 VIN $units]

# NMOS mirror lower devices: the diode at the centre, the core copies either side of it
set x [row n $x $y0 GND {
    {dummy 4 20} {xnua 4 20 UM DB GND} {xnpa 4 20 PM DB GND} {xnaa 4 20 AM DB GND}
    {xnda 4 20 DM DB GND} {xnsa 4 20 SM DB GND} {xnia 4.6 20 IM DB GND}
    {dummy 4 20} {dummy 4 20}}]

set x [row n $x $y0 GND {
    {xnub 10 2 SU VB UM} {xnpb 10 2 PD VB PM} {xnab 10 2 GA VB AM}
    {xndb 10 2 DB VB DM} {xnsb 10 2 GS VB SM} {xnib 10 2 IREF VB IM}}]

set x [row p $x $y0 VIN {{xpt 12 15 XS GS VIN}}]
set x [row p $x $y0 XS {{xps 3 15 GS GS XS}}]
set x [row p $x $y0 VREF {{dummy 10 6} {xmr 10 6 GND GND VREF} {dummy 10 6}}]

# ---- CHANNEL ----

set nets {GND VIN VREF IREF GA GS XS DBC DB VB PD PDM PEM DM AM SM PM IM UM SU PG}
set i 0
foreach net $nets { set track($net) [expr {$top + 3.0 + $i * 0.8}]; incr i }
set chantop [expr {$top + 3.0 + $i * 0.8 + 1.0}]

# ---- ROWS ABOVE THE CHANNEL ----

# Start-up and cascode bias: long gates, two rows
set ya [expr {$chantop + 4.0}]
set top -1e9
set x [row p 1.0 $ya VIN {{xpsu 0.3 350 SU PG VIN} {xpg 0.3 250 PG PG VIN}} m5]
set xlong $x
set yb [expr {$top + 4.0}]
set x [row p 7.0 $yb VIN {{xpvb 0.3 200 VB PG VIN}} m5]
set x [row n $x $yb GND {
    {xnvb 0.5 30 VB VB GND} {xng 1 2 PG PG GND} {xnsa0 0.3 40 GA SU GND} {xnsg 0.3 40 GS SU GND}} m5]

# MIM cap beside them, plates down to the channel on Metal5
proc mim {name w x y} {
    set bb [place $name cap_cmim $x $y w $w l $w nx 1 ny 1 doports 1]
    lassign $bb x0 y0 x1 y1
    set xm [expr {$x0 + 0.8 + ($w - 0.4) / 2.0}]
    rect m6 [expr {$xm - 0.9}] [expr {$y0 - 2.8}] [expr {$xm + 0.9}] [expr {$y0 + 1.6}]
    pad m5 $xm [expr {$y0 - 2.0}] 0.5
    pad via5 $xm [expr {$y0 - 2.0}] 0.31
    stub VREF $xm [expr {$y0 - 2.0}] plate
    stub GND [expr {$x0 + 1.0}] [expr {$y0 + 0.6}] plate
    lappend ::drawn(m5) [list $x0 [expr {$y0 + 0.3}] [expr {$x0 + $w + 1.2}] $y1]
    return $x1
}
set x [mim xcref 20 [expr {max($x, $xlong) + 4.0}] [expr {$ya + 3.0}]]

# ---- STUBS, TRACKS AND PORT LABELS ----

foreach s $stubs {
    lassign $s net sx sy layer
    set ty $track($net)
    if {$layer eq "m3"} {
        rect m3 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}]
        stack $sx $ty 3 4
    } else {
        if {$layer eq "m5"} { stack $sx $sy 3 5 }
        rect m5 [expr {$sx - 0.15}] [expr {min($sy, $ty) - 0.15}] [expr {$sx + 0.15}] [expr {max($sy, $ty) + 0.15}]
        stack $sx $ty 4 5
    }
    lappend reach($net) $sx
    lappend span([expr {$layer eq "m3" ? "m3" : "m5"}]) [list $net [expr {$sx - 0.15}] [expr {min($sy, $ty) - 0.15}] [expr {$sx + 0.15}] [expr {max($sy, $ty) + 0.15}]]
}

# Two stubs of different nets on one layer closer than the metal space would short or break DRC
foreach layer [array names span] {
    foreach a $span($layer) {
        foreach b $span($layer) {
            if {[lindex $a 0] eq [lindex $b 0]} continue
            lassign [gapxy [lrange $a 1 4] [lrange $b 1 4]] ex ey
            if {hypot($ex, $ey) < 0.25} { error "stubs of [lindex $a 0] and [lindex $b 0] touch on $layer at [lrange $a 1 4]" }
        }
    }
}

foreach net $nets {
    set xs [lsort -real $reach($net)]
    rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$track($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$track($net) + 0.15}]
}
foreach net {VIN GND VREF IREF} {
    set lx [expr {[lindex [lsort -real $reach($net)] 0]}]
    box values [g $lx]um [g [expr {$track($net) - 0.15}]]um [g [expr {$lx + 0.3}]]um [g [expr {$track($net) + 0.15}]]um
    label $net c m4
}

# ---- RULE FIGURES FROM THE DRAWN SHAPES ----

set fail [rule_figures]

# ---- GDS ----

select top cell
file mkdir build/gds
gds write build/gds/gdr_ref.gds
puts "wrote build/gds/gdr_ref.gds"
if {$fail} { puts "rule figures failed"; exit 1 }
quit -noprompt
