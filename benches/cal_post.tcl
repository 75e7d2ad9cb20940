# camber-tune cal, after each run of benches/cal.sp: the tank amplitude, the LO
# swing at the mixer input and the frequency, from 40 ns after done to the end
# of the run, with the project's extractors. The deck wrote cal.txt (wrdata:
# time, outp, outn, lop, lon, done) in $SIGNOFF_DIR.
# Prints amp_mv, lo_mv and f_ghz; exits non-zero when the run never raised done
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
