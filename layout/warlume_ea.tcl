# sizes and unit counts
set pair_width 84
set pair_length 0.5
set pair_fingers 12
set unit_width 4
set unit_length 4
set tail_units 12
set sink_units 8
set cascode_width 4
set cascode_length 0.5
set booster_width 16
set booster_length 0.5
set booster_fingers 4
set mirror_width 32
set mirror_length 1
set mirror_fingers 4
set top_cascode_width 16
set top_cascode_length 1
set top_cascode_fingers 2
set diode_width 4
set diode_length 1
set bias_width 1
set bias_length 16
set follower_width 10
set follower_length 0.5
set follower_fingers 4
set ota_width 8
set ota_length 4
set ota_load_width 2
set ota_load_length 16
set ota_tail_length 10
set switch_width 0.42
set switch_length 0.15
set inverter_width 0.84
set input_switch_length 0.5
set clamp_width 0.42
set clamp_length 8
set high_clamp_length 4
set clamp_bias_width 3.5
set clamp_bias_length 1
set clamp_bias_fingers 2
set pass_n_width 2
set pass_p_width 4
set pass_p_length 0.35
set sense_p_length 1
set boost_follower_length 1
set boost_sink_length 8
set boost_pair_width 2
set boost_pair_length 1
set boost_load_width 1
set boost_load_length 4
set boost_tail_width 0.84
set dac_width 0.5
set dac_length 16
set resistor_width 0.35
set drop_length 128
set drop_segments 8
set reference_length 277
set reference_segments 16
set booster_cap 7
set reference_cap 14
set divider_length 100
set divider_units 20
set park_units_below 4

# dac unit map, bottom row first: bit number, g for the reference diode,
# h for the upper half-cell unit (drain hx) and s for the lower one (source hx, drain dh)
set dac_map {
    {4 g 4}
    {3 4 2}
    {4 3 4}
    {g 4 3}
    {4 2 4}
    {1 3 g}
    {h 0 s}
    {g 3 1}
    {4 2 4}
    {3 4 g}
    {4 3 4}
    {2 4 3}
    {4 g 4}
}

set output_folder [expr {[info exists env(LAYOUT_FOLDER)] ? $env(LAYOUT_FOLDER) : "build/layout"}]
set cell warlume_ea

set models {
    nfet {ndiff ndc {}}
    nlvt {ndiff ndc nfetlvt}
    pfet {pdiff pdc {}}
    plvt {pdiff pdc pfetlvt}
}

set track_pitch 0.7
set spine_pitch 0.7
set tier_gap 3.0

# drawing frame of the group being built
set group ""
set origin_x 0
set origin_y 0
set flip 1
set ring_net vss

# terminals that no channel carries, wired by hand after placement
set hand_wired {sinks park}

proc rectangle {layer x1 y1 x2 y2} {
    set ax1 [expr {$::origin_x + $x1}]
    set ax2 [expr {$::origin_x + $x2}]
    set ay1 [expr {$::origin_y + $::flip * $y1}]
    set ay2 [expr {$::origin_y + $::flip * $y2}]
    lappend ::shapes($::group) [list $layer [expr {min($ax1, $ax2)}] [expr {min($ay1, $ay2)}] \
        [expr {max($ax1, $ax2)}] [expr {max($ay1, $ay2)}]]
}

proc pin {net x y} {
    lappend ::pins($::group) [list $net [expr {$::origin_x + $x}] [expr {$::origin_y + $::flip * $y}] $::flip]
}

proc start_group {name ring} {
    set ::group $name
    set ::shapes($name) {}
    set ::pins($name) {}
    set ::pcells($name) {}
    set ::ring_net $ring
    set ::origin_x 0
    set ::origin_y 0
    set ::flip 1
}

