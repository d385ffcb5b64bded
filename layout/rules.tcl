# Rule figures from the shapes a script records: ::drawn(LAYER), ::nplus and ::ties

proc gapxy {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [list $dx $dy]
}

# LU.b: each corner of N+ outside a well to the nearest substrate tie
proc farthest_nplus {nplus ties} {
    set lub 0.0
    foreach n $nplus {
        lassign $n x1 y1 x2 y2
        foreach pt [list [list $x1 $y1] [list $x1 $y2] [list $x2 $y1] [list $x2 $y2]] {
            set best 1e9
            foreach t $ties {
                lassign [gapxy [list {*}$pt {*}$pt] $t] ex ey
                set best [expr {min($best, hypot($ex, $ey))}]
            }
            set lub [expr {max($lub, $best)}]
        }
    }
    return $lub
}

# Wide lines: the least space beside each, to shapes running alongside for over 1 um
proc wide_space {shapes wide rule label} {
    upvar fail fail
    set least 1e9
    set shapes [lsort -unique $shapes]
    foreach a $shapes {
        lassign $a x1 y1 x2 y2
        set width [expr {min($x2 - $x1, $y2 - $y1)}]
        if {$width <= $wide} continue
        set big [expr {$width > 10.0}]
        foreach b $shapes {
            lassign [gapxy $a $b] ex ey
            if {$ex > 0 && $ey == 0} {
                set run [expr {min($y2, [lindex $b 3]) - max($y1, [lindex $b 1])}]
            } elseif {$ey > 0 && $ex == 0} {
                set run [expr {min($x2, [lindex $b 2]) - max($x1, [lindex $b 0])}]
            } else continue
            if {$run <= 1.0} continue
            set need [expr {$big && $run > 10.0 ? 0.6 : $rule}]
            set space [expr {$ex + $ey}]
            set least [expr {min($least, $space)}]
            if {$space < $need - 1e-6} { set fail 1; puts "wide-line space $space um on $label at $a" }
        }
    }
    return $least
}

# Both figures printed; returns 1 when a rule is broken
proc rule_figures {} {
    set fail 0
    set lub [farthest_nplus $::nplus $::ties]
    puts [format "LU.b: farthest N+ outside a well from a substrate tie %.2f um (limit 20)" $lub]
    if {$lub > 20.0} { set fail 1 }
    foreach {layer wide rule} {m1 0.3 0.22 m2 0.39 0.24 m3 0.39 0.24 m4 0.39 0.24 m5 0.39 0.24} {
        set shapes [expr {[info exists ::drawn($layer)] ? $::drawn($layer) : {}}]
        set least [wide_space $shapes $wide $rule $layer]
        puts [format "wide lines on %s: least space beside %s" $layer \
            [expr {$least < 1e9 ? [format "%.3f um" $least] : "none"}]]
    }
    return $fail
}
