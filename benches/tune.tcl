# camber-tune tune: the band rows, at the swing the calibration leaves.
#
# A command bench: the whole macro (vco_top with its six leaves, coils, wire
# loads and kit cells) in static runs, so the tank carries every load it has in
# the product. A larger swing narrows the tuning range at both ends, so for
# each band we first find c600, the lowest DAC code whose swing reaches the
# cal_amp ceiling of 600 mV (band trim 3, Vtune 0.6 V). A calibrated code lies
# at or below it, so coverage at c600 bounds coverage at the calibrated code.
# Then, at c600:
#   1. coarse trim: a successive-approximation search over the three trim bits
#      on the band's centring error, from Vtune 0.1 and 1.1 V; the better of
#      the code found and the next one up is kept;
#   2. Vtune swept 0.1 to 1.1 V in 0.2 V steps at that trim;
#   3. the DAC's range at the band's specified ends: codes 31 and 0 where the
#      sweep reaches the lowest and the highest specified frequency, with the
#      comparator's trip there.
# A run's first N ns do not depend on its stop, so a longer run of the same
# deck stands in for a shorter one: the trim search's runs last 30 ns and are
# read at 25 ns, so that the chosen trim's two are also the sweep's ends, and
# the long runs of stage 3 are also its second short runs.
# TUNE_CODE=N in the environment holds the DAC at code N instead of c600 (to
# compare the bound with a searched code once, by hand).
# Runs go two at a time. Exits non-zero when any simulation fails. Prints the
# number of runs and the nanoseconds simulated.

set root [pwd]
# amp.tcl loads freq.tcl too
source [file join $root extract amp.tcl]
source [file join $root benches command.tcl]

::bench::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Band edges from the specification: {low high} in GHz.
set edges {0 {1.13 1.20} 1 {1.19 1.27}}
set amp_ceiling_mv 600.0
set jobs 2

# vdet - vthr is read at 100 ns, where it is not settled: the start's step in
# the tank's common mode pulls vb down, and vb and vthr take some 200 ns to
# return. At band 0's low end, runs taken on to 300 ns read within 0.3 mV of
# the 100 ns figure at tt, but 2.2 mV under it at ff_cold.
set edge_stop 100

# One run's deck: the macro with static controls, a 100 uA kick for a quick
# start, and a transient of $stop ns, saving the outputs and any other node
# named.
set runs 0
set sim_ns 0
# each run's stop (ns), by name
set done [dict create]
proc run_name {band trim code vtune} {
    return [format "b%d_t%d_c%02d_v%s" $band $trim $code [string map {. p} $vtune]]
}
proc deck {name band trim code vtune stop {nodes {}}} {
    global vdd root
    set lines [list "* tune run $name"]
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    # trapezoidal, as the cal bench: closer in frequency than gear at reltol 1e-4;
    # KLU and reltol 1e-3 moved the band edges by at most 0.03 MHz at tt
    lappend lines ".option method=trap klu reltol=1e-3"
    lappend lines ".include [file join $root spice vco_top.spice]" ".include [file join $root benches refs.spice]"
    lappend lines "Vdd VDD 0 $vdd" "XREF VDD iref ithr bench_refs"
    lappend lines "Vtune vt_s 0 $vtune\nRtune vt_s vtune 1k"
    lappend lines [::bench::control_pins $vdd $band $trim $code]
    lappend lines "XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top"
    lappend lines "XLCMP cmp_l cmp VDD 0 sg13g2_buf_1"
    lappend lines "XCLP lop 0 cparasitic c=40f\nXCLN lon 0 cparasitic c=40f"
    lappend lines "Ikick xdut.outp xdut.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)"
    # the coil's own capacitance, a crossing case (--at coil_c=50f)
    if {[info exists ::env(SIGNOFF_COIL_C)]} {
        lappend lines "Ccoilp xdut.outp 0 $::env(SIGNOFF_COIL_C)\nCcoiln xdut.outn 0 $::env(SIGNOFF_COIL_C)"
    }
    lappend lines ".control" "set num_threads=1"
    lappend lines [join [list save xdut.outp xdut.outn {*}$nodes]]
    lappend lines "tran 10p ${stop}n 0 10p"
    lappend lines "set wr_singlescale\nset wr_vecnames"
    lappend lines [join [list wrdata $name.txt v(xdut.outp) v(xdut.outn) {*}[lmap node $nodes { string cat v( $node ) }]]]
    lappend lines ".endc\n.end"
    return [join $lines \n]
}

