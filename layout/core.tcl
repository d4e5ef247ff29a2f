# Drawn core of Greenband Downmixer (gm, bleed, switch) for Magic with the IHP SG13G2 kit.
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl

# Sizes, from cells/gm.sch, cells/bleed.sch and cells/switch.sch
array set size {
    gm_w 50     gm_l 0.13  gm_ng 25
    bleed_w 80  bleed_l 0.5  bleed_ng 80
    pair_w 300  pair_l 0.13  pair_ng 150
    feed_w 7.2  feed_l 0.5   feed_ng 3
    copy_w 60   copy_l 0.13  copy_ng 30
    diode_w 108 diode_l 1    diode_ng 27
    dummy_ng 2
    bias_w 0.5  bias_l 143
    gatebias_w 0.5  gatebias_l 358
    load_w 2    load_l 126
    block_c 63  block_columns 2  block_rows 5
    degen_c 20.8
    lo_c 44.7
}

# Each load is three series segments, and every other resistor an odd number of segments
# no longer than a load's; LVS merges series segments
set segments 3

# Load chains, in order of position (interdigitated), and the output bus each chain ends on
set load_sides {p n p n p n}
array set load_end {p out_p n out_n}

# Current per um of width assumed for Metal1 to Metal4 wires, with margin
set metal_ma_per_um 1.0

# Metal2 width of a finger's strip outside the device (at most 0.27 mA a strip)
set strip_w 0.7

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Helpers
source layout/draw.tcl

# MOS instance by its origin: the generator places the bounding box at the box corner,
# so the corner is worked out from the finger pitch and the contact on one side.
proc mos {name type w_finger l nf ox oy gate_side} {
    global ndiff
    set pitch [expr {$l + 0.38}]
    if {$type eq "nmos"} {
        set half_x [expr {($nf * $pitch + 0.3) / 2.0}]
        set below [expr {$w_finger / 2.0 + 0.275}]
    } else {
        set half_x [expr {($nf * $pitch + 0.92) / 2.0}]
        set below [expr {$w_finger / 2.0 + 0.405}]
    }
    box values [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $below}]] \
        [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $below}]]
    set topc [expr {$gate_side eq "top"}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w_finger l $l nf $nf guard 0 \
        conn_gates 1 topc $topc botc [expr {1 - $topc}] viagate 0
    set shift [expr {$gate_side eq "top" ? -0.095 : 0.095}]
    set bottom [expr {$oy - $w_finger / 2.0 + $shift}]
    if {$type eq "nmos"} {
        lappend ndiff [list $name [expr {$ox - $nf * $pitch / 2.0 - 0.15}] $bottom \
            [expr {$ox + $nf * $pitch / 2.0 + 0.15}] [expr {$bottom + $w_finger}]]
    }
    return [dict create ox $ox oy $oy pitch $pitch nf $nf w $w_finger side $gate_side \
        left [expr {$ox - $half_x}] right [expr {$ox + $half_x}] \
        dtop [expr {$bottom + $w_finger}] dbottom $bottom]
}

# Gate bar (Metal1) y range of a device
proc bar {dev} {
    set oy [dict get $dev oy]; set w [dict get $dev w]
    if {[dict get $dev side] eq "top"} {
        return [list [expr {$oy + $w/2.0 + 0.045}] [expr {$oy + $w/2.0 + 0.205}]]
    }
    return [list [expr {$oy - $w/2.0 - 0.205}] [expr {$oy - $w/2.0 - 0.045}]]
}

# Source and drain strips of one parity run on Metal2 to a bus, with via2 where they cross it.
# Where the other parity leaves on the other side, a strip widens once clear of the device.
proc strips_to {dev parity y_end bus_y1 bus_y2 {via via2} {width 0.28}} {
    set nf [dict get $dev nf]
    set half [expr {$width / 2.0}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip_x $dev $k]
        if {$y_end > [dict get $dev dtop]} {
            rect metal2 [expr {$x - 0.14}] [expr {[dict get $dev dtop] - 0.5}] [expr {$x + 0.14}] $y_end
            rect metal2 [expr {$x - $half}] [expr {[dict get $dev dtop] + 0.2}] [expr {$x + $half}] $y_end
        } else {
            rect metal2 [expr {$x - 0.14}] $y_end [expr {$x + 0.14}] [expr {[dict get $dev dbottom] + 0.5}]
            rect metal2 [expr {$x - $half}] $y_end [expr {$x + $half}] [expr {[dict get $dev dbottom] - 0.2}]
        }
        rect $via [expr {$x - 0.14}] [expr {$bus_y1 + 0.1}] [expr {$x + 0.14}] [expr {$bus_y2 - 0.1}]
    }
}

