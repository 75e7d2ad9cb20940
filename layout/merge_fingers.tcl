# Merges the parallel fingers of Magic's extracted netlist into one device
# each, with ng counting them, so the macro's benches simulate 13 MOS rather
# than 640. Fingers drawn with drain and source swapped are the same device:
# their areas and perimeters are swapped to match before they are added.
# The kit's resistors (rppd, rhigh, rsil) in parallel become one device with
# m counting them, and the interior segments of a series chain one device.
#   tclsh layout/merge_fingers.tcl IN.spice OUT.spice

lassign $argv in out

proc unit {value} {
    switch -regexp -- $value {
        {m$} { return 1e-3 }
        {u$} { return 1e-6 }
        {p$} { return 1e-12 }
        {n$} { return 1e-9 }
        {f$} { return 1e-15 }
        default { return 1.0 }
    }
}

# Value in SI units
proc number {value} {
    expr {[scan $value %g] * [unit $value]}
}

# Instance line of a resistor
proc resistor_line {resistor} {
    set words {}
    foreach field {name a b bulk model} {
        lappend words [dict get $resistor $field]
    }
    set params [dict get $resistor params]
    if {[dict get $resistor m] != 1 || [dict exists $params m]} {
        dict set params m [dict get $resistor m]
    }
    dict for {key value} $params {
        lappend words $key=$value
    }
    join $words " "
}

set fh [open $in]
set lines [split [read $fh] "\n"]
close $fh

set order {}
set groups [dict create]
set kept {}
set header {}
set resistors {}
set caps {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] >= 6 && [string match {sg13_*} [lindex $fields 5]]} {
        lassign $fields name drain gate source body model
        set params [dict create]
        foreach pair [lrange $fields 6 end] {
            lassign [split $pair =] key value
            dict set params $key $value
        }
        # the source on the body's net where there is one, else the lesser name
        if {$drain eq $body || ($source ne $body && [string compare $drain $source] > 0)} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $params as] [dict get $params ad]] ad as
            lassign [list [dict get $params ps] [dict get $params pd]] pd ps
            dict set params ad $ad
            dict set params as $as
            dict set params pd $pd
            dict set params ps $ps
        }
        set key [list $model $drain $gate $source $body [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create w 0 ad 0 as 0 pd 0 ps 0 ng 0]
        }
        set group [dict get $groups $key]
        foreach p {w ad as pd ps} {
            dict set group $p [expr {[dict get $group $p] + [scan [dict get $params $p] %g] * [unit [dict get $params $p]]}]
        }
        dict incr group ng
        dict set groups $key $group
    } elseif {[llength $fields] >= 5 && [string match {X*} $line] && [lindex $fields 4] in {rppd rhigh rsil}} {
        lassign $fields name a b bulk model
        set params [dict create]
        foreach pair [lrange $fields 5 end] {
            lassign [split $pair =] key value
            dict set params $key $value
        }
        set m 1
        if {[dict exists $params m]} {
            set m [dict get $params m]
            dict unset params m
        }
        lappend resistors [dict create name $name a $a b $b bulk $bulk model $model params $params m $m]
    } elseif {[llength $fields] == 4 && [string match {C*} $line]} {
        lassign $fields name a b value
        lappend caps [dict create line $line name $name a $a b $b value [number $value]]
    } elseif {[string match {.ends*} $line]} {
        set ends $line
    } elseif {[string match {.subckt*} $line] || [string match {\**} $line]} {
        lappend header $line
    } elseif {[string trim $line] ne ""} {
        lappend kept $line
    }
}

# Parallel resistors
# The kit's subcircuits pass m to the r3_cmc device: m alike units in
# parallel are exactly one instance with m set.
set parallel [dict create]
set merged {}
foreach resistor $resistors {
    set key [list [dict get $resistor model] [lsort [list [dict get $resistor a] [dict get $resistor b]]] \
        [dict get $resistor bulk] [dict get $resistor params]]
    if {[dict exists $parallel $key]} {
        set k [dict get $parallel $key]
        set first [lindex $merged $k]
        dict set first m [expr {[dict get $first m] + [dict get $resistor m]}]
        lset merged $k $first
    } else {
        dict set parallel $key [llength $merged]
        lappend merged $resistor
    }
}
set resistors $merged

# Net connections
# Every bare word on a device line other than a capacitor's counts, model
# names too: a net named like a model only leaves its chain unmerged.
set uses [dict create]
foreach line $header {
    if {[string match {.subckt*} $line]} {
        foreach port [lrange [regexp -all -inline {\S+} $line] 2 end] {
            dict incr uses $port
        }
    }
}
foreach key $order {
    foreach net [lrange $key 1 4] {
        dict incr uses $net
    }
}
foreach resistor $resistors {
    foreach terminal {a b bulk} {
        dict incr uses [dict get $resistor $terminal]
    }
}
foreach line $kept {
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] < 0} {
            dict incr uses $word
        }
    }
}

# Resistors at each net
set attached [dict create]
set k 0
foreach resistor $resistors {
    if {[dict get $resistor a] ne [dict get $resistor b]} {
        dict lappend attached [dict get $resistor a] $k
        dict lappend attached [dict get $resistor b] $k
    }
    incr k
}

# Alike segments
proc chain_key {resistor} {
    list [dict get $resistor model] [dict get $resistor bulk] [dict get $resistor m] \
        [dict remove [dict get $resistor params] l]
}

