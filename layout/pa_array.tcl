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
set vss_y1 175.0
set vss_y2 195.0
set m5_sheet 0.0285

# narrow cg source and drain straps, held apart and on different metals to cut the drain to source
# wiring capacitance
set strap_in 0.9
set strap_out 2.3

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
rect m2 -50.7 [expr {$row + $strap_in}] 50.7 [expr {$row + $strap_out}]
rect m3 -50.7 [expr {$row - $strap_out}] 50.7 [expr {$row - $strap_in}]

# cg gates to the rail
rect m1 -53.0 [expr {$row + 2.66}] 53.0 [expr {$row + 2.89}]
rect m1 -53.0 [expr {$row - 2.89}] 53.0 [expr {$row - 2.66}]
foreach side {-1 1} {
    rect m1 [expr {$side * 52.5}] 33.5 [expr {$side * 54.5}] [expr {$row + 2.89}]
    stack {via1 via2 via3 via4} [expr {$side * 52.5}] 33.5 [expr {$side * 54.5}] 37.5
}

# cs device: source (vss) above, drain (mid) below
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {$cs_first + $k * $cs_pitch}]
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.13}] [expr {$cs_y + 0.15}] [expr {$x + 0.13}] [expr {$cs_y + 0.85}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {$cs_y - 0.85}] [expr {$x + 0.13}] [expr {$cs_y - 0.15}]
    }
}
rect m2 -9.75 [expr {$cs_y + 0.15}] 9.75 [expr {$cs_y + 0.85}]
rect m2 -9.75 [expr {$cs_y - 0.85}] 9.75 [expr {$cs_y - 0.15}]

# cs gates up to the input rail
rect m1 -11.5 [expr {$cs_y + 1.16}] 11.5 [expr {$cs_y + 1.39}]
rect m1 -11.5 [expr {$cs_y - 1.39}] 11.5 [expr {$cs_y - 1.16}]
rect m1 11.0 [expr {$cs_y - 1.39}] 11.5 [expr {$cs_y + 1.39}]
rect m1 -13.5 [expr {$cs_y - 1.39}] -11.0 [expr {$cs_y + 1.39}]
rect via1 -13.5 [expr {$cs_y - 1.0}] -11.5 [expr {$cs_y + 1.0}]
rect m2 -13.5 [expr {$cs_y - 1.0}] -11.5 $in_y2
stack {via2 via3 via4} -13.5 [expr {$in_y1 + 1}] -11.5 [expr {$in_y2 - 1}]

# mid: cs drain, cg source and bleed
rect m2 -4.0 [expr {$row + $strap_in}] 4.0 [expr {$cs_y - 0.15}]
rect via1 -75.2 82.5 -74.8 84.2
rect m2 -75.3 82.5 -4.0 84.2

# vss: cs source and bleed to the top of the ring
rect m2 -5.0 [expr {$cs_y + 0.15}] 5.0 $ring_y2
rect via1 -5.0 [expr {$ring_y2 - 1.8}] 5.0 [expr {$ring_y2 - 0.2}]
stack {via2 via3 via4} -5.0 [expr {$vss_y1 + 1}] 5.0 [expr {$vss_y2 - 1}]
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
rect m5 $ring_x1 $vss_y1 $ring_x2 $vss_y2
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
rect m5 [expr {-$ring_x1 - 1}] $vss_y1 [expr {$ring_x1 + 1}] $vss_y2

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
set rail_width [expr {$rail_y2 - $rail_y1}]
set rail_length [expr {$last + 54.5 - $rail_x1}]
set squares [expr {$rail_length / $rail_width}]
foreach half {CGP CGN} {
    puts [format "%s rail: %.1f um from the VCG entry to the far gate, %.1f um wide, %.1f squares, %.2f ohm at %.4f ohm/sq (met5)" \
        $half $rail_length $rail_width $squares [expr {$squares * $m5_sheet}] $m5_sheet]
}
set drop [expr {$row - 11.925 - 3.5}]
puts [format "trap routes, every cell: %.1f um from the capacitor nearer the centre line, %.1f um from the other" \
    [expr {$drop + $trap_dx + 9.6}] [expr {$drop + $trap_dx - 9.6}]]
puts [format "trap port pitch: %.1f um" $cell_pitch]

# write
select top cell
writeall force pa_cs pa_cg pa_rbleed pa_rfb pa_rsnub pa_cfb pa_ctrap pa_csnub pa_unit pa_half pa_array
gds write pa_array.gds
quit -noprompt
