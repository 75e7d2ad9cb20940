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
#   2. Vtune swept 0.1 to 1.1 V in 0.2 V steps at that trim.
# TUNE_CODE=N in the environment holds the DAC at code N instead of c600 (to
# compare the bound with a searched code once, by hand).
# Prints bN_fmin_ghz, bN_fmax_ghz, bN_margin_low_mhz, bN_margin_high_mhz,
# bN_trim and bN_code for N = 0, 1, and the run count. Exits non-zero when
# any simulation fails.

set root [pwd]
# amp.tcl loads freq.tcl too
source [file join $root extract amp.tcl]

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($var)]} {
        puts stderr "tune.tcl: $var is not set: run it through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Band edges from the specification: {low high} in GHz.
set edges {0 {1.13 1.20} 1 {1.19 1.27}}
set amp_ceiling_mv 600.0

# One simulation: the macro with static controls, a 100 uA kick for a quick
# start, and a transient of $stop ns. Returns the frequency (GHz) over the last
# 10 ns, or with what = amp the peak differential swing (mV) there.
set runs 0
proc simulate {band trim code vtune stop {what freq}} {
    global dir vdd root runs
    incr runs
    set name [format "b%d_t%d_c%02d_v%s" $band $trim $code [string map {. p} $vtune]]
    set bits {}
    for {set i 0} {$i < 5} {incr i} { lappend bits [expr {($code >> $i) & 1}] }
    set trims {}
    for {set i 0} {$i < 3} {incr i} { lappend trims [expr {($trim >> $i) & 1}] }
    set f [open [file join $dir $name.sp] w]
    puts $f "* tune run $name"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    # trapezoidal, as the cal bench: closer in frequency than gear at reltol 1e-4;
    # KLU and reltol 1e-3 moved the band edges by at most 0.03 MHz at tt
    puts $f ".option method=trap klu reltol=1e-3"
    puts $f ".include [file join $root spice vco_top.spice]"
    puts $f ".include [file join $root benches refs.spice]"
    puts $f "Vdd VDD 0 $vdd"
    puts $f "XREF VDD iref ithr bench_refs"
    puts $f "Vtune vt_s 0 $vtune\nRtune vt_s vtune 1k"
    puts $f "Vlo lo_s 0 0\nVhi hi_s 0 $vdd"
    puts $f "Rband [expr {$band ? "hi_s" : "lo_s"}] band 100"
    foreach i {0 1 2} b $trims { puts $f "Rt$i [expr {$b ? "hi_s" : "lo_s"}] trim$i 100" }
    foreach i {0 1 2 3 4} b $bits { puts $f "Rd$i [expr {$b ? "hi_s" : "lo_s"}] d$i 100" }
    puts $f "Ren hi_s en 100"
    puts $f "XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top"
    puts $f "XLCMP cmp_l cmp VDD 0 sg13g2_buf_1"
    puts $f "XCLP lop 0 cparasitic c=40f\nXCLN lon 0 cparasitic c=40f"
    puts $f "Ikick xdut.outp xdut.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)"
    # the coil's own capacitance, a crossing case (--at coil_c=50f)
    if {[info exists ::env(SIGNOFF_COIL_C)]} {
        puts $f "Ccoilp xdut.outp 0 $::env(SIGNOFF_COIL_C)\nCcoiln xdut.outn 0 $::env(SIGNOFF_COIL_C)"
    }
    puts $f ".control"
    puts $f "save xdut.outp xdut.outn"
    puts $f "tran 10p ${stop}n 0 10p"
    puts $f "set wr_singlescale\nset wr_vecnames"
    puts $f "wrdata $name.txt v(xdut.outp) v(xdut.outn)"
    puts $f ".endc\n.end"
    close $f
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1}] || [ngspice_failed $name.log]} {
        puts stderr "tune.tcl: ngspice failed on $name; see [file join $dir $name.log]"
        exit 1
    }
    set from [expr {($stop - 10) * 1e-9}]
    if {$what eq "amp"} {
        return [::extract::amp [file join $dir $name.txt] -p v(xdut.outp) -n v(xdut.outn) -from $from]
    }
    return [::extract::freq [file join $dir $name.txt] -p v(xdut.outp) -n v(xdut.outn) -from $from]
}
proc ngspice_failed {log} {
    set f [open $log]; set text [read $f]; close $f
    return [regexp -line {^(Error|ERROR)|[Tt]imestep too small|simulation\(s\) aborted} $text]
}

# Centring error of a trim code: positive when the band sits too high.
proc centring {band trim code} {
    global edges
    lassign [dict get $edges $band] low high
    set fhi [simulate $band $trim $code 0.1 25]
    set flo [simulate $band $trim $code 1.1 25]
    # margins at each end (GHz); the band is covered when both are >= 0
    set m_top [expr {$fhi - $high}]
    set m_bot [expr {$low - $flo}]
    return [list [expr {$m_top - $m_bot}] [expr {min($m_top, $m_bot)}]]
}

# The lowest code whose swing reaches the ceiling (31 if none does), from
# codes 16 and 31 and a walk from their straight-line estimate.
proc code_at_ceiling {band} {
    global amp_ceiling_mv
    set amp [dict create]
    foreach c {16 31} { dict set amp $c [simulate $band 3 $c 0.6 60 amp] }
    if {[dict get $amp 31] < $amp_ceiling_mv} { return 31 }
    set a16 [dict get $amp 16]
    set a31 [dict get $amp 31]
    set c [expr {int(ceil(16 + 15 * ($amp_ceiling_mv - $a16) / ($a31 - $a16)))}]
    set c [expr {max(0, min(31, $c))}]
    for {set k 0} {$k < 32} {incr k} {
        if {![dict exists $amp $c]} { dict set amp $c [simulate $band 3 $c 0.6 60 amp] }
        if {[dict get $amp $c] < $amp_ceiling_mv} {
            if {$c == 31} { return 31 }
            incr c
            continue
        }
        if {$c == 0} { return 0 }
        set below [expr {$c - 1}]
        if {![dict exists $amp $below]} { dict set amp $below [simulate $band 3 $below 0.6 60 amp] }
        if {[dict get $amp $below] < $amp_ceiling_mv} { return $c }
        set c $below
    }
    error "code_at_ceiling: no code found for band $band"
}

cd $dir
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
    set freqs {}
    foreach vt {0.1 0.3 0.5 0.7 0.9 1.1} {
        lappend freqs [simulate $band $trim $code $vt 30]
    }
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
puts "tune_runs = $runs"
