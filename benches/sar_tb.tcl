# sar_tb: builds the calibration search's Verilator bench and runs it.
#   tclsh benches/sar_tb.tcl ?parameter file, default model/params_tt.txt?
# Runs from the project root and builds in $SIGNOFF_DIR (build/sar_tb by
# hand). Counted failures are printed, not turned into an exit code; the exit
# is non-zero only when the build or the simulation fails.

set params [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "model/params_tt.txt"}]]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/sar_tb"}]
set dir [file normalize $dir]
file mkdir $dir
set log [file join $dir verilator.log]
set sources {tests/sar_tb.sv rtl/sar_cal.sv model/vco_model.sv}

foreach file [list $params {*}$sources] {
    if {![file readable $file]} {
        puts stderr "sar_tb: cannot read $file"
        exit 1
    }
}

# build
file delete -force [file join $dir obj]
set command [list verilator --binary --timing -j 1 -Wno-fatal --timescale 1ns/1ps \
    --top-module sar_tb -GPARAMS="$params" -Mdir [file join $dir obj] {*}$sources]
if {[catch {exec {*}$command >& $log}]} {
    puts stderr "sar_tb: the Verilator build failed, see $log"
    exit 1
}

# run
set binary [file join $dir obj Vsar_tb]
if {[catch {exec $binary +verilator+quiet >@ stdout 2>@ stderr} message]} {
    puts stderr "sar_tb: the simulation failed: $message"
    exit 1
}