# Runs given as {band trim code vtune stop} each, two at a time, saving any
# other node named. A run of the same deck done before to at least its stop
# is not run again.
proc run_all {points {nodes {}}} {
    global done runs sim_ns jobs
    set decks {}
    foreach point $points {
        lassign $point band trim code vtune stop
        set name [run_name $band $trim $code $vtune]
        if {[dict exists $decks $name]} continue
        if {[dict exists $done $name] && [dict get $done $name] >= $stop} continue
        dict set decks $name [deck $name $band $trim $code $vtune $stop $nodes]
        dict set done $name $stop
        incr runs
        incr sim_ns $stop
    }
    ::bench::run_decks $decks $jobs
}

# Frequency (GHz) of a run over the 10 ns up to end ns, or with what = amp
# its peak differential swing (mV) there, or with what = both a pair of the
# two
proc read_run {name end {what freq}} {
    global dir
    set file [file join $dir $name.txt]
    set window [list -p v(xdut.outp) -n v(xdut.outn) -from [expr {($end - 10) * 1e-9}] -to [expr {$end * 1e-9}]]
    set result {}
    if {$what in {freq both}} {
        lappend result [::extract::freq $file {*}$window]
    }
    if {$what in {amp both}} {
        lappend result [::extract::amp $file {*}$window]
    }
    return [expr {$what eq "both" ? $result : [lindex $result 0]}]
}

# Runs given as {band trim code vtune stop ?end?} each, read up to end ns
# (their stop if not given)
proc simulate_all {points {what freq}} {
    run_all $points
    return [lmap point $points {
        lassign $point band trim code vtune stop end
        read_run [run_name $band $trim $code $vtune] [expr {$end eq "" ? $stop : $end}] $what
    }]
}

# Centring error of a trim code: positive when the band sits too high.
proc centring {band trim code} {
    global edges
    lassign [dict get $edges $band] low high
    # read at 25 ns; the 30 ns runs of the chosen trim are the sweep's ends
    lassign [simulate_all [list [list $band $trim $code 0.1 30 25] [list $band $trim $code 1.1 30 25]]] fhi flo
    # margins at each end (GHz); the band is covered when both are >= 0
    set m_top [expr {$fhi - $high}]
    set m_bot [expr {$low - $flo}]
    return [list [expr {$m_top - $m_bot}] [expr {min($m_top, $m_bot)}]]
}

# The lowest code whose swing reaches the ceiling (31 if none does), from
# codes 16 and 31 and a walk from their straight-line estimate.
proc code_at_ceiling {band} {
    global amp_ceiling_mv
    set code [::bench::lowest_code_over $amp_ceiling_mv [list ceiling_swings $band]]
    return [expr {min($code, 31)}]
}

# Swings (mV) at band trim 3, Vtune 0.6 V, by code
proc ceiling_swings {band codes} {
    set swings [dict create]
    foreach c $codes a [simulate_all [lmap c $codes { list $band 3 $c 0.6 60 }] amp] {
        dict set swings $c $a
    }
    return $swings
}

# The Vtune at which a sweep {vtune f ...} reaches frequency f, by straight
# lines between its points (the end segments extended); returns that Vtune
# and the segment's slope (GHz/V).
proc sweep_vtune {sweep f} {
    set pairs {}
    foreach {v g} $sweep { lappend pairs [list $v $g] }
    set segment [lrange $pairs 0 1]
    foreach p0 [lrange $pairs 0 end-1] p1 [lrange $pairs 1 end] {
        lassign $p0 v0 g0
        lassign $p1 v1 g1
        if {($f - $g0) * ($f - $g1) <= 0 && $g0 != $g1} { set segment [list $p0 $p1]; break }
        if {abs($f - $g1) < abs($f - [lindex $segment 1 1])} { set segment [list $p0 $p1] }
    }
    lassign $segment p0 p1
    lassign $p0 v0 g0
    lassign $p1 v1 g1
    if {$g0 == $g1} { error "sweep_vtune: a flat segment at $v0 to $v1 V" }
    set slope [expr {($g1 - $g0) / ($v1 - $v0)}]
    return [list [expr {$v0 + ($f - $g0) / $slope}] $slope]
}

