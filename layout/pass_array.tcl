# ============================================================================
# pass_array.tcl : pass, replica and dummy array in Magic
# ============================================================================

# Units are placed from the map below, drawn as seen from above.  P is a pass
# unit, R a replica unit and D a dummy with every terminal on VIN.  The two
# replica units sit diagonally across the centre, so their centroid is the
# pass device's, with the two core dummies on the other diagonal.
set map {
    DDDDDDDDDDDDDDDDDDDDDDDDDDDDDD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPRDPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPDRPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DPPPPPPPPPPPPPPPPPPPPPPPPPPPPD
    DDDDDDDDDDDDDDDDDDDDDDDDDDDDDD
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Units of 0.005 um.  A W 8 L 1 unit spans 1.58 by 8.97 um about its centre,
# source on the left and drain on the right, gate contacts at both ends.
set pitch_x 560
set pitch_y 1920
set rows    [llength $map]
set columns [string length [lindex $map 0]]
set centre_column [expr {($columns - 1) / 2}]

proc unit_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc unit_y {row}    { global pitch_y; return [expr {$row * $pitch_y}] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layer
}

# Cut rules of the kit's GDS output, as border, size and spacing.  Every via
# is drawn through this procedure, so its cuts are counted by net and level.
array set cut_rule {
    via1 {11  30  34}
    via2 { 8  40  40}
    via3 {12  40  40}
    via4 {38 160 160}
}

proc via {net layer x1 y1 x2 y2} {
    global cut_rule cuts arrays
    rect $layer $x1 $y1 $x2 $y2
    lassign $cut_rule($layer) border size space
    set across [expr {(abs($x2 - $x1) - 2 * $border + $space) / ($size + $space)}]
    set along  [expr {(abs($y2 - $y1) - 2 * $border + $space) / ($size + $space)}]
    incr cuts($net,$layer) [expr {$across * $along}]
    incr cuts(all,$layer)  [expr {$across * $along}]
    incr arrays($net,$layer)
}

proc site {row column} {
    global map rows
    return [string index [lindex $map [expr {$rows - 1 - $row}]] $column]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

drc off
snap internal
load pass_array -force
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 unit_0_0 w 8 l 1 nf 1 m 1 guard 0
set device [lindex [cellname list children pass_array] 0]
select cell unit_0_0
delete

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        box values $x $y $x $y
        getcell $device child 0 0
        identify unit_${row}_${column}

        # source and drain strips widened to take vias
        rect metal1 [expr {$x - 158}] [expr {$y - 788}] [expr {$x - 100}] [expr {$y + 788}]
        rect metal1 [expr {$x + 100}] [expr {$y - 788}] [expr {$x + 158}] [expr {$y + 788}]

        # source to the VIN strap
        set source_net [expr {[site $row $column] eq "D" ? "dummy" : "VIN"}]
        via $source_net via1 [expr {$x - 158}] [expr {$y + 80}] [expr {$x - 100}] [expr {$y + 740}]

        if {[site $row $column] eq "D"} {
            # dummy: gate, source and drain in one piece of metal1
            rect metal1 [expr {$x - 158}] [expr {$y - 887}] [expr {$x + 158}] [expr {$y + 887}]
            continue
        }

        # gate contacts at both ends, up to the gate lines
        foreach side {1 -1} {
            rect metal1 [expr {$x - 96}] [expr {$y + $side * 841}] [expr {$x + 96}] [expr {$y + $side * 924}]
            via GATE via1 [expr {$x - 60}] [expr {$y + $side * 856}] [expr {$x + 60}] [expr {$y + $side * 912}]
        }

        # pass drain to the VOUT strap; the replica's drain is taken below
        if {[site $row $column] eq "P"} {
            via VOUT via1 [expr {$x + 100}] [expr {$y - 740}] [expr {$x + 158}] [expr {$y - 80}]
        }
    }
}

# ----------------------------------------------------------------------------
# Straps and gate grid on metal2
# ----------------------------------------------------------------------------

