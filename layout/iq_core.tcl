# Drawn core of the Greenband Downmixer I/Q pair (gm_iq, four bleed_iq, two quads) for Magic
# with the IHP SG13G2 kit.
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/iq_core.tcl

# Sizes, from cells/gm_iq.sch, cells/bleed_iq.sch and cells/quad.sch
proc device {name w l ng} { global size; array set size [list ${name}_w $w ${name}_l $l ${name}_ng $ng] }
proc resistor {name w l} { global size; array set size [list ${name}_w $w ${name}_l $l] }
proc capacitor {name side} { global size; set size(${name}_c) $side }
device gm 24 0.13 12          ;# each half 1.76 mA in 2 um fingers, drawn as two units of 6 for I Q Q I
device bleed 40 0.5 40        ;# the vbp diode's 1 um finger, 0.9 mA into each X node
device switch 56 0.13 28      ;# narrowed for the X pole's phase budget, two halves of 14 on a diagonal
device feed 7.2 0.5 3         ;# about 135 uA from vbp for the gate feeds
device copy 22 0.13 11        ;# the switches' density at balance
device diode 108 1 27         ;# long channel, sets X near 0.35 V
set size(dummy_ng) 2          ;# dummies at every row end
resistor bias 0.5 143         ;# 2 kOhm gate feed from vgm
resistor gatebias 0.5 358     ;# 5 kOhm, with the LO capacitor a corner near the IF's 10 MHz edge
resistor load 2 126           ;# Rd 440 Ohm, the single-balanced load drop
capacitor block 63            ;# 6 pF DC block
capacitor degen 20.8          ;# 0.65 pF gate to source, sets the input's w_T
capacitor lo 44.7             ;# 3 pF LO coupling
capacitor pole 8.2            ;# 0.1 pF first IF pole across the outputs

# Current in mA of each supply strap, for its IR drop: a bleed's, and both loads of a quad
set bleed_ma 0.9
set load_ma 1.74

# Cross-quad of quad.sch's switches, each as two halves: row A beside the transconductor, row B
# beyond the output tracks, inner columns beside the centre line
array set cross_quad {
    A,p,inner M1  A,p,outer M2  A,n,inner M3  A,n,outer M4
    B,p,inner M2  B,p,outer M1  B,n,inner M4  B,n,outer M3
}

# Output track that each half's drains land on: row A's on t1, row B's on t2
array set drain_track {
    A,p,inner t1  A,p,outer t1  A,n,inner t1  A,n,outer t1
    B,p,inner t2  B,p,outer t2  B,n,inner t2  B,n,outer t2
}

# LO pin on each coupling capacitor's top plate, by channel and side
array set lo_pin {i,p lo_i_p  i,n lo_i_n  q,p lo_q_p  q,n lo_q_n}

# Current per um of width assumed for Metal1 to Metal4 wires, with margin
set metal_ma_per_um 1.0

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

source layout/draw.tcl

# The I channel is drawn above the centre line with sy = 1 and the Q channel below it with
# sy = -1, from the same procedures, so the two are mirror images. v is the distance from the
# centre line, positive away from it.
set sy 1
proc Y {v} { global sy; return [expr {$sy * $v}] }
proc R {layer x1 v1 x2 v2} { rect $layer $x1 [Y $v1] $x2 [Y $v2] }
proc HW {layer x1 x2 v w} { R $layer $x1 [expr {$v - $w/2.0}] $x2 [expr {$v + $w/2.0}] }
proc VW {layer x v1 v2 w} { R $layer [expr {$x - $w/2.0}] $v1 [expr {$x + $w/2.0}] $v2 }
proc ST {from to x1 v1 x2 v2} {
    set a [Y $v1]; set b [Y $v2]
    stack $from $to [expr {min($x1,$x2)}] [expr {min($a,$b)}] [expr {max($x1,$x2)}] [expr {max($a,$b)}]
}
proc SP {from to x v {half 0.3}} { spot $from $to $x [Y $v] $half }
proc LB {name layer x1 v1 x2 v2} { port_label $name $layer $x1 [Y $v1] $x2 [Y $v2] }
proc PT {x1 v1 x2 v2} {
    set a [Y $v1]; set b [Y $v2]
    ptap [expr {min($x1,$x2)}] [expr {min($a,$b)}] [expr {max($x1,$x2)}] [expr {max($a,$b)}]
}
proc NT {x1 v1 x2 v2} {
    set a [Y $v1]; set b [Y $v2]
    ntap [expr {min($x1,$x2)}] [expr {min($a,$b)}] [expr {max($x1,$x2)}] [expr {max($a,$b)}]
}

# MOS by the centre of its diffusion; gate is far, near (from the centre line) or both. Where
# drains is far or near, the drains leave on that side and the sources on the other, and each
# strip's Metal2 covers only its end on its own side, which keeps Metal2 of sources and drains
# from running side by side over the device.
proc dev {name type wf l nf ox v gate {drains ""}} {
    global sy ndiff
    set pitch [expr {$l + 0.38}]
    set oy [Y $v]
    if {$gate eq "both"} {
        set side both
    } elseif {($gate eq "far") == ($sy > 0)} {
        set side top
    } else {
        set side bottom
    }
    if {$type eq "nmos"} {
        set half_x [expr {($nf * $pitch + 0.3) / 2.0}]
        set margin [expr {$side eq "top" ? 0.18 : 0.37}]
    } else {
        set half_x [expr {($nf * $pitch + 0.92) / 2.0}]
        set margin [expr {$side eq "top" ? 0.31 : 0.37}]
    }
    box values [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $wf / 2.0 - $margin}]] \
        [snap [expr {$ox - $half_x}]] [snap [expr {$oy - $wf / 2.0 - $margin}]]
    set viadrn 100
    set viasrc 100
    if {$drains ne ""} {
        # the sign anchors the via at the north (+) or south (-) end, so it stays a string
        if {($drains eq "far") == ($sy > 0)} {
            set viadrn +20
            set viasrc -20
        } else {
            set viadrn -20
            set viasrc +20
        }
    }
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf guard 0 conn_gates 1 \
        topc [expr {$side ne "bottom"}] botc [expr {$side ne "top"}] viagate 0 \
        viasrc $viasrc viadrn $viadrn
    if {$type eq "nmos"} {
        lappend ndiff [list $name [expr {$ox - $nf * $pitch / 2.0 - 0.15}] [expr {$oy - $wf / 2.0}] \
            [expr {$ox + $nf * $pitch / 2.0 + 0.15}] [expr {$oy + $wf / 2.0}]]
    }
    return [dict create ox $ox v $v w $wf pitch $pitch nf $nf \
        left [expr {$ox - $half_x}] right [expr {$ox + $half_x}] \
        near [expr {$v - $wf / 2.0}] far [expr {$v + $wf / 2.0}]]
}

