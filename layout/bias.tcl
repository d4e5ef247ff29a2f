# Drawn bias of Greenband Downmixer for Magic with the IHP SG13G2 kit.
# Run by make: magic -dnull -noconsole -rcfile <kit magicrc> layout/bias.tcl

# Sizes, from cells/bias.sch: total width and length in um, and fingers
proc device {name w l ng} { global size; set size($name) [list $w $l $ng] }
proc resistor {name w l} { global size; set size($name) [list $w $l] }
proc capacitor {name side} { global size; set size($name) $side }

device unit          2     0.13  4   ;# M1, the transconductor's length, so that gm follows 1/R
device scaled        16    0.13  32  ;# M2, eight units (K = 8), 0.15 V across R
device mirror_n      16    1     16  ;# M3, 86 uA at 5.4 uA/um, low Vsg leaves M2 headroom at 1.08 V
device mirror_p      16    1     16  ;# M4, equal to M3
device trim1_switch  32    0.13  16  ;# M5, about 24 Ohm on, a fifth of R2
device trim0_switch  64    0.13  32  ;# M6, about 12 Ohm on, a fifth of R3
device start_pull    1     1     1   ;# M7, tens of uA while start is high, long for low leakage
device start_up      0.15  10    1   ;# M8, weak pull-up of 0.6 uA
device start_sense   1     0.13  1   ;# M9, short channel, trips only near the live ngate level
device vbn_feed      7.9   1     4   ;# M11, 40 uA into the vbn diode
device vbn_diode     4     1     2   ;# M12, 10 uA/um at l = 1u for the buffer tails
device vbp_feed      7     1     3   ;# M13, 67.5 uA, widened for its lower Vds
device vbp_diode     3     0.5   3   ;# M14, 22.5 uA/um in 1 um fingers for the bleed
device gm_feed       54.4  1     32  ;# M15, 272 uA, twice a 25th of the transconductor
device cascode       100   0.13  50  ;# M16, at the switch density, holds xcopy at X
device gm_copy       4     0.13  2   ;# M17, two 25ths of the transconductor, for matching
device switch_feed   7.2   0.5   3   ;# M18, the same feed as the switch cell's replica
device switch_copy   60    0.13  30  ;# M19, the same scaled switch
device long_diode    108   1     27  ;# M20, the same long diode, xdiode copies X
resistor reference   0.5   114.55    ;# R1, five segments of 22.91 um, 1.63 kOhm with their heads, with R2 and R3 3.4 mA in the transconductor at tt
resistor trim1       2     29.6      ;# R2, 108 Ohm, trim1 step of +6%
resistor trim0       2     14.2      ;# R3, 54 Ohm, trim0 step of +3%
resistor degeneration 2    6.7       ;# R4, 27.8 Ohm, 12.5 times the source coil
capacitor loop       26              ;# C1, 1 pF, RF ground for the gate feed and loop pole
capacitor start      6               ;# C7, 54 fF, start follows a fast supply ramp

# Reference pair as dummy, M2, M1, M2, M2, M1, M2, dummy: halves of M1 and quarters of M2
set reference_order {dummy scaled unit scaled scaled unit scaled dummy}
set dummy_ng 2

# PMOS mirror units on pgate, mirrored about M11 so that every device has its centroid there
set mirror_order {gm_feed mirror_n mirror_p gm_feed vbn_feed gm_feed mirror_p mirror_n gm_feed}

# The reference resistor runs as R1 in this many segments, then R2 and R3
set reference_segments 5

# Junction of the run that each trim switch terminal lands on, counted in segments from the
# M2 end (5 is R1 to R2, 6 is R2 to R3)
array set tap {trim1_drain 5 trim1_source 6 trim0_drain 6}

# Net of the start-up device's drain
set start_drain pgate

# Current per um of width assumed for Metal1 to Metal4 wires, with margin
set metal_ma_per_um 1.0

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Helpers
source layout/draw.tcl

