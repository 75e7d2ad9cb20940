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

proc with_markers {name l {kind rppd}} {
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
            set around [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
            if {$kind eq "rhigh"} {
                set boxes [list [list 111 {*}$around] [list 7 {*}$around]]
            } else {
                set boxes [list \
                    [list 28 [expr {$x1 - 0.2}] [expr {-$l / 2.0}] [expr {$x2 + 0.2}] [expr {$l / 2.0}]] \
                    [list 111 {*}$around]]
            }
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

# Device cells. A varactor row is 50 fingers of 2 um: slice 1 (NMOS) has four
# rows a side, slices 2 and 3 (PMOS) two and three. At w = 2 um the generator
# runs the source and drain M2 to 0.15 um from the gate straps (M2.b); 80% via
# coverage keeps them 0.25 um away.
generate vco_tank_var_n sg13_lv_nmos w 2 l 0.5 nf 50 m 1 guard 0 doports 0 conn_gates 1 \
    viasrc 80 viadrn 80
generate vco_tank_var_p sg13_lv_pmos w 2 l 0.5 nf 50 m 1 guard 0 doports 0 conn_gates 1 \
    viasrc 80 viadrn 80
generate vco_tank_switch_band sg13_lv_nmos w 5 l 0.13 nf 32 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_switch2 sg13_lv_nmos w 5 l 0.13 nf 24 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_switch1 sg13_lv_nmos w 5 l 0.13 nf 12 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_switch0 sg13_lv_nmos w 5 l 0.13 nf 6 m 1 guard 0 doports 0 conn_gates 1
generate vco_tank_inv_p sg13_lv_pmos w 2 l 0.13 nf 1 m 1 guard 0 doports 0
generate vco_tank_inv_n sg13_lv_nmos w 1 l 0.13 nf 1 m 1 guard 0 doports 0
generate vco_tank_rbias rppd w 0.5 l 19.2 bar 0 guard 0 doports 0
generate vco_tank_rtune rppd w 4 l 1.5 bar 0 guard 0 doports 0
generate vco_tank_rgate rhigh w 0.5 l 49 bar 0 guard 0 doports 0
generate vco_tank_rladder rhigh w 0.5 l 40 bar 0 guard 0 doports 0
generate vco_tank_rhold rhigh w 2 l 14 bar 0 guard 0 doports 0
with_markers vco_tank_rbias 19.2
with_markers vco_tank_rtune 1.5
with_markers vco_tank_rgate 49 rhigh
with_markers vco_tank_rladder 40 rhigh
with_markers vco_tank_rhold 14 rhigh
generate vco_tank_cf cap_cmim w 25.2 l 25.2 doports 0
generate vco_tank_cb cap_cmim w 28.3 l 28.3 doports 0
generate vco_tank_c2 cap_cmim w 26.3 l 26.3 doports 0
generate vco_tank_c1 cap_cmim w 18.6 l 18.6 doports 0
generate vco_tank_c0 cap_cmim w 13.2 l 13.2 doports 0
generate vco_tank_cc1 cap_cmim w 60 l 76.1 doports 0
generate vco_tank_cc2 cap_cmim w 60 l 45.1 doports 0
generate vco_tank_cc3 cap_cmim w 60 l 60.6 doports 0

cellname create vco_tank
load vco_tank

# Floorplan (um): axis at xc. Along the bottom edge the varactor rows lie
# between the axis and the coil trunks, and the gate resistors outside the
# trunks; the coupling capacitors stand outside the trunks above them, beside
# the switched capacitor rows, which lie above the varactors with the fixed
# pair and the inverters on top. Each half has its coil trunk (TopMetal1) on
# the outer edge of the switched rows, from the pin at the bottom edge to the
# fixed pair.
set xc 124.0
set trunk {53.5 57.5}
set cap_edge 19.0
set bundle_pitch 1.6
set lift 82.0

# Slice lines outside the trunks (Metal4, distance from the axis): one a
# slice node, from its gate resistor up to its coupling capacitor
set node_d {1 58.5 2 59.7 3 60.9}

# Varactors: rows of 50 fingers (0.88 um pitch), 3.4 um apart. Metal3 lines
# run over each row (source and drain) and between rows (gates). Lines on
# vc_s run in to the vc_s trunk near the axis; lines on a slice node run out
# under the coil trunk to that slice's line.
set var_d 33.0
set var_pitch 3.4
set half_row 22.0
set vs_in 8.0

proc row_lines {y over gate_below gate_above} {
    global xc var_d half_row vs_in node_d
    foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
        for {set i 0} {$i <= 50} {incr i} {
            set xs [expr {$x + ($i - 25) * 0.88}]
            via via2 [expr {$xs - 0.1}] [expr {$y - 0.7}] [expr {$xs + 0.1}] [expr {$y + 0.7}]
        }
        foreach strap {-1.32 1.12} {
            via via2 [expr {$x - 21.7}] [expr {$y + $strap}] [expr {$x + 21.7}] [expr {$y + $strap + 0.2}]
        }
    }
    line_to $over [expr {$y - 0.8}] [expr {$y + 0.8}]
    if {$gate_below ne ""} {
        line_to {*}$gate_below
    }
    if {$gate_above ne ""} {
        line_to {*}$gate_above
    }
}

# One Metal3 line: net s runs in to the vc_s trunk, a slice number out to
# its line
proc line_to {net y1 y2} {
    global xc var_d half_row vs_in node_d
    if {$net eq "s"} {
        pair m3 $vs_in $y1 [expr {$var_d + $half_row}] $y2
        pair_via via3 [expr {$vs_in + 0.1}] [expr {$y1 + 0.05}] [expr {$vs_in + 2.5}] [expr {$y2 - 0.05}]
        return
    }
    set d [dict get $node_d $net]
    pair m3 [expr {$var_d - $half_row}] $y1 [expr {$d + 0.3}] $y2
    pair_via via3 [expr {$d - 0.25}] [expr {$y1 + 0.05}] [expr {$d + 0.25}] [expr {$y2 - 0.05}]
}

# Slice 1: four NMOS rows in a substrate ring; the rows' channel lines go out
# to line 1, the gate lines in to vc_s
set yn0 6.0
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$yn0 + $k * $var_pitch}]
    foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
        place vco_tank_var_n $x $y
    }
    set above [list s [expr {$y + 1.12}] [expr {$y + $var_pitch - 1.12}]]
    if {$k == 3} {
        set above [list s [expr {$y + 1.12}] [expr {$y + 1.6}]]
    }
    set below {}
    if {$k == 0} {
        set below [list s [expr {$y - 1.6}] [expr {$y - 1.12}]]
    }
    row_lines $y 1 $below $above
}
set n_top [expr {$yn0 + 3 * $var_pitch}]
set nring [list [expr {$yn0 - 2.4}] [expr {$n_top + 2.4}]]
foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
    tie_ring p [expr {$x - 23.0}] [lindex $nring 0] [expr {$x + 23.0}] [lindex $nring 1]
}

