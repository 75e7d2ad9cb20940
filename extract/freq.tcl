# freq.tcl: oscillation frequency from ngspice wrdata output.
#
#   tclsh extract/freq.tcl FILE -p NAME ?-n NAME? ?-from T? ?-to T?
#     prints "f_ghz = X"
#   source extract/freq.tcl; ::extract::freq FILE -p NAME ...
#     returns X (GHz)
#
# FILE is written by ngspice with `set wr_singlescale` and `set wr_vecnames`:
# a header line of vector names, then rows of numbers, time first. The
# signal is v_p - v_n, or v_p less its time-weighted mean over the window
# when -n is not given. T is in seconds, a plain number.
#
# Frequency: rising zero crossings of the signal, each placed by linear
# interpolation between the two samples around it (ngspice's steps are
# uneven), averaged over the whole periods in the window:
#   f = (N - 1) / (t_N - t_1)   for N rising crossings, N >= 3.
# A crossing counts only after the signal has been below -h, h = 5% of its
# peak-to-peak in the window, so ripple at zero is not a cycle.
#
# Any fault (missing, empty or garbled file, unknown column, a non-number,
# fewer than two whole cycles) is an error: the script prints it on stderr
# and exits 1 without a figure; the library raises a Tcl error.
#
# This file also holds the reading and crossing procs that amp.tcl uses.

namespace eval ::extract {
    # A number as ngspice writes it (and plain decimals): no nan, no inf.
    variable num_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Is s a finite number?
proc ::extract::is_number {s} {
    variable num_re
    if {![regexp $num_re $s]} { return 0 }
    # 1e999 passes the pattern but overflows to Inf.
    return [expr {abs(double($s)) < 1e300}]
}

# Options common to both extractors. Returns a dict: file p n from to.
proc ::extract::parse_args {argl} {
    if {[llength $argl] < 1} {
        error "usage: FILE -p NAME ?-n NAME? ?-from T? ?-to T?"
    }
    set opts [dict create file [lindex $argl 0] p "" n "" from "" to ""]
    foreach {key val} [lrange $argl 1 end] {
        switch -- $key {
            -p - -n - -from - -to {
                if {$val eq ""} { error "option $key needs a value" }
                dict set opts [string range $key 1 end] $val
            }
            default { error "unknown option \"$key\" (expected -p, -n, -from, -to)" }
        }
    }
    if {[llength $argl] % 2 == 0} {
        error "option [lindex $argl end] needs a value"
    }
    if {[dict get $opts p] eq ""} { error "-p NAME is required" }
    foreach key {from to} {
        set v [dict get $opts $key]
        if {$v ne "" && ![is_number $v]} {
            error "-$key \"$v\" is not a number (seconds, e.g. 2e-7)"
        }
    }
    set from [dict get $opts from]
    set to [dict get $opts to]
    if {$from ne "" && $to ne "" && $from >= $to} {
        error "window is empty: -from $from is not before -to $to"
    }
    return $opts
}

# Column index of a vector name in the header: exact, then v(NAME), then
# without regard to case (ngspice writes names in lower case).
proc ::extract::column {names name file} {
    foreach cand [list $name "v($name)"] {
        set i [lsearch -exact $names $cand]
        if {$i >= 0} { return $i }
    }
    foreach cand [list $name "v($name)"] {
        set i [lsearch -exact -nocase $names $cand]
        if {$i >= 0} { return $i }
    }
    error "$file: no column \"$name\" (columns: [join $names {, }])"
}

# Read the time column and the named columns of a wrdata file.
# Returns a dict: t (list), and one list a name under each name.
proc ::extract::read_wave {file cols} {
    if {![file exists $file]} { error "$file: no such file" }
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: not a readable file"
    }
    set fh [open $file r]
    try {
        set text [read $fh]
    } finally {
        close $fh
    }
    set lines [split [string trim $text] "\n"]
    if {[string trim $text] eq ""} { error "$file: empty file" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[is_number [lindex $names 0]]} {
        error "$file: no header line of vector names (write it with `set wr_vecnames`)"
    }
    if {[llength $names] < 2} {
        error "$file: header has [llength $names] column; need time and a signal"
    }
    set idx {}
    foreach c $cols { lappend idx [column $names $c $file] }
    if {[llength [lsearch -all -exact -nocase $names [lindex $names 0]]] > 1} {
        error "$file: the scale \"[lindex $names 0]\" repeats (write it with `set wr_singlescale`)"
    }
    set ncol [llength $names]
    set t {}
    set data [dict create]
    foreach c $cols { dict set data $c {} }
    set lineno 1
    set tprev ""
    foreach line [lrange $lines 1 end] {
        incr lineno
        if {[string trim $line] eq ""} { continue }
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $ncol} {
            error "$file:$lineno: [llength $f] fields where the header has $ncol"
        }
        foreach v $f {
            if {![is_number $v]} { error "$file:$lineno: \"$v\" is not a number" }
        }
        set tv [lindex $f 0]
        if {$tprev ne "" && $tv < $tprev} {
            error "$file:$lineno: time goes back ($tv after $tprev)"
        }
        set tprev $tv
        lappend t [expr {double($tv)}]
        foreach c $cols i $idx {
            dict lappend data $c [expr {double([lindex $f $i])}]
        }
    }
    if {[llength $t] < 2} { error "$file: fewer than two rows of data" }
    dict set data t $t
    return $data
}

