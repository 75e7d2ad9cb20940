pkdet_level: vco_pkdet detected level against tank amplitude, 1.2 GHz
* vco_pkdet driven like the tank: a differential sine at 1.2 GHz on a 0.45 V
* common mode, 100 ohm of source resistance a side (the tank's impedance near
* resonance). The peak differential amplitude steps through 300..700 mV, drops
* back to 510 mV (droop), then one DAC LSB (17 mV) down and up. iref and the
* V/R ithr come from the bench references; vbn from a stand-in of the vco_idac
* diode (sg13_lv_nmos 2u/1u) on iref. A second run holds vbn at VSS, as
* vco_idac does with en low, with ithr left on.
.include ../benches/refs.spice

.param fosc=1.2g vcm=0.45 rsrc=100 en=1 dithr=0
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}

* references and bias stand-in
XREF VDDB vbn ithr bench_refs
Xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ven enb 0 {vdd * (1 - en)}
Xmoff vbn enb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ithr 10% low for the replica's sensitivity (zero in the main run)
Idel ithr 0 {dithr}

* amplitude program (peak differential, volts): 300 ns at 300 mV to settle the
* bias, then 80 ns a level; 1 ns ramps
Vamp amp 0 PWL(0 0.3 300n 0.3 301n 0.4 380n 0.4 381n 0.45 460n 0.45 461n 0.5
+ 540n 0.5 541n 0.55 620n 0.55 621n 0.6 700n 0.6 701n 0.7 780n 0.7
+ 781n 0.51 880n 0.51 881n 0.493 980n 0.493 981n 0.51 1060n 0.51)
Bp sp 0 V = {vcm} + 0.5 * {en} * v(amp) * sin(2 * pi * {fosc} * time)
Bn sn 0 V = {vcm} - 0.5 * {en} * v(amp) * sin(2 * pi * {fosc} * time)
Vtp sp spa DC 0 AC 1
Rsp spa outp {rsrc}
Rsn sn outn {rsrc}

xdut VDD 0 outp outn vbn ithr vdet vthr vco_pkdet

* measurement only: vdet - vthr smoothed over about 2 ns (the comparator's
* own bandwidth is lower), to read the level under the 2.4 GHz ripple
Bdiff dr 0 V = v(vdet) - v(vthr)
Rf dr df 1k
Cf df 0 2p

.control
set num_threads=1

* replica current against ithr, quiescent
save vthr xdut.nrs @n.xdut.xmr.nsg13_lv_nmos[ids]
op
let irep_nom = @n.xdut.xmr.nsg13_lv_nmos[ids]
let vrt_nom = v(vthr) - v(xdut.nrs)
set irep_nom = "$&irep_nom"
set vrt_nom = "$&vrt_nom"
alterparam dithr = 1u
reset
op
let irep_low = @n.xdut.xmr.nsg13_lv_nmos[ids]
let vrt_low = v(vthr) - v(xdut.nrs)
let irep_ua = $irep_nom * 1e6
let irep_ithr_na = (irep_low - $irep_nom) * 1e9
let vrt_ithr_mv = (vrt_low - $vrt_nom) * 1000
echo "irep_ua = $&irep_ua"
echo "irep_ithr_na = $&irep_ithr_na"
echo "vrt_ithr_mv = $&vrt_ithr_mv"
alterparam dithr = 0
reset

save vdet vthr df amp ithr xdut.nrs xdut.vb i(Vdd) vtp#branch outp
tran 20p 1060n 0 20p

* settled level of vdet - vthr over the last 20 ns of each step
meas tran d300 avg df from=280n to=300n
meas tran d400 avg df from=360n to=380n
meas tran d450 avg df from=440n to=460n
meas tran d500 avg df from=520n to=540n
meas tran d550 avg df from=600n to=620n
meas tran d600 avg df from=680n to=700n
meas tran d700 avg df from=760n to=780n
let alev = vector(7)
let dlev = vector(7)
let alev[0] = 0.3
let alev[1] = 0.4
let alev[2] = 0.45
let alev[3] = 0.5
let alev[4] = 0.55
let alev[5] = 0.6
let alev[6] = 0.7
let dlev[0] = d300
let dlev[1] = d400
let dlev[2] = d450
let dlev[3] = d500
let dlev[4] = d550
let dlev[5] = d600
let dlev[6] = d700
let d300_mv = d300 * 1000
let d400_mv = d400 * 1000
let d500_mv = d500 * 1000
let d600_mv = d600 * 1000
let d700_mv = d700 * 1000
echo "d300_mv = $&d300_mv"
echo "d400_mv = $&d400_mv"
echo "d500_mv = $&d500_mv"
echo "d600_mv = $&d600_mv"
echo "d700_mv = $&d700_mv"