# Slices 2 and 3: five PMOS rows in one n-well on vc_s, in a ring of n-well
# ties; the line between the two slices is split in two
set yp0 [expr {[lindex $nring 1] + 5.4}]
set slices {2 2 3 3 3}
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$yp0 + $k * $var_pitch}]
    set slice [lindex $slices $k]
    foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
        place vco_tank_var_p $x $y
    }
    set below {}
    if {$k == 0} {
        set below [list $slice [expr {$y - 1.6}] [expr {$y - 1.12}]]
    } elseif {$k == 2} {
        set below [list $slice [expr {$y - 1.5}] [expr {$y - 1.12}]]
    }
    if {$k == 1} {
        set above [list $slice [expr {$y + 1.12}] [expr {$y + 1.5}]]
    } elseif {$k == 4} {
        set above [list $slice [expr {$y + 1.12}] [expr {$y + 1.6}]]
    } else {
        set above [list $slice [expr {$y + 1.12}] [expr {$y + $var_pitch - 1.12}]]
    }
    row_lines $y s $below $above
}
set p_top [expr {$yp0 + 4 * $var_pitch}]
set pring [list [expr {$yp0 - 2.4}] [expr {$p_top + 2.4}]]
pair nwell [expr {$var_d - 23.6}] [expr {$yp0 - 3.0}] [expr {$var_d + 23.6}] [expr {$p_top + 3.0}]
foreach x [list [expr {$xc - $var_d}] [expr {$xc + $var_d}]] {
    tie_ring n [expr {$x - 23.0}] [lindex $pring 0] [expr {$x + 23.0}] [lindex $pring 1]
}

