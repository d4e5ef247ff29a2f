# Drawn IP of Greenband Downmixer: the built core, bias and buffer placed and wired, with a
# supply ring. Run by make after the three blocks: magic -dnull -noconsole -rcfile <kit magicrc> layout/ip.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# The kit's generators name their cells in the same sequence in every Magic session, so two
# blocks hold different devices of the same name. Each block's cells take its name before the
# next block is read.
foreach block {core bias buffer} {
    set known [cellname list allcells]
    gds read $out/$block.gds
    foreach cell [cellname list allcells] {
        if {$cell ni $known && $cell ne $block && $cell ne "(UNNAMED)"} {
            cellname rename $cell ${block}_$cell
        }
    }
}

# Helpers
source layout/draw.tcl

# Port labels of each built block, from layout/pins.py: layer and point
proc read_pins {block} {
    global out pin
    foreach line [split [exec python3 layout/pins.py $out/$block.gds] "\n"] {
        lassign $line name layer x y
        set pin($block,$name) [list $layer $x $y]
    }
}

# A block's origin and orientation in the IP, and where one of its labels lands
proc place {block x y {turn 0}} {
    global placed
    set placed($block) [list $x $y $turn]
    box values 0 0 0 0
    if {$turn} {
        getcell $block 180 child 0 0 parent $x $y
    } else {
        getcell $block child 0 0 parent $x $y
    }
}

proc at {block name} {
    global pin placed
    if {![info exists pin($block,$name)]} { error "$block has no label $name" }
    lassign $pin($block,$name) layer x y
    lassign $placed($block) ox oy turn
    if {$turn} { return [list [expr {$ox - $x}] [expr {$oy - $y}] $layer] }
    return [list [expr {$ox + $x}] [expr {$oy + $y}] $layer]
}

foreach block {core bias buffer} {
    read_pins $block
    load $block -silent
    select top cell
    set extent($block) [box values]
}

