# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_array.tcl

set out build/layout
file mkdir $out
cd $out

# a stale .mag would be loaded under the fresh generator output, and a stale gds would hide a failed run
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
drc off

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

proc device {cell gencell params} {
    set p [dict merge [sky130::${gencell}_defaults] $params]
    catch {set p [sky130::${gencell}_check $p]}
    load $cell -silent
    box values 0 0 0 0
    sky130::${gencell}_draw $p
    property gencell $gencell
    property parameters $p
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent $x $y
}

proc cuts {layer x1 y1 x2 y2} {
    lassign [dict get $::cut_grid $layer] border size pitch
    set across [expr {int((abs($x2 - $x1) - 2 * $border + $pitch - $size) / $pitch + 1e-9)}]
    set along [expr {int((abs($y2 - $y1) - 2 * $border + $pitch - $size) / $pitch + 1e-9)}]
    return [expr {$across * $along}]
}

proc parallel {args} {
    set conductance 0.0
    foreach ohm $args { set conductance [expr {$conductance + 1.0 / $ohm}] }
    return [expr {1.0 / $conductance}]
}

proc port_label {name layer x y index} {
    rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    label $name c $layer
    port make $index
}

# device cells
device pa_cs sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 40}
# metal 1 covers only the strap end of each cg stripe, so neighbouring stripes face each other on
# local interconnect alone. Full stripes put 59 fF across every cg device. The generator's drain
# stripes are the ones strapped to mid.
device pa_cg sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 0.5 nf 128 viadrn -40 viasrc +40}
device pa_rbleed sky130_fd_pr__res_high_po_0p69 {w 0.69 l 41.35}
device pa_rfb sky130_fd_pr__res_high_po_1p41 {w 1.41 l 11.81}
device pa_rsnub sky130_fd_pr__res_high_po_5p73 {w 5.73 l 1}
device pa_cfb sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
device pa_ctrap sky130_fd_pr__cap_mim_m3_1 {w 23.45 l 23.45}
device pa_csnub sky130_fd_pr__cap_mim_m3_1 {w 25 l 25}
units microns

# floorplan, um
# source and drain stripe pitch of the generator's fingers, stripe 0 at the left end
set cs_pitch 0.48
set cs_first -9.6
set cg_pitch 0.79
set cg_first -50.56
set cell_pitch 250.0
set first_cell 130.0
set row 60.0
set cs_y 88.0
set trap_dx 72.5
set rail_y1 14.0
set rail_y2 39.0
set rail_x1 1.0
set ring_x1 5.0
set ring_x2 1014.0
set ring_y1 8.0
set ring_y2 200.0
set in_y1 112.0
set in_y2 118.0
set out_y1 74.5
set out_y2 81.5
# the vss rail keeps 9 um from the input rail, past Magic's 8 um coupling halo
set vss_y1 127.0
set vss_y2 197.0

# typical sheet resistance in ohm/sq and cut resistance in ohm
set sheet [dict create met1 0.125 met2 0.125 met3 0.047 met4 0.047 met5 0.0285]
set cut_ohm [dict create mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38]
# border, size and pitch of Magic's cut arrays
set cut_grid [dict create mcon {0 0.17 0.36} via1 {0.055 0.15 0.32} via2 {0.04 0.2 0.4} via3 {0.06 0.2 0.4} via4 {0.19 0.8 1.6}]

# narrow cg source and drain straps, held apart and on different metals to cut the drain to source
# wiring capacitance
set strap_in 0.9
set strap_out 2.3
set cg_source_top 3.8
set cg_gate_width 2.0

# cs fingers: a via column on every stripe, and met2 fingers to straps clear of the other net's
# finger ends by the wide-metal spacing
set cs_via 0.9
set cs_strap 1.45
set cs_half 9.9

# unit cell, centred on x = 0
load pa_unit -silent

