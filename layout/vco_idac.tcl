# vco_idac layout: magic -dnull -noconsole -rcfile $MAGICRC layout/vco_idac.tcl

drc off
set out [file normalize build/layout]
file mkdir $out
set cells {}
cellname create vco_idac
set vias {}
set marks {}

# Drawing helpers (um, snapped to 5 nm)
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias are queued and painted after all metal, as in vco_core
proc via {type x1 y1 x2 y2} {
    global vias
    if {$type eq "via5"} {
        rect m5 $x1 $y1 $x2 $y2
        rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    }
    lappend vias [list $type $x1 $y1 $x2 $y2]
}

proc paint_vias {} {
    global vias
    foreach item $vias {
        lassign $item type x1 y1 x2 y2
        rect $type $x1 $y1 $x2 $y2
    }
}

# A via from M1 up to M3 at one point, with metal pads on M2
proc via13 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# nSD (7/0). Their boxes are collected here and written by the script into
# a GDS cell of their own, which is read back read-only and placed, so that
# Magic copies them unchanged into every GDS of the block.
proc gds_record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc write_marks {path cell shapes} {
    set stamp [binary format S12 [lrepeat 12 0]]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp]
    append data [gds_record 0206 marks\0]
    append data [gds_record 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    append data [gds_record 0502 $stamp]
    set name $cell
    if {[string length $name] % 2} { append name \0 }
    append data [gds_record 0606 $name]
    foreach shape $shapes {
        lassign $shape layer datatype x1 y1 x2 y2
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000)}}] a b c d
        append data [gds_record 0800 ""]
        append data [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S $datatype]]
        append data [gds_record 1003 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
        append data [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""]
    append data [gds_record 0400 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Device cells from the kit's generators, one a size
proc generate {name device args} {
    if {[info exists ::bbox($name)]} {
        return
    }
    set made [magic::gencell_makecell sg13g2::$device {*}$args]
    cellname rename $made $name
    lappend ::cells $name
    load $name
    select top cell
    set ::bbox($name) [box values]
}

proc place {cell x y} {
    load vco_idac
    lassign $::bbox($cell) llx lly
    box values [um [expr {$x + $llx}]] [um [expr {$y + $lly}]] [um [expr {$x + $llx}]] [um [expr {$y + $lly}]]
    getcell $cell
}

# Substrate and n-well ties along a strip, as in vco_core
proc tie {kind x1 y1 x2 y2} {
    load vco_idac
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "p"} {
        sg13g2::subconn_draw
        return
    }
    paint nsc
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Routing. Every device brings each terminal to its own M4 stub, which rises
# to an M3 track of that net in the channel above the device's row. Nets
# that reach more than one channel, and the ports, join their tracks
# through an M4 spine in the left margin. Stubs of one device stay inside
# its own slot, so no two cross.
set hooks {}
set pitch 0.8
proc hook {net x y {landing 1}} {
    global hooks row
    lappend hooks [list $row $net $x $y $landing]
}

proc wide {net} {
    expr {$net in {VDD VSS} ? 1.0 : 0.5}
}

set row 0
set row_top 0.0
set channels {}
proc channel {top} {
    global hooks row channels
    set nets {}
    foreach item $hooks {
        lassign $item r net
        if {$r == $row && $net ni $nets} {
            lappend nets $net
        }
    }
    set y [expr {$top + 1.4}]
    set tracks {}
    foreach net $nets {
        set width [wide $net]
        dict set tracks $net [expr {$y + $width / 2}]
        set y [expr {$y + $width + 0.8}]
    }
    lappend channels [list $row $tracks]
    incr row
    return [expr {$y + 1.0}]
}

# MOS. Bars alternate source and drain at l + 0.38 um; the generator puts a
# gate strap of M1 and M2 above and below the fingers. Sources are on the
# even bars, drains on the odd ones. A tie strip under the device serves as
# body: n-well tie in a well of the device's own, or substrate tie.
proc mos {name type w l nf d g s b x0 y0} {
    set wf [expr {double($w) / $nf}]
    set cell vco_idac_${type}_[string map {. p} "[format %g $wf]_${l}_$nf"]
    # Less via coverage keeps the source and drain M2 0.21 um from the gate
    # straps (M2.b), which full coverage does not at some widths.
    set cover [expr {$wf >= 2.5 ? 90 : ($wf >= 2 ? 80 : 100)}]
    generate $cell sg13_lv_$type w [format %g $wf] l $l nf $nf m 1 guard 0 doports 0 conn_gates 1 \
        viasrc $cover viadrn $cover
    lassign $::bbox($cell) llx
    set half [expr {-$llx}]
    set slot [expr {max(2 * $half, 3.4)}]
    set xc [expr {$x0 + $slot / 2}]
    set yc [expr {$y0 + 2.2 + $wf / 2}]
    place $cell $xc $yc
    set step [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $step / 2}]
    set last [expr {$xc + $nf * $step / 2}]
    set stubs [lmap k {0 1 2 3} {expr {$x0 + 0.3 + $k * $::pitch}}]
    lassign $stubs xs xd xg xb

    # source and drain straps, gate strap over the top gate contact
    set bar [dict get [list 90 [expr {0.45 * $wf - 0.14}] 80 [expr {0.4 * $wf - 0.15}] 100 [expr {$wf / 2 - 0.135}]] $cover]
    set edge [expr {$bar - 0.045}]
    set t [expr {min(0.8, max(0.2, $bar - 0.35))}]
    set left [expr {min($first, $x0) - 0.3}]
    set right [expr {max($last, $x0 + 0.3 + 3 * $::pitch) + 0.3}]
    rect m3 $left [expr {$yc - $edge}] $right [expr {$yc - $edge + $t}]
    rect m3 $left [expr {$yc + $edge - $t}] $right [expr {$yc + $edge}]
    set gate [expr {$yc + $wf / 2 + 0.22}]
    rect m3 $left [expr {$gate - 0.15}] $right [expr {$gate + 0.15}]
    set ys [expr {$yc - $edge + $t / 2}]
    set yd [expr {$yc + $edge - $t / 2}]
    set cut [expr {max(0.1, $t / 2 - 0.05)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xbar [expr {$first + $k * $step}]
        set yv [expr {$k % 2 ? $yd : $ys}]
        via via2 [expr {$xbar - 0.1}] [expr {$yv - $cut}] [expr {$xbar + 0.1}] [expr {$yv + $cut}]
    }
    set span [expr {max(0.1, min(0.4, $nf * $step / 2 - 0.15))}]
    via via2 [expr {$xc - $span}] [expr {$gate - 0.1}] [expr {$xc + $span}] [expr {$gate + 0.1}]

    # The gate straps of a single short finger are under the least M2 area
    # (M2.d) as Magic writes them, so both are widened.
    set reach [expr {max(0.3, $nf * $step / 2)}]
    foreach sign {-1 1} {
        set y1 [expr {$yc + $sign * ($wf / 2 + 0.075)}]
        set y2 [expr {$yc + $sign * ($wf / 2 + 0.365)}]
        rect m2 [expr {$xc - $reach}] [expr {min($y1, $y2)}] [expr {$xc + $reach}] [expr {max($y1, $y2)}]
    }

    # body tie
    set ytie [expr {$yc - $wf / 2 - 1.25}]
    tie [expr {$type eq "pmos" ? "n" : "p"}] [expr {$left + 0.1}] [expr {$ytie - 0.25}] [expr {$right - 0.1}] [expr {$ytie + 0.25}]
    via13 $xb $ytie
    rect m3 [expr {$xb - 0.2}] [expr {$ytie - 0.2}] [expr {$xb + 0.2}] [expr {$ytie + 0.2}]
    if {$type eq "pmos"} {
        rect nwell [expr {$left - 0.45}] [expr {$ytie - 0.75}] [expr {$right + 0.45}] [expr {$yc + $wf / 2 + 0.6}]
    }

    hook $s $xs $ys
    hook $d $xd $yd
    hook $g $xg $gate
    hook $b $xb $ytie
    return [list [expr {$x0 + max($slot, $right - $x0 + 0.3) + 3.0}] [expr {$yc + $wf / 2 + 0.6}]]
}

# Poly resistors, upright, with their contact pads at both ends; the lower
# pad's stub passes the body on the left and the upper pad's on the right.
proc resistor {name type w l top bottom x0 y0} {
    set cell vco_idac_${type}_[string map {. p} "${w}_$l"]
    generate $cell $type w $w l $l m 1 guard 0 bar 0 doports 0
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set xc [expr {$x0 + 1.6}]
    set yc [expr {$y0 + $l / 2 + 1.2}]
    place $cell $xc $yc
    set end [expr {$l / 2 + 0.24}]
    set pad [expr {min($w / 2 - 0.07, 0.5)}]
    foreach sign {-1 1} net [list $bottom $top] {
        set y [expr {$yc + $sign * $end}]
        set xs [expr {$xc + $sign * 0.8}]
        via via2 [expr {$xc - $pad}] [expr {$y - 0.1}] [expr {$xc + $pad}] [expr {$y + 0.1}]
        rect m2 [expr {$xc - max($pad, 0.3)}] [expr {$y - 0.185}] [expr {$xc + max($pad, 0.3)}] [expr {$y + 0.185}]
        rect m3 [expr {min($xc - $pad, $xs) - 0.2}] [expr {$y - 0.2}] [expr {max($xc + $pad, $xs) + 0.2}] [expr {$y + 0.2}]
        hook $net $xs $y
    }
    # EXTBlock as the kit's PCell draws it: the pSD box
    set xm [expr {$w / 2 + 0.18}]
    set ym [expr {$l / 2 + 0.43 + 0.18}]
    set box [list [expr {$xc - $xm}] [expr {$yc - $ym}] [expr {$xc + $xm}] [expr {$yc + $ym}]]
    lappend ::marks [list 111 0 {*}$box]
    if {$type eq "rhigh"} {
        lappend ::marks [list 7 0 {*}$box]
    }
    return [list [expr {$x0 + 3.2 + 1.2}] [expr {$y0 + $l + 2.4}]]
}

# Rows are laid from the left; mos and resistor give back the next free x
# and their top.
proc lay {items} {
    global row_top x_start
    set x $x_start
    set top $row_top
    foreach item $items {
        lassign [{*}$item $x $row_top] x high
        set top [expr {max($top, $high)}]
    }
    set row_top [channel $top]
    return $x
}

set x_start 70.0
set row_top 4.0

# Fold: MF1 (A, drain fold) and MF2 (B, drain vbp) in units of 12 fingers
# of 10u/6u, ABABABA over BABABAB, so that the pair shares one centroid.
foreach order {{A B A B A B A} {B A B A B A B}} {
    set items {}
    foreach side $order {
        set drain [expr {$side eq "A" ? "fold" : "vbp"}]
        lappend items [list mos MF$side nmos 120 6 12 $drain fold VSS VSS]
    }
    lay $items
}

# vbp diode: MVP1 and MVP2 in units of 16 fingers of 10u/2.5u, alternated
# along each row and from row to row. Both are diodes on the same nets, so
# the order only keeps their halves matched.
for {set r 0} {$r < 4} {incr r} {
    set items {}
    for {set k 0} {$k < 8} {incr k} {
        set side [expr {($r + $k) % 2 ? 2 : 1}]
        lappend items [list mos MVP$side pmos 160 2.5 16 vbp vbp VDD VDD]
    }
    lay $items
}

# Bias legs, the reference, the vbn gate, the band switch and the drain
# ties. Single fingers wider than 8u are split: MDB's 24u in three, MD4's
# 16u in two. MBV's two fingers sit between MBU's two halves of seven, so
# that the band's 7 to 8 step shares MBU's centroid.
set items {
    {mos MEN nmos 16 0.13 2 enb en VSS VSS}
    {mos MREF nmos 2 1 1 iref iref VSS VSS}
    {mos MTN nmos 1 0.13 1 iref en vbn VSS}
    {mos MVN nmos 1 0.13 1 vbn enb VSS VSS}
    {mos MBS nmos 2 1 1 vbq iref VSS VSS}
    {mos MBT nmos 80 4 8 vbt vbt VSS VSS}
    {mos MBU nmos 59.5 4 7 vbpd vbt VSS VSS}
    {mos MBV nmos 17 4 2 vbpd vbv VSS VSS}
    {mos MBU nmos 59.5 4 7 vbpd vbt VSS VSS}
    {mos MBX nmos 1 0.13 1 vbt bandb vbv VSS}
    {mos MBY nmos 1 0.13 1 vbv band VSS VSS}
    {mos MBIN nmos 1 0.13 1 bandb band VSS VSS}
    {mos MDB nmos 24 0.13 3 sB enb fold VSS}
}
for {set k 0} {$k < 5} {incr k} {
    set w [expr {1 << $k}]
    set nf [expr {$k == 4 ? 2 : 1}]
    lappend items [list mos MD$k nmos $w 0.13 $nf s$k sw$k fold VSS]
    lappend items [list mos MNNA$k nmos $w 0.13 $nf sw$k d$k x$k VSS]
    lappend items [list mos MNNB$k nmos $w 0.13 $nf x$k en VSS VSS]
}
lay $items

# PMOS: enable and band inverters, bit NANDs, bias legs, switches,
# replica. MSR's 2.6667u is drawn as 2.665u, on the 5 nm grid; switches
# keep 8u fingers.
set items {
    {mos MEP pmos 32 0.13 4 enb en VDD VDD}
    {mos MBIP pmos 2 0.13 1 bandb band VDD VDD}
    {mos MTP pmos 1 0.13 1 vbn enb iref VDD}
    {mos MBQ pmos 32 2 4 vbq vbq VDD VDD}
    {mos MBR pmos 16 2 2 vbt vbq VDD VDD}
    {mos MSR pmos 2.665 0.13 1 tbp VSS VDD VDD}
    {mos MBP pmos 6.16 0.7 1 vbpd vbpd sbp sbp}
    {mos MVU pmos 2 0.13 1 vbp en VDD VDD}
    {mos MSB pmos 192 0.13 24 tB enb VDD VDD}
}
for {set k 0} {$k < 5} {incr k} {
    set w [expr {1 << $k}]
    set nf [expr {$k == 4 ? 2 : 1}]
    lappend items [list mos MNPA$k pmos $w 0.13 $nf sw$k d$k VDD VDD]
    lappend items [list mos MNPB$k pmos $w 0.13 $nf sw$k en VDD VDD]
    lappend items [list mos MS$k pmos [expr {8 << $k}] 0.13 [expr {1 << $k}] t$k sw$k VDD VDD]
}
lay $items

# Replica resistors and the filter's rhigh, RF1 in four straight pieces
set items {
    {resistor RBP1 rppd 2 38 tbp rb1}
    {resistor RBP2 rppd 2 38 rb1 rb2}
    {resistor RBP3 rppd 2 38 rb2 sbp}
}
set chain {vbpd rf1a rf1b rf1c vbpf}
for {set k 0} {$k < 4} {incr k} {
    lappend items [list resistor RF$k rhigh 0.5 84.5 [lindex $chain $k] [lindex $chain [expr {$k + 1}]]]
}
lay $items

# DAC units
#
# One row of 57 places about the centre, a dummy at each end: bit 0 in the
# middle, bits 1 to 4 and the 24 base units in mirrored pairs. A unit is its
# PMOS (3 fingers of 5.67u/0.7u) in an n-well of its own on the bit's
# source, with its rppd above. Drains (fold) and gates (vbpf) run along the
# row on M3; the source and the switch side of the resistor rise to the
# bit's tracks.
set unit_w 5.67
set unit_l 0.7
set unit_nf 3
set res_l 41.3
generate vco_idac_unit sg13_lv_pmos w $unit_w l $unit_l nf $unit_nf m 1 guard 0 doports 0 conn_gates 1 \
    viasrc 90 viadrn 90
generate vco_idac_unit_res rppd w 2 l $res_l m 1 guard 0 bar 0 doports 0

# One side's units from the centre out. No two neighbours share a bit, and
# each bit's mean of the squared distance to the centre is within 2 % of the
# row's, so a quadratic gradient offsets no bit much more than the others.
set pairs {B 4 B 3 B 4 B 2 B 4 3 B 4 B 4 1 B 3 4 B 2 4 B 3 B 4 B}
set centre [expr {[llength $pairs] + 2}]
set last_unit [expr {2 * $centre - 2}]
set order [lrepeat [expr {2 * $centre + 1}] X]
lset order $centre 0
for {set i 1} {$i <= [llength $pairs]} {incr i} {
    lset order [expr {$centre - $i}] [lindex $pairs [expr {$i - 1}]]
    lset order [expr {$centre + $i}] [lindex $pairs [expr {$i - 1}]]
}

# Unit geometry from the outer bar, bars at l + 0.38 um and sources on the
# even ones, as in mos. Wells of two bits stay 2 um apart (NW.b1, 1.8 um).
set unit_step [expr {$unit_l + 0.38}]
set outer [expr {$unit_nf * $unit_step / 2}]
set strap [expr {$outer + 0.28}]
set well [expr {$outer + 0.58}]
set tie_half [expr {$outer + 0.08}]
set unit_pitch [expr {2 * $well + 2.0}]
set source_bars {}
set drain_bars {}
for {set k 0} {$k <= $unit_nf} {incr k} {
    set bar [expr {$k * $unit_step - $outer}]
    if {$k % 2} {
        lappend drain_bars $bar
    } else {
        lappend source_bars $bar
    }
}
set edge [expr {0.45 * $unit_w - 0.185}]
set yu [expr {$row_top + 3.0}]
set yr [expr {$yu + $unit_w / 2 + 6.4 + $res_l / 2}]
set fold_y [expr {$yu + $edge - 0.4}]
set gate_y [expr {$yu + $unit_w / 2 + 0.22}]
set src_y [expr {$yu - $edge + 0.4}]
set tie_y [expr {$yu - $unit_w / 2 - 1.15}]
set first_unit [expr {$x_start + 3.0}]
for {set i 1} {$i <= $last_unit + 1} {incr i} {
    set bit [lindex $order $i]
    set x [expr {$first_unit + $i * $unit_pitch}]
    place vco_idac_unit $x $yu
    place vco_idac_unit_res $x $yr
    set net [expr {$bit eq "X" ? "VDD" : "s$bit"}]
    set top [expr {$bit eq "X" ? "VDD" : "t$bit"}]

    # straps: sources low, drains high, gate over the top contact
    rect m3 [expr {$x - $strap}] [expr {$src_y - 0.4}] [expr {$x + $strap}] [expr {$src_y + 0.4}]
    foreach dx $source_bars {
        via via2 [expr {$x + $dx - 0.1}] [expr {$src_y - 0.35}] [expr {$x + $dx + 0.1}] [expr {$src_y + 0.35}]
    }
    foreach dx $drain_bars {
        via via2 [expr {$x + $dx - 0.1}] [expr {$fold_y - 0.35}] [expr {$x + $dx + 0.1}] [expr {$fold_y + 0.35}]
    }
    via via2 [expr {$x - 0.4}] [expr {$gate_y - 0.1}] [expr {$x + 0.4}] [expr {$gate_y + 0.1}]

    # n-well and its tie under the unit, on the bit's source
    rect nwell [expr {$x - $well}] [expr {$tie_y - 0.7}] [expr {$x + $well}] [expr {$yu + $unit_w / 2 + 0.5}]
    tie n [expr {$x - $tie_half}] [expr {$tie_y - 0.25}] [expr {$x + $tie_half}] [expr {$tie_y + 0.25}]
    via13 [expr {$x - 0.4}] $tie_y
    rect m3 [expr {$x - 0.6}] [expr {$tie_y - 0.2}] [expr {$x - 0.2}] [expr {$src_y}]

    # resistor pads: lower to the source, upper to the switch
    set low [expr {$yr - $res_l / 2 - 0.24}]
    set high [expr {$yr + $res_l / 2 + 0.24}]
    foreach y [list $low $high] {
        via via2 [expr {$x - 0.8}] [expr {$y - 0.1}] [expr {$x + 0.8}] [expr {$y + 0.1}]
        rect m3 [expr {$x - 0.85}] [expr {$y - 0.2}] [expr {$x + 0.85}] [expr {$y + 0.2}]
    }
    set xm 1.18
    set ym [expr {$res_l / 2 + 0.61}]
    lappend marks [list 111 0 [expr {$x - $xm}] [expr {$yr - $ym}] [expr {$x + $xm}] [expr {$yr + $ym}]]

    # source stub from the source strap through the lower pad
    rect m4 [expr {$x - 0.6}] [expr {$src_y - 0.3}] [expr {$x - 0.2}] $low
    via via3 [expr {$x - 0.5}] [expr {$src_y - 0.1}] [expr {$x - 0.3}] [expr {$src_y + 0.1}]
    via via3 [expr {$x - 0.5}] [expr {$low - 0.1}] [expr {$x - 0.3}] [expr {$low + 0.1}]
    hook $net [expr {$x - 0.4}] $low
    hook $top [expr {$x + 0.4}] $high

    if {$bit eq "X"} {
        # dummy: drain and gate on its source, all on VDD
        rect m3 [expr {$x - $strap}] [expr {$fold_y - 0.4}] [expr {$x + $strap}] [expr {$fold_y + 0.4}]
        rect m3 [expr {$x - $strap}] [expr {$gate_y - 0.15}] [expr {$x + $strap}] [expr {$gate_y + 0.15}]
        foreach y [list $fold_y $gate_y] {
            via via3 [expr {$x - 0.5}] [expr {$y - 0.1}] [expr {$x - 0.3}] [expr {$y + 0.1}]
        }
    }
}
# fold and vbpf lines between the dummies, their stubs after the first unit
set x1 [expr {$first_unit + 2 * $unit_pitch - $strap}]
set x2 [expr {$first_unit + $last_unit * $unit_pitch + $strap}]
rect m3 $x1 [expr {$fold_y - 0.4}] $x2 [expr {$fold_y + 0.4}]
rect m3 $x1 [expr {$gate_y - 0.15}] $x2 [expr {$gate_y + 0.15}]
set x [expr {$first_unit + 2.5 * $unit_pitch}]
hook fold [expr {$x - 0.4}] $fold_y
hook vbpf [expr {$x + 0.4}] $gate_y
set row_top [channel [expr {$yr + $res_l / 2 + 1.0}]]

# Capacitors
#
# Filter: 28 units of 70u x 70u in a 6 x 5 grid (two places left empty),
# bottom plates (M5) on VDD and top plates (TopMetal1) on vbpf joined
# across the gaps. Feed-forward caps stand to the right in columns of two.
generate vco_idac_filter_cap cap_cmim w 70 l 70 wmax 70 lmax 70 doports 0
set cap_pitch 73.2
set cap_units 28
set cap_columns 6
set cap_rows 5
set yc0 [expr {$row_top + 38.0}]
set xc0 [expr {$x_start + 38.0}]
set n 0
for {set r 0} {$r < $cap_rows} {incr r} {
    for {set c 0} {$c < $cap_columns} {incr c} {
        if {[incr n] > $cap_units} {
            break
        }
        set x [expr {$xc0 + $c * $cap_pitch}]
        set y [expr {$yc0 + $r * $cap_pitch}]
        place vco_idac_filter_cap $x $y
        if {$c > 0} {
            rect m5 [expr {$x - 40.0}] [expr {$y - 5.0}] [expr {$x - 30.0}] [expr {$y + 5.0}]
            rect m6 [expr {$x - 40.0}] [expr {$y + 12.0}] [expr {$x - 30.0}] [expr {$y + 22.0}]
        }
        if {$r > 0} {
            rect m5 [expr {$x - 5.0}] [expr {$y - 40.0}] [expr {$x + 5.0}] [expr {$y - 30.0}]
            rect m6 [expr {$x + 12.0}] [expr {$y - 40.0}] [expr {$x + 22.0}] [expr {$y - 30.0}]
        }
    }
}

# A cap's plates leave at its upper edge: the bottom plate on an M5 tab, the
# top plate through TopVia1 to an M5 island, both down to M4 by via4.
proc cap_taps {x top_y half top bottom} {
    set ym [expr {$top_y + 0.6}]
    rect m5 [expr {$x - $half - 1.0}] [expr {$top_y - 1.0}] [expr {$x - $half + 1.0}] [expr {$ym + 2.0}]
    via via4 [expr {$x - $half - 0.3}] [expr {$ym + 0.7}] [expr {$x - $half + 0.3}] [expr {$ym + 1.3}]
    hook $bottom [expr {$x - $half}] [expr {$ym + 0.7}] 0
    rect m6 [expr {$x + $half - 1.0}] [expr {$top_y - 2.0}] [expr {$x + $half + 1.0}] [expr {$ym + 4.2}]
    via via5 [expr {$x + $half - 0.6}] [expr {$ym + 2.2}] [expr {$x + $half + 0.6}] [expr {$ym + 3.4}]
    rect m5 [expr {$x + $half - 0.9}] [expr {$ym + 1.9}] [expr {$x + $half + 0.9}] [expr {$ym + 3.7}]
    via via4 [expr {$x + $half - 0.3}] [expr {$ym + 2.5}] [expr {$x + $half + 0.3}] [expr {$ym + 3.1}]
    hook $top [expr {$x + $half}] [expr {$ym + 2.5}] 0
}
set ytop [expr {$yc0 + ($cap_rows - 1) * $cap_pitch + 35.6}]
cap_taps [expr {$xc0 + $cap_pitch}] $ytop 8.0 vbpf VDD
set top_y $ytop

# Feed-forward pieces 19.6u wide, each named by its top plate's net, the
# bottom plates all on vbp; each column hangs from the filter's top edge.
# The lower piece's taps sit nearer the middle, so that its M4 stubs pass
# under the upper piece clear of the upper's own. The 8 um between the two
# leaves the lower's TopMetal1 tab 2.8 um from the upper plate (TM1.b 1.64).
set columns {
    {{sw3 156.8} {sw0 19.6}}
    {{sw4 156.8} {sw4 156.8}}
    {{enb 235.2} {sw2 78.4}}
    {{enb 235.2} {sw1 39.2}}
}
set x [expr {$xc0 + ($cap_columns - 1) * $cap_pitch + 35.0 + 6.4 + 9.8}]
foreach column $columns {
    set top_edge [expr {$ytop - 0.6}]
    set half 7.0
    foreach piece $column {
        lassign $piece net l
        set cell vco_idac_ff_cap_[string map {. p} $l]
        generate $cell cap_cmim w 19.6 l $l wmax 300 lmax 300 doports 0
        place $cell $x [expr {$top_edge - $l / 2}]
        cap_taps $x [expr {$top_edge + 0.6}] $half $net vbp
        set top_edge [expr {$top_edge - $l - 8.0}]
        set half 3.0
    }
    set x [expr {$x + 26.0}]
}
set row_top [channel [expr {$top_y + 6.0}]]

# Tracks and spines
set rows_of {}
foreach item $hooks {
    lassign $item r net
    if {![dict exists $rows_of $net] || $r ni [dict get $rows_of $net]} {
        dict lappend rows_of $net $r
    }
}
set ports {VDD VSS iref en d0 d1 d2 d3 d4 vbp vbn band}
set spines {}
set xs 2.0
foreach net [concat $ports [dict keys $rows_of]] {
    if {[dict exists $spines $net]} {
        continue
    }
    if {$net in $ports || [llength [dict get $rows_of $net]] > 1} {
        set width [wide $net]
        dict set spines $net [expr {$xs + $width / 2}]
        set xs [expr {$xs + $width + 0.8}]
    }
}
if {$xs > $x_start - 2.0} {
    error "the spines need [format %.1f $xs] um of margin"
}

set spine_ends {}
foreach item $channels {
    lassign $item r tracks
    dict for {net y} $tracks {
        set width [wide $net]
        set xs_list {}
        foreach hook $hooks {
            lassign $hook hr hnet hx hy landing
            if {$hr == $r && $hnet eq $net} {
                lappend xs_list $hx
                rect m4 [expr {$hx - 0.2}] [expr {$hy - 0.2}] [expr {$hx + 0.2}] [expr {$y + $width / 2}]
                if {$landing} {
                    via via3 [expr {$hx - 0.1}] [expr {$hy - 0.1}] [expr {$hx + 0.1}] [expr {$hy + 0.1}]
                }
                via via3 [expr {$hx - 0.1}] [expr {$y - 0.1}] [expr {$hx + 0.1}] [expr {$y + 0.1}]
            }
        }
        if {[dict exists $spines $net]} {
            set xsp [dict get $spines $net]
            set left [expr {$xsp - $width / 2}]
            via via3 [expr {$xsp - $width / 2 + 0.1}] [expr {$y - $width / 2 + 0.1}] [expr {$xsp + $width / 2 - 0.1}] [expr {$y + $width / 2 - 0.1}]
            dict set spine_ends $net [expr {$y + $width / 2}]
        } else {
            set left [expr {[tcl::mathfunc::min {*}$xs_list] - 0.3}]
        }
        rect m3 $left [expr {$y - $width / 2}] [expr {[tcl::mathfunc::max {*}$xs_list] + 0.3}] [expr {$y + $width / 2}]
    }
}
dict for {net x} $spines {
    set width [wide $net]
    rect m4 [expr {$x - $width / 2}] 0.0 [expr {$x + $width / 2}] [dict get $spine_ends $net]
}

paint_vias

# Ports on the spines at the bottom edge, in the schematic's order
set index 0
foreach net $ports {
    set x [dict get $spines $net]
    set width [wide $net]
    box values [um [expr {$x - $width / 2}]] 0um [um [expr {$x + $width / 2}]] 1um
    label $net c m4
    select area label
    port make [incr index]
}

# EXTBlock and nSD of the resistors, read back read-only
set marks_gds [file join $out vco_idac_marks.gds]
write_marks $marks_gds vco_idac_marks $marks
gds readonly true
gds read $marks_gds
load vco_idac
box values 0 0 0 0
getcell vco_idac_marks
lappend cells vco_idac_marks

# Save every cell beside the top cell, from inside the folder
cd $out
foreach cell [concat $cells vco_idac] {
    load $cell
    save $cell
}
quit -noprompt
