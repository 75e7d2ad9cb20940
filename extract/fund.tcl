# fund.tcl: a waveform's fundamental and mean at a known frequency, from
# ngspice wrdata output, for runs driven by a sine (the model bench).
#
#   source extract/fund.tcl
#   ::extract::fundamental FILE F FROM NAMES
#     returns a dict, for each name in NAMES: {s c m}
#
# Over the whole periods of frequency F (Hz) from FROM (s) to the file's end,
#   s = (2/T) int x sin(2 pi F t) dt,  c = (2/T) int x cos(2 pi F t) dt,
#   m = (1/T) int x dt,
# by the trapezoid rule on ngspice's uneven steps. A signal x = S sin(wt) +
# C cos(wt) + M gives {S C M}. A window shorter than one period, and every
# fault of the file (see freq.tcl), is an error.

source [file join [file dirname [file normalize [info script]]] freq.tcl]

proc ::extract::fundamental {file freq from names} {
    foreach v [list $freq $from] {
        if {![is_number $v]} { error "fundamental: \"$v\" is not a number" }
    }
    if {$freq <= 0} { error "fundamental: frequency $freq is not positive" }
    set wave [read_wave $file $names]
    set t [dict get $wave t]
    set period [expr {1.0 / $freq}]
    set periods [expr {int(floor(([lindex $t end] - $from) / $period * (1 + 1e-9)))}]
    if {$periods < 1} { error "$file: less than one period of [format %g $freq] Hz after $from s" }
    set to [expr {$from + $periods * $period}]
    set w [expr {2 * acos(-1.0) * $freq}]

    # samples in the window, with both ends interpolated in
    set result [dict create]
    foreach name $names {
        set x [dict get $wave $name]
        set sums {0.0 0.0 0.0}
        set prev {}
        for {set i 1} {$i < [llength $t]} {incr i} {
            set t0 [lindex $t $i-1]
            set t1 [lindex $t $i]
            if {$t1 <= $from || $t0 >= $to} { continue }
            set x0 [lindex $x $i-1]
            set x1 [lindex $x $i]
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            set xa [expr {$x0 + ($x1 - $x0) * ($a - $t0) / ($t1 - $t0)}]
            set xb [expr {$x0 + ($x1 - $x0) * ($b - $t0) / ($t1 - $t0)}]
            set dt [expr {$b - $a}]
            set sums [list \
                [expr {[lindex $sums 0] + 0.5 * $dt * ($xa * sin($w * $a) + $xb * sin($w * $b))}] \
                [expr {[lindex $sums 1] + 0.5 * $dt * ($xa * cos($w * $a) + $xb * cos($w * $b))}] \
                [expr {[lindex $sums 2] + 0.5 * $dt * ($xa + $xb)}]]
        }
        set span [expr {$to - $from}]
        dict set result $name [list [expr {2 * [lindex $sums 0] / $span}] \
                                    [expr {2 * [lindex $sums 1] / $span}] \
                                    [expr {[lindex $sums 2] / $span}]]
    }
    return $result
}
