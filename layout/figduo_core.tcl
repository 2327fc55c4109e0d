# FIGDUO core layout

units microns
load figduo_core -force
box values 0 0 0 0

# Paint one rectangle, snapped to the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    set snapped {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend snapped [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }
    box values {*}$snapped
    paint $layer
}

# Stack vias from one metal up to another, centred on x y
proc stack {x y from to {half 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect m$upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set inner [expr {$half - 0.06}]
        rect via$level [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    }
}

# Label a port on a small square of its own metal
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Device geometry
# A device is a dict: name, kind, w (per finger), l, nf, x, y, flip, drain_up.
# Contact k of a device sits at x + side*(k - nf/2)*pitch and is a drain when k is even.
proc pitch {device} {
    return [expr {[dict get $device l] + 0.38}]
}

proc contact_x {device k} {
    set side [expr {[dict get $device flip] ? -1 : 1}]
    set nf [dict get $device nf]
    return [expr {[dict get $device x] + $side * ($k - $nf / 2.0) * [pitch $device]}]
}

# Outer edge of a Metal3 strap, inside the generator's drain and source Metal2
proc strap_edge {device} {
    return [expr {[dict get $device w] / 2.0 * [dict get $device via] / 100.0 - 0.25}]
}

proc half_width {device} {
    return [expr {([dict get $device nf] * [pitch $device] + 0.30) / 2.0}]
}

# Move a generated cell so that its centre lands on x y
proc centre {name x y} {
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um}
    select clear
}

# Place a device from the kit generator
proc place {device} {
    set x [dict get $device x]
    set y [dict get $device y]
    set kind [dict get $device kind]
    box values $x $y $x $y
    magic::gencell sg13g2::$kind [dict get $device name] \
        w [dict get $device w] l [dict get $device l] nf [dict get $device nf] \
        m 1 guard 0 conn_gates 1 viasrc [dict get $device via] viadrn [dict get $device via]
    if {[dict get $device flip]} {
        select cell [dict get $device name]
        sideways
        select clear
    }
    centre [dict get $device name] $x $y
}

# Join the gate contacts of one row with Metal2, return its y
# The bus sits 0.21 um outside the gate vias' centre because the generator's drain and
# source Metal2 reach closer to the gate row on wide fingers than on narrow ones.
proc gate_bus {device side} {
    set y [expr {[dict get $device y] + $side * ([dict get $device w] / 2.0 + 0.39)}]
    set reach [expr {([dict get $device nf] / 2.0 - 0.5) * [pitch $device] + 0.14}]
    set x [dict get $device x]
    rect m2 [expr {$x - $reach}] [expr {$y - 0.105}] [expr {$x + $reach}] [expr {$y + 0.105}]
    return $y
}

