set schematic circuits/vco_core.spice
set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/vco_core.gds
drc off
snap internal

# SCHEMATIC
# Every size below comes from the LVS schematic, so the drawing follows it.
set netlist [open $schematic]
set text [string map [list "\n+" " "] [read $netlist]]
close $netlist
foreach line [split $text \n] {
    if {![regexp {^x(\S+)\s+([^$]*)} $line -> name body]} continue
    set entry [dict create pins {} m 1 nf 1]
    foreach token $body {
        if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
            dict set entry $key $value
        } elseif {[string match sky130_* $token]} {
            dict set entry model $token
        } else {
            dict lappend entry pins $token
        }
    }
    set device($name) $entry
}

proc value {name key} {
    global device
    return [dict get $device($name) $key]
}

proc pin {name index} {
    global device
    return [lindex [dict get $device($name) pins] $index]
}

# DRAWING HELPERS
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# one cut of minimum size at (x, y); both metals run on along dir
proc via {cut x y {dir h}} {
    array set size {via1 0.26 via2 0.28 via3 0.32}
    array set lower {via1 m1 via2 m2 via3 m3}
    array set upper {via1 m2 via2 m3 via3 m4}
    set h [expr {$size($cut) / 2.0}]
    set x [g $x]
    set y [g $y]
    if {$dir eq "h"} {
        rect $lower($cut) [expr {$x - $h - 0.06}] [expr {$y - $h}] [expr {$x + $h + 0.06}] [expr {$y + $h}]
        rect $upper($cut) [expr {$x - $h - 0.06}] [expr {$y - $h - 0.03}] [expr {$x + $h + 0.06}] [expr {$y + $h + 0.03}]
    } else {
        rect $lower($cut) [expr {$x - $h}] [expr {$y - $h - 0.06}] [expr {$x + $h}] [expr {$y + $h + 0.06}]
        rect $upper($cut) [expr {$x - $h - 0.03}] [expr {$y - $h - 0.06}] [expr {$x + $h + 0.03}] [expr {$y + $h + 0.06}]
    }
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via_stack {x y from to} {
    set on 0
    foreach {metal cut} {m1 via1 m2 via2 m3 via3} {
        if {$metal eq $from} {set on 1}
        if {$metal eq $to} {break}
        if {$on} {via $cut $x $y}
    }
}

proc via4_fill {x1 y1 x2 y2} {
    set pitch 1.6
    set nx [expr {int(($x2 - $x1 - 1.18) / $pitch) + 1}]
    set ny [expr {int(($y2 - $y1 - 1.18) / $pitch) + 1}]
    set x0 [expr {($x1 + $x2 - ($nx - 1) * $pitch) / 2.0}]
    set y0 [expr {($y1 + $y2 - ($ny - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            rect m5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
            rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        }
    }
}

# substrate ring on li; the sides named in metal_sides also carry metal1
proc ptap_ring {x1 y1 x2 y2 {metal_sides {}}} {
    foreach side {w e s n} {
        switch $side {
            w {lassign [list $x1 $y1 $x1 $y2] xa ya xb yb}
            e {lassign [list $x2 $y1 $x2 $y2] xa ya xb yb}
            s {lassign [list $x1 $y1 $x2 $y1] xa ya xb yb}
            n {lassign [list $x1 $y2 $x2 $y2] xa ya xb yb}
        }
        set ex [expr {$xa == $xb ? -0.085 : 0.3}]
        set ey [expr {$xa == $xb ? 0.3 : -0.085}]
        rect psd [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect li [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect psc [expr {$xa + $ex}] [expr {$ya + $ey}] [expr {$xb - $ex}] [expr {$yb - $ey}]
        if {$side in $metal_sides} {
            rect m1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] [expr {$xb + 0.115}] [expr {$yb + 0.115}]
            rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.4}] [expr {$xb + 0.085}] [expr {$yb - 0.4}]
        }
    }
}

proc device {name generator params} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        set parameters [magic::gencell_defaults $generator sky130 $params]
        cellname create $name
        pushstack $name
        sky130::${generator}_draw $parameters
        popstack
    }
    return $name
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [expr {round($x * 200.0)}] [expr {round($y * 200.0)}]
}

