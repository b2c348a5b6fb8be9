# Output stage layout: last stages, common-centroid switch, shunt and neutralizing MIMs, ctrim bank (make layout)

# Sizes follow circuits/output_stage.spice, with w the width of one finger. A switch segment has
# an even finger count, so that its outer stripes are sources and the drain area equals the
# schematic's; four segments of 6 x 6.25 um make one 150 um group. The ctrim units are listed by
# the bit that switches each.
set segment {w 6.25 l 0.5 nf 6}
set order {0 1 2 3 3 2 1 0}
set pstage {w 5 l 0.5 nf 24}
set nstage {w 5 l 0.5 nf 8}
set fixed {w 3.5 l 3.5}
set neutral {w 3.72 l 3.72}
set unit {w 6.25 l 6.25}
set unit_switch {w 6 l 0.5 nf 4}
set unit_bits {0 1 1 2 2 2 2}
set unit_names {0 1a 1b 2a 2b 2c 2d}
set bleed {w 0.35 l 38 nx 5 snake 1 guard 1}

# Gate lines from the bottom of the channel up; groups 0 and 1 are fed from the left
set line_group {0 2 3 1}
set line_width 0.8
set line_space 0.4
set rail 2.0
set strap_width 3.0
set drain_plate 2.4
set bus 3.0
set wall 2.0
set outfile build/layout/output_stage.gds

proc ongrid {value} {return [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {text layer x y} {
    box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
    label $text c $layer
    port make
}

proc selected {type} {
    select clear
    select area $type
    return [select bbox]
}

# Kit devices
# The generators draw in the current units, so every cell is made before we switch to microns.
proc mos {type params} {
    return [dict merge $params [dict create type $type cell \
        [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 {*}$params topc 1 botc 0 viagb 100]]]
}

proc mim {params} {
    return [dict create cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$params]]
}

proc resistor {params} {
    return [dict create resistor 1 cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params]]
}

proc measure {device} {
    load [dict get $device cell]
    select top cell
    set outline [box values]
    dict set device outline $outline
    box values {*}$outline
    if {[dict exists $device resistor]} {
        dict set device contacts [selected xpolycontact]
        return $device
    }
    if {![dict exists $device type]} {
        dict set device plate [selected mimcap]
        return $device
    }
    lassign [selected mv[dict get $device type]transistor] left bottom right top
    lassign [selected pcontact] - pad_bottom - pad_top
    set nf [dict get $device nf]
    set pitch [expr {$nf > 1 ? ($right - $left - [dict get $device l]) / ($nf - 1) : 0}]
    return [dict merge $device [dict create gate_left $left bottom $bottom top $top pitch $pitch \
        middle [expr {($bottom + $top) / 2.0}] pad [expr {($pad_bottom + $pad_top) / 2.0}]]]
}

proc stripe {device k} {
    set pitch [dict get $device pitch]
    return [expr {[dict get $device gate_left] - ($pitch - [dict get $device l]) / 2.0 + $k * $pitch}]
}

proc finger {device k} {
    return [expr {[dict get $device gate_left] + [dict get $device l] / 2.0 + $k * [dict get $device pitch]}]
}

# Instances keep their frame: x = x0 + local x, y = y0 + flip * local y
proc place {device name x y flip} {
    global frames
    box values $x $y $x $y
    getcell [dict get $device cell] [expr {$flip < 0 ? "v" : "0"}] child 0 0 parent $x $y
    identify $name
    dict set frames $name [list $x $y $flip]
}

proc local {name layer x1 y1 x2 y2} {
    global frames
    lassign [dict get $frames $name] x0 y0 flip
    rect $layer [expr {$x0 + $x1}] [expr {$y0 + $flip * $y1}] [expr {$x0 + $x2}] [expr {$y0 + $flip * $y2}]
}

proc at {name x y} {
    global frames
    lassign [dict get $frames $name] x0 y0 flip
    return [list [expr {$x0 + $x}] [expr {$y0 + $flip * $y}]]
}

