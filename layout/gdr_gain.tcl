drc off
units microns
load gdr_gain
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

# Via stack from metal lo to metal hi (1..5), metals first, then cuts
proc stack {x y lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} { pad m$k $x $y 0.2 }
    for {set k $lo} {$k < $hi} {incr k} { pad via$k $x $y 0.1 }
}

# Place a kit generator cell with its bounding box's lower left at (x, y)
proc place {name gen x y args} {
    set key [list $gen {*}$args]
    if {![info exists ::made($key)]} { set ::made($key) [magic::gencell_makecell sg13g2::$gen {*}$args] }
    set cell $::made($key)
    load gdr_gain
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

# Channel: one Metal4 track a net; Metal3 stubs rise from the row below, Metal5 stubs fall from above
set nets {GND VIN VREF IBG RDY VG FBI FBO T5 T4 T3 T2 T1 T0 VSREF pb tail d1 X dp sl VTOP ir rdyb
          i5 i4 i3 i2 i1 i0 b5 b4 b3 b2 b1 b0 a5 a4 a3 a2 a1 a0 c0 c1 c2 c3 c4 c5}
set rowtop 26.0
set pitch 0.8
set i 0
foreach net $nets { set track($net) [expr {$rowtop + 3.0 + $i * $pitch}]; incr i }
set chantop [expr {$rowtop + 3.0 + $i * $pitch + 1.0}]

proc up {net x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$::track($net) + 0.15}]
    stack $x $::track($net) 3 4
    lappend ::reach($net) $x
}

proc down {net x y} {
    rect m5 [expr {$x - 0.15}] [expr {$::track($net) - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    stack $x $::track($net) 4 5
    lappend ::reach($net) $x
}

# Substrate ties and well rings, drawn on their centre line
proc ring {type x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    if {$type eq "p"} { sg13g2::hvnwell_draw } else {
        if {$type eq "n"} { sg13g2::hvsubconn_guard_draw } else { sg13g2::subconn_guard_draw }
        foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
            lassign $side a b c d
            lappend ::ties [list [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]]
        }
    }
}

# One transistor in its own ring: sources fall to a Metal2 bar, drains join on Metal3,
# the gate rises on Metal1; all four leave upwards on Metal3 stubs
proc mos {name type x w l nf d gate s b} {
    set gen [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    place $name $gen [expr {$x + 2.0}] 2.0 w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
        viagate 0 doports 1
    lassign [at $name/[expr {$nf == 1 ? "D" : "D0"}]] x0 ym
    set p [expr {[lindex [at $name/[expr {$nf == 1 ? "S" : "S1"}]] 0] - $x0}]
    lassign [at $name/G] gx gy
    set bot [expr {$ym - $w / 2.0}]
    set xn [expr {$x0 + $nf * $p}]
    set xl [expr {$x0 - 1.5}]; set xr [expr {$xn + 1.5}]
    set yb [expr {$bot - 1.2}]; set yt [expr {$gy + 1.2}]
    ring $type $xl $yb $xr $yt
    if {$type eq "n"} {
        lappend ::nplus [list [expr {$x0 - 0.15}] $bot [expr {$xn + 0.15}] [expr {$bot + $w}]]
    }

    set ys [expr {$bot - 0.6}]
    set xs [expr {$x0 - 0.8}]
    for {set j 1} {$j <= $nf} {incr j 2} {
        set xj [expr {$x0 + $j * $p}]
        rect m2 [expr {$xj - 0.1}] [expr {$ys - 0.15}] [expr {$xj + 0.1}] $ym
        set last $xj
    }
    rect m2 [expr {($b eq $s ? $xl : $xs) - 0.17}] [expr {$ys - 0.15}] [expr {$last + 0.1}] [expr {$ys + 0.15}]
    stack $xs $ys 2 3
    up $s $xs $ys
    if {$b eq $s} { stack $xl $ys 1 2 }

    set xd [expr {$xn + 0.8}]
    for {set j 0} {$j <= $nf} {incr j 2} {
        set xj [expr {$x0 + $j * $p}]
        rect m2 [expr {$xj - 0.1}] [expr {$ym - 0.38}] [expr {$xj + 0.1}] [expr {$ym + 0.38}]
        rect via2 [expr {$xj - 0.1}] [expr {$ym - 0.1}] [expr {$xj + 0.1}] [expr {$ym + 0.1}]
    }
    rect m3 [expr {$x0 - 0.15}] [expr {$ym - 0.15}] [expr {$xd + 0.15}] [expr {$ym + 0.15}]
    up $d $xd $ym

    rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.6}]
    stack $gx [expr {$gy + 0.6}] 1 3
    up $gate $gx [expr {$gy + 0.6}]

    if {$b ne $s} {
        stack $xl $yt 1 3
        up $b $xl $yt
    }
    return [expr {$xr + ($type eq "p" ? 0.77 : 0.3)}]
}