proc via12 {x y} {
    rectangle m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rectangle via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rectangle m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc terminal {net x} {
    if {$net eq $::ring_net} {
        rectangle m1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 1.2
    } elseif {[dict exists $::hand_wired $::group] && $net in [dict get $::hand_wired $::group]} {
        via12 $x 0.35
        set ::contact($::group,$net) [list [expr {$::origin_x + $x}] [expr {$::origin_y + $::flip * 0.35}]]
    } else {
        via12 $x 0.35
        pin $net $x 0.35
    }
}

# transistor with its diffusion top at y 0 and the pins 0.35 above it
proc transistor {x0 model width length fingers gate columns} {
    lassign [dict get $::models $model] diffusion contact gate_type
    set pitch [expr {$length + 0.28}]
    set gates {}
    set columns_x [list [expr {$x0 + 0.145}]]
    for {set i 0} {$i < $fingers} {incr i} {
        set left [expr {$x0 + 0.29 + $i * $pitch}]
        lappend gates $left
        lappend columns_x [expr {$left + $length + 0.14}]
    }
    set right [expr {[lindex $gates end] + $length + 0.29}]

    rectangle $diffusion $x0 -$width $right 0
    foreach left $gates {
        rectangle poly $left [expr {-$width - 0.13}] [expr {$left + $length}] 0.5
        if {$gate_type ne ""} {
            rectangle $gate_type $left -$width [expr {$left + $length}] 0
        }
    }

    # short gates take their contact beside the last column to keep the pins 0.43 apart
    if {$length >= 0.6} {
        set pad [expr {[lindex $gates 0] + $length / 2.0}]
    } else {
        set pad [expr {$right + 0.305}]
    }
    rectangle poly [lindex $gates 0] 0.2 [expr {max($pad + 0.165, [lindex $gates end] + $length)}] 0.5
    rectangle poly [expr {$pad - 0.165}] 0.185 [expr {$pad + 0.165}] 0.515
    rectangle li [expr {$pad - 0.165}] 0.185 [expr {$pad + 0.165}] 0.515
    rectangle pc [expr {$pad - 0.085}] 0.265 [expr {$pad + 0.085}] 0.435
    rectangle mcon [expr {$pad - 0.085}] 0.265 [expr {$pad + 0.085}] 0.435
    rectangle m1 [expr {$pad - 0.145}] 0.19 [expr {$pad + 0.145}] 0.51
    terminal $gate $pad

    foreach x $columns_x net $columns {
        rectangle $contact [expr {$x - 0.085}] [expr {-$width + 0.06}] [expr {$x + 0.085}] -0.06
        rectangle li [expr {$x - 0.085}] [expr {-$width - 0.02}] [expr {$x + 0.085}] 0.02
        rectangle mcon [expr {$x - 0.085}] [expr {-$width + 0.06}] [expr {$x + 0.085}] -0.06
        rectangle m1 [expr {$x - 0.115}] -$width [expr {$x + 0.115}] 0.35
        terminal $net $x
    }
    return [list $right $pad]
}

proc spec_fields {spec} {
    if {[lindex $spec 0] eq "dummy"} {
        lassign $spec - model width length
        return [list $model $width $length 1 $::ring_net [list $::ring_net $::ring_net]]
    }
    return $spec
}

proc deepest {specs} {
    set depth 0
    foreach spec $specs {
        set depth [expr {max($depth, [lindex [spec_fields $spec] 1])}]
    }
    return $depth
}

# a spec is {model finger_width length fingers gate columns} or {dummy model width length}
proc device_row {specs} {
    set x 0
    set last ""
    foreach spec $specs {
        lassign [spec_fields $spec] model width length fingers gate columns
        if {[llength $columns] != $fingers + 1} {
            error "a device on $gate has [llength $columns] columns for $fingers fingers"
        }
        set lvt [string match *lvt $model]
        if {$last ne "" && $lvt != $last} {
            set x [expr {$x + 0.7}]
        }
        lassign [transistor $x $model $width $length $fingers $gate $columns] right pad
        set x [expr {max($right + 0.3, $pad + 0.465)}]
        set last $lvt
    }
    return $x
}

proc guard_ring {kind net x1 y1 x2 y2 {pinned 1}} {
    set t 0.41
    set h [expr {$t / 2.0}]
    if {$kind eq "p"} {
        set tap nsubdiff
        set contact nsc
        rectangle nwell [expr {$x1 - $t - 0.2}] [expr {$y1 - $t - 0.2}] [expr {$x2 + $t + 0.2}] [expr {$y2 + $t + 0.2}]
    } else {
        set tap psubdiff
        set contact psc
    }
    set sides [list \
        [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] $y1 \
        [expr {$x1 - $t}] $y2 [expr {$x2 + $t}] [expr {$y2 + $t}] \
        [expr {$x1 - $t}] $y1 $x1 $y2 \
        $x2 $y1 [expr {$x2 + $t}] $y2]
    foreach {a b c d} $sides {
        rectangle $tap $a $b $c $d
        rectangle li $a $b $c $d
        rectangle m1 $a $b $c $d
    }
    set cuts [list \
        [expr {$x1 + 0.25}] [expr {$y1 - $h - 0.085}] [expr {$x2 - 0.25}] [expr {$y1 - $h + 0.085}] \
        [expr {$x1 + 0.25}] [expr {$y2 + $h - 0.085}] [expr {$x2 - 0.25}] [expr {$y2 + $h + 0.085}] \
        [expr {$x1 - $h - 0.085}] [expr {$y1 + 0.25}] [expr {$x1 - $h + 0.085}] [expr {$y2 - 0.25}] \
        [expr {$x2 + $h - 0.085}] [expr {$y1 + 0.25}] [expr {$x2 + $h + 0.085}] [expr {$y2 - 0.25}]]
    foreach {a b c d} $cuts {
        rectangle $contact $a $b $c $d
        rectangle mcon $a $b $c $d
    }
    if {!$pinned} return
    foreach x [list [expr {$x1 - $h}] [expr {$x2 + $h}]] {
        via12 $x [expr {$y2 + $h}]
        pin $net $x [expr {$y2 + $h}]
    }
}

# one row of devices with pins up, and below it an optional row with pins down; either may be empty
proc device_group {name kind ring up {down {}}} {
    start_group $name $ring
    set right [device_row $up]
    set bottom [expr {-[deepest $up] - 0.8}]
    if {[llength $down] > 0} {
        set ::origin_y [expr {-[deepest $up] - [deepest $down] - 0.8}]
        if {[llength $up] == 0} {
            set ::origin_y [expr {0.25 - [deepest $down]}]
        }
        set ::flip -1
        set right [expr {max($right, [device_row $down])}]
        set bottom [expr {$::origin_y - 1.0}]
        set ::origin_y 0
        set ::flip 1
    }
    guard_ring $kind $ring -0.7 $bottom [expr {$right + 0.4}] 1.0
}

# current dac: units in poly sheets, one sheet a column, drains to m2 lines in the gaps
proc dac_array {name} {
    start_group $name vdd
    set length $::dac_length
    set width $::dac_width
    set pitch 0.8
    set rows [llength $::dac_map]
    set columns [llength [lindex $::dac_map 0]]
    set column_width [expr {$length + 0.58}]
    set drain_nets {0 d0 1 d1 2 d2 3 d3 4 d4 g dg h hx s dh}

    # nets of the lines right of each column
    for {set c 0} {$c < $columns} {incr c} {
        set nets($c) {dg}
        foreach row $::dac_map {
            set net [dict get $drain_nets [lindex $row $c]]
            if {$net ni $nets($c)} {
                lappend nets($c) $net
            }
        }
        set nets($c) [lsort -command line_order $nets($c)]
    }
    for {set c 0} {$c < $columns - 1} {incr c} {
        foreach row $::dac_map {
            if {[lindex $row [expr {$c + 1}]] eq "s" && "hx" ni $nets($c)} {
                lappend nets($c) hx
            }
        }
    }

    # x plan
    set dummy_left 0
    set x [expr {$column_width + 0.6}]
    for {set c 0} {$c < $columns} {incr c} {
        set left($c) $x
        set drain_x [expr {$x + $column_width - 0.145}]
        set line_x [expr {$drain_x + 0.45}]
        foreach net $nets($c) {
            if {$net eq "hx"} {
                set line_x [expr {$line_x + 0.45}]
            }
            set line($c,$net) $line_x
            set last_line $line_x
            set line_x [expr {$line_x + 0.45}]
        }
        set x [expr {$last_line + 0.5 - 0.145}]
    }
    set dummy_right $x

    # y plan
    set top [expr {($rows - 1) * $pitch + $width}]
    set gate_y [expr {$top + 0.35}]
    set upper_strip [expr {$top + 0.9}]
    set upper_gate_y [expr {$upper_strip + $width + 0.35}]
    set lower_strip [expr {-0.5 - $width}]
    set lower_gate_y [expr {$lower_strip - 0.35}]
    set ring_bottom [expr {$lower_gate_y - 0.165 - 0.6}]
    set ring_top [expr {$upper_gate_y + 0.165 + 0.6}]
    set pin_y [expr {$ring_top + 0.8}]

    # dummy columns
    foreach x0 [list $dummy_left $dummy_right] {
        set strips [list $lower_strip $upper_strip]
        for {set r 0} {$r < $rows} {incr r} {
            lappend strips [expr {$r * $pitch}]
        }
        foreach y $strips {
            dac_strip $x0 $y
        }
        set gate [expr {$x0 + 0.29}]
        rectangle poly $gate [expr {$lower_strip - 0.13}] [expr {$gate + $length}] [expr {$upper_gate_y + 0.165}]
        sheet_contact $gate $upper_gate_y [expr {$gate + $length / 2.0}] $ring_top
        foreach x [list [expr {$x0 + 0.145}] [expr {$x0 + $column_width - 0.145}]] {
            rectangle m1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] $ring_top
        }
    }

    # active columns
    for {set c 0} {$c < $columns} {incr c} {
        set x0 $left($c)
        set gate [expr {$x0 + 0.29}]
        set source_x [expr {$x0 + 0.145}]
        set drain_x [expr {$x0 + $column_width - 0.145}]
        set breaks {}

        for {set r 0} {$r < $rows} {incr r} {
            set code [lindex $::dac_map $r $c]
            set y [expr {$r * $pitch}]
            set middle [expr {$y + $width / 2.0}]
            dac_strip $x0 $y
            set target [dict get $drain_nets $code]
            rectangle m1 [expr {$drain_x - 0.145}] [expr {$middle - 0.13}] [expr {$line($c,$target) + 0.16}] [expr {$middle + 0.13}]
            via12 $line($c,$target) $middle
            if {$code eq "s"} {
                set hx $line([expr {$c - 1}],hx)
                rectangle m1 [expr {$hx - 0.16}] [expr {$middle - 0.13}] [expr {$source_x + 0.145}] [expr {$middle + 0.13}]
                via12 $hx $middle
                lappend breaks $middle
            }
        }
        rectangle poly $gate -0.13 [expr {$gate + $length}] [expr {$gate_y + 0.165}]
        sheet_contact $gate $gate_y [expr {$gate + $length - 1.3}] ""
        rectangle m1 [expr {$gate + $length - 1.3}] [expr {$gate_y - 0.145}] [expr {$line($c,dg) + 0.16}] [expr {$gate_y + 0.145}]
        via12 $line($c,dg) $gate_y

        # dummy units above and below the sheet
        dac_strip $x0 $upper_strip
        rectangle poly $gate [expr {$upper_strip - 0.13}] [expr {$gate + $length}] [expr {$upper_gate_y + 0.165}]
        sheet_contact $gate $upper_gate_y [expr {$gate + $length / 2.0}] $ring_top
        rectangle m1 [expr {$drain_x - 0.115}] $upper_strip [expr {$drain_x + 0.115}] $ring_top
        dac_strip $x0 $lower_strip
        rectangle poly $gate [expr {$lower_gate_y - 0.165}] [expr {$gate + $length}] [expr {$lower_strip + $width + 0.13}]
        sheet_contact $gate $lower_gate_y [expr {$gate + $length / 2.0}] $ring_bottom
        rectangle m1 [expr {$drain_x - 0.115}] $ring_bottom [expr {$drain_x + 0.115}] [expr {$lower_strip + $width}]

        # source strap, cut where a source is hx
        set from $ring_bottom
        foreach middle $breaks {
            rectangle m1 [expr {$source_x - 0.115}] $from [expr {$source_x + 0.115}] [expr {$middle - 0.5}]
            set from [expr {$middle + 0.5}]
        }
        rectangle m1 [expr {$source_x - 0.115}] $from [expr {$source_x + 0.115}] $ring_top

        foreach net $nets($c) {
            set x $line($c,$net)
            rectangle m2 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] [expr {$pin_y + 0.16}]
            pin $net $x $pin_y
        }
    }
    guard_ring p vdd -0.7 $ring_bottom [expr {$dummy_right + $column_width + 0.7}] $ring_top
}

