# vco_tank layout: magic -dnull -noconsole -rcfile $MAGICRC layout/vco_tank.tcl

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

# Vias are queued and painted after all metal, as in vco_core.tcl.
set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc via {type x1 y1 x2 y2 {grow 0}} {
    global vias metals
    if {$type eq "via5"} {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 [expr {$x1 - 0.42}] [expr {$y1 - 0.42}] [expr {$x2 + 0.42}] [expr {$y2 + 0.42}]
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

# Mirrored pairs: the outp half at xc - d, the outn half at xc + d, with d1 < d2
# the distances from the axis.
proc pair {layer d1 y1 d2 y2} {
    global xc
    rect $layer [expr {$xc - $d2}] $y1 [expr {$xc - $d1}] $y2
    rect $layer [expr {$xc + $d1}] $y1 [expr {$xc + $d2}] $y2
}

proc pair_via {type d1 y1 d2 y2 {grow 0}} {
    global xc
    via $type [expr {$xc - $d2}] $y1 [expr {$xc - $d1}] $y2 $grow
    via $type [expr {$xc + $d1}] $y1 [expr {$xc + $d2}] $y2 $grow
}

# Ties as in vco_core.tcl: subconn_draw for the substrate, nsc and nsd for
# the n-well.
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

proc generate {name device args} {
    set made [magic::gencell_makecell sg13g2::$device {*}$args]
    cellname rename $made $name
    load $name
    select top cell
    set ::bbox($name) [box values]
}

# Magic writes rppd without SalBlock (28/0) and EXTBlock (111/0), and the
# kit's decks see no resistor without them; the kit's GDS-layer technology
# has no SalBlock output either. So each resistor cell is written to GDS,
# the two marker rectangles are added to its structure here (SalBlock 0.2 um
# beside the body, EXTBlock 0.18 um around the poly, as the kit's PCell draws
# them), and the file is read back read-only so that Magic keeps its layers.
# The cell is centred on its body of length l.
proc gds_boundary {layer datatype x1 y1 x2 y2} {
    set xy [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    return [binary format SSSSSSSSSSI10SS 4 0x0800 6 0x0D02 $layer 6 0x0E02 $datatype 44 0x1003 $xy 4 0x1100]
}

# GDS 8-byte real: sign, excess-64 exponent of 16, 56-bit mantissa
proc gds_real {bytes} {
    binary scan $bytes cu* values
    set mantissa 0
    foreach value [lrange $values 1 end] {
        set mantissa [expr {$mantissa * 256 + $value}]
    }
    set exponent [expr {([lindex $values 0] & 0x7f) - 64}]
    set sign [expr {[lindex $values 0] & 0x80 ? -1 : 1}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

proc with_markers {name l} {
    global out
    load $name
    set raw [file join $out $name.raw.gds]
    gds write $raw
    cellname rename $name ${name}_raw
    lassign $::bbox($name) x1 y1 x2 y2

    set handle [open $raw rb]
    set data [read $handle]
    close $handle
    set result ""
    set position 0
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$length == 0} {
            error "$raw: a GDS record of length 0"
        }
        set record [string range $data $position [expr {$position + $length - 1}]]
        if {$type == 0x03} {
            set dbu [expr {[gds_real [string range $record 12 19]] * 1e6}]
        }
        if {$type == 0x07} {
            set boxes [list \
                [list 28 [expr {$x1 - 0.2}] [expr {-$l / 2.0}] [expr {$x2 + 0.2}] [expr {$l / 2.0}]] \
                [list 111 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]]
            foreach item $boxes {
                lassign $item layer bx1 by1 bx2 by2
                set corners {}
                foreach value [list $bx1 $by1 $bx2 $by2] {
                    lappend corners [expr {round($value / $dbu)}]
                }
                append result [gds_boundary $layer 0 {*}$corners]
            }
        }
        append result $record
        incr position $length
    }
    set marked [file join $out $name.gds]
    set handle [open $marked wb]
    puts -nonewline $handle $result
    close $handle

    gds readonly true
    gds read $marked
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

# Device cells. A varactor row is 45 fingers of 2 um; six rows a side give
# the 270 fingers of MV1 and MV2. At w = 2 um the generator runs the source
# and drain M2 to 0.15 um from the gate straps (M2.b); 80% via coverage keeps
# them 0.25 um away.
generate vco_tank_varactor sg13_lv_pmos w 2 l 0.5 nf 45 m 1 guard 0 doports 0 conn_gates 1 \
    viasrc 80 viadrn 80
generate vco_tank_switch_band sg13_lv_nmos w 5 l 0.13 nf 32 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_switch2 sg13_lv_nmos w 5 l 0.13 nf 24 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_switch1 sg13_lv_nmos w 5 l 0.13 nf 12 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_switch0 sg13_lv_nmos w 5 l 0.13 nf 6 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_inv_p sg13_lv_pmos w 2 l 0.13 nf 1 m 1 guard 0 doports 0
generate vco_tank_inv_n sg13_lv_nmos w 1 l 0.13 nf 1 m 1 guard 0 doports 0
generate vco_tank_rbias rppd w 0.5 l 19.2 bar 0 guard 0 doports 0
generate vco_tank_rtune rppd w 1 l 19.2 bar 0 guard 0 doports 0
with_markers vco_tank_rbias 19.2
with_markers vco_tank_rtune 19.2
generate vco_tank_cf cap_cmim w 29 l 29 doports 0
generate vco_tank_cb cap_cmim w 28.3 l 28.3 doports 0
generate vco_tank_c2 cap_cmim w 26.3 l 26.3 doports 0
generate vco_tank_c1 cap_cmim w 18.6 l 18.6 doports 0
generate vco_tank_c0 cap_cmim w 13.2 l 13.2 doports 0

cellname create vco_tank
load vco_tank

# Floorplan (um): axis at xc, varactors along the bottom edge, the switched
# capacitor rows above them and the fixed pair on top. Each half has its
# coil trunk (TopMetal1 over Metal4) on its outer edge, from the pin at the
# bottom edge to the fixed pair.
set xc 60.0
set trunk {53.5 57.5}
set cap_edge 19.0
set bundle_pitch 1.6

# Varactors: rows of 45 fingers (0.88 um pitch), 3.4 um apart. M3 lines
# alternate between vs over each row and the gate between two rows; the gate
# lines run out to the outp (outn) Metal4 trunk, the vs lines in to the vs
# trunk near the axis.
set var_d 32.0
set var_y0 6.0
set var_pitch 3.4
set rows 6
set var_top [expr {$var_y0 + ($rows - 1) * $var_pitch}]
for {set k 0} {$k < $rows} {incr k} {
    set y [expr {$var_y0 + $k * $var_pitch}]
    foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
        place vco_tank_varactor $x $y
        for {set i 0} {$i <= 45} {incr i} {
            set xs [expr {$x + ($i - 22.5) * 0.88}]
            via via2 [expr {$xs - 0.1}] [expr {$y - 0.7}] [expr {$xs + 0.1}] [expr {$y + 0.7}]
        }
        foreach strap {-1.32 1.12} {
            via via2 [expr {$x - 19.5}] [expr {$y + $strap}] [expr {$x + 19.5}] [expr {$y + $strap + 0.2}]
        }
    }
    pair m3 8.0 [expr {$y - 0.8}] [expr {$var_d + 20.0}] [expr {$y + 0.8}]
    pair_via via3 8.1 [expr {$y - 0.7}] 9.9 [expr {$y + 0.7}]
    if {$k < $rows - 1} {
        set gate [list [expr {$y + 1.12}] [expr {$y + $var_pitch - 1.12}]]
    } else {
        set gate [list [expr {$y + 1.12}] [expr {$y + 1.6}]]
    }
    pair m3 [expr {$var_d - 19.9}] [lindex $gate 0] [expr {[lindex $trunk 1] - 1.0}] [lindex $gate 1]
    pair_via via3 [expr {[lindex $trunk 0] + 1.1}] [lindex $gate 0] [expr {[lindex $trunk 1] - 1.1}] [lindex $gate 1]
}
set gate0 [list [expr {$var_y0 - 1.6}] [expr {$var_y0 - 1.12}]]
pair m3 [expr {$var_d - 19.9}] [lindex $gate0 0] [expr {[lindex $trunk 1] - 1.0}] [lindex $gate0 1]
pair_via via3 [expr {[lindex $trunk 0] + 1.1}] [lindex $gate0 0] [expr {[lindex $trunk 1] - 1.1}] [lindex $gate0 1]

# vs trunks, joined across the axis by the top row's vs line
pair m4 8.0 [expr {$var_y0 - 0.8}] 10.0 [expr {$var_top + 0.8}]
rect m3 [expr {$xc - 8.0}] [expr {$var_top - 0.8}] [expr {$xc + 8.0}] [expr {$var_top + 0.8}]

# Varactor wells (node vw), each in a ring of n-well ties
set ring_y [list [expr {$var_y0 - 2.4}] [expr {$var_top + 2.4}]]
pair nwell [expr {$var_d - 21.6}] [expr {$var_y0 - 3.0}] [expr {$var_d + 21.6}] [expr {$var_top + 3.0}]
foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
    tie_ring n [expr {$x - 21.0}] [lindex $ring_y 0] [expr {$x + 21.0}] [lindex $ring_y 1]
}

# Coil trunks: Metal4 at the ends of the varactor gate lines, TopMetal1 over
# the whole height, stitched together along the varactor rows
pair m4 [expr {[lindex $trunk 0] + 1.0}] 0.0 [expr {[lindex $trunk 1] - 1.0}] [expr {$var_top + 1.8}]
pair_via via4 [expr {[lindex $trunk 0] + 1.1}] 1.0 [expr {[lindex $trunk 1] - 1.1}] [expr {$var_top + 1.0}]
pair_via via5 [expr {[lindex $trunk 0] + 1.1}] 1.0 [expr {[lindex $trunk 1] - 1.1}] [expr {$var_top + 1.0}]

# RD (vs to vtune) and RB (vw to VDD) between the varactor halves
set rd_x [expr {$xc - 2.5}]
set rb_x [expr {$xc + 2.5}]
set res_y 15.0
place vco_tank_rtune $rd_x $res_y
place vco_tank_rtune $rb_x $res_y
set res_top [list [expr {$res_y + 9.7}] [expr {$res_y + 9.98}]]
set res_bottom [list [expr {$res_y - 9.98}] [expr {$res_y - 9.7}]]

# RD: vs at the top to the joined vs line, vtune at the bottom to its pin
via via2 [expr {$rd_x - 0.43}] [lindex $res_top 0] [expr {$rd_x + 0.43}] [lindex $res_top 1]
rect m3 [expr {$rd_x - 0.45}] [expr {$var_top}] [expr {$rd_x + 0.45}] [expr {[lindex $res_top 1] + 0.05}]
rect m2 [expr {$rd_x - 0.43}] 0.0 [expr {$rd_x + 0.43}] [lindex $res_bottom 1]

# RB: vw at the bottom, from both rings along an M3 bar below the rows
set vw_y [list [lindex $ring_y 0] [expr {[lindex $ring_y 0] + 0.5}]]
rect m3 [expr {$xc - $var_d + 20.5}] [lindex $vw_y 0] [expr {$xc + $var_d - 20.5}] [lindex $vw_y 1]
foreach x [list [expr {$xc - $var_d + 20.55}] [expr {$xc + $var_d - 20.95}]] {
    via via1 $x [lindex $vw_y 0] [expr {$x + 0.4}] [lindex $vw_y 1]
    via via2 $x [lindex $vw_y 0] [expr {$x + 0.4}] [lindex $vw_y 1]
}
via via2 [expr {$rb_x - 0.43}] [lindex $res_bottom 0] [expr {$rb_x + 0.43}] [lindex $res_bottom 1]
rect m3 [expr {$rb_x - 0.45}] [lindex $vw_y 0] [expr {$rb_x + 0.45}] [expr {[lindex $res_bottom 1] + 0.05}]

# Switched pairs, one row each: the cap_cmim units of the outp and outn halves
# with their bottom plates facing the axis, the switch on the axis between
# them in a substrate ring, and the two bias resistors hanging below the row.
# Control lines run down the axis on Metal4, from the inverters at the top:
# VDD, then for each inverter its input and its output, then VSS.
set i 0
foreach net {VDD band bandb trim2 t2b trim1 t1b trim0 t0b VSS} {
    set line($net) [expr {$xc + ($i - 4.5) * $bundle_pitch}]
    incr i
}

# cap cell, cap width, switch cell, fingers, gate net, bias net
set units {
    {vco_tank_cb 28.3 vco_tank_switch_band 32 bandb band}
    {vco_tank_c2 26.3 vco_tank_switch2 24 trim2 t2b}
    {vco_tank_c1 18.6 vco_tank_switch1 12 trim1 t1b}
    {vco_tank_c0 13.2 vco_tank_switch0 6 trim0 t0b}
}

# Rows at least 25.6 um apart, so that the resistors below one row clear the
# switch ring of the row beneath.
set yc 47.0
set previous 0
foreach unit $units {
    lassign $unit cap w switch fingers gate bias
    set x_gate $line($gate)
    set x_bias $line($bias)
    set half [expr {$w / 2.0 + 0.6}]
    if {$previous > 0} {
        set yc [expr {$yc + max($previous + $half + 1.5, 25.6)}]
    }
    set previous $half

    # Capacitors, top plates out to the trunks on TopMetal1
    set cap_d [expr {$cap_edge + $half}]
    place $cap [expr {$xc - $cap_d}] $yc
    place $cap [expr {$xc + $cap_d}] $yc
    set plate [expr {$w / 2.0 - 0.2}]
    pair m6 $cap_d [expr {$yc - $plate}] [lindex $trunk 1] [expr {$yc + $plate}]

    # Switch; even source/drain columns on the outp side's node (ba, a2,
    # ...), odd ones on the outn side's
    set hw [expr {$fingers * 0.51 / 2.0}]
    place $switch $xc $yc
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$xc + ($i - $fingers / 2.0) * 0.51}]
        if {$i % 2 == 0} {
            via via2 [expr {$xs - 0.1}] [expr {$yc + 0.3}] [expr {$xs + 0.1}] [expr {$yc + 2.1}]
        } else {
            via via2 [expr {$xs - 0.1}] [expr {$yc - 2.1}] [expr {$xs + 0.1}] [expr {$yc - 0.3}]
        }
    }
    rect m3 [expr {$xc - $hw - 0.1}] [expr {$yc + 0.2}] [expr {$xc + $hw + 0.1}] [expr {$yc + 2.2}]
    rect m3 [expr {$xc - $hw - 0.1}] [expr {$yc - 2.2}] [expr {$xc + $hw + 0.1}] [expr {$yc - 0.2}]
    rect m3 [expr {$xc - $cap_edge - 0.4}] [expr {$yc + 0.2}] [expr {$xc - $hw - 0.1}] [expr {$yc + 2.2}]
    rect m3 [expr {$xc - $cap_edge - 0.4}] [expr {$yc - 2.2}] [expr {$xc - $hw - 0.5}] [expr {$yc + 0.2}]
    rect m3 [expr {$xc + $hw + 0.1}] [expr {$yc - 2.2}] [expr {$xc + $cap_edge + 0.4}] [expr {$yc - 0.2}]
    rect m3 [expr {$xc + $hw + 0.5}] [expr {$yc - 0.2}] [expr {$xc + $cap_edge + 0.4}] [expr {$yc + 2.2}]

    # Bottom plates: a Metal5 tab on each plate's inner edge over the via stack
    pair m5 [expr {$cap_edge - 2.0}] [expr {$yc - 2.0}] [expr {$cap_edge + 0.4}] [expr {$yc + 2.0}]
    pair m4 [expr {$cap_edge - 2.0}] [expr {$yc - 2.0}] [expr {$cap_edge}] [expr {$yc + 2.0}]
    pair_via via3 [expr {$cap_edge - 1.8}] [expr {$yc - 1.8}] [expr {$cap_edge - 0.2}] [expr {$yc + 1.8}]
    pair_via via4 [expr {$cap_edge - 1.8}] [expr {$yc - 1.8}] [expr {$cap_edge - 0.2}] [expr {$yc + 1.8}]

    # Gate from the top strap to its control line
    via via2 [expr {$xc - $hw + 0.3}] [expr {$yc + 2.62}] [expr {$xc + $hw - 0.3}] [expr {$yc + 2.82}]
    set reach [expr {max($hw, 7.9)}]
    rect m3 [expr {$xc - $reach}] [expr {$yc + 2.62}] [expr {$xc + $reach}] [expr {$yc + 3.2}]
    via via3 [expr {$x_gate - 0.25}] [expr {$yc + 2.67}] [expr {$x_gate + 0.25}] [expr {$yc + 3.15}]

    # Substrate ring, tied to the VSS line on its lower side
    set ring [expr {max($hw + 0.9, 8.0)}]
    tie_ring p [expr {$xc - $ring - 0.5}] [expr {$yc - 3.9}] [expr {$xc + $ring + 0.5}] [expr {$yc + 3.9}]
    stack {via1 via2 via3} [expr {$line(VSS) - 0.25}] [expr {$yc - 3.9}] [expr {$line(VSS) + 0.25}] [expr {$yc - 3.4}]

    # Bias resistors: the top end on the switch node, the bottom ends joined
    # to the bias line
    set res_c [expr {$yc - 9.84}]
    foreach x [list [expr {$xc - 11.5}] [expr {$xc + 11.5}]] {
        place vco_tank_rbias $x $res_c
        foreach end {-1 1} {
            rect m2 [expr {$x - 0.25}] [expr {$res_c + $end * 9.84 - 0.25}] [expr {$x + 0.25}] [expr {$res_c + $end * 9.84 + 0.25}]
        }
        via via2 [expr {$x - 0.18}] [expr {$res_c + 9.7}] [expr {$x + 0.18}] [expr {$res_c + 9.98}]
        via via2 [expr {$x - 0.18}] [expr {$res_c - 9.98}] [expr {$x + 0.18}] [expr {$res_c - 9.7}]
    }
    rect m3 [expr {$xc - 11.75}] [expr {$res_c - 10.05}] [expr {$xc + 11.75}] [expr {$res_c - 9.6}]
    via via3 [expr {$x_bias - 0.25}] [expr {$res_c - 10.0}] [expr {$x_bias + 0.25}] [expr {$res_c - 9.65}]

    set lowest($gate) [expr {$yc + 2.62}]
    set lowest($bias) [expr {$res_c - 10.05}]
    set lowest(VSS) [expr {$yc - 3.95}]
}