# Each row has a VIN strap over the upper half of its units and a VOUT strap
# over the lower half.  The gate lines run between the rows and take both
# gate contacts of every unit.  Spines on metal3 join them at both sides.
set left   [expr {[unit_x 0] - 158}]
set right  [expr {[unit_x [expr {$columns - 1}]] + 158}]
set bottom [expr {[unit_y 0] - 897}]
set top    [expr {[unit_y [expr {$rows - 1}]] + 897}]
set ring_gap   240
set ring_width 120
set ring_left   [expr {$left - $ring_gap - $ring_width}]
set ring_right  [expr {$right + $ring_gap + $ring_width}]
set ring_bottom [expr {$bottom - $ring_gap - $ring_width}]
set ring_top    [expr {$top + $ring_gap + $ring_width}]
set core_left   [expr {[unit_x 1] - 280}]
set core_right  [expr {[unit_x [expr {$columns - 2}]] + 280}]

for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    rect metal2 [expr {$ring_left - 40}] [expr {$y + 40}] [expr {$ring_right + 40}] [expr {$y + 780}]
    if {$row > 0 && $row < $rows - 1} {
        rect metal2 $core_left [expr {$y - 780}] $core_right [expr {$y - 40}]
    }
}

for {set row 0} {$row < $rows - 1} {incr row} {
    set y [unit_y $row]
    rect metal2 [expr {[unit_x 0] - 160}] [expr {$y + 841}] [expr {[unit_x [expr {$columns - 1}]] + 160}] [expr {$y + 1079}]
    foreach column [list 0 [expr {$columns - 1}]] {
        set x [unit_x $column]
        via GATE via2 [expr {$x - 120}] [expr {$y + 860}] [expr {$x + 120}] [expr {$y + 1060}]
    }
}

foreach column [list 0 [expr {$columns - 1}]] {
    set x [unit_x $column]
    rect metal3 [expr {$x - 160}] [expr {[unit_y 0] + 841}] [expr {$x + 160}] [expr {[unit_y [expr {$rows - 2}]] + 1079}]
}

# ----------------------------------------------------------------------------
# Replica drains
# ----------------------------------------------------------------------------

# RDRAIN rises on a metal3 track between the two centre columns.  Each
# replica drain reaches it on an island cut out of its row's VOUT strap, and
# the VOUT via of the centre column steps aside where an island comes near.
set track_x [expr {[unit_x $centre_column] + 280}]
set track_bottom $top
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[site $row $column] ne "R"} { continue }
        set x [unit_x $column]
        set y [unit_y $row]
        set island_left  [expr {min($x + 90, $track_x - 75)}]
        set island_right [expr {max($x + 168, $track_x + 60)}]
        cut metal2 [expr {$island_left - 60}] [expr {$y - 780}] [expr {$island_right + 60}] [expr {$y - 40}]
        rect metal2 $island_left [expr {$y - 780}] $island_right [expr {$y - 40}]
        via RDRAIN via1 [expr {$x + 100}] [expr {$y - 740}] [expr {$x + 158}] [expr {$y - 80}]
        via RDRAIN via2 [expr {$track_x - 35}] [expr {$y - 720}] [expr {$track_x + 35}] [expr {$y - 100}]
        set track_bottom [expr {min($track_bottom, $y - 780)}]
        lappend islands [list $row $island_left]
    }
}
rect metal3 [expr {$track_x - 40}] $track_bottom [expr {$track_x + 40}] [expr {$ring_top + 400}]

# ----------------------------------------------------------------------------
# Stripes on metal3, VOUT plate on metal4, VIN plate on metal5
# ----------------------------------------------------------------------------