# Metal2 from a resistor end to a Metal3 track, with via2 on the track
proc res_to_track {res end track_y track_w {width 0}} {
    set x [dict get $res x]
    set half [expr {$width > 0 ? $width / 2.0 : [dict get $res half]}]
    lassign [dict get $res $end] p1 p2
    rect metal2 [expr {$x - $half}] $p1 [expr {$x + $half}] $track_y
    set t1 [expr {$track_y - $track_w / 2.0}]
    set t2 [expr {$track_y + $track_w / 2.0}]
    rect metal2 [expr {$x - $half}] $t1 [expr {$x + $half}] $t2
    rect via2 [expr {$x - $half}] $t1 [expr {$x + $half}] $t2
}

load core -silent
box values 0 0 0 0

# Devices and sizes derived from the table
set gm_nf $size(gm_ng)
set gm_wf [expr {double($size(gm_w)) / $size(gm_ng)}]
set bleed_units 2
if {$size(bleed_ng) % $bleed_units || $size(pair_ng) % 2} {
    error "bleed fingers must split into $bleed_units units and pair fingers into two halves"
}
set bleed_nf [expr {$size(bleed_ng) / $bleed_units}]
set bleed_wf [expr {double($size(bleed_w)) / $size(bleed_ng)}]
set half_nf [expr {$size(pair_ng) / 2}]
set pair_wf [expr {double($size(pair_w)) / $size(pair_ng)}]
set copy_wf [expr {double($size(copy_w)) / $size(copy_ng)}]
set diode_wf [expr {double($size(diode_w)) / $size(diode_ng)}]
set seg_load [snap [expr {double($size(load_l)) / $segments}]]

# Floorplan levels
set y_rail_a 0.0
set y_bus_low 1.8
set y_tap 5.0
set y_bar 9.045
set y_x 10.0
set x_bus_w 5.0
set y_upper [expr {$y_x + $x_bus_w + 2.5}]
set gap 2.0

# Lower row: transconductor and bleed source
set x_gm 5.5
set pitch_gm [expr {$size(gm_l) + 0.38}]
set gm_oy [expr {$y_bar - $gm_wf / 2.0 - 0.045}]
set gm [mos gm nmos $gm_wf $size(gm_l) $gm_nf [expr {$x_gm + ($gm_nf * $pitch_gm + 0.3) / 2.0}] $gm_oy top]
set gm_right [dict get $gm right]

set pitch_bleed [expr {$size(bleed_l) + 0.38}]
set bleed_width [expr {$bleed_nf * $pitch_bleed + 0.92}]
set bleed_oy [expr {$y_bar - $bleed_wf / 2.0 - 0.045}]
set bleed {}
set x_well [expr {$gm_right + 4.0}]
set x_next $x_well
for {set unit 0} {$unit < $bleed_units} {incr unit} {
    lappend bleed [mos bleed$unit pmos $bleed_wf $size(bleed_l) $bleed_nf \
        [expr {$x_next + $bleed_width / 2.0}] $bleed_oy top]
    set x_next [expr {$x_next + $bleed_width + 1.0}]
}
set well_right [expr {$x_next - 1.0}]

# Upper row: pair as D A B B A D, then its replica and the long diode. Every gate bar is on
# top so that both sides of the pair see the same wiring.
set pair_oy $y_upper
set middle_gap 4.0
set x_next [expr {$x_well + 2.0}]
foreach {name nf space} [list dummy0 $size(dummy_ng) $gap swa0 $half_nf $gap swb0 $half_nf $middle_gap \
        swb1 $half_nf $gap swa1 $half_nf $gap dummy1 $size(dummy_ng) 0] {
    set width [expr {$nf * ($size(pair_l) + 0.38) + 0.3}]
    set dev [mos $name nmos $pair_wf $size(pair_l) $nf [expr {$x_next + $width / 2.0}] $pair_oy top]
    set device($name) $dev
    set x_next [expr {$x_next + $width + $space}]
}
set pair_right [dict get $device(dummy1) right]
set x_centre [expr {([dict get $device(swb0) right] + [dict get $device(swb1) left]) / 2.0}]

# Levels above the pair
set out_w 1.5
set gate_w 0.3
lassign [bar $device(swa0)] bar_low bar_high
set plate_top [expr {$bar_high + 0.7}]
set y_g1 [expr {$plate_top + 1.0}]
set y_g2 [expr {$y_g1 + 1.3}]
set y_out_low [expr {$y_g2 + 0.9}]
set y_out_high [expr {$y_out_low + $out_w + 0.6}]