# MOS instance by its origin: the generator places the bounding box at the box corner,
# so the corner is worked out from the finger pitch and the contact on one side. Under
# 0.3 um the generator widens the diffusion under the contacts, which moves the contacts
# and the gate bar out by the amounts below.
proc mos {name type w_finger l nf ox oy} {
    global ndiff
    set narrow [expr {$w_finger < 0.3}]
    set pitch [expr {$l + ($narrow ? 0.44 : 0.38)}]
    if {$type eq "nmos"} {
        set half_x [expr {($nf * $pitch + 0.3) / 2.0}]
        set below [expr {$w_finger / 2.0 + 0.275}]
    } else {
        set half_x [expr {($nf * $pitch + 0.92) / 2.0}]
        set below [expr {$narrow ? 0.46 : $w_finger / 2.0 + 0.405}]
    }
    if {$narrow && $type eq "nmos"} { error "$name: no narrow NMOS is drawn" }
    box values [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $below}]] \
        [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $below}]]
    if {$narrow} {
        # The generator's gate bar comes within 0.12 um of the contacts here, so the gate is
        # contacted once in its middle instead, and the contacts' Metal1 grows to its minimum area.
        magic::gencell sg13g2::sg13_lv_$type $name w $w_finger l $l nf $nf guard 0 \
            conn_gates 0 topc 0 botc 0 viagate 0
        set bottom [expr {$oy - 0.15}]
        set top [expr {$oy + 0.15}]
        set bar [list [expr {$oy + 0.35}] [expr {$oy + 0.51}]]
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}]
            rect poly [expr {$xg - 0.4}] [expr {$oy + 0.2}] [expr {$xg + 0.4}] [expr {$oy + 0.58}]
            rect pc [expr {$xg - 0.25}] [expr {$oy + 0.35}] [expr {$xg + 0.25}] [expr {$oy + 0.51}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$ox + ($k - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$xs - 0.15}] [expr {$oy - 0.4}] [expr {$xs + 0.15}] [expr {$oy + 0.1}]
        }
    } else {
        magic::gencell sg13g2::sg13_lv_$type $name w $w_finger l $l nf $nf guard 0 \
            conn_gates 1 topc 1 botc 0 viagate 0
        set bottom [expr {$oy - $w_finger / 2.0 - 0.095}]
        set top [expr {$bottom + $w_finger}]
        set bar [list [expr {$oy + $w_finger / 2.0 + 0.045}] [expr {$oy + $w_finger / 2.0 + 0.205}]]
    }
    if {$type eq "nmos"} {
        lappend ndiff [list $name [expr {$ox - $nf * $pitch / 2.0 - 0.15}] $bottom \
            [expr {$ox + $nf * $pitch / 2.0 + 0.15}] $top]
    }
    return [dict create ox $ox oy $oy pitch $pitch nf $nf w $w_finger bar $bar \
        left [expr {$ox - $half_x}] right [expr {$ox + $half_x}] dtop $top dbottom $bottom]
}

proc unit_width {type l nf {narrow 0}} {
    return [expr {$nf * ($l + ($narrow ? 0.44 : 0.38)) + ($type eq "nmos" ? 0.3 : 0.92)}]
}

# Unit by its left edge, with its gate bar's lower edge at y_bar
proc unit {name type w_finger l nf x_left y_bar} {
    set narrow [expr {$w_finger < 0.3}]
    set width [unit_width $type $l $nf $narrow]
    set oy [expr {$narrow ? $y_bar - 0.35 : $y_bar - $w_finger / 2.0 - 0.045}]
    return [mos $name $type $w_finger $l $nf [expr {$x_left + $width / 2.0}] $oy]
}

proc bar {dev} { return [dict get $dev bar] }

# Source and drain strips of one parity run on Metal2 to a bus, with a via where they cross it
proc strips_to {dev parity y_end bus_y1 bus_y2 {via via2}} {
    set nf [dict get $dev nf]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip_x $dev $k]
        if {$y_end > [dict get $dev dtop]} {
            rect metal2 [expr {$x - 0.14}] [expr {[dict get $dev dtop] - 0.5}] [expr {$x + 0.14}] $y_end
        } else {
            rect metal2 [expr {$x - 0.14}] $y_end [expr {$x + 0.14}] [expr {[dict get $dev dbottom] + 0.5}]
        }
        rect $via [expr {$x - 0.14}] [expr {$bus_y1 + 0.1}] [expr {$x + 0.14}] [expr {$bus_y2 - 0.1}]
    }
}

# Gate line over the bars of a group of units, from x1 to x2
proc gate_line {dev x1 x2} {
    lassign [bar $dev] b1 b2
    rect metal1 $x1 $b1 $x2 [expr {$b1 + 0.5}]
    return [expr {$b1 + 0.25}]
}

