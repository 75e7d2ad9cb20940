# vco_core layout: magic -dnull -noconsole -rcfile $MAGICRC layout/vco_core.tcl

drc off
set out [file normalize build/layout]
file mkdir $out
set vias {}

# Drawing helpers (um, snapped to 5 nm)
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias are queued and painted after all metal, because metal painted later
# over a contact area would cover it. grow adds metal around the cut area
# where no line or strip already encloses it.
set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc via {type x1 y1 x2 y2 {grow 0}} {
    global vias metals
    if {$type eq "via5"} {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    } elseif {$grow > 0} {
        foreach layer [dict get $metals $type] {
            rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
    }
    lappend vias [list $type $x1 $y1 $x2 $y2]
}

proc stack {types x1 y1 x2 y2} {
    foreach type $types {
        via $type $x1 $y1 $x2 $y2 0.05
    }
}

proc paint_vias {} {
    global vias
    foreach item $vias {
        lassign $item type x1 y1 x2 y2
        rect $type $x1 $y1 $x2 $y2
    }
}

proc trunk {x width y1 y2} {
    rect m4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via3 {x1 y1 x2 y2} {
    via via3 $x1 $y1 $x2 $y2
}

# Substrate ties use the kit's subconn_draw; it has no n-tap form, so the
# n-well ties repeat its steps with nsc and nsd.
proc tie {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "p"} {
        sg13g2::subconn_draw
        return
    }
    paint nsc
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

proc tie_ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tie $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tie $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# Device cells from the kit's generators
proc generate {name device args} {
    set made [magic::gencell_makecell sg13g2::$device {*}$args]
    cellname rename $made $name
    load $name
    select top cell
    set ::bbox($name) [box values]
}

proc place {cell x y} {
    lassign $::bbox($cell) llx lly
    box values [um [expr {$x + $llx}]] [um [expr {$y + $lly}]] [um [expr {$x + $llx}]] [um [expr {$y + $lly}]]
    getcell $cell
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
}

# Pair units are two 10 um fingers sharing a source, so each pair side is a
# row of such units and the pattern can be interleaved one unit at a time.
generate vco_core_pmos_unit sg13_lv_pmos w 10 l 0.13 nf 2 m 1 guard 0 doports 0 conn_gates 1
generate vco_core_nmos_unit sg13_lv_nmos w 10 l 0.13 nf 2 m 1 guard 0 doports 0 conn_gates 1

# At long l the generator runs the source and drain M2 up to 0.1 um from the
# gate strap (M2.b); 90% via coverage keeps them 0.5 um short of it.
set source_l 2.5
set source_step [expr {$source_l + 0.38}]
generate vco_core_source_unit sg13_lv_pmos w 10 l $source_l nf 16 m 1 guard 0 doports 0 conn_gates 1 \
    viasrc 90 viadrn 90

# The generator caps a cap_cmim side at 30 um; the kit's MIM rules allow up
# to 5625 um2 a device (MIM.g), so the limits are raised for 58 and 52 um.
generate vco_core_filter_cap cap_cmim w 58 l 58 wmax 60 lmax 60 doports 0
generate vco_core_2f0_cap cap_cmim w 52 l 52 wmax 60 lmax 60 doports 0

cellname create vco_core
load vco_core

# Floorplan (um): the pairs sit along the bottom edge, where the coil
# terminals leave, with the top source above them and the capacitors to the
# right. A 1.74 um pair unit pitch leaves 0.42 um between diffusions and
# 0.52 um between the M2 of neighbouring units.
set pitch 1.74
set xc 81.2
set yn 11.0
set yp 28.4
set bus_y1 [expr {$yp + 6.6}]
set bus_y2 [expr {$yp + 8.6}]
set x0 2.0
set column [expr {16 * $source_step + 1.52}]
set xr [expr {$x0 + 4 * $column}]
set right [expr {$xr + 1.6}]
set ya0 63.0
set row 13.0
set top_y 164.0

# Cross-coupled row: A units (drain outp, gate outn) and B units (drain outn,
# gate outp) in ABBA order, one dummy at each end. M3 lines across the row,
# from the top: A gates, outp, outn, sources, B gates.
proc pair_row {unit y units} {
    global xc pitch
    set total [expr {$units + 2}]
    set left [expr {$xc - ($total - 1) / 2.0 * $pitch}]
    set x1 [expr {$left - 0.91}]
    set x2 [expr {$left + ($total - 1) * $pitch + 0.91}]
    foreach {low high} {4.9 5.8 2.4 4.4 -1.0 1.0 -4.4 -2.4 -5.8 -4.9} {
        rect m3 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
    }
    for {set i 0} {$i < $total} {incr i} {
        set x [expr {$left + $i * $pitch}]
        place $unit $x $y
        if {$i == 0 || $i == $total - 1} {
            # dummy: gate and drains tied to the source strap
            rect m2 [expr {$x - 0.61}] [expr {$y - 5.365}] [expr {$x + 0.61}] [expr {$y - 4.6}]
            foreach dx {-0.51 0 0.51} {
                via via2 [expr {$x + $dx - 0.1}] [expr {$y - 4.3}] [expr {$x + $dx + 0.1}] [expr {$y - 2.5}]
            }
            continue
        }
        via via2 [expr {$x - 0.1}] [expr {$y - 4.3}] [expr {$x + 0.1}] [expr {$y - 2.5}]
        if {($i - 1) % 4 in {0 3}} {
            set drain {2.5 4.3}
            set gate {5.12 5.32}
        } else {
            set drain {-0.9 0.9}
            set gate {-5.32 -5.12}
        }
        foreach dx {-0.51 0.51} {
            via via2 [expr {$x + $dx - 0.1}] [expr {$y + [lindex $drain 0]}] \
                [expr {$x + $dx + 0.1}] [expr {$y + [lindex $drain 1]}]
        }
        via via2 [expr {$x - 0.4}] [expr {$y + [lindex $gate 0]}] [expr {$x + 0.4}] [expr {$y + [lindex $gate 1]}]
    }
    return [list $x1 $x2]
}

# NMOS pair nearest the bottom edge, so that tail and the tank nets reach
# their pins without crossing the PMOS pair
set nmos_extent [pair_row vco_core_nmos_unit $yn 24]

# Substrate ring around the NMOS pair, under 8 um from every N+ area
set nring [list [expr {$xc - 24.65}] [expr {$yn - 7.45}] [expr {$xc + 24.65}] [expr {$yn + 7.45}]]
tie_ring p {*}$nring

# PMOS pair above it, in an n-well of its own because its body is node top
rect nwell [expr {$xc - 36.3}] [expr {$yp - 8.1}] [expr {$xc + 36.3}] [expr {$yp + 8.1}]
pair_row vco_core_pmos_unit $yp 36
tie_ring n [expr {$xc - 35.65}] [expr {$yp - 7.45}] [expr {$xc + 35.65}] [expr {$yp + 7.45}]

# Node top bus over the PMOS ring's upper side
rect m3 $x0 $bus_y1 [expr {$right + 32.0}] $bus_y2
foreach dx {-30 -20 -10 0 10 20 30} {
    set x [expr {$xc + $dx}]
    stack {via1 via2} [expr {$x - 0.8}] [expr {$yp + 7.05}] [expr {$x + 0.8}] [expr {$yp + 7.35}]
}

# Pair trunks on M4: outp and outn mirrored about the centre, tail at the
# sides; the two innermost and one tail trunk run on to the bottom edge pins.
foreach {dx net} {-2.1 p 2.1 n -6.3 n 6.3 p -10.5 p 10.5 n -18.9 n 18.9 p} {
    set x [expr {$xc + $dx}]
    set bottom [expr {abs($dx) < 3 ? 0.0 : $yn - 5.8}]
    trunk $x 1.6 $bottom [expr {$yp + 5.8}]
    foreach y [list $yn $yp] {
        if {$net eq "p"} {
            via3 [expr {$x - 0.7}] [expr {$y + 2.5}] [expr {$x + 0.7}] [expr {$y + 4.3}]
            via3 [expr {$x - 0.7}] [expr {$y - 5.7}] [expr {$x + 0.7}] [expr {$y - 5.0}]
        } else {
            via3 [expr {$x - 0.7}] [expr {$y - 0.9}] [expr {$x + 0.7}] [expr {$y + 0.9}]
            via3 [expr {$x - 0.7}] [expr {$y + 5.0}] [expr {$x + 0.7}] [expr {$y + 5.7}]
        }
    }
}
foreach dx {-14.7 14.7} {
    set x [expr {$xc + $dx}]
    trunk $x 1.6 0.0 [expr {$yn - 2.4}]
    via3 [expr {$x - 0.7}] [expr {$yn - 4.3}] [expr {$x + 0.7}] [expr {$yn - 2.5}]
}
foreach dx {-31.5 -23.1 -16.6 16.6 23.1 31.5} {
    set x [expr {$xc + $dx}]
    trunk $x 1.6 [expr {$yp - 4.4}] $bus_y2
    via3 [expr {$x - 0.7}] [expr {$yp - 4.3}] [expr {$x + 0.7}] [expr {$yp - 2.5}]
    via3 [expr {$x - 0.7}] [expr {$bus_y1 + 0.1}] [expr {$x + 0.7}] [expr {$bus_y2 - 0.1}]
}

# Top source: 32 units of 16 fingers (10u/2.5u) in 4 columns and 8 rows, one
# n-well on VDD with a tie strip between rows so that no P+ area lies more
# than 7 um from a tie. M3 per row: drains (top), sources (VDD), gates (vbp).
rect nwell [expr {$x0 - 1.0}] [expr {$ya0 - 7.3}] [expr {$xr + 0.8}] [expr {$ya0 + 7 * $row + 7.3}]
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$ya0 + $k * $row}]
    rect m3 $x0 [expr {$y + 0.6}] [expr {$xr - 0.4}] [expr {$y + 4.4}]
    rect m3 $x0 [expr {$y - 4.4}] [expr {$right + 1.5}] [expr {$y - 0.6}]
    rect m3 $x0 [expr {$y + 4.9}] [expr {$xr - 0.4}] [expr {$y + 5.8}]
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$x0 + ($c + 0.5) * $column}]
        place vco_core_source_unit $x $y
        for {set s 0} {$s <= 16} {incr s} {
            set xs [expr {$x + ($s - 8) * $source_step}]
            if {$s % 2 == 0} {
                via via2 [expr {$xs - 0.1}] [expr {$y + 0.7}] [expr {$xs + 0.1}] [expr {$y + 4.3}]
            } else {
                via via2 [expr {$xs - 0.1}] [expr {$y - 4.3}] [expr {$xs + 0.1}] [expr {$y - 0.7}]
            }
        }
        via via2 [expr {$x - 8 * $source_step + 0.14}] [expr {$y + 5.12}] [expr {$x + 8 * $source_step - 0.14}] [expr {$y + 5.32}]
    }
}
set strips {}
for {set k 0} {$k <= 8} {incr k} {
    set s [expr {$ya0 + $k * $row - 6.5}]
    lappend strips $s
    tie n $x0 [expr {$s - 0.25}] [expr {$xr + 0.4}] [expr {$s + 0.25}]
}