# Each net of a pair takes the lower level on one side of the centre and the upper level on
# the other, so that both nets see the same surroundings.
proc out_level {net x} {
    global x_centre y_out_low y_out_high
    if {($net eq "out_p") == ($x < $x_centre)} { return $y_out_low }
    return $y_out_high
}

# The right half mirrors the left, which with an odd finger count swaps the drain parity
set mirrored [expr {$half_nf % 2}]
array set drain_parity [list swa0 1 swb0 1 swb1 [expr {1 - $mirrored}] swa1 [expr {1 - $mirrored}]]
set copy_width [expr {$size(copy_ng) * ($size(copy_l) + 0.38) + 0.3}]
set copy_oy [expr {$y_upper + 1.0 - $copy_wf / 2.0}]
set copy [mos copy nmos $copy_wf $size(copy_l) $size(copy_ng) [expr {$pair_right + 4.0 + $copy_width / 2.0}] $copy_oy top]
set diode_width [expr {$size(diode_ng) * ($size(diode_l) + 0.38) + 0.3}]
set diode_oy [expr {$y_upper + 1.0 - $diode_wf / 2.0}]
set diode [mos diode nmos $diode_wf $size(diode_l) $size(diode_ng) [expr {[dict get $copy right] + 3.0 + $diode_width / 2.0}] $diode_oy top]
set upper_right [dict get $diode right]

# Feed of the replica, right of both rows so that its drain can run straight up
set feed_left [expr {max($well_right, $upper_right) + 3.5}]
set feed_wf [expr {double($size(feed_w)) / $size(feed_ng)}]
set feed_oy [expr {$y_bar - $feed_wf / 2.0 - 0.045}]
set feed [mos feed pmos $feed_wf $size(feed_l) $size(feed_ng) [expr {$feed_left + ($size(feed_ng) * ($size(feed_l) + 0.38) + 0.92) / 2.0}] $feed_oy top]

# Substrate ties: under the transconductor, and above the upper row
set x_vss [expr {$gm_right + 1.4}]
ptap [expr {$x_gm - 1.5}] $y_rail_a [expr {$x_vss + 0.8}] [expr {$y_rail_a + 1.0}]
set y_rail_b [expr {$y_out_high + $out_w + 0.6}]
ptap $x_vss $y_rail_b [expr {$upper_right + 1.0}] [expr {$y_rail_b + 1.0}]
vwire metal1 [expr {$x_vss + 0.4}] $y_rail_a [expr {$y_rail_b + 1.0}] 0.8
port_label vss metal1 $x_vss $y_rail_b [expr {$x_vss + 3.0}] [expr {$y_rail_b + 1.0}]

# x: transconductor and bleed drains from below, pair sources from above
hwire metal3 $x_gm [expr {max($well_right, $pair_right)}] [expr {$y_x + $x_bus_w / 2.0}] $x_bus_w
wide x metal3 $x_bus_w 3.5 0.6
port_label x metal3 $x_gm $y_x [expr {$x_gm + 3.0}] [expr {$y_x + $x_bus_w}]
# Strips from below end in the bus's lower half, strips from above in its upper half
set x_mid [expr {$y_x + $x_bus_w / 2.0}]
strips_to $gm 0 [expr {$x_mid - 0.3}] $y_x [expr {$x_mid - 0.3}] via2 $strip_w
foreach unit $bleed { strips_to $unit 1 [expr {$x_mid - 0.3}] $y_x [expr {$x_mid - 0.3}] via2 $strip_w }
foreach name {swa0 swb0 swb1 swa1} {
    strips_to $device($name) [expr {1 - $drain_parity($name)}] [expr {$x_mid + 0.3}] [expr {$x_mid + 0.3}] [expr {$y_x + $x_bus_w}] via2 $strip_w
}

# src: transconductor sources down to their bus
set src_w 5.0
hwire metal3 $x_gm $gm_right [expr {$y_bus_low + $src_w / 2.0}] $src_w
wide src metal3 $src_w 3.5 0.6
port_label src metal3 $x_gm $y_bus_low [expr {$x_gm + 3.0}] [expr {$y_bus_low + $src_w}]
strips_to $gm 1 $y_bus_low $y_bus_low [expr {$y_bus_low + $src_w}] via2 $strip_w

