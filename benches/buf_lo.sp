* buf_lo: vco_buf driving the mixer input at 1.27 GHz
* The tank is stood in for by a differential sine of 400 mV peak
* differential on 0.45 V common mode, each side through 100 ohm. The load per
* side is the mixer input: two sg13_lv_nmos gates (W=10u L=0.13u, source,
* drain and body at VSS) and 20 fF of wire (kit cparasitic). vbn is made
* bench-side as the shared interface says: the 2u/1u diode fed 20 uA, with
* 1 Mohm across the bench source.

Vdd VDD 0 {vdd}
Iref 0 vbn 20u
Rref vbn 0 1meg
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

Vsp sp 0 dc 0.45 sin(0.45 0.2 1.27g 0 0 0) ac 0.5
Vsn sn 0 dc 0.45 sin(0.45 0.2 1.27g 0 0 180) ac 0.5 180
Rsp sp inp 100
Rsn sn inn 100

xdut VDD 0 inp inn vbn lop lon vco_buf

* mixer input, per side
XLP1 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLP2 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XWP lop 0 cparasitic c=20f
XLN1 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLN2 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XWN lon 0 cparasitic c=20f

.control
* load on each tank side: small-signal, at the operating point
ac lin 1 1.27g 1.27g
let cin = imag(i(vsp) / v(inp)) / (2 * pi * 1.27e9)
let cin_ff = abs(cin) * 1e15
echo "cin_ff = $&cin_ff"
tran 5p 30n 0 5p
let lod = v(lop) - v(lon)
meas tran lod_max_v max lod from=22n to=30n
meas tran lod_min_v min lod from=22n to=30n
meas tran ibuf_avg_a avg i(vdd) from=22n to=30n
meas tran vtail_avg_v avg v(xdut.tail) from=22n to=30n
meas tran vtail_min_v min v(xdut.tail) from=22n to=30n
meas tran vb_avg_v avg v(xdut.vb) from=22n to=30n
let lo_mv = (lod_max_v - lod_min_v) / 2 * 1e3
let ibuf_ma = -ibuf_avg_a * 1e3
let vds_tail_mv = vtail_avg_v * 1e3
let vds_tail_min_mv = vtail_min_v * 1e3
let vb_mv = vb_avg_v * 1e3
echo "lo_mv = $&lo_mv"
echo "ibuf_ma = $&ibuf_ma"
echo "vds_tail_mv = $&vds_tail_mv"
echo "vds_tail_min_mv = $&vds_tail_min_mv"
echo "vb_mv = $&vb_mv"
.endc
.end