# vc_s trunks (Metal4) from the bottom ring to the top row, joined across the
# axis above the well; the n-well rings reach them at their inner corners
set vs_top [expr {[lindex $pring 1] + 1.5}]
pair m4 $vs_in [expr {$yn0 - 1.7}] [expr {$vs_in + 2.6}] $vs_top
rect m3 [expr {$xc - $vs_in - 2.6}] [expr {$vs_top - 0.8}] [expr {$xc + $vs_in + 2.6}] $vs_top
pair_via via3 [expr {$vs_in + 0.1}] [expr {$vs_top - 0.75}] [expr {$vs_in + 2.5}] [expr {$vs_top - 0.05}]
set ring_in [expr {$var_d - 23.0}]
pair m2 [expr {$ring_in}] [lindex $pring 0] [expr {$ring_in + 0.5}] [expr {[lindex $pring 0] + 0.5}]
pair m3 [expr {$vs_in + 0.1}] [lindex $pring 0] [expr {$ring_in + 0.5}] [expr {[lindex $pring 0] + 0.5}]
pair_via via1 [expr {$ring_in + 0.05}] [expr {[lindex $pring 0] + 0.05}] [expr {$ring_in + 0.45}] [expr {[lindex $pring 0] + 0.45}]
pair_via via2 [expr {$ring_in + 0.05}] [expr {[lindex $pring 0] + 0.05}] [expr {$ring_in + 0.45}] [expr {[lindex $pring 0] + 0.45}]
pair_via via3 [expr {$vs_in + 0.2}] [expr {[lindex $pring 0] + 0.05}] [expr {$vs_in + 2.4}] [expr {[lindex $pring 0] + 0.45}]

# Substrate rings of slice 1 to VSS: a Metal3 bar along their lower side
set vss_y [list [lindex $nring 0] [expr {[lindex $nring 0] + 0.5}]]
rect m3 [expr {$xc - $var_d - 22.9}] [lindex $vss_y 0] [expr {$xc + $var_d + 22.9}] [lindex $vss_y 1]
foreach x [list [expr {$xc - $var_d - 22.9}] [expr {$xc + $var_d + 22.5}]] {
    via via1 $x [lindex $vss_y 0] [expr {$x + 0.4}] [lindex $vss_y 1]
    via via2 $x [lindex $vss_y 0] [expr {$x + 0.4}] [lindex $vss_y 1]
}

# Coil trunks' feet: the pins on Metal4, up to TopMetal1
pair m4 [expr {[lindex $trunk 0] + 1.0}] 0.0 [expr {[lindex $trunk 1] - 1.0}] 2.8
pair_via via4 [expr {[lindex $trunk 0] + 1.1}] 0.4 [expr {[lindex $trunk 1] - 1.1}] 2.4
pair_via via5 [expr {[lindex $trunk 0] + 1.1}] 0.4 [expr {[lindex $trunk 1] - 1.1}] 2.4

# Gate resistors outside the trunks: each is 15 rhigh pieces of 49 um in
# series, joined alternately at their lower and upper ends; slice 1 nearest
# the trunk. The first piece's lower end is the slice node, the last piece's
# upper end its bias.
set rg_pitch 1.3

