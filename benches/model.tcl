# camber-tune model: the real-number model against the extracted VCO, from block runs at this corner
#
# MODEL_RECORDS=1 in the environment makes the records too long for CI
# instead (make model-records): the model at every trim code of both bands,
# and the calibrated swing's drift across both bands after a search at band
# 0, Vtune 0.6 V, against a 500 mV threshold, each checked against one run of
# the extracted VCO.

set root [pwd]
source [file join $root extract amp.tcl]
source [file join $root extract fund.tcl]
source [file join $root benches command.tcl]

::bench::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
cd $dir

# Compared points: a coarse code near the centre of each band's trim range
set pairs {0:2 1:2}
set records [expr {[info exists env(MODEL_RECORDS)] && $env(MODEL_RECORDS) eq "1"}]
if {$records} {
    set pairs {}
    foreach band {0 1} { for {set trim 0} {$trim < 8} {incr trim} { lappend pairs $band:$trim } }
}
set vt_points {0.1 0.35 0.6 0.85 1.1}
set code 16

# Block-run grids: Vtune 0.1 to 1.1 V in 0.05 V steps; x 0 to 0.8 V in 0.05 V
set vt_grid {}
for {set i 0} {$i <= 20} {incr i} { lappend vt_grid [format %.2f [expr {0.1 + 0.05 * $i}]] }
set x_grid {}
for {set i 0} {$i <= 16} {incr i} { lappend x_grid [format %.3f [expr {0.05 * $i}]] }

# The coil as the specification gives it: 3.26 nH differential, Q 7.7 at
# 1.2 GHz. It is not read from spice/coils.spice, so that a slip in the
# lumped coil shows as a disagreement.
set coil_l 3.26e-9
set coil_rs [expr {2 * 3.14159265358979 * 1.2e9 * $coil_l / 7.7}]

# vco_top without its tank and coil: the core's supply on its own pin VDDC,
# and the loads on outp_l and outn_l so that a sensor can part them.
proc write_rest {name} {
    global root
    set out {}
    set seen {}
    foreach line [::bench::top_lines $root] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                lappend out "[string map {vco_top vco_top_rest} $line] VDDC outp outn outp_l outn_l"
                continue
            }
            XTANK - XLT { lappend seen $first; continue }
            XCORE {
                lappend seen $first
                lappend out [join [lreplace $words 1 1 VDDC] " "]
                continue
            }
            XPK - XBUF - XWPK - XWBUF - XWROUTE {
                lappend seen $first
                set words [lmap w $words {string map {outp outp_l outn outn_l} $w}]
                lappend out [join $words " "]
                continue
            }
        }
        lappend out $line
    }
    foreach needed {XTANK XLT XCORE XPK XBUF XWPK XWBUF XWROUTE} {
        if {$needed ni $seen} { error "model.tcl: $needed not found in spice/vco_top.spice" }
    }
    set f [open $name w]
    puts $f [join $out \n]
    close $f
}

# Static logic levels through 100 ohm, as the tune bench drives them
proc logic_sources {band trim code} {
    set s "Vlo lo_s 0 0\nVhi hi_s 0 {vdd}\n"
    append s "Vband band_s 0 [expr {$band ? "{vdd}" : 0}]\nRband band_s band 100\n"
    for {set i 0} {$i < 3} {incr i} { append s "Rt$i [expr {($trim >> $i) & 1 ? "hi_s" : "lo_s"}] trim$i 100\n" }
    for {set i 0} {$i < 5} {incr i} { append s "Vd$i d${i}_s 0 [expr {($code >> $i) & 1 ? "{vdd}" : 0}]\nRd$i d${i}_s d$i 100\n" }
    append s "Ren hi_s en 100\n"
    return $s
}

proc header {title} {
    global vdd
    return "* $title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.param vdd=$vdd\nVdd VDD 0 $vdd\n"
}

