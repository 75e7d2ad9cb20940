# camber-tune tune: the band rows, as the working VCO sets itself up.
#
# A command bench (signoff runs it once a corner, in $SIGNOFF_DIR, with the
# corner's models in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST).
# It simulates the whole macro (vco_top: six leaves, coils, wire loads, kit
# cells), so the tank carries every load it has in the product. For each band:
#   1. coarse trim: a successive-approximation search over the three trim bits
#      on the band's centring error (below), from Vtune 0.1 and 1.1 V; the
#      better of the code found and the next one up is kept;
#   2. Vtune swept 0.1 to 1.1 V in 0.2 V steps at that trim.
# Both at DAC code 16 (mid-scale), as the plan's tune bench states. The product
# runs at its calibrated code, whose larger or smaller swing moves the
# varactors' effective capacitance: running this sweep at each corner's
# calibrated code is listed open in signoff/pending (tune-at-calibrated-code).
# Frequencies come from extract/freq.tcl on the differential tank voltage,
# over the last 10 ns of each run.
# Prints bN_fmin_ghz, bN_fmax_ghz, bN_trim for N = 0, 1, and the run count.
# Exits non-zero when any simulation fails.

set root [pwd]
source [file join $root extract freq.tcl]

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
# DAC code of every run: mid-scale.
set code 16

# One simulation: the macro with static controls, a 100 uA kick for a quick
# start, and a transient of $stop ns. Returns the frequency (GHz) over the last
# 10 ns.
set runs 0
proc simulate {band trim code vtune stop} {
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
    puts $f ".include [file join $root spice vco_top.spice]"
    puts $f "Vdd VDD 0 $vdd"
    puts $f "Iref VDD iref 20u\nRref VDD iref 1meg"
    puts $f "Ithr 0 ithr 10u\nRthr ithr 0 1meg"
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
    return [::extract::freq [file join $dir $name.txt] -p v(xdut.outp) -n v(xdut.outn) \
                -from [expr {($stop - 10) * 1e-9}]]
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

cd $dir
foreach band {0 1} {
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
    puts [format "b%d_fmin_ghz = %.5f" $band [lindex $freqs 0]]
    puts [format "b%d_fmax_ghz = %.5f" $band [lindex $freqs end]]
    puts "b${band}_trim = $trim"
}
puts "tune_runs = $runs"
