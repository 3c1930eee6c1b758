# Towlok charge pump layout

# The kit's generators always draw at the origin, so every device is drawn there and moved into
# rows that start at x = 250 um, which keeps the origin free for the next one. The finished cell
# is moved to (0, 0) at the end.
set origin_clear 120
set row_start 250.0

# Routing: m1 stubs leave every column, m2 tracks run along the channels between rows,
# one m3 trunk per net joins the tracks, m4 to TopMetal1 reach the capacitors only.
set track_pitch 0.6
set trunk_pitch 0.6
set item_gap 0.6

# The output switches, cascodes and mirrors of both pumps are centred on one vertical axis
set axis [expr {$row_start + 60.0}]

cellname rename (UNNAMED) cp
units microns

proc snapped {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc generate {kind params} {
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
}

# Bounding box of some layers in an area, by default the area kept free around the origin
proc measure {{layers ""} {area ""}} {
    global origin_clear
    if {$area eq ""} {set area [list -$origin_clear -$origin_clear $origin_clear $origin_clear]}
    lassign $area x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    if {$layers eq ""} {select area} else {select area $layers}
    set bbox [select bbox]
    select clear
    return $bbox
}

# Move everything drawn at the origin so that its lower left corner lands on (x, y)
proc move_origin {x y} {
    global origin_clear
    box values -${origin_clear}um -${origin_clear}um ${origin_clear}um ${origin_clear}um
    select area
    lassign [select bbox] llx lly
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    move to [snapped $x]um [snapped $y]um
    select clear
}

# Segments
# A segment is one generator call: {seg w l columns gates}, where columns names the net of every
# source or drain column from left to right and gates is one net or one net per finger.
# An mseg gets one more finger at each end, a dummy whose gate is tied to its own shared column
# so that it is off and LVS drops it.
proc pairs {source drains} {
    set columns [list $source]
    foreach drain $drains {lappend columns $drain $source}
    return $columns
}

proc alternate {source drain fingers} {
    set columns [list $source]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend columns [expr {$i % 2 ? $source : $drain}]
    }
    return $columns
}

proc pattern {text names} {
    set drains {}
    foreach letter [split $text ""] {lappend drains [dict get $names $letter]}
    return $drains
}

# Mirrors: each letter is one drain column shared by two fingers, halves mirrored about the centre
set nmirror_half [pattern "OROOROOROOROOROORON" {O dnm R dnr N xnd}]
set pmirror_half [pattern "OROOROORO" {O upm R upr}]
set bank [pattern "B3B23132B3B" {B nd 3 d3 2 d2 1 d1}]

# Rows from the bottom up: {kind side column_hints gate_hints items}
# kind is n, p or r (resistors). In an up row the source and drain columns leave upward to their
# tracks and the gates downward, and a down row is the other way round, so that the two cascode
# rows face each other across the vcp channel. Items are segments, resistors, tap (a substrate or
# well tie) and axis, which centres the next item on the common axis.
set rows {}

# Bias and preset sinks, all 1/0.5
lappend rows [list n up {} {} [list \
    [list seg 1 0.5 [alternate vss xib 8] nb] \
    [list seg 1 0.5 [alternate vss pcas 3] nb] \
    [list seg 1 0.5 [alternate vss tn 2] nb] \
    [list seg 1 0.5 [alternate vss bt 16] nbp] \
    [list seg 1 0.5 [alternate vss pre 32] nbp] \
    [list seg 1 0.5 [alternate vss k 4] nbp]]]

# Small nmos: bias cascode, code switches, amplifier loads, preset logic
lappend rows [list n up {} {} [list \
    [list seg 6.4 0.26 {xib nb} ib] \
    [list seg 2 0.13 {d3 nd} icp3] \
    [list seg 1 0.13 {d2 nd} icp2] \
    [list seg 1 0.13 {d1 nd} icp1] \
    [list seg 1 0.13 {d0 nd} icp0] \
    [list seg 2 2 {ap1 ap1 vss vpg vss ap1 ap1} ap1] \
    [list seg 2 2 {an3 an3 vss vpg vss an3 an3} an3] \
    [list seg 0.5 0.13 {vss presetb} preset] \
    [list seg 1 0.13 {nb nbp} preset] \
    [list seg 1 0.13 {vss nbp} presetb] \
    [list seg 0.5 0.13 {vss kb} k]]]

