camber-tune tank_cv: vco_tank's differential capacitance at a 600 mV swing, Vtune 0.1 and 1.1 V
* The tank alone, driven by a differential sine of 600 mV peak at 1.2 GHz on
* the core's common mode (vcm, 0.38 V measured in the cal run at tt). The
* effective differential capacitance C = I1 / (w A), from the quadrature
* component of the current into outp over the last five cycles, is what the
* coil resonates with. Band 0, trim 3, as the tune bench chooses at tt.
.param fosc=1.2g vcm=0.38 amp=0.6

Vdd VDD 0 {vdd}
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rband lo_s band 100
Rt0 hi_s trim0 100
Rt1 hi_s trim1 100
Rt2 lo_s trim2 100

* two copies, one at each end of the Vtune range
Vt1 vt1 0 0.1
Vt2 vt2 0 1.1
Bp1 p1 0 V = {vcm} + 0.5*{amp}*sin(2*pi*{fosc}*time)
Bn1 n1 0 V = {vcm} - 0.5*{amp}*sin(2*pi*{fosc}*time)
Vs1 p1 outp1 0
Bp2 p2 0 V = {vcm} + 0.5*{amp}*sin(2*pi*{fosc}*time)
Bn2 n2 0 V = {vcm} - 0.5*{amp}*sin(2*pi*{fosc}*time)
Vs2 p2 outp2 0
XT1 VDD 0 outp1 n1 vt1 band trim0 trim1 trim2 vco_tank
XT2 VDD 0 outp2 n2 vt2 band trim0 trim1 trim2 vco_tank

.control
set num_threads=1
save vs1#branch vs2#branch
tran 1p 10n 0 1p
let w = 2*pi*1.2e9
let t0 = 10n - 5/1.2e9
let q1 = vs1#branch * cos(w*time)
let q2 = vs2#branch * cos(w*time)
meas tran m1 avg q1 from=$&t0 to=10n
meas tran m2 avg q2 from=$&t0 to=10n
* I1 = 2 <i cos(wt)>; C = I1 / (w A)
let c_vt01_pf = abs(2*m1) / (w*0.6) * 1e12
let c_vt11_pf = abs(2*m2) / (w*0.6) * 1e12
let c_swing_pf = c_vt11_pf - c_vt01_pf
echo "c_vt01_pf = $&c_vt01_pf"
echo "c_vt11_pf = $&c_vt11_pf"
echo "c_swing_pf = $&c_swing_pf"
.endc