# Gate bar over the contact row, sources out across the guard ring's metal on the far side,
# drains up to metal3 through one short stack of vias in the middle of each stripe. Short
# stacks and a narrow metal3 plate keep the drain's wiring capacitance low.
proc wire {name device {reach 0}} {
    set nf [dict get $device nf]
    set bottom [dict get $device bottom]
    set top [dict get $device top]
    set middle [dict get $device middle]
    set pad [dict get $device pad]
    local $name m1 [expr {[finger $device 0] - 0.23}] [expr {$pad - 0.115}] \
        [expr {[finger $device [expr {$nf - 1}]] + 0.23}] [expr {$pad + 0.3 + $reach}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe $device $k]
        if {$k % 2 == 0} {
            local $name m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [lindex [dict get $device outline] 1]
        } else {
            local $name m1 [expr {$x - 0.13}] [expr {$middle - 0.8}] [expr {$x + 0.13}] [expr {$middle + 0.8}]
            local $name via1 [expr {$x - 0.13}] [expr {$middle - 0.7}] [expr {$x + 0.13}] [expr {$middle + 0.7}]
            local $name via2 [expr {$x - 0.15}] [expr {$middle - 0.7}] [expr {$x + 0.15}] [expr {$middle + 0.7}]
        }
    }
}

# The drain's metal3, in an instance's own frame
proc plate {name device x1 x2} {
    local $name m3 $x1 [expr {[dict get $device middle] - 0.8}] $x2 [expr {[dict get $device middle] + 0.8}]
}

set switch [mos n $segment]
set pstage [mos p $pstage]
set nstage [mos n $nstage]
set fixed [mim $fixed]
set neutral [mim $neutral]
set unit [mim $unit]
set unit_switch [mos n $unit_switch]
set bleed [resistor $bleed]
units microns
foreach name {switch pstage nstage fixed neutral unit unit_switch bleed} {set $name [measure [set $name]]}

cellname create output_stage
load output_stage
set frames {}

# Switch rows
# Row 1 is row 0 mirrored about the channel, so each row holds ABCD DCBA and the four groups
# share one centroid.
lassign [dict get $switch outline] sx1 sy1 sx2 sy2
set nf [dict get $switch nf]
set per_row [llength $order]
set pitch [expr {$sx2 - $sx1}]
set right [expr {$per_row * $pitch}]
set line_pitch [expr {$line_width + $line_space}]
set middle [expr {$sy2 + $line_space / 2.0 + 2 * $line_pitch}]
proc line_y {k} {
    global sy2 line_space line_width line_pitch
    return [expr {$sy2 + $line_space + $line_width / 2.0 + $k * $line_pitch}]
}
proc mirror {y upper} {
    global middle
    return [expr {$upper ? 2 * $middle - $y : $y}]
}

foreach upper {0 1} {
    for {set column 0} {$column < $per_row} {incr column} {
        set group [lindex $order $column]
        set name switch${group}_${upper}_$column
        set x [expr {$column * $pitch - $sx1}]
        place $switch $name $x [mirror 0 $upper] [expr {$upper ? -1 : 1}]
        wire $name $switch

        # gate stub towards the group's line; the two rows use opposite ends of the gate bar
        set stub [expr {$x + ($upper ? 1.0 : -1.0)}]
        set y [line_y [lsearch $line_group $group]]
        lassign [at $name 0 [dict get $switch pad]] - pad
        rect m1 [expr {$stub - 0.25}] $pad [expr {$stub + 0.25}] [expr {$y + ($upper ? -0.3 : 0.3)}]
        lappend stubs($group) $stub
    }
}

# Gate lines with each stub's contact
for {set k 0} {$k < 4} {incr k} {
    set y [line_y $k]
    rect m2 0 [expr {$y - $line_width / 2.0}] $right [expr {$y + $line_width / 2.0}]
    tag gate[lindex $line_group $k] m2 [expr {$right / 2.0}] $y
}
foreach group {0 1 2 3} {
    set y [line_y [lsearch $line_group $group]]
    foreach stub $stubs($group) {
        rect via1 [expr {$stub - 0.25}] [expr {$y - 0.3}] [expr {$stub + 0.25}] [expr {$y + 0.3}]
    }
}