place pa_cg 0 $row
place pa_cs 0 $cs_y
place pa_ctrap [expr {-$trap_dx}] $row
place pa_ctrap $trap_dx $row
place pa_rbleed -75 105
place pa_rfb 78 91
place pa_cfb 100 100
place pa_rsnub 93 $row
place pa_csnub 113 $row

# cg device: source (mid) above on met2, drain (out) below on met3
for {set k 0} {$k <= 128} {incr k} {
    set x [expr {$cg_first + $k * $cg_pitch}]
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.13}] [expr {$row + $strap_in}] [expr {$x + 0.13}] [expr {$row + $strap_out}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {$row - $strap_out}] [expr {$x + 0.13}] [expr {$row - $strap_in}]
        rect via2 [expr {$x - 0.14}] [expr {$row - $strap_out}] [expr {$x + 0.14}] [expr {$row - $strap_in}]
    }
}
# the source strap widens away from the drain strap only, and stays under 3 um so that the
# via pads beside it keep the narrow-metal spacing
rect m2 -50.7 [expr {$row + $strap_in}] 50.7 [expr {$row + $cg_source_top}]
rect m3 -50.7 [expr {$row - $strap_out}] 50.7 [expr {$row - $strap_in}]

# cg gates to the rail
# the generator's 0.23 um gate strap stays on the source side, and a wide one runs on the drain side
rect m1 -53.0 [expr {$row + 2.66}] 53.0 [expr {$row + 2.89}]
rect m1 -53.0 [expr {$row - 2.66 - $cg_gate_width}] 53.0 [expr {$row - 2.66}]
foreach side {-1 1} {
    rect m1 [expr {$side * 52.5}] 33.5 [expr {$side * 56.5}] [expr {$row + 2.89}]
    rect m2 [expr {$side * 52.5}] 33.5 [expr {$side * 56.5}] [expr {$row - 2.8}]
    rect via1 [expr {$side * 52.5}] [expr {$row - 4.4}] [expr {$side * 56.5}] [expr {$row - 2.8}]
    stack {via1 via2 via3 via4} [expr {$side * 52.5}] 33.5 [expr {$side * 56.5}] 37.5
}

# cs device: source (vss) fingers up, drain (mid) fingers down
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {$cs_first + $k * $cs_pitch}]
    rect via1 [expr {$x - 0.13}] [expr {$cs_y - $cs_via}] [expr {$x + 0.13}] [expr {$cs_y + $cs_via}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.16}] [expr {$cs_y - $cs_via}] [expr {$x + 0.16}] [expr {$cs_y + $cs_strap}]
    } else {
        rect m2 [expr {$x - 0.16}] [expr {$cs_y - $cs_strap}] [expr {$x + 0.16}] [expr {$cs_y + $cs_via}]
    }
}

# cs gates up to the input rail
rect m1 -11.5 [expr {$cs_y + 1.16}] 11.5 [expr {$cs_y + 1.39}]
rect m1 -11.5 [expr {$cs_y - 1.39}] 11.5 [expr {$cs_y - 1.16}]
rect m1 11.0 [expr {$cs_y - 1.39}] 11.5 [expr {$cs_y + 1.39}]
rect m1 -13.5 [expr {$cs_y - 1.39}] -11.0 [expr {$cs_y + 1.39}]
rect via1 -13.5 [expr {$cs_y - 1.0}] -11.5 [expr {$cs_y + 1.0}]
rect m2 -13.5 [expr {$cs_y - 1.0}] -11.5 $in_y2
stack {via2 via3 via4} -13.5 [expr {$in_y1 + 1}] -11.5 [expr {$in_y2 - 1}]

# mid: cs drain, cg source and bleed, one block as wide as the cs device but narrower under the
# output rail
rect m2 [expr {-$cs_half}] [expr {$row + $strap_in}] $cs_half [expr {$out_y1 - 2}]
rect m2 -4.0 [expr {$out_y1 - 2}] 4.0 [expr {$out_y2 + 2}]
rect m2 [expr {-$cs_half}] [expr {$out_y2 + 2}] $cs_half [expr {$cs_y - $cs_strap}]
rect via1 -75.2 82.5 -74.8 84.2
rect m2 -75.3 82.5 -4.0 84.2