# ---- ROW OF TRANSISTORS ----

set x 1.0
set gap 1.6
foreach {name type w l nf d gate s b} {
    xmnb n 4 4 1 IBG IBG GND GND
    xmnt n 2 4 1 pb IBG GND GND
    xmnl n 2.6 4 1 sl IBG GND GND
    xmno n 2 2 1 dp X sl GND
    xm3 n 4 8 1 d1 d1 GND GND
    xm4 n 4 8 1 X d1 GND GND
    xmpb p 5 4 1 pb pb VIN VIN
    xmpt p 5 4 1 tail pb VIN VIN
    xmpd p 2 2 1 dp dp VIN VIN
    xmpo p 8 2 1 VTOP dp VIN VIN
} {
    set x [expr {[mos $name $type $x $w $l $nf $d $gate $s $b] + $gap}]
}

# ---- INPUT PAIR, ABBA WITH END DUMMIES, ONE WELL AT TAIL ----

set roles {dummy A B B A dummy}
set fx [expr {$x + 2.0}]
set k 0
foreach role $roles {
    place pair$k sg13_hv_pmos $fx 2.0 w 20 l 4 nf 1 guard 0 topc 1 botc 0 viagate 0 doports 1
    lassign [at pair$k/D] dx($k) ym
    set sx($k) [lindex [at pair$k/S] 0]
    lassign [at pair$k/G] gx($k) gy
    set fx [expr {$fx + $sx($k) - $dx($k) + 1.2}]
    incr k
}
set bot [expr {$ym - 10.0}]
set xl [expr {$dx(0) - 1.5}]; set xr [expr {$sx(5) + 1.5}]
set yt [expr {$gy + 1.9}]
ring p $xl [expr {$bot - 1.2}] $xr $yt
set ys [expr {$bot - 0.6}]
set xs [expr {$dx(0) - 0.8}]
rect m2 [expr {$xl - 0.17}] [expr {$ys - 0.15}] [expr {$sx(5) + 0.1}] [expr {$ys + 0.15}]
stack $xl $ys 1 2
stack $xs $ys 2 3
up tail $xs $ys
set xd1 [expr {$sx(5) + 0.8}]
set xdx [expr {$sx(5) + 1.5}]
foreach k {0 1 2 3 4 5} role $roles {
    rect m2 [expr {$sx($k) - 0.1}] [expr {$ys - 0.15}] [expr {$sx($k) + 0.1}] $ym
    switch $role {
        dummy {
            rect m2 [expr {$dx($k) - 0.1}] [expr {$ys - 0.15}] [expr {$dx($k) + 0.1}] $ym
            rect m1 [expr {$gx($k) - 0.13}] $gy [expr {$gx($k) + 0.13}] $yt
        }
        A {
            stack $dx($k) [expr {$ym + 1.0}] 2 3
            rect m1 [expr {$gx($k) - 0.13}] $gy [expr {$gx($k) + 0.13}] [expr {$gy + 0.5}]
            stack $gx($k) [expr {$gy + 0.5}] 1 3
        }
        B {
            stack $dx($k) [expr {$ym - 1.0}] 2 3
            rect m1 [expr {$gx($k) - 0.13}] $gy [expr {$gx($k) + 0.13}] [expr {$gy + 1.2}]
            stack $gx($k) [expr {$gy + 1.2}] 1 3
        }
    }
}
rect m3 [expr {$dx(1) - 0.15}] [expr {$ym + 0.85}] [expr {$xd1 + 0.15}] [expr {$ym + 1.15}]
rect m3 [expr {$dx(2) - 0.15}] [expr {$ym - 1.15}] [expr {$xdx + 0.15}] [expr {$ym - 0.85}]
rect m3 [expr {$gx(1) - 0.15}] [expr {$gy + 0.35}] [expr {$gx(4) + 0.15}] [expr {$gy + 0.65}]
rect m3 [expr {$gx(2) - 0.15}] [expr {$gy + 1.05}] [expr {$gx(3) + 0.15}] [expr {$gy + 1.35}]
up d1 $xd1 [expr {$ym + 1.0}]
up X $xdx [expr {$ym - 1.0}]
up VREF $gx(1) [expr {$gy + 0.5}]
up FBI $gx(2) [expr {$gy + 1.2}]
set x [expr {$xr + 0.77 + $gap}]