# Top source trunks: top down to the bus, VDD and vbp up to the top edge
set ytop_row [expr {$ya0 + 7 * $row}]
for {set c 0} {$c < 4} {incr c} {
    set xm [expr {$x0 + ($c + 0.5) * $column}]
    foreach {dx net} {-16 top -9.6 vdd -3.2 top 3.2 vbp 9.6 vdd 16 top} {
        set x [expr {$xm + $dx}]
        switch $net {
            top {
                trunk $x 2.0 $bus_y1 [expr {$ytop_row + 4.4}]
                via3 [expr {$x - 0.9}] [expr {$bus_y1 + 0.1}] [expr {$x + 0.9}] [expr {$bus_y2 - 0.1}]
                set band {0.7 4.3}
            }
            vdd {
                trunk $x 2.0 [expr {[lindex $strips 0] - 0.4}] $top_y
                foreach s $strips {
                    stack {via1 via2 via3} [expr {$x - 0.8}] [expr {$s - 0.15}] [expr {$x + 0.8}] [expr {$s + 0.15}]
                }
                set band {-4.3 -0.7}
            }
            vbp {
                trunk $x 2.0 [expr {$ya0 + 4.9}] $top_y
                set band {5.0 5.7}
            }
        }
        for {set k 0} {$k < 8} {incr k} {
            set y [expr {$ya0 + $k * $row}]
            via3 [expr {$x - 0.9}] [expr {$y + [lindex $band 0]}] [expr {$x + 0.9}] [expr {$y + [lindex $band 1]}]
        }
    }
}

