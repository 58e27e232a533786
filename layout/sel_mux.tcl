# ==============================================================================
# sel_mux.tcl : select mux layout from the kit's device generators
# ==============================================================================

namespace eval sel_mux {
    variable x
    variable l
    variable off
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc sel_mux::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via1 with its met1 pad stretched along y and its met2 pad along dir (h or v)
proc sel_mux::via {xc yc dir} {
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    if {$dir eq "h"} {
        rect m2 [expr {$xc - 0.16}] [expr {$yc - 0.13}] [expr {$xc + 0.16}] [expr {$yc + 0.13}]
    } else {
        rect m2 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    }
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}

# tap ring of 0.17 um diffusion with li on top, contacts kept off the corners
proc sel_mux::ring {diff contact x1 y1 x2 y2} {
    set w 0.17
    foreach layer [list li $diff] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
        rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
        rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] [expr {$y1 + $w}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y2 - $w}] [expr {$x2 - 0.3}] $y2
    rect $contact $x1 [expr {$y1 + 0.3}] [expr {$x1 + $w}] [expr {$y2 - 0.3}]
    rect $contact [expr {$x2 - $w}] [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
}

# The generator centres a device on its bounding box, so with the gate contact
# on one side only the diffusion sits 0.155 um (nfet) or 0.18 um (pfet) off the
# origin. Both are placed here by the diffusion edge that faces the channel.
proc sel_mux::device {name model w length xc edge} {
    if {[string match *nfet* $model]} {
        set yc [expr {$edge - $w / 2.0 + 0.155}]
        set contacts {topc 1 botc 0}
    } else {
        set yc [expr {$edge + $w / 2.0 - 0.18}]
        set contacts {topc 0 botc 1}
    }
    set cell [magic::gencell_makecell sky130::$model w $w l $length nf 1 m 1 \
                  guard 0 {*}$contacts]
    getcell $cell child 0 0 parent [format %.3fum $xc] [format %.3fum $yc]
    identify $name
}

# x of a terminal: column gate (12g), left or right source/drain (12L, 12R),
# or the bridge between a column and the next (12B)
proc sel_mux::at {term} {
    variable x
    variable off
    regexp {^([0-9]+)([gLRB])$} $term -> col side
    switch $side {
        g {return $x($col)}
        L {return [expr {$x($col) - $off($col)}]}
        R {return [expr {$x($col) + $off($col)}]}
        B {return [expr {($x($col) + $x([expr {$col + 1}])) / 2.0}]}
    }
}