# vdd_bleed: bleed sources to their bus and to the well tap
set bleed_bus_w 3.0
hwire metal3 $x_well $well_right [expr {$y_bus_low + $bleed_bus_w / 2.0}] $bleed_bus_w
wide vdd_bleed metal3 $bleed_bus_w 1.8 0.6
port_label vdd_bleed metal3 $x_well $y_bus_low [expr {$x_well + 3.0}] [expr {$y_bus_low + $bleed_bus_w}]
rect nwell $x_well [expr {$y_tap - 0.5}] $well_right [expr {$y_bar + 0.6}]
ntap [expr {$x_well + 0.5}] $y_tap [expr {$well_right - 0.5}] [expr {$y_tap + 1.0}]
foreach unit $bleed {
    strips_to $unit 0 $y_bus_low $y_bus_low [expr {$y_bus_low + $bleed_bus_w}] via2 $strip_w
    for {set k 0} {$k <= $bleed_nf} {incr k 2} {
        set xs [strip_x $unit $k]
        rect via1 [expr {$xs - 0.14}] [expr {$y_tap + 0.1}] [expr {$xs + 0.14}] [expr {$y_tap + 0.9}]
    }
}

# vbp: bleed gates and the feed gate on one Metal1 line
rect metal1 [dict get [lindex $bleed 0] left] $y_bar [expr {[dict get $feed right] + 2.0}] [expr {$y_bar + 0.75}]
port_label vbp metal1 [expr {[dict get $feed right] + 0.5}] $y_bar [expr {[dict get $feed right] + 2.0}] [expr {$y_bar + 0.75}]

# Feed: its own well on vdd, drain up to the replica node, source down to vdd
set feed_d [strip_x $feed 0]
set feed_nf $size(feed_ng)
set feed_s [strip_x $feed [expr {$feed_nf % 2 ? $feed_nf : $feed_nf - 1}]]
rect nwell [expr {[dict get $feed left] - 0.5}] [expr {$y_tap - 0.5}] [expr {[dict get $feed right] + 0.5}] [expr {$y_bar + 0.6}]
ntap [dict get $feed left] $y_tap [dict get $feed right] [expr {$y_tap + 1.0}]
strips_to $feed 1 [expr {$y_bus_low + 0.2}] $y_tap [expr {$y_tap + 1.0}] via1
set vdd_x [expr {$feed_s + 1.2}]
rect metal2 [expr {[strip_x $feed 1] - 0.14}] [expr {$y_bus_low + 0.2}] [expr {$vdd_x + 1.2}] [expr {$y_bus_low + 1.7}]
stack 2 4 [expr {$vdd_x - 1.0}] [expr {$y_bus_low + 0.2}] [expr {$vdd_x + 1.2}] [expr {$y_bus_low + 1.7}]

# Gate plates and their jogs to the gate lines. A jog to the upper line crosses the lower one
# in Metal2. Both lines run the whole pair so that both gates cross the same drains.
set x_left_e [expr {[dict get $device(dummy0) right] + 0.6}]
set x_left_j [expr {[dict get $device(dummy0) right] + 1.4}]
set x_right_e [expr {[dict get $device(dummy1) left] - 0.6}]
set x_right_j [expr {[dict get $device(dummy1) left] - 1.4}]
set jog(swa0) [list $x_left_j left g1]
set jog(swb0) [list [expr {[dict get $device(swa0) right] + $gap / 2.0}] left g2]
set jog(swb1) [list [expr {[dict get $device(swb1) right] + $gap / 2.0}] right g1]
set jog(swa1) [list $x_right_j right g2]
foreach name {swa0 swb0 swb1 swa1} {
    set dev $device($name)
    set inner_left [expr {[strip_x $dev 0] + 0.15}]
    set inner_right [expr {[strip_x $dev [dict get $dev nf]] - 0.15}]
    rect metal1 $inner_left $bar_low $inner_right $plate_top
    lassign $jog($name) jx side line
    if {$side eq "left"} {
        rect metal1 [expr {$jx - 0.25}] [expr {$plate_top - 0.3}] $inner_left $plate_top
    } else {
        rect metal1 $inner_right [expr {$plate_top - 0.3}] [expr {$jx + 0.25}] $plate_top
    }
    if {$line eq "g1"} {
        rect metal1 [expr {$jx - 0.25}] [expr {$plate_top - 0.5}] [expr {$jx + 0.25}] [expr {$y_g1 + 0.15}]
    } else {
        spot 1 2 $jx [expr {$plate_top - 0.25}] 0.25
        rect metal2 [expr {$jx - 0.15}] [expr {$plate_top - 0.25}] [expr {$jx + 0.15}] $y_g2
        spot 1 2 $jx $y_g2 0.25
    }
}