# Down mirror: output, replica and diode interdigitated, one MNCB finger at each inner end
lappend rows [list n up {} {} [list \
    [list mseg 3.2 0.52 [list {*}[pairs vss $nmirror_half] pcasu] nd] \
    axis tap \
    [list mseg 3.2 0.52 [list pcasu {*}[pairs vss [lreverse $nmirror_half]]] nd]]]

# Down switches, dump on both sides of the output switch
lappend rows [list n up {} {} [list \
    [list seg 0.33 0.13 {xnd xndc} vdd] \
    [list seg 2 0.13 {dnr dnrc} vdd] \
    [list seg 2.7 0.13 {dnd dnm} dnb] \
    axis [list seg 2 0.13 {dno dnm dno} dn] \
    [list seg 2.7 0.13 {dnm dnd} dnb]]]

# Down cascodes, then the devices on vcp beside them, which keeps vcp short
# Tall fingers halve the columns and stubs on dno, the output cascode's floating source.
lappend rows [list n up {first dno last {vss vcp}} {first {vss vcp vss}} [list \
    [list seg 3.2 0.26 [alternate xndc nd 3] ib] \
    [list mseg 3.2 0.26 [alternate dnrc rep 18] ib] \
    tap \
    [list mseg 3.2 0.26 [alternate dnd vdd 18] ibo] \
    tap \
    axis [list mseg 3.2 0.26 [alternate dno vcp 36] ibo] \
    tap \
    [list mseg 3.2 0.26 [alternate dnd vdd 18] ibo] \
    [list seg 2 0.13 {vcp pre} preset] \
    [list seg 2 0.26 {an1 an1 tn an2 tn an1 an1} {an1 rep vcp vcp rep an1}] \
    [list seg 4 1 {bd bd bt bo bt bd bd} {bd vcp vmid vmid vcp bd}]]]

# Up cascodes, facing the down cascodes across the vcp channel
# The output cascode's end dummies stand on vcp, not on its floating source upo.
lappend rows [list p down {first upo last {vss vcp}} {first {vss vcp vss}} [list \
    [list mseg 6.4 0.13 [alternate uprc rep 12] pcasu] \
    tap \
    [list mseg 6.4 0.13 [alternate upd vss 12] pcaso] \
    tap \
    axis [list mseg 6.4 0.13 [alternate vcp upo 24] pcaso] \
    tap \
    [list mseg 6.4 0.13 [alternate upd vss 12] pcaso] \
    [list seg 4 0.13 {vcp pre} presetb] \
    [list seg 4 0.26 {ap1 ap1 tp vpg tp ap1 ap1} {ap1 rep vcp vcp rep ap1}]]]

# Coded branch's switch and diode, then the up switches, dump on both sides of the output switch
# Every switch finger shares its drain column with its neighbour, so upo and upd carry equal junctions.
lappend rows [list p down {} {} [list \
    [list seg 0.67 0.13 {vdd pcbs} vss] \
    [list seg 1.6 0.13 {pcbs pcasu} pcasu] \
    [list seg 4 0.13 {upr uprc upr} vss] \
    [list seg 4 0.13 {upm upd upm} up] \
    axis [list seg 4 0.13 {upm upo upm upo upm} upb] \
    [list seg 4 0.13 {upm upd upm} up]]]

# Up mirror
lappend rows [list p down {} {} [list \
    [list mseg 3.2 0.26 [pairs vdd $pmirror_half] vpg] \
    axis tap \
    [list mseg 3.2 0.26 [pairs vdd [lreverse $pmirror_half]] vpg]]]

# Code bank and the other vpc mirrors, all 1/0.5; the single unit of code bit 0 closes the bank
lappend rows [list p down {} {} [list \
    [list mseg 1 0.5 [list {*}[pairs vdd $bank] d0] vpc] \
    [list seg 1 0.5 [alternate vdd xpc 9] vpc] \
    [list seg 1 0.5 [alternate vdd tp 4] vpc]]]

