# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/frontend.tcl
# writes frontend.gds in the working folder.

# PLACEMENT TABLES
# Unit source rows, top row first: 1 feeds VBE1, 2 feeds VBE2, D is a dummy.
# Q1's unit sits at column 3 of the middle row, the centroid of Q2's five. The
# outer ring is all dummies, so every active unit has a neighbour on each side,
# but the middle row's four active units sit next to each other.
set source_rows {
    {D D D D D D}
    {D D D D 2 D}
    {D 2 2 1 2 D}
    {D D D D 2 D}
    {D D D D D D}
}

# PNP rows, top row first: Q1 and Q2 cross-coupled inside a ring of dummies
set pnp_rows {
    {D D D D D D}
    {D 1 2 2 1 D}
    {D 2 1 1 2 D}
    {D D D D D D}
}

set source_pitch_x 20.0 ;# 0.4 um between neighbouring guard rings
set source_pitch_y 29.0 ;# room for two bus channels
set cascode_offset 9.9  ;# 0.4 um between the unit's and the cascode's guard rings
set pnp_pitch 7.5       ;# 2.3 um between base wells, above the 1.27 um well spacing

# Bus heights from the row's origin. VDDA runs between VBE1 and VBE2 as a shield.
set source_buses {VBPF 12.0 VBCF 13.2 VBE1 -12.0 VDDA -13.2 VBE2 -14.4}
set pnp_buses {VBE1 5.4 VBE2 7.1}
set trunk_x {VDDA -18.0 VBPF -16.5 VBCF -15.0 VBE1 -13.5 VBE2 -12.0}

drc off
cellname create frontend
load frontend
units microns
snap internal

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal3 stack at (x, y)
proc stack13 {x y} {
    square m1 $x $y 0.5
    square via1 $x $y 0.26
    square m2 $x $y 0.5
    square via2 $x $y 0.28
}

# metal2 to metal3 stack at (x, y)
proc stack23 {x y} {
    square m2 $x $y 0.5
    square via2 $x $y 0.28
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}

