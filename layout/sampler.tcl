# sampler: both banks of the I/Q sampling array and their switches

# Device sizes, the same as xschem/sampler.sch (W is the total width)
set unit_side 16.8
set integration {w 5 l 0.15 nf 1}
set discharge {w 20 l 0.15 nf 4}
set plate {w 40 l 0.15 nf 8}

# Array pitch: a channel for four top-plate tracks left of every column
set pitch_x 23.5
set pitch_y 18.4

set build [expr {[info exists env(LAYOUT_BUILD)] ? $env(LAYOUT_BUILD) : "build/layout"}]
file mkdir $build

# Common centroid. Bank A fills rows 0 and 3 and bank B rows 1 and 2, and row 3
# is row 0 turned through 180 degrees (row 2 likewise row 1), so every capacitor
# sits on the array centre. The plus capacitors take the outer and inner columns
# and the minus ones the two between, so I and Q see the same gradients.
set rows {
    {ia_p ia_n qa_n qa_p ia_p ia_n qa_n qa_p}
    {ib_p ib_n qb_n qb_p ib_p ib_n qb_n qb_p}
    {qb_p qb_n ib_n ib_p qb_p qb_n ib_n ib_p}
    {qa_p qa_n ia_n ia_p qa_p qa_n ia_n ia_p}
}

# Switch pairs: two integration switches share one drain on iout, drawn as one
# two-finger device whose fingers keep their own gates (the kit's generator
# contacts the gates of short fingers on alternate sides).
set pairs {
    {ia_p g_a0 qa_p g_a1}
    {ia_n g_a2 qa_n g_a3}
    {ib_p g_b0 qb_p g_b1}
    {ib_n g_b2 qb_n g_b3}
}
set bus_order {ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n}

set generated [dict create]
snap internal
set scale [expr {1.0 / [magic::i2u 1]}]

