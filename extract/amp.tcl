# amp.tcl: peak differential amplitude from ngspice wrdata output.
#
#   tclsh extract/amp.tcl FILE -p NAME ?-n NAME? ?-from T? ?-to T?
#     prints "amp_mv = X"
#   source extract/amp.tcl; ::extract::amp FILE -p NAME ...
#     returns X (mV)
#
# The file, the signal and the window are as in freq.tcl (which this file
# sources for its reader and crossing finder). The cycles are the spans
# between consecutive rising zero crossings; in each, the amplitude is
# (max - min) / 2 of v_p - v_n, and the figure is its mean over the whole
# cycles in the window (at least two). Each extreme is refined by the
# parabola through the extreme sample and its two neighbours (ngspice's
# samples are uneven and rarely sit on a peak), and kept at the sample when
# that parabola does not peak between them.

source [file join [file dirname [file normalize [info script]]] freq.tcl]

# The extreme of x near index i: the vertex of the parabola through samples
# i-1, i, i+1, or x(i) itself. sign = 1 for a maximum, -1 for a minimum.
proc ::extract::peak {t x i sign} {
    set xi [lindex $x $i]
    if {$i < 1 || $i >= [llength $x] - 1} { return $xi }
    set u0 [expr {[lindex $t $i-1] - [lindex $t $i]}]
    set u2 [expr {[lindex $t $i+1] - [lindex $t $i]}]
    set y0 [expr {[lindex $x $i-1] - $xi}]
    set y2 [expr {[lindex $x $i+1] - $xi}]
    set det [expr {$u0 * $u2 * ($u0 - $u2)}]
    if {$det == 0.0} { return $xi }
    set a [expr {($y0 * $u2 - $y2 * $u0) / $det}]
    set b [expr {($u0 * $u0 * $y2 - $u2 * $u2 * $y0) / $det}]
    # A maximum needs a < 0, a minimum a > 0.
    if {$sign * $a >= 0.0} { return $xi }
    set uv [expr {-$b / (2.0 * $a)}]
    if {$uv < $u0 || $uv > $u2} { return $xi }
    return [expr {$xi - $b * $b / (4.0 * $a)}]
}

# Amplitude in mV: mean over whole cycles of (max - min) / 2.
proc ::extract::amp {args} {
    set opts [parse_args $args]
    set c [cycles $opts t x]
    set n [llength $t]
    set sum 0.0
    set k 0
    set i 0
    foreach c0 [lrange $c 0 end-1] c1 [lrange $c 1 end] {
        # Samples strictly inside this cycle.
        while {$i < $n && [lindex $t $i] <= $c0} { incr i }
        set imax -1
        set imin -1
        while {$i < $n && [lindex $t $i] < $c1} {
            set xi [lindex $x $i]
            if {$imax < 0 || $xi > [lindex $x $imax]} { set imax $i }
            if {$imin < 0 || $xi < [lindex $x $imin]} { set imin $i }
            incr i
        }
        if {$imax < 0} {
            error "[dict get $opts file]: a cycle with no sample inside it near t = $c0"
        }
        set hi [peak $t $x $imax 1]
        set lo [peak $t $x $imin -1]
        set sum [expr {$sum + 0.5 * ($hi - $lo)}]
        incr k
    }
    return [expr {1e3 * $sum / $k}]
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    ::extract::main amp.tcl ::extract::amp amp_mv %.3f $::argv
}
