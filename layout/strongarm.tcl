# ==============================================================================
# strongarm.tcl : StrongARM slicer with SR output latch
# ==============================================================================

namespace eval strongarm {

    # Outline, with x measured from the vertical centre line. The finger
    # pitch leaves room for one met2 column between neighbouring devices.
    variable centre   7.0
    variable width   14.0
    variable height  23.6
    variable pitch    1.3
    variable ring     6.65

    # Diffusion edges of the device rows
    variable tail_bottom     0.8
    variable pair_bottom     3.55
    variable cross_bottom    6.5
    variable nbuffer_top    12.1
    variable pbuffer_bottom 16.04
    variable reset_bottom   20.83

    # Tracks and tap lines
    variable clk_low     2.075
    variable tail_y      2.475
    variable input_low   2.875
    variable input_high  3.275
    variable xp_y        5.82
    variable xn_y        6.22
    variable outp_low    8.775
    variable outn_low    9.175
    variable bar_y       9.65
    variable gate_y     12.375
    variable bn_y       12.775
    variable bp_y       13.175
    variable ptap_y     13.595
    variable nring_y    14.5
    variable qb_y       14.92
    variable q_y        15.32
    variable vdd_y      19.31
    variable outp_high  19.71
    variable outn_high  20.11
    variable clk_high   20.51
    variable nring_top  23.3
}

# ------------------------------------------------------------------------------
# Geometry helpers (x arguments are offsets from the centre line)
# ------------------------------------------------------------------------------

proc strongarm::slot {k} {
    variable pitch
    return [expr {$pitch / 2.0 + $k * $pitch}]
}

proc strongarm::inner {k} { return [expr {[slot $k] - 0.22}] }
proc strongarm::outer {k} { return [expr {[slot $k] + 0.22}] }

proc strongarm::area {layer x1 y1 x2 y2} {
    variable centre
    set left  [expr {$centre + min($x1, $x2)}]
    set right [expr {$centre + max($x1, $x2)}]
    set low   [expr {min($y1, $y2)}]
    set high  [expr {max($y1, $y2)}]
    box values {*}[lmap v [list $left $low $right $high] {format %.3fum $v}]
    paint $layer
}