# Gate lines, crossing in the middle gap
set cross_a [expr {$x_centre - 0.8}]
set cross_b [expr {$x_centre + 0.8}]
hwire metal1 [expr {$x_left_e - 0.25}] [expr {$cross_a + 0.25}] $y_g1 $gate_w
hwire metal1 [expr {$cross_b - 0.25}] [expr {$x_right_j + 0.25}] $y_g2 $gate_w
spot 1 2 $cross_a $y_g1 0.25
vwire metal2 $cross_a $y_g1 [expr {$y_g2 + 0.15}] $gate_w
hwire metal2 [expr {$cross_a - 0.15}] [expr {$cross_b + 0.15}] $y_g2 $gate_w
spot 1 2 $cross_b $y_g2 0.25
hwire metal1 [expr {$x_left_j - 0.25}] [expr {$x_centre + 0.15}] $y_g2 $gate_w
vwire metal1 $x_centre [expr {$y_g1 - 0.15}] [expr {$y_g2 + 0.15}] $gate_w
hwire metal1 [expr {$x_centre - 0.15}] [expr {$x_right_e + 0.25}] $y_g1 $gate_w

# Gate pins at both ends
set gp_x $x_left_e
set gn_x $x_right_e
stack 1 4 [expr {$gp_x - 0.25}] [expr {$y_g1 - 0.25}] [expr {$gp_x + 0.25}] [expr {$y_g1 + 0.25}]
stack 1 4 [expr {$gn_x - 0.25}] [expr {$y_g1 - 0.25}] [expr {$gn_x + 0.25}] [expr {$y_g1 + 0.25}]

# Dummies: every terminal on vss, up to the upper tie
foreach name {dummy0 dummy1} {
    set dev $device($name)
    lassign [bar $dev] d1 d2
    rect metal1 [expr {[strip_x $dev 0] - 0.15}] [expr {[dict get $dev dtop] - 0.2}] \
        [expr {[strip_x $dev [dict get $dev nf]] + 0.15}] $d2
    vwire metal1 [dict get $dev ox] $d1 [expr {$y_rail_b + 0.5}] 0.6
}

# Outputs: A drains to out_p, B drains to out_n, crossing in the middle gap
set x_out_left [expr {$x_gm + 13.6}]
set half_out [expr {$out_w / 2.0}]
set low_mid [expr {$y_out_low + $half_out}]
set high_mid [expr {$y_out_high + $half_out}]
set step [expr {$half_out + 0.6}]
hwire metal3 $x_out_left [expr {$x_centre - $step}] $low_mid $out_w
hwire metal3 [expr {$x_centre + $step}] $pair_right $high_mid $out_w
hwire metal3 [expr {$x_out_left - 0.2}] [expr {$x_centre + $half_out}] $high_mid $out_w
rect metal3 [expr {$x_centre - $half_out}] $y_out_low [expr {$x_centre + $half_out}] [expr {$y_out_high + $out_w}]
hwire metal3 [expr {$x_centre - $half_out}] $pair_right $low_mid $out_w
stack 3 4 [expr {$x_centre - $step - $out_w}] $y_out_low [expr {$x_centre - $step}] [expr {$y_out_low + $out_w}]
stack 3 4 [expr {$x_centre + $step}] $y_out_high [expr {$x_centre + $step + $out_w}] [expr {$y_out_high + $out_w}]
rect metal4 [expr {$x_centre - $step - $out_w}] $y_out_low [expr {$x_centre - $step}] [expr {$y_out_high + $out_w}]
hwire metal4 [expr {$x_centre - $step - $out_w}] [expr {$x_centre + $step + $out_w}] $high_mid $out_w
wide out_p metal3 $out_w 0.9 0.6
wide out_n metal3 $out_w 0.9 0.6
foreach net {out_p out_n} {
    set y [out_level $net $pair_right]
    port_label $net metal3 [expr {$pair_right - 3.0}] $y $pair_right [expr {$y + $out_w}]
}
foreach {name net} {swa0 out_p swb0 out_n swb1 out_n swa1 out_p} {
    set y [out_level $net [dict get $device($name) ox]]
    strips_to $device($name) $drain_parity($name) [expr {$y + $out_w}] $y [expr {$y + $out_w}] via2 $strip_w
}