# Filter capacitor beside the top source: bottom plate on VDD through an M4
# bus under its left edge, top plate down to the top bus
set cf [list [expr {$right - 1.5}] 76.0]
place vco_core_filter_cap [expr {[lindex $cf 0] + 29.6}] [expr {[lindex $cf 1] + 29.6}]
trunk $right 2.0 [expr {$ya0 - 4.4}] [expr {$ytop_row - 0.6}]
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$ya0 + $k * $row}]
    via3 [expr {$right - 0.9}] [expr {$y - 4.3}] [expr {$right + 0.9}] [expr {$y - 0.7}]
}
via via4 [expr {$right - 0.9}] [expr {[lindex $cf 1] + 1.0}] [expr {$right + 0.9}] [expr {[lindex $cf 1] + 58.0}]
set xb [expr {$right + 24.0}]
rect m6 $xb [expr {$bus_y1 - 0.6}] [expr {$xb + 8.0}] [expr {[lindex $cf 1] + 1.5}]
rect m5 [expr {$xb + 0.5}] [expr {$bus_y1 - 0.5}] [expr {$xb + 7.5}] [expr {$bus_y2 + 0.5}]
rect m4 [expr {$xb + 0.5}] [expr {$bus_y1 - 0.5}] [expr {$xb + 7.5}] [expr {$bus_y2 + 0.5}]
via via3 [expr {$xb + 1.0}] [expr {$bus_y1 + 0.1}] [expr {$xb + 7.0}] [expr {$bus_y2 - 0.1}]
via via4 [expr {$xb + 1.0}] [expr {$bus_y1 + 0.1}] [expr {$xb + 7.0}] [expr {$bus_y2 - 0.1}]
via via5 [expr {$xb + 1.0}] $bus_y1 [expr {$xb + 7.0}] $bus_y2

