# Drawn IF buffer of Greenband Downmixer for Magic with the IHP SG13G2 kit.
# Run by make: magic -dnull -noconsole -rcfile <kit magicrc> layout/buffer.tcl

# Sizes, from cells/buffer.sch
set size(follower_w) 120    ;# output near 0.38 V at 0.4 mA
set size(follower_l) 0.5    ;# low Vth of a long channel, for headroom
set size(follower_ng) 24   ;# 5 um fingers
set size(sink_w) 40         ;# 0.4 mA, ten times the vbn diode
set size(sink_l) 1          ;# the vbn diode's length
set size(sink_ng) 20        ;# 2 um fingers, as the vbn diode's
set size(pole_w) 0.5        ;# R2 1.2 kOhm with its segment ends, the follower's gate is its pole
set size(pole_l) 75
set size(pole_segments) 7   ;# odd, so that in and gate leave at opposite ends
set size(out_c) 28          ;# C3 1.2 pF, peaks the follower's inductive output near the band edge

# Current per um of width assumed for Metal1 to Metal4 wires, with margin
set metal_ma_per_um 1.0

# Current of one follower, and the Metal2 width of its strips outside the device
set follower_ma 0.4
set strip_w 0.3

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Helpers
source layout/draw.tcl

# MOS instance by its origin: the generator places the bounding box at the box corner,
# so the corner is worked out from the finger pitch and the contact on one side.
proc mos {name type w_finger l nf ox oy gate_side} {
    global ndiff
    set pitch [expr {$l + 0.38}]
    set half_x [expr {($nf * $pitch + 0.3) / 2.0}]
    set below [expr {$w_finger / 2.0 + 0.275}]
    box values [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $below}]] \
        [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $below}]]
    set topc [expr {$gate_side eq "top"}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w_finger l $l nf $nf guard 0 \
        conn_gates 1 topc $topc botc [expr {1 - $topc}] viagate 0
    set shift [expr {$gate_side eq "top" ? -0.095 : 0.095}]
    set bottom [expr {$oy - $w_finger / 2.0 + $shift}]
    lappend ndiff [list $name [expr {$ox - $nf * $pitch / 2.0 - 0.15}] $bottom \
        [expr {$ox + $nf * $pitch / 2.0 + 0.15}] [expr {$bottom + $w_finger}]]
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

# Source and drain strips of one parity run on Metal2 to a bus, with a via where they cross it.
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

# rsil segment centred at x with its lower end at y0; returns the Metal2 pads of both ends.
# The generator puts the body's corner, not the resistor block's, at the box.
proc rsil_body {name w l x y0} {
    set cy [expr {$y0 + $l / 2.0 + 0.53}]
    box values [snap [expr {$x - $w/2.0}]] [snap [expr {$y0 + 0.18}]] [snap [expr {$x - $w/2.0}]] [snap [expr {$y0 + 0.18}]]
    magic::gencell sg13g2::rsil $name w $w l $l bar 0 guard 0
    set half [expr {$w / 2.0 - 0.07}]
    return [dict create x $x half $half \
        top [list [expr {$cy + $l/2.0 + 0.055}] [expr {$cy + $l/2.0 + 0.345}]] \
        bottom [list [expr {$cy - $l/2.0 - 0.345}] [expr {$cy - $l/2.0 - 0.055}]]]
}

# cap_cmim square of side c centred at (cx, cy), at most the generator's 30 um
proc mim_half {c} { return [expr {([snap $c] + 1.2) / 2.0}] }
proc mim {name c cx cy} {
    set half [mim_half $c]
    box values [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]] \
        [snap [expr {$cx - $half}]] [snap [expr {$cy - $half}]]
    magic::gencell sg13g2::cap_cmim $name w [snap $c] l [snap $c]
    return [dict create cx $cx cy $cy plate $half top [expr {$half - 0.8}]]
}

load buffer -silent
box values 0 0 0 0

