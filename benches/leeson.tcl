# camber-tune leeson: phase noise at 1 MHz offset, estimated with Leeson's formula, at the code that gives 500 mV

set root [pwd]
source [file join $root extract amp.tcl]
source [file join $root benches command.tcl]

::bench::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp_k [expr {$env(SIGNOFF_TEMP) + 273.15}]
set boltzmann 1.380649e-23
set kt4 [expr {4 * $boltzmann * $temp_k}]
set pi [expr {acos(-1)}]
set offset_hz 1e6
set target_mv 500.0
set vtune 0.6
set vtune_step 0.05
set stop_ns 60

# Varactor control nodes of vco_tank: every node on a varactor's terminal
# whose name starts with vc, or the present tank's sources and drains (vs)
# and n-well (vw)
set control_nodes {pattern vc* fallback {vs vw}}

# A value echoed as "name = number"; a missing one is a failure
proc figure {log name deck} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![::extract::is_number $value]} {
        ::bench::fail "$deck printed no $name"
    }
    return $value
}

# Static control pins: band 0, trim 3, the DAC at $code, enabled
proc pins {code} {
    global vdd
    return [::bench::control_pins $vdd 0 3 $code]
}

set head ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include [file join $root spice vco_top.spice]"
cd $dir

# The tank's netlist as the bench simulates it, includes read in place
proc netlist_lines {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> path]} {
            lappend lines {*}[netlist_lines [file join [file dirname $file] $path]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The nodes on a varactor's terminals in vco_tank: a MOS device whose drain
# and source are one node. Bias nodes that reach a varactor only through a
# resistor are left out, since their noise is already in the node they feed.
proc varactor_nodes {netlist} {
    set nodes {}
    set inside 0
    foreach line [netlist_lines $netlist] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "vco_tank"}]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} { break }
        set words [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        if {[string match {[xm]*} $first] && [llength $words] == 5 && [string match *mos* [lindex $words 4]]
                && [lindex $words 0] eq [lindex $words 2]} {
            lappend nodes {*}[lrange $words 0 3]
        }
    }
    return [lsort -unique $nodes]
}

set nodes [varactor_nodes $env(SIGNOFF_NETLIST)]
set found [lsearch -all -inline -glob $nodes [dict get $control_nodes pattern]]
if {![llength $found]} {
    foreach node [dict get $control_nodes fallback] {
        if {$node in $nodes} { lappend found $node }
    }
}
if {![llength $found]} {
    ::bench::fail "no varactor control node ([dict get $control_nodes pattern], or [dict get $control_nodes fallback]) in vco_tank of $env(SIGNOFF_NETLIST)"
}
set control_nodes $found

# 1. The code that gives 500 mV, its swing, frequency and operating point
# The macro at band 0, trim 3, Vtune 0.6 V, kicked as in the tune bench, for
# 60 ns as its swing runs: at ss_cold the swing overshoots and is still
# falling by 1% in 5 ns at 40 ns. The swing over the 10 ns before the window
# is printed too, to show that it has settled. The code is the highest whose
# swing is at most 500 mV, where the search ends with its trip there; codes
# 16 and 31 give a straight-line estimate, then a walk brackets the target.
proc static_deck {name code vtune} {
    global head root vdd stop_ns
    return "* leeson: the macro at code $code, Vtune $vtune V, static
$head
.include [file join $root benches refs.spice]
.option method=trap klu reltol=1e-3
Vdd VDD 0 $vdd
XREF VDD iref ithr bench_refs
Vtune vt_s 0 $vtune
Rtune vt_s vtune 1k
[pins $code]
XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top
XLCMP cmp_l cmp VDD 0 sg13g2_buf_1
XCLP lop 0 cparasitic c=40f
XCLN lon 0 cparasitic c=40f
Ikick xdut.outp xdut.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)
.control
set num_threads=1
save xdut.outp xdut.outn xdut.xcore.top vdd#branch
tran 10p ${stop_ns}n 0 10p
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(xdut.outp) v(xdut.outn) v(xdut.xcore.top) i(vdd)
.endc
.end"
}

