# Tests of extract/freq.tcl and extract/amp.tcl (tcltest).
#   tclsh tests/all.tcl            all test files, non-zero exit on a failure
#   tclsh tests/extract.test       this file alone
#
# The signals are written at run time into a temporary folder, in ngspice's
# wrdata form (`set wr_singlescale`, `set wr_vecnames`): a header of vector
# names, then rows "time v(outp) v(outn)" with uneven time steps (a seeded
# random step of 0.5 to 1.5 times T/40, as ngspice's step control gives).
# Each known answer is tight enough (0.01% in frequency, 0.2% in amplitude)
# to catch a factor of 2, and the crossing tests catch a swapped edge or sign.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root extract amp.tcl]   ;# sources freq.tcl too

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    extract-test-[pid]]
file mkdir $tmp

set PI [expr {acos(-1.0)}]

# Write a wrdata file. body is a lambda {t} returning {p n}; the time runs
# from 0 to tstop with uneven steps around tstep (seeded, so repeatable).
proc wave {name tstop tstep body {seed 7}} {
    global tmp
    set file [file join $tmp $name]
    set fh [open $file w]
    puts $fh " time            v(outp)         v(outn)         "
    expr {srand($seed)}
    set t 0.0
    while {$t <= $tstop} {
        lassign [apply $body $t] p n
        puts $fh [format " %.8e  %.8e  %.8e " $t $p $n]
        set t [expr {$t + $tstep * (0.5 + rand())}]
    }
    close $fh
    return $file
}

# A differential sine of peak differential amplitude a (V) at f (Hz), common
# mode 0.6 V, first rising crossing of outp - outn at t0.
proc sine {name f a {t0 0.0} {tstop 20e-9}} {
    set body [list {t} [string map [list F $f A $a T0 $t0] {
        set x [expr {0.5 * A * sin(2 * acos(-1.0) * F * ($t - T0))}]
        list [expr {0.6 + $x}] [expr {0.6 - $x}]
    }]]
    return [wave $name $tstop [expr {1.0 / $f / 40}] $body]
}

# Run a script as a program: returns {exit-status stdout stderr}.
proc run {script args} {
    global root tmp
    set outf [file join $tmp stdout.txt]
    set errf [file join $tmp stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root extract $script] \
            {*}$args > $outf 2> $errf} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set r [list $status]
    foreach f [list $outf $errf] {
        set fh [open $f]
        lappend r [string trim [read $fh]]
        close $fh
    }
    return $r
}

# |got - want| <= tol * |want|
proc near {got want tol} {
    expr {abs($got - $want) <= $tol * abs($want)}
}

# The figure a script printed, or "" when it printed none.
proc figure {out name} {
    if {[regexp "^$name = (\\S+)\$" [string trim $out] -> v]} { return $v }
    return ""
}

# ---- Known signals -----------------------------------------------------------

set f120 [sine s120.txt 1.2e9 0.5]
set f113 [sine s113.txt 1.13e9 0.5]

test freq-1.1 {1.2 GHz differential sine} -body {
    near [::extract::freq $f120 -p outp -n outn] 1.2 1e-4
} -result 1

test freq-1.2 {1.13 GHz differential sine} -body {
    near [::extract::freq $f113 -p outp -n outn] 1.13 1e-4
} -result 1

test freq-1.3 {names as written in the header, v(...)} -body {
    near [::extract::freq $f120 -p v(outp) -n v(outn)] 1.2 1e-4
} -result 1

test freq-1.4 {single-ended: outp less its mean} -body {
    near [::extract::freq $f113 -p outp] 1.13 1e-4
} -result 1

test freq-1.5 {script prints f_ghz} -body {
    lassign [run freq.tcl $f120 -p outp -n outn] status out err
    list $status [near [figure $out f_ghz] 1.2 1e-4] $err
} -result {0 1 {}}

# Frequency step at 10 ns (phase continuous): 1.13 GHz, then 1.27 GHz.
set fstep [wave step.txt 20e-9 [expr {1.0 / 1.27e9 / 40}] {{t} {
    set w1 [expr {2 * acos(-1.0) * 1.13e9}]
    set w2 [expr {2 * acos(-1.0) * 1.27e9}]
    set ph [expr {$t < 10e-9 ? $w1 * $t : $w1 * 10e-9 + $w2 * ($t - 10e-9)}]
    set x [expr {0.25 * sin($ph)}]
    list [expr {0.6 + $x}] [expr {0.6 - $x}]
}}]