# Small pmos: bias cascode, amplifier loads, preset buffer and logic
lappend rows [list p down {} {} [list \
    [list seg 6.4 0.13 {xpc vpc} pcas] \
    [list seg 4 2 {an1 an1 vdd vpg vdd an1 an1} an1] \
    [list seg 4 2 {an2 an2 vdd an3 vdd an2 an2} an2] \
    [list seg 1 0.13 {vdd presetb} preset] \
    [list seg 4 1 {bd vdd bo} bd] \
    [list seg 1 0.13 {vdd bo} kb] \
    [list seg 4 0.26 [alternate vdd pre 8] bo] \
    [list seg 0.3 10 {vdd k} vss] \
    [list seg 1 0.13 {vdd kb} k]]]

# Resistors, one per row except the three short ones
lappend rows [list r up {} {} [list [list res 96 {ib ibo}]]]
lappend rows [list r up {} {} [list [list res 96 {pcasu pcaso}]]]
lappend rows [list r up {} {} [list [list res 32 {vpc pcas}] [list res 18 {ib nb}] [list res 7 {ccz rep}]]]

# Capacitors: name, size, top plate net, bottom plate net
set capacitors {
    {CIBO 30 ibo vss}
    {CPCO 30 pcaso vdd}
    {CC 50 vpg ccz}
    {CG 20 vpg vdd}
    {CB 26 bo pre}
}

# Placement state
set tracks {}
set stubs {}
set cursor 0.0
set right_edge $row_start
set pmos_bands {}

proc without {list remove} {
    return [lmap item $list {if {$item in $remove} continue; set item}]
}

proc hinted {nets hints} {
    set first [expr {[dict exists $hints first] ? [dict get $hints first] : {}}]
    set last [expr {[dict exists $hints last] ? [dict get $hints last] : {}}]
    return [concat $first [without $nets [concat $first $last]] $last]
}

# Spell out the columns and one gate net per finger
proc expand {item} {
    lassign $item tag w l columns gates
    if {$tag eq "mseg"} {
        set inner [lrepeat [expr {[llength $columns] - 1}] $gates]
        set gates [list [lindex $columns 0] {*}$inner [lindex $columns end]]
        set columns [list [lindex $columns 0] {*}$columns [lindex $columns end]]
    } elseif {[llength $gates] == 1} {
        set gates [lrepeat [expr {[llength $columns] - 1}] $gates]
    }
    return [list $tag $w $l $columns $gates]
}

# Collect the nets a row needs on each side, in order of first use
proc row_nets {items} {
    set columns {}
    set gates {}
    foreach item $items {
        switch [lindex $item 0] {
            seg - mseg {
                lassign [expand $item] tag w l item_columns item_gates
                foreach net $item_columns {if {$net ni $columns} {lappend columns $net}}
                foreach net $item_gates {if {$net ni $gates} {lappend gates $net}}
            }
            res {
                foreach net [lindex $item 2] {if {$net ni $columns} {lappend columns $net}}
            }
        }
    }
    return [list $columns $gates]
}

# Stack tracks upward from start and return the height above the last one
proc lay_tracks {row side nets start} {
    global tracks track_pitch
    set y [expr {$start + 0.6}]
    foreach net $nets {
        lappend tracks [list $row $side $net $y]
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.6}]
}

proc find_track {row side net} {
    global tracks
    foreach track $tracks {
        lassign $track r s n y
        if {$r == $row && $s eq $side && $n eq $net} {return $y}
    }
    error "no $side track for $net in row $row"
}