# metal3 bus from the trunks to x_end, tied to its own trunk
proc bus {net y x_end} {
    global trunk_x bus_ends
    set x_trunk [dict get $trunk_x $net]
    rect m3 [expr {$x_trunk - 0.4}] [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
    square via3 $x_trunk $y 0.32
    lappend bus_ends($net) $y
}

# DEVICE CELLS
# Gate contacts on the top edge only, so that the drain and source straps leave downwards.
box 0 0 0 0
set instance [magic::gencell_create sky130_fd_pr__pfet_01v8 sky130 \
    {w 20 l 15 nf 1 guard 1 botc 0 viagl 100}] ;# 300 um2 unit, as in the schematic
set unit_cell [instance list celldef $instance]
select cell $instance
delete
box 0 0 0 0
set instance [magic::gencell_create sky130_fd_pr__pfet_01v8_lvt sky130 \
    {w 20 l 0.5 nf 1 guard 1 botc 0}] ;# LVT cascode, as in the schematic
set cascode_cell [instance list celldef $instance]
select cell $instance
delete
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

# UNIT SOURCES AND CASCODES
# Unit source at (x, y), its cascode cascode_offset to the right. Strip and contact
# positions are those of the kit's generator for W = 20.
set columns [llength [lindex $source_rows 0]]
set x_end [expr {($columns - 1) * $source_pitch_x + $cascode_offset + 2.1}]
set row 0
foreach line $source_rows {
    set y [expr {-$row * $source_pitch_y}]
    foreach {net offset} $source_buses {
        switch $net {
            VDDA {set used 1}
            VBE1 - VBE2 {set used [expr {[lsearch $line [string index $net end]] >= 0}]}
            default {set used [expr {[lsearch -not $line D] >= 0}]}
        }
        if {$used} {
            bus $net [expr {$y + $offset}] $x_end
        }
    }

    set column 0
    foreach kind $line {
        set x [expr {$column * $source_pitch_x}]
        set xc [expr {$x + $cascode_offset}]
        place $unit_cell $x $y
        place $cascode_cell $xc $y

        # unit drain to cascode source
        rect m1 [expr {$x + 7.53}] [expr {$y - 0.3}] [expr {$xc - 0.28}] [expr {$y + 0.3}]

        # source and well tap to VDDA
        set y_vdda [expr {$y + [dict get $source_buses VDDA]}]
        rect m1 [expr {$x - 8.33}] [expr {$y_vdda - 0.25}] [expr {$x - 7.53}] [expr {$y - 10.0}]
        stack13 [expr {$x - 7.93}] $y_vdda

        if {$kind eq "D"} {
            # dummy: gate, source and drain joined to the well tap
            rect m1 [expr {$x - 8.33}] [expr {$y + 9.7}] [expr {$x + 7.76}] [expr {$y + 10.255}]
            rect m1 [expr {$xc - 0.51}] [expr {$y + 9.7}] [expr {$xc + 0.51}] [expr {$y + 10.255}]
        } else {
            set y_gate [expr {$y + [dict get $source_buses VBPF]}]
            rect m1 [expr {$x - 0.2}] [expr {$y + 10.025}] [expr {$x + 0.2}] [expr {$y_gate + 0.25}]
            stack13 $x $y_gate
            set y_gate [expr {$y + [dict get $source_buses VBCF]}]
            rect m1 [expr {$xc - 0.2}] [expr {$y + 10.025}] [expr {$xc + 0.2}] [expr {$y_gate + 0.25}]
            stack13 $xc $y_gate
            set y_drain [expr {$y + [dict get $source_buses VBE$kind]}]
            rect m1 [expr {$xc + 0.245}] [expr {$y_drain - 0.25}] [expr {$xc + 0.545}] [expr {$y - 10.0}]
            stack13 [expr {$xc + 0.395}] $y_drain
        }
        incr column
    }
    incr row
}

# one well for the whole source array
set y_bottom [expr {-($row - 1) * $source_pitch_y}]
rect nwell -10.0 [expr {$y_bottom - 15.2}] [expr {$x_end + 1.5}] 14.0

# PNP ARRAY
# Cells keep their own origin at the lower left. The bottom band of each row ties
# collectors and bases to VSSA; the emitters reach VBE1 and VBE2 in metal2.
set pnp_top [expr {$y_bottom - 20.0}]
set pnp_columns [llength [lindex $pnp_rows 0]]
set pnp_width [expr {$pnp_columns * $pnp_pitch}]
set pnp_left 0.0
set row 0
foreach line $pnp_rows {
    set y [expr {$pnp_top - ($row + 1) * $pnp_pitch}]
    set x_end [expr {$pnp_left + $pnp_width}]
    rect m1 [expr {$pnp_left - 1.5}] [expr {$y + 0.2}] $x_end [expr {$y + 1.28}]
    foreach {net offset} $pnp_buses {
        if {[lsearch $line [string index $net end]] >= 0} {
            bus $net [expr {$y + $offset}] $x_end
        }
    }

    set column 0
    foreach kind $line {
        set x [expr {$pnp_left + $column * $pnp_pitch}]
        place $pnp_cell $x $y

        # collector and base ring contacts
        for {set xm 0.6} {$xm < 6.2} {set xm [expr {$xm + 0.5}]} {
            square viali [expr {$x + $xm}] [expr {$y + 0.375}] 0.17
        }
        for {set xm 1.3} {$xm < 5.5} {set xm [expr {$xm + 0.5}]} {
            square viali [expr {$x + $xm}] [expr {$y + 1.125}] 0.17
        }

        set xe [expr {$x + 3.35}]
        set ye [expr {$y + 3.35}]
        if {$kind eq "D"} {
            rect m1 [expr {$xe - 0.25}] [expr {$y + 1.2}] [expr {$xe + 0.25}] [expr {$ye - 1.3}]
        } else {
            set y_bus [expr {$y + [dict get $pnp_buses VBE$kind]}]
            square via1 $xe $ye 0.26
            rect m2 [expr {$xe - 0.25}] [expr {$ye - 0.25}] [expr {$xe + 0.25}] [expr {$y_bus + 0.25}]
            stack23 $xe $y_bus
        }
        incr column
    }
    incr row
}

# VSSA strap down the left side of the PNP rows
set y_last [expr {$pnp_top - $row * $pnp_pitch}]
rect m1 [expr {$pnp_left - 1.5}] [expr {$y_last + 0.2}] [expr {$pnp_left - 0.7}] [expr {$pnp_top - $pnp_pitch + 1.28}]

# TRUNKS AND PORTS
foreach {net x} $trunk_x {
    set ys [lsort -real $bus_ends($net)]
    rect m4 [expr {$x - 0.4}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
    box [expr {$x - 0.4}] [expr {[lindex $ys end] - 0.4}] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
    label $net FreeSans 0.4 0 0 0 center metal4
}
box [expr {$pnp_left - 1.5}] [expr {$y_last + 0.2}] [expr {$pnp_left - 0.7}] [expr {$y_last + 1.0}]
label VSSA FreeSans 0.4 0 0 0 center metal1

set index 1
foreach net {VDDA VSSA VBPF VBCF VBE1 VBE2} {
    findlabel $net
    port make $index
    incr index
}

# OUTPUT
select top cell
gds write frontend.gds
quit -noprompt