# Gate bar (Metal1) of a device on its far or near side, as v range
proc bar {d side} {
    if {$side eq "far"} {
        return [list [expr {[dict get $d far] + 0.14}] [expr {[dict get $d far] + 0.30}]]
    }
    return [list [expr {[dict get $d near] - 0.30}] [expr {[dict get $d near] - 0.14}]]
}

# Strips of one parity on Metal2 to v_end, with via2 from via_a to via_b
proc strips {d parity v_end via_a via_b} {
    set nf [dict get $d nf]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip_x $d $k]
        if {$v_end > [dict get $d v]} {
            R metal2 [expr {$x - 0.14}] [expr {[dict get $d far] - 0.5}] [expr {$x + 0.14}] $v_end
        } else {
            R metal2 [expr {$x - 0.14}] $v_end [expr {$x + 0.14}] [expr {[dict get $d near] + 0.5}]
        }
        R via2 [expr {$x - 0.14}] $via_a [expr {$x + 0.14}] $via_b
    }
}

# Metal1 from the strips of one parity over the whole device to a bar or a tie at v
proc strap_m1 {d parity v} {
    for {set k $parity} {$k <= [dict get $d nf]} {incr k 2} {
        set x [strip_x $d $k]
        if {$v > [dict get $d v]} {
            R metal1 [expr {$x - 0.15}] [expr {[dict get $d far] - 0.2}] [expr {$x + 0.15}] $v
        } else {
            R metal1 [expr {$x - 0.15}] $v [expr {$x + 0.15}] [expr {[dict get $d near] + 0.2}]
        }
    }
}

# Every terminal of a dummy on Metal1, out to v
proc dummy_tie {d side v} {
    lassign [bar $d $side] b1 b2
    set x1 [expr {[strip_x $d 0] - 0.15}]
    set x2 [expr {[strip_x $d [dict get $d nf]] + 0.15}]
    if {$side eq "far"} {
        R metal1 $x1 [expr {[dict get $d far] - 0.2}] $x2 $b2
        R metal1 $x1 $b1 $x2 $v
    } else {
        R metal1 $x1 $b1 $x2 [expr {[dict get $d near] + 0.2}]
        R metal1 $x1 $v $x2 $b2
    }
}

# Metal2 from a resistor end to a Metal3 track, with via2 on the track
proc res_to_track {res end v track_w {width 0}} {
    set x [dict get $res x]
    set half [expr {$width > 0 ? $width / 2.0 : [dict get $res half]}]
    lassign [dict get $res $end] p1 p2
    rect metal2 [expr {$x - $half}] $p1 [expr {$x + $half}] [Y $v]
    R metal2 [expr {$x - $half}] [expr {$v - $track_w / 2.0}] [expr {$x + $half}] [expr {$v + $track_w / 2.0}]
    R via2 [expr {$x - $half}] [expr {$v - $track_w / 2.0}] [expr {$x + $half}] [expr {$v + $track_w / 2.0}]
}

# rsil segment whose end nearer the centre line is at v0; its top and bottom pads become
# near and far pads in absolute y
proc segment {name w l x v0} {
    global sy
    if {$sy > 0} {
        set res [rsil $name $w $l $x $v0]
        dict set res nearpad [dict get $res bottom]
        dict set res farpad [dict get $res top]
    } else {
        set res [rsil $name $w $l $x [expr {-$v0 - $l - 1.06}]]
        dict set res nearpad [dict get $res top]
        dict set res farpad [dict get $res bottom]
    }
    return $res
}

# Resistor of n segments in series, joined alternately on the near and far tracks; its
# first end is far, its last near
proc chain {name w l x0 pitch v0 near_v far_v track_w} {
    set n [expr {int(ceil($l / 42.0))}]
    if {$n % 2 == 0} { incr n }
    set length [snap [expr {double($l) / $n}]]
    set parts {}
    for {set i 0} {$i < $n} {incr i} {
        lappend parts [segment $name$i $w $length [expr {$x0 + $i * $pitch}] $v0]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i % 2 == 0} {
            jumper [lindex $parts $i] [lindex $parts $i+1] nearpad $near_v $track_w
        } else {
            jumper [lindex $parts $i] [lindex $parts $i+1] farpad $far_v $track_w
        }
    }
    return $parts
}
proc jumper {a b end v width} {
    res_to_track $a $end $v $width
    res_to_track $b $end $v $width
    HW metal3 [dict get $a x] [dict get $b x] $v $width
}

# cap_cmim of side c centred at (cx, v), by the shared procedure
proc mim_at {name c cx v} {
    return [dict replace [mim $name $c $cx [Y $v]] v $v]
}

proc strap {name current segments} {
    lassign [strap_drop $current $segments] squares ohms drop
    set parts {}
    dict for {layer n} $squares { lappend parts [format "%.1f squares of %s" $n $layer] }
    puts [format "strap %s: %s, %.3f ohm, %.3f mV at %.2f mA" $name [join $parts ", "] $ohms $drop $current]
    return $drop
}

load iq_core -silent
box values 0 0 0 0

# Derived sizes
set gm_units 2
set gm_nf [expr {$size(gm_ng) / $gm_units}]
set gm_wf [expr {double($size(gm_w)) / $size(gm_ng)}]
set sw_wf [expr {double($size(switch_w)) / $size(switch_ng)}]
set bleed_wf [expr {double($size(bleed_w)) / $size(bleed_ng)}]
set copy_wf [expr {double($size(copy_w)) / $size(copy_ng)}]
set diode_wf [expr {double($size(diode_w)) / $size(diode_ng)}]
set feed_wf [expr {double($size(feed_w)) / $size(feed_ng)}]
if {$size(gm_ng) % (2 * $gm_units) || $size(switch_ng) % 2 || $size(bleed_ng) % 2} {
    error "transconductor halves, switches and bleeds need even finger counts"
}
proc mos_width {type l nf} {
    return [expr {$nf * ($l + 0.38) + ($type eq "nmos" ? 0.3 : 0.92)}]
}