test freq-2.1 {window: the later part only} -body {
    near [::extract::freq $fstep -p outp -n outn -from 11e-9] 1.27 1e-4
} -result 1

test freq-2.2 {window: the earlier part only} -body {
    near [::extract::freq $fstep -p outp -n outn -to 9.5e-9] 1.13 1e-4
} -result 1

test freq-2.3 {window of exactly two whole cycles is enough} -body {
    # rising crossings of the 1.2 GHz sine at 0, T, 2T: window up to 2.2 T
    near [::extract::freq $f120 -p outp -n outn -from 0.1e-9 -to 2.6e-9] 1.2 1e-4
} -result 1

# ---- Edges and sign ----------------------------------------------------------

# Rising crossings of outp - outn at t0 + k T (t0 = 0.3 ns, T = 0.8333 ns).
set fph [sine phase.txt 1.2e9 0.5 0.3e-9]

test cross-1.1 {first crossing is the rising one of p - n} -body {
    lassign [::extract::signal [::extract::parse_args [list $fph -p outp -n outn]]] t x
    set c [::extract::crossings $t $x]
    expr {abs([lindex $c 0] - 0.3e-9) < 1e-12}
} -result 1

test cross-1.2 {p and n swapped: the rising crossing of n - p, half a period on} -body {
    lassign [::extract::signal [::extract::parse_args [list $fph -p outn -n outp]]] t x
    set c [::extract::crossings $t $x]
    expr {abs([lindex $c 0] - (0.3e-9 + 0.5 / 1.2e9)) < 1e-12}
} -result 1

test cross-1.3 {crossings are one period apart} -body {
    lassign [::extract::signal [::extract::parse_args [list $fph -p outp -n outn]]] t x
    set c [::extract::crossings $t $x]
    set bad 0
    foreach a [lrange $c 0 end-1] b [lrange $c 1 end] {
        if {abs(($b - $a) - 1.0 / 1.2e9) > 1e-12} { incr bad }
    }
    list [expr {[llength $c] >= 15}] $bad
} -result {1 0}

# ---- Amplitude ---------------------------------------------------------------

test amp-1.1 {500 mV peak differential at 1.2 GHz} -body {
    near [::extract::amp $f120 -p outp -n outn] 500.0 2e-3
} -result 1

test amp-1.2 {500 mV peak differential at 1.13 GHz} -body {
    near [::extract::amp $f113 -p outp -n outn] 500.0 2e-3
} -result 1

test amp-1.3 {single-ended: outp swings 250 mV about 0.6 V} -body {
    near [::extract::amp $f120 -p outp] 250.0 2e-3
} -result 1

test amp-1.4 {script prints amp_mv} -body {
    lassign [run amp.tcl $f113 -p outp -n outn] status out err
    list $status [near [figure $out amp_mv] 500.0 2e-3] $err
} -result {0 1 {}}

# Coarse sampling, about 12 samples a cycle: the samples rarely sit on a
# peak (up to 7% low), so each extreme is refined by a parabola.
set fcoarse [wave coarse.txt 10e-9 [expr {1.0 / 1.2e9 / 12}] {{t} {
    set x [expr {0.25 * sin(2 * acos(-1.0) * 1.2e9 * $t)}]
    list [expr {0.6 + $x}] [expr {0.6 - $x}]
}}]

test amp-1.5 {coarse sampling: peaks refined between samples} -body {
    near [::extract::amp $fcoarse -p outp -n outn] 500.0 3e-3
} -result 1

test freq-1.6 {coarse sampling: frequency} -body {
    near [::extract::freq $fcoarse -p outp -n outn] 1.2 1e-4
} -result 1

# Ripple at zero: 3 mV at 100 times the frequency, densely sampled, makes
# the signal cross zero several times at each edge; only one is a cycle.
set fripple [wave ripple.txt 10e-9 [expr {1.0 / 1.2e9 / 400}] {{t} {
    set w [expr {2 * acos(-1.0) * 1.2e9}]
    set x [expr {0.25 * sin($w * $t) + 0.003 * sin(100 * $w * $t)}]
    list [expr {0.6 + $x}] [expr {0.6 - $x}]
}}]