proc strongarm::via {x y {along h}} {
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    area metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$along eq "h"} {
        area metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        area metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

proc strongarm::mcon {x y} {
    area mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    area metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc strongarm::track {y x1 x2} {
    area metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc strongarm::riser {x y1 y2} {
    area metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc strongarm::strap {x y1 y2} {
    area metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc strongarm::column {x y1 y2} {
    area locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Single-finger kit device, placed by its diffusion: x centre and lower edge.
# The margins are those of the generator's bounding box for each gate side.
proc strongarm::fet {name model w x bottom gate} {
    variable centre
    if {[string match *pfet* $model]} {
        set half 0.545
        set below [expr {$gate eq "top" ? 0.31 : 0.5}]
    } else {
        set half 0.365
        set below [expr {$gate eq "top" ? 0.13 : 0.44}]
    }
    set left [expr {$centre + $x - $half}]
    set low  [expr {$bottom - $below}]
    box values [format %.3fum $left] [format %.3fum $low] [format %.3fum $left] [format %.3fum $low]
    magic::gencell sky130::$model $name w $w l 0.15 nf 1 m 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        viagate 0 viasrc 100 viadrn 100 full_metal 1
}

# Tap lines of a ring: {h|v centre from to breaks} each. Diffusion goes down
# first so that a crossing line never erases the contacts of another.
proc strongarm::taps {diff contact lines} {
    foreach line $lines {
        lassign $line dir c from to
        set edge [list [expr {$from - 0.085}] [expr {$c - 0.085}] [expr {$to + 0.085}] [expr {$c + 0.085}]]
        if {$dir eq "v"} { set edge [lmap i {1 0 3 2} {lindex $edge $i}] }
        area $diff {*}$edge
    }
    foreach line $lines {
        lassign $line dir c from to breaks
        set pieces {}
        set start [expr {$from - 0.085}]
        foreach b [lsort -real $breaks] {
            lappend pieces [list $start [expr {$b - 0.255}]]
            set start [expr {$b + 0.255}]
        }
        lappend pieces [list $start [expr {$to + 0.085}]]
        foreach piece $pieces {
            lassign $piece a b
            set cut_a [expr {max($a + 0.08, $from + 0.35)}]
            set cut_b [expr {min($b - 0.08, $to - 0.35)}]
            foreach {layer p q} [list locali $a $b $contact $cut_a $cut_b mcon $cut_a $cut_b] {
                if {$q - $p < 0.17} continue
                if {$dir eq "h"} {
                    area $layer $p [expr {$c - 0.085}] $q [expr {$c + 0.085}]
                } else {
                    area $layer [expr {$c - 0.085}] $p [expr {$c + 0.085}] $q
                }
            }
        }
        if {$dir eq "h"} {
            area metal1 [expr {$from - 0.15}] [expr {$c - 0.15}] [expr {$to + 0.15}] [expr {$c + 0.15}]
        } else {
            area metal1 [expr {$c - 0.15}] [expr {$from - 0.15}] [expr {$c + 0.15}] [expr {$to + 0.15}]
        }
    }
}

proc strongarm::tag {net layer x y} {
    area $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
}

proc strongarm::pin {name layer index x1 y1 x2 y2} {
    area $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc strongarm::draw {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    cellname create strongarm
    load strongarm
    set half [expr {$width / 2.0}]

    # --------------------------------------------------------------------------
    # Supply rails, p+ guard ring and n-well ring
    # --------------------------------------------------------------------------

    set crossings [lmap k {0 1 2 3} {slot $k}]
    set crossings [concat $crossings [lmap x $crossings {expr {-$x}}]]

    area metal1 -$half 0 $half 0.6
    area metal1 -$half [expr {$height - 0.6}] $half $height

    taps psd psc [list \
        [list h 0.3     -$ring $ring {}] \
        [list h $bar_y  -$ring $ring {}] \
        [list h $ptap_y -$ring $ring $crossings] \
        [list v -$ring 0.3 $ptap_y {}] \
        [list v $ring  0.3 $ptap_y {}]]

    # well runs to both edges, so slices placed side by side share it
    area nwell -$half [expr {$nring_y - 0.265}] $half [expr {$nring_top + 0.265}]
    taps nsd nsc [list \
        [list h $nring_y   -$ring $ring $crossings] \
        [list h $nring_top -$ring $ring {}] \
        [list v -$ring $nring_y $nring_top {}] \
        [list v $ring  $nring_y $nring_top {}]]

    # --------------------------------------------------------------------------
    # Devices, mirrored about the centre line
    # --------------------------------------------------------------------------

    # Input pair B A B A from the centre out, which makes the row
    # D A B A B | B A B A D, a common centroid with a dummy at each end
    foreach s {-1 1} side {l r} {
        foreach k {0 1 2 3} {
            fet XM1$side$k sky130_fd_pr__nfet_01v8 1 [expr {$s * [slot $k]}] $tail_bottom top
            set device [expr {$k % 2 ? "XM2" : "XM3"}]
            fet $device$side$k sky130_fd_pr__nfet_01v8_lvt 2 [expr {$s * [slot $k]}] $pair_bottom bottom
        }
        fet XDP$side sky130_fd_pr__nfet_01v8_lvt 2 [expr {$s * [slot 4]}] $pair_bottom bottom

        set cross [expr {$s < 0 ? "M4" : "M5"}]
        foreach k {0 1} {
            fet X$cross$side$k sky130_fd_pr__nfet_01v8_lvt 2 [expr {$s * [slot $k]}] $cross_bottom top
        }
        fet XDN$side sky130_fd_pr__nfet_01v8_lvt 2 [expr {$s * [slot 2]}] $cross_bottom top

        # each buffer NMOS sits under the PMOS that shares its gate
        if {$s < 0} {
            set nbuf {M12 0.42 M16 2 M23 1.5 M22 1.5 M28 2}
            set pbuf {M13 3 M17 1 M20 3 M21 0.5}
            set reset {M6 M8 M10}
        } else {
            set nbuf {M14 0.42 M18 2 M27 1.5 M26 1.5 M29 2}
            set pbuf {M15 3 M19 1 M24 3 M25 0.5}
            set reset {M7 M9 M11}
        }
        set k 0
        foreach {name w} $nbuf {
            fet X$name sky130_fd_pr__nfet_01v8 $w [expr {$s * [slot $k]}] [expr {$nbuffer_top - $w}] top
            incr k
        }
        set k 0
        foreach {name w} $pbuf {
            fet X$name sky130_fd_pr__pfet_01v8 $w [expr {$s * [slot $k]}] $pbuffer_bottom bottom
            incr k
        }
        set k 0
        foreach name $reset {
            fet X$name sky130_fd_pr__pfet_01v8 2 [expr {$s * [slot $k]}] $reset_bottom bottom
            incr k
        }
    }

    # --------------------------------------------------------------------------
    # Tail and input pair
    # --------------------------------------------------------------------------

    foreach s {-1 1} {
        foreach k {0 1 2 3} {
            set x [expr {$s * [slot $k]}]
            strap [expr {$s * [outer $k]}] 0.5 [expr {$tail_bottom + 0.05}]
            mcon $x $clk_low

            # tail drain straight up to the pair source
            set up [expr {$s * [inner $k]}]
            via $up [expr {$tail_bottom + 0.5}] v
            via $up $tail_y
            via $up [expr {$pair_bottom + 0.2}] v
            riser $up [expr {$tail_bottom + 0.34}] [expr {$pair_bottom + 0.36}]

            set drain [expr {$s * [outer $k]}]
            set level [expr {$k % 2 ? $xn_y : $xp_y}]
            via $drain [expr {$pair_bottom + 1.8}] v
            via $drain $level
            riser $drain [expr {$pair_bottom + 1.64}] [expr {$level + 0.16}]

            # inn on the upper track at the left, inp at the right
            if {($k % 2) == ($s > 0)} {
                mcon $x $input_high
            } else {
                column $x [expr {$input_low - 0.085}] $input_high
                mcon $x $input_low
            }
        }

        # dummies tied to the ring
        set x [expr {$s * [slot 4]}]
        area metal1 [expr {$s * ([inner 4] - 0.115)}] [expr {$pair_bottom + 0.87}] \
                    [expr {$s * ($ring + 0.15)}] [expr {$pair_bottom + 1.13}]
        area locali $x [expr {$input_high - 0.085}] [expr {$s * ($ring + 0.085)}] \
                    [expr {$input_high + 0.085}]
    }

    track $clk_low  [expr {-[slot 3] - 0.145}] [expr {[slot 3] + 0.145}]
    track $tail_y   [expr {-[inner 3] - 0.16}] [expr {[inner 3] + 0.16}]
    track $xp_y     [expr {-[outer 2] - 0.16}] [expr {[outer 2] + 0.16}]
    track $xn_y     [expr {-[outer 3] - 0.16}] [expr {[outer 3] + 0.16}]

    # --------------------------------------------------------------------------
    # Input tracks
    # --------------------------------------------------------------------------

    # The tracks swap at the centre line, so that inp and inn each run half
    # their length beside the tail track and half beside the pair. inp steps
    # up on metal1 under the clock spine, and inn passes below it on a local
    # interconnect bar between its two inner gates.
    set end [expr {[slot 3] + 0.145}]
    track $input_low  -$end 0.13
    track $input_high -0.13 $end
    area metal1 -0.13 [expr {$input_low - 0.13}] 0.13 [expr {$input_high + 0.13}]
    area locali -[slot 0] [expr {$input_high - 0.085}] [slot 0] [expr {$input_high + 0.085}]

    # inn runs 0.08 um further out at both ends to make up for the clock
    # spine coupling of the inp step
    track $input_high [expr {-$end - 0.08}] -0.27
    track $input_low  0.27 [expr {$end + 0.08}]

    # The inp riser stands 0.5 um nearer the centre than a mirror of the inn
    # riser. The longer sp join in the quartet then makes up for the 0.14 fF
    # more that the summer itself puts on outn than on outp.
    set inp_x [expr {-[inner 1] - 0.4}]
    set inn_x [expr {[inner 2] - 0.4}]
    foreach x [list $inp_x $inn_x] {
        via $x $input_low
        riser $x 0 [expr {$input_low + 0.16}]
    }

    # --------------------------------------------------------------------------
    # Cross-coupled NMOS
    # --------------------------------------------------------------------------

    set jumper [expr {$cross_bottom + 1.0}]
    foreach s {-1 1} level [list $xn_y $xp_y] {
        set x [expr {$s * [inner 0]}]
        via $x [expr {$cross_bottom + 0.2}] v
        via $x $level
        riser $x [expr {$level - 0.16}] [expr {$cross_bottom + 0.36}]

        # out node between the fingers, x node over to its column up
        set gap [expr {$s * $pitch}]
        area metal1 [expr {$s * ([outer 0] - 0.115)}] [expr {$jumper - 0.13}] \
                    [expr {$s * ([inner 1] + 0.115)}] [expr {$jumper + 0.13}]
        via $gap $jumper
        set pass [expr {2 * $s * $pitch}]
        area metal1 [expr {$s * ([outer 1] - 0.115)}] [expr {$jumper - 0.13}] \
                    [expr {$pass + $s * 0.16}] [expr {$jumper + 0.13}]
        via $pass $jumper
        via $pass $level

        # dummy tied to the ring
        area metal1 [expr {$s * ([inner 2] - 0.115)}] [expr {$jumper - 0.13}] \
                    [expr {$s * ($ring + 0.15)}] [expr {$jumper + 0.13}]
        area locali [expr {$s * [slot 2]}] [expr {$outp_low - 0.085}] \
                    [expr {$s * ($ring + 0.085)}] [expr {$outp_low + 0.085}]
    }

    # outp drives the left gates on the lower track, outn the right ones
    foreach k {0 1} {
        mcon [expr {-[slot $k]}] $outp_low
        column [slot $k] $outp_low [expr {$outn_low + 0.085}]
        mcon [slot $k] $outn_low
    }
    via $pitch $outp_low
    via -$pitch $outn_low
    track $outp_low [expr {-[slot 1] - 0.145}] [expr {$pitch + 0.16}]
    track $outn_low [expr {-$pitch - 0.16}] [expr {[slot 1] + 0.145}]

    # --------------------------------------------------------------------------
    # Output buffers and SR latch
    # --------------------------------------------------------------------------

    foreach s {-1 1} {
        # sources down to the guard-ring bar
        foreach k {0 1 2} {
            strap [expr {$s * [inner $k]}] [expr {$bar_y + 0.05}] [expr {$nbuffer_top - 0.4}]
        }
        strap [expr {$s * [outer 4]}] [expr {$bar_y + 0.05}] [expr {$nbuffer_top - 1.9}]

        # b and s nodes rise straight from NMOS drain to PMOS drain
        foreach k {0 1} {
            set x [expr {$s * [outer $k]}]
            set low [expr {$k ? $nbuffer_top - 0.3 : $nbuffer_top - 0.21}]
            via $x $low v
            via $x [expr {$pbuffer_bottom + 0.26}] v
            riser $x [expr {$low - 0.16}] [expr {$pbuffer_bottom + 0.42}]
        }

        # stack node and q node jumpers in the NMOS row
        set y [expr {$nbuffer_top - 0.9}]
        area metal1 [expr {$s * ([outer 2] - 0.115)}] [expr {$y - 0.13}] \
                    [expr {$s * ([inner 3] + 0.115)}] [expr {$y + 0.13}]
        area metal1 [expr {$s * ([outer 3] - 0.115)}] [expr {$y - 0.13}] \
                    [expr {$s * ([inner 4] + 0.115)}] [expr {$y + 0.13}]
        via [expr {$s * 4 * $pitch}] $y

        # q node jumper in the PMOS row
        set y [expr {$pbuffer_bottom + 0.25}]
        area metal1 [expr {$s * ([outer 2] - 0.115)}] [expr {$y - 0.13}] \
                    [expr {$s * ([inner 3] + 0.115)}] [expr {$y + 0.13}]
        via [expr {$s * 3 * $pitch}] $y

        # PMOS sources up to the vdd track
        foreach x [list [inner 0] [inner 1] [inner 2] [outer 3]] {
            strap [expr {$s * $x}] [expr {$pbuffer_bottom + 0.4}] [expr {$vdd_y + 0.13}]
        }

        # gate columns shared by each NMOS and the PMOS above it
        foreach k {0 1 2 3} {
            column [expr {$s * [slot $k]}] $gate_y [expr {$pbuffer_bottom - 0.32}]
        }

        # a and s gates on the pad line, b gates on their own tracks
        mcon [expr {$s * [slot 0]}] $gate_y
        mcon [expr {$s * [slot 2]}] $gate_y
        via [expr {$s * $pitch}] $gate_y
        via [expr {$s * [outer 1]}] $gate_y
        track $gate_y [expr {$s * ($pitch + 0.16)}] [expr {$s * ([slot 0] - 0.145)}]
        track $gate_y [expr {$s * ([outer 1] - 0.16)}] [expr {$s * ([slot 2] + 0.145)}]
    }

    # b nodes cross to the far pull-down and reach the next inverter
    set b_span [list [expr {-[slot 1] - 0.145}] [expr {[slot 4] + 0.145}]]
    via [expr {-[outer 0]}] $bn_y
    mcon [expr {-[slot 1]}] $bn_y
    mcon [slot 4] $bn_y
    column [slot 4] $gate_y [expr {$bn_y + 0.085}]
    track $bn_y {*}$b_span
    via [outer 0] $bp_y
    mcon [slot 1] $bp_y
    mcon [expr {-[slot 4]}] $bp_y
    column [expr {-[slot 4]}] $gate_y [expr {$bp_y + 0.085}]
    track $bp_y {*}[lmap x $b_span {expr {-$x}}]

    # latch cross-coupling above the n-well tap line
    set q_nmos [expr {4 * $pitch}]
    set q_pmos [expr {3 * $pitch}]
    via -$q_nmos $q_y
    via -$q_pmos $q_y
    mcon [slot 3] $q_y
    riser -$q_nmos [expr {$nbuffer_top - 1.06}] [expr {$q_y + 0.16}]
    riser -$q_pmos [expr {$q_y - 0.16}] $height
    track $q_y [expr {-$q_nmos - 0.16}] [expr {[slot 3] + 0.145}]
    via $q_nmos $qb_y
    via $q_pmos $qb_y
    mcon [expr {-[slot 3]}] $qb_y
    riser $q_nmos [expr {$nbuffer_top - 1.06}] [expr {$qb_y + 0.16}]
    riser $q_pmos [expr {$qb_y - 0.16}] $height
    track $qb_y [expr {-[slot 3] - 0.145}] [expr {$q_nmos + 0.16}]

    # --------------------------------------------------------------------------
    # Reset and cross-coupled PMOS
    # --------------------------------------------------------------------------

    track $vdd_y [expr {-$ring - 0.15}] [expr {$ring + 0.15}]
    set jumper [expr {$reset_bottom + 1.0}]
    foreach s {-1 1} {
        foreach x [list [inner 0] [outer 1] [outer 2]] {
            strap [expr {$s * $x}] [expr {$reset_bottom + 1.9}] [expr {$height - 0.5}]
        }
        area metal1 [expr {$s * ([outer 0] - 0.115)}] [expr {$jumper - 0.13}] \
                    [expr {$s * ([inner 1] + 0.115)}] [expr {$jumper + 0.13}]
        via [expr {$s * $pitch}] $jumper
        set pass [expr {2 * $s * $pitch}]
        area metal1 [expr {$pass - $s * 0.16}] [expr {$jumper - 0.13}] \
                    [expr {$s * ([inner 2] + 0.115)}] [expr {$jumper + 0.13}]
        via $pass $jumper
        riser $pass [expr {$s < 0 ? $xn_y - 0.16 : $xp_y - 0.16}] [expr {$jumper + 0.16}]
        riser [expr {$s * $pitch}] [expr {$cross_bottom + 0.84}] [expr {$jumper + 0.16}]
        foreach k {1 2} {
            mcon [expr {$s * [slot $k]}] $clk_high
        }
    }
    track $clk_high [expr {-[slot 2] - 0.145}] [expr {[slot 2] + 0.145}]

    # each cross-coupled gate drops to the opposite output's track
    column [expr {-[slot 0]}] [expr {$outp_high - 0.085}] $clk_high
    mcon [expr {-[slot 0]}] $outp_high
    via $pitch $outp_high
    track $outp_high [expr {-[slot 0] - 0.145}] [expr {$pitch + 0.16}]
    column [slot 0] [expr {$outn_high - 0.085}] $clk_high
    mcon [slot 0] $outn_high
    via -$pitch $outn_high
    track $outn_high [expr {-$pitch - 0.16}] [expr {[slot 0] + 0.145}]

    # --------------------------------------------------------------------------
    # Clock spine and pins
    # --------------------------------------------------------------------------

    via 0 $clk_low
    via 0 $clk_high
    riser 0 [expr {$clk_low - 0.16}] $height

    foreach {net x y} [list \
        tail 0           $tail_y     xn   -3.9        $xn_y \
        xp   1.3         $xp_y       outn 0           $outn_low \
        outp 0           $outp_low   bn   0           $bn_y \
        bp   0           $bp_y       sn   -2.6        $gate_y \
        sp   2.6         $gate_y     sq   -3.9        [expr {$nbuffer_top - 0.9}] \
        sqb  3.9         [expr {$nbuffer_top - 0.9}]] {
        tag $net metal1 $x $y
    }

    set edge [expr {$height - 0.26}]
    pin vdd   metal1 1 -$half [expr {$height - 0.6}] $half $height
    pin vss   metal1 2 -$half 0 $half 0.6
    pin clk   metal2 3 -0.13 $edge 0.13 $height
    pin inp   metal2 4 [expr {$inp_x - 0.13}] 0 [expr {$inp_x + 0.13}] 0.26
    pin inn   metal2 5 [expr {$inn_x - 0.13}] 0 [expr {$inn_x + 0.13}] 0.26
    pin q     metal2 6 [expr {-$q_pmos - 0.13}] $edge [expr {-$q_pmos + 0.13}] $height
    pin qb    metal2 7 [expr {$q_pmos - 0.13}] $edge [expr {$q_pmos + 0.13}] $height

    select clear
    box values 0 0 0 0
}

proc draw_strongarm {} {
    strongarm::draw
}