# 2f0 capacitor beside the NMOS pair: bottom plate on VSS from the ring's
# right side, top plate to the tail strap
set c2f {120.0 0.0}
place vco_core_2f0_cap [expr {[lindex $c2f 0] + 26.6}] [expr {[lindex $c2f 1] + 26.6}]
set ring_right [expr {[lindex $nring 2] - 0.25}]
stack {via1 via2} [expr {$ring_right - 0.15}] [expr {$yn + 1.3}] [expr {$ring_right + 0.15}] [expr {$yn + 3.7}]
rect m3 [expr {$ring_right - 0.6}] [expr {$yn + 1.0}] 126.0 [expr {$yn + 4.0}]
rect m4 121.0 0.0 125.0 [expr {$yn + 4.0}]
via via3 121.2 [expr {$yn + 1.1}] 124.8 [expr {$yn + 3.9}]
via via4 121.2 [expr {$yn + 1.1}] 124.8 [expr {$yn + 3.9}]
rect m3 [lindex $nmos_extent 1] [expr {$yn - 4.4}] 118.0 [expr {$yn - 2.4}]
rect m4 113.0 5.5 118.0 9.5
rect m5 113.0 5.5 118.0 9.5
rect m6 112.8 5.2 121.5 9.8
via via3 113.2 [expr {$yn - 4.3}] 117.8 [expr {$yn - 2.5}]
via via4 113.2 5.7 117.8 9.3
via via5 113.5 5.9 117.5 9.1

paint_vias

# Ports, in the schematic's order; the coil terminals outp, outn and tail on
# the bottom edge, the supply and bias on the top edge
set xv [expr {$x0 + 0.5 * $column - 9.6}]
set xg [expr {$x0 + 0.5 * $column + 3.2}]
pin VDD 1 m4 [expr {$xv - 1.0}] [expr {$top_y - 1.0}] [expr {$xv + 1.0}] $top_y
pin VSS 2 m4 121.0 0.0 125.0 1.0
pin outp 3 m4 [expr {$xc - 2.9}] 0.0 [expr {$xc - 1.3}] 1.0
pin outn 4 m4 [expr {$xc + 1.3}] 0.0 [expr {$xc + 2.9}] 1.0
pin vbp 5 m4 [expr {$xg - 1.0}] [expr {$top_y - 1.0}] [expr {$xg + 1.0}] $top_y
pin tail 6 m4 [expr {$xc - 15.5}] 0.0 [expr {$xc - 13.9}] 1.0

# Save every cell beside the top cell; saved from inside the folder, the
# top cell refers to its subcells by name alone.
cd $out
foreach cell {vco_core_pmos_unit vco_core_nmos_unit vco_core_source_unit vco_core_filter_cap vco_core_2f0_cap vco_core} {
    load $cell
    save $cell
}
quit -noprompt
