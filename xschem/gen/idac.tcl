#!/usr/bin/env tclsh
# Writes xschem/vco_idac.sch: tclsh xschem/gen/idac.tcl xschem/vco_idac.sch ?name value ...?

array set P {
    wu 24   lu 1    ngu 6   ru_l 17
    nbase 21
    wb 8    ngb 2   rb_l 51
    wsw 4
    wf 960  lf 6    ngf 96
    nr 2    lr 10   ncap 14 capw 70
}
foreach {name value} [lrange $argv 1 end] {
    set P($name) $value
}

set Z1 0.34
set Z2 0.38
set lines {}
set count 0

proc fmt {x} {
    set s [format %.4f $x]
    set s [string trimright $s 0]
    return [string trimright $s .]
}

# Junction areas and perimeters as the kit computes them (um, um^2)
proc junction {w ng} {
    global Z1 Z2
    set wf [expr {double($w) / $ng}]
    if {$ng == 1 || $ng % 2 == 1} {
        set a [expr {$wf * ($Z1 + ($ng - 1) / 2.0 * $Z2)}]
        set p [expr {2 * ($wf * (($ng - 1) / 2.0 + 1) + $Z1 + ($ng - 1) / 2.0 * $Z2)}]
        return [list $a $a $p $p]
    }
    set as [expr {$wf * (2 * $Z1 + ($ng - 2) / 2.0 * $Z2)}]
    set ad [expr {$wf * $Z2 / 2 * $ng}]
    set ps [expr {2 * ($wf * (2 + ($ng - 2) / 2.0) + 2 * $Z1 + ($ng - 2) / 2.0 * $Z2)}]
    set pd [expr {($wf + $Z2) * $ng}]
    return [list $as $ad $ps $pd]
}

proc emit {line} {
    global lines count
    lappend lines $line
    incr count
}

proc text {s x y {size 0.2}} {
    set s [string map {\{ ( \} )} $s]
    emit "T {$s} $x $y 0 0 $size $size {}"
}

proc lab {net x y {right 1}} {
    global count
    set rot [expr {$right ? "0 0" : "2 0"}]
    emit "C {lab_pin.sym} $x $y $rot {name=l$count sig_type=std_logic lab=$net}"
}

proc port {kind net x y index} {
    set sym [dict get {in ipin.sym out opin.sym io iopin.sym} $kind]
    emit "C {$sym} $x $y 0 0 {name=p$index lab=$net}"
}

proc note {name s x y} {
    if {$s ne ""} {
        text "$name: $s" $x $y
    }
}

# MOS with labels on its pin ends: pmos has S on top, nmos has D on top
proc mos {type name x y d g s b w l {ng 1} {comment ""}} {
    lassign [junction $w $ng] as ad ps pd
    set model sg13_lv_$type
    emit "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=[fmt $l]u w=[fmt $w]u ng=$ng m=1 model=$model spiceprefix=X
format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"
as=[fmt $as]p ad=[fmt $ad]p ps=[fmt $ps]u pd=[fmt $pd]u}"
    if {$type eq "pmos"} {
        lab $s [expr {$x + 20}] [expr {$y - 30}]
        lab $d [expr {$x + 20}] [expr {$y + 30}]
    } else {
        lab $d [expr {$x + 20}] [expr {$y - 30}]
        lab $s [expr {$x + 20}] [expr {$y + 30}]
    }
    lab $g [expr {$x - 20}] $y 0
    lab $b [expr {$x + 20}] $y
    note $name $comment [expr {$x + 60}] [expr {$y - 20}]
}

proc cap {name x y top bottom w l {comment ""}} {
    emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=[fmt $w]u l=[fmt $l]u m=1 spiceprefix=X}"
    lab $top $x [expr {$y - 30}]
    lab $bottom $x [expr {$y + 30}]
    note $name $comment [expr {$x + 40}] [expr {$y - 10}]
}

