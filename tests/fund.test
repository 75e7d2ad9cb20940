# Tests of extract/fund.tcl (tcltest): known in-phase, quadrature and mean
# parts on uneven steps, a window that starts mid-period, swapped parts, and
# files that must fail.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root extract fund.tcl]

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    fund-test-[pid]]
file mkdir $tmp

# itot = S sin(wt) + C cos(wt) + M plus a third harmonic, icm = a constant;
# uneven steps of 0.5 to 1.5 times T/60 (seeded)
proc drive_file {name f s c m tstop} {
    global tmp
    set file [file join $tmp $name]
    set fh [open $file w]
    puts $fh " time  itot  icm "
    expr {srand(11)}
    set w [expr {2 * acos(-1.0) * $f}]
    set t 0.0
    while {$t <= $tstop} {
        set x [expr {$s * sin($w * $t) + $c * cos($w * $t) + $m + 0.3 * $s * sin(3 * $w * $t)}]
        puts $fh [format " %.10e %.10e %.10e " $t $x 2.5e-4]
        set t [expr {$t + 1.0 / $f / 60 * (0.5 + rand())}]
    }
    close $fh
    return $file
}

proc near {got want tol} {
    expr {abs($got - $want) <= $tol}
}

set f 1.2e9
set file1 [drive_file d1.txt $f -2.5e-3 1.6e-3 4e-4 6.7e-9]
set file2 [drive_file d2.txt $f 1.6e-3 -2.5e-3 -4e-4 6.7e-9]

test fund-1.1 {in-phase, quadrature and mean of a known signal} -body {
    lassign [dict get [::extract::fundamental $file1 $f 3.3e-9 {itot}] itot] s c m
    list [near $s -2.5e-3 2e-5] [near $c 1.6e-3 2e-5] [near $m 4e-4 1e-5]
} -result {1 1 1}

test fund-1.2 {parts swapped and signs changed} -body {
    lassign [dict get [::extract::fundamental $file2 $f 3.3e-9 {itot}] itot] s c m
    list [near $s 1.6e-3 2e-5] [near $c -2.5e-3 2e-5] [near $m -4e-4 1e-5]
} -result {1 1 1}

test fund-1.3 {a window from mid-period holds whole periods} -body {
    lassign [dict get [::extract::fundamental $file1 $f 0.37e-9 {itot}] itot] s c m
    list [near $s -2.5e-3 2e-5] [near $c 1.6e-3 2e-5] [near $m 4e-4 1e-5]
} -result {1 1 1}

test fund-1.4 {a constant has no fundamental} -body {
    lassign [dict get [::extract::fundamental $file1 $f 3.3e-9 {icm}] icm] s c m
    list [near $s 0 1e-7] [near $c 0 1e-7] [near $m 2.5e-4 1e-9]
} -result {1 1 1}

test fund-1.5 {at twice the frequency the fundamental is not seen} -body {
    lassign [dict get [::extract::fundamental $file1 [expr {2 * $f}] 3.3e-9 {itot}] itot] s c m
    list [near $s 0 3e-5] [near $c 0 3e-5]
} -result {1 1}

test fund-2.1 {less than one period fails} -body {
    ::extract::fundamental $file1 $f 6.2e-9 {itot}
} -returnCodes error -match glob -result {*less than one period*}

test fund-2.2 {a missing file fails} -body {
    ::extract::fundamental [file join $tmp none.txt] $f 0 {itot}
} -returnCodes error -match glob -result {*no such file*}

test fund-2.3 {an unknown column fails} -body {
    ::extract::fundamental $file1 $f 0 {iload}
} -returnCodes error -match glob -result {*iload*}

test fund-2.4 {a garbled row fails} -body {
    set bad [file join $tmp bad.txt]
    set fh [open $bad w]
    puts $fh " time itot icm \n 0 1 2 \n 1e-9 x 2 "
    close $fh
    ::extract::fundamental $bad $f 0 {itot}
} -returnCodes error -match glob -result {*not a number*}

test fund-2.5 {a frequency that is not a number fails} -body {
    ::extract::fundamental $file1 1.2G 0 {itot}
} -returnCodes error -match glob -result {*not a number*}

file delete -force $tmp
cleanupTests