proc line_order {a b} {
    set rank {dg 0 d0 1 d1 2 d2 3 d3 4 d4 5 dh 6 hx 7}
    expr {[dict get $rank $a] - [dict get $rank $b]}
}

proc dac_strip {x0 y} {
    set right [expr {$x0 + $::dac_length + 0.58}]
    set middle [expr {$y + $::dac_width / 2.0}]
    rectangle pdiff $x0 $y $right [expr {$y + $::dac_width}]
    foreach x [list [expr {$x0 + 0.145}] [expr {$right - 0.145}]] {
        rectangle pdc [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
        rectangle li [expr {$x - 0.085}] [expr {$middle - 0.165}] [expr {$x + 0.085}] [expr {$middle + 0.165}]
        rectangle mcon [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
    }
}

# poly contacts along a sheet; the metal leaves at x, up or down to a ring edge, or stays
proc sheet_contact {gate y x ring} {
    set end [expr {$gate + $::dac_length}]
    rectangle pc [expr {$gate + 0.3}] [expr {$y - 0.085}] [expr {$end - 0.3}] [expr {$y + 0.085}]
    rectangle li [expr {$gate + 0.22}] [expr {$y - 0.085}] [expr {$end - 0.22}] [expr {$y + 0.085}]
    rectangle mcon [expr {$x - 0.5}] [expr {$y - 0.085}] [expr {$x + 0.5}] [expr {$y + 0.085}]
    rectangle m1 [expr {$x - 0.56}] [expr {$y - 0.145}] [expr {$x + 0.56}] [expr {$y + 0.145}]
    if {$ring ne ""} {
        rectangle m1 [expr {$x - 0.115}] [expr {min($y, $ring)}] [expr {$x + 0.115}] [expr {max($y, $ring)}]
    }
}

# kit cells, measured in a scratch cell
proc measure {device parameters} {
    load measure_scratch
    box 0 0 0 0
    magic::gencell sky130::$device sample {*}$parameters
    select cell sample
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    delete
    load $::cell
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
}

# turned cells are rotated a quarter clockwise about their lower left corner
proc place_pcell {device parameters x y {turned 0}} {
    lappend ::pcells($::group) [list $device $parameters [expr {$::origin_x + $x}] [expr {$::origin_y + $y}] $turned]
    lassign [measure $device $parameters] width height
    if {$turned} {
        lassign [list $height $width] width height
    }
    rectangle bounds $x $y [expr {$x + $width}] [expr {$y + $height}]
    return [list $width $height]
}

proc resistor_group {name specs} {
    start_group $name vss
    set x 0
    set top 0
    foreach spec $specs {
        lassign $spec end_a end_b length segments
        if {$segments % 2} {
            error "a bent resistor needs an even number of segments to end on one side"
        }
        # magic reads a snake from gds 4.29 um shorter than drawn, less 0.13 um a segment;
        # lengths off the 10 nm grid come out longer still
        set segment [expr {($length + 4.29 - 0.13 * $segments) / $segments}]
        set parameters [list w $::resistor_width l [format %.2f $segment] nx $segments snake 1 guard 0]
        lassign [place_pcell sky130_fd_pr__res_high_po_0p35 $parameters $x 0] width height
        foreach net [list $end_a $end_b] px [list [expr {$x + 0.175}] [expr {$x + $width - 0.175}]] {
            rectangle mcon [expr {$px - 0.085}] 0.995 [expr {$px + 0.085}] 1.165
            via12 $px 1.08
            pin $net $px 1.08
        }
        set x [expr {$x + $width + 2.0}]
        set top [expr {max($top, $height)}]
    }
    guard_ring n vss -1.2 -1.2 [expr {$x - 0.8}] [expr {$top + 1.2}]
}

proc capacitor_group {name specs} {
    start_group $name vss
    set x 0
    foreach spec $specs {
        lassign $spec top_net bottom_net side
        lassign [place_pcell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $x 0] width height
        # pins 2 um above the plate, clear of the mim spacing to other metal3
        set y [expr {$height + 2.0}]
        foreach net [list $top_net $bottom_net] px [list [expr {$x + 1.0}] [expr {$x + $width - 0.26}]] {
            rectangle m4 [expr {$px - 0.2}] [expr {$height - 1.0}] [expr {$px + 0.2}] [expr {$y + 0.3}]
            rectangle via3 [expr {$px - 0.16}] [expr {$y - 0.16}] [expr {$px + 0.16}] [expr {$y + 0.16}]
            rectangle m3 [expr {$px - 0.25}] [expr {$y - 0.3}] [expr {$px + 0.25}] [expr {$y + 0.3}]
            rectangle via2 [expr {$px - 0.14}] [expr {$y - 0.14}] [expr {$px + 0.14}] [expr {$y + 0.14}]
            rectangle m2 [expr {$px - 0.14}] [expr {$y - 0.185}] [expr {$px + 0.14}] [expr {$y + 0.185}]
            pin $net $px $y
        }
        set x [expr {$x + $width + 2.0}]
    }
}

proc via23 {x y} {
    rectangle m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rectangle via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rectangle m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# straight runs through the points, each end grown by half the width
proc wire {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rectangle $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# park divider: one kit cell of strips turned on its side, fed from enb, with a dummy strip at
# each end; node k joins strips k and k + 1, at the right end when k is odd
proc divider_group {name} {
    start_group $name vss
    set rows [expr {$::divider_units + 2}]
    set parameters [list w $::resistor_width l $::divider_length nx $rows snake 0 guard 0]
    lassign [measure sky130_fd_pr__res_high_po_0p35 [dict replace $parameters nx 1]] strip
    lassign [measure sky130_fd_pr__res_high_po_0p35 $parameters] height length
    set pitch [expr {($height - $strip) / ($rows - 1)}]
    set array_x 4.0
    place_pcell sky130_fd_pr__res_high_po_0p35 $parameters $array_x 0 1

    # chain; the metal of the kit's end contacts reaches 2.1 um in from each end
    for {set k 1} {$k < $::divider_units} {incr k} {
        set x [expr {$k % 2 ? $array_x + $length - 0.18 : $array_x + 0.18}]
        rectangle m1 [expr {$x - 0.15}] [expr {$k * $pitch + 0.05}] [expr {$x + 0.15}] [expr {($k + 1) * $pitch + $strip - 0.05}]
    }

    # dummies and the bottom of the chain to the ring
    set ring_left [expr {$array_x - 0.48}]
    set ring_right [expr {$array_x + $length + 0.48}]
    set last [expr {$rows - 1}]
    foreach {row side} [list 0 0 0 1 $last 0 $last 1 $::divider_units [expr {$::divider_units % 2}]] {
        set y [expr {$row * $pitch + $strip / 2.0}]
        if {$side} {
            rectangle m1 [expr {$array_x + $length - 0.33}] [expr {$y - 0.125}] [expr {$ring_right + 0.1}] [expr {$y + 0.125}]
        } else {
            rectangle m1 [expr {$ring_left - 0.1}] [expr {$y - 0.125}] [expr {$array_x + 0.33}] [expr {$y + 0.125}]
        }
    }
    guard_ring n vss $ring_left -0.48 $ring_right [expr {$height + 0.48}] 0
    set ring_top [expr {$height + 0.48 + 0.41}]
    set ::contact($name,vss) [list [expr {$height + 0.48 + 0.205}] $ring_left $ring_right]

    # strip 1's left end to metal3 for the enb spine
    set end_x [expr {$array_x + 1.2}]
    set end_y [expr {$pitch + $strip / 2.0}]
    set feed_x 2.0
    set feed_y [expr {$height / 2.0 + 2.3}]
    via12 $end_x $end_y
    wire m2 0.26 [list $end_x $end_y $feed_x $end_y $feed_x $feed_y]
    via23 $feed_x $feed_y
    set ::contact($name,enb) [list $feed_x $feed_y]

    # park up through the top of the ring
    set node [expr {$::divider_units - $::park_units_below}]
    set x [expr {$node % 2 ? $array_x + $length - 1.6 : $array_x + 1.6}]
    set y [expr {($node + 1) * $pitch + $strip / 2.0}]
    via12 $x $y
    wire m2 0.26 [list $x $y $x [expr {$ring_top - 0.13}]]
    set ::contact($name,park) [list $x $ring_top]
}

drc off
load $cell

# dac with its reference units, resistors, reference capacitor
dac_array dac
resistor_group resistors [list \
    [list px vdd $drop_length $drop_segments] \
    [list vrefn vr $reference_length $reference_segments]]
capacitor_group reference_cap [list [list vx vss $reference_cap]]

# steering switches, logic inverters and the dac reference follower
set steering {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend steering \
        [list nfet $switch_width $switch_length 1 mag$bit [list vss mag${bit}b]] \
        [list nfet $switch_width $switch_length 1 mag$bit [list sum d$bit]] \
        [list nfet $switch_width $switch_length 1 mag${bit}b [list d$bit vss]]
}
lappend steering \
    [list nfet $switch_width $switch_length 1 half {vss halfb}] \
    [list nfet $switch_width $switch_length 1 half {hsum dh}] \
    [list nfet $switch_width $switch_length 1 halfb {dh vss}] \
    [list nfet $switch_width $switch_length 1 pol {vss polb}] \
    [list nfet $switch_width $switch_length 1 pol {fl sum}] \
    [list nfet $switch_width $switch_length 1 polb {sum fr}] \
    [list nfet $switch_width $switch_length 1 hpol {vss hpolb}] \
    [list nfet $switch_width $switch_length 1 hpol {fl hsum}] \
    [list nfet $switch_width $switch_length 1 hpolb {hsum fr}] \
    [list nfet $switch_width $switch_length 1 cal {vss calb}] \
    [list nfet $switch_width $switch_length 1 en {vss enb}] \
    [list nfet $switch_width $switch_length 1 enb {vss vx}] \
    [list nlvt [expr {double($follower_width) / $follower_fingers}] $follower_length $follower_fingers vx {vr dg vr dg vr}] \
    [list nfet $ota_load_width $ota_load_length 1 oa {vss oa}] \
    [list nfet $ota_load_width $ota_load_length 1 oa {vss vx}]
device_group steering n vss $steering

# logic pmos, off-state pull-ups, reference tail
set logic [list \
    [list pfet $inverter_width $switch_length 1 en {vdd enb}] \
    [list pfet $switch_width $switch_length 1 en {vdd ib1}] \
    [list pfet $switch_width $switch_length 1 en {vdd ib2}] \
    [list pfet $switch_width $switch_length 1 en {vdd dg}] \
    [list pfet $inverter_width $switch_length 1 cal {vdd calb}] \
    [list pfet $inverter_width $switch_length 1 pol {vdd polb}]]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend logic [list pfet $inverter_width $switch_length 1 mag$bit [list vdd mag${bit}b]]
}
lappend logic \
    [list pfet $inverter_width $switch_length 1 half {vdd halfb}] \
    [list pfet $inverter_width $switch_length 1 hpol {vdd hpolb}] \
    [list pfet $switch_width $ota_tail_length 1 ib1 {vdd os}]
device_group logic p vdd $logic

# dac reference amplifier pair in its own well on os
device_group reference_pair p os [list \
    [list dummy pfet $ota_width $ota_length] \
    [list pfet $ota_width $ota_length 1 vref {os oa}] \
    [list pfet $ota_width $ota_length 1 vr {os vx}] \
    [list dummy pfet $ota_width $ota_length]]

divider_group divider

# folding sinks around their diode, common centroid, then their off-state pull-downs
set outward {}
for {set i 0} {$i < $sink_units} {incr i} {
    lappend outward [expr {$i % 4 == 0 || $i % 4 == 3 ? "fl" : "fr"}]
}
set sinks [list [list dummy nfet $unit_width $unit_length]]
foreach side [concat [lreverse $outward] vbn $outward] {
    lappend sinks [list nfet $unit_width $unit_length 1 vbn [list vss $side]]
}
lappend sinks \
    [list dummy nfet $unit_width $unit_length] \
    [list nfet $switch_width $switch_length 1 enb {vss vbn}] \
    [list nfet $switch_width $switch_length 1 enb {park cs}] \
    [list nfet $switch_width $bias_length 1 vbn {vss gp}] \
    [list nfet $switch_width $switch_length 1 calb {vss gp}]
device_group sinks n vss $sinks

# regulated cascodes with their boosters, output-cascode booster, mode switches
set booster_finger [expr {double($booster_width) / $booster_fingers}]
device_group cascodes n vss [list \
    [list dummy nfet $cascode_width $cascode_length] \
    [list nlvt $booster_finger $booster_length $booster_fingers fl {vss gbl vss gbl vss}] \
    [list nfet $cascode_width $cascode_length 1 gbl {fl pm}] \
    [list nfet $cascode_width $cascode_length 1 gbr {fr cmp}] \
    [list nlvt $booster_finger $booster_length $booster_fingers fr {vss gbr vss gbr vss}] \
    [list dummy nfet $cascode_width $cascode_length] \
    [list nlvt $pass_n_width $switch_length 1 calb {cmp out}] \
    [list nfet $clamp_width $clamp_length 1 gcl {cmp vdd}] \
    [list nfet $clamp_bias_width $clamp_bias_length $clamp_bias_fingers gn {vth gn vth}] \
    [list nfet $switch_width $switch_length 1 calb {vss gcl}] \
    [list nfet $switch_width $switch_length 1 cal {gp gch}] \
    [list nfet $switch_width $input_switch_length 1 calb {inn ing}] \
    [list nfet $switch_width $input_switch_length 1 cal {ing inp}] \
    [list nfet $switch_width $switch_length 1 tst {atest inn}] \
    [list nfet $switch_width $boost_follower_length 1 tr {sr vdd}] \
    [list nfet $switch_width $boost_follower_length 1 tl {sl vdd}] \
    [list nfet $switch_width $boost_sink_length 1 vbn {vss sr}] \
    [list nfet $switch_width $boost_sink_length 1 vbn {vss sl}] \
    [list nfet $boost_tail_width $boost_sink_length 1 vbn {vss bt}] \
    [list nlvt $boost_pair_width $boost_pair_length 1 sl {bt ga}] \
    [list nlvt $boost_pair_width $boost_pair_length 1 sr {bt gc}]]

# input pair as a cross-coupled quad, each device in two halves
set half_fingers [expr {$pair_fingers / 2}]
set pair_finger [expr {double($pair_width) / $pair_fingers}]
set left_columns {}
set right_columns {}
for {set i 0} {$i <= $half_fingers} {incr i} {
    lappend left_columns [expr {$i % 2 ? "fl" : "cs"}]
    lappend right_columns [expr {$i % 2 ? "fr" : "cs"}]
}
set pair_left [list plvt $pair_finger $pair_length $half_fingers inp $left_columns]
set pair_right [list plvt $pair_finger $pair_length $half_fingers ing $right_columns]
set pair_dummy [list dummy plvt $pair_finger $pair_length]
device_group input_pair p vdd \
    [list $pair_dummy $pair_left $pair_right $pair_dummy] \
    [list $pair_dummy $pair_right $pair_left $pair_dummy]

# tail units with the ib1 diode and the vbn source in the middle, then the booster bias
set tail [list [list dummy pfet $unit_width $unit_length]]
for {set i 0} {$i < $tail_units / 2} {incr i} {
    lappend tail [list pfet $unit_width $unit_length 1 ib1 {vdd cs}]
}
lappend tail [list pfet $unit_width $unit_length 1 ib1 {vdd ib1}] [list pfet $unit_width $unit_length 1 ib1 {vdd vbn}]
for {set i 0} {$i < $tail_units / 2} {incr i} {
    lappend tail [list pfet $unit_width $unit_length 1 ib1 {vdd cs}]
}
lappend tail \
    [list dummy pfet $unit_width $unit_length] \
    [list pfet $bias_width $bias_length 1 ib1 {vdd gbl}] \
    [list pfet $bias_width $bias_length 1 ib1 {vdd gbr}] \
    [list pfet $switch_width $bias_length 1 ib1 {vdd gn}]
device_group tail p vdd $tail

# pmos cascode mirror, interdigitated, with its cascodes, the ib2 diode, clamps and booster loads;
# its pins face the nmos cascodes below, which keeps cmp, out and pm in one channel
set mirror_finger [expr {double($mirror_width) / $mirror_fingers}]
set mirror [list [list dummy pfet $mirror_finger $mirror_length]]
for {set i 0} {$i < 2 * $mirror_fingers} {incr i} {
    set side [expr {$i % 4 == 0 || $i % 4 == 3 ? "tl" : "tr"}]
    lappend mirror [list pfet $mirror_finger $mirror_length 1 pm [list vdd $side]]
}
set top_finger [expr {double($top_cascode_width) / $top_cascode_fingers}]
lappend mirror \
    [list dummy pfet $mirror_finger $mirror_length] \
    [list pfet $top_finger $top_cascode_length $top_cascode_fingers ib2 {tl pm tl}] \
    [list plvt $top_finger $top_cascode_length $top_cascode_fingers gc {tr cmp tr}] \
    [list plvt $pass_p_width $pass_p_length 1 cal {cmp out}] \
    [list plvt $switch_width $high_clamp_length 1 gch {cmp vss}] \
    [list plvt $clamp_bias_width $sense_p_length $clamp_bias_fingers gp {vp gp vp}] \
    [list pfet $switch_width $switch_length 1 calb {vth vp}] \
    [list pfet $diode_width $diode_length 1 ib2 {px ib2}] \
    [list pfet $switch_width $switch_length 1 calb {gn gcl}] \
    [list pfet $switch_width $switch_length 1 cal {vdd gch}] \
    [list pfet $boost_load_width $boost_load_length 1 ga {vdd ga}] \
    [list pfet $boost_load_width $boost_load_length 1 ga {vdd gc}]
device_group mirror p vdd {} $mirror

capacitor_group booster_caps [list \
    [list gbl vss $booster_cap] \
    [list gbr vss $booster_cap] \
    [list gc vdd $booster_cap]]

set tiers {
    {dac resistors reference_cap}
    {steering}
    {logic reference_pair divider}
    {sinks cascodes}
    {mirror booster_caps}
    {input_pair tail}
}
set capacitor_groups {reference_cap booster_caps}

proc extent {name} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach shape $::shapes($name) {
        lassign $shape - a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# groups left to right in each tier, with the pins that each half-channel collects
set x_limit 0
set track_pins {}
for {set k 0} {$k < [llength $tiers]} {incr k} {
    set height 0
    foreach name [lindex $tiers $k] {
        lassign [extent $name] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set tier_height($k) $height
    set x 0
    foreach name [lindex $tiers $k] {
        lassign [extent $name] x1 y1 x2 y2
        set shift_x($name) [expr {$x - $x1}]
        set span($k,$name) [list $x [expr {$x + $x2 - $x1}]]
        set x [expr {$x + $x2 - $x1 + $tier_gap}]
        foreach p $pins($name) {
            lassign $p net px py way
            set key [expr {$way > 0 ? "$k up $net" : "[expr {$k - 1}] down $net"}]
            dict lappend track_pins $key [list [expr {$px + $shift_x($name)}] $py $name]
        }
    }
    set x_limit [expr {max($x_limit, $x - $tier_gap)}]
}

# pins in one half-channel must leave room for their m2 stubs
dict for {key spots} $track_pins {
    lassign $key k way net
    foreach other [dict keys $track_pins "$k $way *"] {
        if {[lindex $other 2] eq $net} continue
        foreach a $spots {
            foreach b [dict get $track_pins $other] {
                if {abs([lindex $a 0] - [lindex $b 0]) < 0.43} {
                    error "pins of $net and [lindex $other 2] in channel $k $way are too close"
                }
            }
        }
    }
}

# nets on more than one half-channel get an m4 spine near their pins, clear of other spines and of the mim caps
dict for {key spots} $track_pins {
    set net [lindex $key 2]
    lappend half_channels($net) [lindex $key 0]
    foreach spot $spots {
        lappend pin_x($net) [lindex $spot 0]
    }
}
set spined {}
foreach net [lsort [array names half_channels]] {
    if {[llength $half_channels($net)] > 1} {
        set low [tcl::mathfunc::min {*}$half_channels($net)]
        set high [tcl::mathfunc::max {*}$half_channels($net)]
        lappend spined [list $net $low $high [expr {$high - $low}]]
    }
}
set spined [lsort -integer -decreasing -index 3 [lsort -index 0 $spined]]
set placed_spines {}
foreach entry $spined {
    lassign $entry net low high
    set want [median $pin_x($net)]
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$want + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
        if {$x < 1.0 || $x > $x_limit - 1.0} continue
        set clear 1
        foreach other $placed_spines {
            lassign $other ox olow ohigh
            if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < $spine_pitch} {
                set clear 0
                break
            }
        }
        for {set k [expr {$low + 1}]} {$k <= $high} {incr k} {
            foreach name $capacitor_groups {
                if {[info exists span($k,$name)]} {
                    lassign $span($k,$name) a b
                    if {$x > $a - 1.0 && $x < $b + 1.0} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} break
    }
    set spine_x($net) $x
    lappend placed_spines [list $x $low $high]
}

# track intervals, packed into as few tracks as each half-channel needs; the high-impedance
# nets go first, so they take the tracks nearest their pins
set near_nets {cmp out pm fl fr inp ing gc gbl gbr tl tr}
dict for {key spots} $track_pins {
    lassign $key k way net
    set xs {}
    foreach spot $spots {
        lappend xs [lindex $spot 0]
    }
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        set reach($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    } else {
        set reach($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]]
    }
    lassign $reach($key) x1 x2
    if {$x2 - $x1 < 0.8} {
        set reach($key) [list $x1 [expr {$x1 + 0.8}]]
    }
    set rank [expr {$net in $near_nets ? 0 : 1}]
    lappend intervals($k,$way) [list $key {*}$reach($key) $rank]
}
foreach half [array names intervals] {
    set used {}
    foreach interval [lsort -integer -index 3 [lsort -real -index 1 $intervals($half)]] {
        lassign $interval key x1 x2
        set slot 0
        while {$slot < [llength $used]} {
            set free 1
            foreach taken [lindex $used $slot] {
                lassign $taken a b
                if {$a < $x2 + 0.5 && $x1 < $b + 0.5} {
                    set free 0
                    break
                }
            }
            if {$free} break
            incr slot
        }
        if {$slot == [llength $used]} {
            lappend used {}
        }
        lset used $slot [concat [lindex $used $slot] [list [list $x1 $x2]]]
        set slot_of($key) $slot
    }
    set slots($half) [llength $used]
}

# tiers bottom up with their channels
set y 0
for {set k 0} {$k < [llength $tiers]} {incr k} {
    foreach name [lindex $tiers $k] {
        lassign [extent $name] x1 y1 x2 y2
        set shift_y($name) [expr {$y + $tier_height($k) - $y2}]
        if {abs($y1 + $shift_y($name) - $y) > 0.001} {
            foreach p $pins($name) {
                if {[lindex $p 3] < 0} {
                    error "$name has pins down but is not the tallest group of its tier"
                }
            }
        }
    }
    set y [expr {$y + $tier_height($k) + 1.2}]
    foreach way {up down} {
        set base($k,$way) $y
        if {[info exists slots($k,$way)]} {
            set y [expr {$y + $slots($k,$way) * $track_pitch}]
        }
        set y [expr {$y + 0.3}]
    }
    set y [expr {$y + 0.7}]
}

# paint
proc paint_rectangle {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {round($x1 * 200) / 200.0}]] [format %.3fum [expr {round($y1 * 200) / 200.0}]] \
        [format %.3fum [expr {round($x2 * 200) / 200.0}]] [format %.3fum [expr {round($y2 * 200) / 200.0}]]
    paint $layer
}

set routing {}
dict for {key spots} $track_pins {
    lassign $key k way net
    if {$way eq "up"} {
        set track [expr {$base($k,up) + $slot_of($key) * $track_pitch}]
    } else {
        set track [expr {$base($k,down) + ($slots($k,down) - 1 - $slot_of($key)) * $track_pitch}]
    }
    foreach spot $spots {
        lassign $spot x py name
        set py [expr {$py + $shift_y($name)}]
        if {$way eq "up"} {
            lappend routing [list m2 [expr {$x - 0.13}] $py [expr {$x + 0.13}] [expr {$track + 0.185}]]
        } else {
            lappend routing [list m2 [expr {$x - 0.13}] [expr {$track - 0.185}] [expr {$x + 0.13}] $py]
        }
        lappend routing [list m2 [expr {$x - 0.14}] [expr {$track - 0.185}] [expr {$x + 0.14}] [expr {$track + 0.185}]]
        lappend routing [list via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]]
    }
    lassign $reach($key) x1 x2
    lappend routing [list m3 $x1 [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]]
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        lappend routing [list via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]]
        lappend spine_ys($net) $track
    } elseif {![info exists label_at($net)]} {
        set label_at($net) [list m3 [expr {$x2 - 0.3}] $track]
    }
}
foreach net [array names spine_x] {
    set y1 [expr {[tcl::mathfunc::min {*}$spine_ys($net)] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_ys($net)] + 0.25}]
    lappend routing [list m4 [expr {$spine_x($net) - 0.2}] $y1 [expr {$spine_x($net) + 0.2}] $y2]
    set label_at($net) [list m4 $spine_x($net) [expr {$y1 + 0.6}]]
}