proc res {name x y plus minus w l {comment ""}} {
    emit "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=[fmt $w]u l=[fmt $l]u model=rppd body=VSS spiceprefix=X b=0 m=1}"
    lab $plus $x [expr {$y - 30}]
    lab $minus $x [expr {$y + 30}]
    note $name $comment [expr {$x + 40}] [expr {$y - 10}]
}

# Ports, in the block's order
set index 0
foreach {kind net} {io VDD io VSS in iref in en in d0 in d1 in d2 in d3 in d4 out vbp out vbn} {
    port $kind $net -400 [expr {-300 + 30 * $index}] [incr index]
}

# Enable and bit gating
set x0 0
set y0 200
text "Enable: enb from an inverter. NAND(d_k, en) drives the PMOS switch of bit k (low is on)." $x0 [expr {$y0 - 80}] 0.3
mos pmos MEP $x0 $y0 enb en VDD VDD 2 0.13 1 "drives the gates of the switches and the gate of the vbn TG"
mos nmos MEN $x0 [expr {$y0 + 100}] enb en VSS VSS 1 0.13
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x0 + 600 + 500 * $k}]
    mos pmos MNPA$k $x $y0 sw$k d$k VDD VDD 1 0.13
    mos pmos MNPB$k [expr {$x + 200}] $y0 sw$k en VDD VDD 1 0.13
    mos nmos MNNA$k $x [expr {$y0 + 100}] sw$k d$k x$k VSS 1 0.13
    mos nmos MNNB$k $x [expr {$y0 + 200}] x$k en VSS VSS 1 0.13
}

# Reference and vbn
set y1 [expr {$y0 + 500}]
text "Reference: iref always flows in MREF. vbn follows it through a TG while en is high and is pulled to VSS while en is low." $x0 [expr {$y1 - 80}] 0.3
mos nmos MREF $x0 $y1 iref iref VSS VSS 2 1 1 "20 uA diode that every vbn mirror copies"
mos nmos MTN [expr {$x0 + 700}] $y1 iref en vbn VSS 1 0.13
mos pmos MTP [expr {$x0 + 700}] [expr {$y1 + 100}] vbn enb iref VDD 1 0.13 1 "conducts at ss_cold, where the NMOS half is weak"
mos nmos MVN [expr {$x0 + 1400}] $y1 vbn enb VSS VSS 1 0.13

# Degenerated reference diode and the filter
set rsheet 260.0
set iunit 60
set vdeg [expr {$rsheet * $P(ru_l) * $iunit * 1e-6}]
set cfilt [expr {$P(ncap) * $P(capw) * $P(capw) * 1.5e-3}]
set y2 [expr {$y1 + 400}]
text "DAC bias: a 20 uA leg, on also while en is low so that the filter stays charged, and an RC low-pass of about [format %.0f $cfilt] pF." $x0 [expr {$y2 - 80}] 0.3
mos nmos MBS $x0 [expr {$y2 + 250}] vbpd iref VSS VSS 2 1 1 "copy of MREF"
mos pmos MSR [expr {$x0 - 400}] $y2 tbp VSS VDD VDD [expr {$P(wsw) / 2.0}] 0.13 1 "replica of a unit's switch, always on"
res RBP [expr {$x0 - 200}] $y2 tbp sbp 1 $P(rb_l)
mos pmos MBP $x0 $y2 vbpd vbpd sbp VDD $P(wb) $P(lu) $P(ngb) "a third of a DAC unit, with three times its resistor"
set prev vbpd
for {set i 1} {$i <= $P(nr)} {incr i} {
    set next [expr {$i == $P(nr) ? "vbpf" : "rf$i"}]
    set comment ""
    if {$i == 1} {
        set comment "W=0.15u L=$P(lr)u each, gate at VDD (triode at Vds = 0), about 0.7 Mohm each. Few in series because the DAC's gate leakage flows here and must drop under 5 mV at 125 C."
    }
    mos nmos MR$i [expr {$x0 + 700 + 250 * ($i - 1)}] $y2 $prev VDD $next VSS 0.15 $P(lr) 1 $comment
    set prev $next
}
for {set i 1} {$i <= $P(ncap)} {incr i} {
    set comment ""
    if {$i == 1} {
        set comment "$P(ncap) of [fmt $P(capw)]u x [fmt $P(capw)]u, referred to VDD so that the units' gate drive is held"
    }
    cap CF$i [expr {$x0 + 700 + 250 * ($i - 1)}] [expr {$y2 + 250}] vbpf VDD $P(capw) $P(capw) $comment
}