# Drain plates along the rows on metal3 and metal4, joined across the channel by two metal4 bridges
# Currents in these comments are the worst of the pa bench at tt and at ff_hot with vdrain at
# 1.65 V, read with a probe in the output stage's vdrv (the drain pin carries 7.9 mA average and
# 13.4 mA rms at ff_hot), and the limits are those of the sky130_fd_sc_hd technology LEF at
# Tj = 90 C. Each row's plate carries half of the drain pin's current, 3.9 mA average and at most
# 6.7 mA rms, on 2.4 um of met3 and 2.4 um of met4: 0.82 and 1.4 mA/um against 6.8 and 14.9
# mA/um. Each of the 48 drain stripes' stacks carries 0.16 mA average, about 0.04 mA a via1 cut
# and 0.06 mA a via2 cut against 0.29 and 0.48 mA.
set drain_low [expr {[dict get $switch middle] - $drain_plate / 2.0}]
set drain_high [expr {[dict get $switch middle] + $drain_plate / 2.0}]
set plate_left [expr {[stripe $switch 1] - $sx1 - 0.2}]
set plate_right [expr {$right - $plate_left}]
foreach upper {0 1} {
    set y1 [mirror $drain_low $upper]
    set y2 [mirror $drain_high $upper]
    rect m3 $plate_left $y1 $plate_right $y2
    rect m4 $plate_left $y1 $plate_right $y2
    rect via3 [expr {$plate_left + 0.1}] [expr {min($y1, $y2) + 0.15}] [expr {$plate_right - 0.1}] [expr {max($y1, $y2) - 0.15}]
}
foreach column [list 1 [expr {$per_row - 2}]] {
    rect m4 [expr {$column * $pitch}] $drain_low [expr {($column + 1) * $pitch}] [mirror $drain_low 1]
}
tag drain m4 [expr {$right / 2.0}] [expr {($drain_low + $drain_high) / 2.0}]

# Last stages
# The feed climbs on metal3 from the stage's output plate to the group's line, then runs along
# it to the array on metal2. The right-hand stages sit one line pitch nearer the array, which
# their feeds lose again on the climb to the inner lines, so all four feeds have the same length.
set bus0 $sy1
set bus1 [mirror $sy1 1]
set nnf [dict get $nstage nf]
set pnf [dict get $pstage nf]
lassign [dict get $nstage outline] nx1 ny1 nx2 ny2
lassign [dict get $pstage outline] px1 py1 px2 py2
set clearance [expr {4.0 + max($nx2 - [stripe $nstage [expr {$nnf - 1}]], [stripe $nstage 1] - $nx1)}]
set feeds {}
foreach {group side upper} {0 -1 0 1 -1 1 2 1 0 3 1 1} {
    set line [lsearch $line_group $group]
    set flip [expr {$upper ? -1 : 1}]
    if {$side < 0} {
        set feed [expr {-$clearance - $line_pitch}]
        set nx [expr {$feed - [stripe $nstage [expr {$nnf - 1}]]}]
        set px [expr {$nx + $nx1 - 2.5 - $px2}]
    } else {
        set feed [expr {$right + $clearance}]
        set nx [expr {$feed - [stripe $nstage 1]}]
        set px [expr {$nx + $nx2 + 2.5 - $px1}]
    }
    place $nstage stage_n$group $nx [mirror [expr {$bus0 - $ny1}] $upper] $flip
    place $pstage stage_p$group $px [mirror [expr {$bus0 - $py1}] $upper] $flip

    # input bar across both gate bars
    set npad [expr {$bus0 - $ny1 + [dict get $nstage pad]}]
    set ppad [expr {$bus0 - $py1 + [dict get $pstage pad]}]
    set bar [expr {max($npad, $ppad) + 0.5}]
    wire stage_n$group $nstage [expr {$bar + 0.4 - $npad - 0.3}]
    wire stage_p$group $pstage [expr {$bar + 0.4 - $ppad - 0.3}]
    set left [expr {min($px + [finger $pstage 0], $nx + [finger $nstage 0]) - 0.23}]
    set last [expr {max($px + [finger $pstage [expr {$pnf - 1}]], $nx + [finger $nstage [expr {$nnf - 1}]]) + 0.23}]
    set y1 [mirror $bar $upper]
    set y2 [mirror [expr {$bar + 0.4}] $upper]
    set input_y [expr {$bar + 0.2}]
    set feed_x($side) $feed
    rect m1 $left $y1 $last $y2
    tag in$group m1 [expr {($left + $last) / 2.0}] [expr {($y1 + $y2) / 2.0}]

    # output plate over both devices, then the feed
    set near [expr {max($bus0 - $ny1 + [dict get $nstage middle], $bus0 - $py1 + [dict get $pstage middle]) + 0.8}]
    set far [expr {min($bus0 - $ny1 + [dict get $nstage middle], $bus0 - $py1 + [dict get $pstage middle]) - 0.8}]
    set outer [expr {$side < 0 ? $px + [stripe $pstage 1] - 0.2 : $px + [stripe $pstage [expr {$pnf - 1}]] + 0.2}]
    rect m3 $outer [mirror $far $upper] [expr {$feed - $side * $line_width / 2.0}] [mirror $near $upper]
    set y [line_y $line]
    rect m3 [expr {$feed - $line_width / 2.0}] [mirror $near $upper] [expr {$feed + $line_width / 2.0}] \
        [expr {$y + ($upper ? -0.4 : 0.4)}]
    rect via2 [expr {$feed - $line_width / 2.0}] [expr {$y - 0.4}] [expr {$feed + $line_width / 2.0}] [expr {$y + 0.4}]
    set edge [expr {$side < 0 ? 0 : $right}]
    rect m2 [expr {$feed + $side * $line_width / 2.0}] [expr {$y - $line_width / 2.0}] $edge [expr {$y + $line_width / 2.0}]
    dict set feeds $group [expr {abs($y - [mirror $near $upper]) + abs($feed - $edge)}]

    # vdrv rail under the PMOS and a strap at the outer edge, with a vdrv pin on each side
    # Each half of a strap feeds one last stage, 0.67 mA average and 2.7 mA rms at ff_hot, which
    # on 3 um of met1 is 0.22 and 0.91 mA/um against 2.8 and 6.1 mA/um (sky130_fd_sc_hd
    # technology LEF, Tj = 90 C). The rail under each PMOS is 2.6 um of met1 for the same stage.
    set rail_far [mirror [expr {$bus0 - $rail}] $upper]
    set rail_near [mirror [expr {$bus0 + 0.6}] $upper]
    set strap [expr {$side < 0 ? $px + $px1 - 2.5 : $px + $px2 + 2.5}]
    set outer_edge [expr {$strap + $side * ($strap_width - 1.0)}]
    rect m1 $outer_edge $rail_near [expr {$side < 0 ? $px + $px2 : $px + $px1}] $rail_far
    if {$upper} {
        rect m1 $outer_edge [mirror [expr {$bus0 - $rail}] 1] [expr {$strap - $side}] [expr {$bus0 - 2 * $rail - 1.5}]
        rect via1 $outer_edge [expr {$bus0 - 2 * $rail - 0.5}] [expr {$strap - $side}] [expr {$bus0 - 2 * $rail - 1.5}]
        tag vdrv m1 [expr {($outer_edge + $strap - $side) / 2.0}] $middle
        set ends($side) $outer_edge
    }
    set stage_edge($side) [expr {$nx + ($side < 0 ? $nx1 : $nx2)}]
}