# the divider's own wiring: enb on metal3 to its spine, park across channel 2 to its
# switch in the sinks, and the divider's ring up to the sinks' ring
proc placed {name net} {
    lassign $::contact($name,$net) x y
    return [list [expr {$x + $::shift_x($name)}] [expr {$y + $::shift_y($name)}]]
}
start_group wiring vss
foreach net {enb} {
    lassign [placed divider $net] x y
    set spine $spine_x($net)
    if {$y < [tcl::mathfunc::min {*}$spine_ys($net)] || $y > [tcl::mathfunc::max {*}$spine_ys($net)]} {
        error "the $net spine does not pass the divider"
    }
    rectangle m3 [expr {min($x, $spine) - 0.25}] [expr {$y - 0.2}] [expr {max($x, $spine) + 0.25}] [expr {$y + 0.2}]
    rectangle via3 [expr {$spine - 0.16}] [expr {$y - 0.16}] [expr {$spine + 0.16}] [expr {$y + 0.16}]
}

lassign [placed divider park] x1 y1
lassign [placed sinks park] x2 y2
set y [expr {$base(2,up) - 0.6}]
wire m2 0.26 [list $x1 $y1 $x1 $y $x2 $y $x2 $y2]
set label_at(park) [list m2 [expr {($x1 + $x2) / 2.0}] $y]

