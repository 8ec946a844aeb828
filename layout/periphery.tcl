# Column periphery: header, prech_write and sense_amp as rows of single devices,
# wired by Metal2 drops, Metal3 channel tracks and Metal4 trunks

namespace eval periphery {
    variable devices {}
    variable terminals {}
    variable rows {}
    variable nets_local {}

    # device row geometry (um)
    variable pitch 0.41        ;# Metal2 drop pitch: 0.20 wide, 0.21 apart
    variable device_gap 0.56   ;# drain contact to the next device's source contact
    variable gate_to_active 0.50
    variable track_pitch 0.41
    variable frame {0.0 1}
}

proc periphery::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Devices are drawn in a row's own frame: y up from its gate pads, or down for a row
# that faces the channel below it
proc periphery::frame {origin sign} {
    variable frame
    set frame [list $origin $sign]
}

proc periphery::y {local} {
    variable frame
    lassign $frame origin sign
    return [expr {$origin + $sign * $local}]
}

proc periphery::rect {layer x0 y0 x1 y1} {
    set low [y $y0]
    set high [y $y1]
    if {$low > $high} { lassign [list $high $low] low high }
    box values [snap $x0]um [snap $low]um [snap $x1]um [snap $high]um
    paint $layer
}

proc periphery::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Netlist: the periphery's subcircuits as built from their schematics, their internal
# nets prefixed by the instance, their ports mapped as spice/column.sp connects them
proc periphery::read_subckt {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set ports {}
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> portlist]} {
            set ports $portlist
        } elseif {[regexp {^[Xx]} $line]} {
            lappend lines $line
        }
    }
    if {$ports eq "" || $lines eq ""} { error "no subcircuit read from $path" }
    return [list $ports $lines]
}

proc periphery::read_netlist {column_sp cell_dir} {
    variable devices
    set devices {}
    set handle [open $column_sp]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {![regexp {^x(header|prech|sense)\s+(.*)$} $line -> instance rest]} { continue }
        set words [split [regsub -all {\s+} [string trim $rest] " "]]
        set cell [lindex $words end]
        set nets [lrange $words 0 end-1]
        lassign [read_subckt [file join $cell_dir $cell.spice]] ports lines
        if {[llength $ports] != [llength $nets]} { error "$instance: port count differs from $cell" }
        set map {}
        foreach port $ports net $nets { dict set map $port $net }
        foreach line $lines {
            set words [regsub -all {\s+} $line " "]
            set name [string range [lindex $words 0] 1 end]
            set params {}
            foreach word $words {
                if {[regexp {^(w|l)=([0-9.eE+-]+)(u?)$} $word -> key value unit]} {
                    if {$unit eq "u"} { set value [expr {$value * 1.0}] } else { set value [expr {$value * 1e6}] }
                    dict set params $key $value
                }
            }
            set model [lindex $words [expr {[string match *cap_cmim* $words] ? 3 : 5}]]
            set pins [lrange $words 1 [expr {$model eq "cap_cmim" ? 2 : 4}]]
            set mapped {}
            foreach pin $pins {
                lappend mapped [expr {[dict exists $map $pin] ? [dict get $map $pin] : "$instance.$pin"}]
            }
            dict set devices $instance.$name [dict create model $model pins $mapped \
                w [dict get $params w] l [dict get $params l]]
        }
    }
    if {[dict size $devices] == 0} { error "no periphery instances in $column_sp" }
}

# Placement: each row holds one device type on one bulk net; an item is a device
# name, ~name for its mirror image, "tap" for a substrate or well tie, or "gap" for space
proc periphery::gate_step {length} {
    variable pitch
    # contact edge 0.11 from the gate, and the Metal2 pitch between the three drops
    return [snap [expr {max($pitch, $length / 2.0 + 0.19)}]]
}