# vss: cs source and bleed up to the rail, and on to the top of the ring
# met3 doubles the riser except under the input rail, where it would face IN
set riser_y1 [expr {$cs_y + $cs_strap + 0.6}]
set riser_m3 [list $riser_y1 [expr {$in_y1 - 2}] [expr {$in_y2 + 2}] $vss_y1]
rect m2 [expr {-$cs_half}] [expr {$cs_y + $cs_strap}] $cs_half [expr {$vss_y1 + 14}]
foreach {y1 y2} $riser_m3 { rect m3 [expr {-$cs_half}] $y1 $cs_half $y2 }
foreach y [list [lindex $riser_m3 0] [expr {[lindex $riser_m3 1] - 4}] [lindex $riser_m3 2]] {
    rect via2 [expr {-$cs_half}] $y $cs_half [expr {$y + 4}]
}
stack {via2 via3 via4} [expr {-$cs_half}] [expr {$vss_y1 + 1}] $cs_half [expr {$vss_y1 + 13}]
rect m2 -5.0 [expr {$vss_y1 + 14}] 5.0 $ring_y2
rect via1 -5.0 [expr {$ring_y2 - 1.8}] 5.0 [expr {$ring_y2 - 0.2}]
rect via1 -75.2 125.8 -74.8 127.5
rect m2 -76.0 125.8 -74.0 $ring_y2
rect via1 -76.0 [expr {$ring_y2 - 1.8}] -74.0 [expr {$ring_y2 - 0.2}]
stack {via2 via3 via4} -76.0 [expr {$vss_y1 + 1}] -74.0 [expr {$vss_y2 - 1}]

# cg drain up to the output rail
# the pickups at 24 and 44 um keep every strap segment under about a quarter of the cell current
foreach x {-44 -24 24 44} {
    rect m3 [expr {$x - 2}] [expr {$row - $strap_out}] [expr {$x + 2}] $out_y2
    stack {via3 via4} [expr {$x - 1.8}] [expr {$out_y1 + 1}] [expr {$x + 1.8}] [expr {$out_y2 - 1}]
}

# rc feedback
stack {via1 via2} 77.5 83.3 78.5 84.9
rect m3 77.0 $out_y1 79.0 85.1
stack {via3 via4} 77.0 [expr {$out_y1 + 1}] 79.0 [expr {$out_y2 - 1}]
stack {via1 via2 via3} 77.5 97.1 78.5 98.7
rect m4 77.5 97.0 96.0 98.7
rect m3 99.0 104.0 102.0 $in_y2
stack {via3 via4} 99.0 [expr {$in_y1 + 1}] 102.0 [expr {$in_y2 - 1}]

# trap capacitors: top plates to the cg rail, bottom plates to the trap port
foreach side {-1 1} {
    set x [expr {$side * $trap_dx}]
    rect m4 [expr {$x - 2}] 34.0 [expr {$x + 8}] [expr {$row - 11.0}]
    rect via4 [expr {$x - 1.5}] 34.5 [expr {$x + 7.5}] 38.5
    rect m3 [expr {$x - 12.6}] 0.5 [expr {$x - 6.6}] [expr {$row - 10.0}]
}
rect m3 [expr {-$trap_dx - 12.6}] 0.5 [expr {$trap_dx - 6.6}] 6.5

# snubber
rect m1 91.5 33.5 94.5 [expr {$row - 0.7}]
stack {via1 via2 via3 via4} 91.5 33.5 94.5 37.5
stack {via1 via2 via3} 91.5 [expr {$row + 0.7}] 94.5 [expr {$row + 2.3}]
rect m4 91.5 [expr {$row + 0.7}] 101.5 [expr {$row + 2.3}]
rect m3 116.0 [expr {$ring_y1 + 0.2}] 124.0 [expr {$row - 12.0}]
stack {via2 via1} 116.0 [expr {$ring_y1 + 0.2}] 124.0 [expr {$ring_y1 + 1.8}]

