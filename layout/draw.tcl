# Drawing procedures shared by the layout scripts of Greenband Downmixer

set wide_lines {}
set ndiff {}
set ties {}

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# Via stack between two metal levels (1 to 7) over an area. TopVia1 and TopVia2 need wider
# metal around them than the lower vias, and TopVia2 at least 1.9 um of cut area.
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        if {$level >= 5} {
            rect metal[expr {$level + 1}] [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
            if {$level == 6} {
                rect metal6 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
            }
        }
        rect via$level $x1 $y1 $x2 $y2
    }
    rect metal$to $x1 $y1 $x2 $y2
}

proc spot {from to x y {half 0.3}} {
    stack $from $to [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    label $name c $layer
}

proc wide {name layer width current space} {
    global wide_lines
    lappend wide_lines [list $name $layer $width $current $space]
}

proc strip_x {dev k} {
    return [expr {[dict get $dev ox] + ($k - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}]
}

proc ptap {x1 y1 x2 y2} {
    global ties
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
    lappend ties [list [expr {min($x1,$x2)}] $y1 [expr {max($x1,$x2)}] $y2]
}

proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# rsil segment about x with its lower end about y0; returns the Metal2 pads of both ends. The
# generator puts the body's corner, not the resistor block's, at the box, so the body sits
# 0.18 um left of and below that place, and the core's and the bias's wide jumpers cover it.
proc rsil {name w l x y0} {
    set cy [expr {$y0 + $l / 2.0 + 0.53}]
    box values [snap [expr {$x - $w/2.0 - 0.18}]] [snap $y0] [snap [expr {$x - $w/2.0 - 0.18}]] [snap $y0]
    magic::gencell sg13g2::rsil $name w $w l $l bar 0 guard 0
    set half [expr {$w / 2.0 - 0.07}]
    return [dict create x $x half $half \
        top [list [expr {$cy + $l/2.0 + 0.055}] [expr {$cy + $l/2.0 + 0.345}]] \
        bottom [list [expr {$cy - $l/2.0 - 0.345}] [expr {$cy - $l/2.0 - 0.055}]]]
}

# Diode connection: Metal1 from the strips of one parity up to the gate bar, which each
# script's own bar gives. The Metal2 that
# the generator puts on a short strip is under its minimum area, so it grows downward.
proc diode {dev parity} {
    lassign [bar $dev] b1 b2
    for {set k $parity} {$k <= [dict get $dev nf]} {incr k 2} {
        set x [strip_x $dev $k]
        rect metal1 [expr {$x - 0.15}] [expr {[dict get $dev dtop] - 0.2}] [expr {$x + 0.15}] $b2
        if {[dict get $dev w] < 1.0} {
            rect metal2 [expr {$x - 0.14}] [expr {[dict get $dev dbottom] - 0.3}] [expr {$x + 0.14}] [dict get $dev dtop]
        }
    }
}

# cap_cmim square of side c centred at (cx, cy). Above the generator's 30 um it becomes an
# n by n array of equal units whose bottom plates abut and whose top plates share one sheet.
proc mim_count {c} { return [expr {int(ceil($c / 30.0))}] }
proc mim_half {c} {
    set n [mim_count $c]
    return [expr {$n * ([snap [expr {double($c) / $n}]] + 1.2) / 2.0}]
}
proc mim {name c cx cy} {
    set n [mim_count $c]
    set unit [snap [expr {double($c) / $n}]]
    set pitch [expr {$unit + 1.2}]
    set half [mim_half $c]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set x [expr {$cx - $half + $i * $pitch}]
            set y [expr {$cy - $half + $j * $pitch}]
            box values [snap $x] [snap $y] [snap $x] [snap $y]
            magic::gencell sg13g2::cap_cmim ${name}_${i}_$j w $unit l $unit
        }
    }
    if {$n > 1} {
        rect metal6 [expr {$cx - $half + 0.8}] [expr {$cy - $half + 0.8}] [expr {$cx + $half - 0.8}] [expr {$cy + $half - 0.8}]
    }
    return [dict create cx $cx cy $cy plate $half top [expr {$half - 0.8}]]
}

proc rect_distance {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {max(0.0, max($x1 - $x, $x - $x2))}]
    set dy [expr {max(0.0, max($y1 - $y, $y - $y2))}]
    return [expr {hypot($dx, $dy)}]
}

# Size, the planned largest distance from N+ active (the MOS diffusions) to a tie at their
# farthest corner, and the wide lines, then the GDS
proc finish {cell} {
    global ndiff ties wide_lines metal_ma_per_um out
    select top cell
    set bb [box values]
    set width [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    puts [format "%s: %.1f um x %.1f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
    set worst 0.0
    set worst_name ""
    foreach entry $ndiff {
        lassign $entry name x1 y1 x2 y2
        foreach corner [list [list $x1 $y1] [list $x1 $y2] [list $x2 $y1] [list $x2 $y2]] {
            set nearest 1e9
            foreach tie $ties { set nearest [expr {min($nearest, [rect_distance {*}$corner $tie])}] }
            if {$nearest > $worst} { set worst $nearest; set worst_name $name }
        }
    }
    puts [format "planned N+ to tie, largest: %.2f um (%s)" $worst $worst_name]
    foreach line $wide_lines {
        lassign $line name layer width current space
        puts [format "wide line %s on %s: %.1f um for %.2f mA (%.1f mA allowed), %.2f um kept beside it" \
            $name $layer $width $current [expr {$width * $metal_ma_per_um}] $space]
    }
    gds write $out/$cell.gds
    quit -noprompt
}

# Supply strap from its segments, each {layer length width} in um: squares on each layer and
# the IR drop in mV at the strap's current in mA, from the kit's sheet resistance
array set sheet_ohms {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103 metal6 0.021 metal7 0.0145}
proc strap_drop {current_ma segments} {
    global sheet_ohms
    set ohms 0.0
    set squares {}
    foreach segment $segments {
        lassign $segment layer length width
        set n [expr {double($length) / $width}]
        set before [expr {[dict exists $squares $layer] ? [dict get $squares $layer] : 0.0}]
        dict set squares $layer [expr {$before + $n}]
        set ohms [expr {$ohms + $n * $sheet_ohms($layer)}]
    }
    return [list $squares $ohms [expr {$current_ma * $ohms}]]
}