# ---- DIVIDER: MP2 HALVES EITHER SIDE OF MP1, EACH WELL AT ITS SOURCE ----

# MP1 stays whole: split into 1 um halves its narrow-width threshold moved VTOP by -10 mV.

foreach {name type w l nf d gate s b} {
    xmpdl p 5 6 1 FBO FBO FBO FBO
    xmp2a p 5 6 1 GND GND FBO FBO
    xmp1 p 2 7.5 1 FBO FBO VTOP VTOP
    xmp2b p 5 6 1 GND GND FBO FBO
    xmpdr p 5 6 1 FBO FBO FBO FBO
} {
    set x [expr {[mos $name $type $x $w $l $nf $d $gate $s $b] + $gap}]
}

# ---- RDY HOLD, PIN CLAMPS, TRIM INVERTERS AND SWITCHES ----

set row {
    xcr n 1 0.6 1 ir VG RDY GND
    xkr p 0.5 2 1 ir rdyb VG VG
    xirp p 0.5 4 1 rdyb ir VG VG
    xirn n 0.5 2 1 rdyb ir GND GND
    xmh n 2 0.6 1 VSREF rdyb GND GND
}
foreach k {5 4 3 2 1 0} {
    lappend row xc$k n 1 0.6 1 i$k VG T$k GND xk$k p 0.5 2 1 i$k b$k VG VG \
        xi${k}p p 0.5 4 1 b$k i$k VG VG xi${k}n n 0.5 2 1 b$k i$k GND GND
}
lappend row \
    xsu5 p 2.36 0.5 3 VTOP b5 a5 VTOP \
    xsu4 p 4.71 0.5 3 a5 b4 a4 VTOP \
    xsu3 p 9.42 0.5 3 a4 b3 a3 VTOP \
    xsu2 p 18.9 0.5 3 a3 b2 a2 VTOP \
    xsu1 p 18.85 0.5 6 a2 b1 a1 VTOP \
    xsu0 p 16.15 0.5 14 a1 b0 a0 VTOP \
    xsl0 n 16.5 0.6 3 c0 b0 c1 GND \
    xsl1 n 8.25 0.6 3 c1 b1 c2 GND \
    xsl2 n 4.13 0.6 3 c2 b2 c3 GND \
    xsl3 n 2.06 0.6 3 c3 b3 c4 GND \
    xsl4 n 1.03 0.6 3 c4 b4 c5 GND \
    xsl5 n 0.57 1 3 c5 b5 GND GND
foreach {name type w l nf d gate s b} $row {
    set x [expr {[mos $name $type $x $w $l $nf $d $gate $s $b] + $gap}]
}
set rowright $x

# ---- CAPACITORS ABOVE THE CHANNEL ----