# met2 tie between the straps
# With both vdrv pins bonded it carries only the difference between the sides. With one pin
# alone it would carry two stages, 1.3 mA average and 5.5 mA rms on 1 um, just within met2's 2.8
# and 6.1 mA/um, so both pins must be bonded.
rect m2 $ends(-1) [expr {$bus0 - 2 * $rail - 0.5}] $ends(1) [expr {$bus0 - 2 * $rail - 1.5}]

# vss: both source buses on metal1 to metal4, a wall beside the array on each side, and a vss
# pin on metal4 at each end and the middle of row 0's bus. The buses cover the guard rings' own
# metal strips, which would otherwise sit too close to wide metal. A bus carries its row's source
# current, 3.9 mA average and at most 6.7 mA rms at ff_hot, and two last stages at 0.67 and 2.7
# mA each. Its 3.5 um of met1 and 2.2 um of met2 alone would run at 0.92 and 2.1 mA/um against
# 2.8 and 6.1 mA/um, which also covers the gap in row 1's metal3 and metal4 at the drain strap.
# Row 0's bus has 5.95 um each of met3 and met4 and row 1's 4.45 um, at most 0.59 and 1.4 mA/um
# if those two layers took it all, against 6.8 and 14.9 mA/um.
set bus1_top [expr {$bus1 + $bus + 1.0}]
foreach {y1 y2} [list [expr {$bus0 + 0.45}] [expr {$bus0 - $bus}] [expr {$bus1 - 0.45}] $bus1_top] {
    set y [expr {($y1 + $y2) / 2.0}]
    rect m1 $stage_edge(-1) $y1 $stage_edge(1) $y2
    rect m2 [expr {$stage_edge(-1) + 0.4}] [expr {$y - 1.1}] [expr {$stage_edge(1) - 0.4}] [expr {$y + 1.1}]
    rect via1 [expr {$stage_edge(-1) + 0.5}] [expr {$y - 1.0}] [expr {$stage_edge(1) - 0.5}] [expr {$y + 1.0}]
}