# Levels, as distance from the centre line
set v_src 2.7
set v_x 4.55
set x_w 1.5
set x2_w 1.0
set v_row_a 7.0
set v_ga1 8.75
set v_ga2 9.35
set v_t1 10.75
set out_w 1.5
set v_tie 11.8
set v_t2 12.85
set v_gb2 14.25
set v_gb1 14.85
set v_row_b 16.6
set v_x2 19.15
set v_out 22.25
set v_rep [expr {$v_out + 6.15}]
set v_xcopy [expr {$v_rep + 4.7}]
set v_vrep [expr {$v_rep + 6.3}]
set v_vbp [expr {$v_rep + 8.2}]
set v_res [expr {$v_rep + 13.0}]
set v_b3 [expr {$v_res - 4.9}]
set v_b2 [expr {$v_res - 3.4}]
set v_b1 [expr {$v_res - 1.6}]

# Columns, as distance from the centre line x = 0
set u_gap 3.0
set half_nf [expr {$size(switch_ng) / 2}]
set half_width [mos_width nmos $size(switch_l) $half_nf]
set dummy_width [mos_width nmos $size(switch_l) $size(dummy_ng)]
set u_cross [expr {$u_gap + $half_width + 2.5}]
set u_outer [expr {$u_cross + 2.5}]
set u_sw_out [expr {$u_outer + $half_width}]
set u_dummy [expr {$u_sw_out + 1.0 + $dummy_width / 2.0}]
set u_riser [expr {$u_sw_out + 1.0 + $dummy_width + 1.5}]
set u_bleed [expr {$u_riser + 2.5}]
set bleed_width [mos_width pmos $size(bleed_l) $size(bleed_ng)]
set u_bleed_out [expr {$u_bleed + $bleed_width}]
# replica stack beside the pole capacitor: copy, long diode, feed, then its vdd and vreplica
set u0 14.5
set replica_end [expr {$u0 + [mos_width nmos $size(copy_l) $size(copy_ng)] + 2.0 \
    + [mos_width nmos $size(diode_l) $size(diode_ng)] + 3.0 + [mos_width pmos $size(feed_l) $size(feed_ng)] + 4.0}]
set u_vbp [expr {max($u_bleed_out, $replica_end) + 2.0}]
set u_src [expr {$u_vbp + 1.2}]
set u_gmgate [expr {$u_src + 1.2}]
set u_block [expr {$u_gmgate + 1.8}]

# Transconductor rows, one a side about x = 0: D I Q Q I D, common gate and source
set gm_pitch [expr {$size(gm_l) + 0.38}]
set gm_unit_width [mos_width nmos $size(gm_l) $gm_nf]
set gm_dummy_width [mos_width nmos $size(gm_l) $size(dummy_ng)]
foreach {side sx} {p -1 n 1} {
    set sy 1
    set u $u_gap
    set k 0
    foreach {role nf width} [list dummy $size(dummy_ng) $gm_dummy_width I $gm_nf $gm_unit_width \
            Q $gm_nf $gm_unit_width Q $gm_nf $gm_unit_width I $gm_nf $gm_unit_width \
            dummy $size(dummy_ng) $gm_dummy_width] {
        set drains [dict get {dummy "" I far Q near} $role]
        set d [dev gm${side}_$k nmos $gm_wf $size(gm_l) $nf [expr {$sx * ($u + $width / 2.0)}] 0 both $drains]
        lappend gm_row($side) [list $role $d]
        set u [expr {$u + $width + 1.0}]
        incr k
    }
    set gm_end($side) [expr {$u - 1.0}]
}

foreach {side sx} {p -1 n 1} {
    set units $gm_row($side)
    # common gate: both bars of the four units joined, and the two bars joined beyond the units
    set first [lindex $units 1 1]
    set last [lindex $units 4 1]
    set u_join [expr {$sx * ($gm_end($side) - $gm_dummy_width - 0.5)}]
    set xa [expr {min([strip_x $first 0] - 0.15, [strip_x $last $gm_nf] - 0.15, $u_join - 0.2)}]
    set xb [expr {max([strip_x $first 0] + 0.15, [strip_x $last $gm_nf] + 0.15, $u_join + 0.2)}]
    set sy 1
    foreach bar_side {far near} {
        lassign [bar $first $bar_side] b1 b2
        R metal1 $xa $b1 $xb $b2
        set sy -1
        R metal1 $xa $b1 $xb $b2
        set sy 1
    }
    lassign [bar $first far] b1 b2
    rect metal1 [expr {$u_join - 0.2}] [expr {-$b2}] [expr {$u_join + 0.2}] $b2
    set gate_join($side) $u_join
    # each unit's sources and drains on the side of its channel
    foreach entry $units {
        lassign $entry role d
        if {$role eq "dummy"} {
            set sy 1
            dummy_tie $d far [expr {[dict get $d far] + 0.3}]
            set sy -1
            dummy_tie $d far [expr {[dict get $d far] + 0.3}]
            continue
        }
        set sy [expr {$role eq "I" ? 1 : -1}]
        strips $d 1 [expr {$v_x - 0.25}] [expr {$v_x - 0.65}] [expr {$v_x - 0.35}]
        set sy [expr {-$sy}]
        strips $d 0 [expr {$v_src + 0.5}] [expr {$v_src - 0.4}] [expr {$v_src + 0.4}]
    }
    # ties beside the dummies at both row ends
    set sy 1
    foreach entry [list [lindex $units 0] [lindex $units end]] {
        set d [lindex $entry 1]
        set outer [expr {[dict get $d ox] + $sx * ([dict get $d right] - [dict get $d left]) / 2.0 + $sx * 0.3}]
        set inner [expr {$outer + $sx * 1.2}]
        if {[lindex $units 0] eq $entry} {
            set outer [expr {[dict get $d ox] - $sx * ([dict get $d right] - [dict get $d left]) / 2.0 - $sx * 0.3}]
            set inner [expr {$outer - $sx * 1.2}]
        }
        PT $outer -1.1 $inner 1.1
        R metal1 [dict get $d ox] -0.5 $inner 0.5
    }
}
# The two inner ties meet on the centre line
rect metal1 [expr {-$u_gap + 0.3}] -0.5 [expr {$u_gap - 0.3}] 0.5
port_label vss metal1 -1.0 -0.5 1.0 0.5