proc mim {name w ncol top x y {bottom GND}} {
    set bb [place $name cap_cmim $x $y w $w l $w nx $ncol ny $ncol doports 1]
    lassign $bb x0 y0 x1 y1
    for {set c 0} {$c < $ncol} {incr c} {
        set cx [expr {$x0 + $c * ($w + 1.8)}]
        set xm [expr {$cx + 0.8 + ($w - 0.4) / 2.0}]
        rect m6 [expr {$xm - 0.9}] [expr {$y0 - 2.8}] [expr {$xm + 0.9}] [expr {$y0 + 1.6}]
        pad m5 $xm [expr {$y0 - 2.0}] 0.5
        pad via5 $xm [expr {$y0 - 2.0}] 0.31
        down $top $xm [expr {$y0 - 2.0}]
        down $bottom [expr {$cx + 1.0}] [expr {$y0 + 0.6}]
        lappend ::drawn(m5) [list $cx [expr {$y0 + 0.3}] [expr {$cx + $w + 1.2}] $y1]
    }
    return $x1
}
set ybase [expr {$chantop + 4.0}]
set x [mim xcx 22 3 X 2.0 $ybase]
set x [mim xcs 30 2 VSREF [expr {$x + 3.0}] $ybase]
set x [mim xcvg 26 3 VG [expr {$x + 3.0}] $ybase VIN]

# ---- RHIGH STRING: A SERPENTINE UP THE LEFT HALF AND DOWN THE RIGHT ----

# Units in chain order from VTOP; taps where a node leaves the string
set taps {0 VTOP 32 a5 48 a4 56 a3 60 a2 62 a1 63 a0 141 VSREF 297 c0 298 c1 300 c2 304 c3 312 c4 328 c5 360 GND}
set units 360
set half 23
set rows 9
set upitch 2.08
set rpitch 9.6
set ax0 [expr {$x + 5.0}]
set ay0 [expr {$ybase + 2.0}]
for {set r 0} {$r < $rows} {incr r} {
    place rrow$r rhigh [expr {$ax0 - 0.8}] [expr {$ay0 + $r * $rpitch}] w 1.6 l 7.5 \
        nx [expr {2 * $half + 2}] guard 0 bar 0 vias 0 doports 1
}
proc uxy {col row end} {
    set x [expr {$::ax0 + ($col + 1) * $::upitch}]
    set y [expr {$::ay0 + $row * $::rpitch + ($end eq "top" ? 8.21 : 0.15)}]
    return [list $x $y]
}
proc strap {c1 r1 e1 c2 r2 e2} {
    lassign [uxy $c1 $r1 $e1] xa ya
    lassign [uxy $c2 $r2 $e2] xb yb
    rect m1 [expr {min($xa, $xb) - 0.5}] [expr {min($ya, $yb) - 0.15}] \
        [expr {max($xa, $xb) + 0.5}] [expr {max($ya, $yb) + 0.15}]
}

# Slot of unit p: column, row, and the end it enters at
set upunits [expr {$rows * $half}]
for {set p 0} {$p < $units} {incr p} {
    if {$p < $upunits} {
        set r [expr {$p / $half}]; set k [expr {$p % $half}]
        set c [expr {$r % 2 == 0 ? $k : $half - 1 - $k}]
        set in($p) [expr {$k % 2 == 0 ? "bot" : "top"}]
    } else {
        set q [expr {$p - $upunits}]
        set r [expr {$rows - 1 - $q / $half}]; set k [expr {$q % $half}]
        set c [expr {($rows - 1 - $r) % 2 == 0 ? $half + $k : 2 * $half - 1 - $k}]
        set in($p) [expr {$k % 2 == 0 ? "top" : "bot"}]
    }
    set slot($p) [list $c $r]
    set used($c,$r) 1
    set out($p) [expr {$in($p) eq "top" ? "bot" : "top"}]
}
for {set p 1} {$p < $units} {incr p} {
    lassign $slot([expr {$p - 1}]) c1 r1
    lassign $slot($p) c2 r2
    strap $c1 $r1 $out([expr {$p - 1}]) $c2 $r2 $in($p)
}