# Strap drains and sources on Metal3, drains above the centre when drain_up
# Each strap covers only the outer half of its side, to keep drain to source coupling low.
proc straps {device} {
    set y [dict get $device y]
    set edge [strap_edge $device]
    set nf [dict get $device nf]
    set left [expr {min([contact_x $device 0], [contact_x $device $nf]) - 0.1}]
    set right [expr {max([contact_x $device 0], [contact_x $device $nf]) + 0.1}]
    set up [expr {[dict get $device drain_up] ? 1 : -1}]
    foreach role {drain source} sign [list $up [expr {-$up}]] {
        set near [expr {$y + $sign * $edge / 2.0}]
        set far [expr {$y + $sign * $edge}]
        rect m3 $left [expr {min($near, $far)}] $right [expr {max($near, $far)}]
        for {set k [expr {$role eq "drain" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
            set cx [contact_x $device $k]
            rect via2 [expr {$cx - 0.1}] [expr {min($near, $far) + 0.05}] [expr {$cx + 0.1}] [expr {max($near, $far) - 0.05}]
        }
    }
}

# Run a Metal4 riser from a strap to a Metal5 track at y_track
proc riser {device role x y_track} {
    set y [dict get $device y]
    set up [expr {[dict get $device drain_up] ? 1 : -1}]
    set sign [expr {$role eq "drain" ? $up : -$up}]
    set edge [strap_edge $device]
    set near [expr {$y + $sign * $edge / 2.0}]
    set far [expr {$y + $sign * $edge}]
    set low [expr {min($near, $far)}]
    set high [expr {max($near, $far)}]
    rect via3 [expr {$x - 0.24}] [expr {$low + 0.05}] [expr {$x + 0.24}] [expr {$high - 0.05}]
    rect m4 [expr {$x - 0.3}] [expr {min($low, $y_track - 0.26)}] [expr {$x + 0.3}] [expr {max($high, $y_track + 0.26)}]
    rect via4 [expr {$x - 0.24}] [expr {$y_track - 0.2}] [expr {$x + 0.24}] [expr {$y_track + 0.2}]
}

# Drop a Metal2 stub from a gate bus to a Metal3 track
proc gate_stub {x y_bus y_track} {
    set toward [expr {$y_track > $y_bus ? 1 : -1}]
    set start [expr {$y_bus - $toward * 0.105}]
    set end [expr {$y_track + $toward * 0.25}]
    rect m2 [expr {$x - 0.15}] [expr {min($start, $end)}] [expr {$x + 0.15}] [expr {max($start, $end)}]
    rect via2 [expr {$x - 0.1}] [expr {$y_track - 0.15}] [expr {$x + 0.1}] [expr {$y_track + 0.15}]
}

# x of a gate stub: at the device centre, or at the end of its gate bus that faces the core's
# centre line or its edge
proc stub_x {device place} {
    set x [dict get $device x]
    if {$place eq "middle"} {
        return $x
    }
    set reach [expr {([dict get $device nf] / 2.0 - 0.5) * [pitch $device] - 0.01}]
    set outward [expr {$x < 0 ? -1 : 1}]
    if {$place eq "centre"} {
        set outward [expr {-$outward}]
    }
    return [expr {$x + $outward * $reach}]
}

# Paint a Metal3 gate track over the span of its stubs
proc track {y xs} {
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.25}]
}

# Tie a dummy's drains, sources and gates together and to the ring below it
proc tie_dummy {device ring_y} {
    set x [dict get $device x]
    set y [dict get $device y]
    set half [half_width $device]
    set reach [expr {[dict get $device w] / 2.0 + 0.365}]
    rect m2 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    set gate_low [expr {$y - [dict get $device w] / 2.0 - 0.22}]
    rect m1 [expr {$x - 0.3}] [expr {$ring_y + 0.08}] [expr {$x + 0.3}] [expr {$gate_low + 0.1}]
}

# Lay out one row from the centre outwards, left half mirrored into the right
proc row {names kind w l nfs y drain_up {via 100}} {
    set gap 0.5
    set widths {}
    foreach nf $nfs {
        lappend widths [expr {$nf * ($l + 0.38) + 0.30}]
    }
    set total [expr {$gap * ([llength $nfs] - 1)}]
    foreach width $widths {
        set total [expr {$total + $width}]
    }
    set x [expr {-$total / 2.0}]
    set devices {}
    set count [llength $names]
    foreach name $names nf $nfs width $widths {
        set centre [expr {$x + $width / 2.0}]
        set flip [expr {[llength $devices] >= $count / 2}]
        lappend devices [dict create name $name kind $kind w $w l $l nf $nf \
            x $centre y $y flip $flip drain_up $drain_up via $via]
        set x [expr {$x + $width + $gap}]
    }
    return $devices
}

