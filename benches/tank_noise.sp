camber-tune tank_noise: the tank's own thermal noise current, which sizes the startup bench's noise source
* vco_tank (band 0, trim 3, Vtune 0.6 V) with the tank coil, drawn and extracted,
* no core (so it resonates above the carrier, where rp_ohm is read). .noise at
* the 1.2 GHz carrier, referred to an AC test current across outp-outn, is the
* noise current of every loss in the tank (coil, rppd, switches, varactor
* channels): in_tank_pa, which the startup bench's trrandom source copies.
.include ../spice/vco_top.spice

Vdd VDD 0 {vdd}
Vtune vt_s 0 0.6
Rtune vt_s vtune 1k
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rband lo_s band 100
Rt0 hi_s trim0 100
Rt1 hi_s trim1 100
Rt2 lo_s trim2 100
XTANK VDD 0 outp outn vtune band trim0 trim1 trim2 vco_tank
XLT outp outn coil_tank
Iin outp outn dc 0 ac 1

.control
ac lin 601 0.9g 1.5g
let zmag = abs(v(outp,outn))
meas ac rp_ohm max zmag
noise v(outp,outn) iin lin 1 1.2g 1.2g
setplot noise1
let in_tank_pa = inoise_spectrum*1e12
echo "in_tank_pa = $&in_tank_pa"
.endc
