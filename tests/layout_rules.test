# Tests of layout/rules.py on small layouts drawn by Magic at run time.
#   tclsh tests/all.tcl -file layout_rules.test

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] layout-rules-test-[pid]]
file mkdir $tmp
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Draw a cell from a list of {layer x1 y1 x2 y2} (um) and write it as GDS
proc draw {name shapes} {
    global tmp magicrc
    set script [file join $tmp $name.tcl]
    set handle [open $script w]
    puts $handle "drc off\ncellname create $name\nload $name"
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        puts $handle "box values ${x1}um ${y1}um ${x2}um ${y2}um\npaint $layer"
    }
    puts $handle "gds write [file join $tmp $name.gds]\nquit -noprompt"
    close $handle
    exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null > [file join $tmp $name.log] 2>@1
    return [file join $tmp $name.gds]
}

# Run the script; its figures as a dict
proc measure {args} {
    global root python
    set figures {}
    foreach line [split [exec $python [file join $root layout rules.py] {*}$args 2>@1] \n] {
        if {[regexp {^(\w+) = (-?[\d.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A substrate tie (contact area 20 to 20.5 um, so its diffusion starts at
# 19.93 um) and an n-well with its tie and one P+ area 9.43 um from it
set well {
    {nwell 60 -5 80 10} {nsc 62 0 62.5 2} {nsd 61.93 -0.07 62.57 2.07} {pdiff 70 0 72 2}
    {psc 20 0 20.5 2} {psd 19.93 -0.07 20.57 2.07}
}

test lu-known "N+ area 19.93 um from the tie, P+ 9.43 um from the n-well tie" -body {
    set figures [measure [draw known [concat $well {{ndiff 0 0 2 2}}]] --top known]
    list [near [dict get $figures lu_nplus_distance_um] 19.93 0.02] \
        [near [dict get $figures lu_pplus_distance_um] 9.43 0.02] \
        [near [dict get $figures lu_margin_um] 0.07 0.02]
} -result {1 1 1}

test lu-beyond "N+ area 24.93 um from the tie gives a negative margin" -body {
    set figures [measure [draw far [concat $well {{ndiff -5 0 -3 2}}]] --top far]
    near [dict get $figures lu_margin_um] -4.93 0.02
} -result 1

# Two N+ areas, 19.93 and 11.43 um from the tie, in both orders
test lu-worst-left "the farther N+ area on the left sets the distance" -body {
    set figures [measure [draw left [concat $well {{ndiff 0 0 2 2} {ndiff 30 -4 32 -2}}]] --top left]
    near [dict get $figures lu_nplus_distance_um] 19.93 0.02
} -result 1

test lu-worst-right "the farther N+ area on the right sets the distance" -body {
    set figures [measure [draw right [concat $well {{ndiff 8.5 -4 10.5 -2} {ndiff 38.5 -4 40.5 -2}}]] --top right]
    near [dict get $figures lu_nplus_distance_um] 19.93 0.02
} -result 1

# A 1 um M2 line 0.30 um from a narrow one (Mn.e asks 0.24), a 0.5 um M1 line
# 0.40 um from a narrow one (M1.e asks 0.22), and two narrow M2 lines 0.21 um
# apart, which only M2.b governs
set lines {
    {m2 0 10 5 11} {m2 0 11.3 5 11.5} {m2 0 14 5 14.2} {m2 0 14.41 5 14.61}
    {m1 0 20 5 20.5} {m1 0 20.9 5 21.1}
}

test wide-known "margins 0.06 um on M2 and 0.18 um on M1" -body {
    set figures [measure [draw wide [concat $well $lines {{ndiff 8 0 10 2}}]] --top wide]
    list [dict get $figures m2_e_space_margin_um] [dict get $figures m1_e_space_margin_um] \
        [dict get $figures wide_space_margin_um]
} -result {0.060 0.180 0.060}

test wide-short-run "a wide line beside a neighbour over under 1 um of run is not counted" -body {
    set short {{m2 0 10 5 11} {m2 0 11.3 0.8 11.5} {m1 0 20 5 20.5} {m1 0 21.5 5 21.7}}
    set figures [measure [draw short [concat $well $short {{ndiff 8 0 10 2}}]] --top short]
    list [dict exists $figures m2_e_space_margin_um] [dict get $figures m2_e_space_margin_um]
} -result {1 3.000}

# Inputs that must fail
test missing-file "a missing GDS fails" -body {
    catch {exec $python [file join $root layout rules.py] [file join $tmp none.gds] --top none 2>@1}
} -result 1

test garbled-file "a file that is no GDS fails" -body {
    set path [file join $tmp garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    catch {exec $python [file join $root layout rules.py] $path --top garbled 2>@1}
} -result 1

test missing-cell "a cell that the GDS lacks fails" -body {
    catch {exec $python [file join $root layout rules.py] [draw cell $well] --top other 2>@1}
} -result 1

test missing-layer "a layout without n-well fails" -body {
    catch {exec $python [file join $root layout rules.py] [draw nowell {{ndiff 0 0 2 2} {psc 20 0 20.5 2}}] --top nowell 2>@1}
} -result 1

file delete -force $tmp
cleanupTests
