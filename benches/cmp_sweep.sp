cmp_sweep: vco_cmp decision point, gain and delay into a sg13g2_inv_1
* vco_cmp with its real load, one kit inverter (as in vco_top), whose output
* carries 5 fF of wire. inp is the threshold vthr, held at the detector's
* operating level through 20 kohm with 2 pF, as the replica and R_T drive
* it. inn is the hold node vdet: a source through 3 kohm. vbn from a stand-in
* of the vco_idac diode (sg13_lv_nmos 2u/1u) on the bench's iref.
* 1. DC sweep of inn across inp: decision point where the inverter trips
*    (offset_mv, as inp - inn) and the gain there.
* 2. inn stepped (1 ns edges) from 8 LSB on one side of the decision point to
*    one LSB (2.8 mV) on the other, both ways: delay to the inverter output's
*    50% point (t_rise_ns: vdet rising, cmp rising).
.include ../benches/refs.spice

.param vcm=0.52 lsb=2.8m vtrip=0.52
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
.csparam vddc={vdd}
.csparam vcmc={vcm}

* bias stand-in (bench side); ithr is not used here and ends in a diode
XREF VDDB vbn ithr bench_refs
Xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmth ithr ithr 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* threshold side
Vinp inpd 0 DC {vcm}
Rinp inpd inp 20k
Cinp inp 0 2p

* hold-node side: DC level in mode 0, the step program in mode 1
.param vhi={vtrip + 8 * lsb} vlo={vtrip - 8 * lsb} vdn={vtrip - lsb} vup={vtrip + lsb}
Vinn innd 0 DC {vcm} PWL(0 {vhi} 200n {vhi} 201n {vdn} 400n {vdn} 401n {vlo}
+ 600n {vlo} 601n {vup} 800n {vup})
Rinn innd inn 3k

xdut VDD 0 inp inn vbn out vco_cmp
Xinv y out VDD 0 sg13g2_inv_1
Cy y 0 5f

.control
set num_threads=1
let vh = 0.5 * vddc
let lo = vcmc - 20m
let hi = vcmc + 20m

* 1. decision point and gain at the inverter's trip
save inp inn out y
dc Vinn $&lo $&hi 0.02m
let g = deriv(v(out)) / deriv(v(inn))
meas dc vsw find v(inn) when v(y)=$&vh
meas dc gsw find g when v(y)=$&vh
meas dc vout_sw find v(out) when v(y)=$&vh
let offset_mv = (vcmc - vsw) * 1000
let gain_db = 20 * log10(abs(gsw))
let vout_sw_mv = vout_sw * 1000
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
echo "vout_sw_mv = $&vout_sw_mv"

* 2. steps around the decision point
alterparam vtrip = $&vsw
reset
save inn out y i(Vdd)
tran 0.1n 800n
meas tran tfall when v(y)=$&vh fall=1 from=200n to=400n
meas tran trise when v(y)=$&vh rise=1 from=600n to=800n
let t_fall_ns = (tfall - 200.5n) * 1e9
let t_rise_ns = (trise - 600.5n) * 1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"

* supply current of vco_cmp and its inverter, settled
meas tran idd avg i(Vdd) from=350n to=400n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