lassign $contact(divider,vss) y1 x1 x2
set y1 [expr {$y1 + $shift_y(divider)}]
lassign [extent sinks] x3 y2 x4
set y2 [expr {$y2 + 0.205 + $shift_y(sinks)}]
set x [expr {[lindex [placed sinks park] 0] + 1.0}]
if {$x < max($x1 + $shift_x(divider), $x3 + $shift_x(sinks) + 0.5) || $x > min($x2 + $shift_x(divider), $x4 + $shift_x(sinks) - 0.5)} {
    error "the divider's ring and the sinks' ring do not face each other at $x"
}
via12 $x $y1
wire m2 0.26 [list $x $y1 $x $y2]
via12 $x $y2
lappend routing {*}$shapes(wiring)

set painted {}
foreach names $tiers {
    foreach name $names {
        foreach shape $shapes($name) {
            lassign $shape layer x1 y1 x2 y2
            lappend painted [list $layer [expr {$x1 + $shift_x($name)}] [expr {$y1 + $shift_y($name)}] \
                [expr {$x2 + $shift_x($name)}] [expr {$y2 + $shift_y($name)}]]
        }
    }
}
lappend painted {*}$routing

set order {nwell pdiff ndiff psubdiff nsubdiff poly pfetlvt nfetlvt li m1 m2 m3 m4 pdc ndc psc nsc pc mcon via1 via2 via3}
foreach shape $painted {
    lappend layer_shapes([lindex $shape 0]) $shape
}
foreach layer $order {
    if {[info exists layer_shapes($layer)]} {
        foreach shape $layer_shapes($layer) {
            paint_rectangle {*}$shape
        }
    }
}