# Replica: copy (vreplica diode over xcopy) and the long diode (xcopy over vss)
set y_xcopy $y_out_low
set y_vrep $y_out_high
set track_w 1.0
hwire metal3 [dict get $copy left] [dict get $diode right] [expr {$y_xcopy + $track_w / 2.0}] $track_w
hwire metal3 [dict get $copy left] [expr {[strip_x $feed [expr {$feed_nf - $feed_nf % 2}]] + 0.5}] [expr {$y_vrep + $track_w / 2.0}] $track_w
diode $copy 0
strips_to $copy 0 [expr {$y_vrep + $track_w}] $y_vrep [expr {$y_vrep + $track_w}]
strips_to $copy 1 [expr {$y_xcopy + $track_w}] $y_xcopy [expr {$y_xcopy + $track_w}]
diode $diode 0
strips_to $diode 0 [expr {$y_xcopy + $track_w}] $y_xcopy [expr {$y_xcopy + $track_w}]
strips_to $diode 1 [expr {$y_rail_b + 1.0}] $y_rail_b [expr {$y_rail_b + 1.0}] via1
strips_to $feed 0 [expr {$y_vrep + $track_w}] $y_vrep [expr {$y_vrep + $track_w}]
set vrep_x [expr {$feed_d - 3.0}]
spot 3 4 $vrep_x [expr {$y_vrep + $track_w / 2.0}]

# Transconductor gate, out to the left for the degeneration capacitor
set gate_x [expr {$x_gm - 2.4}]
rect metal1 [expr {$gate_x - 0.3}] [expr {$y_bar - 0.15}] [expr {$x_gm - 0.4}] [expr {$y_bar + 0.45}]
rect metal1 [expr {$x_gm - 0.5}] $y_bar [expr {[strip_x $gm 0] + 0.15}] [expr {$y_bar + 0.16}]
spot 1 4 $gate_x [expr {$y_bar + 0.15}]

# Resistor row
set y_res [expr {$y_rail_b + 10.0}]
set y_b1 [expr {$y_res - 1.6}]
set y_b2 [expr {$y_res - 3.4}]
set y_b3 [expr {$y_res - 4.9}]
set res_top [expr {$y_res + $seg_load + 1.06}]
set y_t1 [expr {$res_top + 1.2}]
set y_t2 [expr {$res_top + 3.0}]
set y_t3 [expr {$res_top + 5.8}]
set y_t4 [expr {$res_top + 8.2}]

# Segments of one resistor side by side, an odd number so that the first end is on top and
# the last at the bottom, joined alternately at the bottom and the top
proc chain {name w l x0 pitch} {
    global y_res y_b1 y_t1 seg_load narrow
    set n [expr {int(ceil($l / $seg_load))}]
    if {$n % 2 == 0} { incr n }
    set length [snap [expr {double($l) / $n}]]
    set parts {}
    for {set i 0} {$i < $n} {incr i} {
        lappend parts [rsil $name$i $w $length [expr {$x0 + $i * $pitch}] $y_res]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i % 2 == 0} {
            jumper [lindex $parts $i] [lindex $parts $i+1] bottom $y_b1 $narrow
        } else {
            jumper [lindex $parts $i] [lindex $parts $i+1] top $y_t1 $narrow
        }
    }
    return $parts
}
proc jumper {a b end y width} {
    res_to_track $a $end $y $width
    res_to_track $b $end $y $width
    hwire metal3 [dict get $a x] [dict get $b x] $y $width
}

set narrow 0.6
set narrow_pitch 3.0
set rgp [chain rgatep $size(gatebias_w) $size(gatebias_l) 4.0 $narrow_pitch]
# gate_n resistor, mirrored about the pair's centre
set rgn [chain rgaten $size(gatebias_w) $size(gatebias_l) [expr {2.0 * $x_centre - 4.0}] -$narrow_pitch]

set load_x0 [expr {max(28.0, [dict get [lindex $rgp end] x] + 9.0)}]
set load_pitch 5.0
set loads {}
set i 0
foreach side $load_sides {
    lappend loads [list $side [rsil load$i $size(load_w) $seg_load [expr {$load_x0 + $i * $load_pitch}] $y_res]]
    incr i
}
array set load_track {p {b1 t1} n {b2 t2}}
set jump_w 1.2
foreach side {p n} {
    set parts {}
    foreach entry $loads { if {[lindex $entry 0] eq $side} { lappend parts [lindex $entry 1] } }
    lassign $load_track($side) bottom_track top_track
    jumper [lindex $parts 0] [lindex $parts 1] bottom [set y_$bottom_track] $jump_w
    jumper [lindex $parts 1] [lindex $parts 2] top [set y_$top_track] $jump_w
    set first($side) [lindex $parts 0]
    set last($side) [lindex $parts 2]
}

set rbias [chain rbias $size(bias_w) $size(bias_l) [expr {[dict get $last(n) x] + 7.0}] $narrow_pitch]
if {[dict get [lindex $rbias end] x] + 2.0 * $narrow_pitch > [dict get [lindex $rgn end] x]} {
    error "the bias resistor reaches the gate_n resistor; the pair is too narrow for the resistor row"
}