# Fixed pair, antiparallel: CF1 in the outp half (top plate outp), CF2 in
# the outn half. Each bottom plate crosses to the other half's trunk on a
# Metal4 strap above the pair; the two straps are 2.5 um apart in height.
set half [expr {29.0 / 2.0 + 0.6}]
set ycf [expr {$yc + max($previous + $half + 1.5, 24.0)}]
set cap_d [expr {$cap_edge + $half}]
place vco_tank_cf [expr {$xc - $cap_d}] $ycf
place vco_tank_cf [expr {$xc + $cap_d}] $ycf
pair m6 $cap_d [expr {$ycf - 14.3}] [lindex $trunk 1] [expr {$ycf + 14.3}]
set cf_top [expr {$ycf + $half}]
set strap_a [expr {$cf_top + 1.5}]
set strap_b [expr {$cf_top + 4.0}]
set top_y [expr {$strap_b + 3.5}]
rect m5 [expr {$xc - $cap_edge - 4.0}] [expr {$cf_top - 1.0}] [expr {$xc - $cap_edge}] [expr {$strap_a + 1.5}]
rect m4 [expr {$xc - $cap_edge - 4.0}] $strap_a [expr {$xc + [lindex $trunk 1]}] [expr {$strap_a + 1.5}]
via via4 [expr {$xc - $cap_edge - 3.8}] [expr {$strap_a + 0.2}] [expr {$xc - $cap_edge - 0.2}] [expr {$strap_a + 1.3}]
rect m5 [expr {$xc + $cap_edge}] [expr {$cf_top - 1.0}] [expr {$xc + $cap_edge + 4.0}] [expr {$strap_b + 1.5}]
rect m4 [expr {$xc - [lindex $trunk 1]}] $strap_b [expr {$xc + $cap_edge + 4.0}] [expr {$strap_b + 1.5}]
via via4 [expr {$xc + $cap_edge + 0.2}] [expr {$strap_b + 0.2}] [expr {$xc + $cap_edge + 3.8}] [expr {$strap_b + 1.3}]
foreach {x1 y} [list [expr {$xc + [lindex $trunk 0]}] $strap_a [expr {$xc - [lindex $trunk 1]}] $strap_b] {
    via via4 [expr {$x1 + 0.6}] [expr {$y + 0.2}] [expr {$x1 + 3.4}] [expr {$y + 1.3}]
    via via5 [expr {$x1 + 0.6}] [expr {$y + 0.2}] [expr {$x1 + 3.4}] [expr {$y + 1.3}]
}
pair m6 [lindex $trunk 0] 0.0 [lindex $trunk 1] [expr {$strap_b + 2.0}]

