# 6T bitcell and 16-row column array for Magic, painted flat into the edit cell

namespace eval bitcell {
    variable pitch 1.76
    variable width 3.80
    variable tie_height 1.20
    variable rows 16

    # One cell, x from the column axis and y up from its VSS edge. Every shape in sides is
    # painted on the right and again mirrored on the left. Shapes on an edge are shared with
    # the next row, which paints them too.
    variable sides {
        # pull-down and access strip, 0.31 clear of the n-well (NW.d)
        # The necks are exactly W wide and the contact heads widen away from the gate only,
        # starting 0.07 from it (Gat.d).
        ndiff  1.38 -0.15 1.68  0.15
        ndiff  1.38  0.15 1.63  0.42
        ndiff  1.38  0.42 1.68  1.26
        ndiff  1.38  1.26 1.58  1.53
        ndiff  1.38  1.53 1.68  1.91

        # pull-up strip, 0.31 inside the n-well (NW.c)
        pdiff  0.46 -0.15 0.76  1.15

        # gate line, ending 0.18 short of its mirror image (Gat.b)
        poly   0.09  0.22 0.94  0.72
        poly   0.94  0.22 1.81  0.35

        # contacts
        ndc    1.45 -0.08 1.61  0.08
        ndc    1.45  0.92 1.61  1.08
        ndc    1.45  1.68 1.61  1.84
        pdc    0.53 -0.08 0.69  0.08
        pdc    0.53  0.92 0.69  1.08

        # VSS stack, metal2 pad 0.21 from the bit line (M2.b)
        m1     1.38 -0.15 1.68  0.15
        via1   1.43 -0.10 1.63  0.10
        m2     1.43 -0.36 1.63  0.36
        via2   1.43 -0.10 1.63  0.10

        # bit line pad, 0.18 above the word line strap (M1.b)
        m1     0.975 1.655 1.66 1.865
        via1   1.02  1.66 1.22  1.86
    }

    # Painted once. The cross-coupling cannot be mirrored, because q and qb would meet on the
    # axis: q reaches the right gate through a pad beside the right pull-up, and qb reaches the
    # left gate in its end cap.
    variable middle {
        # cross-coupling
        poly   0.09  0.72  0.39  1.15
        pc     0.16  0.92  0.32  1.08
        pc    -0.32  0.49 -0.16  0.65
        m1    -1.66  0.92  0.32  1.08
        m1     0.16  0.87  0.32  1.13
        m1     0.53  0.92  1.66  1.08
        m1     0.53  0.49  0.69  1.13
        m1    -0.37  0.49  0.69  0.65

        # word line, 0.18 above the q pad (Gat.b)
        poly  -1.76  1.33  1.76  1.46
        poly  -0.15  1.33  0.15  1.63
        pc    -0.08  1.40  0.08  1.56
        m1    -1.90  1.31  1.90  1.47
        m1    -0.13  1.40  0.13  1.56

        # VDDC strap
        m1    -0.74 -0.11  0.74  0.11
        via1  -0.10 -0.10  0.10  0.10

        nwell -1.07  0.00  1.07  1.76
    }

    # Bottom tie row, y up from the array's bottom edge to row 0 at y = 1.20
    variable tie_sides {
        # substrate tie with 0.25 um2 of pSD (pSD.k)
        # It stays 0.37 below the pull-up's pSD, or Magic bridges the two across the row 0
        # VSS contact (pSD.j, Cnt.g1).
        psd    1.38  0.26 1.85  0.70
        psc    1.45  0.40 1.61  0.56
        m1     1.38  0.07 1.68  1.20

        # n-well tie stack
        nsc    0.42  0.52 0.58  0.68
        via1   0.40  0.50 0.60  0.70
        m2     0.40  0.24 0.60  0.96
        via2   0.40  0.50 0.60  0.70
    }
    variable tie_middle {
        # n-well tie, 0.30 below the pull-up strips
        nsd   -0.83  0.45  0.83  0.75
        m1    -0.65  0.45  0.65  0.75

        # VSS across the n-well
        m1    -1.68  0.07  1.68  0.27

        nwell -1.07  0.00  1.07  1.20
    }

    # name, layer and x of each vertical line
    variable lines {
        BL   metal2 -1.12
        BLB  metal2  1.12
        VDDC metal2  0.00
        VSS  metal3 -1.53
        VSS  metal3  1.53
        VDD  metal3 -0.50
        VDD  metal3  0.50
    }

    proc microns {value} {
        return [format %.3fum $value]
    }

    proc paint_rect {layer x0 y0 x1 y1} {
        box values [microns [expr {min($x0, $x1)}]] [microns [expr {min($y0, $y1)}]] \
            [microns [expr {max($x0, $x1)}]] [microns [expr {max($y0, $y1)}]]
        paint $layer
    }

    # Paint a table at (x, y). mirror flips it within [y, y + size], and both paints
    # every shape again mirrored about x.
    proc place {table x y mirror size both} {
        foreach line [split $table \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            lassign $line layer x0 y0 x1 y1
            if {$mirror} {
                lassign [list [expr {$size - $y1}] [expr {$size - $y0}]] y0 y1
            }
            paint_rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
            if {$both} {
                paint_rect $layer [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]
            }
        }
    }

    # One cell on [y, y + pitch], its VSS edge at y, or at y + pitch with mirror set
    proc cell {x y {mirror 0}} {
        variable sides
        variable middle
        variable pitch
        place $sides $x $y $mirror $pitch 1
        place $middle $x $y $mirror $pitch 0
    }

    # Tie row on [y, y + tie_height], meeting the array at its top, or at y with mirror set
    proc tie_row {x y {mirror 0}} {
        variable tie_sides
        variable tie_middle
        variable tie_height
        place $tie_sides $x $y $mirror $tie_height 1
        place $tie_middle $x $y $mirror $tie_height 0
    }

    # Centre of the word line strap of a row in the array
    proc wordline {row} {
        variable tie_height
        variable pitch
        set base [expr {$tie_height + $row * $pitch}]
        return [format %.2f [expr {$row % 2 ? $base + $pitch - 1.39 : $base + 1.39}]]
    }

    # The array at the origin, with its tie rows, lines and labels. Row 2k + 1 is row 2k
    # mirrored, so pairs share the bit line contacts and meet the next pair at VSS.
    # Returns a dict: width, height and pitch, then {x layer} of every line of BL, BLB,
    # VDDC, VSS and VDD, and {y layer} of WL0 to WL15, labelled at x = -1.90.
    proc array {} {
        variable tie_height
        variable pitch
        variable rows
        variable width
        variable lines
        set height [expr {2 * $tie_height + $rows * $pitch}]

        tie_row 0 0
        for {set row 0} {$row < $rows} {incr row} {
            cell 0 [expr {$tie_height + $row * $pitch}] [expr {$row % 2}]
        }
        tie_row 0 [expr {$tie_height + $rows * $pitch}] 1

        set interface [dict create width $width height [format %.2f $height] pitch $pitch]
        foreach {name layer x} $lines {
            paint_rect $layer [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height
            if {![dict exists $interface $name]} {
                box values [microns [expr {$x - 0.10}]] 0um [microns [expr {$x + 0.10}]] 0.20um
                label $name c $layer
            }
            dict lappend interface $name [list $x $layer]
        }

        set left [expr {-$width / 2}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [wordline $row]
            box values [microns $left] [microns [expr {$y - 0.08}]] \
                [microns [expr {$left + 0.16}]] [microns [expr {$y + 0.08}]]
            label WL$row c metal1
            dict set interface WL$row [list $y metal1]
        }
        return $interface
    }
}