# met1 over a source/drain strip (12L, 12R) from y1 to y2, out to the strip's
# own outer edge or to outer um from the gate centre
proc sel_mux::strap {term y1 y2 {outer {}}} {
    variable x
    variable l
    regexp {^([0-9]+)([LR])$} $term -> col side
    if {$outer eq ""} {set outer [expr {$l($col) / 2.0 + 0.26}]}
    set s [expr {$side eq "L" ? -1 : 1}]
    set a [expr {$x($col) + $s * ($l($col) / 2.0 + 0.03)}]
    set b [expr {$x($col) + $s * $outer}]
    rect m1 [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# A drop of 0.14 um leaves a source/drain strip off to one side to clear the gate
# contact, so the joint is widened over 0.3 um to avoid a diagonal neck.
proc sel_mux::joint {term row edge} {
    variable off
    regexp {^([0-9]+)} $term -> col
    set y [expr {$row eq "n" ? $edge - 0.3 : $edge + 0.3}]
    strap $term [expr {min($edge, $y)}] [expr {max($edge, $y)}] [expr {$off($col) + 0.07}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_sel_mux {} {
    variable ::sel_mux::x
    variable ::sel_mux::l
    variable ::sel_mux::off

    # Start from an empty cell even if load found an older one on disk
    load sel_mux
    select top cell
    select area
    delete

    # Floorplan (um)
    set width   31.4
    set height  21.0
    set vssTop  0.6     ;# rails
    set vddBot  20.4
    set nTop    3.8     ;# nfet diffusion tops
    set pBot    10.2    ;# pfet diffusion bottoms
    set track1  5.3     ;# lowest channel track
    set pitch   0.5
    set yLand   4.55    ;# landing of the bottom pins
    set yClk    9.35    ;# landing of the clock pin

    # Columns: nfet below, pfet above, left to right
    #      col  nfet  w      pfet  w     l
    set columns {
         1   M7   3      M11   6     0.15
         2   M5   3      M9    6     0.15
         3   M6   3      M10   6     0.15
         4   M8   3      M12   6     0.15
         5   M22  1      M24   1     0.15
         6   M21  1      M23   1     0.15
         7   M25  1      M26   2     0.15
         8   M34  2.5    M36   10    0.15
         9   M33  2.5    M35   10    0.15
        10   M3   0.5    M4    1     0.15
        11   M44  0.84   M46   0.84  0.15
        12   M43  0.42   M45   0.42  0.5
        13   M41  0.42   M42   0.42  0.15
        14   M47  0.5    M48   0.5   0.15
        15   M49  1      M50   2     0.15
        16   M51  1      M52   2     0.15
        17   M53  0.42   M54   0.42  0.15
        18   M1   1      M2    2     0.15
        19   M37  2.5    M39   10    0.15
        20   M38  2.5    M40   10    0.15
        21   M31  1      M32   2     0.15
        22   M27  1      M29   1     0.15
        23   M28  1      M30   1     0.15
        24   M16  3      M20   6     0.15
        25   M14  3      M18   6     0.15
        26   M13  3      M17   6     0.15
        27   M15  3      M19   6     0.15
    }

    # Column 12 holds the long-channel keeper pair. The gaps on both sides of it,
    # and the matching gaps at columns 16 and 17, are widened together so that
    # the clock pin over column 14 stays at the exact centre and both selection
    # paths see the same wire lengths.
    set xc 1.2
    foreach {col nName nW pName pW length} $columns {
        set x($col)  $xc
        set l($col)  $length
        set off($col) [expr {max(0.355, $length / 2.0 + 0.19)}]
        set wn($col) $nW
        set wp($col) $pW
        set xc [expr {$xc + ($col in {11 12 15 16} ? 1.2 : 1.1)}]
    }

    # --------------------------------------------------------------------------
    # Rails, guard rings and well
    # --------------------------------------------------------------------------

    sel_mux::rect m1 0 0 $width $vssTop
    sel_mux::rect m1 0 $vddBot $width $height
    sel_mux::rect nwell 0.145 9.1 [expr {$width - 0.145}] 20.965

    # Substrate ring round the nfets
    sel_mux::ring psd psc 0.325 0.215 [expr {$width - 0.325}] 4.67
    sel_mux::rect mcon 0.8 0.215 [expr {$width - 0.8}] 0.385

    # Well ring round the pfets
    sel_mux::ring nsd nsc 0.325 9.28 [expr {$width - 0.325}] 20.785
    sel_mux::rect mcon 0.8 20.615 [expr {$width - 0.8}] 20.785

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    foreach {col nName nW pName pW length} $columns {
        sel_mux::device $nName sky130_fd_pr__nfet_01v8 $nW $length $x($col) $nTop
        sel_mux::device $pName sky130_fd_pr__pfet_01v8 $pW $length $x($col) $pBot
    }

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------

    # Source straps to the rails
    foreach term {5L 7L 8L 10R 11L 13L 15L 16L 18R 20R 21R 23R} {
        sel_mux::strap $term 0.3 $nTop
    }
    foreach term {1L 4R 7L 8L 10R 11L 13L 15L 16L 18R 20R 21R 24L 27R} {
        sel_mux::strap $term $pBot 20.7
    }

    # --------------------------------------------------------------------------
    # Shared source/drain bridges between neighbouring columns
    # --------------------------------------------------------------------------

    #      row  col  reaches
    set bridges {
        n  1   -     p  1   -
        n  2   -     p  2   -
        n  3   rail  p  3   -
        n  5   -     p  5   rail
        n  8   -     p  8   -
        n  11  -     p  11  -
        n  16  -     p  16  -
        n  19  -     p  19  -
        n  22  -     p  22  rail
        n  24  rail  p  24  -
        n  25  -     p  25  -
        n  26  -     p  26  -
    }
    foreach {row col reach} $bridges {
        set next [expr {$col + 1}]
        set x1 [expr {$x($col) + $l($col) / 2.0 + 0.03}]
        set x2 [expr {$x($next) - $l($next) / 2.0 - 0.03}]
        if {$row eq "n"} {
            set y1 [expr {$reach eq "rail" ? 0.3 : $nTop - min($wn($col), $wn($next))}]
            sel_mux::rect m1 $x1 $y1 $x2 $nTop
        } else {
            set y2 [expr {$reach eq "rail" ? 20.7 : $pBot + min($wp($col), $wp($next))}]
            sel_mux::rect m1 $x1 $pBot $x2 $y2
        }
    }

    # --------------------------------------------------------------------------
    # Columns tied straight across the channel
    # --------------------------------------------------------------------------

    foreach col {1 2 3 4 5 6 7 9 10 12 13 15 16 18 19 21 22 23 24 25 26 27} {
        sel_mux::rect m1 [expr {$x($col) - 0.07}] [expr {$nTop + 0.2}] \
            [expr {$x($col) + 0.07}] [expr {$pBot - 0.25}]
    }
    foreach term {6R 7R 9R 10L 12R 13R 14L 14R 15R 16B 17R 18L 19L 21L 22L} {
        set tx [sel_mux::at $term]
        sel_mux::rect m1 [expr {$tx - 0.07}] [expr {$nTop - 0.1}] \
            [expr {$tx + 0.07}] [expr {$pBot + 0.1}]
        if {![string match *B $term]} {
            sel_mux::joint $term n $nTop
            sel_mux::joint $term p $pBot
        }
    }

    # Output to the next gate at the nfet contact level
    foreach {term col} {6R 7  7R 8  12R 13  14R 15  15R 16  21L 20  22L 21} {
        set tx [sel_mux::at $term]
        set x1 [expr {min($tx - 0.07, $x($col) - 0.145)}]
        set x2 [expr {max($tx + 0.07, $x($col) + 0.145)}]
        sel_mux::rect m1 $x1 [expr {$nTop + 0.16}] $x2 [expr {$nTop + 0.39}]
    }

    # --------------------------------------------------------------------------
    # Channel tracks on met2
    # --------------------------------------------------------------------------

    # Each terminal is reached by a met1 drop from the nfet row (n), from the
    # pfet row (p), or is already on a column tied across the channel (-).
    # Where an nfet and a pfet drop share an x, the nfet one lands lower.
    # Column 17 has its clock gates swapped, so clkb takes a second track above
    # clk there (track 5) while columns 11 and 14 reach it on track 1.
    #      track  net     terminals
    set tracks {
        1  n01     {n 1L  n 4R}
        1  clkb    {n 11g  n 14g  - 18L}
        1  n11     {n 24L  n 27R}
        2  m0b     {n 1B  p 2B  - 9g}
        2  keep    {- 12g  - 13R}
        2  self    {- 14R  - 17R}
        2  m1b     {- 19g  p 25B  n 26B}
        3  p0      {p 1B  p 3B}
        3  en0b    {p 5L  - 6R  p 8g}
        3  d       {- 9R  - 12R  - 14L  - 19L}
        3  en1b    {p 20g  - 22L  p 23R}
        3  p1      {p 24B  p 26B}
        4  clk     {- 6g  p 11g  p 14g  n 17g  - 18g  - 22g}
        5  q00     {left 0  - 2g}
        5  dotherb {- 5g  - 10L}
        5  clkb    {p 17g  - 18L}
        5  q10     {- 26g  right 0}
        6  q01     {left 0  - 1g}
        6  selfb   {- 3g  - 15R  - 25g}
        6  q11     {- 27g  right 0}
        7  dself   {- 4g  - 16B  - 24g}
        8  dother  {- 10g  - 23g}
    }
    foreach {track net terms} $tracks {
        set yt [expr {$track1 + ($track - 1) * $pitch}]
        set xs {}
        foreach {row term} $terms {
            switch $row {
                left  {lappend xs 0.16; continue}
                right {lappend xs [expr {$width - 0.16}]; continue}
            }
            set tx [sel_mux::at $term]
            lappend xs $tx
            set gate [string match *g $term]
            if {[string match {*[LR]} $term]} {
                sel_mux::joint $term $row [expr {$row eq "n" ? $nTop : $pBot}]
            }
            if {$row eq "n"} {
                set y0 [expr {$nTop + ($gate ? 0.2 : -0.1)}]
                sel_mux::rect m1 [expr {$tx - 0.07}] $y0 [expr {$tx + 0.07}] $yt
            } elseif {$row eq "p"} {
                set y0 [expr {$pBot + ($gate ? -0.25 : 0.1)}]
                sel_mux::rect m1 [expr {$tx - 0.07}] $yt [expr {$tx + 0.07}] $y0
            }
            sel_mux::via $tx $yt h
        }
        set xs [lsort -real $xs]
        sel_mux::rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$yt - 0.07}] \
            [expr {[lindex $xs end] + 0.16}] [expr {$yt + 0.07}]
    }

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    # Top and bottom pins drop on met2 to a column outside the channel
    foreach {name term} {dother 10g  d 14L  dself 16B} {
        set tx [sel_mux::at $term]
        sel_mux::rect m2 [expr {$tx - 0.07}] 0 [expr {$tx + 0.07}] $yLand
        sel_mux::via $tx $yLand v
    }
    set xClk [sel_mux::at 14g]
    sel_mux::rect m2 [expr {$xClk - 0.07}] $yClk [expr {$xClk + 0.07}] $height
    sel_mux::via $xClk $yClk v

    set yq0 [expr {$track1 + 4 * $pitch}]
    set yq1 [expr {$track1 + 5 * $pitch}]
    set pins [list \
        vdd    m1 0 $vddBot $width $height \
        vss    m1 0 0 $width $vssTop \
        clk    m2 [expr {$xClk - 0.15}] [expr {$height - 0.4}] [expr {$xClk + 0.15}] $height \
        q00    m2 0 [expr {$yq0 - 0.15}] 0.5 [expr {$yq0 + 0.15}] \
        q01    m2 0 [expr {$yq1 - 0.15}] 0.5 [expr {$yq1 + 0.15}] \
        q10    m2 [expr {$width - 0.5}] [expr {$yq0 - 0.15}] $width [expr {$yq0 + 0.15}] \
        q11    m2 [expr {$width - 0.5}] [expr {$yq1 - 0.15}] $width [expr {$yq1 + 0.15}] \
    ]
    foreach {name term} {dother 10g  d 14L  dself 16B} {
        set tx [sel_mux::at $term]
        lappend pins $name m2 [expr {$tx - 0.15}] 0 [expr {$tx + 0.15}] 0.4
    }
    set index 1
    foreach {name layer x1 y1 x2 y2} $pins {
        sel_mux::rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
        incr index
    }
    foreach {name class} {vdd inout vss inout clk input q00 input q01 input q10 input \
                          q11 input dother input d output dself output} {
        port $name class $class
    }
    port vdd use power
    port vss use ground

    select clear
}