cd $dir
set sweeps [dict create]
foreach band {0 1} {
    if {[info exists env(TUNE_CODE)]} {
        set code $env(TUNE_CODE)
    } else {
        set code [code_at_ceiling $band]
    }

    # 1. coarse trim: more trim code, more capacitance, lower band
    set trim 0
    set scores {}
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        set try [expr {$trim | (1 << $bit)}]
        lassign [centring $band $try $code] err margin
        dict set scores $try $margin
        if {$err >= 0} { set trim $try }
    }
    if {![dict exists $scores $trim]} {
        dict set scores $trim [lindex [centring $band $trim $code] 1]
    }
    if {$trim < 7} {
        set next [expr {$trim + 1}]
        if {![dict exists $scores $next]} {
            dict set scores $next [lindex [centring $band $next $code] 1]
        }
        if {[dict get $scores $next] > [dict get $scores $trim]} { set trim $next }
    }

    # 2. Vtune sweep at the chosen trim
    set vts {0.1 0.3 0.5 0.7 0.9 1.1}
    set freqs [simulate_all [lmap vt $vts { list $band $trim $code $vt 30 }]]
    set sweep {}
    foreach vt $vts f $freqs {
        puts [format "# kvco: band %d Vtune %.2f V f %.5f GHz" $band $vt $f]
        lappend sweep $vt $f
    }
    dict set sweeps $band [list $trim $code $sweep]
    set freqs [lsort -real $freqs]
    lassign [dict get $edges $band] low high
    set fmin [lindex $freqs 0]
    set fmax [lindex $freqs end]
    puts [format "b%d_fmin_ghz = %.5f" $band $fmin]
    puts [format "b%d_fmax_ghz = %.5f" $band $fmax]
    puts [format "b%d_margin_low_mhz = %.2f" $band [expr {($low - $fmin) * 1e3}]]
    puts [format "b%d_margin_high_mhz = %.2f" $band [expr {($fmax - $high) * 1e3}]]
    puts "b${band}_trim = $trim"
    puts "b${band}_code = $code"
}

# 3. The DAC's range at each band's specified ends
# At each end, codes 31 and 0 are run for 30 ns at the Vtune read from the
# sweep, then for $edge_stop ns one step along the sweep's slope, since the
# swing moves the frequency. The long run gives the swing, vdet - vthr and
# cmp at its end, and its first 30 ns are the second short run: a secant step
# through the two short runs places the Vtune at the specified frequency. At
# a small swing the curve's knee moves, so the secant is kept only where it
# brackets the target or keeps half the sweep's slope, and no step exceeds
# 0.2 V. The long run lies within a step of that Vtune and its frequency
# still falls after 30 ns (the varactors' feed recovers from the start), so
# its swing is carried to the specified frequency along the swing against
# frequency of the two short runs. The detector is not linear over the whole
# range (code 0 can swing under 200 mV), so a third long run, at the code of
# the straight-line trip between codes 0 and 31, splits the range, and the
# trip is read on the straight line through the two runs on either side of
# vdet = vthr.
set edge_nodes {xdut.vdet xdut.vthr cmp}

