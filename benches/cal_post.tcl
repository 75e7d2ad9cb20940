# camber-tune cal, after each run of benches/cal.sp: the tank amplitude, the LO
# swing at the mixer input and the frequency, from 40 ns after done to the end
# of the run, with the project's extractors. The deck wrote cal.txt (wrdata:
# time, outp, outn, lop, lon, done) in $SIGNOFF_DIR.
# Prints amp_mv, lo_mv and f_ghz, then the loop at each clock edge; exits non-zero when the run never raised done
# or an extractor fails.
set root [pwd]
# amp.tcl loads freq.tcl too
source [file join $root extract amp.tcl]

set file [file join $env(SIGNOFF_DIR) cal.txt]
set vdd $env(SIGNOFF_VDD)

# The first time done crosses half the supply, read from the same file with
# the extractors' own reader (which fails on a missing or garbled file).
if {[catch {::extract::read_wave $file {v(done)}} wave]} {
    puts stderr "cal_post.tcl: $wave"
    exit 1
}
set t_done {}
foreach t [dict get $wave t] v [dict get $wave v(done)] {
    if {$v > $vdd / 2.0} { set t_done $t; break }
}
if {$t_done eq {}} {
    puts stderr "cal_post.tcl: done never rose in $file"
    exit 1
}
set from [expr {$t_done + 40e-9}]
set amp [::extract::amp $file -p v(xdut.outp) -n v(xdut.outn) -from $from]
set lo  [::extract::amp $file -p v(lop) -n v(lon) -from $from]
set freq [::extract::freq $file -p v(xdut.outp) -n v(xdut.outn) -from $from]
puts [format "amp_mv = %.2f" $amp]
puts [format "lo_mv = %.2f" $lo]
puts [format "f_ghz = %.5f" $freq]

# The loop at each rising clock edge of the search, for reading in run.log:
# the code that the edge samples under, cmp, and vthr - vdet (not figures).
set cols {v(clk) v(xdut.vdet) v(xdut.vthr) v(cmp) v(d0) v(d1) v(d2) v(d3) v(d4)}
if {[catch {::extract::read_wave [file join $env(SIGNOFF_DIR) loop.txt] $cols} loop]} {
    puts stderr "cal_post.tcl: $loop"
    exit 1
}
set half [expr {$vdd / 2.0}]
set previous 0.0
foreach t [dict get $loop t] clk [dict get $loop v(clk)] \
        vdet [dict get $loop v(xdut.vdet)] vthr [dict get $loop v(xdut.vthr)] \
        cmp [dict get $loop v(cmp)] d0 [dict get $loop v(d0)] d1 [dict get $loop v(d1)] \
        d2 [dict get $loop v(d2)] d3 [dict get $loop v(d3)] d4 [dict get $loop v(d4)] {
    if {$previous <= $half && $clk > $half && $t > 150e-9 && $t < $t_done + 10e-9} {
        set code 0
        set weight 1
        foreach bit [list $d0 $d1 $d2 $d3 $d4] {
            if {$bit > $half} { incr code $weight }
            set weight [expr {$weight * 2}]
        }
        puts [format "edge %.1f ns: code %d, cmp %d, vthr-vdet %.2f mV" \
            [expr {$t * 1e9}] $code [expr {$cmp > $half}] [expr {($vthr - $vdet) * 1e3}]]
    }
    set previous $clk
}