# Draw one segment or resistor at the origin and describe its columns there
proc draw_item {kind side item} {
    global origin_clear
    set columns {}
    set gates {}
    switch [lindex $item 0] {
        seg - mseg {
            lassign [expand $item] tag w l nets gatenets
            set fingers [expr {[llength $nets] - 1}]
            set single [expr {[llength [lsort -unique $gatenets]] == 1 && $fingers > 1}]
            if {$side eq "up"} {set top 0; set bottom 1} else {set top 1; set bottom 0}
            set params [list w $w l $l nf $fingers topc $top botc $bottom conn_gates $single \
                viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
            generate sg13_lv_${kind}mos $params
            set contact [measure [expr {$kind eq "n" ? "ndc" : "pdc"}]]
            set poly [measure pc]
            set pitch [expr {$l + 0.38}]
            set first [expr {[lindex $contact 0] + 0.08}]
            for {set i 0} {$i <= $fingers} {incr i} {
                lappend columns [list [expr {$first + $i * $pitch}] [lindex $contact 1] [lindex $contact 3] [lindex $nets $i]]
            }
            if {$single} {
                set x [expr {$first + ($fingers / 2) * $pitch + $pitch / 2.0}]
                lappend gates [list $x [lindex $poly 1] [lindex $poly 3] [lindex $gatenets 0]]
            } else {
                for {set i 0} {$i < $fingers} {incr i} {
                    lappend gates [list [expr {$first + ($i + 0.5) * $pitch}] [lindex $poly 1] [lindex $poly 3] [lindex $gatenets $i]]
                }
            }
        }
        res {
            lassign $item tag l nets
            generate rppd [list w 0.5 l $l bar 0 guard 0 vias 0 doports 0]
            box values -${origin_clear}um -${origin_clear}um ${origin_clear}um ${origin_clear}um
            select area
            rotate 90
            select clear
            set whole [measure]
            set middle [expr {([lindex $whole 0] + [lindex $whole 2]) / 2.0}]
            foreach half [list [list -$origin_clear -$origin_clear $middle $origin_clear] [list $middle -$origin_clear $origin_clear $origin_clear]] net $nets {
                set head [measure pc $half]
                set x [expr {([lindex $head 0] + [lindex $head 2]) / 2.0}]
                lappend columns [list $x [lindex $head 1] [lindex $head 3] $net]
            }
        }
    }
    return [list [measure] $columns $gates]
}

# Shift a description by (dx, dy)
proc shifted {points dx dy} {
    set result {}
    foreach point $points {
        lassign $point x y1 y2 net
        lappend result [list [expr {$x + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}] $net]
    }
    return $result
}

# Rows
set row_index 0
foreach row $rows {
    lassign $row kind side column_hints gate_hints items
    lassign [row_nets $items] column_nets gate_nets
    set tap_net [expr {$kind eq "p" ? "vdd" : "vss"}]
    if {$kind ne "r" && $tap_net ni $column_nets} {lappend column_nets $tap_net}

    # Order the tracks; hints put nets nearest the row (first) or farthest (last)
    set column_order [hinted $column_nets $column_hints]
    set gate_order [hinted $gate_nets $gate_hints]

    # Lay the tracks below the row
    if {$side eq "up"} {
        set below $gate_order; set below_side gate; set above $column_order; set above_side column
    } else {
        set below $column_order; set below_side column; set above $gate_order; set above_side gate
    }
    set cursor [lay_tracks $row_index $below_side [lreverse $below] $cursor]
    set band_bottom [expr {$cursor + 0.2}]

    # Place every item, with a tie wherever the run since the last one passes 30 um
    set placed {}
    set x $row_start
    set last_tap -1000.0
    set band_top $band_bottom
    set drawn {}
    set centre {}
    set marked 0
    foreach item $items {
        if {$item eq "axis"} {
            set marked 1
            continue
        }
        if {$item eq "tap"} {
            if {$marked} {set centre [llength $drawn]; set marked 0}
            lappend drawn [list tap $x]
            set last_tap $x
            set x [expr {$x + 0.5 + $item_gap}]
            continue
        }
        lassign [draw_item $kind $side $item] bbox columns gates
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        if {$kind ne "r" && $x - $last_tap > 2.0 && $x + $width - $last_tap > 30.0} {
            lappend drawn [list tap $x]
            set last_tap $x
            set x [expr {$x + 0.5 + $item_gap}]
        }
        set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
        set dx [expr {$x - [lindex $bbox 0]}]
        set dy [expr {$band_bottom - [lindex $bbox 1]}]
        move_origin $x $band_bottom
        if {$marked} {set centre [llength $drawn]; set marked 0}
        lappend drawn [list item [shifted $columns $dx $dy] [shifted $gates $dx $dy]]
        set band_top [expr {max($band_top, $band_bottom + $height)}]
        set x [expr {$x + $width + $item_gap}]
    }
    if {$kind ne "r"} {
        lappend drawn [list tap $x]
        set x [expr {$x + 0.5}]
    }

    # Slide the row right so that its marked item is centred on the axis
    if {$centre ne ""} {
        set entry [lindex $drawn $centre]
        if {[lindex $entry 0] eq "tap"} {
            set middle [expr {[lindex $entry 1] + 0.25}]
        } else {
            set xs [lmap column [lindex $entry 1] {lindex $column 0}]
            set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        }
        set shift [snapped [expr {$axis - $middle}]]
        if {$shift < 0} {error "row $row_index is too long to centre on the axis at $axis"}
        box values ${row_start}um ${band_bottom}um [snapped $x]um [snapped $band_top]um
        select area
        move e ${shift}um
        select clear
        set drawn [lmap entry $drawn {
            if {[lindex $entry 0] eq "tap"} {
                list tap [expr {[lindex $entry 1] + $shift}]
            } else {
                list item [shifted [lindex $entry 1] $shift 0] [shifted [lindex $entry 2] $shift 0]
            }
        }]
        set x [expr {$x + $shift}]
    }
    set right_edge [expr {max($right_edge, $x)}]

    # Draw the ties over the whole band
    foreach entry $drawn {
        if {[lindex $entry 0] ne "tap"} continue
        set tx [lindex $entry 1]
        set center [expr {$tx + 0.25}]
        if {$kind eq "n"} {set diff psd; set cut psc} else {set diff nsd; set cut nsc}
        rect $diff $tx [expr {$band_bottom + 0.1}] [expr {$tx + 0.5}] [expr {$band_top - 0.1}]
        rect $cut [expr {$center - 0.08}] [expr {$band_bottom + 0.27}] [expr {$center + 0.08}] [expr {$band_top - 0.27}]
        rect m1 [expr {$center - 0.13}] [expr {$band_bottom + 0.22}] [expr {$center + 0.13}] [expr {$band_top - 0.22}]
        lappend placed [list column [list $center [expr {$band_bottom + 0.27}] [expr {$band_top - 0.27}] $tap_net]]
    }
    foreach entry $drawn {
        if {[lindex $entry 0] ne "item"} continue
        foreach column [lindex $entry 1] {lappend placed [list column $column]}
        foreach gate [lindex $entry 2] {lappend placed [list gate $gate]}
    }
    if {$kind eq "p"} {lappend pmos_bands [list $band_bottom $band_top $x]}

    # Lay the tracks above the row
    set cursor [lay_tracks $row_index $above_side $above [expr {$band_top - 0.2}]]

    # Join every column and gate to its track
    foreach entry $placed {
        lassign $entry type point
        lassign $point px y1 y2 net
        set track_side [expr {$type eq "column" ? "column" : "gate"}]
        set goes_up [expr {($track_side eq "column") == ($side eq "up")}]
        set ty [find_track $row_index $track_side $net]
        if {$goes_up} {
            rect m1 [expr {$px - 0.13}] [expr {$y2 - 0.05}] [expr {$px + 0.13}] [expr {$ty + 0.15}]
        } else {
            rect m1 [expr {$px - 0.13}] [expr {$ty - 0.15}] [expr {$px + 0.13}] [expr {$y1 + 0.05}]
        }
        via via1 $px $ty
        lappend stubs [list $row_index $track_side $net $px]
    }
    set cursor [expr {$cursor + 0.4}]
    incr row_index
}

# Capacitors
# They stand above the resistors, and each one's two trunks are pinned under its own tabs.
set cap_bottom [expr {$cursor + 4.5}]
set cap_x $row_start
set pinned {}
set cap_tabs {}
foreach capacitor $capacitors {
    lassign $capacitor name size top_net bottom_net
    generate cap_cmim [list w $size l $size doports 0]
    move_origin [expr {$cap_x - 0.6}] [expr {$cap_bottom - 0.6}]
    set top_x [expr {$cap_x + 3.0}]
    set bottom_x [expr {$cap_x + $size - 3.0}]
    set tab_y [expr {$cap_bottom - 3.1}]

    # Top plate: a TopMetal1 tab past the bottom plate, then TopVia1 to a Metal5 pad
    rect m6 [expr {$top_x - 1.0}] [expr {$tab_y - 1.0}] [expr {$top_x + 1.0}] [expr {$cap_bottom + 1.0}]
    via via5 $top_x $tab_y 0.31

    # Bottom plate: a Metal5 tab down to the same height
    rect m5 [expr {$bottom_x - 0.5}] [expr {$tab_y - 0.4}] [expr {$bottom_x + 0.5}] $cap_bottom
    foreach x [list $top_x $bottom_x] net [list $top_net $bottom_net] {
        via via4 $x $tab_y
        rect m4 [expr {$x - 0.3}] [expr {$tab_y - 0.3}] [expr {$x + 0.3}] [expr {$tab_y + 0.3}]
        via via3 $x $tab_y
        lappend pinned [list $net $x]
        lappend cap_tabs [list $net $x $tab_y]
    }
    set cap_x [expr {$cap_x + $size + 3.0}]
}
set cap_top [expr {$cap_bottom + [tcl::mathfunc::max {*}[lmap capacitor $capacitors {lindex $capacitor 1}]] + 0.6}]
set right_edge [expr {max($right_edge, $cap_x - 3.0)}]

# Supply trunks at both edges
set left [expr {$row_start - 2.4}]
set right [expr {$right_edge + 2.4}]
lappend pinned [list vss [expr {$row_start - 1.2}]] [list vdd [expr {$row_start - 1.8}]]
lappend pinned [list vss [expr {$right_edge + 1.2}]] [list vdd [expr {$right_edge + 1.8}]]
set supplies {vss vdd}

# Trunks
# Pinned trunks are placed first, vcp next with a grounded trunk on each side, then every other
# net at the free place nearest the median of its stubs.
proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

proc free_place {want taken {span 1}} {
    global trunk_pitch row_start right_edge
    set base [expr {round($want / 0.3) * 0.3}]
    for {set k 0} {$k < 1000} {incr k} {
        foreach x [list [expr {$base + $k * 0.3}] [expr {$base - $k * 0.3}]] {
            if {$x < $row_start || $x > $right_edge} continue
            set clear 1
            foreach other $taken {if {abs($other - $x) < $span * $trunk_pitch - 0.001} {set clear 0; break}}
            if {$clear} {return $x}
        }
    }
    error "no trunk place near $want"
}

set trunks {}
set taken {}
foreach pin $pinned {
    lappend trunks $pin
    lappend taken [lindex $pin 1]
}
set nets {}
foreach stub $stubs {
    set net [lindex $stub 2]
    if {$net ni $nets && $net ni $supplies && [lsearch -index 0 $pinned $net] < 0} {lappend nets $net}
}
set nets [concat vcp [without $nets vcp]]
foreach net $nets {
    set xs {}
    foreach stub $stubs {if {[lindex $stub 2] eq $net} {lappend xs [lindex $stub 3]}}
    if {$net eq "vcp"} {
        set x [free_place [median $xs] $taken 2]
        lappend trunks [list vcp $x] [list vss [expr {$x - $trunk_pitch}] shield] [list vss [expr {$x + $trunk_pitch}] shield]
        lappend taken $x [expr {$x - $trunk_pitch}] [expr {$x + $trunk_pitch}]
        continue
    }
    set x [free_place [median $xs] $taken]
    lappend trunks [list $net $x]
    lappend taken $x
}

# Tracks
# A track reaches every stub and every trunk of its net that crosses it; supply tracks run the
# whole width.
set ring_bottom -3.0
set ring_top [expr {$cap_top + 2.0}]
proc trunk_span {trunk} {
    global tracks cap_tabs ring_bottom ring_top
    lassign $trunk net x kind
    if {$kind eq "shield"} {
        set vcp_ys {}
        foreach track $tracks {if {[lindex $track 2] eq "vcp"} {lappend vcp_ys [lindex $track 3]}}
        return [list [expr {[tcl::mathfunc::min {*}$vcp_ys] - 0.9}] [expr {[tcl::mathfunc::max {*}$vcp_ys] + 0.9}]]
    }
    if {$net eq "vss" && $kind eq ""} {return [list $ring_bottom $ring_top]}
    set ys {}
    foreach track $tracks {if {[lindex $track 2] eq $net} {lappend ys [lindex $track 3]}}
    foreach tab $cap_tabs {if {[lindex $tab 0] eq $net && abs([lindex $tab 1] - $x) < 0.01} {lappend ys [lindex $tab 2]}}
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]]
}