# A placed block's extent in the IP
proc placed_extent {block} {
    global extent placed
    lassign $extent($block) x1 y1 x2 y2
    lassign $placed($block) ox oy turn
    if {$turn} { return [list [expr {$ox - $x2}] [expr {$oy - $y2}] [expr {$ox - $x1}] [expr {$oy - $y1}]] }
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

load ip -silent
box values 0 0 0 0

# Placement: the core at the origin, the bias and the buffer above it with a channel between.
# The bias is turned so that its trim pins face the IP's top edge and its outputs the channel.
set core_top [lindex $extent(core) 3]
set channel_low [expr {$core_top + 1.0}]
set channel_high [expr {$core_top + 11.0}]
place core 0 0

set buffer_x 270.5
place buffer $buffer_x $channel_high

# The bias's outputs drop out of its edge on Metal4 where its wiring leaves a free column
# (x in the bias's own frame), and its supply lines take their stacks where nothing lies above.
set bias_x 216.6
set bias_y [expr {$channel_high + 19.8}]
place bias $bias_x $bias_y 1
array set bias_column {vgm 147.69 vbp 44.0 vbn 36.0}
array set bias_stack {vdd 160.0 vss 165.0}

# Extent of the blocks, which the rings enclose
set blocks_left 1e9; set blocks_bottom 1e9; set blocks_right -1e9; set blocks_top -1e9
foreach block {core bias buffer} {
    lassign [placed_extent $block] x1 y1 x2 y2
    set blocks_left [expr {min($blocks_left, $x1)}]
    set blocks_bottom [expr {min($blocks_bottom, $y1)}]
    set blocks_right [expr {max($blocks_right, $x2)}]
    set blocks_top [expr {max($blocks_top, $y2)}]
}

# out_p and out_n: up from the pair's output tracks on Metal5, across the channel at two levels
# and up to the buffer's inputs. Both take the same turns and lengths within 2.5 um.
set signal_w 0.5
array set out_x {out_p 184.0 out_n 190.0}
array set out_level {out_p 94.5 out_n 91.5}
array set buffer_in {out_p in_p out_n in_n}
foreach net {out_p out_n} {
    lassign [at core $net] px py
    set x $out_x($net)
    spot 3 5 $x $py 0.5
    set level $out_level($net)
    vwire metal5 $x $py [expr {$level + $signal_w / 2.0}] $signal_w
    lassign [at buffer $buffer_in($net)] bx by
    set foot [expr {$channel_high - 2.4}]
    vwire metal2 $bx $foot $by 0.36
    spot 2 5 $bx $foot
    hwire metal5 [expr {$x - $signal_w / 2.0}] [expr {$bx + $signal_w / 2.0}] $level $signal_w
    vwire metal5 $bx [expr {$level - $signal_w / 2.0}] $foot $signal_w
}

# Where a bias output leaves the bias, in the IP's frame
proc bias_drop {net} {
    global bias_x bias_column
    lassign [at bias $net] x y
    set x [expr {$bias_x - $bias_column($net)}]
    spot 3 4 $x $y 0.3
    return [list $x $y]
}

# vbn from the bias to the buffer, on Metal4 along the channel's top
set vbn_level [expr {$channel_high - 1.0}]
lassign [at buffer vbn] vbn_x vbn_y
vwire metal2 $vbn_x $vbn_level $vbn_y 0.5
spot 2 4 $vbn_x $vbn_level 0.25
lassign [bias_drop vbn] x y
vwire metal4 $x [expr {$vbn_level - 0.25}] $y 0.6
hwire metal4 [expr {$x - 0.3}] [expr {$vbn_x + 0.25}] $vbn_level 0.5

# vbp out of the core: its Metal1 line is extended past the feed, then Metal4 runs up beside
# the vdd riser to the channel's bottom level
set vbp_level [expr {$channel_low + 0.6}]
lassign [at core vbp] vbp_x vbp_y
set vbp_riser [expr {$vbp_x + 1.9}]
rect metal1 $vbp_x [expr {$vbp_y - 0.375}] [expr {$vbp_riser + 0.6}] [expr {$vbp_y + 0.375}]
spot 1 4 $vbp_riser $vbp_y
vwire metal4 $vbp_riser $vbp_y [expr {$vbp_level + 0.25}] 0.6
lassign [bias_drop vbp] x y
hwire metal4 [expr {$x - 0.3}] [expr {$vbp_riser + 0.3}] $vbp_level 0.5
vwire metal4 $x [expr {$vbp_level - 0.25}] $y 0.6

# vgm out of the core: straight up from the top of its bias resistor
lassign [at core vgm] vgm_x vgm_y
set vgm_x [expr {$vgm_x - 0.09}]
spot 2 4 $vgm_x $vgm_y 0.25
lassign [bias_drop vgm] x y
if {abs($x - $vgm_x) > 0.01} { error "the bias's vgm column at $x is not above the core's vgm at $vgm_x" }
vwire metal4 $vgm_x $vgm_y $y 0.6

# Supply rings on TopMetal2, vdd inside and vss outside, each 4 um wide with 3 um between
set ring_w 4.0
set ring_gap 3.0
set clear 4.0
proc ring {net inset} {
    global blocks_left blocks_right blocks_bottom blocks_top ring_w
    set x1 [expr {$blocks_left - $inset - $ring_w}]
    set x2 [expr {$blocks_right + $inset + $ring_w}]
    set y1 [expr {$blocks_bottom - $inset - $ring_w}]
    set y2 [expr {$blocks_top + $inset + $ring_w}]
    rect metal7 $x1 $y1 $x2 [expr {$y1 + $ring_w}]
    rect metal7 $x1 [expr {$y2 - $ring_w}] $x2 $y2
    rect metal7 $x1 $y1 [expr {$x1 + $ring_w}] $y2
    rect metal7 [expr {$x2 - $ring_w}] $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}
set vdd_ring [ring vdd $clear]
set vss_ring [ring vss [expr {$clear + $ring_w + $ring_gap}]]
lassign $vss_ring edge_left edge_bottom edge_right edge_top
port_label vdd metal7 [expr {[lindex $vdd_ring 0]}] [expr {[lindex $vdd_ring 1] + 10.0}] \
    [expr {[lindex $vdd_ring 0] + $ring_w}] [expr {[lindex $vdd_ring 1] + 14.0}]
port_label vss metal7 $edge_left [expr {$edge_bottom + 10.0}] [expr {$edge_left + $ring_w}] [expr {$edge_bottom + 14.0}]

# A vss strap passes under the vdd ring on TopMetal1
proc under_vdd_ring {x1 y1 x2 y2 ring_x1 ring_y1 ring_x2 ring_y2} {
    rect metal6 $x1 $y1 $x2 $y2
    stack 6 7 $ring_x1 $ring_y1 $ring_x2 $ring_y2
}

# Core supplies: vdd from its top rail to the ring's left side, vss from its upper tie rail
# (clear of other metal between 194.5 and 216 um) down to the ring's bottom side
lassign [at core vdd] core_vdd_x core_vdd_y
set strap_x 42.0
stack 3 5 [expr {$strap_x - 1.0}] [expr {$core_vdd_y - 1.0}] [expr {$strap_x + 1.0}] [expr {$core_vdd_y + 1.0}]
stack 5 7 [expr {$strap_x - 1.0}] [expr {$core_vdd_y - 1.0}] [expr {$strap_x + 1.0}] [expr {$core_vdd_y + 1.0}]
hwire metal7 [lindex $vdd_ring 0] [expr {$strap_x + 1.0}] $core_vdd_y 2.5

set vss_strap_x 205.0
lassign [at core vss] core_vss_x vss_rail_y
stack 1 5 [expr {$vss_strap_x - 0.5}] [expr {$vss_rail_y - 0.5}] [expr {$vss_strap_x + 0.5}] [expr {$vss_rail_y + 0.5}]
stack 5 7 [expr {$vss_strap_x - 1.0}] [expr {$vss_rail_y - 1.0}] [expr {$vss_strap_x + 1.0}] [expr {$vss_rail_y + 1.0}]
set turn_y [expr {[lindex $vdd_ring 1] + $ring_w + 4.0}]
vwire metal7 $vss_strap_x $turn_y [expr {$vss_rail_y + 1.0}] 2.5
stack 6 7 [expr {$vss_strap_x - 1.0}] [expr {$turn_y - 1.0}] [expr {$vss_strap_x + 1.0}] [expr {$turn_y + 1.0}]
under_vdd_ring [expr {$vss_strap_x - 1.45}] [expr {[lindex $vss_ring 1] + 1.0}] [expr {$vss_strap_x + 1.45}] [expr {$turn_y + 1.45}] \
    [expr {$vss_strap_x - 1.0}] [expr {[lindex $vss_ring 1] + 1.0}] [expr {$vss_strap_x + 1.0}] [expr {[lindex $vss_ring 1] + 3.0}]

# Buffer supplies out of its right edge: vdd on Metal3, vss on Metal1
set buffer_right [lindex [placed_extent buffer] 2]
lassign [at buffer vdd] bvdd_x bvdd_y
set tap_x [expr {$buffer_right + 2.5}]
rect metal3 [expr {$buffer_right - 0.5}] [expr {$bvdd_y - 1.0}] [expr {$tap_x + 1.0}] [expr {$bvdd_y + 1.0}]
stack 3 5 [expr {$tap_x - 1.0}] [expr {$bvdd_y - 1.0}] [expr {$tap_x + 1.0}] [expr {$bvdd_y + 1.0}]
stack 5 7 [expr {$tap_x - 1.0}] [expr {$bvdd_y - 1.0}] [expr {$tap_x + 1.0}] [expr {$bvdd_y + 1.0}]
hwire metal7 [expr {$tap_x - 1.0}] [lindex $vdd_ring 2] $bvdd_y 2.5
lassign [at buffer vss] bvss_x bvss_y
rect metal1 [expr {$buffer_right - 0.5}] [expr {$bvss_y - 0.5}] [expr {$tap_x + 1.0}] [expr {$bvss_y + 0.5}]
stack 1 5 [expr {$tap_x - 1.0}] [expr {$bvss_y - 1.0}] [expr {$tap_x + 1.0}] [expr {$bvss_y + 1.0}]
stack 5 6 [expr {$tap_x - 1.0}] [expr {$bvss_y - 1.0}] [expr {$tap_x + 1.0}] [expr {$bvss_y + 1.0}]
under_vdd_ring [expr {$tap_x - 1.45}] [expr {$bvss_y - 1.45}] [expr {[lindex $vss_ring 2] - 1.0}] [expr {$bvss_y + 1.45}] \
    [expr {[lindex $vss_ring 2] - 3.0}] [expr {$bvss_y - 1.0}] [expr {[lindex $vss_ring 2] - 1.0}] [expr {$bvss_y + 1.0}]

# Bias supplies to the ring's left side: vdd on TopMetal2, vss on TopMetal2 and then under the
# vdd ring on TopMetal1
foreach net {vdd vss} {
    lassign [at bias $net] x y
    set x [expr {$bias_x - $bias_stack($net)}]
    stack 1 5 [expr {$x - 1.0}] [expr {$y - 0.5}] [expr {$x + 1.0}] [expr {$y + 0.5}]
    stack 5 7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    set bias_supply($net) [list $x $y]
}
lassign $bias_supply(vdd) x y
hwire metal7 [lindex $vdd_ring 0] [expr {$x + 1.0}] $y 2.5
lassign $bias_supply(vss) x y
set turn_x [expr {[lindex $vdd_ring 0] + $ring_w + 4.0}]
hwire metal7 [expr {$turn_x - 1.0}] [expr {$x + 1.0}] $y 2.5
stack 6 7 [expr {$turn_x - 1.0}] [expr {$y - 1.0}] [expr {$turn_x + 1.0}] [expr {$y + 1.0}]
under_vdd_ring [expr {[lindex $vss_ring 0] + 1.0}] [expr {$y - 1.45}] [expr {$turn_x + 1.45}] [expr {$y + 1.45}] \
    [expr {[lindex $vss_ring 0] + 1.0}] [expr {$y - 1.0}] [expr {[lindex $vss_ring 0] + 3.0}] [expr {$y + 1.0}]

# Ports at the IP's edges, under the rings
set label_len 2.0
proc edge_port {net layer x1 y1 x2 y2 side} {
    global label_len
    rect $layer $x1 $y1 $x2 $y2
    switch $side {
        left   { port_label $net $layer $x1 $y1 [expr {$x1 + $label_len}] $y2 }
        right  { port_label $net $layer [expr {$x2 - $label_len}] $y1 $x2 $y2 }
        bottom { port_label $net $layer $x1 $y1 $x2 [expr {$y1 + $label_len}] }
        top    { port_label $net $layer $x1 [expr {$y2 - $label_len}] $x2 $y2 }
    }
}

# Trim pins up from the bias's gate lines on Metal3. trim0's line runs on past the bias's vss
# column to a free place for its via.
lassign [at bias trim0] x y
set trim0_x [expr {$bias_x - 24.0}]
rect metal1 [expr {$trim0_x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
spot 1 3 $trim0_x $y 0.25
edge_port trim0 metal3 [expr {$trim0_x - 0.3}] [expr {$y - 0.25}] [expr {$trim0_x + 0.3}] $edge_top top
lassign [at bias trim1] x y
spot 1 3 $x $y 0.25
edge_port trim1 metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] $edge_top top

# IF outputs up from the buffer's top
foreach net {if_p if_n} {
    lassign [at buffer $net] x y
    edge_port $net metal4 [expr {$x - 1.0}] [expr {$y - 0.5}] [expr {$x + 1.0}] $edge_top top
}

# LO down from its capacitors' top plates on TopMetal1
foreach net {lo_p lo_n} {
    lassign [at core $net] x y
    edge_port $net metal6 [expr {$x - 2.0}] $edge_bottom [expr {$x + 2.0}] $y bottom
}

# Coil terminals and RF on the left edge beside the transconductor, so that both coils sit
# there with short leads, away from the LO and IF pins. The DC block lies at the core's far end,
# so rf and rfb cross the core on TopMetal2, the metal with the least resistance and the least
# capacitance to what lies under it, and pass under the rings on TopMetal1.
lassign [at core gate] x y
edge_port gate metal4 $edge_left 7.0 [expr {$x + 1.0}] 9.0 left
lassign [at core src] x y
edge_port src metal3 $edge_left 2.0 [expr {$x + 1.0}] 4.0 left

# about 1.4 Ohm over the core's length
set rf_w 3.0
# TopMetal2 keeps 1.64 um
set rf_gap 2.0
# where both drop to TopMetal1, 3 um inside the vdd ring
set rf_turn 1.0
# rfb up from its stub at the DC block, kept 1.64 um from the block's TopMetal1 sheet
lassign [at core rfb] x rfb_y
set rfb_tap [expr {$x + 2.15}]
stack 5 7 [expr {$rfb_tap - 1.0}] [expr {$rfb_y - 1.0}] [expr {$rfb_tap + 1.0}] [expr {$rfb_y + 1.0}]
hwire metal7 [expr {$rf_turn - 1.45}] [expr {$rfb_tap + 1.45}] $rfb_y $rf_w
# rf up from the sheet's left end, one gap above rfb
set rf_y [expr {$rfb_y + $rf_w + $rf_gap}]
set rf_tap [expr {$rfb_tap + 7.0}]
stack 6 7 [expr {$rf_tap - 1.5}] [expr {$rf_y - 1.05}] [expr {$rf_tap + 1.5}] [expr {$rf_y + 1.05}]
hwire metal7 [expr {$rf_turn - 1.45}] [expr {$rf_tap + 1.5}] $rf_y $rf_w
foreach {net y} [list rfb $rfb_y rf $rf_y] {
    stack 6 7 [expr {$rf_turn - 1.0}] [expr {$y - 1.05}] [expr {$rf_turn + 1.0}] [expr {$y + 1.05}]
    edge_port $net metal6 $edge_left [expr {$y - $rf_w / 2.0}] [expr {$rf_turn + 1.45}] [expr {$y + $rf_w / 2.0}] left
}

# The bleed supply down to the bottom edge
set bleed_x 40.0
lassign [at core vdd_bleed] x y
stack 3 4 [expr {$bleed_x - 1.0}] [expr {$y - 1.0}] [expr {$bleed_x + 1.0}] [expr {$y + 1.0}]
edge_port vdd_bleed metal4 [expr {$bleed_x - 1.0}] $edge_bottom [expr {$bleed_x + 1.0}] [expr {$y + 1.0}] bottom

# Report
select top cell
set bb [box values]
puts [format "ip: %.1f um x %.1f um, %.0f um2" [expr {[lindex $bb 2] - [lindex $bb 0]}] \
    [expr {[lindex $bb 3] - [lindex $bb 1]}] [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1])}]]

gds write $out/ip.gds
quit -noprompt
