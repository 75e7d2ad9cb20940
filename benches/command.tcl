# camber-tune: environment check, ngspice failure test and deck runner of the command benches

namespace eval ::bench {
    variable failure {^(Error|ERROR)|[Tt]imestep too small|simulation\(s\) aborted|no such vector|not available or has zero length}
}

proc ::bench::script {} {
    return [file tail $::argv0]
}

proc ::bench::fail {message} {
    puts stderr "[script]: $message"
    exit 1
}

# Every variable named must be set; the benches run only through signoff
proc ::bench::environment {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            puts stderr "[script]: $name is not set: run it through signoff"
            exit 2
        }
    }
}

# Trapezoidal mean of x over the samples from time from on
proc ::bench::mean {t x from} {
    set area 0.0
    set span 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set t0 [lindex $t $i-1]
        if {$t0 < $from} continue
        set dt [expr {[lindex $t $i] - $t0}]
        set area [expr {$area + 0.5 * $dt * ([lindex $x $i] + [lindex $x $i-1])}]
        set span [expr {$span + $dt}]
    }
    if {$span <= 0} { fail "no samples after $from s" }
    return [expr {$area / $span}]
}

proc ::bench::ngspice_failed {file} {
    variable failure
    set f [open $file]
    set text [read $f]
    close $f
    return [regexp -line $failure $text]
}

# Run decks, given as a list of name and text, at most $jobs ngspice
# processes at once, in the run folder. Returns a dict of each deck's log
# (stdout alone, since warnings on stderr would split its lines).
proc ::bench::run_decks {decks {jobs 1}} {
    set dir $::env(SIGNOFF_DIR)
    cd $dir
    set queue {}
    foreach {name text} $decks {
        set f [open [file join $dir $name.sp] w]
        puts $f $text
        close $f
        lappend queue $name
    }

    set running {}
    set failed {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < 2 * $jobs} {
            set queue [lassign $queue name]
            # a pipe opened for writing, since its output goes to the log
            set pipe [open |[list ngspice -b $name.sp >$name.log 2>$name.err] w]
            lappend running $name $pipe
        }
        set running [lassign $running name pipe]
        if {[catch {close $pipe}] || [ngspice_failed $name.log] || [ngspice_failed $name.err]} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        set name [lindex $failed 0]
        fail "ngspice failed on [join $failed {, }]; see [file join $dir $name.log]"
    }

    set logs [dict create]
    foreach {name text} $decks {
        set f [open [file join $dir $name.log]]
        dict set logs $name [read $f]
        close $f
    }
    return $logs
}

# The macro's control pins held static through 100 ohm: band, trim code and
# DAC code from lo_s and hi_s, en high
proc ::bench::control_pins {vdd band trim code} {
    set lines [list "Vlo lo_s 0 0" "Vhi hi_s 0 $vdd" "Rband [expr {$band ? "hi_s" : "lo_s"}] band 100"]
    for {set i 0} {$i < 3} {incr i} {
        lappend lines "Rt$i [expr {($trim >> $i) & 1 ? "hi_s" : "lo_s"}] trim$i 100"
    }
    for {set i 0} {$i < 5} {incr i} {
        lappend lines "Rd$i [expr {($code >> $i) & 1 ? "hi_s" : "lo_s"}] d$i 100"
    }
    lappend lines "Ren hi_s en 100"
    return [join $lines \n]
}

# The lowest DAC code whose swing reaches target (32 if none does), where
# swings is a command that takes a list of codes and returns a dict of code
# to swing for them. Codes 16 and 31 give a straight-line estimate, then a
# walk asks for the estimate and its neighbour below, two codes at a time.
# With strict 1 a swing must exceed target.
proc ::bench::lowest_code_over {target swings {strict 0}} {
    set known [dict create]
    set over [list apply {{swing target strict} {
        expr {$strict ? $swing > $target : $swing >= $target}
    }}]
    set ask [list apply {{known swings codes} {
        set missing [lmap c [lsort -unique -integer $codes] { if {[dict exists $known $c]} continue; set c }]
        if {[llength $missing]} {
            set known [dict merge $known [{*}$swings $missing]]
        }
        return $known
    }}]
    set known [{*}$ask $known $swings {16 31}]
    if {![{*}$over [dict get $known 31] $target $strict]} { return 32 }
    set a16 [dict get $known 16]
    set a31 [dict get $known 31]
    set c 16
    if {$a31 != $a16} {
        set c [expr {int(ceil(16 + 15 * ($target - $a16) / ($a31 - $a16)))}]
    }
    set c [expr {max(0, min(31, $c))}]
    for {set k 0} {$k < 33} {incr k} {
        set known [{*}$ask $known $swings [list $c [expr {max(0, $c - 1)}]]]
        if {![{*}$over [dict get $known $c] $target $strict]} {
            incr c
            continue
        }
        if {$c == 0 || ![{*}$over [dict get $known [expr {$c - 1}]] $target $strict]} { return $c }
        incr c -1
    }
    error "lowest_code_over: the walk did not end"
}

proc ::bench::run_deck {name text} {
    return [dict get [run_decks [list $name $text]] $name]
}

# The lines of spice/vco_top.spice, its includes given whole paths, for the
# benches that rewrite the macro
proc ::bench::top_lines {root} {
    set f [open [file join $root spice vco_top.spice]]
    set lines [split [read $f] \n]
    close $f
    return [lmap line $lines {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            string cat ".include " [file join $root spice $file]
        } else {
            set line
        }
    }]
}
