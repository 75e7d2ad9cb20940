# The model's records as Markdown tables for the datasheet, from the log of
# `make model-records`.
#   tclsh docs/plots/records.tcl ?LOG?

set log [expr {$argc > 0 ? [lindex $argv 0] : "build/model_records/spec/model/tt/command.log"}]
if {![file readable $log]} {
    puts stderr "records.tcl: cannot read $log"
    exit 1
}
set f [open $log]
set text [read $f]
close $f

# frequency at every trim code, DAC code 16
set rows [regexp -all -line -inline {^# record frequency: band (\d) trim (\d) Vtune (\S+) code (\d+): (\S+) GHz (\S+) mV$} $text]
if {[llength $rows] != 7 * 80} {
    puts stderr "records.tcl: [expr {[llength $rows] / 7}] frequency records, not 80"
    exit 1
}
set vts {}
foreach {- band trim vt code f a} $rows {
    if {$vt ni $vts} { lappend vts $vt }
    dict set freq $band $trim $vt $f
}
puts "| band | trim | [join [lmap v $vts {format "%s V" $v}] { | }] |"
puts "|---|---|[string repeat ---| [llength $vts]]"
foreach band {0 1} {
    foreach trim {0 1 2 3 4 5 6 7} {
        puts "| $band | $trim | [join [lmap v $vts {dict get $freq $band $trim $v}] { | }] |"
    }
}
puts ""

# the swing's drift at the code found at band 0, trim 2, Vtune 0.6 V
set rows [regexp -all -line -inline {^# record drift: band (\d) trim 2 Vtune (\S+) code (\d+): (\S+) GHz (\S+) mV$} $text]
if {[llength $rows] != 6 * 22} {
    puts stderr "records.tcl: [expr {[llength $rows] / 6}] drift records, not 22"
    exit 1
}
set vts {}
foreach {- band vt code f a} $rows {
    if {$vt ni $vts} { lappend vts $vt }
    dict set drift $band $vt [list $f $a]
}
puts "| Vtune (V) | band 0 (GHz) | band 0 swing (mV) | band 1 (GHz) | band 1 swing (mV) |"
puts "|---|---|---|---|---|"
foreach vt $vts {
    lassign [dict get $drift 0 $vt] f0 a0
    lassign [dict get $drift 1 $vt] f1 a1
    puts "| $vt | $f0 | $a0 | $f1 | $a1 |"
}
puts ""
puts "Calibrated code: $code. Checks against the extracted VCO:"
foreach line [regexp -all -line -inline {^# band \d trim \d Vtune \S+ code \d+: extracted .*$} $text] {
    puts "- [string range $line 2 end]"
}