# kit cells
set count 0
foreach names $tiers {
    foreach name $names {
        foreach request $pcells($name) {
            lassign $request device parameters x y turned
            set x [expr {round(($x + $shift_x($name)) * 200) / 200.0}]
            set y [expr {round(($y + $shift_y($name)) * 200) / 200.0}]
            box ${x}um ${y}um ${x}um ${y}um
            set instance [string map {sky130_fd_pr__ ""} $device]_[incr count]
            magic::gencell sky130::$device $instance {*}$parameters
            if {$turned} {
                select cell $instance
                clockwise 90
            }
        }
    }
}

# labels for the ports and for probing
set labelled {inp inn out cmp vth cal pol mag4 mag3 mag2 mag1 mag0 half hpol tst atest vref vrefn ib1 ib2 en vdd vss
    fl fr gbl gbr gc tr tl pm cs vx vr dg sum hsum px ga sr sl bt ing gn gp park}
foreach net $labelled {
    if {![info exists label_at($net)]} {
        error "no metal to label $net on"
    }
    lassign $label_at($net) layer x y
    set x [format %.3fum [expr {round($x * 200) / 200.0}]]
    set y [format %.3fum [expr {round($y * 200) / 200.0}]]
    box $x $y $x $y
    label $net c $layer
}

select top cell
file mkdir $output_folder
gds write [file join $output_folder $cell.gds]
lassign [box size] width height
puts [format "area %.2f x %.2f um" [expr {$width * [cif scale out]}] [expr {$height * [cif scale out]}]]
