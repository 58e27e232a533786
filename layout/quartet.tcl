# ==============================================================================
# quartet.tcl : top layout of the four slices and the select mux
# ==============================================================================

foreach cell {summer strongarm sel_mux} {
    source layout/$cell.tcl
}

namespace eval quartet {
    variable cells  {}
    variable places {}
    variable slices {}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc quartet::rect {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                      [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %.3f $value}]
    paint $layer
}

proc quartet::pad {layer x y width {height {}}} {
    if {$height eq ""} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Wire through a list of points
proc quartet::wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Vias stacked from metal `from` up to metal `to`. The metal3 and metal4
# landings are 0.5 um square, so that a lone landing meets the minimum area.
proc quartet::via {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {
                pad metal1 $x $y 0.32
                pad metal2 $x $y 0.37 0.32
                pad via1 $x $y 0.26
            }
            2 {
                pad metal2 $x $y 0.37 0.28
                pad metal3 $x $y 0.5
                pad via2 $x $y 0.28
            }
            3 {
                pad metal3 $x $y 0.5
                pad metal4 $x $y 0.5
                pad via3 $x $y 0.32
            }
        }
    }
}

proc quartet::tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc quartet::pin {name layer index x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# ------------------------------------------------------------------------------
# Leaf cells and their instances
# ------------------------------------------------------------------------------

# Leaf cell size and pins
proc quartet::survey {cell names} {
    variable cells
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set cells $cell size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach name $names {
        box values 0 0 0 0
        findlabel $name
        set found [box values]
        if {$found eq {0 0 0 0}} {
            error "cell $cell has no pin $name"
        }
        dict set cells $cell pins $name $found
    }
    select clear
}

proc quartet::size {cell} {
    variable cells
    return [dict get $cells $cell size]
}

# Instance by its lower-left corner, mirrored within its outline
proc quartet::place {cell name x y mirrored} {
    variable places
    lassign [size $cell] width
    set anchor [expr {$mirrored ? $x + $width : $x}]
    set orient [expr {$mirrored ? "h" : "0"}]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3f $anchor] [format %.3f $y]
    identify $name
    select clear
    dict set places $name [list $cell $x $y $mirrored]
}