# Swing, vdet - vthr and cmp over the last 10 ns of a long run, and the
# change of vdet - vthr from the 10 ns before
proc edge_figures {name} {
    global dir edge_stop vdd
    set from [expr {($edge_stop - 10) * 1e-9}]
    set file [file join $dir $name.txt]
    if {[catch {
        lassign [read_run $name $edge_stop both] f amp
        set wave [::extract::read_wave $file {v(xdut.vdet) v(xdut.vthr) v(cmp)}]
    } message]} {
        ::bench::fail "$name: $message"
    }
    set t [dict get $wave t]
    set diff [lmap a [dict get $wave v(xdut.vdet)] b [dict get $wave v(xdut.vthr)] { expr {$a - $b} }]
    set diff_mv [expr {1e3 * [::bench::mean $t $diff $from]}]
    set last [lsearch -sorted -real -bisect $t $from]
    set before_mv [expr {1e3 * [::bench::mean [lrange $t 0 $last] [lrange $diff 0 $last] [expr {$from - 10e-9}]]}]
    set change_mv [expr {$diff_mv - $before_mv}]
    set cmp [expr {[::bench::mean $t [dict get $wave v(cmp)] $from] > $vdd / 2}]
    # cmp is 1 above the trip, where vdet exceeds vthr; within 3 mV the
    # comparator's own offset may decide
    if {abs($diff_mv) > 3 && $cmp != ($diff_mv > 0)} {
        ::bench::fail "$name: cmp is $cmp with vdet - vthr at [format %.2f $diff_mv] mV"
    }
    return [list $f $amp $diff_mv $change_mv $cmp]
}

# Codes 31 and 0 at each end
set points {}
dict for {band entry} $sweeps {
    lassign $entry trim - sweep
    foreach end {low high} f [dict get $edges $band] {
        lassign [sweep_vtune $sweep $f] vt slope
        foreach code {31 0} {
            lappend points [list $band $end $trim $code $f [format %.4f $vt] $slope]
        }
    }
}

# First short runs
set first [simulate_all [lmap p $points { list [lindex $p 0] [lindex $p 2] [lindex $p 3] [lindex $p 5] 30 }] both]
proc step {from f_target f slope} {
    set step [expr {($f_target - $f) / $slope}]
    return [format %.4f [expr {$from + max(-0.2, min(0.2, $step))}]]
}
set steps [lmap p $points r $first {
    lassign $p - - - - f vt slope
    step $vt $f [lindex $r 0] $slope
}]

# Long runs, read at 30 ns for the second short runs
set long [lmap p $points vt $steps { list [lindex $p 0] [lindex $p 2] [lindex $p 3] $vt $edge_stop }]
run_all $long $edge_nodes
set second [simulate_all [lmap run $long { lreplace $run end end 30 }] both]

# Vtune at the specified frequency, and the swing carried there
set edge [dict create]
foreach point $points r1 $first vt1 $steps r2 $second {
    lassign $point band end trim code f vt0 slope
    lassign $r1 f1 a1
    lassign $r2 f2 a2
    if {$vt1 != $vt0 && $f2 != $f1} {
        set secant [expr {($f2 - $f1) / ($vt1 - $vt0)}]
        if {($f - $f1) * ($f - $f2) <= 0 || $secant / $slope >= 0.5} { set slope $secant }
    }
    set vt [step $vt1 $f $f2 $slope]
    # under 1 MHz apart, the two short runs' swing against frequency is noise
    set amp_per_ghz [expr {abs($f2 - $f1) >= 1e-3 ? ($a2 - $a1) / ($f2 - $f1) : 0.0}]
    lassign [edge_figures [run_name $band $trim $code $vt1]] fx amp diff_mv change_mv cmp
    set amp_target [expr {$amp + $amp_per_ghz * ($f - $fx)}]
    puts [format "# dac range: band %d %s end, code %d at Vtune %.4f V; run at %.4f V: %.5f GHz, swing %.1f mV, vdet - vthr %+.2f mV (%+.2f in its last 10 ns), cmp %d; swing at %.2f GHz %.1f mV" \
              $band $end $code $vt $vt1 $fx $amp $diff_mv $change_mv $cmp $f $amp_target]
    dict set edge $band $end trim $trim
    dict set edge $band $end $code [list $vt $amp_target $diff_mv $amp]
}

