# ==============================================================================
# nectile_tile.tcl  Drawn 8T bitcell and the 4 by 4 test tile
# ==============================================================================
# Run from the project root in Magic batch mode with the kit's magicrc.

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
set cellmap   build/macro/cellmap.csv
set out_dir   build/layout
set tile      nectile_tile
set rows      {60 61 62 63}
set columns   {28 29 30 31}

# Rows alternate in y about the shared rails, so the row pitch is the
# distance from the vss rail's center to the vdd rail's center.
set cell_width  3.89
set vss_center  0.22
set vdd_center  3.865
set cell_height [expr {$vdd_center - $vss_center}]

# Power straps left of the array, on metal2
set vss_strap {-0.66 -0.36}
set vdd_strap {-1.10 -0.80}

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------
# Cell coordinates to tile coordinates, mirrored in y on flipped rows
proc place_box {x1 y1 x2 y2} {
    global origin_x origin_y flipped
    set x1 [expr {$origin_x + $x1}]
    set x2 [expr {$origin_x + $x2}]
    if {$flipped} {
        lassign [list [expr {$origin_y - $y2}] [expr {$origin_y - $y1}]] y1 y2
    } else {
        set y1 [expr {$origin_y + $y1}]
        set y2 [expr {$origin_y + $y2}]
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc place_row {row_index} {
    global origin_x origin_y flipped cell_height vdd_center
    set pair [expr {$row_index / 2}]
    set origin_x 0
    set flipped [expr {$row_index % 2}]
    set origin_y [expr {2 * $pair * $cell_height + $flipped * 2 * $vdd_center}]
}

# Diffusion contact with local interconnect, the li pad stretched in y
proc diff_contact {contact x y} {
    rect $contact $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect locali $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
}

# Stack from a diffusion contact up to a metal2 bitline
proc bitline_stack {x y} {
    rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.075}] [expr {$y - 0.075}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect via1 [expr {$x - 0.045}] [expr {$y - 0.045}] [expr {$x + 0.215}] [expr {$y + 0.215}]
}

# Poly contact on a pad, li stretched in x or y
proc poly_contact {x y stretch} {
    rect poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect polycont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    if {$stretch eq "x"} {
        rect locali [expr {$x - 0.08}] $y [expr {$x + 0.25}] [expr {$y + 0.17}]
    } else {
        rect locali $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    }
}

# Via1 from a rail to its strap, metal1 widened to the via's enclosure
proc strap_via {x y} {
    rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect metal1 [expr {$x - 0.03}] [expr {$y - 0.03}] [expr {$x + 0.29}] [expr {$y + 0.29}]
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# One footprint for every variant. Read stack and storage NMOS take nfet or
# nfetlvt, the pull-ups are pfet. Both inverters are translated copies, with
# source on the left and drain on the right.
proc draw_cell {read_fet storage_fet} {
    global cell_width

    # wells and taps
    rect nwell     0 2.87 $cell_width 4.17
    rect nsubdiff  0 3.74 $cell_width 3.99
    rect psubdiff  0 0.135 $cell_width 0.305

    # read stack, shared source and left inverter with its access device
    rect ndiff 0.135 1.27 2.275 1.69
    rect ndiff 1.10  1.27 1.75  2.11
    # right inverter with its access device
    rect ndiff 2.545 1.27 3.755 1.69
    rect ndiff 2.545 1.27 3.23  2.11
    # pull-ups
    rect pdiff 0.99 3.05 1.86 3.47
    rect pdiff 2.47 3.05 3.34 3.47

    # rwl gate down to its track
    rect poly 0.42 0.46 0.57 1.82
    poly_contact 0.41 0.54 x
    # read gate on q, contact above the read diffusion
    rect poly 0.78 1.14 0.93 2.36
    poly_contact 0.70 2.11 y
    # left inverter gate qb: 0.15 um over ndiff, 0.30 um over pdiff
    rect poly 1.35 1.14 1.50 2.60
    rect poly 1.275 2.56 1.575 3.60
    poly_contact 1.135 2.64 x
    rect poly 1.085 2.56 1.40 2.89
    # right inverter gate q
    rect poly 2.83 1.14 2.98 2.60
    rect poly 2.755 2.55 3.055 3.60
    poly_contact 2.68 2.30 y
    # write access gates down to the wwl track
    rect poly 1.84 0.83 1.99 1.82
    poly_contact 1.83 0.91 x
    rect poly 3.32 0.83 3.47 1.82
    poly_contact 3.31 0.91 x

    # gate devices of each variant
    rect $read_fet    0.42 1.27 0.57 1.69
    rect $read_fet    0.78 1.27 0.93 1.69
    rect $storage_fet 1.35 1.27 1.50 2.11
    rect $storage_fet 1.84 1.27 1.99 1.69
    rect $storage_fet 2.83 1.27 2.98 2.11
    rect $storage_fet 3.32 1.27 3.47 1.69
    rect pfet 1.275 3.05 1.575 3.47
    rect pfet 2.755 3.05 3.055 3.47

    # diffusion contacts
    diff_contact ndc 0.195 1.395
    diff_contact ndc 1.055 1.395
    diff_contact ndc 1.555 1.395
    diff_contact ndc 2.045 1.395
    diff_contact ndc 2.605 1.395
    diff_contact ndc 3.035 1.395
    diff_contact ndc 3.525 1.395
    diff_contact pdc 1.05 3.175
    diff_contact pdc 1.63 3.175
    diff_contact pdc 2.53 3.175
    diff_contact pdc 3.11 3.175

    # vss from both sources down to the substrate tap and rail
    foreach x {1.055 2.605} {
        rect locali $x 0.055 [expr {$x + 0.17}] 1.645
        rect psubdiffcont $x 0.135 [expr {$x + 0.17}] 0.305
        rect viali $x 0.135 [expr {$x + 0.17}] 0.305
    }
    # vdd from both sources up to the well tap and rail
    foreach x {1.05 2.53} {
        rect locali $x 3.095 [expr {$x + 0.17}] 4.03
        rect nsubdiffcont $x 3.78 [expr {$x + 0.17}] 3.95
        rect viali $x 3.78 [expr {$x + 0.17}] 3.95
    }

    # q: both drains, the read gate and the right gate
    rect locali 1.555 1.315 1.80 3.425
    rect locali 0.70 2.30 2.85 2.47
    # qb: both drains, then metal1 back to the left gate
    rect locali 3.035 1.315 3.28 3.425
    rect viali 1.135 2.64 1.305 2.81
    rect viali 3.06 2.64 3.23 2.81
    rect metal1 1.075 2.61 3.29 2.84

    # wordline contacts
    rect viali 0.41 0.54 0.58 0.71
    rect viali 1.83 0.91 2.0 1.08
    rect viali 3.31 0.91 3.48 1.08

    # rails and wordlines on metal1
    rect metal1 0 0.07 $cell_width 0.37
    rect metal1 0 0.51 $cell_width 0.74
    rect metal1 0 0.88 $cell_width 1.11
    rect metal1 0 3.715 $cell_width 4.015

    # bitline contacts up to metal2: rbl, wbl, wblb
    bitline_stack 0.195 1.395
    bitline_stack 2.045 1.395
    bitline_stack 3.525 1.395

    # rbl jog on metal2 from its contact to the track
    rect metal2 0.14 1.32 0.995 1.64
}

# ------------------------------------------------------------------------------
# Cell map
# ------------------------------------------------------------------------------
set handle [open $cellmap r]
gets $handle
while {[gets $handle line] >= 0} {
    lassign [split [string trim $line] ,] row column variant
    set variant_at($row,$column) $variant
}
close $handle

proc gate_layers {variant} {
    switch -- $variant {
        rlvt_slvt {return {nfetlvt nfetlvt}}
        rlvt_sstd {return {nfetlvt nfet}}
        rstd_slvt {return {nfet nfetlvt}}
        rstd_sstd {return {nfet nfet}}
        default   {error "unknown variant $variant in the cell map"}
    }
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# Row 60 at the bottom, column 28 at the left, so the chosen variant at row 63,
# column 31 is the top right cell. Odd rows are mirrored in y.
load $tile
set row_index 0
foreach row $rows {
    set column_index 0
    foreach column $columns {
        if {![info exists variant_at($row,$column)]} {
            error "cell map has no entry for row $row, column $column"
        }
        place_row $row_index
        set origin_x [expr {$column_index * $cell_width}]
        draw_cell {*}[gate_layers $variant_at($row,$column)]
        incr column_index
    }
    incr row_index
}

set width  [expr {[llength $columns] * $cell_width}]
set height [expr {[llength $rows] * $cell_height + 2 * $vss_center}]
set origin_x 0
set origin_y 0
set flipped 0

# Bitlines on metal2, full tile height. rbl is drawn at minimum width midway
# between the left neighbour's wblb and its own wbl to cut its coupling.
set column_index 0
foreach column $columns {
    set x [expr {$column_index * $cell_width}]
    foreach {name left right} {rbl 0.855 0.995 wbl 1.99 2.27 wblb 3.47 3.75} {
        rect metal2 [expr {$x + $left}] 0 [expr {$x + $right}] $height
        box values [expr {$x + $left}]um 0um [expr {$x + $right}]um 0.28um
        label $name$column c metal2
    }
    incr column_index
}

# Rails out to the straps, each rail tied down with via1
set row_index 0
foreach row $rows {
    place_row $row_index
    rect metal1 [expr {[lindex $vss_strap 0] - 0.1}] 0.07 0 0.37
    rect metal1 [lindex $vdd_strap 0] 3.715 0 4.015
    strap_via [expr {[lindex $vss_strap 0] + 0.02}] 0.09
    strap_via [expr {[lindex $vdd_strap 0] + 0.02}] 3.735
    rect nwell -0.2 2.87 [expr {$width + 0.2}] 4.17
    place_box 0 0.51 0.3 0.74
    label rwl$row c metal1
    place_box 0 0.88 0.3 1.11
    label wwl$row c metal1
    incr row_index
}
set origin_x 0
set origin_y 0
set flipped 0
rect metal2 [lindex $vss_strap 0] 0 [lindex $vss_strap 1] $height
rect metal2 [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] $height
box values [lindex $vss_strap 0]um 0um [lindex $vss_strap 1]um 0.3um
label vss c metal2
box values [lindex $vdd_strap 0]um 0um [lindex $vdd_strap 1]um 0.3um
label vdd c metal2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
set bits [expr {[llength $rows] * [llength $columns]}]
set left [lindex $vdd_strap 0]
set tile_area [expr {($width - $left) * $height}]
puts [format "cell = %.3f um x %.3f um, %.2f um2" $cell_width $cell_height \
          [expr {$cell_width * $cell_height}]]
puts [format "tile = %.3f um x %.3f um, %.2f um2, %.2f um2 per bit" \
          [expr {$width - $left}] $height $tile_area [expr {$tile_area / $bits}]]

file mkdir $out_dir
select top cell
gds write $out_dir/$tile.gds
save $out_dir/$tile.mag
quit -noprompt