proc periphery::place_row {items} {
    variable devices
    variable device_gap
    set x 0.0
    set previous ""
    set placed {}
    foreach item $items {
        if {$item eq "gap"} {
            set x [expr {$x + $device_gap}]
            continue
        }
        set mirror [string match ~* $item]
        set name [string trimleft $item ~]
        if {$name ne "tap" && ![dict exists $devices $name]} { error "row names unknown device $name" }

        # a tie is wider than a device's contact column
        if {$previous ne ""} {
            set x [expr {$x + $device_gap + ($previous eq "tap" || $name eq "tap" ? 0.10 : 0.0)}]
        }
        lappend placed [list $name $x $mirror]
        if {$name ne "tap"} { set x [expr {$x + 2 * [gate_step [dict get $devices $name l]]}] }
        set previous $name
    }
    set centred {}
    foreach entry $placed {
        lassign $entry name left mirror
        lappend centred [list $name [snap [expr {$left - $x / 2.0}]] $mirror]
    }
    return $centred
}

# Terminals of a placed item: {net x} for the left, gate and right drops
proc periphery::item_terminals {row_bulk entry} {
    variable devices
    lassign $entry name left mirror
    if {$name eq "tap"} { return [list [list $row_bulk $left]] }
    set device [dict get $devices $name]
    lassign [dict get $device pins] drain gate source bulk
    if {$bulk ne $row_bulk} { error "$name has its bulk on $bulk, its row on $row_bulk" }
    set step [gate_step [dict get $device l]]
    set first [expr {$mirror ? $drain : $source}]
    set last [expr {$mirror ? $source : $drain}]
    return [list [list $first $left] [list $gate [snap [expr {$left + $step}]]] \
        [list $last [snap [expr {$left + 2 * $step}]]]]
}

# Tracks: left-edge packing of net spans in one channel; returns net -> track index.
# A drop from the p-row above and one from the n-row below at the same x must not meet,
# so each {lower upper} pair puts upper's track at least two above lower's.
proc periphery::pack_tracks {spans constraints {pairs {}}} {
    set partner {}
    foreach {left_net right_net} $pairs {
        dict set partner $left_net $right_net
        dict set partner $right_net $left_net
    }
    set below {}
    foreach pair $constraints {
        lassign $pair lower upper
        dict lappend below $upper $lower
    }

    # nets in constraint order, each after every net that must lie under it
    set order {}
    set remaining [lsort -real -index 1 $spans]
    while {[llength $remaining]} {
        set progress 0
        set next {}
        foreach span $remaining {
            set net [lindex $span 0]
            set ready 1
            if {[dict exists $below $net]} {
                foreach lower [dict get $below $net] {
                    if {[lsearch -exact -index 0 $order $lower] < 0} { set ready 0; break }
                }
            }
            if {$ready} { lappend order $span; set progress 1 } else { lappend next $span }
        }
        if {!$progress} { error "channel has a cycle of crossing drops: [lmap span $next {lindex $span 0}]" }
        set remaining $next
    }

    set tracks {}
    set assigned {}
    foreach span $order {
        lassign $span net left right
        set least 0
        if {[dict exists $below $net]} {
            foreach lower [dict get $below $net] { set least [expr {max($least, [dict get $assigned $lower] + 2)}] }
        }
        set index $least
        while {1} {
            while {$index >= [llength $tracks]} { lappend tracks {} }
            set clear 1
            foreach taken [lindex $tracks $index] {
                lassign $taken other_left other_right
                if {$left < $other_right + 0.50 && $other_left < $right + 0.50} { set clear 0; break }
            }

            # the two halves of a differential pair never run on neighbouring tracks
            if {$clear && [dict exists $partner $net] && [dict exists $assigned [dict get $partner $net]]} {
                if {abs([dict get $assigned [dict get $partner $net]] - $index) < 2} { set clear 0 }
            }
            if {$clear} { break }
            incr index
        }
        lset tracks $index [concat [lindex $tracks $index] [list [list $left $right]]]
        dict set assigned $net $index
    }
    return [list $assigned [llength $tracks]]
}

# {lower upper} net pairs whose drops, {net x ...} from the n-row and the p-row, would meet
proc periphery::crossings {lower upper} {
    variable pitch
    set constraints {}
    foreach bottom $lower {
        foreach top $upper {
            if {[lindex $bottom 0] ne [lindex $top 0] && abs([lindex $bottom 1] - [lindex $top 1]) < $pitch - 0.001} {
                lappend constraints [list [lindex $bottom 0] [lindex $top 0]]
            }
        }
    }
    return [lsort -unique $constraints]
}