# Derived sizes
set follower_wf [expr {double($size(follower_w)) / $size(follower_ng)}]
set sink_wf [expr {double($size(sink_w)) / $size(sink_ng)}]
if {$size(follower_ng) % 2 || $size(sink_ng) % 2 || $size(pole_segments) % 2 == 0} {
    error "mirrored halves need even finger counts and an odd number of R2 segments"
}
set pole_seg [snap [expr {double($size(pole_l)) / $size(pole_segments)}]]

# The p half lies at x < 0 and the n half is its mirror image about x = 0, so every
# coordinate below is a distance u from the centre line, turned into x by the side's sign.
array set sign {p -1 n 1}

# Columns, as distances from the centre line
set u_device 2.0
set u_chain 3.0
set chain_pitch 3.0
set sink_width [expr {$size(sink_ng) * ($size(sink_l) + 0.38) + 0.3}]
set follower_width [expr {$size(follower_ng) * ($size(follower_l) + 0.38) + 0.3}]
set u_out_tie [expr {$u_device + $sink_width + 1.1}]
set u_riser [expr {$u_out_tie + 2.0}]
set u_edge [expr {$u_riser + 2.5}]
set out_half [mim_half $size(out_c)]
set u_out_cap [expr {$u_out_tie + 0.3 - $out_half}]

# Rows, upwards from the input edge
set y_chain 0.5
set y_chain_top [expr {$y_chain + $pole_seg + 0.875}]
set y_follower [expr {$y_chain_top + 1.6}]
set y_land [expr {$y_follower - 0.9}]
set y_tie_low [expr {$y_follower + $follower_wf + 1.0}]
set vdd_w 2.0
set y_vdd [expr {$y_tie_low + 1.0 + 0.6}]
set if_w 2.0
set y_if [expr {$y_vdd + $vdd_w + 0.6}]
set y_if_mid [expr {$y_if + $if_w / 2.0}]
set y_sink [expr {$y_if + $if_w + 1.2}]
set y_tie_high [expr {$y_sink + $sink_wf + 1.0}]
set y_out_cap [expr {$y_tie_high + 1.0 + 1.0 + $out_half}]
set y_top [expr {$y_out_cap + $out_half + 1.0}]

# Substrate ties across the whole cell, joined at both edges: vss
ptap -$u_edge $y_tie_low $u_edge [expr {$y_tie_low + 1.0}]
ptap -$u_edge $y_tie_high $u_edge [expr {$y_tie_high + 1.0}]
foreach side {p n} {
    set x [expr {$sign($side) * ($u_edge - 0.5)}]
    vwire metal1 $x $y_tie_low [expr {$y_tie_high + 1.0}] 1.0
}
port_label vss metal1 -$u_edge $y_tie_high [expr {-$u_edge + 3.0}] [expr {$y_tie_high + 1.0}]
wide vss metal1 1.0 [expr {2.0 * $follower_ma}] 0.6

# vdd: one bus across the cell over the followers
hwire metal3 -$u_edge $u_edge [expr {$y_vdd + $vdd_w / 2.0}] $vdd_w
port_label vdd metal3 -$u_edge $y_vdd [expr {-$u_edge + 3.0}] [expr {$y_vdd + $vdd_w}]
wide vdd metal3 $vdd_w [expr {2.0 * $follower_ma}] 0.6

# Followers and sinks, gate bars below
set sink_oy [expr {$y_sink + $sink_wf / 2.0 - 0.095}]
set follower_oy [expr {$y_follower + $follower_wf / 2.0 - 0.095}]
foreach side {p n} {
    set s $sign($side)
    set sink($side) [mos sink_$side nmos $sink_wf $size(sink_l) $size(sink_ng) \
        [expr {$s * ($u_device + $sink_width / 2.0)}] $sink_oy bottom]
    set follower($side) [mos follower_$side nmos $follower_wf $size(follower_l) $size(follower_ng) \
        [expr {$s * ($u_device + $follower_width / 2.0)}] $follower_oy bottom]
}

# vbn: the sinks' gate bars joined across the centre line, then down it to the input edge
lassign [bar $sink(p)] vbn_low vbn_high
rect metal1 [expr {-$u_device - 0.3}] [expr {$vbn_low - 0.3}] [expr {$u_device + 0.3}] $vbn_high
spot 1 2 0 [expr {$vbn_low - 0.1}] 0.25
vwire metal2 0 0 [expr {$vbn_low - 0.1}] 0.4
port_label vbn metal2 -0.2 0 0.2 0.6