# Per side: source tracks joined beyond the row, out to the degeneration capacitor; gate out on
# Metal4 along the centre line
foreach {side sx} {p -1 n 1} {
    set sy 1
    # sources leave each unit on the side away from its drains: the Q units' on a track over
    # them alone, each I unit's on a track under it alone, so no drain crosses a source track.
    # The tracks join in the gaps beside the Q units.
    set u_end [expr {$sx * ($gm_end($side) + 1.9)}]
    lassign $gm_row($side) dummy_in i1 q2 q3 i4
    set span {}
    foreach entry [list $i1 $q2 $q3 $i4] {
        set d [lindex $entry 1]
        lappend span [list [expr {min([strip_x $d 0], [strip_x $d $gm_nf]) - 0.15}] \
            [expr {max([strip_x $d 0], [strip_x $d $gm_nf]) + 0.15}]]
    }
    lassign $span s1 s2 s3 s4
    set q_x1 [expr {min([lindex $s2 0], [lindex $s3 0])}]
    set q_x2 [expr {max([lindex $s2 1], [lindex $s3 1])}]
    set sy 1
    HW metal3 [expr {$q_x1 - 0.5}] [expr {$q_x2 + 0.5}] $v_src 1.0
    set sy -1
    HW metal3 [expr {[lindex $s1 0] - 0.5}] [expr {[lindex $s1 1] + 0.5}] $v_src 1.0
    if {$sx > 0} {
        HW metal3 [expr {[lindex $s4 0] - 0.5}] $u_end $v_src 1.0
    } else {
        HW metal3 $u_end [expr {[lindex $s4 1] + 0.5}] $v_src 1.0
    }
    set sy 1
    foreach {a b} [list $s1 $s2 $s3 $s4] {
        set gap_x [expr {$sx > 0 ? ([lindex $a 1] + [lindex $b 0]) / 2.0 : ([lindex $a 0] + [lindex $b 1]) / 2.0}]
        vwire metal3 $gap_x [expr {-$v_src - 0.5}] [expr {$v_src + 0.5}] 0.6
    }
    rect metal3 [expr {$u_end - 0.5}] [expr {-$v_src - 0.5}] [expr {$u_end + 0.5}] 0.5
    hwire metal3 $u_end [expr {$sx * $u_src}] 0 1.0
    set src_x [expr {$sx * $u_src}]
    spot 1 4 $gate_join($side) 0 0.25
    hwire metal4 $gate_join($side) [expr {$sx * $u_gmgate}] 0 0.6
    set gate_x [expr {$sx * $u_gmgate}]
    vwire metal4 $gate_x -0.3 50.0 0.6
    port_label src_$side metal3 [expr {$src_x - 0.5}] 20.0 [expr {$src_x + 0.5}] 22.0
    port_label gate_$side metal4 [expr {$gate_x - 0.3}] 20.0 [expr {$gate_x + 0.3}] 22.0
    set gm_src_x($side) $src_x
    set gm_gate_x($side) $gate_x
}

set straps {}
set drops {}