proc periphery::crossing_cycle {lower upper} {
    set spans [lmap net [lsort -unique [concat [lmap t $lower {lindex $t 0}] [lmap t $upper {lindex $t 0}]]] {list $net 0 0}]
    return [catch {pack_tracks $spans [crossings $lower $upper]}]
}

# Trunk slots on a 0.41 um grid, nearest to the net's centre that keeps clear of the others
proc periphery::trunk_slot {centre taken} {
    variable pitch
    set best ""
    for {set step 0} {$step < 200} {incr step} {
        foreach sign {1 -1} {
            set x [snap [expr {round($centre / $pitch) * $pitch + $sign * $step * $pitch}]]
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < $pitch - 0.001} { set clear 0; break }
            }
            if {$clear} { return $x }
        }
    }
    error "no trunk slot near $centre"
}

# Device geometry in its row's frame: gate pads, then the active, then the contacts
proc periphery::device_size {name} {
    variable devices
    if {$name eq "tap"} { return [list 0.65 0.65 2] }
    set width [dict get $devices $name w]
    set height [expr {max($width, 0.30)}]
    set contacts [expr {int(floor(($height - 0.30) / 0.34 + 1e-6)) + 1}]
    return [list $width $height $contacts]
}

# top of a contact column's Metal1 above the active, tall enough for its via (M1.d)
proc periphery::contact_top {contacts} {
    return [expr {max(0.15 + ($contacts - 1) * 0.34 + 0.13, 0.47)}]
}

proc periphery::row_extent {items} {
    variable gate_to_active
    set top 0.0
    foreach entry $items {
        lassign [device_size [lindex $entry 0]] width height contacts
        set metal [contact_top $contacts]
        set poly [expr {[lindex $entry 0] eq "tap" ? 0 : $width + 0.18}]
        set top [expr {max($top, $metal, $poly)}]
    }
    return [expr {$gate_to_active + $top}]
}