foreach track $tracks {
    lassign $track row side net y
    set xs {}
    foreach stub $stubs {
        lassign $stub r s n x
        if {$r == $row && $s eq $side && $n eq $net} {lappend xs $x}
    }
    set crossings {}
    foreach trunk $trunks {
        if {[lindex $trunk 0] ne $net} continue
        lassign [trunk_span $trunk] y1 y2
        if {$y < $y1 || $y > $y2} continue
        lappend crossings [lindex $trunk 1]
    }
    if {$net in $supplies} {
        set x1 $left
        set x2 $right
    } else {
        set x1 [tcl::mathfunc::min {*}$xs {*}$crossings]
        set x2 [tcl::mathfunc::max {*}$xs {*}$crossings]
        if {$x2 - $x1 < 0.3} {set x2 [expr {$x1 + 0.3}]}
    }
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach x $crossings {via via2 $x $y}
}

foreach trunk $trunks {
    lassign [trunk_span $trunk] y1 y2
    set x [lindex $trunk 1]
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Guard ring, tied to the vss trunks
set ring_left [expr {$row_start - 4.0}]
set ring_right [expr {$right_edge + 4.0}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.27}] [expr {$y1 + 0.27}] [expr {$x2 - 0.27}] [expr {$y2 - 0.27}]
    rect m1 [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}
