# Abstract of the built IP for its integrator. Run by make after layout/ip.tcl:
# magic -dnull -noconsole -rcfile <kit magicrc> layout/ip_lef.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set lef_out [expr {[info exists env(LEF_OUT)] ? $env(LEF_OUT) : "build/lef"}]

gds read $out/ip.gds
load ip -silent
select top cell
lassign [box values] left bottom right top

# Ports in the order of the ip subcircuit, with their class and use
set ports {
    vdd       inout  power
    vss       inout  ground
    vdd_bleed inout  power
    rf        input  signal
    rfb       inout  signal
    gate      inout  signal
    src       inout  signal
    lo_p      input  signal
    lo_n      input  signal
    if_p      output signal
    if_n      output signal
    trim0     input  signal
    trim1     input  signal
}

# A port on the one label inside the box
proc make_port {name index class use} {
    port make $index
    port class $class
    port use $use
    select clear
    select area labels
    if {[lsort -unique [setlabel text]] ne [list $name]} {
        error "the box at [box values] holds labels [setlabel text], not $name alone"
    }
}

set index 0
foreach {name class use} $ports {
    incr index
    findlabel $name
    make_port $name $index $class $use
}

# The supply pins take their whole ring on TopMetal2, one label a side. Each ring's drawn label
# lies across its left side, which gives the ring's width and its inset from the IP's edge.
# A side's label is made on a corner square at the side's end, where no other label lies, and
# then stretched along the side.
foreach name {vdd vss} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set inset [expr {$x1 - $left}]
    set index [port $name index]
    lassign [list [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]] \
        ring_left ring_bottom ring_right ring_top
    set sides [list \
        [list $ring_left $ring_bottom [expr {$ring_left + $width}] $ring_top] \
        [list [expr {$ring_left + $width}] $ring_bottom [expr {$ring_right - $width}] [expr {$ring_bottom + $width}]] \
        [list [expr {$ring_right - $width}] $ring_bottom $ring_right $ring_top] \
        [list [expr {$ring_left + $width}] [expr {$ring_top - $width}] [expr {$ring_right - $width}] $ring_top]]
    set corners [list {} \
        [list [expr {$ring_right - $width}] $ring_bottom $ring_right [expr {$ring_bottom + $width}]] \
        [list [expr {$ring_right - $width}] [expr {$ring_top - $width}] $ring_right $ring_top] \
        [list $ring_left [expr {$ring_top - $width}] [expr {$ring_left + $width}] $ring_top]]
    foreach side $sides corner $corners {
        if {$corner eq {}} {
            select clear
            select area labels
        } else {
            box values {*}$corner
            label $name c metal7
            make_port $name $index [port $name class] [port $name use]
        }
        setlabel box {*}$side
    }
}

# Every port once, in order
set index 0
foreach {name class use} $ports {
    incr index
    if {[port $index name] ne $name} { error "port $index is [port $index name], not $name" }
}
if {[port last] != $index} { error "the IP has [port last] ports, not $index" }

# Pins only where their labels lie, so that each stays on its label's metal, and the rest of
# every net written as obstruction
file mkdir $lef_out
lef write $lef_out/ip.lef -pinonly
quit -noprompt