test freq-1.7 {ripple at the zero crossings is not a cycle} -body {
    near [::extract::freq $fripple -p outp -n outn] 1.2 1e-4
} -result 1

# Asymmetric signals: positive and negative peaks differ. The figure is
# (max - min) / 2 in both orders of p and n; an extractor that picks max|x|,
# max(x) or -min(x) fails one order or both.
# (a) An offset: x = 0.05 + 0.25 sin: peaks +300 and -200 mV.
set fofs [wave offset.txt 20e-9 [expr {1.0 / 1.2e9 / 40}] {{t} {
    set x [expr {0.05 + 0.25 * sin(2 * acos(-1.0) * 1.2e9 * $t)}]
    list [expr {0.6 + $x / 2}] [expr {0.6 - $x / 2}]
}}]
# (b) A second harmonic: x = 0.25 sin(wt) + 0.06 cos(2wt): peaks about +207
#     and -310 mV; the exact (max - min) / 2 is found below on a fine grid.
set fh2 [wave harmonic.txt 20e-9 [expr {1.0 / 1.2e9 / 40}] {{t} {
    set w [expr {2 * acos(-1.0) * 1.2e9}]
    set x [expr {0.25 * sin($w * $t) + 0.06 * cos(2 * $w * $t)}]
    list [expr {0.6 + $x / 2}] [expr {0.6 - $x / 2}]
}}]
set hmax -1e9
set hmin 1e9
for {set k 0} {$k < 100000} {incr k} {
    set ph [expr {2 * $PI * $k / 100000.0}]
    set x [expr {0.25 * sin($ph) + 0.06 * cos(2 * $ph)}]
    if {$x > $hmax} { set hmax $x }
    if {$x < $hmin} { set hmin $x }
}
set hwant [expr {1e3 * ($hmax - $hmin) / 2}]

test amp-2.1 {offset, p - n: (max - min) / 2 = 250 mV} -body {
    near [::extract::amp $fofs -p outp -n outn] 250.0 2e-3
} -result 1

test amp-2.2 {offset, n - p: still 250 mV} -body {
    near [::extract::amp $fofs -p outn -n outp] 250.0 2e-3
} -result 1

test amp-2.3 {second harmonic, p - n} -body {
    list [expr {abs($hmax + $hmin) > 0.05}] \
        [near [::extract::amp $fh2 -p outp -n outn] $hwant 2e-3]
} -result {1 1}

test amp-2.4 {second harmonic, n - p} -body {
    near [::extract::amp $fh2 -p outn -n outp] $hwant 2e-3
} -result 1

test freq-3.1 {second harmonic: frequency the same in both orders} -body {
    list [near [::extract::freq $fh2 -p outp -n outn] 1.2 1e-4] \
        [near [::extract::freq $fh2 -p outn -n outp] 1.2 1e-4]
} -result {1 1}

# Amplitude step at 10 ns (12 whole cycles each side): 400 mV then 600 mV.
# The mean over cycles is 500 mV; a single max over the window would be 600.
set fastep [wave astep.txt 20e-9 [expr {1.0 / 1.2e9 / 40}] {{t} {
    set a [expr {$t < 10e-9 ? 0.4 : 0.6}]
    set x [expr {0.5 * $a * sin(2 * acos(-1.0) * 1.2e9 * $t)}]
    list [expr {0.6 + $x}] [expr {0.6 - $x}]
}}]

test amp-3.1 {mean over whole cycles, not the largest} -body {
    # Rising crossings at k T, T = 0.8333 ns; the one at t = 0 is not seen
    # (no sample before it), so the whole cycles run from T to 23 T:
    # 11 at 400 mV (up to 12 T = 10 ns), 11 at 600 mV.
    set got [::extract::amp $fastep -p outp -n outn]
    near $got 500.0 2e-3
} -result 1

test amp-3.2 {window on the later part: 600 mV} -body {
    near [::extract::amp $fastep -p outp -n outn -from 10.1e-9] 600.0 2e-3
} -result 1

test amp-3.3 {window on the earlier part: 400 mV} -body {
    near [::extract::amp $fastep -p outp -n outn -to 9.9e-9] 400.0 2e-3
} -result 1