ring_side [expr {$ring_left - 1.0}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 1.0}] [expr {$ring_bottom + 0.5}]
ring_side [expr {$ring_left - 1.0}] [expr {$ring_top - 0.5}] [expr {$ring_right + 1.0}] [expr {$ring_top + 0.5}]
ring_side [expr {$ring_left - 1.0}] [expr {$ring_bottom - 0.5}] $ring_left [expr {$ring_top + 0.5}]
ring_side $ring_right [expr {$ring_bottom - 0.5}] [expr {$ring_right + 1.0}] [expr {$ring_top + 0.5}]
foreach trunk $trunks {
    lassign $trunk net x kind
    if {$net ne "vss" || $kind ne ""} continue
    lassign [trunk_span $trunk] y1 y2
    if {$y1 > $ring_bottom} continue
    foreach y [list [expr {$ring_bottom + 0.15}] [expr {$ring_top - 0.15}]] {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via1 $x $y
        via via2 $x $y
    }
}

# N-well over the pmos rows
set nwell_bottom [expr {[tcl::mathfunc::min {*}[lmap band $pmos_bands {lindex $band 0}]] - 1.0}]
set nwell_top [expr {[tcl::mathfunc::max {*}[lmap band $pmos_bands {lindex $band 1}]] + 1.0}]
set nwell_right [expr {[tcl::mathfunc::max {*}[lmap band $pmos_bands {lindex $band 2}]] + 1.0}]
rect nwell [expr {$row_start - 1.0}] $nwell_bottom $nwell_right $nwell_top

