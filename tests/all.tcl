# Runs every tests/*.test file (tcltest), prints tcltest's totals, and exits
# 1 when any test fails, any test file fails to run, or no test file is found.
#   tclsh tests/all.tcl ?tcltest options, e.g. -match amp-*?

package require tcltest 2.5

set dir [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $dir -singleproc 1 {*}$argv

if {[llength [glob -nocomplain -directory $dir *.test]] == 0} {
    puts stderr "all.tcl: no test files in $dir"
    exit 1
}

# Files run in this interpreter (-singleproc), so an error in one is caught
# and counted rather than lost with a child's output.
exit [expr {[::tcltest::runAllTests] ? 1 : 0}]