# Control inverters between CF1 and CF2: PMOS row in its own n-well on VDD,
# NMOS row below, a tie strip above and below. Sources reach the strips on
# Metal1, the output is a Metal1 path on the right of each pair and the gates
# are joined on Metal2.
set yp [expr {$ycf + 4.0}]
set yn [expr {$yp - 4.0}]
rect nwell [expr {$xc - 7.0}] [expr {$yp - 1.7}] [expr {$xc + 7.0}] [expr {$yp + 3.2}]
tie n [expr {$xc - 6.5}] [expr {$yp + 2.2}] [expr {$xc + 6.5}] [expr {$yp + 2.7}]
tie p [expr {$xc - 6.5}] [expr {$yn - 2.7}] [expr {$xc + 6.5}] [expr {$yn - 2.2}]
rect m1 [expr {$xc - 7.5}] [expr {$yp + 2.2}] [expr {$xc - 6.4}] [expr {$yp + 2.7}]
rect m1 [expr {$xc + 6.4}] [expr {$yn - 2.7}] [expr {$xc + 7.5}] [expr {$yn - 2.2}]
stack {via1 via2 via3} [expr {$line(VDD) - 0.25}] [expr {$yp + 2.2}] [expr {$line(VDD) + 0.25}] [expr {$yp + 2.7}]
stack {via1 via2 via3} [expr {$line(VSS) - 0.25}] [expr {$yn - 2.7}] [expr {$line(VSS) + 0.25}] [expr {$yn - 2.2}]