foreach side {p n} {
    set s $sign($side)

    # if: follower sources up and sink drains down to one bus, then out to the output edge
    set x_riser [expr {$s * $u_riser}]
    hwire metal3 [expr {$s * $u_device}] [expr {$s * ($u_riser + 0.5)}] $y_if_mid $if_w
    strips_to $follower($side) 0 [expr {$y_vdd + $vdd_w}] $y_vdd [expr {$y_vdd + $vdd_w}] via2 $strip_w
    strips_to $follower($side) 1 [expr {$y_if_mid - 0.3}] $y_if [expr {$y_if_mid - 0.3}] via2 $strip_w
    strips_to $sink($side) 1 [expr {$y_if_mid + 0.3}] [expr {$y_if_mid + 0.3}] [expr {$y_if + $if_w}] via2 0.5
    strips_to $sink($side) 0 [expr {$y_tie_high + 1.0}] $y_tie_high [expr {$y_tie_high + 1.0}] via1 0.5
    stack 3 4 [expr {$x_riser - 0.5}] $y_if [expr {$x_riser + 0.5}] [expr {$y_if + $if_w}]
    vwire metal4 $x_riser $y_if $y_top 1.0
    port_label if_$side metal4 [expr {$x_riser - 0.5}] [expr {$y_top - 1.0}] [expr {$x_riser + 0.5}] $y_top

    # Output capacitor: top plate to the riser, bottom plate down to the upper tie
    set cap [mim cout_$side $size(out_c) [expr {$s * $u_out_cap}] $y_out_cap]
    stack 4 6 [expr {$x_riser - 1.0}] [expr {$y_out_cap - 1.0}] [expr {$x_riser + 1.0}] [expr {$y_out_cap + 1.0}]
    rect metal6 [expr {$s * ($u_out_cap + [dict get $cap top] - 1.0)}] [expr {$y_out_cap - 1.45}] $x_riser [expr {$y_out_cap + 1.45}]
    set x_tie [expr {$s * $u_out_tie}]
    spot 1 5 $x_tie [expr {$y_tie_high + 0.5}]
    vwire metal5 $x_tie [expr {$y_tie_high + 0.2}] [expr {$y_out_cap - $out_half + 1.0}] 0.6

    # R2: segments side by side from the centre outwards, joined alternately at the top
    # and the bottom, so that in enters at the input edge and gate leaves at the top
    set parts {}
    for {set i 0} {$i < $size(pole_segments)} {incr i} {
        lappend parts [rsil_body r2_${side}_$i $size(pole_w) $pole_seg [expr {$s * ($u_chain + $i * $chain_pitch)}] $y_chain]
    }
    for {set i 0} {$i < $size(pole_segments) - 1} {incr i} {
        set end [expr {$i % 2 ? "bottom" : "top"}]
        lassign [dict get [lindex $parts $i] $end] p1 p2
        hwire metal2 [dict get [lindex $parts $i] x] [dict get [lindex $parts $i+1] x] [expr {($p1 + $p2) / 2.0}] 0.29
    }
    set first [lindex $parts 0]
    lassign [dict get $first bottom] p1 p2
    vwire metal2 [dict get $first x] 0 $p2 0.36
    port_label in_$side metal2 [expr {[dict get $first x] - 0.18}] 0 [expr {[dict get $first x] + 0.18}] 0.6

    # gate: last segment up to the follower's gate bar
    set last [lindex $parts end]
    set x_last [dict get $last x]
    lassign [dict get $last top] p1 p2
    vwire metal2 $x_last $p1 [expr {$y_land + 0.25}] 0.36
    spot 1 2 $x_last $y_land 0.25
    lassign [bar $follower($side)] bar_low bar_high
    rect metal1 [expr {$x_last - 0.25}] [expr {$y_land - 0.25}] [expr {$x_last + 0.25}] $bar_high
}
wide if metal3 $if_w $follower_ma 0.6

finish buffer