# Row 0's bus on metal3 and metal4, down over the vdrv tie
set deck_low [expr {$bus0 - 2 * $rail - 1.5}]
set deck_high [expr {$bus0 + 0.45}]
set y [expr {$bus0 - $bus / 2.0 + 0.45 / 2.0}]
rect m3 $stage_edge(-1) $deck_low $stage_edge(1) $deck_high
rect m4 $stage_edge(-1) $deck_low $stage_edge(1) $deck_high
rect via2 [expr {$stage_edge(-1) + 0.5}] [expr {$y - 1.0}] [expr {$stage_edge(1) - 0.5}] [expr {$y + 1.0}]
rect via3 [expr {$stage_edge(-1) + 0.2}] [expr {$deck_low + 0.2}] [expr {$stage_edge(1) - 0.2}] [expr {$deck_high - 0.2}]

# vss pins
# The pins are on metal4 because Magic's resistance extraction joins a port to its net through
# one resistor on the label's layer. A label on the bus's metal1 put 0.45 ohm of metal2 in series
# with the switch.
foreach x [list [expr {$stage_edge(-1) + 1.5}] [expr {$right / 2.0}] [expr {$stage_edge(1) - 1.5}]] {
    tag vss m4 $x [expr {($deck_low + $deck_high) / 2.0}]
}

# Shunt capacitance above row 1
# Each ctrim unit is a column: the drain half sits with its bottom plate on one metal3 bar,
# which is the drain, the slice half above it, and the unit's switch above that, facing down.
# The slice node climbs to the switch on metal4. The two bleed resistors of each pair stand side
# by side under its MIMs and reach up to the switch. The fixed pair ends the row, mirrored so
# that its bottom plates' metal4 strips face the units and the middle node leaves on the far
# side. Its upper half's bottom plate climbs to the vss rail on metal4.
lassign [dict get $unit outline] ux1 uy1 ux2 uy2
lassign [dict get $unit plate] ax1 ay1 ax2 ay2
lassign [dict get $fixed outline] fx1 fy1 fx2 fy2
lassign [dict get $fixed plate] bx1 by1 bx2 by2
lassign [dict get $bleed outline] rx1 ry1 rx2 ry2
lassign [dict get $bleed contacts] cx1 cy1 cx2 cy2
lassign [dict get $unit_switch outline] tx1 ty1 tx2 ty2
set count [llength $unit_bits]
set column 12.6
set offset 3.2
set row_width [expr {($count + 1) * $column + 5.81 + 7.7}]
set first [expr {($right - $row_width) / 2.0 + 5.81}]
set base [expr {$bus1_top + 3.5}]
set bleed_y [expr {$base - 3.0 - $ry1}]
set high_y [expr {$bleed_y + $cy2 - 0.48}]
set slice_base [expr {$base + ($uy2 - $uy1) + 1.25}]
set trim_base [expr {$bleed_y + $ry2 + 1.95}]
set trim_top [expr {$trim_base + $ty2 - $ty1}]
set tnf [dict get $unit_switch nf]
set fixed_x [expr {$first + $count * $column}]
set row_left [expr {$first - 5.81 - 0.5}]
set row_right [expr {$fixed_x + 7.7 + 0.5}]