# ---- 1. The rest of the macro at DC: common mode and the core's current ------
# The model never sees the oscillator runs of step 6.
write_rest vco_top_rest.spice
set rest_instance "XREF VDD iref ithr bench_refs\nVsc VDD VDDC 0\nVtune vtune 0 0.6\n"
append rest_instance "XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon VDDC outp outn outp_l outn_l vco_top_rest\n"
append rest_instance "XLCMP cmp_l cmp VDD 0 sg13g2_buf_1\nXCLP lop 0 cparasitic c=40f\nXCLN lon 0 cparasitic c=40f\n"
append rest_instance "Vpl outp outp_l 0\nVnl outn outn_l 0\n"

set deck [header "model block run: core current at every DAC code in each band"]
append deck ".option klu\n.include [file join $dir vco_top_rest.spice]\n.include [file join $root benches refs.spice]\n"
append deck [logic_sources 0 0 0] $rest_instance
# the coil closes outp to outn at DC
append deck "Rcoil outp outn $coil_rs\n"
# loop counters live in the const plot, since each op makes a new plot
append deck ".control\nset num_threads=1\nsetplot const\n"
append deck "let b = 0\nwhile b < 2\n  alter vband dc = b * $vdd\nlet c = 0\nwhile c < 32\n"
for {set i 0} {$i < 5} {incr i} {
    append deck "  alter vd$i dc = (floor(c / [expr {1 << $i}]) % 2) * $vdd\n"
}
append deck "  op\n  let ic = i(vsc)\n  let vo = v(outp)\n  set ic = \"\$&ic\"\n  set vo = \"\$&vo\"\n"
append deck "  setplot const\n  echo \"core_current \$&b \$&c \$ic\"\n  if c = 16\n    if b = 0\n      echo \"common_mode \$vo\"\n    end\n  end\n"
append deck "  destroy all\n  let c = c + 1\nend\nlet b = b + 1\nend\n.endc\n.end"
set log [::bench::run_deck rest_dc $deck]
set vcm ""
regexp -line {^common_mode\s+(\S+)} $log -> vcm
set currents [regexp -all -line -inline {^core_current\s+(\S+)\s+(\S+)\s+(\S+)} $log]
if {$vcm eq "" || ![::extract::is_number $vcm] || [llength $currents] != 256} {
    ::bench::fail "rest_dc gave no common mode or not 32 currents in each band"
}

# ---- 2. The core and loads driven by a sine of peak A ----------------------
# The rest of the macro between two sine sources at 1.2 GHz. The common mode
# is moved until the sources carry no mean common-mode current (the coil
# carries none), by the secant method. From the last four cycles: the
# fundamental's in-phase part gives G, its quadrature part C. A 4 ps step
# (208 points a cycle) moved err_pct at tt from 0.6049 to 0.6061 % against
# 2 ps, in two thirds of the time.
set period [expr {1 / 1.2e9}]
set w [expr {2 * 3.14159265358979 * 1.2e9}]
set drives 0
proc drive {a vcm} {
    global dir root code period w rest_instance drives
    incr drives
    set name [format "drive_%d" $drives]
    set deck [header "model block run: core and loads driven at $a V peak, common mode $vcm V"]
    append deck ".option klu\n.include [file join $dir vco_top_rest.spice]\n.include [file join $root benches refs.spice]\n"
    append deck [logic_sources 0 0 $code] $rest_instance
    append deck "Vp outp 0 sin($vcm [expr {$a / 2}] 1.2g)\nVn outn 0 sin($vcm [expr {-$a / 2}] 1.2g)\n"
    append deck ".control\nset num_threads=1\ntran 4p [expr {8 * $period}] [expr {4 * $period}]\nlinearize\n"
    append deck "let itot = -(i(vp) - i(vn)) / 2\nlet iload = (i(vpl) - i(vnl)) / 2\nlet icm = -(i(vp) + i(vn))\n"
    append deck "set wr_singlescale\nset wr_vecnames\nwrdata $name.txt itot iload icm\n.endc\n.end"
    ::bench::run_deck $name $deck
    set parts [::extract::fundamental $name.txt 1.2e9 [expr {4 * $period}] {itot iload icm}]
    lassign [dict get $parts itot] ts tc
    lassign [dict get $parts iload] ls lc
    set icm [expr {[lindex [dict get $parts icm] 2] / 2}]
    # core = total less loads
    return [list [expr {($ts - $ls) / $a}] [expr {($tc - $lc) / ($w * $a)}] \
                 [expr {$ls / $a}] [expr {$lc / ($w * $a)}] $icm]
}

