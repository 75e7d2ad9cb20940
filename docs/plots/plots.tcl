# The datasheet's curves, from the run folders of a sign-off and a review run.
#
#   tclsh docs/plots/plots.tcl ?SPEC? ?REVIEW? ?LABEL?
#
# SPEC is a sign-off's run folder (default build/signoff/vco/spec), REVIEW the
# review runs' folder (default build/review), LABEL names the run in each
# plot's footer. Data files go to build/plots; docs/plots/datasheet.gp draws
# the PNGs into docs/. A missing run or figure stops the script.

set root [pwd]
set spec [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/vco/spec"}]]
set review [file normalize [expr {$argc > 1 ? [lindex $argv 1] : "build/review"}]]
set label [expr {$argc > 2 ? [lindex $argv 2] : "a local run"}]
set out [file join $root build plots]
file mkdir $out
set corners {tt ss_hot ss_cold ff_cold}

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Frequency against Vtune: the extracted VCO and the model, from the model bench
foreach corner $corners {
    set text [slurp [file join $spec model $corner command.log]]
    set rows [regexp -all -line -inline {^# band (\d) trim (\d) Vtune (\S+)(?: code \d+)?: extracted (\S+) GHz (\S+) mV, model (\S+) GHz (\S+) mV} $text]
    if {[llength $rows] != 80} { fail "model/$corner: [expr {[llength $rows] / 8}] points, not 10" }
    set f [open [file join $out freq_$corner.dat] w]
    puts $f "# band vtune_v extracted_ghz model_ghz extracted_mv model_mv"
    foreach {- band trim vt fx ax fm am} $rows {
        puts $f "$band $vt $fx $fm $ax $am"
    }
    close $f
}

# Kvco against Vtune: each quarter's slope of the extracted VCO's five points
# a band, at the quarter's middle (the kvco_ratio row's points)
foreach corner $corners {
    set points {}
    set f [open [file join $out freq_$corner.dat]]
    gets $f
    while {[gets $f line] >= 0} { lappend points [lrange $line 0 2] }
    close $f
    set g [open [file join $out kvco_$corner.dat] w]
    puts $g "# band vtune_v kvco_mhz_v"
    foreach band {0 1} {
        set own [lsort -real -index 1 [lsearch -all -inline -index 0 $points $band]]
        if {[llength $own] != 5} { fail "model/$corner: band $band has [llength $own] points, not 5" }
        for {set i 1} {$i < 5} {incr i} {
            lassign [lindex $own $i-1] - v0 f0
            lassign [lindex $own $i] - v1 f1
            puts $g [format "%d %.3f %.2f" $band [expr {($v0 + $v1) / 2}] [expr {abs($f1 - $f0) / ($v1 - $v0) * 1e3}]]
        }
    }
    close $g
}

# Amplitude against DAC code: the model at each corner's parameters (band 0,
# trim 2, Vtune 0.6 V), in Icarus
set tb [file join $out amp_code.sv]
set f [open $tb w]
puts $f "module amp_code;\n  real f, a;\n  logic \[4:0\] code;"
puts $f "  vco_model #(.PARAMS(\"params.txt\")) dut (.vtune(0.6), .band(1'b0), .trim(3'd2), .code(code), .en(1'b1), .f_hz(f), .amp_v(a));"
puts $f "  initial begin\n    for (int c = 0; c < 32; c++) begin\n      code = c; #1;\n      \$display(\"%0d %.4f %.6f\", c, a * 1e3, f * 1e-9);\n    end\n    \$finish;\n  end\nendmodule"
close $f
if {[catch {exec iverilog -g2012 -o [file join $out amp_code.vvp] $tb [file join $root model vco_model.sv]} message]} {
    fail "iverilog: $message"
}
foreach corner $corners {
    set work [file join $out amp_$corner]
    file mkdir $work
    file copy -force [file join $spec model $corner params.txt] [file join $work params.txt]
    if {[catch {exec sh -c "cd '$work' && vvp -n ../amp_code.vvp"} text]} { fail "vvp at $corner: $text" }
    set rows [regexp -all -line -inline {^(\d+) (\S+) (\S+)$} $text]
    if {[llength $rows] != 128} { fail "the model gave [expr {[llength $rows] / 4}] codes at $corner" }
    set f [open [file join $out amp_$corner.dat] w]
    puts $f "# code model_mv model_ghz"
    foreach {- c a fr} $rows { puts $f "$c $a $fr" }
    close $f
}

# One calibration at tt: detector, threshold, comparator and code
set wave [file join $spec cal tt loop.txt]
if {![file readable $wave]} { fail "cannot read $wave" }
set f [open $wave]
gets $f header
if {[lrange $header 0 4] ne {time v(clk) v(xdut.vdet) v(xdut.vthr) v(cmp)}} { fail "$wave: unexpected columns $header" }
set g [open [file join $out cal_tt.dat] w]
puts $g "# time_ns vdet_mv vthr_mv cmp code"
set n 0
set vdd 1.2
while {[gets $f line] >= 0} {
    if {[incr n] % 20} { continue }
    lassign $line t clk vdet vthr cmp d0 d1 d2 d3 d4
    set code 0
    foreach bit [list $d0 $d1 $d2 $d3 $d4] weight {1 2 4 8 16} {
        if {$bit > $vdd / 2} { incr code $weight }
    }
    puts $g [format "%.3f %.2f %.2f %d %d" [expr {$t * 1e9}] [expr {$vdet * 1e3}] [expr {$vthr * 1e3}] [expr {$cmp > $vdd / 2}] $code]
}
close $f
close $g

# Noise shares at 100 kHz, code 31, from the review's noise_shares run
set found 0
foreach log [glob -nocomplain [file join $review * spec noise_shares * run.log]] {
    set corner [file tail [file dirname $log]]
    set text [slurp $log]
    set f [open [file join $out noise_$corner.dat] w]
    puts $f "# group share_pa"
    foreach {name group} {share_top_pa "top source" share_vbp_diode_pa "vbp diode" share_fold_pa "fold" share_dac_pa "DAC units" share_ref_pa "reference leg"} {
        if {![regexp -line "^$name = (\\S+)" $text -> value]} { fail "$log: no $name" }
        puts $f "\"$group\" $value"
    }
    regexp -line {^in_pa = (\S+)} $text -> total
    puts $f "\"total\" $total"
    close $f
    incr found
}
if {$found == 0} { fail "no noise_shares run under $review" }

if {[catch {exec gnuplot -e "data='$out'; docs='[file join $root docs]'; label='$label'" [file join $root docs plots datasheet.gp]} message]} {
    fail "gnuplot: $message"
}
puts "plots.tcl: docs/freq_vtune.png docs/kvco_vtune.png docs/amp_code.png docs/cal_tt.png docs/noise_shares.png from $spec"