# Pad stack from metal1 up to the given layer, centred on a point
proc stack {x y top} {
    set layers {m1 via1 m2 via2 m3 via3 m4}
    foreach layer [lrange $layers 0 [lsearch $layers $top]] {
        set half [expr {[string match via* $layer] ? 0.2 : 0.3}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Bleed resistor with its lower and upper contacts brought to metal1, returning both points
proc bleed {device name x y} {
    lassign [dict get $device contacts] cx1 cy1 cx2 cy2
    box values $x $y $x $y
    getcell [dict get $device cell] child 0 0 parent $x $y
    identify $name
    set points {}
    foreach {px py} [list [expr {$x + $cx1 + 0.175}] [expr {$y + $cy1 + 1.08}] [expr {$x + $cx2 - 0.175}] [expr {$y + $cy2 - 1.08}]] {
        rect mcon [expr {$px - 0.175}] [expr {$py - 0.3}] [expr {$px + 0.175}] [expr {$py + 0.3}]
        lappend points [list $px $py]
    }
    return $points
}

proc label_net {text layer x y} {
    box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
    label $text c $layer
}

for {set index 0} {$index < $count} {incr index} {
    set bit [lindex $unit_bits $index]
    set name [lindex $unit_names $index]
    set centre [expr {$first + $index * $column}]
    set x [expr {$centre - ($ax1 + $ax2) / 2.0}]
    place $unit cs${index}a $x [expr {$base - $uy1}] 1
    place $unit cs${index}b $x [expr {$slice_base - $uy1}] 1
    set strip_left [expr {$x + $ax2 + 1.16}]
    set strip_right [expr {$x + $ax2 + 1.64}]

    # middle node: drain half's top plate across the gap to the slice half's bottom-plate strip
    set gap_low [expr {$base + $uy2 - $uy1 + 0.3}]
    rect m4 [expr {$centre - 0.5}] [expr {$base - $uy1 + $ay2 - 0.4}] [expr {$centre + 0.5}] [expr {$gap_low + 0.5}]
    rect m4 [expr {$centre - 0.5}] $gap_low $strip_right [expr {$gap_low + 0.5}]
    rect m4 $strip_left $gap_low $strip_right [expr {$slice_base + 0.5}]
    label_net mid$name m4 [expr {$centre + 2.0}] [expr {$gap_low + 0.25}]

    # bleeds: drain to middle on the right, middle to slice on the left
    lassign [bleed $bleed rs${index}a [expr {$centre + $offset}] $bleed_y] drain_end middle_end
    lassign [bleed $bleed rs${index}b [expr {$centre - $offset}] $bleed_y] middle_low slice_end
    lassign $drain_end px py
    stack $px $py m3
    lassign $middle_end mx my
    stack $mx $high_y m4
    rect m1 [expr {$mx - 0.175}] $my [expr {$mx + 0.175}] $high_y
    rect m4 $strip_left [expr {$slice_base + 3.0}] [expr {$mx + 0.3}] [expr {$high_y + 0.3}]
    lassign $middle_low lx ly
    stack $lx $ly m2
    rect m2 [expr {$lx - 0.2}] $ly [expr {$lx + 0.2}] [expr {$gap_low + 0.5}]
    rect m2 [expr {$lx - 0.2}] $gap_low [expr {$mx + 0.2}] [expr {$gap_low + 0.5}]
    rect m2 [expr {$mx - 0.2}] $gap_low [expr {$mx + 0.2}] $high_y
    lassign $slice_end sx sy
    stack $sx $high_y m4
    rect m1 [expr {$sx - 0.175}] $sy [expr {$sx + 0.175}] $high_y
    rect m4 [expr {$sx - 0.3}] [expr {$high_y - 0.3}] $centre [expr {$high_y + 0.3}]

    # switch, with the slice node climbing to its drain plate
    set switch_x [expr {$centre - [stripe $unit_switch [expr {$tnf / 2}]]}]
    place $unit_switch ms$index $switch_x [expr {$trim_base + $ty2}] -1
    wire ms$index $unit_switch 0.4
    plate ms$index $unit_switch [expr {[stripe $unit_switch 1] - 0.2}] [expr {[stripe $unit_switch [expr {$tnf - 1}]] + 0.2}]
    lassign [at ms$index 0 [expr {[dict get $unit_switch middle] + 0.8}]] - low
    rect m4 [expr {$centre - 0.8}] [expr {$slice_base - $uy1}] [expr {$centre + 0.8}] [expr {$low + 1.5}]
    rect via3 [expr {$centre - 0.8}] [expr {$low + 0.15}] [expr {$centre + 0.8}] [expr {$low + 1.45}]
    label_net slice$name m4 $centre [expr {$high_y + 1.0}]

    # gate bars of one bit joined along the row
    lassign [at ms$index [finger $unit_switch 0] [dict get $unit_switch pad]] gate_x gate_y
    if {$index == 0 || $bit != [lindex $unit_bits [expr {$index - 1}]]} {
        set bit_start $gate_x
        tag ctrim$bit m1 $gate_x [expr {$gate_y - 0.3}]
    }
    set gate_end [expr {$switch_x + [finger $unit_switch [expr {$tnf - 1}]]}]
    rect m1 [expr {$bit_start - 0.23}] [expr {$gate_y - 0.115}] [expr {$gate_end + 0.23}] [expr {$gate_y - 0.7}]
}

# Fixed pair, mirrored: both top plates on fixed_mid, the lower bottom plate on the drain bar
set fixed_origin [expr {$fixed_x + ($bx1 + $bx2) / 2.0}]
set fixed_low [expr {$base - $fy1}]
set fixed_high [expr {$base + ($fy2 - $fy1) + 1.2 - $fy1}]
foreach half {a b} y [list $fixed_low $fixed_high] {
    box values $fixed_origin $y $fixed_origin $y
    getcell [dict get $fixed cell] h child 0 0 parent $fixed_origin $y
    identify cfix$half
}
set gap_middle [expr {$base + ($fy2 - $fy1) + 0.6}]
rect m4 [expr {$fixed_x - 0.5}] [expr {$fixed_low + $by2 - 0.4}] [expr {$fixed_x + 0.5}] [expr {$fixed_high + $by1 + 0.4}]
rect m4 [expr {$fixed_x - 0.5}] [expr {$gap_middle - 0.25}] [expr {$fixed_x + 7.7}] [expr {$gap_middle + 0.25}]
stack [expr {$fixed_x + 7.4}] $gap_middle m4
label_net fixed_mid m4 [expr {$fixed_x + 3.0}] $gap_middle
set vss_strip [expr {$fixed_origin - $bx2 - 1.4}]
rect m4 [expr {$vss_strip - 0.24}] [expr {$fixed_high}] [expr {$vss_strip + 0.24}] [expr {$trim_top + 1.3}]
stack $vss_strip [expr {$trim_top + 1.0}] m4

lassign [bleed $bleed rfixa [expr {$fixed_x + $offset}] $bleed_y] drain_end middle_end
lassign [bleed $bleed rfixb [expr {$fixed_x - $offset}] $bleed_y] vss_end middle_low
lassign $drain_end px py
stack $px $py m3
foreach point [list $middle_end $middle_low] {
    lassign $point mx my
    stack $mx $high_y m2
    rect m1 [expr {$mx - 0.175}] $my [expr {$mx + 0.175}] $high_y
}
lassign $middle_low lx -
rect m2 [expr {$lx - 0.3}] [expr {$high_y - 0.3}] [expr {$fixed_x + 7.6}] [expr {$high_y + 0.3}]
rect m2 [expr {$fixed_x + 7.2}] [expr {$gap_middle - 0.3}] [expr {$fixed_x + 7.6}] [expr {$high_y + 0.3}]
lassign $vss_end vx vy
rect m1 [expr {$vx - 0.175}] $bus1_top [expr {$vx + 0.175}] $vy

# Drain bar under the row and the strap down to row 1's plate
# The 3 um met3 strap carries the same shunt-row current as the vss rail, 1.0 mA/um rms against
# met3's 14.9 mA/um.
# The last unit's drain half and the fixed pair's lower half are joined to their full height,
# because the narrow notch between them breaks Magic's wide-metal spacing rule (met3.3c).
rect m3 [expr {$fixed_x - $column - ($ax1 + $ax2) / 2.0 + $ux2 - 0.1}] $base [expr {$fixed_origin + $fx1 + 0.1}] [expr {$base + min($uy2 - $uy1, $fy2 - $fy1)}]
rect m3 [expr {$first - 3.4}] [expr {$base - 1.6}] [expr {$fixed_x + ($bx2 - $bx1) / 2.0 + 0.2}] [expr {$base + 1.0}]
set drain_strap [expr {$first + 3 * $column + $column / 2.0}]
rect m3 [expr {$drain_strap - 1.5}] [mirror $drain_high 1] [expr {$drain_strap + 1.5}] [expr {$base + 0.5}]

# Neutralizing MIMs between the upper and lower last stages on each side, the lower stage's
# nearer the array. Their bottom plates abut, and the nearer one's metal4 strip takes the drain
# from the end of row 0's plate. Each top plate drops to its stage's input bar through a stack.
lassign [dict get $neutral outline] ex1 ey1 ex2 ey2
lassign [dict get $neutral plate] - ny1 - ny2
set width [expr {$ex2 - $ex1}]
set neutral_y [expr {$middle - ($ny1 + $ny2) / 2.0}]
foreach side {-1 1} {
    set outer [expr {$side < 0 ? $feed_x(-1) - 0.9 - $ex2 : $feed_x(1) + 0.9 + $ex2}]
    foreach upper {0 1} group [expr {$side < 0 ? {0 1} : {2 3}}] {
        set x [expr {$outer + $side * $upper * $width}]
        box values $x $neutral_y $x $neutral_y
        getcell [dict get $neutral cell] [expr {$side < 0 ? "0" : "h"}] child 0 0 parent $x $neutral_y
        identify cn$group
        set y [mirror $input_y $upper]
        rect m4 [expr {$x - 0.5}] $middle [expr {$x + 0.5}] [expr {$y + ($upper ? -0.4 : 0.4)}]
        rect m1 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        foreach via {via1 via2 via3} {rect $via [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]}
    }
    set strip [expr {$side < 0 ? $outer + $ex2 - 0.3 : $outer - $ex2 + 0.3}]
    set edge [expr {$side < 0 ? -0.7 : $right + 0.7}]
    rect m4 $strip [expr {$middle - 0.75}] [expr {$edge - $side * 1.5}] [expr {$middle + 0.75}]
    rect m4 $edge [expr {$middle + 0.75}] [expr {$edge - $side * 1.5}] $drain_low
    rect m4 $edge $drain_low [expr {$side < 0 ? $plate_left : $plate_right}] $drain_high
}

# vss rail over the ctrim switches and the walls beside the array
# The rail and its two walls into row 1's bus carry the shunt row's current, at most 3.0 mA rms
# with every unit on (0.33 pF times the rms slope of the drain at ff_hot), so even one wall alone
# stays at 2.2 mA/um on its 1.4 um of met1. The walls beside the array carry half of row 1's
# source current each (2.0 mA average, at most 3.4 mA rms on 2 um of met1 and 2 um of met3), so
# they are doubled on metal3, with no stacks where the feeds cross them on metal2. Metal4 adds a
# third layer above and below that band, where the neutralizing MIMs' drain strip crosses.
rect m1 $row_left $trim_top $row_right [expr {$trim_top + $rail}]
foreach index {2 6} {
    set x [expr {$first + $index * $column + 5.6}]
    rect m1 $x [expr {$bus1_top - 1.0}] [expr {$x + 1.4}] [expr {$trim_top + $rail}]
}
set band_low [expr {[line_y 0] - 1.0}]
set band_high [expr {[line_y 3] + 1.0}]
foreach x [list [expr {-($clearance + $line_pitch) / 2.0}] [expr {$right + $clearance / 2.0}]] {
    set x1 [expr {$x - $wall / 2.0}]
    set x2 [expr {$x + $wall / 2.0}]
    rect m1 $x1 [expr {$bus0 - $bus}] $x2 $bus1_top
    rect m3 $x1 [expr {$bus0 - $bus}] $x2 $bus1_top
    foreach {y1 y2} [list [expr {$bus0 - $bus}] $band_low $band_high $bus1_top] {
        rect via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect m2 $x1 $y1 $x2 $y2
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Row 1's bus on metal3 and metal4, open where the drain strap to the shunt row passes
set y [expr {$bus1 - 0.45 / 2.0 + ($bus + 1.0) / 2.0}]
foreach {x1 x2} [list $stage_edge(-1) [expr {$drain_strap - 2.5}] [expr {$drain_strap + 2.5}] $stage_edge(1)] {
    rect m3 $x1 [expr {$bus1 - 0.45}] $x2 $bus1_top
    rect m4 $x1 [expr {$bus1 - 0.45}] $x2 $bus1_top
    rect via2 [expr {$x1 + 0.5}] [expr {$y - 1.0}] [expr {$x2 - 0.5}] [expr {$y + 1.0}]
    rect via3 [expr {$x1 + 0.2}] [expr {$bus1 - 0.25}] [expr {$x2 - 0.2}] [expr {$bus1_top - 0.2}]
}

select top cell
puts "output_stage: [box width] x [box height] um"
puts "stage edges $stage_edge(-1) $stage_edge(1), row $row_left $row_right, trim_top [expr {$trim_top - $base}]"
foreach group {0 1 2 3} {puts "gate$group feed: [format %.2f [dict get $feeds $group]] um"}
file mkdir [file dirname $outfile]
gds write $outfile
quit -noprompt