# half: four cells, rails and guard ring
load pa_half -silent
for {set i 0} {$i < 4} {incr i} {
    place pa_unit [expr {$first_cell + $i * $cell_pitch}] 0
}
set last [expr {$first_cell + 3 * $cell_pitch}]
rect m5 $rail_x1 $rail_y1 [expr {$last + 96}] $rail_y2
# the output rail runs between the cg and cs rows and the input rail above the cs row,
# so no input route crosses or runs beside an output route
rect m5 10 $in_y1 [expr {$last + 106}] $in_y2
rect m5 10 $out_y1 [expr {$last + 83}] $out_y2
# vss rail on met3, met4 and met5, tied at every cell and between cells
foreach layer {m3 m4 m5} { rect $layer $ring_x1 $vss_y1 $ring_x2 $vss_y2 }
for {set i 0} {$i <= 4} {incr i} {
    set x [expr {$first_cell + ($i - 0.5) * $cell_pitch}]
    if {$i == 0} { set x [expr {$ring_x1 + 6}] }
    stack {via3 via4} [expr {$x - 4}] [expr {$vss_y1 + 1}] [expr {$x + 4}] [expr {$vss_y2 - 1}]
}
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 2}] \
        $ring_x1 [expr {$ring_y2 - 2}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 2}] $ring_y2 \
        [expr {$ring_x2 - 2}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list [expr {$ring_x1 + 0.5}] [expr {$ring_y1 + 0.5}] [expr {$ring_x2 - 0.5}] [expr {$ring_y1 + 1.5}] \
        [expr {$ring_x1 + 0.5}] [expr {$ring_y2 - 1.5}] [expr {$ring_x2 - 0.5}] [expr {$ring_y2 - 0.5}] \
        [expr {$ring_x1 + 0.5}] [expr {$ring_y1 + 0.5}] [expr {$ring_x1 + 1.5}] [expr {$ring_y2 - 0.5}] \
        [expr {$ring_x2 - 1.5}] [expr {$ring_y1 + 0.5}] [expr {$ring_x2 - 0.5}] [expr {$ring_y2 - 0.5}]] {
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# top: p half mirrored to the left of the centre line
load pa_array -silent
place pa_half 0 0 h
place pa_half 0 0
rect m1 [expr {-$ring_x1 - 1}] [expr {$ring_y2 - 2}] [expr {$ring_x1 + 1}] $ring_y2
foreach layer {m3 m4 m5} { rect $layer [expr {-$ring_x1 - 1}] $vss_y1 [expr {$ring_x1 + 1}] $vss_y2 }

# ports
set index 1
foreach {name layer x y} [list INP m5 -12 [expr {($in_y1 + $in_y2) / 2}] \
        INN m5 12 [expr {($in_y1 + $in_y2) / 2}] \
        OUTP m5 -12 [expr {($out_y1 + $out_y2) / 2}] \
        OUTN m5 12 [expr {($out_y1 + $out_y2) / 2}] \
        CGP m5 [expr {-$rail_x1 - 1}] [expr {($rail_y1 + $rail_y2) / 2}] \
        CGN m5 [expr {$rail_x1 + 1}] [expr {($rail_y1 + $rail_y2) / 2}]] {
    port_label $name $layer $x $y $index
    incr index
}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$first_cell + ($i % 4) * $cell_pitch}]
    if {$i < 4} { set x [expr {-$x}] }
    port_label TRAP$i m3 $x 3.5 $index
    incr index
}
port_label VSS m5 0 [expr {($vss_y1 + $vss_y2) / 2}] $index

# inner nets under the schematic's names, so that benches can probe them
proc net_label {name layer x y} {
    rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    label $name c $layer
}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$first_cell + ($i % 4) * $cell_pitch}]
    set side [expr {$i < 4 ? -1 : 1}]
    net_label xcell${i}_mid m2 [expr {$side * $x}] 70.0
    net_label xcell${i}_fb m4 [expr {$side * ($x + 85.0)}] 97.85
    net_label xcell${i}_snub m4 [expr {$side * ($x + 96.5)}] [expr {$row + 1.5}]
}