proc internal {value} {
    return [expr {int(round($value * $::scale))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# wire along x or y, centred on the given line
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via stack between two metals, centred on a point (1 = m1 ... 4 = m4)
proc via {x y from to} {
    set sizes {0 0.26 0.28 0.32}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        box values [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
            [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
        sky130::via${level}_draw
    }
    # landing pads wide enough for every rule; metal1 keeps the via's own
    for {set level [expr {max($from, 2)}]} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# each size is generated once and placed by its origin
proc place {name gencell parameters x y} {
    set key [list $gencell $parameters]
    if {![dict exists $::generated $key]} {
        set defaults [sky130::${gencell}_defaults]
        dict set ::generated $key [magic::gencell_makecell sky130::$gencell {*}[dict merge $defaults $parameters]]
        load sampler
    }
    set cell [dict get $::generated $key]
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $cell child 0 0 parent [internal $x] [internal $y]
    identify $name
    select clear
}

proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name center $layer
}

# generator parameters of a multi-finger device: finger width, and the
# guard ring tied to metal on one side
proc fingers {size ring} {
    set w [expr {[dict get $size w] / double([dict get $size nf])}]
    return [list w $w l [dict get $size l] nf [dict get $size nf] $ring 100]
}

proc strip_x {size k} {
    set pitch [expr {[dict get $size l] + 0.33}]
    return [expr {($k - [dict get $size nf] / 2.0) * $pitch}]
}

# join the alternate gate contacts of a device at (x, y): a bar over each row of
# contacts and a tie left of the first strip. Returns the top of the upper bar.
proc gate_bars {size x y} {
    set nf [dict get $size nf]
    set half [expr {[dict get $size w] / double($nf) / 2.0}]
    set left [expr {$x + [strip_x $size 0] - 0.56}]
    rect m1 $left [expr {$y + $half + 0.16}] [expr {$x + [strip_x $size $nf] - 0.095}] [expr {$y + $half + 0.39}]
    rect m1 $left [expr {$y - $half - 0.39}] [expr {$x + [strip_x $size [expr {$nf - 1}]] - 0.095}] [expr {$y - $half - 0.16}]
    rect m1 $left [expr {$y - $half - 0.39}] [expr {$left + 0.23}] [expr {$y + $half + 0.39}]
    return [expr {$y + $half + 0.39}]
}

# one m2 bar over every other strip, starting at strip first
proc strip_bar {size x y first} {
    set nf [dict get $size nf]
    for {set k $first} {$k <= $nf} {incr k 2} {
        via [expr {$x + [strip_x $size $k]}] $y 1 2
    }
    hwire m2 $y [expr {$x + [strip_x $size $first]}] [expr {$x + [strip_x $size [expr {$nf - ($nf - $first) % 2}]]}] 0.38
}

load sampler

# Floorplan: array on top, the top-plate bus under it, then the discharge row
# and the integration row

proc column_x {column} {
    return [expr {($column - 3.5) * $::pitch_x}]
}
proc row_y {row} {
    return [expr {(1.5 - $row) * $::pitch_y}]
}
set cap_half_x [expr {$unit_side / 2.0 + 0.93}]
set cap_half_y [expr {$unit_side / 2.0 + 0.2}]
set array_bottom [expr {[row_y 4] - $cap_half_y}]
set bus_pitch 2.0
set index 0
foreach net $bus_order {
    set bus_y($net) [expr {$array_bottom - 2.5 - $index * $bus_pitch}]
    incr index
}
set bus_last [expr {$array_bottom - 2.5 - ($index - 1) * $bus_pitch}]
set dis_y(a) [expr {$bus_last - 3.0}]
set dis_y(b) [expr {$bus_last - 5.0}]
set y_md [expr {$dis_y(b) - 5.5}]
set y_ms [expr {$y_md - 13.5}]

# Integration switches and the iout spine, placed first

set pair_pitch 8.4
set pair_size [dict replace $integration nf 2 w [expr {2 * [dict get $integration w]}]]
set pair_half [expr {[dict get $integration w] / 2.0}]
set pair_strip [expr {[dict get $integration l] + 0.33}]
set index 0
foreach pair $pairs {
    lassign $pair net_left gate_left net_right gate_right
    set x [expr {($index - 1.5) * $pair_pitch}]
    place MS$gate_left sky130_fd_pr__nfet_01v8_lvt [fingers $pair_size viagl] $x $y_ms
    set pair_x($net_left) $x
    set pair_x($net_right) $x
    set strip($net_left) [expr {$x - $pair_strip}]
    set strip($net_right) [expr {$x + $pair_strip}]
    via $x [expr {$y_ms - $pair_half / 2.0}] 1 2
    incr index
}
set spine_y [expr {$y_ms - $pair_half / 2.0}]
hwire m2 $spine_y [expr {-1.5 * $pair_pitch - 0.19}] [expr {1.5 * $pair_pitch + 0.19}] 0.38
pin iout m2 0 $spine_y

# Array of unit capacitors with a ring of dummies

set cap_size [list w $unit_side l $unit_side]
# top-plate metal4 spans -cap_half_x+0.395 to cap_half_x-1.855, and the
# generator's bottom-plate strip cap_half_x-0.5 to cap_half_x-0.02
set top_left [expr {-$cap_half_x + 0.395}]
set top_right [expr {$cap_half_x - 1.855}]
set strip_left [expr {$cap_half_x - 0.5}]

for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        set dummy [expr {$row < 0 || $row > 3 || $column < 0 || $column > 7}]
        if {$dummy} {
            place CD${row}_${column} sky130_fd_pr__cap_mim_m3_1 $cap_size $x $y
            # top plate shorted to the bottom plate
            rect m4 [expr {$x + $top_right - 0.1}] [expr {$y - $unit_side / 2.0 + 0.2}] \
                [expr {$x + $strip_left + 0.1}] [expr {$y + $unit_side / 2.0 - 0.2}]
        } else {
            set net [lindex $rows $row $column]
            incr count($net)
            place C${net}_$count($net) sky130_fd_pr__cap_mim_m3_1 $cap_size $x $y
        }
    }
}

# bottom plates: a strap between neighbours of the same row, and the dummies as one ring
set strap_offset -6.0
for {set row -1} {$row <= 4} {incr row} {
    set y [row_y $row]
    for {set column -1} {$column < 8} {incr column} {
        set ring [expr {$row < 0 || $row > 3}]
        if {!$ring && ($column < 0 || $column == 7)} continue
        rect m3 [expr {[column_x $column] + $cap_half_x - 0.1}] [expr {$y + $strap_offset - 0.5}] \
            [expr {[column_x [expr {$column + 1}]] - $cap_half_x + 0.1}] [expr {$y + $strap_offset + 0.5}]
    }
}
foreach column {-1 8} {
    set x [column_x $column]
    for {set row -1} {$row < 4} {incr row} {
        rect m3 [expr {$x - 2.0}] [expr {[row_y $row] - $cap_half_y + 0.1}] \
            [expr {$x + 2.0}] [expr {[row_y [expr {$row + 1}]] + $cap_half_y - 0.1}]
    }
}

# Top-plate tracks. Each column has a channel on its left with one track per
# row; the track of row 3 lies nearest the column, so no stub crosses a track.
set track_width 0.4
set track_pitch 1.2
set bus_left [expr {[column_x 0] - $pitch_x + $cap_half_x + 0.6 - 0.3}]
set bus_right [expr {[column_x 7] - $pitch_x + $cap_half_x + 0.6 + 4.0 + 0.3}]
for {set column 0} {$column <= 7} {incr column} {
    set channel [expr {[column_x $column] - $pitch_x + $cap_half_x + 0.6}]
    for {set row 0} {$row <= 3} {incr row} {
        set net [lindex $rows $row $column]
        set x [expr {$channel + $row * $track_pitch + $track_width / 2.0}]
        set y [row_y $row]
        rect m4 [expr {$x - $track_width / 2.0}] [expr {$y - 0.3}] \
            [expr {[column_x $column] + $top_left + 0.5}] [expr {$y + 0.3}]
        vwire m4 $x [expr {$bus_y($net) - 0.2}] [expr {$y + 0.3}] $track_width
        via $x $bus_y($net) 3 4
    }
}
foreach net $bus_order {
    hwire m3 $bus_y($net) $bus_left $bus_right 0.5
}

# Discharge switches, each above its integration switch's source

set md_half [expr {[dict get $discharge w] / double([dict get $discharge nf]) / 2.0}]
set bar_top [expr {$y_md + 1.2}]
set bar_bottom [expr {$y_md - 1.2}]
foreach pair $pairs {
    foreach {net gate} $pair side {-1 1} {
        set x [expr {$pair_x($net) + $side * 2.1}]
        set bank [string index $net 1]
        place MD$net sky130_fd_pr__nfet_01v8_lvt [fingers $discharge viagb] $x $y_md
        set gate_top [gate_bars $discharge $x $y_md]
        set exit [expr {$x + [strip_x $discharge 1] + 0.24}]
        vwire m1 $exit [expr {$gate_top - 0.2}] $dis_y($bank) 0.29
        via $exit $dis_y($bank) 1 2
        # top plate on strips 1 and 3, vcm on 0, 2 and 4
        strip_bar $discharge $x $bar_top 1
        hwire m2 $bar_top [expr {$x + [strip_x $discharge 1]}] $strip($net) 0.38
        strip_bar $discharge $x $bar_bottom 0
        lappend dis_x($bank) $exit
    }
}
foreach bank {a b} {
    set xs [lsort -real $dis_x($bank)]
    if {$bank eq "a"} {
        hwire m2 $dis_y(a) -20.0 [lindex $xs end] 0.4
        pin dis_a m2 -20.0 $dis_y(a)
    } else {
        hwire m2 $dis_y(b) [lindex $xs 0] 20.0 0.4
        pin dis_b m2 20.0 $dis_y(b)
    }
}

# Top plates: bus line, drop to the discharge switch, on to the integration switch

set gate_line_pitch 1.5
foreach net $bus_order {
    set x $strip($net)
    vwire m4 $x [expr {$bar_top - 0.2}] [expr {$bus_y($net) + 0.2}] $track_width
    via $x $bus_y($net) 3 4
    via $x $bar_top 2 4
    vwire m3 $x [expr {$y_ms + $pair_half / 2.0}] $bar_top 0.3
    via $x [expr {$y_ms + $pair_half / 2.0}] 1 3
    pin $net m3 $bus_right $bus_y($net)
}

# Integration gates: the right finger's contact is above the device, the left one's below

set pair_top [expr {$y_ms + $pair_half + 0.39}]
set pair_bottom [expr {$y_ms - $pair_half - 0.39}]
set index 0
foreach pair $pairs {
    lassign $pair net_left gate_left net_right gate_right
    set x $pair_x($net_left)
    set outward [expr {$index < 2 ? -20.0 : 20.0}]
    set level [expr {$index < 2 ? $index : 3 - $index}]
    set y_up [expr {$y_md - 5.0 - $level * $gate_line_pitch}]
    set y_down [expr {$pair_bottom - 1.0 - $level * $gate_line_pitch}]
    set exit_up [expr {$x + $pair_strip / 2.0}]
    set exit_down [expr {$x - $pair_strip / 2.0}]
    vwire m1 $exit_up [expr {$pair_top - 0.2}] $y_up 0.29
    via $exit_up $y_up 1 2
    hwire m2 $y_up $exit_up $outward 0.4
    pin $gate_right m2 $outward $y_up
    vwire m1 $exit_down [expr {$pair_bottom + 0.2}] $y_down 0.29
    via $exit_down $y_down 1 2
    hwire m2 $y_down $exit_down $outward 0.4
    pin $gate_left m2 $outward $y_down
    incr index
}

# Bottom-plate switches: bank A on the left, bank B on the right

set bp_x(lo,a) -29.0
set bp_x(hi,a) -22.0
set bp_x(hi,b) 22.0
set bp_x(lo,b) 29.0
set vss_y [expr {$y_md - $md_half - 0.9}]
foreach bank {a b} {
    set sign [expr {$bank eq "a" ? -1 : 1}]
    foreach kind {lo hi} gate [list lift_${bank}_n lift_$bank] {
        set x $bp_x($kind,$bank)
        place M[string toupper $kind]$bank sky130_fd_pr__nfet_01v8 [fingers $plate viagb] $x $y_md
        set gate_top [gate_bars $plate $x $y_md]
        set exit [expr {$x + [strip_x $plate 1] + 0.24}]
        vwire m1 $exit [expr {$gate_top - 0.2}] [expr {$y_md + $md_half + 1.5}] 0.29
        via $exit [expr {$y_md + $md_half + 1.5}] 1 2
        hwire m2 [expr {$y_md + $md_half + 1.5}] $exit [expr {$exit + 1.2}] 0.38
        pin $gate m2 [expr {$exit + 1.0}] [expr {$y_md + $md_half + 1.5}]
        strip_bar $plate $x $bar_top 1
        strip_bar $plate $x $bar_bottom 0
    }
    # vss side of the low switch down to the rail
    set x_lo [expr {$bp_x(lo,$bank) + $sign * ([strip_x $plate [dict get $plate nf]] + 1.2)}]
    hwire m2 $bar_bottom [expr {$bp_x(lo,$bank) - $sign * [strip_x $plate [dict get $plate nf]]}] $x_lo 0.38
    vwire m2 $x_lo $vss_y $bar_bottom 0.38
    via $x_lo $vss_y 1 2
}

# vcm rail along the discharge switches and the high switches
hwire m2 $bar_bottom [expr {$bp_x(hi,a) + [strip_x $plate 0]}] [expr {$bp_x(hi,b) + [strip_x $plate 8]}] 0.38
pin vcm m2 0 $bar_bottom

# bottom-plate nets from the array: row 0 and 3 on the left, rows 1 and 2 on the right
set bot_x(a) [expr {[column_x 0] - $pitch_x + $cap_half_x + 0.6 + 1.5}]
set bot_x(b) [expr {[column_x 8] - $pitch_x + $cap_half_x + 0.6 + 1.5}]
foreach bank {a b} tab_rows {{0 3} {1 2}} {
    set x $bot_x($bank)
    foreach row $tab_rows {
        set y [expr {[row_y $row] + $strap_offset}]
        if {$bank eq "a"} {
            rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {[column_x 0] - $cap_half_x + 0.1}] [expr {$y + 0.5}]
        } else {
            rect m3 [expr {[column_x 7] + $cap_half_x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
        via $x $y 2 3
    }
    set top [expr {[row_y [lindex $tab_rows 0]] + $strap_offset}]
    vwire m2 $x $bar_top $top 0.5
    set inner [expr {$bank eq "a" ? $bp_x(hi,a) + [strip_x $plate 7] : $bp_x(hi,b) + [strip_x $plate 1]}]
    hwire m2 $bar_top $x $inner 0.38
    pin bot_$bank m2 $x $bar_top
}

# vss: a metal1 rail under the switch rows, the integration switches' rings and the dummy ring
hwire m1 $vss_y [column_x -1] [column_x 8] 0.6
pin vss m1 0 $vss_y
foreach pair $pairs {
    set x [expr {$pair_x([lindex $pair 0]) - 1.2}]
    vwire m1 $x $y_ms $vss_y 0.3
}
foreach column {-1 8} {
    set x [column_x $column]
    vwire m3 $x $vss_y [expr {$array_bottom + 0.5}] 2.0
    via $x $vss_y 1 3
}

select top cell
port makeall
gds write $build/sampler.gds
quit -noprompt