# Metal2 from a resistor end to a Metal3 track, with via2 on the track
proc res_to_track {res end track_y track_w} {
    set x [dict get $res x]
    set half [dict get $res half]
    lassign [dict get $res $end] p1 p2
    rect metal2 [expr {$x - $half}] $p1 [expr {$x + $half}] $track_y
    set t1 [expr {$track_y - $track_w / 2.0}]
    set t2 [expr {$track_y + $track_w / 2.0}]
    rect metal2 [expr {$x - $half}] $t1 [expr {$x + $half}] $t2
    rect via2 [expr {$x - $half}] $t1 [expr {$x + $half}] $t2
}

# cap_cmim square of side c centred at (cx, cy)
proc mim {name c cx cy} {
    if {$c > 30.0} { error "$name: the generator stops at 30 um" }
    set half [expr {($c + 1.2) / 2.0}]
    box values [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]] [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]]
    magic::gencell sg13g2::cap_cmim $name w $c l $c
    return [dict create cx $cx cy $cy plate $half top [expr {$half - 0.8}]]
}

# Buses are Metal3 and run across, risers are Metal4 and run up and down, strips are Metal2.
# A bus is drawn at the end over every x that reached it.
set bus_w 1.0
proc bus_reach {net args} {
    global bus_x
    foreach x $args { lappend bus_x($net) $x }
}

# Strips of one parity to a bus above or below the device. On a bus that both rows reach, the
# strips of each row stop short of its middle, so that strips of the two rows may share an x.
proc to_bus {dev parity net} {
    global bus_y bus_h
    set y1 $bus_y($net)
    set y2 [expr {$y1 + $bus_h($net)}]
    set above [expr {$y1 > [dict get $dev dtop]}]
    if {$bus_h($net) > 1.5} {
        if {$above} { set y2 [expr {$y1 + 0.6}] } else { set y1 [expr {$y2 - 0.6}] }
    }
    strips_to $dev $parity [expr {$above ? $y2 : $y1}] $y1 $y2
    set nf [dict get $dev nf]
    bus_reach $net [strip_x $dev $parity] [strip_x $dev [expr {$nf - ($nf - $parity) % 2}]]
}

# Strips of one parity onto a tap's Metal1
proc to_rail {dev parity y1} {
    set y2 [expr {$y1 + 1.0}]
    strips_to $dev $parity [expr {$y1 > [dict get $dev dtop] ? $y2 : $y1}] $y1 $y2 via1
}

# Metal4 riser from a stack on a lower level at (x, y) to the middle of a bus
set risers {}
proc riser {x y from net} {
    global bus_y bus_h risers
    set y_bus [expr {$bus_y($net) + $bus_h($net) / 2.0}]
    spot $from 4 $x $y
    vwire metal4 $x $y $y_bus 0.6
    spot 3 4 $x $y_bus
    bus_reach $net $x
    lappend risers [list $x [expr {min($y, $y_bus)}] [expr {max($y, $y_bus)}] $net]
}