# Taps fall on Metal5; a tap may move along its strap to clear the stubs of lower rows
set ends [dict create]
foreach {p net} $taps {
    if {$p == $units} {
        lassign $slot([expr {$p - 1}]) c r; set e $out([expr {$p - 1}])
    } else {
        lassign $slot($p) c r; set e $in($p)
    }
    lassign [uxy $c $r $e] tx ty
    if {$p > 0 && $p < $units} {
        lassign $slot([expr {$p - 1}]) c0 r0
        set tx [expr {($tx + [lindex [uxy $c0 $r0 $e] 0]) / 2.0}]
    }
    dict set ends $net [list $tx $ty]
}
set taken {}
foreach net [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::ends $a] 1] < [lindex [dict get $::ends $b] 1] ? -1 : 1}}}} [dict keys $ends]] {
    lassign [dict get $ends $net] tx ty
    foreach shift {0 0.7 -0.7 1.0 -1.0} {
        set ok 1
        foreach u $taken { if {abs($u - ($tx + $shift)) < 0.65} { set ok 0 } }
        if {$ok} break
    }
    if {!$ok} { error "no clear place for the $net tap" }
    set tx [expr {$tx + $shift}]
    lappend taken $tx
    rect m1 [expr {$tx - 0.2}] [expr {$ty - 0.15}] [expr {$tx + 0.2}] [expr {$ty + 0.15}]
    stack $tx $ty 1 5
    down $net $tx $ty
}

# Dummies: end columns and unused slots, both ends tied to the ring at GND
set axl [expr {$ax0 - 0.8 - 1.0}]
set axr [expr {$ax0 + (2 * $half + 2) * $upitch - 0.48 + 0.2}]
set ayb [expr {$ay0 - 1.0}]
set ayt [expr {$ay0 + ($rows - 1) * $rpitch + 8.36 + 1.0}]
ring sub $axl $ayb $axr $ayt
for {set r 0} {$r < $rows} {incr r} {
    foreach c [list -1 [expr {2 * $half}]] {
        foreach e {bot top} {
            lassign [uxy $c $r $e] ux uy
            set ex [expr {$c < 0 ? $axl : $axr}]
            rect m1 $ex [expr {$uy - 0.15}] $ux [expr {$uy + 0.15}]
        }
    }
    for {set c 0} {$c < 2 * $half} {incr c} {
        if {[info exists used($c,$r)]} continue
        foreach e {bot top} {
            lassign [uxy $c $r $e] ux uy
            rect m1 [expr {$ux - 0.5}] [expr {$uy - 0.15}] [expr {$ux + $upitch + 0.5}] [expr {$uy + 0.15}]
        }
    }
}
stack [expr {$axl + 1.5}] $ayb 1 5
down GND [expr {$axl + 1.5}] $ayb

# ---- TRACKS AND PORT LABELS ----

set xend [expr {max($rowright, $axr + 2.0)}]
foreach net $nets {
    set xs [lsort -real $reach($net)]
    rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$track($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$track($net) + 0.15}]
}
foreach net {VIN GND VREF IBG RDY VG FBI FBO T5 T4 T3 T2 T1 T0 VSREF} {
    set lx [expr {[lindex [lsort -real $reach($net)] 0]}]
    box values [g $lx]um [g [expr {$track($net) - 0.15}]]um [g [expr {$lx + 0.3}]]um [g [expr {$track($net) + 0.15}]]um
    label $net c m4
}

# ---- RULE FIGURES FROM THE DRAWN SHAPES ----

set fail [rule_figures]

# ---- GDS ----

select top cell
file mkdir build/gds
gds write build/gds/gdr_gain.gds

# Magic writes rhigh without EXTBlock and nSD: add both over each resistor and its heads
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - << {
import klayout.db as db
layout = db.Layout()
layout.read("build/gds/gdr_gain.gds")
top = layout.cell("gdr_gain")
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
step = int(round(0.3 / layout.dbu))
cover = bodies.sized(int(round(0.18 / layout.dbu)), int(round(0.61 / layout.dbu))).sized(step).sized(-step)
for layer in ((111, 0), (7, 0)):
    top.shapes(layout.layer(*layer)).insert(cover)
thick = db.Region(top.begin_shapes_rec(layout.layer(44, 0))).merged()
top.shapes(layout.layer(44, 0)).insert(thick.holes())
layout.write("build/gds/gdr_gain.gds")
}
puts "wrote build/gds/gdr_gain.gds"
if {$fail} { puts "rule figures failed"; exit 1 }
quit -noprompt