# VIN and VOUT alternate on metal3 stripes over the core columns.  VOUT
# steps up to the metal4 plate in every row.  VIN climbs through islands in
# the metal4 plate to the metal5 plate, in every other row of each stripe
# and staggered from stripe to stripe, so a row of the plate loses only seven
# holes of its width.
#
# Widths are set by the kit's tech LEF current densities (DCCURRENTDENSITY
# AVERAGE at Tj 90 C), scaled to 125 C by Black's equation with Ea 0.9 eV
# and n 2, a factor of 0.28: met1 and met2 0.79 mA/um, met3 and met4
# 1.9 mA/um, met5 2.85 mA/um.  A short can draw 110 mA, which crosses the
# 78.4 um metal5 plate at 1.4 mA/um and the metal4 plate, 63 um wide across a
# row of islands, at 1.75 mA/um.  Each unit's 0.22 mA runs 0.76 mA/um in its
# 0.29 um metal1 strip, and each of the 140 VIN stacks carries 0.8 mA
# through two via4 cuts rated 0.7 mA each.
set plate_bottom [expr {[unit_y 0] - 780}]
set plate_top    [expr {[unit_y [expr {$rows - 1}]] + 780}]
rect metal4 $core_left $plate_bottom $core_right $plate_top
rect metal5 $core_left $plate_bottom $core_right $plate_top

for {set column 1} {$column < $columns - 1} {incr column} {
    set x [unit_x $column]
    rect metal3 [expr {$x - 160}] $plate_bottom [expr {$x + 160}] $plate_top
    set stripe [expr {($column - 1) / 2}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [unit_y $row]
        if {$column % 2 == 1} {
            via VIN via2 [expr {$x - 140}] [expr {$y + 100}] [expr {$x + 140}] [expr {$y + 720}]
            if {($row + $stripe) % 2 == 0} {
                cut  metal4 [expr {$x - 220}] [expr {$y - 20}] [expr {$x + 220}] [expr {$y + 840}]
                rect metal4 [expr {$x - 140}] [expr {$y + 60}] [expr {$x + 140}] [expr {$y + 760}]
                via VIN via3 [expr {$x - 120}] [expr {$y + 100}] [expr {$x + 120}] [expr {$y + 720}]
                via VIN via4 [expr {$x - 120}] [expr {$y + 120}] [expr {$x + 120}] [expr {$y + 700}]
            }
        } elseif {$row > 0 && $row < $rows - 1} {
            set via_right [expr {$x + 140}]
            foreach island $islands {
                set gap [expr {[lindex $island 1] - $via_right}]
                if {[lindex $island 0] == $row && $gap > -280 && $gap < 70} {
                    set via_right [expr {[lindex $island 1] - 90}]
                }
            }
            via VOUT via2 [expr {$x - 140}] [expr {$y - 720}] $via_right [expr {$y - 100}]
            via VOUT via3 [expr {$x - 140}] [expr {$y - 720}] $via_right [expr {$y - 100}]
        }
    }
}

# ----------------------------------------------------------------------------
# Kelvin sense tap
# ----------------------------------------------------------------------------

# VSENSE rises on its own metal3 track in the gap left of the centre column
# and meets that column's VOUT stripe once, at mid-height, so it reads the
# drain network at the centroid and carries no load current.  The LVS check
# allows no 0 V source in the schematic, so VSENSE cannot be the VOUT net
# itself.  The stub's last 0.4 um is a one-square metal3 resistor instead,
# which the schematic holds as RTAP.
set tap_x [expr {[unit_x [expr {$centre_column - 1}]] + 280}]
set tap_y [expr {([unit_y [expr {$rows / 2 - 1}]] + [unit_y [expr {$rows / 2}]]) / 2}]
set stripe_left [expr {[unit_x $centre_column] - 160}]
rect metal3  [expr {$tap_x - 40}] [expr {$tap_y - 40}] [unit_x $centre_column] [expr {$tap_y + 40}]
rect rmetal3 [expr {$tap_x + 40}] [expr {$tap_y - 40}] $stripe_left [expr {$tap_y + 40}]
rect metal3  [expr {$tap_x - 40}] [expr {$tap_y - 40}] [expr {$tap_x + 40}] [expr {$ring_top + 400}]

# ----------------------------------------------------------------------------
# Well and tap ring
# ----------------------------------------------------------------------------

