# camber-tune loop_step, after each run: the top current's 1% settling after
# each DAC step, from the tail coil's current averaged over each cycle.
set root [pwd]
source [file join $root extract amp.tcl]

set file [file join $env(SIGNOFF_DIR) itop.txt]
if {[catch {::extract::read_wave $file {v(itop)}} wave]} {
    puts stderr "loop_step_post.tcl: $wave"
    exit 1
}
set times [dict get $wave t]
set values [dict get $wave v(itop)]
if {[catch {::extract::read_wave $file {v(xdut.outp) v(xdut.outn)}} tank]} {
    puts stderr "loop_step_post.tcl: $tank"
    exit 1
}

# Mean current over each oscillation cycle, between rising zero crossings of
# the tank voltage, so neither f0 nor 2f0 ripple is left: a list of
# {cycle's end time, mean current}.
set cycles {}
set start {}
set area 0.0
set previous_v {}
foreach t $times i $values p [dict get $tank v(xdut.outp)] n [dict get $tank v(xdut.outn)] {
    set v [expr {$p - $n}]
    if {$previous_v ne {}} {
        set area [expr {$area + 0.5 * ($t - $previous_t) * ($i + $previous_i)}]
        if {$previous_v < 0 && $v >= 0} {
            set crossing [expr {$previous_t + ($t - $previous_t) * (-$previous_v) / ($v - $previous_v)}]
            # the part of the last interval past the crossing belongs to the next cycle
            set tail [expr {($t - $crossing) * 0.5 * ($i + $previous_i)}]
            if {$start ne {}} {
                lappend cycles $crossing [expr {($area - $tail) / ($crossing - $start)}]
            }
            set start $crossing
            set area $tail
        }
    }
    set previous_t $t
    set previous_i $i
    set previous_v $v
}
if {[llength $cycles] < 200} {
    puts stderr "loop_step_post.tcl: only [expr {[llength $cycles] / 2}] oscillation cycles in $file"
    exit 1
}

set worst 0.0
foreach step {300e-9 500e-9 700e-9 900e-9 1100e-9 1300e-9} k {0 1 2 3 4 5} {
    set trace {}
    foreach {t v} $cycles {
        if {$t > $step && $t <= $step + 200e-9} { lappend trace $t $v }
    }
    # final value: the mean of the last 20 ns
    set sum 0.0
    set count 0
    foreach {t v} $trace {
        if {$t >= $step + 180e-9} { set sum [expr {$sum + $v}]; incr count }
    }
    set final [expr {$sum / $count}]
    set last $step
    foreach {t v} $trace {
        if {abs($v - $final) > 0.01 * abs($final)} { set last $t }
    }
    set settle_ns [expr {($last - $step) * 1e9}]
    puts [format "step %d: top current %.4f mA, within 1%% after %.2f ns" $k $final $settle_ns]
    set worst [expr {max($worst, $settle_ns)}]
}
puts [format "t_dac_ns = %.2f" $worst]