# vdd rail over the load tops, down to the feed source
set vdd_w 3.0
wide vdd metal3 $vdd_w 1.8 0.6
wide vdd metal4 2.4 1.8 0.6
hwire metal3 [expr {$load_x0 - 1.0}] [expr {$vdd_x + 1.2}] $y_t3 $vdd_w
foreach side {p n} { res_to_track $first($side) top $y_t3 $vdd_w 1.2 }
vwire metal4 $vdd_x [expr {$y_bus_low + 0.2}] [expr {$y_t3 + $vdd_w / 2.0}] 2.4
spot 3 4 $vdd_x $y_t3 1.2
port_label vdd metal3 [expr {$load_x0 - 1.0}] [expr {$y_t3 - 1.0}] [expr {$load_x0 + 2.0}] [expr {$y_t3 + 1.0}]

# Chain ends onto the output buses
foreach side {p n} {
    set res $last($side)
    set x [dict get $res x]
    res_to_track $res bottom $y_b2 $jump_w 1.2
    spot 3 4 $x $y_b2 0.6
    if {abs($x - $x_centre) < 5.0} {
        error "load end at x = $x lands on the crossing of the output tracks"
    }
    set bus_y [out_level $load_end($side) $x]
    vwire metal4 $x [expr {$bus_y}] [expr {$y_b2 + 0.6}] 1.2
    stack 3 4 [expr {$x - 0.6}] [expr {$bus_y + 0.15}] [expr {$x + 0.6}] [expr {$bus_y + $out_w - 0.15}]
}

# vreplica: top track over the gate resistors, down to the replica
hwire metal3 [dict get [lindex $rgp 0] x] $vrep_x $y_t4 $narrow
res_to_track [lindex $rgp 0] top $y_t4 $narrow
res_to_track [lindex $rgn 0] top $y_t4 $narrow
vwire metal4 $vrep_x [expr {$y_vrep + 0.2}] [expr {$y_t4 + 0.3}] $narrow
spot 3 4 $vrep_x $y_t4

# gate_p and gate_n: up to their resistors, down to the LO capacitors
foreach {chain gx} [list $rgp $gp_x $rgn $gn_x] {
    res_to_track [lindex $chain end] bottom $y_b3 $narrow
    hwire metal3 [dict get [lindex $chain end] x] $gx $y_b3 $narrow
    spot 3 4 $gx $y_b3
}

# vgm and rfb ends of the bias resistor
set vgm_res [lindex $rbias 0]
lassign [dict get $vgm_res top] p1 p2
rect metal2 [expr {[dict get $vgm_res x] - 0.18}] $p1 [expr {[dict get $vgm_res x] + 0.18}] [expr {$p2 + 1.0}]
port_label vgm metal2 [expr {[dict get $vgm_res x] - 0.18}] $p2 [expr {[dict get $vgm_res x] + 0.18}] [expr {$p2 + 1.0}]
res_to_track [lindex $rbias end] bottom $y_b2 $narrow

# Capacitors below the lower row: degeneration, then the two LO couplings
set y_cap_top -3.0
set degen_half [mim_half $size(degen_c)]
set degen [mim cdegen $size(degen_c) [expr {0.5 + $degen_half}] [expr {$y_cap_top - $degen_half}]]
# LO capacitors about the pair's centre. They keep 10 um from the degeneration capacitor,
# because at 2 um its plate coupled lo_p into the gate and gave 0.5 mV of IF offset.
set lo_half [mim_half $size(lo_c)]
set degen_right [expr {[dict get $degen cx] + [dict get $degen plate]}]
set lo_x0 [expr {max($x_centre - 1.0 - 2.0 * $lo_half, $degen_right + 10.0)}]
set lop [mim clop $size(lo_c) [expr {$lo_x0 + $lo_half}] [expr {$y_cap_top - $lo_half}]]
set lon [mim clon $size(lo_c) [expr {[dict get $lop cx] + 2.0 * $lo_half + 2.0}] [expr {$y_cap_top - $lo_half}]]

# Degeneration capacitor: top plate to the gate, bottom plate to src
set pad_y1 [expr {$y_cap_top + 0.8}]
rect metal6 [expr {$gate_x - 1.45}] [expr {[dict get $degen cy] + [dict get $degen top] - 1.0}] [expr {$gate_x + 1.45}] [expr {$pad_y1 + 2.0}]
stack 4 6 [expr {$gate_x - 1.0}] $pad_y1 [expr {$gate_x + 1.0}] [expr {$pad_y1 + 2.0}]
vwire metal4 $gate_x $pad_y1 [expr {$y_bar + 0.45}] 0.6
port_label gate metal4 [expr {$gate_x - 0.3}] [expr {$y_bar - 3.0}] [expr {$gate_x + 0.3}] [expr {$y_bar - 1.0}]
set src_x [expr {$x_gm + 5.0}]
rect metal5 [expr {$src_x - 1.0}] [expr {$y_cap_top - 1.0}] [expr {$src_x + 1.0}] [expr {$y_bus_low + $src_w}]
stack 3 5 [expr {$src_x - 1.0}] [expr {$y_bus_low + 0.3}] [expr {$src_x + 1.0}] [expr {$y_bus_low + $src_w - 0.3}]

