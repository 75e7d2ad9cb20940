camber-tune bias_op: V_DS of every tail and sink in the running macro (design review O1, O3, L1)
* The whole macro oscillating at DAC code 16 (band 0, trim 3, Vtune 0.6 V), after
* a 60 ns transient from a one-off kick; each figure is the mean over the last
* 10 ns, and the least over that window where the swing reaches the device.
* An oscillator's operating point is metastable, so idle values come from the
* transient. Run at ss_cold (1.08 V, -40 C) for the review; any corner serves.
.include ../spice/vco_top.spice

Vdd VDD 0 {vdd}
Iref VDD iref 20u
Rref VDD iref 1meg
Ithr 0 ithr 10u
Rthr ithr 0 1meg
Vtune vt_s 0 0.6
Rtune vt_s vtune 1k
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rband lo_s band 100
Rt0 hi_s trim0 100
Rt1 hi_s trim1 100
Rt2 lo_s trim2 100
Ren hi_s en 100
Rd0 lo_s d0 100
Rd1 lo_s d1 100
Rd2 lo_s d2 100
Rd3 lo_s d3 100
Rd4 hi_s d4 100
XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top
XLCMP cmp_l cmp VDD 0 sg13g2_buf_1
XCLP lop 0 cparasitic c=40f
XCLN lon 0 cparasitic c=40f
Ikick xdut.outp xdut.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)

* KLU: the default solver's figures in less time (it breaks .noise, not .tran)
.option klu
.control
save VDD xdut.xcore.top xdut.tail xdut.outp xdut.outn xdut.xbuf.tail xdut.xidac.fold xdut.vbp xdut.xpk.nrs xdut.vdet xdut.xcmp.tail xdut.vthr
tran 10p 60n 0 10p
* core: top source V_SD (L1), the tank common mode (V_GS of the NMOS pair)
let vsd_top = v(VDD) - v(xdut.xcore.top)
meas tran vsd_top_v avg vsd_top from=50n to=60n
meas tran vsd_top_min_v min vsd_top from=50n to=60n
let vcm = (v(xdut.outp) + v(xdut.outn))/2
meas tran vcm_tank_v avg vcm from=50n to=60n
* buffer tail (O1)
meas tran vds_buf_tail_v avg v(xdut.xbuf.tail) from=50n to=60n
meas tran vds_buf_tail_min_v min v(xdut.xbuf.tail) from=50n to=60n
* DAC fold diode and the vbp diode's V_SD
meas tran vds_fold_v avg v(xdut.xidac.fold) from=50n to=60n
let vsd_vbp = v(VDD) - v(xdut.vbp)
meas tran vsd_vbp_v avg vsd_vbp from=50n to=60n
* detector: replica sink (O3) and the hold node's bleed sink
meas tran vds_replica_sink_v avg v(xdut.xpk.nrs) from=50n to=60n
meas tran vds_bleed_sink_v avg v(xdut.vdet) from=50n to=60n
* comparator tail V_SD
let vsd_cmp = v(VDD) - v(xdut.xcmp.tail)
meas tran vsd_cmp_tail_v avg vsd_cmp from=50n to=60n
.endc