set a_grid {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
set drive_rows {}
# Newton steps on the last slope of the mean current against the common mode
# (first guess 50 mA/V), from the common mode extrapolated along the last two
# amplitudes; 50 uA is under 1 mV of common mode.
set slope 0.05
set cm_prev {}
foreach a $a_grid {
    if {[llength $cm_prev] == 2} {
        set v [expr {2 * [lindex $cm_prev 1] - [lindex $cm_prev 0]}]
    } elseif {[llength $cm_prev] == 1} {
        set v [lindex $cm_prev 0]
    } else {
        set v $vcm
    }
    set r [drive $a $v]
    for {set k 0} {$k < 6 && abs([lindex $r 4]) >= 50e-6} {incr k} {
        set v_next [expr {$v - [lindex $r 4] / $slope}]
        set r_next [drive $a $v_next]
        if {[lindex $r_next 4] != [lindex $r 4]} {
            set slope [expr {([lindex $r_next 4] - [lindex $r 4]) / ($v_next - $v)}]
        }
        set v $v_next
        set r $r_next
    }
    if {abs([lindex $r 4]) >= 50e-6} {
        ::bench::fail "no common mode found at $a V peak (mean current [lindex $r 4] A)"
    }
    lappend drive_rows [list $a $v {*}[lrange $r 0 3]]
    set cm_prev [lrange [concat $cm_prev $v] end-1 end]
}

# ---- 3. The tank at each band and trim, common mode, Vtune and offset -------
# The varactor slices are AC-coupled to outp and outn and biased through
# about 2 Mohm (some 10 us), so they keep the charge of the operating point
# through a cycle and through the extracted VCO's whole run. A DC offset
# would never reach them, so both the common mode and the offset are moved in
# a transient, from the operating point at the DC common mode of step 1,
# much faster than the bias network follows. The common mode matters too:
# the oscillating core pulls it some 90 mV under its DC value, and the slices
# follow through their coupling capacitors. A 1.2 GHz probe tone of 10 mV a
# side is demodulated over two whole cycles at each grid point: the
# quadrature part gives C, the in-phase part G.
set cms [lsort -real [lmap row $drive_rows {lindex $row 1}]]
set cm_low [expr {[lindex $cms 0] - 0.01}]
set cm_high [expr {max([lindex $cms end] + 0.01, $cm_low + 0.04)}]
set cm_grid [list [format %.4f $cm_low] [format %.4f [expr {($cm_low + $cm_high) / 2}]] [format %.4f $cm_high]]

proc grid_vector {name values} {
    set s "let $name = vector([llength $values])\n"
    set i 0
    foreach v $values { append s "let $name\[$i\] = $v\n"; incr i }
    return $s
}

# Probe timing in cycles. x sweeps its grid at a steady rate, one grid step
# every two cycles, each window centred on its grid point, so that C is
# averaged over 50 mV; the sweep runs up at the first and last common mode
# and down at the middle one, starting half a cycle ahead of its first window.
# A move of the common mode takes a cycle to ramp (raised cosine) and one to
# settle. With 40 samples a cycle on the trapezoidal rule, C came within
# 0.31 % (at the top of a sweep) and G within 2.3 % of a run stepped and
# held at 128 samples, in a fifth of the time.
set probe_amp 0.01
set probe_samples 40
set probe_cycles 2
set probe_move {1 1}
set probe_lead 0.5

# Each side's PWL (the common mode plus or minus x / 2), and for every window
# its start in samples, common mode index and x index, and the stop time
proc probe_schedule {} {
    global cm_grid x_grid vcm period probe_samples probe_cycles probe_move probe_lead
    set n_x [llength $x_grid]
    set step [expr {([lindex $x_grid end] - [lindex $x_grid 0]) / ($n_x - 1)}]
    set rate [expr {$step / ($probe_cycles * $period)}]
    set t 0.0
    set cm_prev $vcm
    set x_prev 0.0
    set plus [list 0 $vcm]
    set minus [list 0 $vcm]
    set windows {}
    set im 0
    foreach cm [concat $cm_grid [list $vcm]] {
        set up [expr {$im % 2 == 0}]
        set x_first [expr {$up ? [lindex $x_grid 0] - $step / 2 - $rate * $probe_lead * $period : [lindex $x_grid end] + $step / 2 + $rate * $probe_lead * $period}]
        if {$im == [llength $cm_grid]} { set x_first 0.0 }
        # move to the block's start
        lassign $probe_move ramp settle
        for {set k 1} {$k <= 8} {incr k} {
            set u [expr {(1 - cos(3.14159265358979 * $k / 8.0)) / 2}]
            set time [format %.6e [expr {$t + $k / 8.0 * $ramp * $period}]]
            set c [expr {$cm_prev + ($cm - $cm_prev) * $u}]
            set d [expr {($x_prev + ($x_first - $x_prev) * $u) / 2}]
            lappend plus $time [format %.6f [expr {$c + $d}]]
            lappend minus $time [format %.6f [expr {$c - $d}]]
        }
        set t [expr {$t + ($ramp + $settle) * $period}]
        lappend plus [format %.6e $t] [format %.6f [expr {$cm + $x_first / 2}]]
        lappend minus [format %.6e $t] [format %.6f [expr {$cm - $x_first / 2}]]
        if {$im == [llength $cm_grid]} {
            # back at the operating point for the bias check
            lappend windows [list [expr {round($t / $period * $probe_samples)}] $im 0]
            set t [expr {$t + $probe_cycles * $period}]
            break
        }
        # the sweep
        set t [expr {$t + $probe_lead * $period}]
        for {set i 0} {$i < $n_x} {incr i} {
            lappend windows [list [expr {round($t / $period * $probe_samples)}] $im [expr {$up ? $i : $n_x - 1 - $i}]]
            set t [expr {$t + $probe_cycles * $period}]
        }
        set x_last [expr {$x_first + ($up ? 1 : -1) * $rate * ($probe_lead + $n_x * $probe_cycles) * $period}]
        lappend plus [format %.6e $t] [format %.6f [expr {$cm + $x_last / 2}]]
        lappend minus [format %.6e $t] [format %.6f [expr {$cm - $x_last / 2}]]
        set cm_prev $cm
        set x_prev $x_last
        incr im
    }
    return [list $plus $minus $windows $t]
}

# The slices' nodes carry the prefix vc_ in vco_tank: their bias nodes and
# vc_s, their common terminal fed from vtune
proc varactor_nodes {} {
    set f [open $::env(SIGNOFF_NETLIST)]
    set text [read $f]
    close $f
    if {![regexp {(?iw)^\.subckt\s+vco_tank\s.*?^\.ends} $text body]} {
        ::bench::fail "no vco_tank in $::env(SIGNOFF_NETLIST)"
    }
    return [lsort -unique [regexp -all -inline {\mvc_\w+\M} $body]]
}
set vc_nodes [varactor_nodes]

# The tuning source drives the pin directly: through the bench's usual 1
# kohm, vc_s would lag the sweep's even-order charge by some 10 ns, and at DC
# it carries no current either way. Trapezoidal integration, since gear's
# numerical damping would show as G, and KLU, which factors the extracted
# tank's matrix some twenty times faster than the default solver.
proc tank_deck {band trim} {
    global vt_grid w period vc_nodes probe_amp probe_samples probe_cycles
    lassign [probe_schedule] plus minus windows stop
    set starts [lmap window $windows {lindex $window 0}]
    set dt [expr {$period / $probe_samples}]
    set deck [header "model block run: vco_tank, band $band trim $trim, held charge under a probe tone"]
    append deck ".option method=trap klu\n"
    append deck [logic_sources $band $trim 0]
    append deck "Vtune vtune 0 0.6\n"
    append deck "XTANK VDD 0 outp outn vtune band trim0 trim1 trim2 vco_tank\n"
    append deck "Vp pd 0 pwl($plus)\nVn nd 0 pwl($minus)\n"
    append deck "Vpp outp pd sin(0 $probe_amp 1.2g)\nVnp outn nd sin(0 [expr {-$probe_amp}] 1.2g)\n"
    set saves [concat {vp#branch vn#branch} [lmap node $vc_nodes {string cat v(xtank. $node )}]]
    append deck ".control\nset num_threads=1\nsave [join $saves]\nsetplot const\n"
    append deck [grid_vector vts $vt_grid] [grid_vector starts $starts]
    append deck "let iv = 0\nwhile iv < [llength $vt_grid]\n  alter vtune dc = vts\[iv\]\n"
    append deck "  tran $dt $stop 0 $dt\n  linearize\n"
    append deck "  let id = -(i(vp) - i(vn)) / 2\n  let ws = sin($w * time)\n  let wc = cos($w * time)\n"
    append deck "  let k = 0\n  while k < [llength $starts]\n"
    append deck "    let lo = starts\[k\]\n    let hi = lo + [expr {$probe_cycles * $probe_samples - 1}]\n"
    # The switch nodes relax through their 10 kohm bias over the window: a
    # least-squares fit of a straight line and the probe's two phases keeps
    # that trend out of G.
    append deck "    let y = id\[lo,hi\] - mean(id\[lo,hi\])\n    let tau = time\[lo,hi\] - mean(time\[lo,hi\])\n"
    append deck "    let s = ws\[lo,hi\]\n    let c = wc\[lo,hi\]\n"
    foreach {name expr} {a11 tau*tau a12 tau*s a13 tau*c a22 s*s a23 s*c a33 c*c r1 y*tau r2 y*s r3 y*c} {
        append deck "    let $name = mean($expr)\n"
    }
    append deck "    let det = a11 * (a22 * a33 - a23 * a23) - a12 * (a12 * a33 - a23 * a13) + a13 * (a12 * a23 - a22 * a13)\n"
    append deck "    let gt = (a11 * (r2 * a33 - a23 * r3) - r1 * (a12 * a33 - a23 * a13) + a13 * (a12 * r3 - r2 * a13)) / det / [expr {2 * $probe_amp}]\n"
    append deck "    let ct = (a11 * (a22 * r3 - r2 * a23) - a12 * (a12 * r3 - r2 * a13) + r1 * (a12 * a23 - a22 * a13)) / det / [expr {2 * $probe_amp * $w}]\n"
    append deck "    set ct = \"\$&ct\"\n    set gt = \"\$&gt\"\n"
    append deck "    echo \"tank \$&iv \$&k \$ct \$gt\"\n    let k = k + 1\n  end\n"
    # each slice node back at the operating point, against its value there
    set i 0
    set fields {}
    foreach node $vc_nodes {
        append deck "  let drift$i = mean(v(xtank.$node)\[lo,hi\]) - v(xtank.$node)\[0\]\n  set drift$i = \"\$&drift$i\"\n"
        append fields " \$drift$i"
        incr i
    }
    append deck "  echo \"drift \$&iv$fields\"\n"
    append deck "  setplot const\n  destroy all\n  let iv = iv + 1\nend\n.endc\n.end"
    return $deck
}

set decks {}
foreach pair $pairs {
    lassign [split $pair :] band trim
    lappend decks tank_b${band}_t$trim [tank_deck $band $trim]
}
set logs [::bench::run_decks $decks 2]

set tank_lines {}
set bias_drift 0.0
set windows [lindex [probe_schedule] 2]
set n_windows [llength $windows]
foreach pair $pairs {
    lassign [split $pair :] band trim
    set log [dict get $logs tank_b${band}_t$trim]
    set rows [regexp -all -line -inline {^tank\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $log]
    set drifts [regexp -all -line -inline {^drift\s.*$} $log]
    if {[llength $rows] != 5 * [llength $vt_grid] * $n_windows || [llength $drifts] != [llength $vt_grid]} {
        ::bench::fail "tank run b$band t$trim gave [expr {[llength $rows] / 5}] points of [expr {[llength $vt_grid] * $n_windows}]"
    }
    set table {}
    foreach {- iv k c g} $rows {
        lassign [lindex $windows [expr {int($k)}]] - im ix
        if {$im < [llength $cm_grid]} { dict set table $im,[expr {int($iv)}],$ix [list $c $g] }
    }
    # While x moves, the probe also sees C' dx/dt in phase: it is taken out
    # of G, with C' from the neighbouring points (zero at x = 0, where C is even).
    set n_x [llength $x_grid]
    set x_step [expr {[lindex $x_grid 1] - [lindex $x_grid 0]}]
    set rate [expr {$x_step / ($probe_cycles * $period)}]
    for {set im 0} {$im < [llength $cm_grid]} {incr im} {
        set velocity [expr {$im % 2 == 0 ? $rate : -$rate}]
        for {set iv 0} {$iv < [llength $vt_grid]} {incr iv} {
            set cs [lmap ix [lsearch -all $x_grid *] {lindex [dict get $table $im,$iv,$ix] 0}]
            for {set ix 0} {$ix < $n_x} {incr ix} {
                lassign [dict get $table $im,$iv,$ix] c g
                if {$ix == 0} {
                    set slope 0.0
                } elseif {$ix == $n_x - 1} {
                    set slope [expr {([lindex $cs $ix] - [lindex $cs $ix-1]) / $x_step}]
                } else {
                    set slope [expr {([lindex $cs $ix+1] - [lindex $cs $ix-1]) / (2 * $x_step)}]
                }
                lappend tank_lines [format "3 %d %d %d %d %d %.6e %.6e" $band $trim $im $iv $ix $c [expr {$g - $slope * $velocity}]]
            }
        }
    }
    foreach line $drifts {
        foreach drift [lrange $line 2 end] {
            if {![::extract::is_number $drift]} { ::bench::fail "tank run b$band t$trim: unreadable drift \"$line\"" }
            set bias_drift [expr {max($bias_drift, abs($drift))}]
        }
    }
}

# ---- 4. The model's parameter file ------------------------------------------
set f [open params.txt w]
puts $f "# vco_model parameters at corner $env(SIGNOFF_CORNER), generated by benches/model.tcl from its block runs (make model-params copies the tt file to model/params_tt.txt)"
puts $f "# DC common mode [format %.4f $vcm] V; core and loads at DAC code $code"
puts $f [format "1 0 0 0 0 0 %.6e %.6e" $coil_l $coil_rs]
foreach {- b c i} $currents { puts $f [format "2 %d %d 0 0 0 %.6e 0" [expr {int($c)}] [expr {int($b)}] [expr {abs($i)}]] }
set ia 0
foreach row $drive_rows {
    lassign $row a cm gc cc gl cl
    puts $f [format "8 0 0 0 0 %d %.4f %.5f" $ia $a $cm]
    puts $f [format "4 0 0 0 0 %d %.6e %.6e" $ia $cc $gc]
    puts $f [format "5 0 0 0 0 %d %.6e %.6e" $ia $cl $gl]
    incr ia
}
foreach line $tank_lines { puts $f $line }
set i 0
foreach v $vt_grid { puts $f "6 0 0 0 $i 0 $v 0"; incr i }
set i 0
foreach x $x_grid { puts $f "7 0 0 0 0 $i $x 0"; incr i }
set i 0
foreach v $cm_grid { puts $f "9 $i 0 0 0 0 $v 0"; incr i }
close $f

# ---- 5. The model at the compared points (Icarus) ---------------------------
set f [open model_points.sv w]
puts $f "module model_points;\n  real vtune, f, a;\n  logic band;\n  logic \[2:0\] trim;\n  logic \[4:0\] code;\n  int calibrated = 0;"
puts $f "  vco_model #(.PARAMS(\"params.txt\")) dut (.vtune(vtune), .band(band), .trim(trim), .code(code), .en(1'b1), .f_hz(f), .amp_v(a));"
puts $f "  initial begin"
foreach pair $pairs {
    lassign [split $pair :] band trim
    foreach v $vt_points {
        puts $f "    band = 1'b$band; trim = 3'd$trim; vtune = $v; code = 5'd$code; #1;"
        puts $f "    \$display(\"point $band $trim $v %.6e %.6e\", f, a);"
    }
}
if {$records} {
    # the search's result at band 0, trim 2, Vtune 0.6 V, then that code held
    puts $f "    band = 1'b0; trim = 3'd2; vtune = 0.6;"
    puts $f "    for (int c = 0; c < 32; c++) begin\n      code = c; #1;\n      \$display(\"ampcode %0d %.6e\", c, a);\n      if (a <= 0.5) calibrated = c;\n    end"
    puts $f "    code = calibrated;"
    puts $f "    for (int b = 0; b < 2; b++)\n      for (int k = 0; k <= 10; k++) begin"
    puts $f "        band = b; vtune = 0.1 + 0.1 * k; #1;\n        \$display(\"drift %0d %0d %.2f %.6e %.6e\", b, calibrated, vtune, f, a);\n      end"
}
puts $f "    \$finish;\n  end\nendmodule"
close $f
if {[catch {exec iverilog -g2012 -o model_points.vvp model_points.sv [file join $root model vco_model.sv] 2>@1} msg]} {
    ::bench::fail "iverilog failed: $msg"
}
if {[catch {exec vvp -n model_points.vvp} out]} {
    ::bench::fail "vvp failed: $out"
}
set model_points [regexp -all -line -inline {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $out]
if {[llength $model_points] != 6 * [llength $pairs] * [llength $vt_points]} {
    ::bench::fail "the model gave [expr {[llength $model_points] / 6}] points"
}

# ---- 6. The extracted VCO at the same points --------------------------------
proc osc_name {band trim vtune code} {
    return [format "osc_b%d_t%d_c%02d_v%s" $band $trim $code [string map {. p} $vtune]]
}

proc osc_deck {band trim vtune code} {
    global root
    set name [osc_name $band $trim $vtune $code]
    set deck [header "model check: macro at band $band trim $trim Vtune $vtune code $code"]
    # KLU and reltol 1e-3, as the tune bench
    append deck ".option method=trap klu reltol=1e-3\n"
    append deck ".include [file join $root spice vco_top.spice]\n.include [file join $root benches refs.spice]\n"
    append deck "XREF VDD iref ithr bench_refs\nVtune vt_s 0 $vtune\nRtune vt_s vtune 1k\n"
    append deck [logic_sources $band $trim $code]
    append deck "XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top\n"
    append deck "XLCMP cmp_l cmp VDD 0 sg13g2_buf_1\nXCLP lop 0 cparasitic c=40f\nXCLN lon 0 cparasitic c=40f\n"
    append deck "Ikick xdut.outp xdut.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)\n"
    append deck ".control\nset num_threads=1\nsave xdut.outp xdut.outn\ntran 10p 40n 0 10p\n"
    append deck "set wr_singlescale\nset wr_vecnames\nwrdata $name.txt v(xdut.outp) v(xdut.outn)\n.endc\n.end"
    return $deck
}

# Frequency (Hz) and swing (V) of a run that has ended
proc osc_figures {name} {
    set f [::extract::freq $name.txt -p v(xdut.outp) -n v(xdut.outn) -from 30e-9]
    set a [::extract::amp $name.txt -p v(xdut.outp) -n v(xdut.outn) -from 30e-9]
    return [list [expr {$f * 1e9}] [expr {$a * 1e-3}]]
}

# With run 0 the deck has already run (::bench::run_decks)
proc compare {band trim vt code fm am {run 1}} {
    set name [osc_name $band $trim $vt $code]
    if {$run} { ::bench::run_deck $name [osc_deck $band $trim $vt $code] }
    lassign [osc_figures $name] fx ax
    set err [expr {100.0 * ($fm - $fx) / $fx}]
    set aerr [expr {100.0 * ($am - $ax) / $ax}]
    puts [format "# band %d trim %d Vtune %.2f code %d: extracted %.5f GHz %.1f mV, model %.5f GHz %.1f mV, error %+.3f %% (amplitude %+.1f %%)" \
              $band $trim $vt $code [expr {$fx * 1e-9}] [expr {$ax * 1e3}] [expr {$fm * 1e-9}] [expr {$am * 1e3}] $err $aerr]
    return [list $err $aerr $fx]
}

if {$records} {
    foreach {- band trim vt fm am} $model_points {
        puts [format "# record frequency: band %d trim %d Vtune %.2f code %d: %.5f GHz %.1f mV" $band $trim $vt $code [expr {$fm * 1e-9}] [expr {$am * 1e3}]]
    }
    foreach {- c am} [regexp -all -line -inline {^ampcode\s+(\S+)\s+(\S+)} $out] {
        puts [format "# record amplitude: band 0 trim 2 Vtune 0.60 code %d: %.1f mV" $c [expr {$am * 1e3}]]
    }
    set drift [regexp -all -line -inline {^drift\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $out]
    if {[llength $drift] != 6 * 22} {
        ::bench::fail "the model gave [expr {[llength $drift] / 6}] drift points"
    }
    foreach {- band c vt fm am} $drift {
        puts [format "# record drift: band %d trim 2 Vtune %.2f code %d: %.5f GHz %.1f mV" $band $vt $c [expr {$fm * 1e-9}] [expr {$am * 1e3}]]
        if {$band == 1 && $vt == 1.1} { set drift_check [list $c $fm $am] }
    }
    # one transistor run for each record
    foreach {- band trim vt fm am} $model_points {
        if {$band == 1 && $trim == 5 && $vt == 0.6} { set freq_check [list $fm $am] }
    }
    lassign [compare 1 5 0.6 $code {*}$freq_check] err aerr
    puts [format "record_freq_err_pct = %.4f" $err]
    lassign $drift_check c fm am
    lassign [compare 1 2 1.1 $c $fm $am] err aerr
    puts [format "record_drift_amp_err_pct = %.2f" $aerr]
    puts "calibrated_code = $c"
    exit 0
}

set worst 0.0
set worst_amp 0.0
set extracted [dict create]
set decks {}
foreach {- band trim vt fm am} $model_points {
    dict set decks [osc_name $band $trim $vt $code] [osc_deck $band $trim $vt $code]
}
::bench::run_decks $decks 2
foreach {- band trim vt fm am} $model_points {
    lassign [compare $band $trim $vt $code $fm $am 0] err aerr fx
    if {abs($err) > abs($worst)} { set worst $err }
    if {abs($aerr) > abs($worst_amp)} { set worst_amp $aerr }
    dict lappend extracted $band $fx
}

# ---- 7. Tuning gain over each quarter of Vtune, extracted VCO ---------------
set kvco_ratio 0.0
dict for {band freqs} $extracted {
    set slopes {}
    foreach v0 [lrange $vt_points 0 end-1] v1 [lrange $vt_points 1 end] \
            f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] {
        lappend slopes [expr {abs($f1 - $f0) / ($v1 - $v0) * 1e-6}]
    }
    set quarter 0
    foreach slope $slopes {
        puts [format "b%d_kvco_q%d_mhz_v = %.2f" $band [incr quarter] $slope]
    }
    set least [tcl::mathfunc::min {*}$slopes]
    if {$least <= 0} { ::bench::fail "band $band: a quarter of Vtune with no tuning" }
    set ratio [expr {[tcl::mathfunc::max {*}$slopes] / $least}]
    puts [format "b%d_kvco_ratio = %.2f" $band $ratio]
    set kvco_ratio [expr {max($kvco_ratio, $ratio)}]
}
puts [format "kvco_ratio = %.2f" $kvco_ratio]
puts [format "err_pct = %.4f" [expr {abs($worst)}]]
puts [format "signed_err_pct = %.4f" $worst]
puts [format "amp_err_pct = %.2f" $worst_amp]
puts [format "vcm_dc_v = %.4f" $vcm]
puts "varactor_nodes = [llength $vc_nodes]"
puts [format "varactor_bias_drift_mv = %.3f" [expr {1e3 * $bias_drift}]]
if {$bias_drift > 0.01} {
    ::bench::fail "a varactor node came back [format %.1f [expr {1e3 * $bias_drift}]] mV from its operating point: the tank table is not at held charge"
}
puts "drive_runs = $drives"
