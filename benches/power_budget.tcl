# camber-tune power_budget: the macro's supply current block by block, at one static point

set root [pwd]
source [file join $root benches command.tcl]
source [file join $root extract amp.tcl]

::bench::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
set vdd $env(SIGNOFF_VDD)

# The point: band 0, trim 3, Vtune 0.6 V, code 16 unless a run names
# another (--at band=,trim_code=,vtune=,code=).
set point [dict create band 0 trim_code 3 vtune 0.6 code 16]
foreach name [dict keys $point] {
    set var SIGNOFF_[string toupper $name]
    if {[info exists env($var)]} { dict set point $name $env($var) }
}
dict with point {}
# signoff passes --at values as reals (17.0)
foreach name {band trim_code code} {
    set value [set $name]
    if {![string is double -strict $value] || $value != round($value)} {
        ::bench::fail "$name must be a whole number, not $value"
    }
    set $name [expr {int(round($value))}]
}

# Each instance of vco_top draws from its own supply node through a 0 V
# sensor; the kit's buffers and the comparator's inverter count as one group.
set groups {XIDAC dac XCORE core XTANK tank XPK pkdet XCMP cmp XBUF buf}
proc group_of {instance} {
    global groups
    set key [string toupper $instance]
    if {[dict exists $groups $key]} { return [dict get $groups $key] }
    return cells
}

proc split_top {} {
    global root
    set out {}
    set used {}
    foreach line [::bench::top_lines $root] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                lappend out [string map {vco_top vco_top_split} $line]
            }
            .ends {
                foreach group [lsort -unique $used] { lappend out "Vs_$group VDD VDD_$group 0" }
                lappend out $line
            }
            x* {
                set index [lsearch -exact $words VDD]
                if {$index < 0} {
                    lappend out $line
                    continue
                }
                set group [group_of [lindex $words 0]]
                lappend used $group
                lappend out [join [lreplace $words $index $index VDD_$group] " "]
            }
            default { lappend out $line }
        }
    }
    if {![llength $used]} { ::bench::fail "no instance on VDD in spice/vco_top.spice" }
    return [list [join $out \n] [lsort -unique $used]]
}
lassign [split_top] top used

set stop_ns 200
set deck "* power_budget: band $band, trim $trim_code, Vtune $vtune V, code $code
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.option method=trap klu reltol=1e-3
$top
.include [file join $root benches refs.spice]
Vdd VDD 0 $vdd
Vddb VDDB 0 $vdd
XREF VDDB iref ithr bench_refs
Vtune vt_s 0 $vtune
Rtune vt_s vtune 1k
[::bench::control_pins $vdd $band $trim_code $code]
XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top_split
XLCMP cmp_l cmp VDDB 0 sg13g2_buf_1
XMLP1 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLP2 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN1 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN2 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCWP lop 0 cparasitic c=20f
XCWN lon 0 cparasitic c=20f
Ikick xdut.outp xdut.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)
.control
set num_threads=1"
set saves {xdut.outp xdut.outn vdd#branch}
foreach group $used { lappend saves v.xdut.vs_$group#branch }
append deck "\nsave [join $saves]\ntran 10p ${stop_ns}n 0 10p\nset wr_singlescale\nset wr_vecnames"
append deck "\nwrdata budget.txt v(xdut.outp) v(xdut.outn) [join [lrange $saves 2 end]]\n.endc\n.end"
::bench::run_deck budget $deck

# Means over the last 50 ns, where the swing has settled
set columns [lrange $saves 2 end]
set wave [::extract::read_wave [file join $env(SIGNOFF_DIR) budget.txt] $columns]
set from [expr {($stop_ns - 50) * 1e-9}]
set total 0.0
set lines {}
foreach column $columns {
    set current [::bench::mean [dict get $wave t] [dict get $wave $column] $from]
    set mw [expr {abs($current) * $vdd * 1e3}]
    if {$column eq "vdd#branch"} {
        set total $mw
        continue
    }
    regexp {vs_(\w+)#branch} $column -> group
    lappend lines $group $mw
}
set parts 0.0
foreach {group mw} $lines {
    puts [format "p_%s_mw = %.4f" $group $mw]
    set parts [expr {$parts + $mw}]
}
set swing [::extract::amp [file join $env(SIGNOFF_DIR) budget.txt] -p v(xdut.outp) -n v(xdut.outn) -from $from]
puts [format "p_total_mw = %.4f" $total]
puts [format "p_unsplit_mw = %.4f" [expr {$total - $parts}]]
puts [format "swing_mv = %.1f" $swing]