# The generator's Metal2 on a resistor head is under the minimum area (M2.d)
proc head_pads {x y end} {
    foreach sign {-1 1} {
        set yh [expr {$y + $sign * $end}]
        rect m2 [expr {$x - 0.18}] [expr {$yh - 0.21}] [expr {$x + 0.18}] [expr {$yh + 0.21}]
    }
}
set rg_d0 62.5
set rg_y 31.0
set rg_end 24.74
foreach {slice bias} {1 VSS 2 tap2 3 tap3} {
    set first [expr {($slice - 1) * 15}]
    for {set j 0} {$j < 15} {incr j} {
        set d [expr {$rg_d0 + ($first + $j) * $rg_pitch}]
        foreach x [list [expr {$xc - $d}] [expr {$xc + $d}]] {
            place vco_tank_rgate $x $rg_y
            head_pads $x $rg_y $rg_end
        }
        if {$j < 14} {
            set end [expr {$j % 2 ? -$rg_end : $rg_end}]
            pair m1 [expr {$d - 0.23}] [expr {$rg_y + $end - 0.145}] [expr {$d + $rg_pitch + 0.23}] [expr {$rg_y + $end + 0.145}]
        }
    }
    # slice node: Metal1 up to Metal3, out to the slice's line
    set d [expr {$rg_d0 + $first * $rg_pitch}]
    set y [expr {$rg_y - $rg_end}]
    set node_line [dict get $node_d $slice]
    set ny [expr {1.0 + 1.0 * ($slice - 1)}]
    pair m2 [expr {$d - 0.25}] [expr {$ny - 0.25}] [expr {$d + 0.25}] [expr {$y + 0.25}]
    pair m3 [expr {$node_line - 0.3}] [expr {$ny - 0.25}] [expr {$d + 0.25}] [expr {$ny + 0.25}]
    pair_via via2 [expr {$d - 0.15}] [expr {$ny - 0.15}] [expr {$d + 0.15}] [expr {$ny + 0.15}]
    pair_via via3 [expr {$node_line - 0.25}] [expr {$ny - 0.2}] [expr {$node_line + 0.25}] [expr {$ny + 0.2}]
    set line_bottom($slice) [expr {$ny - 0.3}]
    # bias end: Metal2 up to a Metal3 bar that runs in to the axis
    set d [expr {$rg_d0 + ($first + 14) * $rg_pitch}]
    set y [expr {$rg_y + $rg_end}]
    set by [expr {$rg_y + $rg_end + 2.0 + 1.0 * ($slice - 1)}]
    pair m2 [expr {$d - 0.25}] [expr {$y - 0.25}] [expr {$d + 0.25}] [expr {$by + 0.25}]
    pair_via via2 [expr {$d - 0.15}] [expr {$by - 0.15}] [expr {$d + 0.15}] [expr {$by + 0.15}]
    rect m3 [expr {$xc - $d - 0.25}] [expr {$by - 0.25}] [expr {$xc + $d + 0.25}] [expr {$by + 0.25}]
    set bias_y($bias) $by
}

# Coupling capacitors outside the trunks, slice 1 lowest: top plates in to the
# trunk on TopMetal1, bottom plates on a Metal5 tab at the inner edge down to
# the slice's line
set cc_edge 61.5
set ycc [expr {$rg_y + $rg_end + 6.0}]
foreach {slice cell l} {1 vco_tank_cc1 76.1 2 vco_tank_cc2 45.1 3 vco_tank_cc3 60.6} {
    set half [expr {$l / 2.0 + 0.6}]
    set yc_cc [expr {$ycc + $half}]
    set cc_d [expr {$cc_edge + 30.6}]
    place $cell [expr {$xc - $cc_d}] $yc_cc
    place $cell [expr {$xc + $cc_d}] $yc_cc
    pair m6 [lindex $trunk 0] [expr {$yc_cc - $l / 2.0 + 0.2}] $cc_d [expr {$yc_cc + $l / 2.0 - 0.2}]
    set node_line [dict get $node_d $slice]
    pair m5 [expr {$node_line - 0.5}] [expr {$yc_cc - 2.0}] [expr {$cc_edge + 0.4}] [expr {$yc_cc + 2.0}]
    pair m4 [expr {$node_line - 0.3}] $line_bottom($slice) [expr {$node_line + 0.3}] [expr {$yc_cc + 1.9}]
    pair_via via4 [expr {$node_line - 0.2}] [expr {$yc_cc - 1.8}] [expr {$node_line + 0.2}] [expr {$yc_cc + 1.8}]
    set ycc [expr {$ycc + 2 * $half + 2.0}]
}
set cc_top $ycc

# Ladder on the axis above the varactors: six rhigh pieces of 40 um, VDD at
# the first piece's upper end, VSS at the last's; RL3 is pieces 0 to 2, RL2
# piece 3, RL1 pieces 4 and 5.
set lad_y [expr {$vs_top + 27.0}]
set lad_end 20.24
for {set i 0} {$i < 6} {incr i} {
    place vco_tank_rladder [expr {$xc + ($i - 2.5) * $rg_pitch}] $lad_y
    head_pads [expr {$xc + ($i - 2.5) * $rg_pitch}] $lad_y $lad_end
}
foreach {i end} {0 -1 2 -1 4 -1 1 1 3 1} {
    set x [expr {$xc + ($i - 2.5) * $rg_pitch}]
    set y [expr {$lad_y + $end * $lad_end}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + $rg_pitch + 0.23}] [expr {$y + 0.145}]
}
# taps: tap3 at the lower join of pieces 2 and 3, tap2 at the upper join of 3 and 4
foreach {net i end} {tap3 2 -1 tap2 3 1 VDD 0 1 VSS 5 1} {
    set x [expr {$xc + ($i - 2.5) * $rg_pitch}]
    set y [expr {$lad_y + $end * $lad_end}]
    set tap($net) [list $x $y]
}