# route figures
# every line also goes to pa_array_routes.txt, from which layout/core_routes.py tables the drops and
# the current density under the compression bench's cell currents
set routes [open pa_array_routes.txt w]
proc report {text} {
    puts $text
    puts $::routes $text
}
proc ohm {layers length width} {
    set sheets {}
    foreach layer $layers { lappend sheets [dict get $::sheet $layer] }
    return [expr {[parallel {*}$sheets] * $length / $width}]
}
proc cut_ohm {layer count} {
    return [expr {[dict get $::cut_ohm $layer] / $count}]
}

set rail_width [expr {$rail_y2 - $rail_y1}]
set rail_length [expr {$last + 54.5 - $rail_x1}]
set squares [expr {$rail_length / $rail_width}]
set m5_sheet [dict get $sheet met5]
foreach half {CGP CGN} {
    puts [format "%s rail: %.1f um from the VCG entry to the far gate, %.1f um wide, %.1f squares, %.2f ohm at %.4f ohm/sq (met5)" \
        $half $rail_length $rail_width $squares [expr {$squares * $m5_sheet}] $m5_sheet]
}
set drop [expr {$row - 11.925 - 3.5}]
puts [format "trap routes, every cell: %.1f um from the capacitor nearer the centre line, %.1f um from the other" \
    [expr {$drop + $trap_dx + 9.6}] [expr {$drop + $trap_dx - 9.6}]]
puts [format "trap port pitch: %.1f um" $cell_pitch]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$first_cell + ($i % 4) * $cell_pitch}]
    report [format "port TRAP%d %.1f 3.5" $i [expr {$i < 4 ? -$x : $x}]]
}

# cg gate: the two straps fed from both ends, then the risers
set gate_length 106.0
set gate_strap [parallel [ohm met1 $gate_length 0.23] [ohm met1 $gate_length $cg_gate_width]]
set riser_length [expr {$row - 2.66 - $cg_gate_width / 2 - 35.5}]
set gate_riser [expr {[ohm {met1 met2} $riser_length 4.0] + [cut_ohm via1 [cuts via1 0 0 4 1.6]] \
    + [cut_ohm via1 [cuts via1 0 0 4 4]] + [cut_ohm via2 [cuts via2 0 0 4 4]] \
    + [cut_ohm via3 [cuts via3 0 0 4 4]] + [cut_ohm via4 [cuts via4 0 0 4 4]]}]
set gate_cell [expr {$gate_strap / 12 + $gate_riser / 2}]
report [format "gate cg %.3f %.3f" $gate_cell [expr {$gate_cell / 4}]]
puts [format "cg gates: %.2f ohm a cell from its gates to the rail (%.1f ohm of straps seen as a line fed at both ends, and two risers), %.2f ohm a half" \
    $gate_cell $gate_strap [expr {$gate_cell / 4}]]

# cs device, per stripe: each of 20 stripe widths carries 1/20 of the cell current
set cs_mcon [cuts mcon 0 0 0.17 1.88]
set cs_via1 [cuts via1 0 0 0.26 [expr {2 * $cs_via}]]
set riser_stack [list via2 [cuts via2 0 0 [expr {2 * $cs_half}] 12] via3 [cuts via3 0 0 [expr {2 * $cs_half}] 12] \
    via4 [cuts via4 0 0 [expr {2 * $cs_half}] 12]]
report [format "vias cs_stripe mcon %d %.4f" $cs_mcon [expr {1 / 20.0}]]
report [format "vias cs_stripe via1 %d %.4f" $cs_via1 [expr {1 / 20.0}]]
report [format "strap cs_finger met2 0.32 %.4f" [expr {1 / 20.0}]]
report [format "strap cs_source_riser met2 %.2f 1" [expr {2 * $cs_half}]]
report [format "vias cs_source_riser via2 %d 1" [cuts via2 0 0 [expr {2 * $cs_half}] 4]]
foreach {layer count} $riser_stack { report [format "vias vss_stack %s %d 1" $layer $count] }
report "strap cs_drain_block met2 8.00 1"

