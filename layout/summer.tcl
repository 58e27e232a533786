# ==============================================================================
# summer.tcl : layout of the degenerated input summer
# ==============================================================================

namespace eval summer {}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc summer::rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    paint $layer
}

proc summer::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc summer::mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Vertical met2 wire between two via1 landings
proc summer::riser {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# A kit device with its origin (the generator's centre) at x y. The generator
# places a new cell by its bounding box, so the instance is placed again.
proc summer::device {name type x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name
    select clear
}

proc summer::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------

proc draw_summer {} {
    set units [units]
    load summer
    units microns

    # clear an earlier drawing
    box values -100 -100 200 200
    select area
    delete
    select clear

    # floorplan (um), bottom to top
    set width     25.1
    set height    14.8
    set centre    12.55
    set vss_top   0.6
    set tail_y    1.755
    set bus_n     3.1
    set bus_p     3.6
    set r3_y      4.3
    set gate_inn  5.0
    set gate_inp  5.5
    set pair_y    7.505
    set out_p     9.3
    set out_n     9.8
    set load_y    11.9
    set vdd_low   14.0
    set vdd_mid   14.25
    set vdd_high  14.5

    # --------------------------------------------------------------------------
    # Tail M3/M4, one diffusion of 15 fingers
    # --------------------------------------------------------------------------

    # Each unit shares its end strips with its neighbours. The order
    # A BB AA BB d AA BB AA B (A is M3, B is M4) puts both centroids on the
    # centre dummy, which the odd count of seven fingers needs.
    set pitch 1.29
    set tail_units {
        {0 1 idacn} {1 2 idacp} {3 2 idacn} {5 2 idacp} {7 1 dummy}
        {8 2 idacn} {10 2 idacp} {12 2 idacn} {14 1 idacp}
    }
    foreach unit $tail_units {
        lassign $unit first fingers net
        set x [expr {$centre + ($first + ($fingers - 1) / 2.0 - 7) * $pitch}]
        if {$net eq "dummy"} {
            summer::device xtail$first sky130_fd_pr__nfet_01v8 $x [expr {$tail_y + 0.155}] 0 \
                w 1 l 1 nf 1 topc 1 botc 0 viagate 0
        } else {
            summer::device xtail$first sky130_fd_pr__nfet_01v8 $x [expr {$tail_y - 0.155}] 0 \
                w 1 l 1 nf $fingers topc 0 botc 1 viagate 0
        }
    }

    # end dummies
    foreach side {-1 1} name {xtail_dl xtail_dr} {
        set x [expr {$centre + $side * 10.88}]
        summer::device $name sky130_fd_pr__nfet_01v8 $x [expr {$tail_y - 0.155}] 0 \
            w 1 l 1 nf 1 topc 0 botc 1 viagate 0
        summer::mcon $x [expr {$tail_y - 0.775}]
        summer::rect metal1 [expr {$x - 0.76}] 0.3 [expr {$x + 0.76}] [expr {$tail_y + 0.5}]
    }

    # centre dummy to its source strips
    summer::mcon $centre [expr {$tail_y + 0.775}]
    summer::rect metal1 [expr {$centre - 0.76}] [expr {$tail_y + 0.4}] \
        [expr {$centre + 0.76}] [expr {$tail_y + 0.95}]

    # nbias gate strip and its pin
    summer::rect locali [expr {$centre - 7 * $pitch - 0.5}] [expr {$tail_y - 0.86}] \
        [expr {$centre + 7 * $pitch + 0.5}] [expr {$tail_y - 0.69}]
    summer::mcon $centre [expr {$tail_y - 0.775}]
    summer::via1 $centre [expr {$tail_y - 0.775}]
    summer::riser $centre 0 [expr {$tail_y - 0.775}]

    # sources down to vss, drains up to the buses
    for {set strip 0} {$strip <= 15} {incr strip} {
        set x [expr {$centre + ($strip - 7.5) * $pitch}]
        if {$strip in {0 4 9 13}} {
            summer::via1 $x $tail_y
            summer::riser $x $tail_y $bus_n
            summer::via1 $x $bus_n
        } elseif {$strip in {2 6 11 15}} {
            summer::via1 $x $tail_y
            summer::riser $x $tail_y $bus_p
            summer::via1 $x $bus_p
        } else {
            summer::rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$tail_y - 0.4}]
        }
    }

    # --------------------------------------------------------------------------
    # idacn/idacp buses and the degeneration resistor R3
    # --------------------------------------------------------------------------

    summer::rect metal1 [expr {$centre - 10.76}] [expr {$bus_n - 0.15}] \
        [expr {$centre + 7.255}] [expr {$bus_n + 0.15}]
    summer::rect metal1 [expr {$centre - 7.255}] [expr {$bus_p - 0.15}] \
        [expr {$centre + 10.76}] [expr {$bus_p + 0.15}]

    summer::device xr3 sky130_fd_pr__res_high_po_0p35 $centre $r3_y 90 l 13
    foreach side {-1 1} bus [list $bus_n $bus_p] {
        set x [expr {$centre + $side * 8.0}]
        summer::via1 $x $r3_y
        summer::riser $x $r3_y $bus
        summer::via1 $x $bus
    }

    # the idacp landings of tail strip 6 and pair fingers 2 and 3 as one pad
    foreach layer {metal1 metal2} {
        summer::rect $layer [expr {$centre - 2.44}] [expr {$bus_p - 0.16}] \
            [expr {$centre - 1.56}] [expr {$bus_p + 0.16}]
    }

    # pins of the buses
    summer::via1 [expr {$centre - 10.6}] $bus_n
    summer::riser [expr {$centre - 10.6}] 0 $bus_n
    summer::via1 [expr {$centre + 10.6}] $bus_p
    summer::riser [expr {$centre + 10.6}] 0 $bus_p

    # --------------------------------------------------------------------------
    # Input pair M1/M2, one finger per diffusion
    # --------------------------------------------------------------------------

    # The sources are separate nets, so each 2.5 um finger has a diffusion of
    # its own, in the order A BB AA BB A (A is M1, B is M2). Fingers alternate
    # their drain side so that neighbours face drain to drain (outp against
    # outn) or source to source. Both outputs then see the same neighbours,
    # and each device has two fingers of each current direction.
    set roles {dummy inp inn inn inp inp inn inn inp dummy}
    for {set index 0} {$index < 10} {incr index} {
        set role [lindex $roles $index]
        set x [expr {$centre + $index - 4.5}]
        summer::device xpair$index sky130_fd_pr__nfet_01v8_lvt $x [expr {$pair_y - 0.155}] 0 \
            w 2.5 l 0.15 nf 1 topc 0 botc 1 viagate 0
        set side [expr {$index % 2 ? 1 : -1}]
        set source [expr {$x - $side * 0.22}]
        set drain [expr {$x + $side * 0.22}]
        if {$role eq "dummy"} {
            summer::mcon $x [expr {$pair_y - 1.525}]
            summer::rect metal1 [expr {$x - 0.335}] [expr {$pair_y - 1.675}] \
                [expr {$x + 0.335}] [expr {$pair_y + 1.25}]
            set edge [expr {$index == 0 ? 0.335 : $width - 0.335}]
            summer::rect metal1 [expr {min($x, $edge) - 0.145}] [expr {$pair_y - 0.15}] \
                [expr {max($x, $edge) + 0.145}] [expr {$pair_y + 0.15}]
            summer::mcon $edge $pair_y
            continue
        }

        # M1 (gate inp) drives outn from idacn, M2 (gate inn) drives outp from idacp
        if {$role eq "inp"} {
            lassign [list $gate_inp $bus_n $out_n] gate bus out
        } else {
            lassign [list $gate_inn $bus_p $out_p] gate bus out
        }
        summer::rect locali [expr {$x - 0.085}] [expr {$gate - 0.085}] \
            [expr {$x + 0.085}] [expr {$pair_y - 1.525}]
        summer::mcon $x $gate
        summer::via1 $source [expr {$pair_y - 0.755}]
        summer::riser $source [expr {$pair_y - 0.755}] $bus
        summer::via1 $source $bus
        summer::via1 $drain [expr {$pair_y + 0.745}]
        summer::riser $drain [expr {$pair_y + 0.745}] $out
        summer::via1 $drain $out
    }

    # gate lines, each fed from below over a source strip of the tail
    summer::rect metal1 [expr {$centre - 4.5 * $pitch - 0.16}] [expr {$gate_inp - 0.145}] \
        [expr {$centre + 3.7}] [expr {$gate_inp + 0.145}]
    summer::rect metal1 [expr {$centre - 2.7}] [expr {$gate_inn - 0.145}] \
        [expr {$centre + 4.5 * $pitch + 0.16}] [expr {$gate_inn + 0.145}]
    foreach side {-1 1} line [list $gate_inp $gate_inn] {
        set x [expr {$centre + $side * 4.5 * $pitch}]
        summer::via1 $x $line
        summer::riser $x 0 $line
    }

    # --------------------------------------------------------------------------
    # Loads R1/R2 between two dummies, and the outputs
    # --------------------------------------------------------------------------

    # Bottom to top: dummy, R2, R1, dummy, laid along x like R3. R2 takes outp
    # at its left end and R1 outn at its right, so both outputs leave mirrored.
    summer::device xload sky130_fd_pr__res_high_po_0p35 $centre $load_y 90 l 8 nx 4
    set r2_y [expr {$load_y - 0.415}]
    set r1_y [expr {$load_y + 0.415}]

    # drain lines, the shorter one stretched to the same length
    summer::rect metal1 [expr {$centre - 5.86}] [expr {$out_p - 0.15}] \
        [expr {$centre + 3.44}] [expr {$out_p + 0.15}]
    summer::rect metal1 [expr {$centre - 3.44}] [expr {$out_n - 0.15}] \
        [expr {$centre + 5.86}] [expr {$out_n + 0.15}]

    # Outputs rise to the top edge, and the other resistor ends to vdd. Both vdd
    # risers start at the R2 row, so each crosses the other output's contact.
    foreach side {-1 1} line [list $out_p $out_n] near [list $r2_y $r1_y] far [list $r1_y $r2_y] {
        set x [expr {$centre + $side * 5.7}]
        summer::via1 $x $line
        summer::via1 $x $near
        summer::riser $x $line $height
        set x [expr {$centre + $side * 4.3}]
        summer::via1 $x $far
        summer::riser $x $r2_y $vdd_mid
        summer::via1 $x $vdd_mid
    }

    # both ends of the dummy resistors to the ring
    foreach y [list [expr {$load_y - 1.245}] [expr {$load_y + 1.245}]] {
        summer::rect locali 0.3 [expr {$y - 0.15}] [expr {$centre - 5.0}] [expr {$y + 0.15}]
        summer::rect locali [expr {$centre + 5.0}] [expr {$y - 0.15}] [expr {$width - 0.3}] [expr {$y + 0.15}]
    }

    # --------------------------------------------------------------------------
    # Guard ring, rails and pins
    # --------------------------------------------------------------------------

    # The ring stays 0.13 um inside the edges, so its implant does too
    set low 0.13
    set high [expr {$vdd_low + 0.455}]
    set right [expr {$width - 0.13}]
    foreach {x1 y1 x2 y2} [list $low $low $right 0.54  $low [expr {$high - 0.41}] $right $high \
            $low $low 0.54 $high  [expr {$right - 0.41}] $low $right $high] {
        summer::rect psubdiff $x1 $y1 $x2 $y2
        summer::rect locali $x1 $y1 $x2 $y2
        summer::rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    summer::rect viali 0.6 0.25 [expr {$width - 0.6}] 0.42

    # The vdd rail stops 0.3 um short of the top edge, so that the strongarm's
    # vss rail can sit right above the cell
    summer::pin vdd metal1 0 $vdd_low $width $vdd_high
    summer::pin vss metal1 0 0 $width $vss_top
    set feed [expr {4.5 * $pitch}]
    summer::pin inp metal2 [expr {$centre - $feed - 0.1}] 0 [expr {$centre - $feed + 0.1}] 0.3
    summer::pin inn metal2 [expr {$centre + $feed - 0.1}] 0 [expr {$centre + $feed + 0.1}] 0.3
    summer::pin nbias metal2 [expr {$centre - 0.1}] 0 [expr {$centre + 0.1}] 0.3
    summer::pin idacp metal2 [expr {$centre + 10.5}] 0 [expr {$centre + 10.7}] 0.3
    summer::pin idacn metal2 [expr {$centre - 10.7}] 0 [expr {$centre - 10.5}] 0.3
    summer::pin outp metal2 [expr {$centre - 5.8}] [expr {$height - 0.3}] [expr {$centre - 5.6}] $height
    summer::pin outn metal2 [expr {$centre + 5.6}] [expr {$height - 0.3}] [expr {$centre + 5.8}] $height
    select clear
    units {*}$units
}
