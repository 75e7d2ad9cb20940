pkdet_level: vco_pkdet detected level against tank amplitude, 1.2 GHz
* vco_pkdet driven like the tank: a differential sine at 1.2 GHz on a 0.45 V
* common mode, 100 ohm of source resistance a side (the tank's impedance near
* resonance). The peak differential amplitude steps through 300..700 mV, then
* one DAC LSB (15 mV) down and up around the threshold. ithr comes from a
* 10 uA bench source with 1 Mohm across it, pushed into the ithr pin; vbn from
* the vco_idac diode (sg13_lv_nmos 2u/1u) fed with 20 uA through 1 Mohm.
* Figures: per level the settled vdet - vthr; trip_mv (amplitude where
* vdet = vthr, interpolated); sink V_DS and replica sink current at the 500 mV
* level; the LSB-step settling; the 1.2 GHz ripple; the load on outp/outn.

.param fosc=1.2g vcm=0.45 rsrc=100
Vdd VDD 0 {vdd}

* bias stand-ins (bench side)
Vbs vbs 0 {vdd}
Iref vbs vbn 20u
Rref vbs vbn 1meg
Xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u
Ithr 0 ithr 10u
Rithr ithr 0 1meg

* amplitude program (peak differential, volts): 300 ns at 300 mV to settle the
* bias, then 80 ns a level; 1 ns ramps
Vamp amp 0 PWL(0 0.3 300n 0.3 301n 0.4 380n 0.4 381n 0.45 460n 0.45 461n 0.5
+ 540n 0.5 541n 0.55 620n 0.55 621n 0.6 700n 0.6 701n 0.7 780n 0.7
+ 781n 0.51 880n 0.51 881n 0.495 980n 0.495 981n 0.51 1060n 0.51)
Bp sp 0 V = {vcm} + 0.5*v(amp)*sin(2*pi*fosc*time)
Bn sn 0 V = {vcm} - 0.5*v(amp)*sin(2*pi*fosc*time)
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
save vdet vthr df amp outp outn vtp#branch xdut.nrs xdut.vb i(Vdd) @n.xdut.xmsr1.nsg13_lv_nmos[ids] @n.xdut.xmsr2.nsg13_lv_nmos[ids]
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
let d450_mv = d450 * 1000
let d500_mv = d500 * 1000
let d550_mv = d550 * 1000
let d600_mv = d600 * 1000
let d700_mv = d700 * 1000
echo "d300_mv = $&d300_mv"
echo "d400_mv = $&d400_mv"
echo "d450_mv = $&d450_mv"
echo "d500_mv = $&d500_mv"
echo "d550_mv = $&d550_mv"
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
meas tran irep1 avg @n.xdut.xmsr1.nsg13_lv_nmos[ids] from=520n to=540n
meas tran irep2 avg @n.xdut.xmsr2.nsg13_lv_nmos[ids] from=520n to=540n
meas tran idd avg i(Vdd) from=520n to=540n
let vds_bleed_mv = vdet500 * 1000
let vds_rep_mv = vnrs500 * 1000
let vds_min_mv = min(vds_bleed_mv, vds_rep_mv)
let irep_sink_ua = (irep1 + irep2) * 1e6
let vdet_mv = vdet500 * 1000
let vthr_mv = vthr500 * 1000
let vb_mv = vb500 * 1000
let idd_ua = -idd * 1e6
echo "vdet_mv = $&vdet_mv"
echo "vthr_mv = $&vthr_mv"
echo "vb_mv = $&vb_mv"
echo "vds_bleed_mv = $&vds_bleed_mv"
echo "vds_rep_mv = $&vds_rep_mv"
echo "vds_min_mv = $&vds_min_mv"
echo "irep_sink_ua = $&irep_sink_ua"
echo "idd_ua = $&idd_ua"
* hold-node ripple at 1.2 GHz (peak to peak of vdet at 510 mV), also as
* equivalent amplitude through the detector's slope d(vdet-vthr)/dA
meas tran vdmax max vdet from=1040n to=1060n
meas tran vdmin min vdet from=1040n to=1060n
let slope = (d600 - d400) / 0.2
let ripple_vdet_mv = (vdmax - vdmin) * 1000
let ripple_amp_mv = ripple_vdet_mv / slope
let slope_mv_per_mv = slope
echo "slope_mv_per_mv = $&slope_mv_per_mv"
echo "ripple_vdet_mv = $&ripple_vdet_mv"
echo "ripple_amp_mv = $&ripple_amp_mv"
* one-LSB steps (510 -> 495 mV at 881 ns, back at 981 ns): time for the
* smoothed vdet - vthr to come within 10% of the step of its final level
meas tran s510 avg df from=860n to=880n
meas tran s495 avg df from=960n to=980n
meas tran s510b avg df from=1040n to=1060n
let lvl_dn = s495 + 0.1 * (s510 - s495)
let lvl_up = s510b - 0.1 * (s510b - s495)
meas tran tsd when df=$&lvl_dn fall=last from=881n to=980n
meas tran tsu when df=$&lvl_up rise=last from=981n to=1060n
let settle_dn_ns = (tsd - 881n) * 1e9
let settle_up_ns = (tsu - 981n) * 1e9
echo "settle_dn_ns = $&settle_dn_ns"
echo "settle_up_ns = $&settle_up_ns"
* small-signal load on outp at the quiescent point (outn is its mirror image)
ac lin 1 1.2g 1.2g
let yin = vtp#branch / v(outp)
let cload_ff = imag(yin) / (2 * pi * 1.2g) * 1e15
let rload_kohm = 1 / real(yin) / 1000
echo "cload_ff = $&cload_ff"
echo "rload_kohm = $&rload_kohm"
.endc
.end