# ---- Faults: a clear message, a non-zero exit, no figure ----------------------

set fempty [file join $tmp empty.txt]
close [open $fempty w]
set fheader [file join $tmp header.txt]
set fh [open $fheader w]; puts $fh " time v(outp) v(outn)"; close $fh
set fnohead [file join $tmp nohead.txt]
set fh [open $fnohead w]
puts $fh " 0.0 0.6 0.6\n 1e-12 0.61 0.59"
close $fh
set fword [file join $tmp word.txt]
file copy -force $f120 $fword
set fh [open $fword a]; puts $fh " 2.1e-08 0.6 abc"; close $fh
set fshort [file join $tmp short.txt]
file copy -force $f120 $fshort
set fh [open $fshort a]; puts $fh " 2.1e-08 0.6"; close $fh
set fnan [file join $tmp nan.txt]
file copy -force $f120 $fnan
set fh [open $fnan a]; puts $fh " 2.1e-08 nan 0.6"; close $fh
set fbin [file join $tmp binary.txt]
set fh [open $fbin wb]; puts -nonewline $fh "\x00\x01\x7f\xfe\xff garbage\n\x00\x02"; close $fh
set fback [file join $tmp back.txt]
file copy -force $f120 $fback
set fh [open $fback a]; puts $fh " 1.0e-09 0.6 0.6"; close $fh
set fflat [wave flat.txt 20e-9 20e-12 {{t} { list 0.6 0.6 }}]
set fmissing [file join $tmp no-such-file.txt]

# Each fault, with the words its message must hold.
set faults [list \
    missing   [list $fmissing -p outp -n outn]              "no such file" \
    empty     [list $fempty -p outp -n outn]                "empty file" \
    header    [list $fheader -p outp -n outn]               "fewer than two rows" \
    nohead    [list $fnohead -p outp -n outn]               "no header" \
    word      [list $fword -p outp -n outn]                 "not a number" \
    short     [list $fshort -p outp -n outn]                "fields" \
    nan       [list $fnan -p outp -n outn]                  "not a number" \
    binary    [list $fbin -p outp -n outn]                  "" \
    back      [list $fback -p outp -n outn]                 "time goes back" \
    column    [list $f120 -p outq -n outn]                  "no column \"outq\"" \
    ncolumn   [list $f120 -p outp -n vbn]                   "no column \"vbn\"" \
    flat      [list $fflat -p outp -n outn]                 "whole cycle" \
    onecycle  [list $f120 -p outp -n outn -from 0.1e-9 -to 1.9e-9] "whole cycle" \
    from      [list $f120 -p outp -n outn -from abc]        "not a number" \
    to        [list $f120 -p outp -n outn -to 10n]          "not a number" \
    order     [list $f120 -p outp -n outn -from 5e-9 -to 1e-9] "window is empty" \
    nop       [list $f120 -n outn]                          "-p NAME is required" \
    novalue   [list $f120 -p outp -n]                       "needs a value" \
    unknown   [list $f120 -p outp -q 1]                     "unknown option" \
]

foreach {name argl words} $faults {
    foreach {script figname proc} {freq.tcl f_ghz ::extract::freq amp.tcl amp_mv ::extract::amp} {
        set stem [file rootname $script]
        test $stem-fault-$name-lib "$script as a library: $name raises an error" -body {
            list [catch {$proc {*}$argl} msg] [expr {$words eq "" || [string first $words $msg] >= 0}]
        } -result {1 1}
        test $stem-fault-$name-script "$script: $name exits non-zero, says why, prints no figure" -body {
            lassign [run $script {*}$argl] status out err
            list [expr {$status != 0}] [expr {[string trim $out] eq ""}] \
                [string match "$script: error: *" $err] \
                [expr {$words eq "" || [string first $words $err] >= 0}]
        } -result {1 1 1 1}
    }
}

test lib-1.1 {sourcing does not run the script part or exit} -body {
    set i [interp create]
    $i eval [list set argv0 something-else.tcl]
    $i eval [list set argv {}]
    $i eval [list source [file join $root extract amp.tcl]]
    set r [$i eval {list [info procs ::extract::amp] [info procs ::extract::freq]}]
    interp delete $i
    set r
} -result {::extract::amp ::extract::freq}

file delete -force $tmp
cleanupTests