# Taps down (tap3) and up (tap2) on Metal4 to their bars; VDD and VSS out to
# their lines on Metal3
proc ladder_end {net y_to} {
    global tap
    lassign $tap($net) x y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.3}] [expr {min($y, $y_to) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $y_to) + 0.3}]
    via via3 [expr {$x - 0.2}] [expr {$y_to - 0.2}] [expr {$x + 0.2}] [expr {$y_to + 0.2}]
}
ladder_end tap3 $bias_y(tap3)
ladder_end tap2 $bias_y(tap2)
foreach {net side} {VDD -1 VSS 1} {
    lassign $tap($net) x y
    set x_line [expr {$xc + $side * 4.5 * $bundle_pitch}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {min($x, $x_line) - 0.3}] [expr {$y - 0.25}] [expr {max($x, $x_line) + 0.3}] [expr {$y + 0.25}]
    via via3 [expr {$x_line - 0.2}] [expr {$y - 0.2}] [expr {$x_line + 0.2}] [expr {$y + 0.2}]
}
set ladder_top [expr {$lad_y + $lad_end}]
set x_vss [expr {$xc + 4.5 * $bundle_pitch}]
via via3 [expr {$x_vss - 0.2}] [expr {$bias_y(VSS) - 0.2}] [expr {$x_vss + 0.2}] [expr {$bias_y(VSS) + 0.2}]
via via3 [expr {$x_vss - 0.2}] [lindex $vss_y 0] [expr {$x_vss + 0.2}] [lindex $vss_y 1]

# RD between the vc_s bar and the ladder: its lower end on vc_s, its upper
# end on vtune, which rises from its pin on Metal2 beside it
set rd_x [expr {$xc - 3.5}]
set rd_y [expr {$vs_top + 3.0}]
place vco_tank_rtune $rd_x $rd_y
set rd_end 0.99
rect m2 [expr {$rd_x - 1.9}] [expr {$vs_top - 0.8}] [expr {$rd_x + 1.9}] [expr {$rd_y - $rd_end + 0.18}]
via via2 [expr {$rd_x - 1.8}] [expr {$vs_top - 0.7}] [expr {$rd_x + 1.8}] [expr {$vs_top - 0.1}]
set vt_x [expr {$rd_x - 2.8}]
rect m2 [expr {$vt_x - 0.43}] 0.0 [expr {$vt_x + 0.43}] [expr {$rd_y + $rd_end + 0.18}]
rect m2 [expr {$vt_x - 0.43}] [expr {$rd_y + $rd_end - 0.18}] [expr {$rd_x + 1.9}] [expr {$rd_y + $rd_end + 0.18}]