foreach {input output} {band bandb trim2 t2b trim1 t1b trim0 t0b} {
    set x_in $line($input)
    set x_out $line($output)
    set x [expr {$x_in + 0.8}]
    place vco_tank_inv_p $x $yp
    place vco_tank_inv_n $x $yn
    rect m1 [expr {$x - 1.0}] [expr {$yp + 0.3}] [expr {$x - 0.125}] [expr {$yp + 0.7}]
    rect m1 [expr {$x - 1.0}] [expr {$yp + 0.3}] [expr {$x - 0.6}] [expr {$yp + 2.2}]
    rect m1 [expr {$x - 1.0}] [expr {$yn - 0.3}] [expr {$x - 0.125}] [expr {$yn + 0.1}]
    rect m1 [expr {$x - 1.0}] [expr {$yn - 2.2}] [expr {$x - 0.6}] [expr {$yn + 0.1}]
    rect m1 [expr {$x + 0.125}] [expr {$yp - 0.7}] [expr {$x + 1.0}] [expr {$yp - 0.3}]
    rect m1 [expr {$x + 0.125}] [expr {$yn - 0.1}] [expr {$x + 1.0}] [expr {$yn + 0.3}]
    rect m1 [expr {$x + 0.6}] [expr {$yn - 0.1}] [expr {$x + 1.0}] [expr {$yp - 0.3}]
    rect m2 [expr {$x - 0.1}] [expr {$yn + 0.575}] [expr {$x + 0.1}] [expr {$yp - 1.075}]
    rect m2 [expr {$x - 0.1}] [expr {$yp + 1.075}] [expr {$x + 0.1}] [expr {$yp + 1.85}]
    rect m2 [expr {$x - 0.1}] [expr {$yn - 1.6}] [expr {$x + 0.1}] [expr {$yn - 0.575}]

    # input: pin line on Metal3 from the top edge, control line down from here
    via via2 [expr {$x - 0.1}] [expr {$yp - 2.25}] [expr {$x + 0.1}] [expr {$yp - 1.95}]
    rect m3 [expr {$x - 1.1}] [expr {$yp - 2.3}] [expr {$x + 0.15}] [expr {$yp - 1.9}]
    rect m3 [expr {$x_in - 0.3}] [expr {$yp - 2.3}] [expr {$x_in + 0.3}] $top_y
    via via3 [expr {$x_in - 0.25}] [expr {$yp - 2.25}] [expr {$x_in + 0.25}] [expr {$yp - 1.95}]
    rect m4 [expr {$x_in - 0.3}] $lowest($input) [expr {$x_in + 0.3}] [expr {$yp - 1.9}]

    # output: stacked up from the Metal1 path to its control line
    stack {via1 via2 via3} [expr {$x_out - 0.2}] [expr {$yn + 0.9}] [expr {$x_out + 0.2}] [expr {$yn + 1.5}]
    rect m4 [expr {$x_out - 0.3}] $lowest($output) [expr {$x_out + 0.3}] [expr {$yn + 1.55}]
}