# LO capacitors: bottom plates to gate_p and gate_n through tabs of equal length, top plates
# are the LO pins
set y_low -1.5
set reach_p [list [expr {[dict get $lop cx] - $lo_half + 1.0 - $gp_x}] [expr {[dict get $lop cx] + $lo_half - 1.0 - $gp_x}]]
set reach_n [list [expr {$gn_x - [dict get $lon cx] - $lo_half + 1.0}] [expr {$gn_x - [dict get $lon cx] + $lo_half - 1.0}]]
set tab [expr {max(0.0, [lindex $reach_p 0], [lindex $reach_n 0])}]
if {$tab > min([lindex $reach_p 1], [lindex $reach_n 1]) || $gp_x + $tab > $gn_x - $tab - 2.0} {
    error "no equal tabs reach both LO capacitors from the gate pins"
}
foreach {gx riser net} [list $gp_x [expr {$gp_x + $tab}] gate_p $gn_x [expr {$gn_x - $tab}] gate_n] {
    rect metal5 [expr {$riser - 0.6}] [expr {$y_cap_top - 1.0}] [expr {$riser + 0.6}] [expr {$y_low + 0.3}]
    spot 3 5 $riser $y_low
    hwire metal3 $gx $riser $y_low $narrow
    spot 3 4 $gx $y_low
    set mid [expr {($gx + $riser) / 2.0}]
    port_label $net metal3 [expr {$mid - 1.0}] [expr {$y_low - 0.3}] [expr {$mid + 1.0}] [expr {$y_low + 0.3}]
    vwire metal4 $gx $y_low $y_b3 $narrow
}
foreach {cap net} [list $lop lo_p $lon lo_n] {
    set cx [dict get $cap cx]; set cy [dict get $cap cy]
    port_label $net metal6 [expr {$cx - 2.0}] [expr {$cy - 2.0}] [expr {$cx + 2.0}] [expr {$cy + 2.0}]
}

# DC block: units of equal size in parallel, in columns as tall as the rows beside them
set units [expr {$size(block_columns) * $size(block_rows)}]
set unit [snap [expr {sqrt(double($size(block_c)) ** 2 / $units)}]]
set unit_plate [expr {$unit + 1.2}]
set block_x0 [expr {$vdd_x + 6.0}]
set block_y0 [expr {$y_cap_top - 2.0 * max($degen_half, $lo_half)}]
for {set i 0} {$i < $size(block_columns)} {incr i} {
    for {set j 0} {$j < $size(block_rows)} {incr j} {
        set cx [expr {$block_x0 + ($i + 0.5) * $unit_plate}]
        set cy [expr {$block_y0 + ($j + 0.5) * $unit_plate}]
        mim cblock${i}_$j $unit $cx $cy
    }
}

# One TopMetal1 sheet joins the top plates, so no narrow gaps are left between units
set block_x1 [expr {$block_x0 + $size(block_columns) * $unit_plate}]
set block_y1 [expr {$block_y0 + $size(block_rows) * $unit_plate}]
rect metal6 [expr {$block_x0 + 0.8}] [expr {$block_y0 + 0.8}] [expr {$block_x1 - 0.8}] [expr {$block_y1 - 0.8}]
port_label rf metal6 [expr {$block_x0 + 0.5 * $unit_plate - 2.0}] [expr {$block_y0 + 0.5 * $unit_plate - 2.0}] \
    [expr {$block_x0 + 0.5 * $unit_plate + 2.0}] [expr {$block_y0 + 0.5 * $unit_plate + 2.0}]
set rfb_x [expr {$block_x0 - 1.5}]
hwire metal3 [dict get [lindex $rbias end] x] $rfb_x $y_b2 $narrow
rect metal5 [expr {$rfb_x - 0.6}] [expr {$y_b2 - 0.6}] $block_x0 [expr {$y_b2 + 0.6}]
spot 3 5 $rfb_x $y_b2 0.6
port_label rfb metal3 [expr {$rfb_x - 4.0}] [expr {$y_b2 - 0.3}] [expr {$rfb_x - 2.0}] [expr {$y_b2 + 0.3}]

finish core