# Instance pin in top coordinates
proc quartet::at {name pin} {
    variable cells
    variable places
    lassign [dict get $places $name] cell x y mirrored
    lassign [dict get $cells $cell pins $pin] x1 y1 x2 y2
    if {$mirrored} {
        lassign [size $cell] width
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc quartet::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Slice offset to top x
proc quartet::across {slice local} {
    variable slices
    lassign [dict get $slices $slice] x mirrored
    lassign [size summer] width
    return [expr {$mirrored ? $x + $width - $local : $x + $local}]
}

# ------------------------------------------------------------------------------
# The top cell
# ------------------------------------------------------------------------------

proc quartet::draw {} {
    variable slices

    draw_summer
    draw_strongarm
    draw_sel_mux
    units microns
    survey summer {vdd vss inp inn nbias idacp idacn outp outn}
    survey strongarm {vdd vss clk inp inn q}
    survey sel_mux {vdd vss clk q00 q01 q10 q11 dother d dself}

    cellname create quartet
    load quartet
    lassign [size summer] sum_w sum_h
    lassign [size strongarm] arm_w arm_h
    lassign [size sel_mux] mux_w mux_h

    # floorplan (um)
    set bus_y     {inp 2.5 inn 1.6 nbias 0.7}
    set bus_w     0.5
    set base      3.4
    set top       [expr {$base + $sum_h + $arm_h}]
    set level2    [expr {$top + 0.6}]
    set level1    [expr {$top + 1.4}]
    set edge      [expr {$top + 2.0}]
    set land      [expr {$top - 0.2}]
    set gap       0.2
    set pitch     [expr {$sum_w + $gap}]
    set mux_x     [expr {$pitch + $sum_w}]
    set mux_y     [expr {$top - $mux_h}]
    set width     [expr {2 * ($pitch + $sum_w) + $mux_w}]
    set arm_x     [expr {($sum_w - $arm_w) / 2.0}]

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # The right pair is the left pair mirrored about the mux centre line.
    # The summers of a pair stand apart by a gap, because their guard rings
    # lie 0.26 um apart when abutted, under the 0.27 um tap spacing.
    set slices [dict create \
        00 [list 0 0] \
        01 [list $pitch 0] \
        10 [list [expr {$mux_x + $mux_w}] 1] \
        11 [list [expr {$mux_x + $mux_w + $pitch}] 1]]
    dict for {slice spot} $slices {
        lassign $spot x mirrored
        place summer Xsum$slice $x $base $mirrored
        place strongarm Xsa$slice [expr {$x + $arm_x}] [expr {$base + $sum_h}] $mirrored
    }
    place sel_mux Xmux $mux_x $mux_y 0

    # summer rails bridged across the gap
    foreach pair {{00 01} {10 11}} {
        lassign $pair left right
        foreach rail {vss vdd} {
            lassign [at Xsum$left $rail] x1 y1 x2 y2
            lassign [at Xsum$right $rail] x3 y3 x4 y4
            rect metal1 [expr {min($x2, $x4)}] $y1 [expr {max($x1, $x3)}] $y2
        }
    }

    # --------------------------------------------------------------------------
    # Summer outputs to slicer inputs
    # --------------------------------------------------------------------------

    # Each output steps sideways on metal2 across the seam between the
    # two cells, the p and n steps mirrored about the slice centre
    foreach slice [dict keys $slices] {
        foreach out {outp outn} in {inp inn} net {sp sn} {
            lassign [at Xsum$slice $out] ox1 oy1 ox2 oy2
            lassign [at Xsa$slice $in] ix1 iy1 ix2 iy2
            tag $net$slice metal2 [expr {min($ox1, $ix1)}] [expr {$oy2 - 0.22}] \
                [expr {max($ox2, $ix2)}] [expr {$iy1 + 0.04}]
        }
    }

    # --------------------------------------------------------------------------
    # Input buses, bias and threshold currents
    # --------------------------------------------------------------------------

    set index 4
    foreach {net y} $bus_y {
        wire metal3 $bus_w [list [expr {$bus_w / 2.0}] $y [expr {$width - $bus_w / 2.0}] $y]
        pin $net metal3 $index 0 [expr {$y - $bus_w / 2.0}] $bus_w [expr {$y + $bus_w / 2.0}]
        incr index
        foreach slice [dict keys $slices] {
            lassign [at Xsum$slice $net] x1 y1 x2 y2
            rect metal2 $x1 $y $x2 [expr {$y1 + 0.1}]
            via 2 3 [expr {($x1 + $x2) / 2.0}] $y
        }
    }
    foreach slice [dict keys $slices] {
        foreach side {p n} {
            lassign [at Xsum$slice idac$side] x1 y1 x2 y2
            rect metal2 $x1 0 $x2 [expr {$y1 + 0.1}]
            pin idac$slice$side metal2 $index $x1 0 $x2 0.3
            incr index
        }
    }

    # --------------------------------------------------------------------------
    # Decisions to the mux
    # --------------------------------------------------------------------------

    # Each q leaves its slicer downwards over the cell, runs across to a
    # column beside the mux and steps onto the mux pin on metal2. The far
    # slice takes the lower row and the outer column, so that no two routes
    # cross.
    set q_top [expr {max([lindex [at Xmux q00] 3], [lindex [at Xmux q01] 3])}]
    foreach slice {00 01 10 11} far {1 0 0 1} {
        set qx [lindex [centre [at Xsa$slice q]] 0]
        lassign [at Xmux q$slice] px1 py1 px2 py2
        set py [expr {($py1 + $py2) / 2.0}]
        set row [expr {$q_top + ($far ? 0.65 : 1.45)}]
        set step [expr {$far ? 2.5 : 1.5}]
        if {[lindex [dict get $slices $slice] 1]} {
            set column [expr {$px2 + $step}]
            set stub [list [expr {$column + 0.185}] $px1]
        } else {
            set column [expr {$px1 - $step}]
            set stub [list [expr {$column - 0.185}] $px2]
        }
        via 2 3 $qx $land
        wire metal3 0.4 [list $qx $land $qx $row $column $row $column $py]
        via 2 3 $column $py
        tag q$slice metal2 [lindex $stub 0] $py1 [lindex $stub 1] $py2
    }

    # --------------------------------------------------------------------------
    # Clock tree
    # --------------------------------------------------------------------------

    # Root over the mux centre, one branch point over each slice pair and
    # a drop to each slicer: the four paths have the same length. The mux
    # clock drops straight from the root.
    foreach pair {{00 01} {10 11}} {
        set ends {}
        foreach slice $pair {
            set x [lindex [centre [at Xsa$slice clk]] 0]
            via 2 3 $x $land
            wire metal3 0.5 [list $x $land $x $level2]
            via 3 4 $x $level2
            lappend ends $x
        }
        wire metal4 0.5 [list [lindex $ends 0] $level2 [lindex $ends 1] $level2]
        set branch [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
        wire metal3 0.5 [list $branch $level2 $branch $level1]
        via 3 4 $branch $level2
        via 3 4 $branch $level1
        lappend branches $branch
    }
    wire metal4 0.5 [list [lindex $branches 0] $level1 [lindex $branches 1] $level1]
    set root [lindex [centre [at Xmux clk]] 0]
    via 2 3 $root $land
    wire metal3 0.5 [list $root $land $root [expr {$edge - 0.25}]]
    via 3 4 $root $level1
    pin clk metal3 3 [expr {$root - 0.25}] [expr {$edge - 0.3}] [expr {$root + 0.25}] $edge

    # --------------------------------------------------------------------------
    # Mux outputs
    # --------------------------------------------------------------------------

    set index 15
    foreach net {dother d dself} {
        lassign [at Xmux $net] x1 y1 x2 y2
        rect metal2 $x1 0 $x2 [expr {$y1 + 0.1}]
        pin $net metal2 $index $x1 0 $x2 0.3
        incr index
    }

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------

    # Three metal3 straps run the full width along the summer rails and the
    # slicer ground rail. Metal4 straps join them to each other and to the
    # rails of the slicer tops and the mux.
    foreach {name rail} {Xsum00 vss  Xsum00 vdd  Xsa00 vss} {
        lassign [at $name $rail] x1 y1 x2 y2
        rect metal3 0 $y1 $width $y2
    }
    set sum_vss [lindex [centre [at Xsum00 vss]] 1]
    set sum_vdd [lindex [centre [at Xsum00 vdd]] 1]
    set arm_vss [lindex [centre [at Xsa00 vss]] 1]
    set arm_vdd [lindex [centre [at Xsa00 vdd]] 1]
    set mux_vss [lindex [centre [at Xmux vss]] 1]
    set mux_vdd [lindex [centre [at Xmux vdd]] 1]

    # rail vias on columns where the cells leave metal2 free
    foreach slice [dict keys $slices] {
        foreach x {4.35 9.65 15.45 20.75} {
            via 1 3 [across $slice $x] $sum_vss
        }
        foreach x {2.5 12.55 22.6} {
            via 1 3 [across $slice $x] $sum_vdd
        }
        foreach x {0.6 7.0 13.4} {
            via 1 3 [across $slice [expr {$arm_x + $x}]] $arm_vss
        }
        foreach x {1.0 13.0} {
            set x [across $slice [expr {$arm_x + $x}]]
            via 1 4 $x $arm_vdd
            via 3 4 $x $sum_vdd
            wire metal4 0.5 [list $x $sum_vdd $x $arm_vdd]
        }
        foreach x {3.0 22.1} {
            set x [across $slice $x]
            via 3 4 $x $sum_vss
            via 3 4 $x $arm_vss
            wire metal4 0.5 [list $x $sum_vss $x $arm_vss]
        }
    }
    foreach x {2.0 6.0 25.4 29.4} {
        set x [expr {$mux_x + $x}]
        via 1 4 $x $mux_vss
        via 3 4 $x $arm_vss
        via 3 4 $x $sum_vss
        wire metal4 0.5 [list $x $sum_vss $x $mux_vss]
    }
    foreach x {4.0 8.0 23.4 27.4} {
        set x [expr {$mux_x + $x}]
        via 1 4 $x $mux_vdd
        via 3 4 $x $sum_vdd
        wire metal4 0.5 [list $x $sum_vdd $x $mux_vdd]
    }
    foreach {net index} {vdd 1 vss 2} {
        lassign [at Xsum00 $net] x1 y1 x2 y2
        pin $net metal3 $index 0 $y1 0.5 $y2
    }

    select clear
    box values 0 0 0 0
}

# ------------------------------------------------------------------------------
# Build and write
# ------------------------------------------------------------------------------

# The GDS is written before any DRC style is chosen: after drc(full) Magic
# drops the high-resistance poly implant from its GDS output.
quartet::draw
file mkdir build/layout
cd build/layout
load quartet
writeall force
gds write quartet.gds
quit -noprompt