# One channel: its quad, its two bleeds, loads, gate feeds, replica and capacitors
proc channel {ch} {
    global sy size u_gap sw_wf half_nf half_width u_outer u_cross dummy_width u_sw_out u_dummy \
        u_riser u_bleed bleed_width bleed_wf u_bleed_out u_vbp u0 v_src v_x x_w v_row_a v_t1 v_t2 \
        out_w v_tie v_ga1 v_ga2 v_gb1 v_gb2 v_row_b v_x2 v_out v_rep v_xcopy v_vrep v_vbp v_res \
        v_b1 v_b2 v_b3 copy_wf diode_wf feed_wf bleed_ma load_ma drops x2_w lo_pin

    # Cross-quad of switch halves: each switch's two halves on a diagonal, and the four halves
    # into each output about the quad's centre (the table at the top names them)
    global cross_quad drain_track
    array set sw_gate {M1 gate_p M2 gate_n M3 gate_n M4 gate_p}
    array set sw_out {M1 out_p M2 out_n M3 out_p M4 out_n}
    # gate lines: row A's next to its bars carries gate_p, row B's gate_n
    array set line_v [list A,gate_p $v_ga1 A,gate_n $v_ga2 B,gate_n $v_gb1 B,gate_p $v_gb2]
    foreach {side sx} {p -1 n 1} {
        foreach {row v gate} [list A $v_row_a far B $v_row_b near] {
            foreach column {inner outer} {
                set u [expr {$column eq "inner" ? $u_gap + $half_width / 2.0 : $u_outer + $half_width / 2.0}]
                set name $cross_quad($row,$side,$column)
                set d [dev sw${ch}${row}${side}$column nmos $sw_wf $size(switch_l) $half_nf [expr {$sx * $u}] $v $gate \
                    [expr {$row eq "A" ? "far" : "near"}]]
                # sources to the X track on the side away from the output tracks
                if {$row eq "A"} {
                    strips $d 0 [expr {$v_x + 0.05}] [expr {$v_x + 0.25}] [expr {$v_x + 0.65}]
                } else {
                    strips $d 0 [expr {$v_x2 + $x2_w / 2.0}] [expr {$v_x2 - 0.3}] [expr {$v_x2 + 0.3}]
                }
                # drains to the output track that the table gives
                set tv [expr {$drain_track($row,$side,$column) eq "t1" ? $v_t1 : $v_t2}]
                set t1 [expr {$tv - $out_w / 2.0}]
                set t2 [expr {$tv + $out_w / 2.0}]
                if {$row eq "A"} {
                    strips $d 1 $t2 [expr {$t1 + 0.1}] [expr {$t2 - 0.1}]
                } else {
                    strips $d 1 $t1 [expr {$t1 + 0.1}] [expr {$t2 - 0.1}]
                }
                # gate: a tab on the side facing the outputs' crossing, straight to the line
                # next to the bar or over it on Metal2 to the farther one
                lassign [bar $d $gate] b1 b2
                set edge [expr {$column eq "inner" ? [strip_x $d [expr {$sx > 0 ? $half_nf : 0}]] : [strip_x $d [expr {$sx > 0 ? 0 : $half_nf}]]}]
                set toward [expr {$column eq "inner" ? $sx : -$sx}]
                set tab [expr {$edge + $toward * 0.75}]
                R metal1 $edge $b1 [expr {$tab + $toward * 0.15}] $b2
                set net $sw_gate($name)
                set lv $line_v($row,$net)
                set near_line [expr {($row eq "A" && $net eq "gate_p") || ($row eq "B" && $net eq "gate_n")}]
                if {$near_line} {
                    VW metal1 $tab [expr {($b1 + $b2) / 2.0}] $lv 0.3
                } else {
                    SP 1 2 $tab [expr {($b1 + $b2) / 2.0}] 0.15
                    VW metal2 $tab [expr {($b1 + $b2) / 2.0}] $lv 0.3
                    SP 1 2 $tab $lv 0.15
                }
            }
            set dm [dev dummy${ch}${row}$side nmos $sw_wf $size(switch_l) $size(dummy_ng) \
                [expr {$sx * $u_dummy}] $v $gate]
            dummy_tie $dm $gate [expr {$v_tie + ($row eq "A" ? -0.3 : 0.3)}]
        }
    }
    foreach v [list $v_ga1 $v_ga2 $v_gb1 $v_gb2] {
        HW metal1 [expr {-$u_sw_out}] $u_sw_out $v 0.3
    }
    # gate_p (lines A1 and B2) and gate_n (lines A2 and B1) joined and up beside the centre line
    foreach {net gx v_start v_join} [list p -0.7 $v_ga1 $v_gb2 n 0.7 $v_ga2 $v_gb1] {
        SP 1 2 $gx $v_start 0.15
        SP 1 2 $gx $v_join 0.15
        VW metal2 $gx $v_start [expr {$v_b3 + 0.3}] 0.3
        SP 2 3 $gx $v_b3 0.15
        set gate_riser($net) $gx
    }

    # Tie between the rows, under the output tracks
    PT [expr {-$u_dummy - 1.0}] [expr {$v_tie - 0.4}] [expr {$u_dummy + 1.0}] [expr {$v_tie + 0.4}]

    # Output tracks: t1 (beside row A) carries out_p between the crossings and out_n outside
    # them, t2 the reverse. At each crossing t2 outside joins t1 inside on Metal3, and t1 outside
    # joins t2 inside over a Metal4 jumper.
    HW metal3 [expr {-$u_cross + 0.4}] [expr {$u_cross - 0.4}] $v_t1 $out_w
    HW metal3 [expr {-$u_cross + 1.5}] [expr {$u_cross - 1.5}] $v_t2 $out_w
    foreach {side sx} {p -1 n 1} {
        set xc [expr {$sx * $u_cross}]
        set t1_end [expr {$sx * ($side eq "n" ? $u_riser + 0.5 : $u_dummy + 0.7)}]
        set t2_end [expr {$sx * ($side eq "p" ? $u_riser + 0.5 : $u_dummy + 0.7)}]
        HW metal3 [expr {$xc + $sx * 1.5}] $t1_end $v_t1 $out_w
        HW metal3 [expr {$xc - $sx * 0.4}] $t2_end $v_t2 $out_w
        VW metal3 $xc [expr {$v_t1 - $out_w / 2.0}] [expr {$v_t2 + $out_w / 2.0}] 0.8
        SP 3 4 [expr {$xc + $sx * 1.8}] $v_t1 0.45
        SP 3 4 [expr {$xc - $sx * 1.8}] $v_t2 0.45
        VW metal4 [expr {$xc + $sx * 1.8}] $v_t1 $v_t2 0.9
        HW metal4 [expr {$xc - $sx * 1.8}] [expr {$xc + $sx * 1.8}] $v_t2 0.9
    }

    # X tracks beside the rows, each side's two joined on Metal5 near the centre line
    foreach {side sx} {p -1 n 1} {
        set net x_${ch}$side
        # both rows of drains land on the track under the transconductor and the quad, the
        # bleed's alone beyond it, where the track narrows to the bleed's vias
        HW metal3 [expr {$sx * 1.7}] [expr {$sx * ($u_sw_out + 0.3)}] $v_x $x_w
        R metal3 [expr {$sx * ($u_sw_out + 0.3)}] [expr {$v_x + 0.05}] [expr {$sx * ($u_bleed_out + 0.3)}] [expr {$v_x + $x_w / 2.0}]
        HW metal3 [expr {$sx * 1.7}] [expr {$sx * ($u_sw_out + 0.3)}] $v_x2 $x2_w
        set rx [expr {$sx * 2.3}]
        SP 3 5 $rx $v_x 0.45
        SP 3 5 $rx $v_x2 0.45
        VW metal5 $rx $v_x $v_x2 0.9
        LB $net metal3 [expr {$sx * 30.0}] [expr {$v_x - 0.5}] [expr {$sx * 32.0}] [expr {$v_x + 0.5}]
    }

    # Bleeds beside the quad's row A, drains onto the X track, sources onto their strap
    foreach {side sx} {p -1 n 1} {
        set ox [expr {$sx * ($u_bleed + $bleed_width / 2.0)}]
        set d [dev bleed${ch}$side pmos $bleed_wf $size(bleed_l) $size(bleed_ng) $ox $v_row_a far near]
        strips $d 1 [expr {$v_x + 0.05}] [expr {$v_x + 0.25}] [expr {$v_x + 0.65}]
        set v_strap [expr {$v_row_a + 3.3}]
        strips $d 0 [expr {$v_strap + 1.0}] [expr {$v_strap - 0.8}] [expr {$v_strap + 0.8}]
        HW metal3 [dict get $d left] [dict get $d right] $v_strap 2.0
        set v_ntap [expr {$v_strap + 1.9}]
        NT [expr {[dict get $d left] + 0.5}] [expr {$v_ntap - 0.5}] [expr {[dict get $d right] - 0.5}] [expr {$v_ntap + 0.5}]
        R nwell [expr {[dict get $d left] - 0.3}] [expr {[dict get $d near] - 0.6}] [expr {[dict get $d right] + 0.3}] [expr {$v_ntap + 0.9}]
        foreach u [list [expr {[dict get $d left] + 2.0}] [expr {[dict get $d right] - 2.0}]] {
            SP 1 3 $u $v_ntap 0.35
            VW metal3 $u $v_ntap $v_strap 0.7
        }
        # gate to vbp
        lassign [bar $d far] b1 b2
        set gb [expr {$sx * ($u_bleed_out - 0.8)}]
        R metal1 $gb $b1 [expr {$sx * ($u_vbp + 0.3)}] $b2
        R metal1 [expr {$sx * ($u_vbp - 0.3)}] [expr {$b1 - 0.15}] [expr {$sx * ($u_vbp + 0.3)}] [expr {$b2 + 0.15}]
        SP 1 5 [expr {$sx * $u_vbp}] [expr {($b1 + $b2) / 2.0}] 0.3
        VW metal5 [expr {$sx * $u_vbp}] 0.0 $v_vbp 0.8
        # supply strap on TopMetal2 from the pad on the centre line
        set pad_x [expr {$sx * 6.5}]
        set up_x [expr {$sx * ($u_bleed + 3.0)}]
        HW metal7 $pad_x $up_x 3.5 3.0
        VW metal7 $up_x 2.0 [expr {$v_strap + 1.0}] 3.0
        ST 3 7 [expr {$up_x - 1.0}] [expr {$v_strap - 1.0}] [expr {$up_x + 1.0}] [expr {$v_strap + 1.0}]
        R metal7 [expr {$pad_x - 1.5}] 2.0 [expr {$pad_x + 1.5}] 5.0
        LB vdd_bleed_${ch}$side metal7 [expr {$pad_x - 1.0}] 2.5 [expr {$pad_x + 1.0}] 4.5
        set length [expr {abs($up_x - $pad_x) + $v_strap - 3.5}]
        lappend drops [list bleed_${ch}$side [strap vdd_bleed_${ch}$side $bleed_ma [list [list metal7 $length 3.0]]]]
    }
    VW metal5 [expr {-$u_vbp}] 0.0 $v_vbp 0.8
    HW metal5 [expr {-$u_vbp - 0.4}] [expr {$u_vbp + 0.4}] $v_vbp 0.8

    # Output tracks out to the risers at both ends (out_p from t2 on the p side, out_n from t1
    # on the n side), up to the load level
    foreach {side sx tv} [list p -1 $v_t2 n 1 $v_t1] {
        set rx [expr {$sx * $u_riser}]
        SP 3 4 $rx $tv 0.45
        VW metal4 $rx $tv $v_out 0.9
        SP 3 4 $rx $v_out 0.45
        LB out_${ch}_$side metal3 [expr {$sx * ($u_dummy - 2.0)}] [expr {$tv - 0.5}] [expr {$sx * $u_dummy}] [expr {$tv + 0.5}]
    }
    HW metal3 [expr {-$u_riser - 0.45}] -7.0 $v_out $out_w
    HW metal3 7.0 [expr {$u_riser + 0.45}] $v_out $out_w

    # Pole capacitor on the centre line: top plate out_p, bottom plate out_n
    set pole_half [mim_half $size(pole_c)]
    set pole_v [expr {$v_out + 0.75 + 0.6 + $pole_half}]
    set pole [mim_at cpole$ch $size(pole_c) 0.0 $pole_v]
    R metal6 -8.0 [expr {$pole_v - 1.0}] -2.0 [expr {$pole_v + 1.0}]
    ST 3 6 -8.0 [expr {$pole_v - 1.0}] -6.0 [expr {$pole_v + 1.0}]
    VW metal3 -7.0 $v_out [expr {$pole_v + 1.0}] 2.0
    R metal5 [expr {$pole_half - 0.5}] [expr {$pole_v - 1.0}] 8.0 [expr {$pole_v + 1.0}]
    ST 3 5 6.0 [expr {$pole_v - 1.0}] 8.0 [expr {$pole_v + 1.0}]
    VW metal3 7.0 $v_out [expr {$pole_v + 1.0}] 2.0

    # Replica stack right of the pole capacitor: feed (vbp over vreplica), copy (vreplica
    # diode over xcopy), long diode (xcopy over vss)
    set copy_width [mos_width nmos $size(copy_l) $size(copy_ng)]
    set diode_width [mos_width nmos $size(diode_l) $size(diode_ng)]
    set feed_width [mos_width pmos $size(feed_l) $size(feed_ng)]
    set copy [dev copy$ch nmos $copy_wf $size(copy_l) $size(copy_ng) [expr {$u0 + $copy_width / 2.0}] $v_rep near]
    set u1 [expr {$u0 + $copy_width + 2.0}]
    set diode [dev diode$ch nmos $diode_wf $size(diode_l) $size(diode_ng) [expr {$u1 + $diode_width / 2.0}] $v_rep near]
    set u2 [expr {$u1 + $diode_width + 3.0}]
    set feed [dev feed$ch pmos $feed_wf $size(feed_l) $size(feed_ng) [expr {$u2 + $feed_width / 2.0}] $v_rep near]
    set u3 [expr {$u2 + $feed_width}]
    # diode connections to the near bars
    foreach {d parity} [list $copy 0 $diode 0] {
        lassign [bar $d near] b1 b2
        strap_m1 $d $parity $b1
    }
    # ties above the NMOS, the feed's well tap above the feed
    set v_top [expr {$v_rep + $diode_wf / 2.0 + 0.6}]
    PT [expr {$u0 - 0.5}] $v_top [expr {$u1 + $diode_width + 0.5}] [expr {$v_top + 0.8}]
    strap_m1 $diode 1 [expr {$v_top + 0.4}]
    NT [expr {$u2 + 0.2}] $v_top [expr {$u3 - 0.2}] [expr {$v_top + 0.8}]
    strap_m1 $feed 1 [expr {$v_top + 0.4}]
    R nwell [expr {$u2 - 0.4}] [expr {$v_rep - $feed_wf / 2.0 - 0.9}] [expr {$u3 + 0.4}] [expr {$v_top + 1.2}]
    # strips to the tracks above
    strips $copy 0 [expr {$v_vrep + 0.5}] [expr {$v_vrep - 0.4}] [expr {$v_vrep + 0.4}]
    strips $copy 1 [expr {$v_xcopy + 0.5}] [expr {$v_xcopy - 0.4}] [expr {$v_xcopy + 0.4}]
    strips $diode 0 [expr {$v_xcopy + 0.5}] [expr {$v_xcopy - 0.4}] [expr {$v_xcopy + 0.4}]
    strips $feed 0 [expr {$v_vrep + 0.5}] [expr {$v_vrep - 0.4}] [expr {$v_vrep + 0.4}]
    HW metal3 [expr {$u0 - 0.3}] [expr {$u1 + $diode_width}] $v_xcopy 1.0
    HW metal3 [expr {$u0 - 0.3}] [expr {$u3 + 2.5}] $v_vrep 1.0
    # feed gate to vbp, feed well to vdd
    lassign [bar $feed near] b1 b2
    R metal1 [expr {[strip_x $feed 0] - 0.15}] $b1 [expr {$u3 + 1.3}] $b2
    R metal1 [expr {$u3 + 0.7}] [expr {$b1 - 0.2}] [expr {$u3 + 1.3}] [expr {$b2 + 0.2}]
    SP 1 5 [expr {$u3 + 1.0}] [expr {($b1 + $b2) / 2.0}] 0.3
    VW metal5 [expr {$u3 + 1.0}] [expr {($b1 + $b2) / 2.0}] $v_vbp 0.8
    R metal1 [expr {$u3 - 0.2}] $v_top [expr {$u3 + 3.5}] [expr {$v_top + 0.8}]
    ST 1 6 [expr {$u3 + 2.0}] [expr {$v_top - 0.6}] [expr {$u3 + 4.0}] [expr {$v_top + 1.4}]
    set vdd_x [expr {$u3 + 3.0}]
    # the long diode's source reaches vss on the tie at the centre of the transconductor rows,
    # round the pole capacitor, with a mirror image of the detour on the other side so that
    # both outputs pass the same vss
    set vss_x [expr {$u0 - 0.8}]
    set vss_v [expr {$v_x2 + $x2_w / 2.0 + 1.25}]
    R metal1 [expr {$vss_x - 0.3}] $v_top $u0 [expr {$v_top + 0.8}]
    SP 1 4 $vss_x [expr {$v_top + 0.4}]
    SP 1 4 0.0 0.0
    VW metal4 0.0 0.0 $vss_v 0.6
    HW metal4 [expr {-$vss_x - 0.3}] [expr {$vss_x + 0.3}] $vss_v 0.6
    VW metal4 $vss_x $vss_v [expr {$v_top + 0.4}] 0.6
    VW metal4 -$vss_x $vss_v [expr {$v_top + 0.4}] 0.6

    # Resistor row: loads interdigitated in the middle, each gate feed beside them
    set seg_l [snap [expr {$size(load_l) / 3.0}]]
    set res_top [expr {$v_res + $seg_l + 1.06}]
    set v_t1r [expr {$res_top + 1.2}]
    set v_t2r [expr {$res_top + 3.0}]
    set v_t3r [expr {$res_top + 5.8}]
    set v_t4r [expr {$res_top + 8.2}]
    set load_x {-12.5 -7.5 -2.5 2.5 7.5 12.5}
    set i 0
    foreach x $load_x {
        set load($i) [segment load$ch$i $size(load_w) $seg_l $x $v_res]
        incr i
    }
    # out_p chain 4, 2, 0 (vdd end at 4), out_n chain 1, 3, 5 (vdd end at 1): mirror images
    set jw 1.2
    jumper $load(4) $load(2) nearpad $v_b1 $jw
    jumper $load(2) $load(0) farpad $v_t1r $jw
    jumper $load(1) $load(3) nearpad $v_b2 $jw
    jumper $load(3) $load(5) farpad $v_t2r $jw
    foreach k {0 5} {
        res_to_track $load($k) nearpad $v_out $out_w 1.2
    }
    # vdd_load: tops of 4 and 1 to the track fed on the centre line
    res_to_track $load(4) farpad $v_t3r 2.0 1.2
    res_to_track $load(1) farpad $v_t3r 2.0 1.2
    HW metal3 -8.1 8.1 $v_t3r 2.0
    ST 3 7 -1.0 [expr {$v_t3r - 1.0}] 1.0 [expr {$v_t3r + 1.0}]
    VW metal7 0.0 2.0 $v_t3r 3.0
    LB vdd_load_$ch metal7 -1.0 2.5 1.0 4.5
    lappend drops [list load_$ch [strap vdd_load_$ch $load_ma [list [list metal7 [expr {$v_t3r - 2.0}] 3.0] [list metal3 8.1 2.0]]]]

    # Gate feeds from vreplica (far end) to the gate (near end), mirrored
    set rgp [chain rgatep$ch $size(gatebias_w) $size(gatebias_l) -20.0 -3.0 $v_res $v_b1 $v_t1r 0.6]
    set rgn [chain rgaten$ch $size(gatebias_w) $size(gatebias_l) 20.0 3.0 $v_res $v_b1 $v_t1r 0.6]
    res_to_track [lindex $rgp 0] farpad $v_t4r 0.6
    res_to_track [lindex $rgn 0] farpad $v_t4r 0.6
    set vrep_x [expr {$u3 + 2.0}]
    HW metal3 [dict get [lindex $rgp 0] x] $vrep_x $v_t4r 0.6
    SP 3 4 $vrep_x $v_t4r
    SP 3 4 $vrep_x $v_vrep
    VW metal4 $vrep_x $v_vrep $v_t4r 0.6
    foreach {chain side sx} [list $rgp p -1 $rgn n 1] {
        set last [lindex $chain end]
        res_to_track $last nearpad $v_b3 0.6
        HW metal3 [dict get $last x] $gate_riser($side) $v_b3 0.6
        LB gate_${ch}_$side metal2 [expr {$gate_riser($side) - 0.15}] 15.0 [expr {$gate_riser($side) + 0.15}] 16.0
        set gate_end($side) [dict get $last x]
    }

    # LO capacitors above the resistors: top plates the LO pins, bottom plates the gates
    set lo_half [mim_half $size(lo_c)]
    set lo_v [expr {$v_t4r + 3.0 + $lo_half}]
    foreach {side sx} {p -1 n 1} {
        set cap [mim_at clo$ch$side $size(lo_c) [expr {$sx * ($lo_half + 1.0)}] $lo_v]
        LB $lo_pin($ch,$side) metal6 [expr {$sx * ($lo_half + 1.0) - 2.0}] [expr {$lo_v - 2.0}] [expr {$sx * ($lo_half + 1.0) + 2.0}] [expr {$lo_v + 2.0}]
        set gx [expr {$sx * (2.0 * $lo_half + 3.0)}]
        HW metal3 $gate_riser($side) $gx $v_b3 0.6
        SP 3 4 $gx $v_b3 0.3
        VW metal4 $gx $v_b3 $lo_v 0.6
        SP 4 5 $gx $lo_v 0.4
        R metal5 $gx [expr {$lo_v - 1.0}] [expr {$sx * (2.0 * $lo_half)}] [expr {$lo_v + 1.0}]
    }
    return $vdd_x
}