proc find {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# Floorplan heights
set y_bottom 0.0
set y_top 4.0
set y_load 14.0
set y_res 6.0
set x_res 28.5

# Bottom quad on LO-I, x drains left of the centre line and y drains right
set bottom [row {DB1 M1 M3 M2 M4 DB2} sg13_lv_nmos 2 0.13 {2 10 10 10 10 2} $y_bottom 1]

# Top quad on LO-Q with the common-gate pair at the ends
set top [row {DT1 M11 M5 M6 M7 M8 M12 DT2} sg13_lv_nmos 2 0.13 {2 5 7 7 7 7 5 2} $y_top 1]

# PMOS load, drains facing down to the outputs
# Its drain and source vias are cut to 90% because at full height their Metal2 comes
# within 0.15 um of the generator's gate Metal2 on 4 um fingers.
set load [row {DL1 M9 M10 DL2} sg13_lv_pmos 4 0.5 {2 24 24 2} $y_load 0 90]

foreach device [concat $bottom $top $load] {
    place $device
}

# Substrate rings around both NMOS rows, one shared edge between them
set x_ring 14.4
box values -$x_ring -2.0 $x_ring 2.0
sg13g2::guard_ring_draw psc psd
box values -$x_ring 2.0 $x_ring 6.0
sg13g2::guard_ring_draw psc psd

# Well and tie ring of the load
set x_well 24.95
rect nwell [expr {-$x_well - 0.5}] [expr {$y_load - 3.5}] [expr {$x_well + 0.5}] [expr {$y_load + 3.5}]
box values -$x_well [expr {$y_load - 3.0}] $x_well [expr {$y_load + 3.0}]
sg13g2::guard_ring_draw nsc nsd

# Dummies to their rings
foreach name {DB1 DB2} {
    tie_dummy [find $bottom $name] -2.0
}
foreach name {DT1 DT2} {
    tie_dummy [find $top $name] 2.0
}
foreach name {DL1 DL2} {
    tie_dummy [find $load $name] [expr {$y_load - 3.0}]
}

# Straps of the active devices
foreach device [concat $bottom $top $load] {
    if {![string match D* [dict get $device name]]} {
        straps $device
    }
}

# Tracks: LO-I gates below the bottom row, RF below them
# Each LO pair is fed from the centre line. Its outer devices take their stubs at the inner end
# of the gate bus and its inner devices at the outer end, so both lines stay short. The line with
# the longer track runs nearer the row and the other gets the longer stubs, which balances p and n.
set stub_place {loip centre loin edge loqp centre loqn edge vb middle}
set track_loin -3.8
set track_loip -2.8
set track_rfp -5.2
set track_rfn -6.6
rect m5 -$x_ring [expr {$track_rfp - 0.5}] $x_ring [expr {$track_rfp + 0.5}]
rect m5 -$x_ring [expr {$track_rfn - 0.5}] $x_ring [expr {$track_rfn + 0.5}]

# Bottom quad wiring
set stubs_loip {}
set stubs_loin {}
foreach {name gate source} {M1 loip rfp M3 loin rfn M2 loin rfp M4 loip rfn} {
    set device [find $bottom $name]
    set x [dict get $device x]
    set y_bus [gate_bus $device -1]
    gate_bus $device 1
    set x_stub [stub_x $device [dict get $stub_place $gate]]
    gate_stub $x_stub $y_bus [set track_$gate]
    lappend stubs_$gate $x_stub
    foreach offset {-1.5 1.5} {
        riser $device source [expr {$x + $offset}] [set track_$source]
        riser $device drain [expr {$x + $offset}] 1.5
    }
}
foreach net {loip loin} {
    track [set track_$net] [set stubs_$net]
}

# Inner nodes x and y between the rows
rect m5 -12.5 1.1 -0.3 2.9
rect m5 0.3 1.1 12.5 2.9
box values -6.0 1.9 -5.9 2.0
label x c m5
box values 5.9 1.9 6.0 2.0
label y c m5

# Tracks: LO-Q gates and outputs above the top row, then vb and vcm
# vb and vcm stay about 2 um clear of the LO-Q pair, so that neither loads one side of it.
set track_loqn 8.0
set track_loqp 6.8
set track_outp 7.1
set track_outn 8.6
set track_vcm 11.4
set track_vb 10.4

# Top quad and common-gate wiring, sources to x or y, drains to the outputs
# Two risers a device, because M11 and M12 carry the whole core current in FM.
set risers_outp {}
set risers_outn {}
set stubs_loqp {}
set stubs_loqn {}
set stubs_vb {}
foreach {name gate drain} {M11 vb outp M5 loqp outp M6 loqn outn M7 loqn outp M8 loqp outn M12 vb outn} {
    set device [find $top $name]
    set x [dict get $device x]
    set y_bus [gate_bus $device 1]
    gate_bus $device -1
    set x_stub [stub_x $device [dict get $stub_place $gate]]
    gate_stub $x_stub $y_bus [set track_$gate]
    lappend stubs_$gate $x_stub
    foreach offset {-0.7 0.7} {
        riser $device source [expr {$x + $offset}] 2.5
        riser $device drain [expr {$x + $offset}] [set track_$drain]
        lappend risers_$drain [expr {$x + $offset}]
    }
}
foreach net {loqp loqn vb} {
    track [set track_$net] [set stubs_$net]
}

# Load wiring, risers kept clear of the top quad's crossing drains
rect m3 -$x_well [expr {$track_vcm - 0.25}] $x_well [expr {$track_vcm + 0.25}]
set track_vdd [expr {$y_load + 3.25}]
rect m5 [expr {-$x_well - 0.5}] [expr {$track_vdd - 0.75}] [expr {$x_well + 0.5}] [expr {$track_vdd + 0.75}]
foreach {name drain} {M9 outp M10 outn} {
    set device [find $load $name]
    set x [dict get $device x]
    set y_bus [gate_bus $device -1]
    gate_bus $device 1
    gate_stub [expr {$x - 4.0}] $y_bus $track_vcm
    gate_stub [expr {$x + 4.0}] $y_bus $track_vcm
    foreach offset {-6.0 0.0 6.0} {
        riser $device drain [expr {$x + $offset}] [set track_$drain]
        riser $device source [expr {$x + $offset}] $track_vdd
        lappend risers_$drain [expr {$x + $offset}]
    }
}

# Output tracks, mirrored spans stacked at two heights where they cross
foreach net {outp outn} {
    set xs [lsort -real [set risers_$net]]
    set y [set track_$net]
    rect m5 [expr {[lindex $xs 0] - 0.35}] [expr {$y - 0.5}] [expr {[lindex $xs end] + 0.35}] [expr {$y + 0.5}]
}

# Well ties up to the supply
foreach x {-20.0 -10.0 10.0 20.0} {
    rect m1 [expr {$x - 0.3}] [expr {$y_load + 3.08}] [expr {$x + 0.3}] [expr {$y_load + 3.8}]
    stack $x [expr {$y_load + 3.5}] 1 5
}

# Sense resistors on both sides, bulk tied to the NMOS rings
foreach name {R1 R2} x [list -$x_res $x_res] {
    box values $x $y_res $x $y_res
    magic::gencell sg13g2::rppd $name w 1 l 57 m 1 nx 1 bar 0 guard 1
    centre $name $x $y_res
}
rect m1 [expr {-$x_res + 1.14}] -0.25 [expr {-$x_ring - 0.08}] 0.25
rect m1 [expr {$x_ring + 0.08}] -0.25 [expr {$x_res - 1.14}] 0.25
set y_cms [expr {$y_res - 28.74}]
rect m2 -$x_res [expr {$y_cms - 0.185}] $x_res [expr {$y_cms + 0.185}]

# Ports in the schematic's order
pin vdd m5 0.0 $track_vdd
pin vss m1 -20.0 0.0
pin rfp m5 -$x_ring $track_rfp
pin rfn m5 $x_ring $track_rfn
pin loip m3 0.0 $track_loip
pin loin m3 0.0 $track_loin
pin loqp m3 0.0 $track_loqp
pin loqn m3 0.0 $track_loqn
pin vb m3 [expr {[lindex [lsort -real $stubs_vb] 0] + 0.05}] $track_vb
pin vcm m3 -$x_well $track_vcm
pin outp m5 [lindex [lsort -real $risers_outp] 0] $track_outp
pin outn m5 [lindex [lsort -real $risers_outn] end] $track_outn
pin ifp m2 -$x_res [expr {$y_res + 28.74}]
pin ifn m2 $x_res [expr {$y_res + 28.74}]
pin cms m2 0.0 $y_cms

# Write the GDS with the generated devices
select top cell
gds write figduo_core.gds
quit -noprompt