# Supply lines: VSS down to the lowest switch ring, VDD down to RB's top end
rect m3 [expr {$line(VDD) - 0.3}] [expr {$yp + 2.15}] [expr {$line(VDD) + 0.3}] $top_y
rect m3 [expr {$line(VSS) - 0.3}] [expr {$yn - 2.75}] [expr {$line(VSS) + 0.3}] $top_y
rect m4 [expr {$line(VSS) - 0.3}] $lowest(VSS) [expr {$line(VSS) + 0.3}] [expr {$yn - 2.2}]
set vdd_y [expr {[lindex $res_top 0] - 0.3}]
rect m4 [expr {$line(VDD) - 0.3}] $vdd_y [expr {$line(VDD) + 0.3}] [expr {$yp + 2.7}]
rect m4 [expr {$line(VDD) - 0.3}] $vdd_y [expr {$rb_x + 0.45}] [expr {[lindex $res_top 1] + 0.3}]
via via2 [expr {$rb_x - 0.43}] [lindex $res_top 0] [expr {$rb_x + 0.43}] [lindex $res_top 1]
via via3 [expr {$rb_x - 0.43}] [lindex $res_top 0] [expr {$rb_x + 0.43}] [lindex $res_top 1]

paint_vias

# Ports, in the schematic's order: the coil terminals on the bottom edge at
# the trunks, vtune between them, supply and control on the top edge
pin VDD 1 m3 [expr {$line(VDD) - 0.3}] [expr {$top_y - 1.0}] [expr {$line(VDD) + 0.3}] $top_y
pin VSS 2 m3 [expr {$line(VSS) - 0.3}] [expr {$top_y - 1.0}] [expr {$line(VSS) + 0.3}] $top_y
pin outp 3 m4 [expr {$xc - [lindex $trunk 1] + 1.0}] 0.0 [expr {$xc - [lindex $trunk 0] - 1.0}] 1.0
pin outn 4 m4 [expr {$xc + [lindex $trunk 0] + 1.0}] 0.0 [expr {$xc + [lindex $trunk 1] - 1.0}] 1.0
pin vtune 5 m2 [expr {$rd_x - 0.43}] 0.0 [expr {$rd_x + 0.43}] 1.0
set index 6
foreach name {band trim0 trim1 trim2} {
    pin $name $index m3 [expr {$line($name) - 0.3}] [expr {$top_y - 1.0}] [expr {$line($name) + 0.3}] $top_y
    incr index
}

cd $out
foreach cell {vco_tank_varactor vco_tank_switch_band vco_tank_switch2 vco_tank_switch1 vco_tank_switch0
              vco_tank_inv_p vco_tank_inv_n vco_tank_rbias vco_tank_rtune
              vco_tank_cf vco_tank_cb vco_tank_c2 vco_tank_c1 vco_tank_c0 vco_tank} {
    load $cell
    save $cell
}
quit -noprompt