# Static runs, two at a time; each given as name, code and Vtune. Returns
# a dict of name to {f_ghz swing_mv}.
proc static_runs {runs} {
    global stop_ns
    set decks {}
    foreach {name run_code run_vtune} $runs {
        lappend decks $name [static_deck $name $run_code $run_vtune]
    }
    ::bench::run_decks $decks 2
    set from [expr {($stop_ns - 10) * 1e-9}]
    set results [dict create]
    foreach {name run_code run_vtune} $runs {
        if {[catch {
            set f [::extract::freq $name.txt -p v(xdut.outp) -n v(xdut.outn) -from $from]
            set a [::extract::amp $name.txt -p v(xdut.outp) -n v(xdut.outn) -from $from]
        } message]} {
            ::bench::fail "$name: $message"
        }
        dict set results $name [list $f $a]
    }
    return $results
}

set swings [dict create]
proc swing_at {codes} {
    global swings vtune
    set runs {}
    foreach c [lsort -unique $codes] {
        if {![dict exists $swings $c]} { lappend runs [format swing_c%02d $c] $c $vtune }
    }
    if {![llength $runs]} return
    dict for {name result} [static_runs $runs] {
        dict set swings [scan [string range $name end-1 end] %d] $result
    }
}
proc swing_mv {c} {
    global swings
    return [lindex [dict get $swings $c] 1]
}

proc swings_of {codes} {
    swing_at $codes
    return [dict create {*}[concat {*}[lmap c $codes { list $c [swing_mv $c] }]]]
}
set code [expr {max(0, min(31, [::bench::lowest_code_over $target_mv swings_of 1] - 1))}]
set neighbour [expr {$code < 31 ? $code + 1 : $code - 1}]
swing_at [list $code $neighbour]
set push_khz [expr {abs([lindex [dict get $swings $neighbour] 0] - [lindex [dict get $swings $code] 0]) * 1e6}]

# Local tuning gain at the code, from Vtune 50 mV either side
set low [expr {$vtune - $vtune_step}]
set high [expr {$vtune + $vtune_step}]
set kvco_runs [static_runs [list kvco_low $code $low kvco_high $code $high]]
set kvco [expr {abs([lindex [dict get $kvco_runs kvco_high] 0] - [lindex [dict get $kvco_runs kvco_low] 0]) * 1e9 / ($high - $low)}]

set swing_file [format swing_c%02d.txt $code]
set from [expr {($stop_ns - 10) * 1e-9}]
set before [expr {($stop_ns - 20) * 1e-9}]
if {[catch {
    set f0_ghz [::extract::freq $swing_file -p v(xdut.outp) -n v(xdut.outn) -from $from]
    set swing_mv [::extract::amp $swing_file -p v(xdut.outp) -n v(xdut.outn) -from $from]
    set swing_before_mv [::extract::amp $swing_file -p v(xdut.outp) -n v(xdut.outn) -from $before -to $from]
    set wave [::extract::read_wave $swing_file {v(xdut.outp) v(xdut.outn) v(xdut.xcore.top) i(vdd)}]
} message]} {
    ::bench::fail "swing run: $message"
}
set t [dict get $wave t]
set vtop [::bench::mean $t [dict get $wave v(xdut.xcore.top)] $from]
set vcm [expr {0.5 * ([::bench::mean $t [dict get $wave v(xdut.outp)] $from] + [::bench::mean $t [dict get $wave v(xdut.outn)] $from])}]
set psupply_mw [expr {-1e3 * $vdd * [::bench::mean $t [dict get $wave i(vdd)] $from]}]
set f0 [expr {$f0_ghz * 1e9}]
set f2 [expr {2 * $f0}]
set v0 [expr {$swing_mv * 1e-3}]