# Metal4 run between two stacks that are not on buses
proc drop {x y1 from1 y2 from2 net} {
    global risers
    spot $from1 4 $x $y1
    spot $from2 4 $x $y2
    vwire metal4 $x $y1 $y2 0.6
    lappend risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

proc finger_width {w ng} { return [expr {round(double($w) / $ng * 100.0) / 100.0}] }

load bias -silent
box values 0 0 0 0

# Floorplan levels: NMOS row with its gate bars at 0, buses between the rows upward in this
# order, PMOS row above them. NMOS strips reach vgm at most and PMOS strips reach it at least.
set level_nets {pgate vbp vgm ngate vbn swgate start}
set y 1.5
foreach net $level_nets {
    set bus_y($net) $y
    set bus_h($net) [expr {$net in {vgm start} ? 1.6 : $bus_w}]
    set y [expr {$y + $bus_h($net) + 0.6}]
}
set y_levels_top [expr {$y - 0.6}]
set y_rail_n -5.9
foreach {net y} {resistor -7.5 xdiode -7.5 xcopy -7.5 degen -9.1} {
    set bus_y($net) $y
    set bus_h($net) $bus_w
}
set y_bar_n 0.0
set gap 1.0

# Reference pair
set ref_wf [finger_width [lindex $size(scaled) 0] [lindex $size(scaled) 2]]
set ref_l [lindex $size(scaled) 1]
foreach name {unit scaled} { set halves($name) [llength [lsearch -all $reference_order $name]] }
set x 0.0
set i 0
set reference {}
foreach name $reference_order {
    if {$name eq "dummy"} {
        set nf $dummy_ng
    } else {
        set nf [expr {[lindex $size($name) 2] / $halves($name)}]
        if {$nf * $halves($name) != [lindex $size($name) 2]} { error "$name does not split into $halves($name) units" }
    }
    set dev [unit ref$i nmos $ref_wf $ref_l $nf $x $y_bar_n]
    lappend reference [list $name $dev]
    set x [expr {[dict get $dev right] + ($i == [llength $reference_order] / 2 - 1 ? 2.6 : $gap)}]
    incr i
}
set ref_left [dict get [lindex $reference 0 1] left]
set ref_right [dict get [lindex $reference end 1] right]
set ref_first [lindex $reference 1 1]
set ref_last [lindex $reference end-1 1]

# vbn diode and vbp feed
proc sized {name type x} {
    global size y_bar_n
    lassign $size($name) w l ng
    return [unit $name $type [finger_width $w $ng] $l $ng $x $y_bar_n]
}
set vbn_diode [sized vbn_diode nmos [expr {$ref_right + 3.5}]]
set vbp_feed [sized vbp_feed nmos [expr {[dict get $vbn_diode right] + $gap}]]

# Switch replica: long diode, scaled switch, then the gm replica cascode and copy
set long_diode [sized long_diode nmos [expr {[dict get $vbp_feed right] + 3.0}]]
set switch_copy [sized switch_copy nmos [expr {[dict get $long_diode right] + 3.2}]]
set cascode [sized cascode nmos [expr {[dict get $switch_copy right] + 2.6}]]
set gm_copy [sized gm_copy nmos [expr {[dict get $cascode right] + 1.6}]]

# Degeneration resistor of the gm replica, under its copy
lassign $size(degeneration) degen_w degen_l
set degen_x [expr {[dict get $gm_copy right] + 4.5}]
set degen_top -10.6
set degen [rsil degen $degen_w $degen_l $degen_x [expr {$degen_top - $degen_l - 1.06}]]

# Start-up, apart from the reference pair
set start_sense [sized start_sense nmos [expr {$degen_x + 4.0}]]
set start_pull [sized start_pull nmos [expr {[dict get $start_sense right] + 3.5}]]
set row_n_right [dict get $start_pull right]

# PMOS row
set widest 0.0
foreach name {mirror_n mirror_p vbn_feed gm_feed vbp_diode switch_feed} {
    set widest [expr {max($widest, [finger_width [lindex $size($name) 0] [lindex $size($name) 2]])}]
}
set y_bar_p [expr {ceil(($y_levels_top + 1.14 + $widest) * 10.0) / 10.0}]
foreach name {mirror_n mirror_p vbn_feed gm_feed} {
    set count [llength [lsearch -all $mirror_order $name]]
    set mirror_nf($name) [expr {[lindex $size($name) 2] / $count}]
    if {$mirror_nf($name) * $count != [lindex $size($name) 2]} { error "$name does not split into $count units" }
}
set x [expr {$ref_left + 2.0}]
set i 0
set mirror {}
foreach name $mirror_order {
    lassign $size($name) w l ng
    set dev [unit mirror$i pmos [finger_width $w $ng] $l $mirror_nf($name) $x $y_bar_p]
    lappend mirror [list $name $dev]
    set x [expr {[dict get $dev right] + $gap}]
    incr i
}
set mirror_left [dict get [lindex $mirror 0 1] left]
set mirror_right [dict get [lindex $mirror end 1] right]

# vbp diode and the switch replica's feed, single fingers interleaved
lassign $size(vbp_diode) diode_w diode_l diode_ng
lassign $size(switch_feed) feed_w feed_l feed_ng
set vbp_order {}
for {set k 0} {$k < max($diode_ng, $feed_ng)} {incr k} {
    if {$k < $diode_ng} { lappend vbp_order vbp_diode }
    if {$k < $feed_ng} { lappend vbp_order switch_feed }
}
set x [expr {$mirror_right + 3.5}]
set i 0
set vbp_group {}
foreach name $vbp_order {
    lassign $size($name) w l ng
    set dev [unit vbp$i pmos [finger_width $w $ng] $l 1 $x $y_bar_p]
    lappend vbp_group [list $name $dev]
    set x [expr {[dict get $dev right] + $gap}]
    incr i
}
set vbp_left [dict get [lindex $vbp_group 0 1] left]
set vbp_right [dict get [lindex $vbp_group end 1] right]

# Start-up pull-up, right of the NMOS row so that its gate can drop to the tie
lassign $size(start_up) w l ng
set start_up [unit start_up pmos $w $l $ng [expr {max($vbp_right, $row_n_right) + 3.5}] $y_bar_p]
set row_p_right [dict get $start_up right]

# Substrate tie under the NMOS row, well tap over the PMOS row
set x_vss [expr {$ref_left - 4.0}]
set right_edge [expr {max($row_n_right, $row_p_right)}]
ptap $x_vss $y_rail_n [expr {$row_n_right + 1.0}] [expr {$y_rail_n + 1.0}]
port_label vss metal1 $x_vss $y_rail_n [expr {$x_vss + 3.0}] [expr {$y_rail_n + 1.0}]
set y_rail_p [expr {$y_bar_p + 1.4}]
set lowest_p $y_bar_p
foreach entry [concat $mirror $vbp_group] { set lowest_p [expr {min($lowest_p, [dict get [lindex $entry 1] dbottom])}] }
rect nwell [expr {$mirror_left - 1.0}] [expr {$lowest_p - 0.6}] [expr {$row_p_right + 1.0}] [expr {$y_rail_p + 1.5}]
ntap [expr {$mirror_left - 0.5}] $y_rail_p [expr {$row_p_right + 0.5}] [expr {$y_rail_p + 1.0}]
port_label vdd metal1 [expr {$mirror_left - 0.5}] $y_rail_p [expr {$mirror_left + 2.5}] [expr {$y_rail_p + 1.0}]
wide vdd metal1 1.0 0.71 0.6
wide vss metal1 1.0 0.71 0.6

# Reference pair: ngate on the gate line, M1 diodes, M2 drains to pgate and sources to the resistor
set y_gate [gate_line $ref_first [dict get $ref_first left] [dict get $ref_last right]]
foreach entry $reference {
    lassign $entry name dev
    switch $name {
        dummy {
            lassign [bar $dev] b1 b2
            rect metal1 [expr {[strip_x $dev 0] - 0.15}] [expr {[dict get $dev dtop] - 0.2}] \
                [expr {[strip_x $dev [dict get $dev nf]] + 0.15}] $b2
            to_rail $dev 0 $y_rail_n
            to_rail $dev 1 $y_rail_n
        }
        unit {
            diode $dev 1
            to_rail $dev 0 $y_rail_n
        }
        scaled {
            to_bus $dev 1 pgate
            to_bus $dev 0 resistor
        }
    }
}
set centre [expr {([dict get [lindex $reference 3 1] right] + [dict get [lindex $reference 4 1] left]) / 2.0}]
riser $centre $y_gate 1 ngate

# vbn diode and vbp feed on vbn
set y_gate [gate_line $vbn_diode [expr {[dict get $vbn_diode left] - 1.6}] [dict get $vbp_feed right]]
riser [expr {[dict get $vbn_diode left] - 1.2}] $y_gate 1 vbn
diode $vbn_diode 1
to_rail $vbn_diode 0 $y_rail_n
to_bus $vbp_feed 1 vbp
to_rail $vbp_feed 0 $y_rail_n

# Long diode on xdiode, its gate down to the scaled switch's sources
set y_gate [gate_line $long_diode [dict get $long_diode left] [expr {[dict get $long_diode right] + 1.6}]]
riser [expr {[dict get $long_diode right] + 1.2}] $y_gate 1 xdiode
diode $long_diode 1
to_rail $long_diode 0 $y_rail_n

# Scaled switch and cascode on swgate
set y_gate [gate_line $switch_copy [dict get $switch_copy left] [dict get $cascode right]]
riser [expr {([dict get $switch_copy right] + [dict get $cascode left]) / 2.0}] $y_gate 1 swgate
diode $switch_copy 1
to_bus $switch_copy 0 xdiode
to_bus $cascode 1 vgm
to_bus $cascode 0 xcopy

# gm copy: gate on vgm, drain to xcopy, source through the degeneration resistor
set y_gate [gate_line $gm_copy [dict get $gm_copy left] [expr {[dict get $gm_copy right] + 1.6}]]
riser [expr {[dict get $gm_copy right] + 1.2}] $y_gate 1 vgm
to_bus $gm_copy 1 xcopy
to_bus $gm_copy 0 degen
res_to_track $degen top [expr {$bus_y(degen) + $bus_w / 2.0}] $bus_w
bus_reach degen $degen_x
drop $degen_x [expr {$y_rail_n + 0.5}] 1 [expr {[lindex [dict get $degen bottom] 0] + 0.15}] 2 vss

# Start-up: sense on ngate pulls start down, start turns on the pull of pgate
set y_gate [gate_line $start_sense [expr {[dict get $start_sense left] - 1.6}] [dict get $start_sense right]]
riser [expr {[dict get $start_sense left] - 1.2}] $y_gate 1 ngate
to_bus $start_sense 1 start
to_rail $start_sense 0 $y_rail_n
set y_gate [gate_line $start_pull [expr {[dict get $start_pull left] - 1.6}] [dict get $start_pull right]]
riser [expr {[dict get $start_pull left] - 1.2}] $y_gate 1 start
to_bus $start_pull 1 $start_drain
to_rail $start_pull 0 $y_rail_n
bus_reach pgate [dict get $start_pull right]
bus_reach ngate [dict get $start_pull right]

# PMOS mirror: pgate gate line, sources to the well tap, drains down to their nets
array set mirror_drain {mirror_n ngate vbn_feed vbn gm_feed vgm}
set first [lindex $mirror 0 1]
set y_gate [gate_line $first [expr {[dict get $first left] - 1.6}] $mirror_right]
riser [expr {[dict get $first left] - 1.2}] $y_gate 1 pgate
foreach entry $mirror {
    lassign $entry name dev
    to_rail $dev 0 $y_rail_p
    if {$name eq "mirror_p"} {
        diode $dev 1
    } else {
        to_bus $dev 1 $mirror_drain($name)
    }
}

# vbp diode and switch feed
set first [lindex $vbp_group 0 1]
set y_gate [gate_line $first [expr {$vbp_left - 1.6}] $vbp_right]
riser [expr {$vbp_left - 1.2}] $y_gate 1 vbp
foreach entry $vbp_group {
    lassign $entry name dev
    to_rail $dev 0 $y_rail_p
    if {$name eq "vbp_diode"} {
        diode $dev 1
    } else {
        to_bus $dev 1 swgate
    }
}

# Start-up pull-up: gate to the substrate tie, drain down to start
set y_gate [gate_line $start_up [expr {[dict get $start_up left] - 1.6}] [dict get $start_up right]]
drop [expr {[dict get $start_up left] - 1.2}] $y_gate 1 [expr {$y_rail_n + 0.5}] 1 vss
to_rail $start_up 0 $y_rail_p
to_bus $start_up 1 start

# Start capacitor beside the rows: top plate on start, bottom plate on vdd
lassign [list $size(start) $size(loop)] start_c loop_c
set start_half [expr {($start_c + 1.2) / 2.0}]
set start_cap [mim cstart $start_c [expr {$right_edge + 6.0 + $start_half}] [expr {$bus_y(start) + $bus_h(start) / 2.0}]]
set pad_x [expr {[dict get $start_cap cx] - $start_half - 2.0}]
set y_start [expr {$bus_y(start) + $bus_h(start) / 2.0}]
stack 3 6 [expr {$pad_x - 1.0}] $bus_y(start) [expr {$pad_x + 1.0}] [expr {$bus_y(start) + $bus_h(start)}]
hwire metal6 [expr {$pad_x - 1.45}] [dict get $start_cap cx] $y_start [expr {$bus_h(start) + 0.9}]
bus_reach start $pad_x
set tab_x [dict get $start_cap cx]
rect metal5 [expr {$tab_x - 1.0}] [expr {[dict get $start_cap cy] + $start_half - 1.0}] [expr {$tab_x + 1.0}] [expr {$y_rail_p + 1.0}]
rect metal1 $row_p_right $y_rail_p [expr {$tab_x + 1.0}] [expr {$y_rail_p + 1.0}]
stack 1 5 [expr {$tab_x - 1.0}] $y_rail_p [expr {$tab_x + 1.0}] [expr {$y_rail_p + 1.0}]

# Loop capacitor at the right: top plate on vgm, bottom plate on vss
set loop_half [expr {($loop_c + 1.2) / 2.0}]
set loop_left [expr {[dict get $start_cap cx] + $start_half + 4.5}]
set loop_cap [mim cloop $loop_c [expr {$loop_left + $loop_half}] [expr {$bus_y(vgm) + $bus_h(vgm) / 2.0}]]
set pad_x [expr {$loop_left - 2.0}]
set y_vgm [expr {$bus_y(vgm) + $bus_h(vgm) / 2.0}]
stack 3 6 [expr {$pad_x - 1.0}] $bus_y(vgm) [expr {$pad_x + 1.0}] [expr {$bus_y(vgm) + $bus_h(vgm)}]
hwire metal6 [expr {$pad_x - 1.45}] [dict get $loop_cap cx] $y_vgm [expr {$bus_h(vgm) + 0.9}]
bus_reach vgm $pad_x
set y_tab [expr {$y_rail_n + 0.5}]
rect metal1 $row_n_right $y_rail_n [expr {$loop_left - 2.0}] [expr {$y_rail_n + 1.0}]
stack 1 5 [expr {$loop_left - 3.0}] $y_rail_n [expr {$loop_left - 2.0}] [expr {$y_rail_n + 1.0}]
hwire metal5 [expr {$loop_left - 3.0}] [expr {$loop_left + 1.0}] $y_tab 1.0

# Reference resistor: R1 in segments, then R2 and R3, top ends level. Segments are joined
# alternately at the bottom and the top, so R1 starts at the top and R3 ends at the bottom.
lassign $size(reference) ref_rw ref_rl
set parts {}
for {set k 0} {$k < $reference_segments} {incr k} {
    lappend parts [list $ref_rw [snap [expr {double($ref_rl) / $reference_segments}]]]
}
lappend parts $size(trim1) $size(trim0)
if {[llength $parts] % 2 == 0} { error "the run needs an odd number of segments" }
set y_run_top -11.4
set y_top_track -10.4
set track_w 0.6
set run {}
set x [expr {$ref_left + 1.0}]
set previous_w 0.0
set k 0
foreach part $parts {
    lassign $part w l
    if {$k > 0} { set x [expr {$x + ($previous_w + $w) / 2.0 + 2.5}] }
    lappend run [rsil run$k $w $l $x [expr {$y_run_top - $l - 1.06}]]
    set previous_w $w
    incr k
}
set y_bottom_track 0.0
foreach res $run { set y_bottom_track [expr {min($y_bottom_track, [lindex [dict get $res bottom] 0] - 0.7)}] }
set junction_x {}
set junction_y {}
lappend junction_x [dict get [lindex $run 0] x]
lappend junction_y $y_top_track
for {set k 0} {$k < [llength $run] - 1} {incr k} {
    set a [lindex $run $k]
    set b [lindex $run [expr {$k + 1}]]
    set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
    set y [expr {$end eq "bottom" ? $y_bottom_track : $y_top_track}]
    res_to_track $a $end $y $track_w
    res_to_track $b $end $y $track_w
    hwire metal3 [dict get $a x] [dict get $b x] $y $track_w
    lappend junction_x [expr {([dict get $a x] + [dict get $b x]) / 2.0}]
    lappend junction_y $y
}

# Resistor end of R1 up to M2's sources
set first_res [lindex $run 0]
lassign [dict get $first_res top] p1 p2
rect metal2 [expr {[dict get $first_res x] - 0.18}] $p1 [expr {[dict get $first_res x] + 0.18}] [expr {$bus_y(resistor) + $bus_w}]
rect via2 [expr {[dict get $first_res x] - 0.18}] [expr {$bus_y(resistor) + 0.1}] [expr {[dict get $first_res x] + 0.18}] [expr {$bus_y(resistor) + $bus_w - 0.1}]
bus_reach resistor [dict get $first_res x]

# Trim switches under the run, left of R3's end, which drops to the tie below them
array set tap_level {trim0_drain 0 trim1_source 1 trim1_drain 2}
foreach name [array names tap_level] {
    set bus_y($name) [expr {$y_bottom_track - 1.9 - $tap_level($name) * 1.6}]
    set bus_h($name) $bus_w
}
set y_bar_t [expr {$y_bottom_track - 6.1}]
set y_rail_t [expr {$y_bar_t - 3.8}]
set last_res [lindex $run end]
lassign $size(trim0_switch) w l ng
set trim0_left [expr {[dict get $last_res x] - 2.5 - [unit_width nmos $l $ng]}]
set trim0_switch [unit trim0_switch nmos [finger_width $w $ng] $l $ng $trim0_left $y_bar_t]
lassign $size(trim1_switch) w l ng
set trim1_left [expr {$trim0_left - 3.5 - [unit_width nmos $l $ng]}]
set trim1_switch [unit trim1_switch nmos [finger_width $w $ng] $l $ng $trim1_left $y_bar_t]

set y_gate [gate_line $trim1_switch [expr {$trim1_left - 3.0}] [dict get $trim1_switch right]]
port_label trim1 metal1 [expr {$trim1_left - 3.0}] [expr {$y_gate - 0.25}] [expr {$trim1_left - 1.0}] [expr {$y_gate + 0.25}]
to_bus $trim1_switch 1 trim1_drain
to_bus $trim1_switch 0 trim1_source
set y_gate [gate_line $trim0_switch $trim0_left [expr {[dict get $trim0_switch right] + 1.6}]]
port_label trim0 metal1 [dict get $trim0_switch right] [expr {$y_gate - 0.25}] [expr {[dict get $trim0_switch right] + 1.6}] [expr {$y_gate + 0.25}]
to_bus $trim0_switch 1 trim0_drain
to_rail $trim0_switch 0 $y_rail_t

# Taps: a riser from each switch terminal's junction down to the terminal's bus
array set tap_offset {trim1_drain 0.0 trim1_source -0.7 trim0_drain 0.7}
foreach name {trim1_drain trim1_source trim0_drain} {
    set j $tap($name)
    if {$j < 1 || $j >= [llength $run]} { error "$name: no junction $j in the run" }
    riser [expr {[lindex $junction_x $j] + $tap_offset($name)}] [lindex $junction_y $j] 3 $name
}

# Substrate tie under the switches, joined to the one under the NMOS row
ptap [expr {min($x_vss - 1.0, $trim1_left - 3.0)}] $y_rail_t [expr {[dict get $last_res x] + 1.5}] [expr {$y_rail_t + 1.0}]
rect metal2 [expr {[dict get $last_res x] - [dict get $last_res half]}] [expr {$y_rail_t}] \
    [expr {[dict get $last_res x] + [dict get $last_res half]}] [lindex [dict get $last_res bottom] 1]
rect via1 [expr {[dict get $last_res x] - [dict get $last_res half]}] [expr {$y_rail_t + 0.1}] \
    [expr {[dict get $last_res x] + [dict get $last_res half]}] [expr {$y_rail_t + 0.9}]
drop [expr {$x_vss + 0.5}] [expr {$y_rail_n + 0.5}] 1 [expr {$y_rail_t + 0.5}] 1 vss

# Buses, each over every x that reached it
foreach net [array names bus_x] {
    set x1 [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 0.7}]
    set x2 [expr {[tcl::mathfunc::max {*}$bus_x($net)] + 0.7}]
    hwire metal3 $x1 $x2 [expr {$bus_y($net) + $bus_h($net) / 2.0}] $bus_h($net)
    set span($net) [list $x1 $x2]
}
foreach a [array names span] {
    foreach b [array names span] {
        if {$a < $b && $bus_y($a) == $bus_y($b)} {
            lassign $span($a) a1 a2
            lassign $span($b) b1 b2
            if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} { error "buses $a and $b overlap on one level" }
        }
    }
}
foreach a $risers {
    foreach b $risers {
        lassign $a xa ya1 ya2 na
        lassign $b xb yb1 yb2 nb
        if {$xa < $xb && $xb - $xa < 1.3 && $ya1 < $yb2 + 1.0 && $yb1 < $ya2 + 1.0} {
            error "risers of $na and $nb at x = $xa and $xb come too close"
        }
    }
}
foreach net {vgm vbp vbn} {
    lassign $span($net) x1 x2
    port_label $net metal3 $x1 $bus_y($net) [expr {$x1 + 2.0}] [expr {$bus_y($net) + $bus_h($net)}]
}
wide vgm metal3 $bus_h(vgm) 0.27 0.6

finish bias