# cg device: source stripes feed the strap on either side of the mid block, drain stripes the pickups
set outside 0.0
for {set k 0} {$k <= 128} {incr k 2} {
    set x [expr {$cg_first + $k * $cg_pitch}]
    if {$x < -$cs_half} { set outside [expr {$outside + (($k == 0) ? 0.5 : 1.0)}] }
}
set pickups {-44 -24 24 44}
set pickup_share {0 0 0 0}
set strap_share 0.0
for {set k 1} {$k < 128} {incr k 2} {
    set x [expr {$cg_first + $k * $cg_pitch}]
    if {$x <= -44} {
        lset pickup_share 0 [expr {[lindex $pickup_share 0] + 1 / 64.0}]
    } elseif {$x >= 44} {
        lset pickup_share 3 [expr {[lindex $pickup_share 3] + 1 / 64.0}]
    } else {
        for {set j 0} {$j < 3} {incr j} {
            set a [lindex $pickups $j]
            set b [lindex $pickups [expr {$j + 1}]]
            if {$x > $a && $x < $b} {
                lset pickup_share $j [expr {[lindex $pickup_share $j] + ($b - $x) / ($b - $a) / 64.0}]
                lset pickup_share [expr {$j + 1}] [expr {[lindex $pickup_share [expr {$j + 1}]] + ($x - $a) / ($b - $a) / 64.0}]
            }
        }
    }
}
# the strap's heaviest segment: the current from between two pickups into the nearer one
for {set j 0} {$j < 3} {incr j} {
    set a [lindex $pickups $j]
    set b [lindex $pickups [expr {$j + 1}]]
    set toward_a 0.0
    for {set k 1} {$k < 128} {incr k 2} {
        set x [expr {$cg_first + $k * $cg_pitch}]
        if {$x > $a && $x < $b} { set toward_a [expr {$toward_a + ($b - $x) / ($b - $a) / 64.0}] }
    }
    set strap_share [expr {max($strap_share, $toward_a)}]
}
set pickup_max [tcl::mathfunc::max {*}$pickup_share]
set cg_mcon [cuts mcon 0 0 0.17 1.95]
set cg_via1 [cuts via1 0 0 0.26 [expr {$strap_out - $strap_in}]]
set cg_via2 [cuts via2 0 0 0.28 [expr {$strap_out - $strap_in}]]
set pickup_via3 [cuts via3 0 0 3.6 [expr {$out_y2 - $out_y1 - 2}]]
set pickup_via4 [cuts via4 0 0 3.6 [expr {$out_y2 - $out_y1 - 2}]]
report [format "strap cg_source_strap met2 %.2f %.4f" [expr {$cg_source_top - $strap_in}] [expr {$outside / 64.0}]]
report [format "vias cg_stripe mcon %d %.4f" $cg_mcon [expr {1 / 64.0}]]
report [format "vias cg_source_stripe via1 %d %.4f" $cg_via1 [expr {1 / 64.0}]]
report [format "vias cg_drain_stripe via1 %d %.4f" $cg_via1 [expr {1 / 64.0}]]
report [format "vias cg_drain_stripe via2 %d %.4f" $cg_via2 [expr {1 / 64.0}]]
report [format "strap cg_drain_strap met3 %.2f %.4f" [expr {$strap_out - $strap_in}] $strap_share]
report [format "strap cg_drain_pickup met3 4.00 %.4f" $pickup_max]
report [format "vias cg_drain_pickup via3 %d %.4f" $pickup_via3 $pickup_max]
report [format "vias cg_drain_pickup via4 %d %.4f" $pickup_via4 $pickup_max]