set sy 1
set vdd_x [channel i]
set sy -1
channel q
set sy 1

# vdd of both replica feeds on TopMetal1
vwire metal6 $vdd_x [expr {-$v_rep - 5.0}] [expr {$v_rep + 5.0}] 2.0
port_label vdd metal6 [expr {$vdd_x - 1.0}] -1.0 [expr {$vdd_x + 1.0}] 1.0
port_label vbp metal5 [expr {-$u_vbp - 0.4}] -1.0 [expr {-$u_vbp + 0.4}] 1.0

# vgm runs below the Q channel's LO capacitors
set vgm_level [expr {$v_res + [snap [expr {$size(load_l) / 3.0}]] + 1.06 + 8.2 + 6.0 + 2.0 * [mim_half $size(lo_c)]}]

# Transconductor inputs, one column a side: DC block on the centre line, degeneration above it,
# gate feed below it
set block_half [mim_half $size(block_c)]
set degen_half [mim_half $size(degen_c)]
foreach {side sx} {p -1 n 1} {
    set sy 1
    set bx [expr {$sx * ($u_block + $block_half)}]
    set block [mim_at cblock$side $size(block_c) $bx 0.0]
    port_label rf_$side metal6 [expr {$bx - 2.0}] -2.0 [expr {$bx + 2.0}] 2.0
    # degeneration: top plate the gate, bottom plate the source
    set dx [expr {$sx * ($u_block + $degen_half)}]
    set dv [expr {$block_half + 3.0 + $degen_half}]
    set degen [mim_at cdegen$side $size(degen_c) $dx $dv]
    set gx $gm_gate_x($side)
    stack 4 6 [expr {$gx - 1.0}] [expr {$dv - 1.0}] [expr {$gx + 1.0}] [expr {$dv + 1.0}]
    rect metal6 [expr {$gx - 1.45}] [expr {$dv - 1.45}] [expr {$dx}] [expr {$dv + 1.45}]
    vwire metal4 $gx 0.0 [expr {$dv + 1.0}] 0.6
    set sxx $gm_src_x($side)
    set low [expr {$dv - $degen_half}]
    stack 3 5 [expr {$sxx - 0.5}] [expr {$low - 2.2}] [expr {$sxx + 0.5}] [expr {$low - 1.2}]
    vwire metal3 $sxx 0.0 [expr {$low - 1.2}] 1.0
    rect metal5 [expr {$sxx - 0.5}] [expr {$low - 2.2}] $dx [expr {$low + 2.0}]
    # feed from vgm to rfb below the block
    set sy -1
    set fv0 [expr {$block_half + 6.0}]
    set feed [chain rbias$side $size(bias_w) $size(bias_l) [expr {$sx * ($u_block + 4.0)}] [expr {$sx * 3.0}] \
        $fv0 [expr {$fv0 - 1.6}] [expr {$fv0 + 32.0}] 0.6]
    set first [lindex $feed 0]
    set last [lindex $feed end]
    # rfb: the block's bottom plate down to the feed's near end
    set rx [dict get $last x]
    res_to_track $last nearpad [expr {$fv0 - 3.4}] 0.6
    HW metal3 [dict get $last x] [expr {$rx + $sx * 3.0}] [expr {$fv0 - 3.4}] 0.6
    SP 3 5 [expr {$rx + $sx * 3.0}] [expr {$fv0 - 3.4}] 0.4
    VW metal5 [expr {$rx + $sx * 3.0}] [expr {$block_half - 1.0}] [expr {$fv0 - 3.4}] 1.0
    LB rfb_$side metal5 [expr {$rx + $sx * 3.0 - 0.5}] [expr {$block_half + 0.5}] [expr {$rx + $sx * 3.0 + 0.5}] [expr {$block_half + 1.5}]
    # vgm: the far end, down to the line along the bottom
    set vx [dict get $first x]
    lassign [dict get $first farpad] p1 p2
    set vgm_v $vgm_level
    rect metal2 [expr {$vx - 0.25}] $p1 [expr {$vx + 0.25}] [Y $vgm_v]
    SP 2 4 $vx $vgm_v 0.3
    set vgm_x($side) $vx
    set sy 1
}
set sy -1
HW metal4 $vgm_x(p) $vgm_x(n) $vgm_v 0.6
LB vgm metal4 -2.0 [expr {$vgm_v - 0.3}] 2.0 [expr {$vgm_v + 0.3}]
set sy 1

# I against Q supply drops
array set drop {}
foreach entry $drops { lassign $entry name value; set drop($name) $value }
foreach side {p n} {
    set difference [expr {abs($drop(bleed_i$side) - $drop(bleed_q$side))}]
    puts [format "bleed %s: I and Q drops %.3f mV apart" $side $difference]
    if {$difference > 0.3} { error "the I and Q bleed straps of side $side differ by more than 0.3 mV" }
}
set difference [expr {abs($drop(load_i) - $drop(load_q))}]
puts [format "loads: I and Q drops %.3f mV apart" $difference]
if {$difference > 0.3} { error "the I and Q load straps differ by more than 0.3 mV" }

finish iq_core