* first rising zero crossing of vdet - vthr against amplitude
let k = 0
let trip = -1
while k < 6
  if trip < 0
    if dlev[k] < 0
      if dlev[k+1] >= 0
        let trip = alev[k] + (alev[k+1] - alev[k]) * (0 - dlev[k]) / (dlev[k+1] - dlev[k])
      end
    end
  end
  let k = k + 1
end
if trip > 0
  let trip_mv = trip * 1000
  echo "trip_mv = $&trip_mv"
else
  echo "pkdet_level: vdet - vthr does not cross zero between 300 and 700 mV"
end

* operating point at the 500 mV level (next to the trip)
meas tran vdet500 avg vdet from=520n to=540n
meas tran vthr500 avg vthr from=520n to=540n
meas tran vnrs500 avg xdut.nrs from=520n to=540n
meas tran vb500 avg xdut.vb from=520n to=540n
meas tran vpin500 avg ithr from=520n to=540n
meas tran idd avg i(Vdd) from=520n to=540n
let vdet_mv = vdet500 * 1000
let vthr_mv = vthr500 * 1000
let vb_mv = vb500 * 1000
let vds_rep_mv = vnrs500 * 1000
let vrt_mv = (vthr500 - vnrs500) * 1000
let vds_min_mv = min(vdet_mv, vds_rep_mv)
let ithr_pin_mv = vpin500 * 1000
let idd_ua = -idd * 1e6
echo "vdet_mv = $&vdet_mv"
echo "vthr_mv = $&vthr_mv"
echo "vb_mv = $&vb_mv"
echo "vds_rep_mv = $&vds_rep_mv"
echo "vrt_mv = $&vrt_mv"
echo "vds_min_mv = $&vds_min_mv"
echo "ithr_pin_mv = $&ithr_pin_mv"
echo "idd_ua = $&idd_ua"

* detector slope, and the hold-node ripple at 1.2 GHz (peak to peak of vdet
* at 510 mV), also as equivalent amplitude
meas tran vdmax max vdet from=1040n to=1060n
meas tran vdmin min vdet from=1040n to=1060n
let slope_mv_per_mv = (d600 - d400) / 0.2
let ripple_vdet_mv = (vdmax - vdmin) * 1000
let ripple_amp_mv = ripple_vdet_mv / slope_mv_per_mv
echo "slope_mv_per_mv = $&slope_mv_per_mv"
echo "ripple_vdet_mv = $&ripple_vdet_mv"
echo "ripple_amp_mv = $&ripple_amp_mv"

* droop: the fall of vdet after the 700 to 510 mV step, timed from 5 to 25 mV
* under its settled 700 mV level, while the followers are cut off
meas tran v700 avg vdet from=760n to=780n
let lvl_a = v700 - 5m
let lvl_b = v700 - 25m
meas tran tda when vdet=$&lvl_a fall=1 from=781n
meas tran tdb when vdet=$&lvl_b fall=1 from=781n
let droop_mv_per_ns = 20 / ((tdb - tda) * 1e9)
echo "droop_mv_per_ns = $&droop_mv_per_ns"

* one-LSB steps (510 to 493 mV at 881 ns, back at 981 ns): time for the
* smoothed vdet - vthr to come within 2 mV of its final level
meas tran s510 avg df from=860n to=880n
meas tran s493 avg df from=960n to=980n
meas tran s510b avg df from=1040n to=1060n
let lsb_vdet_mv = (s510 - s493) * 1000
let lvl_dn = s493 + 2m
let lvl_up = s510b - 2m
meas tran tsd when df=$&lvl_dn fall=last from=881n to=980n
meas tran tsu when df=$&lvl_up rise=last from=981n to=1060n
let settle_dn_ns = (tsd - 881n) * 1e9
let settle_up_ns = (tsu - 981n) * 1e9
echo "lsb_vdet_mv = $&lsb_vdet_mv"
echo "settle_dn_ns = $&settle_dn_ns"
echo "settle_up_ns = $&settle_up_ns"

* small-signal load on outp at the quiescent point (outn is its mirror image)
ac lin 1 1.2g 1.2g
let yin = vtp#branch / v(outp)
let cload_ff = imag(yin) / (2 * pi * 1.2g) * 1e15
let rload_kohm = 1 / real(yin) / 1000
echo "cload_ff = $&cload_ff"
echo "rload_kohm = $&rload_kohm"

* en low: vbn at VSS, ithr left on; the pin and vthr after 2 us
alterparam en = 0
reset
save ithr vthr i(Vdd)
tran 1n 2u
meas tran vpin_off avg ithr from=1.9u to=2u
meas tran vthr_off avg vthr from=1.9u to=2u
meas tran idd_off avg i(Vdd) from=1.9u to=2u
let ithr_pin_off_mv = vpin_off * 1000
let vthr_off_mv = vthr_off * 1000
let idd_off_ua = -idd_off * 1e6
echo "ithr_pin_off_mv = $&ithr_pin_off_mv"
echo "vthr_off_mv = $&vthr_off_mv"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