# rails: met5 alone is counted for density, since the lower metals stop at the mid blocks
set vss_width [expr {$vss_y2 - $vss_y1}]
set out_width [expr {$out_y2 - $out_y1}]
report [format "strap vss_rail met5 %.2f 4" $vss_width]
report [format "strap out_rail met5 %.2f 4" $out_width]

# dc paths, from the local interconnect of the stripes
set vss_own [expr {[cut_ohm mcon [expr {20 * $cs_mcon}]] + [cut_ohm via1 [expr {20 * $cs_via1}]] \
    + [ohm met2 [expr {2 * $cs_via / 3 + $cs_strap - $cs_via}] 0.32] / 20 \
    + [ohm met2 [expr {$riser_y1 + 1 - $cs_y - $cs_strap}] [expr {2 * $cs_half}]] \
    + 3 * [cut_ohm via2 [cuts via2 0 0 [expr {2 * $cs_half}] 4]] \
    + [ohm {met2 met3} [expr {$vss_y1 + 7 - $riser_y1 - 1 - ($in_y2 - $in_y1 + 4)}] [expr {2 * $cs_half}]] \
    + [ohm met2 [expr {$in_y2 - $in_y1 + 4}] [expr {2 * $cs_half}]]}]
foreach {layer count} $riser_stack { set vss_own [expr {$vss_own + [cut_ohm $layer $count]}] }
set pickup_weight 0.0
foreach share $pickup_share { set pickup_weight [expr {$pickup_weight + $share * $share}] }
set pickup_length [expr {$out_y1 + 1 + ($out_y2 - $out_y1 - 2) / 2 - $row + $strap_in + ($strap_out - $strap_in) / 2}]
set out_own [expr {[cut_ohm mcon [expr {64 * $cg_mcon}]] + [cut_ohm via1 [expr {64 * $cg_via1}]] \
    + [cut_ohm via2 [expr {64 * $cg_via2}]] + [ohm met3 [expr {24.0 / 3}] [expr {$strap_out - $strap_in}]] * $strap_share \
    + ([ohm met3 $pickup_length 4.0] + [cut_ohm via3 $pickup_via3] + [cut_ohm via4 $pickup_via4]) * $pickup_weight}]
report [format "own vss %.4f" $vss_own]
report [format "own out %.4f" $out_own]

# rail segment j runs from cell j - 1 (or the port) to cell j, and carries cells j to 3 of its half
for {set j 0} {$j < 4} {incr j} {
    set x1 [expr {$j == 0 ? 0.0 : $first_cell + ($j - 1) * $cell_pitch}]
    set x2 [expr {$first_cell + $j * $cell_pitch}]
    set rail(vss,$j) [ohm {met3 met4 met5} [expr {$x2 - $x1}] $vss_width]
    # the output ports sit 12 um off the centre line
    set rail(out,$j) [ohm met5 [expr {$x2 - max($x1, 12.0)}] $out_width]
    report [format "rail vss %d %.4f" $j $rail(vss,$j)]
    report [format "rail out %d %.4f" $j $rail(out,$j)]
}

# each cell's resistance with every cell at the same current, and its drop at the ff_hot cell current
# (10.6 mA, the average cs drain current 3 dB past compression in the compression bench)
set cell_ma 10.6
foreach net {vss out} {
    set own [expr {$net eq "vss" ? $vss_own : $out_own}]
    for {set k 0} {$k < 4} {incr k} {
        set shared $own
        for {set j 0} {$j <= $k} {incr j} { set shared [expr {$shared + $rail($net,$j) * (4 - $j)}] }
        puts [format "%s path, cells %d and %d: %.3f ohm, %.1f mV at %.1f mA a cell" \
            [string toupper $net] $k [expr {4 + $k}] $shared [expr {$shared * $cell_ma}] $cell_ma]
    }
}
close $routes

# write
select top cell
writeall force pa_cs pa_cg pa_rbleed pa_rfb pa_rsnub pa_cfb pa_ctrap pa_csnub pa_unit pa_half pa_array
gds write pa_array.gds
quit -noprompt