proc periphery::paint_device {kind entry} {
    variable devices
    variable gate_to_active
    lassign $entry name left mirror
    lassign [device_size $name] width height contacts
    set active $gate_to_active
    if {$name eq "tap"} {
        set diff [expr {$kind eq "pmos" ? "nsd" : "psd"}]
        set cut [expr {$kind eq "pmos" ? "nsc" : "psc"}]
        # wide enough for the implant's least area (pSD.k)
        rect $diff [expr {$left - 0.20}] $active [expr {$left + 0.20}] [expr {$active + $height}]
        set columns [list $left]
    } else {
        set diff [expr {$kind eq "pmos" ? "pdiff" : "ndiff"}]
        set cut [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
        set length [dict get $devices $name l]
        set step [gate_step $length]
        set gate [expr {$left + $step}]
        set right [expr {$left + 2 * $step}]
        set columns [list $left $right]

        # a narrow device keeps its W at the gate and widens only under the contacts
        rect $diff [expr {$left - 0.15}] $active [expr {$right + 0.15}] [expr {$active + $width}]
        foreach x $columns { rect $diff [expr {$x - 0.15}] $active [expr {$x + 0.15}] [expr {$active + $height}] }

        set pad [expr {max($length, 0.30)}]
        rect poly [expr {$gate - $length / 2.0}] 0 [expr {$gate + $length / 2.0}] [expr {$active + $width + 0.18}]
        rect poly [expr {$gate - $pad / 2.0}] 0 [expr {$gate + $pad / 2.0}] 0.30
        square pc $gate 0.15 0.16
        square metal1 $gate 0.15 0.30
        square via1 $gate 0.15 0.20
    }

    # source and drain columns, each with its via at the top
    set metal_top [expr {$active + [contact_top $contacts]}]
    foreach x $columns {
        for {set index 0} {$index < $contacts} {incr index} {
            square $cut $x [expr {$active + 0.15 + $index * 0.34}] 0.16
        }
        rect metal1 [expr {$x - 0.105}] [expr {$active + 0.02}] [expr {$x + 0.105}] $metal_top
        square via1 $x [expr {$metal_top - 0.15}] 0.20
    }
    return [list $active [expr {$active + $height}]]
}

# Where each terminal's Metal2 drop starts: the via on its gate pad or contact column
proc periphery::drop_start {entry position} {
    variable gate_to_active
    lassign [device_size [lindex $entry 0]] width height contacts
    if {[lindex $entry 0] ne "tap" && $position == 1} { return 0.15 }
    return [expr {$gate_to_active + [contact_top $contacts] - 0.15}]
}

# rows: {kind bulk items} from the bottom up, n-rows and p-rows taking turns, so that
# each n-row faces up and the p-row above it faces down into the channel they share;
# external: {net x layer} lines that come down from the array to y = 0; ports: nets
# labelled on their tracks; pairs: nets whose trunks mirror each other about x = 0;
# cap: {device channel x} puts the MIM capacitor above that channel's tracks
proc periphery::build {rows external ports pairs cap top} {
    variable devices
    variable track_pitch
    variable pitch

    # placement, and terminals by channel; the last channel takes the array's lines
    set placed {}
    set channels {}
    set index 0
    foreach row $rows {
        lassign $row kind bulk items
        if {$kind ne [expr {$index % 2 ? "pmos" : "nmos"}]} { error "row $index must be [expr {$index % 2 ? "pmos" : "nmos"}]" }
        set entries [place_row $items]

        # a p-row moves sideways until its drops and the n-row's can share the channel
        if {$index % 2} {
            set lower [lmap terminal [lindex $channels end] {lrange $terminal 0 1}]
            set shifted ""
            foreach offset {0 0.205 -0.205 0.1 -0.1 0.3 -0.3 0.41 -0.41 0.5 -0.5 0.615 -0.615 0.7 -0.7} {
                set trial [lmap entry $entries {lreplace $entry 1 1 [snap [expr {[lindex $entry 1] + $offset}]]}]
                set upper {}
                foreach entry $trial { lappend upper {*}[item_terminals $bulk $entry] }
                if {![crossing_cycle $lower $upper]} { set shifted $trial; break }
            }
            if {$shifted eq ""} { error "row $index: no sideways shift lets its drops pass the row below" }
            if {$offset != 0} { puts "row $index shifted by $offset um" }
            set entries $shifted
        }
        lappend placed $entries
        if {$index % 2 == 0} { lappend channels {} }
        set terminals [lindex $channels end]
        set row_index $index
        foreach entry $entries {
            set position 0
            foreach terminal [item_terminals $bulk $entry] {
                lappend terminals [list {*}$terminal $entry $position $row_index]
                incr position
            }
        }
        lset channels end $terminals
        incr index
    }
    set terminals {}
    foreach line $external { lappend terminals [list [lindex $line 0] [lindex $line 1] array [lindex $line 2] -1] }
    lappend channels $terminals

    # the capacitor's pins come down on Metal4 from its plates
    lassign $cap cap_name cap_channel cap_left
    lassign [dict get $devices $cap_name pins] top_net bottom_net
    set side [dict get $devices $cap_name w]
    set bottom_x [snap [expr {$cap_left + 0.30}]]
    set top_x [snap [expr {$cap_left - 1.97}]]
    set cap_terminals [list [list $bottom_net $bottom_x cap 0 -1] [list $top_net $top_x cap 1 -1]]
    lset channels $cap_channel [concat [lindex $channels $cap_channel] $cap_terminals]

    # every device must be placed once
    set used {}
    foreach entries $placed { foreach entry $entries { lappend used [lindex $entry 0] } }
    foreach name [dict keys $devices] {
        if {$name ne $cap_name && [lsearch -exact $used $name] < 0} { error "$name is not placed" }
    }

    # trunks: nets in more than one channel, and ports
    set net_channels {}
    set net_x {}
    set index 0
    foreach terminals $channels {
        foreach terminal $terminals {
            set net [lindex $terminal 0]
            dict lappend net_channels $net $index
            dict lappend net_x $net [lindex $terminal 1]
        }
        incr index
    }
    set taken [list $bottom_x $top_x]
    set trunks {}

    # pairs take mirror-image trunks, so both sides carry the same wire
    foreach {left_net right_net} $pairs {
        foreach net [list $left_net $right_net] {
            if {![dict exists $net_channels $net]} { error "pair net $net has no pins" }
        }
        if {[llength [lsort -unique [dict get $net_channels $left_net]]] < 2} { continue }
        for {set step 3} {1} {incr step} {
            set x [snap [expr {$step * $pitch}]]
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < 3 * $pitch - 0.001 || abs(-$x - $other) < 3 * $pitch - 0.001} { set clear 0; break }
            }
            if {$clear} { break }
        }
        lappend taken -$x $x
        dict set trunks $left_net [snap -$x]
        dict set trunks $right_net $x
    }

    foreach net [lsort [dict keys $net_channels]] {
        if {[dict exists $trunks $net]} { continue }
        set spread [lsort -unique [dict get $net_channels $net]]
        if {[llength $spread] < 2} {
            if {[llength [dict get $net_x $net]] < 2 && [lsearch -exact $ports $net] < 0} { error "net $net has a single pin" }
            continue
        }
        set xs [dict get $net_x $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set x [trunk_slot $centre $taken]
        lappend taken $x
        dict set trunks $net $x
    }

    # tracks of each channel
    set layouts {}
    foreach terminals $channels {
        set spans {}
        foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]] {
            set xs {}
            foreach terminal $terminals {
                if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
            }
            if {[dict exists $trunks $net]} { lappend xs [dict get $trunks $net] }
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
            if {$right - $left < 0.75} {
                set middle [expr {($left + $right) / 2.0}]
                set left [expr {$middle - 0.375}]
                set right [expr {$middle + 0.375}]
            }
            lappend spans [list $net $left $right]
        }

        # drops of the two rows that would meet: n-row below, p-row above
        set lower {}
        set upper {}
        foreach terminal $terminals {
            set row_index [lindex $terminal 4]
            if {$row_index < 0} { continue }
            if {$row_index % 2} { lappend upper $terminal } else { lappend lower $terminal }
        }
        lappend layouts [list $spans {*}[pack_tracks $spans [crossings $lower $upper] $pairs]]
    }

    # heights from the bottom up: n-row, channel, p-row, gap; then shifted so that
    # the array's channel ends at top
    set frames {}
    set track_base {}
    set y 0.0
    set index 0
    foreach entries $placed {
        set extent [row_extent $entries]
        if {$index % 2 == 0} {
            lappend frames [list $y 1]
            set first [expr {$y + $extent + 0.40}]
            lappend track_base $first
            set count [lindex $layouts [expr {$index / 2}] 2]
            set y [expr {$first + max($count - 1, 0) * $track_pitch + 0.40}]
        } else {
            set y [expr {$y + $extent}]
            lappend frames [list $y -1]
            set y [expr {$y + 0.35}]
        }
        incr index
    }
    if {[llength $placed] % 2} { set y [expr {$y - 0.40}] }
    set first [expr {$y + 0.40}]
    lappend track_base $first
    set count [lindex $layouts end 2]
    set height [expr {$first + max($count - 1, 0) * $track_pitch + 0.40}]
    set shift [expr {$top - $height}]

    # rows
    set left_edge 0.0
    set right_edge 0.0
    foreach row $rows entries $placed row_frame $frames {
        lassign $row kind bulk items
        lassign $row_frame origin sign
        frame [expr {$origin + $shift}] $sign
        set well {1e9 -1e9 1e9 -1e9}
        foreach entry $entries {
            lassign [paint_device $kind $entry] low high
            set x [lindex $entry 1]
            set width [expr {[lindex $entry 0] eq "tap" ? 0 : 2 * [gate_step [dict get $devices [lindex $entry 0] l]]}]
            lassign [lsort -real [list [y $low] [y $high]]] low high
            lassign $well well_left well_right well_low well_high
            set well [list [expr {min($well_left, $x - 0.20)}] [expr {max($well_right, $x + $width + 0.20)}] \
                [expr {min($well_low, $low)}] [expr {max($well_high, $high)}]]
        }
        lassign $well well_left well_right well_low well_high
        frame 0.0 1
        if {$kind eq "pmos"} {
            rect nwell [expr {$well_left - 0.31}] [expr {$well_low - 0.31}] [expr {$well_right + 0.31}] [expr {$well_high + 0.31}]
        }
        set left_edge [expr {min($left_edge, $well_left - 0.31)}]
        set right_edge [expr {max($right_edge, $well_right + 0.31)}]
    }

    # channels: drops, tracks and vias
    frame 0.0 1
    set track_y {}
    set label_at {}
    foreach terminals $channels layout $layouts first $track_base {
        lassign $layout spans assigned count
        set first [expr {$first + $shift}]
        foreach span $spans {
            lassign $span net left right
            set y [expr {$first + [dict get $assigned $net] * $track_pitch}]
            dict lappend track_y $net $y
            if {![dict exists $label_at $net]} { dict set label_at $net [list [expr {($left + $right) / 2.0}] $y] }
            rect metal3 $left [expr {$y - 0.10}] $right [expr {$y + 0.10}]
            if {[dict exists $trunks $net]} { square via3 [dict get $trunks $net] $y 0.20 }
        }
        foreach terminal $terminals {
            lassign $terminal net x entry position row_index
            set y [expr {$first + [dict get $assigned $net] * $track_pitch}]
            if {$entry eq "array"} {
                # a Metal3 line of the array turns to Metal2 above the tracks
                set reach [expr {$position eq "metal3" ? $top + 0.40 : 0.0}]
                rect metal2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$reach + 0.145}]
                square via2 $x $y 0.20
                if {$position eq "metal3"} {
                    square via2 $x $reach 0.20
                    rect metal3 [expr {$x - 0.10}] [expr {$reach - 0.145}] [expr {$x + 0.10}] 0.0
                }
            } elseif {$entry eq "cap"} {
                dict set cap_pins $position [list $x $y]
                square via3 $x $y 0.20
            } else {
                lassign [lindex $frames $row_index] origin sign
                set start [expr {$origin + $shift + $sign * [drop_start $entry $position]}]
                lassign [lsort -real [list $start $y]] low high
                rect metal2 [expr {$x - 0.10}] [expr {$low - 0.145}] [expr {$x + 0.10}] [expr {$high + 0.145}]
                square via2 $x $y 0.20
            }
        }
    }

    # trunks
    foreach net [dict keys $trunks] {
        set x [dict get $trunks $net]
        set ys [dict get $track_y $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
        rect metal4 [expr {$x - 0.10}] $low [expr {$x + 0.10}] $high
    }

    # ports on their lowest track, where a row of columns would run them across
    foreach net $ports {
        if {![dict exists $label_at $net]} { error "port $net has no track" }
        lassign [dict get $label_at $net] x y
        box values [snap [expr {$x - 0.10}]]um [snap [expr {$y - 0.10}]]um [snap [expr {$x + 0.10}]]um [snap [expr {$y + 0.10}]]um
        label $net c metal3
    }

    # MIM capacitor above its channel: top plate on TopMetal1 out to a via stack,
    # bottom plate through a tab below the plate (no via may touch the plate, MIM.i)
    set cap_bottom [expr {[lindex $track_base $cap_channel] + $shift + ([lindex $layouts $cap_channel 2] - 1) * $track_pitch + 1.60}]
    set x0 $cap_left
    set y0 $cap_bottom
    set plate [expr {$side + 1.2}]
    rect metal5 $x0 $y0 [expr {$x0 + $plate}] [expr {$y0 + $plate}]
    rect mimcap [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + 0.6 + $side}] [expr {$y0 + 0.6 + $side}]
    rect mimcc [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + 0.4 + $side}] [expr {$y0 + 0.4 + $side}]
    rect metal6 [expr {$top_x - 0.63}] [expr {$y0 + 0.8}] [expr {$x0 + 0.4 + $side}] [expr {$y0 + 0.4 + $side}]
    set via_y [expr {$y0 + $plate / 2.0}]
    square via5 $top_x $via_y 0.62
    square metal5 $top_x $via_y 0.62
    square via4 $top_x $via_y 0.20
    rect metal5 [expr {$bottom_x - 0.30}] [expr {$y0 - 1.0}] [expr {$bottom_x + 0.30}] $y0
    square via4 $bottom_x [expr {$y0 - 0.70}] 0.20
    foreach {position pin_y} [list 0 [expr {$y0 - 0.70}] 1 $via_y] {
        lassign [dict get $cap_pins $position] x y
        rect metal4 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$pin_y + 0.145}]
    }

    return [list $left_edge $shift $right_edge $top]
}