# Inner nodes: two alike resistors and capacitors, nothing else. Bent
# resistors (b above 0) are left alone, since their leff is not linear in l.
set inner [dict create]
dict for {net members} $attached {
    if {[dict get $uses $net] != 2 || [llength $members] != 2} {
        continue
    }
    lassign $members i j
    set first [lindex $resistors $i]
    set bent [expr {[dict exists $first params b] && [dict get $first params b] != 0}]
    if {$i != $j && !$bent && [chain_key $first] eq [chain_key [lindex $resistors $j]]} {
        dict set inner $net 1
    }
}

# Far end of a resistor
proc other_end {resistor net} {
    expr {[dict get $resistor a] eq $net ? [dict get $resistor b] : [dict get $resistor a]}
}

# Series chains
set chains {}
set visited [dict create]
set k 0
foreach resistor $resistors {
    if {[dict exists $visited $k]} {
        incr k
        continue
    }
    set start ""
    foreach net [list [dict get $resistor a] [dict get $resistor b]] {
        if {![dict exists $inner $net]} {
            set start $net
        }
    }
    # rings have no start
    if {$start eq "" || [dict get $resistor a] eq [dict get $resistor b]} {
        incr k
        continue
    }
    set members [list $k]
    set nodes {}
    dict set visited $k 1
    set net [other_end $resistor $start]
    set current $k
    while {[dict exists $inner $net]} {
        lappend nodes $net
        lassign [dict get $attached $net] i j
        set current [expr {$i == $current ? $j : $i}]
        lappend members $current
        dict set visited $current 1
        set net [other_end [lindex $resistors $current] $net]
    }
    if {[llength $members] >= 4} {
        lappend chains [list $members $nodes]
    }
    incr k
}

# Merged interior segments
# The first and the last segment stay, since their outer nodes can be RF
# nodes. The capacitance of each inner node that goes is moved, half to each
# end of the merged device.
# Drops 2 rz a joint (rzspec/w, 160 ohm at 0.5 um): 0.16 % of a 15-segment rhigh chain
set dropped [dict create]
set moved [dict create]
foreach chain $chains {
    lassign $chain members nodes
    set interior [lrange $members 1 end-1]
    set left [lindex $nodes 0]
    set right [lindex $nodes end]
    set length 0.0
    foreach i $interior {
        set length [expr {$length + [number [dict get [lindex $resistors $i] params l]]}]
    }
    foreach i [lrange $interior 1 end] {
        dict set dropped $i 1
    }
    set first [lindex $resistors [lindex $interior 0]]
    dict set first a $left
    dict set first b $right
    dict set first params l [format %.10gu [expr {$length * 1e6}]]
    lset resistors [lindex $interior 0] $first
    foreach net [lrange $nodes 1 end-1] {
        dict set moved $net [list $left $right]
    }
}

# Moved capacitance
# Halves that land on one node are dropped: they joined two nodes of the
# merged device.
set added [dict create]
set touched {}
foreach cap $caps {
    set a [dict get $cap a]
    set b [dict get $cap b]
    if {![dict exists $moved $a] && ![dict exists $moved $b]} {
        continue
    }
    set sides {}
    foreach net [list $a $b] {
        set shares [list [list $net 1.0]]
        if {[dict exists $moved $net]} {
            set shares {}
            foreach end [dict get $moved $net] {
                lappend shares [list $end 0.5]
            }
        }
        lappend sides $shares
    }
    foreach first [lindex $sides 0] {
        foreach second [lindex $sides 1] {
            lassign $first first_net first_share
            lassign $second second_net second_share
            if {$first_net eq $second_net} {
                continue
            }
            set pair [lsort [list $first_net $second_net]]
            if {![dict exists $added $pair]} {
                dict set added $pair 0.0
                lappend touched $pair
            }
            dict set added $pair [expr {[dict get $added $pair] + $first_share * $second_share * [dict get $cap value]}]
        }
    }
}

set fh [open $out w]
puts $fh "* generated by layout/merge_fingers.tcl from $in: parallel fingers merged"
foreach line $header { puts $fh $line }
set k 0
foreach key $order {
    lassign $key model drain gate source body l
    set g [dict get $groups $key]
    puts $fh [format "XM%d %s %s %s %s %s w=%.4gu l=%s ng=%d ad=%.5gp as=%.5gp pd=%.5gu ps=%.5gu" \
        $k $drain $gate $source $body $model [expr {[dict get $g w] * 1e6}] $l [dict get $g ng] \
        [expr {[dict get $g ad] * 1e12}] [expr {[dict get $g as] * 1e12}] \
        [expr {[dict get $g pd] * 1e6}] [expr {[dict get $g ps] * 1e6}]]
    incr k
}

# Resistors
set k 0
foreach resistor $resistors {
    if {![dict exists $dropped $k]} {
        puts $fh [resistor_line $resistor]
    }
    incr k
}
foreach line $kept { puts $fh $line }

# Capacitors, moved ones added
foreach cap $caps {
    set a [dict get $cap a]
    set b [dict get $cap b]
    if {[dict exists $moved $a] || [dict exists $moved $b]} {
        continue
    }
    set pair [lsort [list $a $b]]
    if {[dict exists $added $pair]} {
        puts $fh [format "%s %s %s %g" [dict get $cap name] $a $b [expr {[dict get $cap value] + [dict get $added $pair]}]]
        dict unset added $pair
    } else {
        puts $fh [dict get $cap line]
    }
}
set k 0
foreach pair $touched {
    if {[dict exists $added $pair]} {
        puts $fh [format "Cchain%d %s %s %g" $k {*}$pair [dict get $added $pair]]
        incr k
    }
}
puts $fh $ends
close $fh