# One n-well under the whole array, tied to VIN by an n-tap ring that meets
# every VIN strap.
rect nwell [expr {$ring_left - 100}] [expr {$ring_bottom - 100}] [expr {$ring_right + 100}] [expr {$ring_top + 100}]

set sides [list \
    [list $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top] \
    [list [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top] \
    [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]] \
    [list $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top]]
foreach side $sides {
    lassign $side x1 y1 x2 y2
    rect mvnsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach side $sides {
    lassign $side x1 y1 x2 y2
    set x1 [expr {$x1 + 43}]
    set x2 [expr {$x2 - 43}]
    set y1 [expr {$y1 + 43}]
    set y2 [expr {$y2 - 43}]
    rect mvnsc $x1 $y1 $x2 $y2
    rect mcon  $x1 $y1 $x2 $y2
}

# Latch-up asks for an n-tap within 15 um of every p-diffusion, so two tap
# columns run between the units, placed symmetrically about the centre.
foreach column {9 19} {
    set x [expr {[unit_x $column] + $pitch_x / 2 - $ring_width / 2}]
    lappend sides [list $x $ring_bottom [expr {$x + $ring_width}] $ring_top]
    rect mvnsubdiff $x $ring_bottom [expr {$x + $ring_width}] $ring_top
    rect locali $x $ring_bottom [expr {$x + $ring_width}] $ring_top
    rect metal1 $x $ring_bottom [expr {$x + $ring_width}] $ring_top
    rect mvnsc [expr {$x + 43}] [expr {$ring_bottom + 43}] [expr {$x + $ring_width - 43}] [expr {$ring_top - 43}]
    rect mcon  [expr {$x + 43}] [expr {$ring_bottom + 43}] [expr {$x + $ring_width - 43}] [expr {$ring_top - 43}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    foreach x [list $ring_left [expr {$ring_right - $ring_width}]] {
        via ring via1 $x [expr {$y + 100}] [expr {$x + $ring_width}] [expr {$y + 720}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# VIN and VOUT take the whole top and bottom edge of their plates, so a
# route onto them can carry the 110 mA of a short.
set middle_y [expr {([unit_y 0] + [unit_y [expr {$rows - 1}]]) / 2}]
port_label VIN    metal5 $core_left [expr {$plate_top - 400}] $core_right $plate_top 1
port_label GATE   metal3 [expr {[unit_x 0] - 160}] $middle_y [expr {[unit_x 0] + 160}] [expr {$middle_y + 200}] 2
port_label VOUT   metal4 $core_left $plate_bottom $core_right [expr {$plate_bottom + 400}] 3
port_label RDRAIN metal3 [expr {$track_x - 40}] [expr {$ring_top + 300}] [expr {$track_x + 40}] [expr {$ring_top + 400}] 4
port_label VSENSE metal3 [expr {$tap_x - 40}] [expr {$ring_top + 300}] [expr {$tap_x + 40}] [expr {$ring_top + 400}] 5

# ----------------------------------------------------------------------------
# Via counts
# ----------------------------------------------------------------------------

# The cuts that Magic writes are counted over the whole cell and must equal
# the sum over every drawn via, or the count by net would be wrong.
select top cell
foreach layer {via1 via2 via3 via4} {
    feedback clear
    box values [expr {$ring_left - 400}] [expr {$ring_bottom - 400}] [expr {$ring_right + 400}] [expr {$ring_top + 800}]
    cif see [string toupper $layer]
    set written [feedback count]
    if {$written != $cuts(all,$layer)} {
        error "$layer: $written cuts written, $cuts(all,$layer) drawn"
    }
}
feedback clear

foreach net {VIN VOUT GATE RDRAIN} {
    foreach layer {via1 via2 via3 via4} {
        if {![info exists cuts($net,$layer)]} { continue }
        puts [format "vias %-6s %s %5d cuts in %3d arrays" $net $layer $cuts($net,$layer) $arrays($net,$layer)]
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

file mkdir build
gds write build/pass_array.gds
quit -noprompt