# Ports on their trunks, in the schematic's order
set ports {up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss}
set index 1
foreach port $ports {
    set trunk [lsearch -inline -index 0 $trunks $port]
    lassign [trunk_span $trunk] y1 y2
    set x [lindex $trunk 1]
    set y [expr {($y1 + $y2) / 2.0}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $port c metal3
    select area label
    port make $index
    select clear
    incr index
}

# Move the cell to the origin and write it
# FIXED_BBOX is set again because the capacitor generator leaves its own on the cell.
box values [snapped [expr {$ring_left - 1.0}]]um [snapped [expr {$ring_bottom - 0.5}]]um [snapped [expr {$ring_right + 1.0}]]um [snapped [expr {$ring_top + 0.5}]]um
select area
box values [snapped [expr {$ring_left - 1.0}]]um [snapped [expr {$ring_bottom - 0.5}]]um [snapped [expr {$ring_left - 1.0}]]um [snapped [expr {$ring_bottom - 0.5}]]um
move to 0um 0um
select clear
set width [snapped [expr {$ring_right - $ring_left + 2.0}]]
set height [snapped [expr {$ring_top - $ring_bottom + 1.0}]]
box values 0um 0um ${width}um ${height}um
property FIXED_BBOX [box values]
puts "cp: ${width} x ${height} um"

file mkdir build/layout
cd build/layout
save cp
gds write cp.gds
quit -noprompt