# the splitting run, at the Vtune between those of codes 0 and 31 in
# proportion to its code
set splits {}
dict for {band ends} $edge {
    dict for {end entry} $ends {
        lassign [dict get $entry 31] vt31 a31 d31 run31
        lassign [dict get $entry 0] vt0 a0 d0 run0
        if {$d31 == $d0} { ::bench::fail "band $band $end end: vdet - vthr is the same at codes 0 and 31" }
        # Carry vdet - vthr with the swing to the specified frequency, along
        # its straight line through the two runs: with code 0 run 2 MHz off
        # at ff_cold, the figures of the runs themselves picked the next code.
        set per_mv [expr {($d31 - $d0) / ($run31 - $run0)}]
        set d31 [expr {$d31 + $per_mv * ($a31 - $run31)}]
        set d0 [expr {$d0 + $per_mv * ($a0 - $run0)}]
        set code [expr {int(round(31.0 * (0 - $d0) / ($d31 - $d0)))}]
        set code [expr {max(1, min(30, $code))}]
        set vt [format %.4f [expr {$vt0 + ($vt31 - $vt0) * $code / 31.0}]]
        lappend splits [list $band [dict get $entry trim] $code $vt $edge_stop] $end
    }
}
run_all [dict keys $splits] $edge_nodes
dict for {run end} $splits {
    lassign $run band trim code vt
    lassign [edge_figures [run_name $band $trim $code $vt]] fx amp diff_mv change_mv cmp
    puts [format "# dac range: band %d %s end, code %d, Vtune %.4f V: %.5f GHz, swing %.1f mV, vdet - vthr %+.2f mV (%+.2f in its last 10 ns), cmp %d" \
              $band $end $code $vt $fx $amp $diff_mv $change_mv $cmp]
    dict set edge $band $end $code [list $vt $amp $diff_mv $amp]
    dict set edge $band $end split $code
}

set top_margin ""
set bottom_margin ""
set lsb_max 0.0
dict for {band ends} $edge {
    dict for {end entry} $ends {
        lassign [dict get $entry 31] vt31 a31 d31 run31
        lassign [dict get $entry 0] vt0 a0 d0 run0
        set split [dict get $entry split]
        lassign [dict get $entry $split] - - dm am
        if {($dm >= 0) == ($d31 >= 0)} {
            lassign [list $run0 $d0 $am $dm] a_low d_low a_high d_high
        } else {
            lassign [list $am $dm $run31 $d31] a_low d_low a_high d_high
        }
        if {$d_high == $d_low} { ::bench::fail "band $band $end end: vdet - vthr does not move with the swing" }
        set trip [expr {$a_low + ($a_high - $a_low) * (0 - $d_low) / ($d_high - $d_low)}]
        # one LSB, the steeper of the two segments either side of the split
        # run: codes under the oscillator's start give no swing and would
        # dilute a slope taken from code 0 to 31. Codes 0 and 31 count at the
        # specified frequency, since their runs lie up to a step from it.
        set lsb_max [expr {max($lsb_max, ($am - $a0) / $split, ($a31 - $am) / (31 - $split))}]
        if {$end eq "low"} {
            puts [format "b%d_vt_low = %.4f" $band $vt31]
            puts [format "b%d_amp31_low_mv = %.1f" $band $a31]
            puts [format "b%d_trip_low_mv = %.1f" $band $trip]
            set margin [expr {$a31 - $trip}]
            if {$top_margin eq "" || $margin < $top_margin} { set top_margin $margin }
        } else {
            puts [format "b%d_vt_high = %.4f" $band $vt0]
            puts [format "b%d_amp0_high_mv = %.1f" $band $a0]
            puts [format "b%d_trip_high_mv = %.1f" $band $trip]
            set margin [expr {$trip - $a0}]
            if {$bottom_margin eq "" || $margin < $bottom_margin} { set bottom_margin $margin }
        }
    }
}
puts [format "dac_top_margin_mv = %.1f" $top_margin]
puts [format "dac_bottom_margin_mv = %.1f" $bottom_margin]
puts [format "lsb_max_mv = %.2f" $lsb_max]
puts "tune_runs = $runs"
puts "tune_sim_ns = $sim_ns"