set port_order {vco_p vco_n vctrl drive0 drive1 drive2 drive3 trim0 trim1 trim2 trim3 trim4
    dac_gate bias_high bias_low bias_bank vss}

proc port_label {name layer x y} {
    global port_order
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# contact pitch of the kit's MOS generator at 0.15 and 0.5 um
set pitch_short 0.48
set pitch_long 0.79

load vco_core

# CROSS PAIR
# One diffusion of 2 x nf fingers. A unit is two fingers around one drain, and the units run
# A B B A, so both devices share every source and the pattern mirrors about the axis.
set cross_nf [value cross_p nf]
set finger_w [expr {double([value cross_p w]) / $cross_nf}]
set pair_nf [expr {2 * $cross_nf}]
device cross_pair [value cross_p model] [list w $finger_w l [value cross_p l] nf $pair_nf guard 0]
place cross_pair 0 0

proc unit_side {u} { return [expr {$u % 4 == 0 || $u % 4 == 3 ? "a" : "b"}] }
array set drain_net {a p b n}
array set gate_net {a n b p}

set hw [expr {$finger_w / 2.0}]
set rail(n,top) [expr {$hw + 0.9}]
set rail(p,top) [expr {$hw + 1.7}]
set rail(n,bot) [expr {-$hw - 0.9}]
set rail(p,bot) [expr {-$hw - 1.7}]
set bar(n) [list [expr {$hw + 2.9}] [expr {$hw + 4.4}]]
set bar(p) [list [expr {$hw + 4.8}] [expr {$hw + 6.3}]]
set pair_edge [expr {$cross_nf * $pitch_short}]
set tail_x [expr {$pair_edge + 2.0}]

# gate rails
foreach key [array names rail] {
    set c $rail($key)
    rect m2 [expr {-$pair_edge}] [expr {$c - 0.25}] $pair_edge [expr {$c + 0.25}]
}

# gates: the generator contacts even fingers on top and odd ones below
for {set f 1} {$f <= $pair_nf} {incr f} {
    set x [expr {($f - $cross_nf - 0.5) * $pitch_short}]
    set net $gate_net([unit_side [expr {($f - 1) / 2}]])
    if {$f % 2 == 0} {
        set c $rail($net,top)
        rect m1 [expr {$x - 0.145}] [expr {$hw + 0.16}] [expr {$x + 0.145}] [expr {$c + 0.25}]
    } else {
        set c $rail($net,bot)
        rect m1 [expr {$x - 0.145}] [expr {$c - 0.25}] [expr {$x + 0.145}] [expr {-$hw - 0.16}]
    }
    via via1 $x $c v
}

# sources onto the tail strap, drains up through metal3 to the tank bars
rect m2 [expr {-$tail_x - 0.3}] -0.9 [expr {$tail_x + 0.3}] 0.1
for {set i 0} {$i <= $pair_nf} {incr i} {
    set x [expr {($i - $cross_nf) * $pitch_short}]
    if {$i % 2 == 0} {
        via via1 $x -0.4 v
        continue
    }
    set net $drain_net([unit_side [expr {($i - 1) / 2}]])
    lassign $bar($net) b1 b2
    rect m2 [expr {$x - 0.14}] 0.28 [expr {$x + 0.14}] 0.95
    via via1 $x 0.46 v
    via via2 $x 0.76 v
    rect m3 [expr {$x - 0.2}] [expr {$rail($net,bot) - 0.25}] [expr {$x + 0.2}] $b2
    via via2 $x $rail($net,top)
    via via2 $x $rail($net,bot)
    via via3 $x [expr {($b1 + $b2) / 2.0}] v
}

# tank bars, each reaching out to its own spine
set spine_x1 18.25
set spine_x2 23.25
lassign $bar(p) p1 p2
lassign $bar(n) n1 n2
rect m4 [expr {-$spine_x2}] $p1 [expr {$pair_edge + 0.3}] $p2
rect m4 [expr {-$pair_edge - 0.3}] $n1 $spine_x2 $n2
via4_fill [expr {-$spine_x2}] $p1 [expr {-$spine_x1}] $p2
via4_fill $spine_x1 $n1 $spine_x2 $n2
set y_top [expr {$p2 + 0.8}]

set pair_ring_y [expr {$rail(p,top) + 0.55}]
set pair_ring_x [expr {$pair_edge + 0.65}]
ptap_ring [expr {-$pair_ring_x}] [expr {-$pair_ring_y}] $pair_ring_x $pair_ring_y

# TAIL SWITCHES
set switch_l [value tail_switch0 l]
set switch_w [expr {double([value tail_switch0 w]) / [value tail_switch0 nf]}]
set switch_hw [expr {$switch_w / 2.0}]
set switch_gap 1.4
set switch_order {4 2 0 1 3}
set y_sw [expr {-$pair_ring_y - 3.05}]
set row_w [expr {-$switch_gap}]
foreach k $switch_order {
    set row_w [expr {$row_w + [value tail_switch$k nf] * $pitch_short + 0.29 + $switch_gap}]
}

rect m2 [expr {-$tail_x - 0.3}] [expr {$y_sw + 0.25}] [expr {$tail_x + 0.3}] [expr {$y_sw + 1.75}]
set x [expr {-$row_w / 2.0}]
foreach k $switch_order {
    set nf [value tail_switch$k nf]
    set width [expr {$nf * $pitch_short + 0.29}]
    set cx [expr {$x + $width / 2.0}]
    device tail_switch$k [value tail_switch$k model] [list w $switch_w l $switch_l nf $nf guard 0]
    place tail_switch$k $cx $y_sw

    # even regions on the tail strap, odd ones on this switch's drain strap
    set drain_x {}
    for {set r 0} {$r <= $nf} {incr r} {
        set xr [expr {$cx + ($r - $nf / 2.0) * $pitch_short}]
        if {$r % 2 == 0} {
            via via1 $xr [expr {$y_sw + 1.0}] v
        } else {
            via via1 $xr [expr {$y_sw - 1.0}] v
            lappend drain_x $xr
        }
    }
    rect m2 [expr {[lindex $drain_x 0] - 0.2}] [expr {$y_sw - 1.75}] [expr {[lindex $drain_x end] + 0.2}] [expr {$y_sw - 0.25}]
    set switch_drain_x($k) [lindex $drain_x [expr {[llength $drain_x] / 2}]]

    # gate contacts alternate top and bottom, so both bars close round the right end
    set top_y [expr {$y_sw + $switch_hw + 0.16}]
    set bot_y [expr {$y_sw - $switch_hw - 0.16}]
    if {$nf == 1} {
        rect m1 [expr {$cx - 0.145}] $top_y [expr {$cx + 0.145}] [expr {$top_y + 0.29}]
        rect m1 [expr {$cx - 0.145}] [expr {$bot_y - 0.29}] [expr {$cx + 0.145}] $bot_y
    } else {
        set xl [expr {$cx - $width / 2.0 + 0.2}]
        set xr [expr {$cx + $width / 2.0}]
        rect m1 $xl $top_y [expr {$xr + 0.55}] [expr {$top_y + 0.29}]
        rect m1 $xl [expr {$bot_y - 0.29}] [expr {$xr + 0.55}] $bot_y
        rect m1 [expr {$xr + 0.25}] [expr {$bot_y - 0.29}] [expr {$xr + 0.55}] [expr {$top_y + 0.29}]
    }
    port_label [pin tail_switch$k 1] m1 $cx [expr {$top_y + 0.145}]
    set x [expr {$x + $width + $switch_gap}]
}

# TAIL MIRROR
# All mirror fingers share one diffusion and every source is vss. Each drain belongs to one
# device, and the owners are dealt out by distance from the axis so that every device is
# centred on it; the unit 0 drain is the middle one.
set mirror_l [value tail_fixed l]
set mirror_w [expr {double([value tail_fixed w]) / [value tail_fixed nf]}]
set owners {fixed unit0 unit1 unit2 unit3 unit4}
set mirror_nf 0
foreach owner $owners {
    if {abs(double([value tail_$owner w]) / [value tail_$owner nf] - $mirror_w) > 0.01} {
        error "tail_$owner has another finger width"
    }
    incr mirror_nf [value tail_$owner nf]
}
set pairs [expr {($mirror_nf / 2 - 1) / 2}]
set order {}
foreach owner $owners {set dealt($owner) 0}
for {set step 1} {$step <= $pairs} {incr step} {
    set best ""
    foreach owner [lsearch -all -inline -not $owners unit0] {
        set want [expr {[value tail_$owner nf] / 4.0 * $step / $pairs - $dealt($owner)}]
        if {$best eq "" || $want > $best_want} {
            set best $owner
            set best_want $want
        }
    }
    incr dealt($best)
    lappend order $best
}

set mirror_hw [expr {$mirror_w / 2.0}]
set y_mr [expr {$y_sw - $switch_hw - $mirror_hw - 1.58}]
device tail_mirror [value tail_fixed model] [list w $mirror_w l $mirror_l nf $mirror_nf guard 0]
place tail_mirror 0 $y_mr

set strap_nets {tail_fixed tail_unit4 tail_unit3 tail_unit2 tail_unit1 tail_unit0 vss}
set s 0
foreach net $strap_nets {
    set strap_y($net) [expr {$y_mr + 4.5 - 1.5 * $s}]
    incr s
}
set mirror_edge [expr {$mirror_nf / 2 * $pitch_long}]
set ring_x [expr {$mirror_edge + 1.3}]
foreach net $strap_nets {
    set c $strap_y($net)
    set reach [expr {$net eq "vss" ? $ring_x : $mirror_edge}]
    rect m2 [expr {-$reach - 0.2}] [expr {$c - 0.5}] [expr {$reach + 0.2}] [expr {$c + 0.5}]
}
via via1 [expr {-$ring_x}] $strap_y(vss) v
via via1 $ring_x $strap_y(vss) v
for {set i 0} {$i <= $mirror_nf} {incr i} {
    set net vss
    if {$i % 2} {
        set step [expr {abs(($i - 1) / 2 - $pairs)}]
        set net tail_[expr {$step == 0 ? "unit0" : [lindex $order [expr {$step - 1}]]}]
    }
    via via1 [expr {($i - $mirror_nf / 2) * $pitch_long}] $strap_y($net) v
}

# gate bars above and below, joined at the left end
set gate_top [expr {$y_mr + $mirror_hw + 0.16}]
set gate_bot [expr {$y_mr - $mirror_hw - 0.16}]
set gate_x [expr {$mirror_edge - $pitch_long / 2.0 + 0.23}]
set gate_left [expr {-$mirror_edge - 0.85}]
rect m1 $gate_left $gate_top $gate_x [expr {$gate_top + 0.365}]
rect m1 $gate_left [expr {$gate_bot - 0.365}] $gate_x $gate_bot
rect m1 $gate_left [expr {$gate_bot - 0.365}] [expr {$gate_left + 0.3}] [expr {$gate_top + 0.365}]
port_label [pin tail_fixed 1] m1 0 [expr {$gate_top + 0.18}]

# tail and unit drains between the rows on metal3
foreach sx [list [expr {-$tail_x}] $tail_x] {
    rect m3 [expr {$sx - 0.2}] [expr {$strap_y(tail_fixed) - 0.3}] [expr {$sx + 0.2}] -0.1
    via via2 $sx -0.4 v
    via via2 $sx [expr {$y_sw + 1.0}] v
    via via2 $sx $strap_y(tail_fixed) v
}
foreach k [array names switch_drain_x] {
    set x $switch_drain_x($k)
    set c $strap_y(tail_unit$k)
    rect m3 [expr {$x - 0.2}] [expr {$c - 0.3}] [expr {$x + 0.2}] [expr {$y_sw - 0.7}]
    via via2 $x [expr {$y_sw - 1.0}] v
    via via2 $x $c v
}

set dac_ring_bot [expr {$gate_bot - 1.065}]
ptap_ring [expr {-$ring_x}] $dac_ring_bot $ring_x [expr {-$pair_ring_y}] {w e}
port_label vss m2 0 $strap_y(vss)

# TANK TILES
# A tile holds one bit for both halves: the varactor rows sit under their coupling MIMs,
# whose bottom plate is the bank node, and the bias resistor stands outboard. The n half
# mirrors the p half about the axis, so both tank nodes see the same wiring. Positions are
# worked out for x > 0 and mirrored.
array set lane_x {vctrl 0.0 drive0 -1.0 drive1 1.0 drive2 -2.0 drive3 2.0}
array set bias_x {bias_bank 47.8 bias_low 48.8 bias_high 49.8}
set mim_x 20.75      ;# centre of the MIM column, under the spine
set array_in 3.0     ;# well edge next to the lanes
set res_in 40.0
set res_pitch 0.83
set row_pitch 3.18
set tile_gap 2.0

# tile and fingers per varactor row
set tiles {analog_low 12 analog_high 12 bank0 11 bank1 11 bank2 11 bank3 11}

set y [expr {$dac_ring_bot - $tile_gap}]
set tile_gaps [list [expr {$y + $tile_gap / 2.0}]]
foreach {tile per_row} $tiles {
    set var ${tile}_vp
    set cap ${tile}_cp
    set res ${tile}_rp
    set fingers [value $var m]
    regsub {.*_} [value $var model] {} kind
    set var_l [value $var l]
    set finger_x [expr {$var_l + 1.33}]   ;# well width of one generator finger
    set pitch [expr {$finger_x + 1.27}]
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    set mim_w [value $cap w]
    set mim_count [value $cap m]
    set mim_rows [expr {$mim_count > 2 ? 2 : 1}]
    set half [expr {$mim_w / 2.0}]
    set well [pin $var 1]
    set lane $well
    set bias [pin $res 1]
    set res_l [value $res l]

    # height, and resistor segments short enough to stand in it
    set mim_h [expr {$mim_rows * ($mim_w + 0.4) + ($mim_rows - 1) * 0.6}]
    set h [expr {max(($rows - 1) * $row_pitch + 3.0, $mim_h)}]
    set segments [expr {int(ceil($res_l / ($h - 4.4)))}]
    set seg_l [expr {round(100.0 * $res_l / $segments) / 100.0}]
    set h [expr {max($h, $seg_l + 4.4)}]
    set yc [g [expr {$y - $h / 2.0}]]
    set y [expr {$y - $h - $tile_gap}]
    lappend tile_gaps [expr {$y + $tile_gap / 2.0}]

    # MIMs, with the bottom plate's contact strip facing out
    set mim [device mim_[string map {. p} $mim_w] [value $cap model] [list w $mim_w l [value $cap l]]]
    set mims {}
    if {$mim_count == 1} {
        lappend mims [list $mim_x $yc out]
    } else {
        set dy [expr {$mim_rows == 2 ? ($mim_w + 1.0) / 2.0 : 0.0}]
        foreach ym [lsort -unique [list [expr {$yc + $dy}] [expr {$yc - $dy}]]] {
            lappend mims [list [expr {$mim_x + $half + 1.15}] $ym out]
            lappend mims [list [expr {$mim_x - $half - 1.15}] $ym in]
        }
    }
    foreach side {1 -1} {
        foreach m $mims {
            lassign $m mx my face
            place $mim [expr {$side * $mx}] $my [expr {($face eq "out") == ($side == 1) ? "" : "h"}]
        }
    }
    set plate_y1 [expr {[tcl::mathfunc::min {*}[lmap m $mims {lindex $m 1}]] - $half - 0.2}]
    set plate_y2 [expr {[tcl::mathfunc::max {*}[lmap m $mims {lindex $m 1}]] + $half + 0.2}]
    set via_x [expr {[tcl::mathfunc::max {*}[lmap m $mims {lindex $m 0}]] + $half + 0.14}]
    set mim_bottom [expr {$yc - $mim_h / 2.0}]

    # The KLayout deck wants bottom plates 1.2 um apart, so the plates of one bit are filled
    # into a single sheet.
    if {$mim_count > 1} {
        set sheet_x1 [expr {$mim_x - 2 * $half - 2.08}]
        set sheet_x2 [expr {$mim_x + 2 * $half + 2.08}]
        foreach side {1 -1} {
            rect m3 [expr {$side * $sheet_x1}] $plate_y1 [expr {$side * $sheet_x2}] $plate_y2
        }
    }

    # varactor rows, wells joined across the axis by the row bars
    set row_ys {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_ys [expr {$yc + ($rows - 1) * $row_pitch / 2.0 - $r * $row_pitch}]
    }
    set x_first [expr {$array_in + $finger_x / 2.0}]
    set x_last [expr {$x_first + ($per_row - 1) * $pitch}]
    set left $fingers
    foreach yr $row_ys {
        set nf [expr {min($per_row, $left)}]
        set left [expr {$left - $nf}]
        set cell [device var_${kind}_$nf [value $var model] [list w [value $var w] l $var_l nf $nf guard 0]]
        set cx [expr {$x_first + ($nf - 1) * $pitch / 2.0}]
        place $cell $cx $yr
        place $cell [expr {-$cx}] $yr
        set xo [expr {$x_first + ($nf - 1) * $pitch + 0.6}]
        rect m1 [expr {-$xo}] [expr {$yr - 0.44}] $xo [expr {$yr + 0.44}]
        via_stack $lane_x($lane) $yr m1 m3
        for {set k 0} {$k < $nf} {incr k} {
            set xf [expr {$x_first + $k * $pitch}]
            foreach sx [list $xf [expr {-$xf}]] {
                rect m1 [expr {$sx - 0.155}] [expr {$yr + 0.66}] [expr {$sx + 0.155}] [expr {$yr + 1.16}]
                rect m1 [expr {$sx - 0.155}] [expr {$yr - 1.16}] [expr {$sx + 0.155}] [expr {$yr - 0.66}]
                via via1 $sx [expr {$yr + 0.99}] v
                via via1 $sx [expr {$yr - 0.99}] v
            }
        }
    }
    if {![info exists lane_top($lane)]} {
        set lane_top($lane) [expr {[lindex $row_ys 0] + 0.5}]
    }

    # One n-well under the whole bit: both halves share the well net, and the generator's
    # own wells stop 0.015 um short of the gate poly ends where varac.5 asks for 0.15 um.
    set well_x [expr {$x_last + $finger_x / 2.0 + 0.2}]
    rect nwell [expr {-$well_x}] [expr {[lindex $row_ys end] - 1.15}] $well_x [expr {[lindex $row_ys 0] + 1.15}]

    # Bank strips between the rows. Metal3 outside the plate would come within 1.34 um of
    # the MIM (capm.11), so the strips join on metal2 and drop to the plate only under it.
    set strips [list [list [expr {[lindex $row_ys 0] + 0.78}] [expr {[lindex $row_ys 0] + 1.5}]]]
    for {set r 0} {$r < $rows - 1} {incr r} {
        lappend strips [list [expr {[lindex $row_ys [expr {$r + 1}]] + 0.78}] [expr {[lindex $row_ys $r] - 0.78}]]
    }
    lappend strips [list [expr {[lindex $row_ys end] - 1.5}] [expr {[lindex $row_ys end] - 0.78}]]
    set strip_in [expr {$x_first - 0.3}]
    set strip_out [expr {max($via_x, $x_last) + 0.3}]
    set bar_y1 [lindex $strips end 0]
    set bar_y2 [lindex $strips 0 1]
    foreach side {1 -1} {
        foreach strip $strips {
            lassign $strip s1 s2
            set c [expr {($s1 + $s2) / 2.0}]
            rect m2 [expr {$side * $strip_in}] $s1 [expr {$side * $strip_out}] $s2
            if {$c > $plate_y1 + 0.5 && $c < $plate_y2 - 0.5} {
                via via2 [expr {$side * $via_x}] $c
            }
        }
        rect m2 [expr {$side * ($via_x - 0.3)}] $bar_y1 [expr {$side * ($via_x + 0.3)}] $bar_y2
    }

    # bias resistor in series segments, folded into one column
    set rcell [device res_$tile sky130_fd_pr__res_high_po_0p35 [list w [value $res w] l $seg_l nx $segments guard 0]]
    set res_cx [expr {$res_in + ($segments - 1) * $res_pitch / 2.0}]
    set end_via [expr {$seg_l / 2.0 + 1.0}]   ;# via on a terminal, from the centre
    set end_bar [expr {$seg_l / 2.0 + 2.0}]   ;# far edge of a terminal
    foreach side {1 -1} {
        place $rcell [expr {$side * $res_cx}] $yc
        set xs {}
        for {set s 0} {$s < $segments} {incr s} {
            lappend xs [expr {$side * ($res_in + $s * $res_pitch)}]
        }
        for {set s 0} {$s < $segments - 1} {incr s} {
            set xa [expr {[lindex $xs $s] - 0.125 * $side}]
            set xb [expr {[lindex $xs [expr {$s + 1}]] + 0.125 * $side}]
            set ye [expr {$s % 2 ? $yc + $end_bar : $yc - $end_bar}]
            rect m1 $xa $ye $xb [expr {$ye - 0.35 * ($s % 2 ? 1 : -1)}]
        }

        # bank end onto the top strip, bias end out to its lane
        set x0 [lindex $xs 0]
        set yt [expr {$yc + $end_via}]
        lassign [lindex $strips 0] s1 s2
        via via1 $x0 $yt v
        rect m2 [expr {$x0 - 0.2}] [expr {min($yt, $s1)}] [expr {$x0 + 0.2}] [expr {max($yt, $s2)}]
        rect m2 $x0 $s1 [expr {$side * $via_x}] $s2
        set xe [lindex $xs end]
        set ye [expr {$segments % 2 ? $yc - $end_via : $yc + $end_via}]
        set bx [expr {$side * $bias_x($bias)}]
        via via1 $xe $ye v
        rect m2 $xe [expr {$ye - 0.2}] $bx [expr {$ye + 0.2}]
        via via2 $bx $ye v
        if {![info exists bias_top($bias)]} {set bias_top($bias) [expr {$ye + 0.3}]}
    }
}
set y_bottom [expr {$y - 1.0}]

# TANK SPINES
# Metal4 merges with the MIM top plates. Those are full of MIM contacts, which a via4 would
# split, so the metal5 above drops in only between the tiles.
foreach {net sign} {p -1 n 1} {
    set x1 [expr {$sign * $spine_x1}]
    set x2 [expr {$sign * $spine_x2}]
    rect m4 $x1 [lindex $bar($net) 1] $x2 [expr {$mim_bottom + 0.5}]
    rect m5 $x1 $y_top $x2 [expr {$mim_bottom + 0.5}]
    foreach gap [lrange $tile_gaps 0 end-1] {
        via4_fill [expr {min($x1, $x2)}] [expr {$gap - 0.8}] [expr {max($x1, $x2)}] [expr {$gap + 0.8}]
    }
    port_label vco_$net m5 [expr {($x1 + $x2) / 2.0}] [expr {$y_top - 0.8}]
}

# CONTROL LANES
foreach net [array names lane_top] {
    set x $lane_x($net)
    rect m3 [expr {$x - 0.2}] $y_bottom [expr {$x + 0.2}] $lane_top($net)
    port_label $net m3 $x [expr {$y_bottom + 0.3}]
}
set k 0
foreach net {bias_bank bias_low bias_high} {
    set x $bias_x($net)
    set yb [expr {$y_bottom + 0.3 + $k * 0.8}]
    foreach sx [list $x [expr {-$x}]] {
        rect m3 [expr {$sx - 0.2}] [expr {$yb - 0.3}] [expr {$sx + 0.2}] $bias_top($net)
        via via2 $sx $yb v
    }
    rect m2 [expr {-$x}] [expr {$yb - 0.2}] $x [expr {$yb + 0.2}]
    port_label $net m3 [expr {-$x}] [expr {$yb + 0.45}]
    incr k
}

# OUTPUT
select top cell
gds write $out_dir/vco_core.gds
quit -noprompt
