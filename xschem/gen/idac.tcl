#!/usr/bin/env tclsh
# Writes xschem/vco_idac.sch: tclsh xschem/gen/idac.tcl xschem/vco_idac.sch ?name value ...?

array set P {
    wu 17.01 lu 0.7 ngu 3   ru_w 2  ru_l 41.3
    wbp 6.16 rbp_l 38
    nbase 24        ratio 3
    wsw 8   wd 1
    wf 840  lf 6    ngf 84
    nr 1    rf_l 338    ncap 28 capw 70
    ffw 19.6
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

# A cap_cmim device holds at most 5625 um2 (MIM.g): a larger one is split
# into equal pieces side by side, named A, B and so on.
proc cap {name x y top bottom w l {comment ""}} {
    set pieces [expr {int(ceil($w * $l / 5625.0))}]
    set l [expr {double($l) / $pieces}]
    for {set i 0} {$i < $pieces} {incr i} {
        set piece [expr {$pieces > 1 ? "$name[string index ABCDEFGH $i]" : $name}]
        set xi [expr {$x + 80 * $i}]
        emit "C {sg13g2_pr/cap_cmim.sym} $xi $y 0 0 {name=$piece model=cap_cmim w=[fmt $w]u l=[fmt $l]u m=1 spiceprefix=X}"
        lab $top $xi [expr {$y - 30}]
        lab $bottom $xi [expr {$y + 30}]
    }
    note $name $comment [expr {$x + 40 + 80 * ($pieces - 1)}] [expr {$y - 10}]
}

proc res {name x y plus minus w l {comment ""} {model rppd}} {
    emit "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name w=[fmt $w]u l=[fmt $l]u model=$model body=VSS spiceprefix=X b=0 m=1}"
    lab $plus $x [expr {$y - 30}]
    lab $minus $x [expr {$y + 30}]
    note $name $comment [expr {$x + 40}] [expr {$y - 10}]
}

# Ports, in the block's order
set index 0
foreach {kind net} {io VDD io VSS in iref in en in d0 in d1 in d2 in d3 in d4 out vbp out vbn in band} {
    port $kind $net -400 [expr {-300 + 30 * $index}] [incr index]
}

# Enable and bit gating
set x0 0
set y0 200
text "Enable: enb from an inverter. NAND(d_k, en) drives the PMOS switch of bit k (low is on)." $x0 [expr {$y0 - 80}] 0.3
mos pmos MEP $x0 $y0 enb en VDD VDD 32 0.13 4 "drives the base switch, the gate of the vbn TG and the base's feed-forward capacitor CFFB (some 14 pF) in a few ns"
mos nmos MEN $x0 [expr {$y0 + 100}] enb en VSS VSS 16 0.13 2
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x0 + 600 + 500 * $k}]
    set wp [expr {1 << $k}]
    set wn [expr {1 << $k}]
    set comment [expr {$k == 4 ? "NAND scaled with the bit, so that a bit that turns off moves as fast as one that turns on, even at ss_hot" : ""}]
    mos pmos MNPA$k $x $y0 sw$k d$k VDD VDD $wp 0.13 1 $comment
    mos pmos MNPB$k [expr {$x + 200}] $y0 sw$k en VDD VDD $wp 0.13
    mos nmos MNNA$k $x [expr {$y0 + 100}] sw$k d$k x$k VSS $wn 0.13
    mos nmos MNNB$k $x [expr {$y0 + 200}] x$k en VSS VSS $wn 0.13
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
set scale [expr {double($P(wu)) / $P(ratio) / $P(wbp)}]
set iunit [expr {17.0 * $P(ratio) * $scale}]
set runit [expr {$rsheet * $P(ru_l) / $P(ru_w)}]
set vdeg [expr {$runit * $iunit * 1e-6}]
set cfilt [expr {$P(ncap) * $P(capw) * $P(capw) * 1.5e-3}]
set rfilt [expr {$P(nr) * 1360.0 * $P(rf_l) / 0.46 / 1e6}]
set y2 [expr {$y1 + 400}]
text "Band: band 1 (1.19 to 1.27 GHz) has about 1.14 times the swing per current of band 0 (its R_p = Q w L is higher), so its replica current is 7/8 of band 0's: one LSB stays under 17 mV of swing in both bands while code 31 still clears the trip at the slow corners and code 0 stays under it at the fast one. A band change moves the filtered gate by some 20 mV, which settles with the filter's RC (about 200 us) before a search gives its final code." $x0 [expr {$y2 - 160}] 0.3
text "DAC bias: the 20 uA reference is copied to the degenerated replica MBP through a sink MBU in weak inversion, because MBP's drain sits only about 0.2 V above VSS at 1.08 V and 125 C, where a copy of MREF's density would be in triode. These legs stay on while en is low so that the filter stays charged." $x0 [expr {$y2 - 120}] 0.3
text "Filter: about [format %.1f $rfilt] Mohm of rhigh and [format %.0f $cfilt] pF of cmim, a pole near [format %.1f [expr {1e-3 / (2 * 3.14159 * $rfilt * 1e6 * $cfilt * 1e-12)}]] kHz. rhigh falls with temperature, so the drop that the units' gate leakage makes stays small at 125 C, and it carries no leakage of its own as MOS resistors do." $x0 [expr {$y2 - 80}] 0.3
mos nmos MBS $x0 [expr {$y2 + 250}] vbq iref VSS VSS 2 1 1 "copy of MREF, drain near VDD - 0.6 V as MREF's"
mos pmos MBQ [expr {$x0 - 600}] [expr {$y2 + 250}] vbq vbq VDD VDD 32 2 4 "wide, so that MBS sees about the drain voltage of MREF; L 2u for flicker, which the bias filter passes at about 1/130 at 100 kHz to some 150 times the current"
mos pmos MBR [expr {$x0 - 600}] [expr {$y2 + 450}] vbt vbq VDD VDD 16 2 2 "half of MBQ, 10 uA"
mos nmos MBT [expr {$x0 - 200}] [expr {$y2 + 450}] vbt vbt VSS VSS 80 4 8 "weak inversion, so that MBU saturates near 0.1 V"
mos nmos MBU $x0 [expr {$y2 + 450}] vbpd vbt VSS VSS 119 4 14 "14 fingers of 8.5u: 1.4875 times MBT, 14.9 uA, always on"
mos nmos MBV [expr {$x0 - 1000}] [expr {$y2 + 450}] vbpd vbv VSS VSS 17 4 2 "2 more fingers on in band 0: 17.0 uA there, 14.9 in band 1 (7 to 8)"
mos nmos MBX [expr {$x0 - 1400}] [expr {$y2 + 450}] vbt bandb vbv VSS 1 0.13 1 "passes vbt to MBV's gate in band 0"
mos nmos MBY [expr {$x0 - 1400}] [expr {$y2 + 600}] vbv band VSS VSS 1 0.13 1 "holds MBV off in band 1"
mos pmos MBIP [expr {$x0 - 1800}] [expr {$y2 + 350}] bandb band VDD VDD 2 0.13 1 "band inverter"
mos nmos MBIN [expr {$x0 - 1800}] [expr {$y2 + 450}] bandb band VSS VSS 1 0.13 1
mos pmos MBP $x0 $y2 vbpd vbpd sbp sbp $P(wbp) $P(lu) 1 "replica over $P(ratio) resistors in series, in its own n-well as the units. A unit has [format %.2f $scale] times its W per resistor and the inverse in R, so it carries [format %.2f [expr {$P(ratio) * $scale}]] times its current at the same drops."
mos pmos MSR [expr {$x0 - 400}] $y2 tbp VSS VDD VDD [expr {double($P(wsw)) / $P(ratio)}] 0.13 1 "replica of a unit's switch, always on"
set top tbp
for {set i 1} {$i <= $P(ratio)} {incr i} {
    set bottom [expr {$i == $P(ratio) ? "sbp" : "rb$i"}]
    set comment [expr {$i == 1 ? "as wide as a unit's resistor, so the contact resistance tracks" : ""}]
    res RBP$i [expr {$x0 - 200 - 150 * ($i - 1)}] [expr {$y2 + 100}] $top $bottom $P(ru_w) $P(rbp_l) $comment
    set top $bottom
}
set prev vbpd
for {set i 1} {$i <= $P(nr)} {incr i} {
    set next [expr {$i == $P(nr) ? "vbpf" : "rf$i"}]
    res RF$i [expr {$x0 + 700 + 250 * ($i - 1)}] $y2 $prev $next 0.5 $P(rf_l) "" rhigh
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
text "DAC: a unit is a PMOS W=[fmt $P(wu)]u L=[fmt $P(lu)]u over an rppd of [format %.1f [expr {$runit / 1000.0}]] kohm, about [format %.0f $iunit] uA with [format %.0f [expr {$vdeg * 1000}]] mV across the resistor in band 0, 7/8 of that in band 1. The resistor sets the current, so the units' flicker and the filter's noise reach the output divided by about three. L is 0.7u for flicker, whose current noise falls as 1/L^2 at a fixed W/L; the units' gate area sets their leakage's drop across the filter resistor, under 5 mV at 1.32 V and 125 C. Bit k has 2^k units, the base $P(nbase)." $x0 [expr {$y3 - 80}] 0.3
text "Each bit is switched between VDD and its resistor, not at the drain: an idle unit then floats toward cut-off instead of filling its channel, so toggling a bit moves little charge on the filtered gate, whose RC takes some 200 us to give it back." $x0 [expr {$y3 - 40}] 0.3
set column 0
foreach {bit n} [list B $P(nbase) 0 1 1 2 2 4 3 8 4 16] {
    set x [expr {$x0 + 600 * $column}]
    set gate [expr {$bit eq "B" ? "enb" : "sw$bit"}]
    set comment [expr {$bit eq "B" ? "$n units, on whenever en is high. Each bit has its own n-well tied to its sources: the body effect would add some 50 mV to the gate drive, and the replica's sink needs that headroom at 1.08 V and 125 C." : "$n unit[expr {$n > 1 ? "s" : ""}]"}]
    mos pmos MS$bit $x $y3 t$bit $gate VDD VDD [expr {$P(wsw) * $n}] 0.13 $n
    res RU$bit [expr {$x - 200}] [expr {$y3 + 100}] t$bit s$bit [expr {$n * $P(ru_w)}] $P(ru_l)
    mos pmos MU$bit $x [expr {$y3 + 200}] fold vbpf s$bit s$bit [expr {$P(wu) * $n}] $P(lu) [expr {$P(ngu) * $n}] $comment
    if {$P(wd) > 0} {
        set comment [expr {$bit eq "B" ? "ties an idle unit's source to its drain, so it stops at once instead of draining its source node into the fold for some 30 ns" : ""}]
        mos nmos MD$bit [expr {$x + 250}] [expr {$y3 + 200}] s$bit $gate fold VSS [expr {$P(wd) * $n}] 0.13 1 $comment
    }
    incr column
}

# Fold and vbp diode, ratio 1 to the core's top source
set y4 [expr {$y3 + 450}]
text "Fold 1:1 into the vbp diode. The diode is two copies of the core's top source device, so the mirror ratio is 1 and the diode's noise reaches the output once." $x0 [expr {$y4 - 80}] 0.3
mos nmos MF1 $x0 $y4 fold fold VSS VSS $P(wf) $P(lf) $P(ngf) "L long for flicker at 100 kHz, whose current noise falls as 1/L^2 at a fixed W/L. Its gate area sets the fold pole, about 6 ns."
mos nmos MF2 [expr {$x0 + 700}] $y4 vbp fold VSS VSS $P(wf) $P(lf) $P(ngf)
mos pmos MVP1 [expr {$x0 + 1400}] $y4 vbp vbp VDD VDD 2560 2.5 256 "same as XMT1 and XMT2 in vco_core"
mos pmos MVP2 [expr {$x0 + 2100}] $y4 vbp vbp VDD VDD 2560 2.5 256
mos pmos MVU [expr {$x0 + 2800}] $y4 vbp en VDD VDD 2 0.13 1 "vbp to VDD while en is low"

# Feed-forward of each bit onto vbp
set y5 [expr {$y4 + 300}]
text "Feed-forward: the switch drive of bit k steps vbp through 2^k cmim units of [fmt $P(ffw)]u x [fmt $P(ffw)]u, and enb, when en rises, through the base's $P(nbase), so vbp's own pole (some 9 ns) only has to close what is left. Their size follows vbp's gate area. vbp moves by n kT/q per e-fold of current, so one size is short at 125 C and long at -40 C. It is set so that the down step settles in about the same time at ss_hot and at ss_cold." $x0 [expr {$y5 - 80}] 0.3
if {$P(ffw) > 0} {
    for {set k 0} {$k < 5} {incr k} {
        cap CFF$k [expr {$x0 + 400 * $k}] $y5 sw$k vbp $P(ffw) [expr {$P(ffw) * (1 << $k)}]
    }
    cap CFFB [expr {$x0 + 2000}] $y5 enb vbp $P(ffw) [expr {$P(ffw) * $P(nbase)}] "the base's $P(nbase) units, stepped by enb when en rises: vbp starts at VDD and has some 0.5 V to fall before the top source conducts"
}

# Write the schematic
set out [open [lindex $argv 0] w]
puts $out "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $out "T {vco_idac: 5-bit PMOS current DAC, fold and vbp diode, vbn bias} 0 -400 0 0 0.4 0.4 {}"
puts $out "T {Written by xschem/gen/idac.tcl: edit the script, then run it again.} 0 -350 0 0 0.25 0.25 {}"
puts $out [join $lines \n]
close $out
