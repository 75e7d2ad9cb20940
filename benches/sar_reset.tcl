# sar_reset: runs sar_cal through reset in Icarus and prints its count of
# unknown outputs. Builds in $SIGNOFF_DIR (build/sar_reset by hand); the exit
# is non-zero only when Icarus fails to build or run the test.

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/sar_reset"}]
set dir [file normalize $dir]
file mkdir $dir
set image [file join $dir sar_reset.vvp]
set log [file join $dir iverilog.log]

# build
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image -s sar_reset tests/sar_reset.sv rtl/sar_cal.sv >& $log}]} {
    puts stderr "sar_reset: Icarus failed to build the test, see $log"
    exit 1
}

# run
if {[catch {exec vvp -n $image >@ stdout 2>@ stderr} message]} {
    puts stderr "sar_reset: vvp failed: $message"
    exit 1
}