# The signal in the window: p - n, or p less its time-weighted mean.
# Returns {t x}.
proc ::extract::signal {opts} {
    set file [dict get $opts file]
    set p [dict get $opts p]
    set n [dict get $opts n]
    set cols [list $p]
    if {$n ne ""} { lappend cols $n }
    set w [read_wave $file $cols]
    set from [dict get $opts from]
    set to [dict get $opts to]
    set tw {}
    set xw {}
    if {$n ne ""} {
        foreach tv [dict get $w t] a [dict get $w $p] b [dict get $w $n] {
            if {($from ne "" && $tv < $from) || ($to ne "" && $tv > $to)} continue
            lappend tw $tv
            lappend xw [expr {$a - $b}]
        }
    } else {
        foreach tv [dict get $w t] a [dict get $w $p] {
            if {($from ne "" && $tv < $from) || ($to ne "" && $tv > $to)} continue
            lappend tw $tv
            lappend xw $a
        }
    }
    if {[llength $tw] < 2} {
        error "$file: fewer than two samples in the window"
    }
    if {$n eq ""} {
        # Trapezoidal mean: the samples are uneven.
        set area 0.0
        for {set i 1} {$i < [llength $tw]} {incr i} {
            set dt [expr {[lindex $tw $i] - [lindex $tw $i-1]}]
            set area [expr {$area + 0.5 * $dt * ([lindex $xw $i] + [lindex $xw $i-1])}]
        }
        set span [expr {[lindex $tw end] - [lindex $tw 0]}]
        if {$span <= 0} { error "$file: the window spans no time" }
        set mean [expr {$area / $span}]
        set xs {}
        foreach v $xw { lappend xs [expr {$v - $mean}] }
        set xw $xs
    }
    return [list $tw $xw]
}

# Rising zero crossings of x(t), linearly interpolated; a crossing is armed
# only after x has been below -h (h = 5% of peak-to-peak).
proc ::extract::crossings {t x} {
    set lo [tcl::mathfunc::min {*}$x]
    set hi [tcl::mathfunc::max {*}$x]
    set h [expr {0.05 * ($hi - $lo)}]
    set out {}
    set armed 0
    set n [llength $x]
    for {set i 0} {$i < $n} {incr i} {
        set xi [lindex $x $i]
        if {$xi < -$h} { set armed 1 }
        if {$armed && $i > 0} {
            set xp [lindex $x $i-1]
            if {$xp < 0.0 && $xi >= 0.0} {
                set tp [lindex $t $i-1]
                set ti [lindex $t $i]
                lappend out [expr {$tp + ($ti - $tp) * (0.0 - $xp) / ($xi - $xp)}]
                set armed 0
            }
        }
    }
    return $out
}

# The rising crossings of the window's signal, with at least two whole cycles.
proc ::extract::cycles {opts tvar xvar} {
    upvar 1 $tvar t $xvar x
    lassign [signal $opts] t x
    set c [crossings $t $x]
    if {[llength $c] < 3} {
        set whole [expr {max([llength $c] - 1, 0)}]
        error "[dict get $opts file]: $whole whole cycle(s) in the window; need at least two"
    }
    return $c
}

# Frequency in GHz.
proc ::extract::freq {args} {
    set opts [parse_args $args]
    set c [cycles $opts t x]
    set span [expr {[lindex $c end] - [lindex $c 0]}]
    return [expr {([llength $c] - 1) / $span / 1e9}]
}

# Script entry shared by freq.tcl and amp.tcl.
proc ::extract::main {prog proc figure fmt argl} {
    if {[catch {$proc {*}$argl} value]} {
        puts stderr "$prog: error: $value"
        exit 1
    }
    puts "$figure = [format $fmt $value]"
    exit 0
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    ::extract::main freq.tcl ::extract::freq f_ghz %.6f $::argv
}