# 2. Tank loss and Q at f0
# R = 1 / Re(Y) across outp-outn of the tank and its coil, and
# Q = R / (2 pi f0 L_p), where L_p is the coil's parallel inductance at f0.
# The tank alone resonates above the carrier, so we read both at f0 rather
# than at its peak. The tank's .noise current (4 k T / R) is printed as a check.
set log [::bench::run_deck tank "* leeson: tank and coil at f0
$head
Vdd VDD 0 $vdd
Vtune vt_s 0 $vtune
Rtune vt_s vtune 1k
[pins $code]
XTANK VDD 0 outp outn vtune band trim0 trim1 trim2 vco_tank
XLT outp outn coil_tank
Iin outn outp dc 0 ac 1
Vcoil coil 0 dc 0 ac 1
XLC coil 0 coil_tank
.control
set num_threads=1
ac lin 1 $f0 $f0
let g_tank = real(1/v(outp,outn))
let l_coil = 1/(2*pi*$f0*imag(i(vcoil)))
echo \"g_tank = \$&g_tank\"
echo \"l_coil = \$&l_coil\"
noise v(outp,outn) iin lin 1 $f0 $f0
let in_tank = inoise_spectrum
echo \"in_tank = \$&in_tank\"
.endc
.end"]
set g_tank [figure $log g_tank tank]
set l_coil [figure $log l_coil tank]
set in_tank [figure $log in_tank tank]
if {$g_tank <= 0 || $l_coil <= 0} { ::bench::fail "tank: G = $g_tank S, L_p = $l_coil H" }
set r_p [expr {1.0 / $g_tank}]
set q [expr {$r_p / (2 * $pi * $f0 * $l_coil)}]

# 3. Top source, its share into the pairs, and gamma
# Copy B is the noise bench's chain at the code with the drain held at its
# voltage from run 1. Its noise at 2 f0 is what the pairs mix down into phase
# noise, but the filter capacitor on the top node shunts most of it, so copy C
# (the core with its outputs held at their common mode) gives the share that
# reaches the pairs. Copy C has its own DAC and reference because Iref carries
# the noise runs' ac input, which the .ac at 2 f0 must not see.
# gamma is the mean over one NMOS and one PMOS pair device, each
# diode-connected at I_T / 2, from its noise current and gm at f0.
set log [::bench::run_deck top "* leeson: bias chain and top source at code $code
$head
Vdd VDD 0 $vdd
[pins $code]

* copy B: the top source's drain held at its operating voltage
Iref VDD iref dc 20u ac 1
Rref VDD iref 1meg
XIDAC VDD 0 iref en d0 d1 d2 d3 d4 vbp vbn band vco_idac
XCORE VDD 0 cut cut vbp cut vco_core
Vcut cut 0 $vdd
Vsense xcore.top hold 0
Vhold hold 0 $vtop
F1 0 nout Vsense 1
Rout nout 0 1 noisy=0

* copy C: outputs held at their common mode, a test current into the top node
Irefc VDD irefc 20u
Rrefc VDD irefc 1meg
XIDACC VDD 0 irefc en d0 d1 d2 d3 d4 vbpc vbnc band vco_idac
XCOREC VDD 0 outpc outnc vbpc tailc vco_core
XLTAILC tailc 0 coil_tail
Vsp outpc cm 0
Vsn outnc cm 0
Vcm cm 0 $vcm
Itest 0 xcorec.top dc 0 ac 1

* pair devices as drawn, diode-connected
Ign 0 gn dc 1m ac 1
XMGN gn gn 0 0 sg13_lv_nmos w=240u l=0.13u ng=24 ad=81.6p as=45.6p pd=496.32u ps=249.12u
Igp gp 0 dc 1m ac 1
XMGP gp gp VDD VDD sg13_lv_pmos w=360u l=0.13u ng=36 ad=122.4p as=68.4p pd=744.48u ps=373.68u

.control
set num_threads=1
op
let i_top = i(vsense)
echo \"i_top = \$&i_top\"
alter ign dc = i(vsense)/2
alter igp dc = i(vsense)/2
op
let gm_n = @n.xmgn.nsg13_lv_nmos\[gm\]
let gm_p = @n.xmgp.nsg13_lv_pmos\[gm\]
echo \"gm_n = \$&gm_n\"
echo \"gm_p = \$&gm_p\"
ac lin 1 $f2 $f2
let h_2f0 = abs(i(vsp) + i(vsn))
echo \"h_2f0 = \$&h_2f0\"
noise v(nout) iref lin 1 100k 100k
let in_100k = onoise_spectrum
echo \"in_100k = \$&in_100k\"
noise v(nout) iref lin 1 1meg 1meg
let in_1m = onoise_spectrum
echo \"in_1m = \$&in_1m\"
noise v(nout) iref lin 1 $f2 $f2
let in_2f0 = onoise_spectrum
echo \"in_2f0 = \$&in_2f0\"
noise v(gn) ign lin 1 $f0 $f0
let in_n = inoise_spectrum
echo \"in_n = \$&in_n\"
noise v(gp) igp lin 1 $f0 $f0
let in_p = inoise_spectrum
echo \"in_p = \$&in_p\"
.endc
.end"]
foreach name {i_top gm_n gm_p h_2f0 in_100k in_1m in_2f0 in_n in_p} {
    set $name [figure $log $name top]
}
if {$i_top <= 0 || $gm_n <= 0 || $gm_p <= 0} {
    ::bench::fail "top: I_T = $i_top A, gm = $gm_n S and $gm_p S"
}

# Flicker corner of the top source's current, taken as f_c, from
# S(f) = S_w (1 + f_c / f) through the points at 100 kHz and 1 MHz. The pairs'
# own flicker noise is not counted; it reaches the phase noise only through
# an asymmetry of the waveform.
set s_100k [expr {$in_100k ** 2}]
set s_1m [expr {$in_1m ** 2}]
set flicker [expr {($s_100k - $s_1m) / (1 / 1e5 - 1 / 1e6)}]
set s_white [expr {$s_1m - $flicker / 1e6}]
if {$s_white <= 0} { ::bench::fail "top source: no white floor under 1 MHz ($in_100k, $in_1m A/rtHz)" }
set f_c [expr {max(0.0, $flicker / $s_white)}]

# Leeson's formula with the differential oscillator's noise factor, from
# "Design of low power CMOS LC VCO for direct conversion transceiver",
# Section 2.3 (equations 6 and 7):
#   L(df) = 10 log10( 2 F k T / P_sig (1 + (f0 / (2 Q df))^2) (1 + f_c / df) )
#   F = 2 + 8 gamma R I_T / (pi V0) + (8/9) gamma g_mbias R
# with V0 the peak differential swing and P_sig = V0^2 / (2 R), the power that
# the swing dissipates in the tank's loss. The measured noise current of the
# top source at 2 f0, times its share into the pairs, stands for
# 4 k T gamma g_mbias.
set gamma [expr {0.5 * ($in_n ** 2 / ($kt4 * $gm_n) + $in_p ** 2 / ($kt4 * $gm_p))}]
set gamma_gmbias [expr {$h_2f0 ** 2 * $in_2f0 ** 2 / $kt4}]
set f_pair [expr {8 * $gamma * $r_p * $i_top / ($pi * $v0)}]
set f_bias [expr {8.0 / 9.0 * $gamma_gmbias * $r_p}]
set noise_factor [expr {2 + $f_pair + $f_bias}]
set p_sig [expr {$v0 ** 2 / (2 * $r_p)}]
set ratio [expr {$f0 / (2 * $q * $offset_hz)}]
set pn [expr {10 * log10(2 * $noise_factor * $boltzmann * $temp_k / $p_sig
                         * (1 + $ratio ** 2) * (1 + $f_c / $offset_hz))}]

# 4. Tuning-node term
# The .noise voltage on each control node, the tank with its feeds and its
# outputs held at the common mode of run 1, times the local Kvco gives an FM
# term (K Vn)^2 / (2 fm^2); the terms are summed. The bench's 1 kohm in
# Vtune stands for the loop filter's output, whose noise is the
# synthesiser's, so it is made noiseless here. The well and any other node
# that is not fed from vtune moves the carrier by less than Kvco, so its term
# is an upper bound.
set deck "* leeson: noise on the varactor control nodes at $offset_hz Hz
$head
Vdd VDD 0 $vdd
Vtune vt_s 0 dc $vtune ac 1
Rtune vt_s vtune 1k noisy=0
[pins $code]
XTANK VDD 0 outp outn vtune band trim0 trim1 trim2 vco_tank
Vcmp outp 0 $vcm
Vcmn outn 0 $vcm
.control
set num_threads=1
"
set i 0
foreach node $control_nodes {
    append deck "noise v(xtank.$node) vtune lin 1 $offset_hz $offset_hz\nlet vn_$i = onoise_spectrum\necho \"vn_$i = \$&vn_$i\"\n"
    incr i
}
append deck ".endc\n.end"
set log [::bench::run_deck tuning $deck]
set tune_sum 0.0
set tune_max 0.0
set tune_lines {}
set i 0
foreach node $control_nodes {
    set vn [figure $log vn_$i tuning]
    set term [expr {($kvco * $vn) ** 2 / (2 * $offset_hz ** 2)}]
    if {$term <= 0} { ::bench::fail "tuning: no noise on node $node" }
    set tune_sum [expr {$tune_sum + $term}]
    set tune_max [expr {max($tune_max, $term)}]
    lappend tune_lines [format "# tuning node %s: %.2f nV/rtHz at 1 MHz, %.1f dBc/Hz" $node [expr {$vn * 1e9}] [expr {10 * log10($term)}]]
    incr i
}
set tune_term [expr {10 * log10($tune_sum)}]
set pn_total [expr {10 * log10(10 ** ($pn / 10) + $tune_sum)}]

# Figures
set note "pn_1m_dbc is an estimate from Leeson's formula and the tuning-node term, not a simulated phase noise (ngspice has no periodic noise analysis)"
puts stderr "leeson: $note"
puts "# $note"
foreach line $tune_lines { puts $line }
puts [format "pn_1m_dbc = %.2f" $pn_total]
puts [format "leeson_1m_dbc = %.2f" $pn]
puts [format "tune_term_dbc = %.2f" $tune_term]
puts [format "tune_node_max_dbc = %.2f" [expr {10 * log10($tune_max)}]]
puts "code = $code"
puts [format "push_khz = %.1f" $push_khz]
puts [format "kvco_mhz_v = %.2f" [expr {$kvco * 1e-6}]]
puts [format "f0_ghz = %.5f" $f0_ghz]
puts [format "swing_mv = %.1f" $swing_mv]
puts [format "swing_before_mv = %.1f" $swing_before_mv]
puts [format "r_p_ohm = %.1f" $r_p]
puts [format "r_noise_ohm = %.1f" [expr {$kt4 / $in_tank ** 2}]]
puts [format "l_p_nh = %.4f" [expr {$l_coil * 1e9}]]
puts [format "q = %.2f" $q]
puts [format "psig_dbm = %.2f" [expr {10 * log10($p_sig / 1e-3)}]]
puts [format "i_top_ma = %.4f" [expr {$i_top * 1e3}]]
puts [format "gamma = %.3f" $gamma]
puts [format "top_2f0_pa = %.2f" [expr {$in_2f0 * 1e12}]]
puts [format "top_share_2f0 = %.3f" $h_2f0]
puts [format "noise_factor_pair = %.3f" $f_pair]
puts [format "noise_factor_bias = %.3f" $f_bias]
puts [format "noise_factor = %.3f" $noise_factor]
puts [format "top_100k_pa = %.2f" [expr {$in_100k * 1e12}]]
puts [format "fc_khz = %.1f" [expr {$f_c * 1e-3}]]
puts [format "psupply_mw = %.3f" $psupply_mw]
