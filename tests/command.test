# Tests of benches/command.tcl (tcltest): the environment check, the ngspice
# failure test on small logs, and decks that run or fail in ngspice.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches command.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    command-test-[pid]]
file mkdir $tmp
set here [pwd]

proc log_file {name text} {
    global tmp
    set file [file join $tmp $name]
    set f [open $file w]
    puts $f $text
    close $f
    return $file
}

# A child tclsh that sources the helper and runs body; returns its exit
# status and stderr, since the helper exits on a failure
proc child {body {environment {}}} {
    global root tmp
    set script [log_file child.tcl "source [list [file join $root benches command.tcl]]\n$body"]
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec tclsh $script 2> [file join $tmp child.err]} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    foreach {name value} $environment {
        if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset ::env($name) }
    }
    set f [open [file join $tmp child.err]]
    set err [read $f]
    close $f
    return [list $status $err]
}

set good_deck {* command test: a divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end}

set bad_deck {* command test: an unknown subcircuit
X1 a 0 no_such_cell
R1 a 0 1k
.control
set num_threads=1
op
.endc
.end}

# Environment
test command-1.1 {a missing variable stops with status 2 and names it} -body {
    lassign [child {::bench::environment {HOME COMMAND_TEST_NOT_SET}}] status err
    list $status [string match "*COMMAND_TEST_NOT_SET is not set*" $err]
} -result {2 1}

test command-1.2 {every variable set: no message} -body {
    child {::bench::environment {HOME COMMAND_TEST_SET}} {COMMAND_TEST_SET 1}
} -result {0 {}}

# Failure patterns
set patterns {
    2.1 {Error: unknown subckt: x1 a 0 no_such_cell}
    2.2 {ERROR: circuit not parsed.}
    2.3 {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21: trouble with node "xdut.outp"}
    2.4 {tran simulation(s) aborted}
    2.5 {meas: no such vector v(xdut.vdet)}
    2.6 {Warning from checkvalid: vector i(vsense) is not available or has zero length.}
    2.7 {Warning: timestep too small at the breakpoint}
}
foreach {number line} $patterns {
    test command-$number "failure pattern: $line" -body {
        ::bench::ngspice_failed [log_file failed.log "\nCircuit: * a deck\n\n$line\nNo. of Data Rows : 0"]
    } -result 1
}

test command-2.8 {a clean log} -body {
    ::bench::ngspice_failed [log_file clean.log {
Note: No compatibility mode selected!

Circuit: * a deck

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Warning: v(xdut.outp) is at its last point
 error_mv = 0.4
No. of Data Rows : 3001
Note: Simulation executed from .control section}]
} -result 0

# Decks
test command-3.1 {a deck that runs: its deck and log in the run folder} -setup {
    set saved_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $tmp
} -body {
    set log [::bench::run_deck divider $good_deck]
    list [regexp -line {^vb = 0\.5$} $log] [file exists [file join $tmp divider.sp]] [file exists [file join $tmp divider.log]]
} -cleanup {
    if {$saved_dir eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved_dir }
    cd $here
} -result {1 1 1}

test command-3.2 {two decks at once: each its own log} -setup {
    set saved_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $tmp
} -body {
    set logs [::bench::run_decks [list first $good_deck second [string map {{R1 a b 1k} {R1 a b 3k}} $good_deck] third $good_deck] 2]
    list [dict keys $logs] [regexp -line {^vb = 0\.5$} [dict get $logs first]] [regexp -line {^vb = 0\.25$} [dict get $logs second]]
} -cleanup {
    if {$saved_dir eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved_dir }
    cd $here
} -result {{first second third} 1 1}

# Two decks that each wait 1 s take under 1.8 s side by side
test command-3.3 {two decks at once run side by side} -setup {
    set saved_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $tmp
} -body {
    set decks {}
    foreach name {left right} {
        lappend decks $name "* command test: $name\nR1 a 0 1k\nI1 0 a 1m\n.control\nshell sleep 1\nop\n.endc\n.end"
    }
    set start [clock milliseconds]
    ::bench::run_decks $decks 2
    expr {[clock milliseconds] - $start < 1800}
} -cleanup {
    if {$saved_dir eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved_dir }
    cd $here
} -result 1

test command-3.4 {a deck that fails: status 1 and the log's path} -body {
    lassign [child [list ::bench::run_deck broken $bad_deck] [list SIGNOFF_DIR $tmp]] status err
    list $status [string match "*ngspice failed on broken; see [file join $tmp broken.log]*" $err]
} -result {1 1}

test command-3.5 {one failing deck among two at once stops the bench} -body {
    lassign [child [list ::bench::run_decks [list fine $good_deck broken $bad_deck] 2] [list SIGNOFF_DIR $tmp]] status err
    list $status [string match "*ngspice failed on broken;*" $err] [file exists [file join $tmp fine.log]]
} -result {1 1 1}

test command-4.1 {the macro's lines: includes get whole paths, the rest as written} -setup {
    file mkdir [file join $tmp top spice]
    log_file [file join top spice vco_top.spice] ".include coils.spice\n.subckt vco_top VDD VSS\nXCORE VDD VSS vco_core\n.ends vco_top"
} -body {
    lrange [::bench::top_lines [file join $tmp top]] 0 2
} -result [list ".include [file join $tmp top spice coils.spice]" ".subckt vco_top VDD VSS" "XCORE VDD VSS vco_core"]

test command-5.1 {control pins: band 1, trim 5 and code 18 from the two rails} -body {
    ::bench::control_pins 1.2 1 5 18
} -result "Vlo lo_s 0 0\nVhi hi_s 0 1.2\nRband hi_s band 100\nRt0 hi_s trim0 100\nRt1 lo_s trim1 100\nRt2 hi_s trim2 100\nRd0 lo_s d0 100\nRd1 hi_s d1 100\nRd2 lo_s d2 100\nRd3 lo_s d3 100\nRd4 hi_s d4 100\nRen hi_s en 100"

test command-5.2 {control pins: band 0 with every bit low} -body {
    lrange [split [::bench::control_pins 1.08 0 0 0] \n] 1 2
} -result {{Vhi hi_s 0 1.08} {Rband lo_s band 100}}

# swings of 300 + 13 c mV, and the codes asked for, in order
proc linear_swings {codes} {
    lappend ::asked $codes
    set swings {}
    foreach c $codes { dict set swings $c [expr {300 + 13.0 * $c}] }
    return $swings
}

test command-6.1 {lowest code over: the estimate and one pair} -setup {
    set ::asked {}
} -body {
    list [::bench::lowest_code_over 600 linear_swings] $::asked
} -result {24 {{16 31} {23 24}}}

test command-6.2 {lowest code over: a tie counts unless strict} -body {
    list [::bench::lowest_code_over 313 linear_swings] [::bench::lowest_code_over 313 linear_swings 1]
} -result {1 2}

test command-6.3 {lowest code over: none, and code 0} -body {
    list [::bench::lowest_code_over 1000 linear_swings] [::bench::lowest_code_over 100 linear_swings]
} -result {32 0}

test command-6.4 {lowest code over: a curve that flattens, walked from a high estimate} -body {
    ::bench::lowest_code_over 600 [list apply {{codes} {
        set swings {}
        foreach c $codes { dict set swings $c [expr {300 + 600 * (1 - exp(-$c / 10.0))}] }
        return $swings
    }}]
} -result 7

file delete -force $tmp
cleanupTests