# DAC: degenerated units, switched at the supply
set y3 [expr {$y2 + 600}]
text "DAC: a unit is a PMOS W=[fmt $P(wu)]u L=[fmt $P(lu)]u over an rppd of [format %.1f [expr {$rsheet * $P(ru_l) / 1000.0}]] kohm, about $iunit uA with [format %.0f [expr {$vdeg * 1000}]] mV across the resistor. The resistor sets the current, so the units' flicker and the filter's noise reach the output divided by about three. Bit k has 2^k units, the base $P(nbase)." $x0 [expr {$y3 - 80}] 0.3
text "Each bit is switched between VDD and its resistor, not at the drain: an idle unit then floats toward cut-off instead of filling its channel, so toggling a bit moves little charge on the filtered gate, whose RC takes some 100 us to give it back." $x0 [expr {$y3 - 40}] 0.3
set column 0
foreach {bit n} [list B $P(nbase) 0 1 1 2 2 4 3 8 4 16] {
    set x [expr {$x0 + 600 * $column}]
    set gate [expr {$bit eq "B" ? "enb" : "sw$bit"}]
    set comment [expr {$bit eq "B" ? "$n units, on whenever en is high" : "$n unit[expr {$n > 1 ? "s" : ""}]"}]
    mos pmos MS$bit $x $y3 t$bit $gate VDD VDD [expr {$P(wsw) * $n}] 0.13 $n
    res RU$bit [expr {$x - 200}] [expr {$y3 + 100}] t$bit s$bit [expr {$n * 1.0}] $P(ru_l)
    mos pmos MU$bit $x [expr {$y3 + 200}] fold vbpf s$bit VDD [expr {$P(wu) * $n}] $P(lu) [expr {$P(ngu) * $n}] $comment
    incr column
}

# Fold and vbp diode, ratio 1 to the core's top source
set y4 [expr {$y3 + 450}]
text "Fold 1:1 into the vbp diode. The diode is two copies of the core's top source device, so the mirror ratio is 1 and the diode's noise reaches the output once." $x0 [expr {$y4 - 80}] 0.3
mos nmos MF1 $x0 $y4 fold fold VSS VSS $P(wf) $P(lf) $P(ngf) "L long for flicker at 100 kHz. Its gate area sets the fold pole, about 3 ns."
mos nmos MF2 [expr {$x0 + 700}] $y4 vbp fold VSS VSS $P(wf) $P(lf) $P(ngf)
mos pmos MVP1 [expr {$x0 + 1400}] $y4 vbp vbp VDD VDD 2560 2 256 "same as XMT1 and XMT2 in vco_core"
mos pmos MVP2 [expr {$x0 + 2100}] $y4 vbp vbp VDD VDD 2560 2 256
mos pmos MVU [expr {$x0 + 2800}] $y4 vbp en VDD VDD 2 0.13 1 "vbp to VDD while en is low"

# Write the schematic
set out [open [lindex $argv 0] w]
puts $out "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $out "T {vco_idac: 5-bit PMOS current DAC, fold and vbp diode, vbn bias} 0 -400 0 0 0.4 0.4 {}"
puts $out "T {Written by xschem/gen/idac.tcl: edit the script, then run it again.} 0 -350 0 0 0.25 0.25 {}"
puts $out [join $lines \n]
close $out
