cmp_sweep: vco_cmp decision point, gain and delay into a sg13g2_inv_1
* vco_cmp with its real load, one kit inverter (as in vco_top), whose output
* carries 5 fF of wire. inn is held at the detector's typical threshold level
* (vthr = 0.377 V at tt) through 25 kohm with 0.5 pF, as the replica drives it; inp is
* the detector's hold node: a source through 3 kohm. vbn from the vco_idac
* diode (sg13_lv_nmos 2u/1u) fed with 20 uA through 1 Mohm.
* 1. DC sweep of inp across inn: OTA gain at the inverter's trip point.
* 2. Slow triangle, +-20 mV in 2 us each way: decision point up and down.
* 3. 5 mV step (1 ns edges) centred on the measured decision point: delay to
*    the inverter output's 50% point, both directions; the larger is printed.

.param vinn=0.377 mode=0 voff=0 vstep=5m
* inp program: mode 0 the triangle, mode 1 the step pair
.param t1={mode ? 100n : 200n} t2={mode ? 101n : 1200n} t3={mode ? 300n : 2200n}
+ t4={mode ? 301n : 3200n} t5={mode ? 500n : 4200n}
.param v0={mode ? vinn+voff-vstep/2 : vinn-20m} v2={mode ? vinn+voff+vstep/2 : vinn}
+ v3={mode ? vinn+voff+vstep/2 : vinn+20m} v4={mode ? vinn+voff-vstep/2 : vinn}
Vdd VDD 0 {vdd}
.csparam vddc={vdd}
.csparam vinnc={vinn}

* bias stand-in (bench side)
Vbs vbs 0 {vdd}
Iref vbs vbn 20u
Rref vbs vbn 1meg
Xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u

* inputs through their real source impedance
Vinn innd 0 DC {vinn}
Rinn innd inn 25k
Cinn inn 0 0.5p
Vinp inpd 0 DC {vinn} PWL(0 {v0} {t1} {v0} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v0})
Rinp inpd inp 3k

xdut VDD 0 inp inn vbn out vco_cmp
Xinv y out VDD 0 sg13g2_inv_1
Cy y 0 5f

.control
set num_threads=1
let vh = 0.5 * vddc
let lo = vinnc - 20m
let hi = vinnc + 20m
* 1. DC: gain d(out)/d(inp) where the inverter switches
dc Vinp $&lo $&hi 0.05m
let g = deriv(v(out)) / deriv(v(inp))
meas dc vin_sw find v(inp) when v(y)=$&vh
meas dc gsw find g when v(y)=$&vh
meas dc vout_sw find v(out) when v(y)=$&vh
let gain_db = 20 * log10(abs(gsw))
let dc_trip_mv = (vin_sw - vinnc) * 1000
let vout_sw_mv = vout_sw * 1000
echo "gain_db = $&gain_db"
echo "dc_trip_mv = $&dc_trip_mv"
echo "vout_sw_mv = $&vout_sw_mv"
* balanced output (inp = inn) against the inverter's trip point
op
let vbal_mv = v(out) * 1000
echo "vbal_mv = $&vbal_mv"
* 2. slow triangle
tran 1n 4200n
meas tran tup when v(y)=$&vh fall=1
meas tran tdn when v(y)=$&vh rise=1 from=2200n
meas tran dup find v(inp) at=tup
meas tran ddn find v(inp) at=tdn
meas tran nup find v(inn) at=tup
meas tran ndn find v(inn) at=tdn
let trip_up_mv = (dup - nup) * 1000
let trip_dn_mv = (ddn - ndn) * 1000
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
* 3. step centred on the decision point, through the same 3 kohm
let centre = (trip_up_mv + trip_dn_mv) / 2000
alterparam voff = $&centre
alterparam mode = 1
reset
tran 0.1n 500n
meas tran tsu when v(y)=$&vh fall=1 from=100n
meas tran tsd when v(y)=$&vh rise=1 from=300n
let dl_up = (tsu - 100.5n) * 1e9
let dl_dn = (tsd - 300.5n) * 1e9
let delay_ns = max(dl_up, dl_dn)
echo "delay_up_ns = $&dl_up"
echo "delay_dn_ns = $&dl_dn"
echo "delay_ns = $&delay_ns"
* supply current of vco_cmp and its inverter, settled, output low
meas tran idd avg i(Vdd) from=400n to=490n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