# Common-mode hold resistors between the axis and the trunks, above the bias
# bars: the upper ends on a Metal3 bar to the VDD line, the lower ends out to
# the trunks on Metal5
set hold_d 40.0
set hold_y 84.0
set hold_end 7.24
set hold_bar [expr {$hold_y + $hold_end}]
pair m2 [expr {$hold_d - 1.05}] [expr {$hold_bar - 0.3}] [expr {$hold_d + 1.05}] [expr {$hold_bar + 0.3}]
pair_via via2 [expr {$hold_d - 0.3}] [expr {$hold_bar - 0.15}] [expr {$hold_d + 0.3}] [expr {$hold_bar + 0.15}]
rect m3 [expr {$xc - $hold_d - 0.5}] [expr {$hold_bar - 0.3}] [expr {$xc + $hold_d + 0.5}] [expr {$hold_bar + 0.3}]
set x_vdd [expr {$xc - 4.5 * $bundle_pitch}]
via via3 [expr {$x_vdd - 0.2}] [expr {$hold_bar - 0.2}] [expr {$x_vdd + 0.2}] [expr {$hold_bar + 0.2}]
set foot [expr {$hold_y - $hold_end}]
pair m2 [expr {$hold_d - 1.05}] [expr {$foot - 0.3}] [expr {$hold_d + 1.05}] [expr {$foot + 0.3}]
pair_via via2 [expr {$hold_d - 0.3}] [expr {$foot - 0.15}] [expr {$hold_d + 0.3}] [expr {$foot + 0.15}] 0.05
pair_via via3 [expr {$hold_d - 0.3}] [expr {$foot - 0.15}] [expr {$hold_d + 0.3}] [expr {$foot + 0.15}] 0.05
pair_via via4 [expr {$hold_d - 0.3}] [expr {$foot - 0.15}] [expr {$hold_d + 0.3}] [expr {$foot + 0.15}] 0.05
pair m5 [expr {$hold_d - 0.5}] [expr {$foot - 1.0}] [lindex $trunk 1] [expr {$foot + 1.0}]
pair_via via5 [expr {[lindex $trunk 0] + 1.1}] [expr {$foot - 0.9}] [expr {[lindex $trunk 1] - 1.1}] [expr {$foot + 0.9}]
foreach x [list [expr {$xc - $hold_d}] [expr {$xc + $hold_d}]] {
    place vco_tank_rhold $x $hold_y
}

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
set yc [expr {47.0 + $lift}]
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
set half [expr {25.2 / 2.0 + 0.6}]
set ycf [expr {$yc + max($previous + $half + 1.5, 24.0)}]
set cap_d [expr {$cap_edge + $half}]
place vco_tank_cf [expr {$xc - $cap_d}] $ycf
place vco_tank_cf [expr {$xc + $cap_d}] $ycf
pair m6 $cap_d [expr {$ycf - 12.4}] [lindex $trunk 1] [expr {$ycf + 12.4}]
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

# Supply lines: VSS down to the substrate rings of slice 1, VDD down to the
# ladder's top
rect m3 [expr {$line(VDD) - 0.3}] [expr {$yp + 2.15}] [expr {$line(VDD) + 0.3}] $top_y
rect m3 [expr {$line(VSS) - 0.3}] [expr {$yn - 2.75}] [expr {$line(VSS) + 0.3}] $top_y
rect m4 [expr {$line(VSS) - 0.3}] [expr {[lindex $vss_y 0] - 0.05}] [expr {$line(VSS) + 0.3}] [expr {$yn - 2.2}]
rect m4 [expr {$line(VDD) - 0.3}] [expr {$ladder_top - 0.3}] [expr {$line(VDD) + 0.3}] [expr {$yp + 2.7}]

paint_vias

# Ports, in the schematic's order: the coil terminals on the bottom edge at
# the trunks, vtune between them, supply and control on the top edge
pin VDD 1 m3 [expr {$line(VDD) - 0.3}] [expr {$top_y - 1.0}] [expr {$line(VDD) + 0.3}] $top_y
pin VSS 2 m3 [expr {$line(VSS) - 0.3}] [expr {$top_y - 1.0}] [expr {$line(VSS) + 0.3}] $top_y
pin outp 3 m4 [expr {$xc - [lindex $trunk 1] + 1.0}] 0.0 [expr {$xc - [lindex $trunk 0] - 1.0}] 1.0
pin outn 4 m4 [expr {$xc + [lindex $trunk 0] + 1.0}] 0.0 [expr {$xc + [lindex $trunk 1] - 1.0}] 1.0
pin vtune 5 m2 [expr {$vt_x - 0.43}] 0.0 [expr {$vt_x + 0.43}] 1.0
set index 6
foreach name {band trim0 trim1 trim2} {
    pin $name $index m3 [expr {$line($name) - 0.3}] [expr {$top_y - 1.0}] [expr {$line($name) + 0.3}] $top_y
    incr index
}

cd $out
foreach cell {vco_tank_var_n vco_tank_var_p vco_tank_switch_band vco_tank_switch2 vco_tank_switch1
              vco_tank_switch0 vco_tank_inv_p vco_tank_inv_n vco_tank_rbias vco_tank_rtune
              vco_tank_rgate vco_tank_rladder vco_tank_rhold vco_tank_cf vco_tank_cb vco_tank_c2
              vco_tank_c1 vco_tank_c0 vco_tank_cc1 vco_tank_cc2 vco_tank_cc3 vco_tank} {
    load $cell
    save $cell
}
quit -noprompt
