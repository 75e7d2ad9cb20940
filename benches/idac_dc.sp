* idac_dc: vco_idac DC transfer over all 32 codes into a stand-in top source
* The stand-in is two copies of the vbp diode device (as vco_core's top
* source), its drain held 0.2 V below VDD through a 0 V sensor and fed from
* its own supply, so Vdd carries the block's current alone. iref is a 20 uA
* bench current with 1 Mohm across it; en and d0..d4 are DC logic levels.
* At code 31 it also reads the headroom of the DAC units and the fold, and the
* drop that the units' gate leakage makes across the bias filter; a last
* operating point with en low gives the standby current.

Vdd VDD 0 {vdd}
Vddt VDDT 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Ven en 0 {vdd}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0

* the band pin low: band 0, where the DAC carries its larger current
xdut VDD 0 iref en d0 d1 d2 d3 d4 vbp vbn 0 vco_idac

* stand-in top source: 2 x (W=2560u L=2.5u ng=256), drain at VDD - 0.2 V
XT1 td vbp VDDT VDDT sg13_lv_pmos w=2560u l=2.5u ng=256 as=489.4p ad=486.4p ps=2677.88u pd=2657.28u
XT2 td vbp VDDT VDDT sg13_lv_pmos w=2560u l=2.5u ng=256 as=489.4p ad=486.4p ps=2677.88u pd=2657.28u
Vsense td tdh 0
Vtd tdh 0 {vdd-0.2}

.control
* bookkeeping vectors live in the const plot: each op makes a new plot
setplot const
let itail = vector(32)
let c = 0
op
set vs = "$&v(VDD)"
setplot const
let vsup = $vs
while c < 32
  alter vd0 dc = (c % 2) * vsup
  alter vd1 dc = (floor(c / 2) % 2) * vsup
  alter vd2 dc = (floor(c / 4) % 2) * vsup
  alter vd3 dc = (floor(c / 8) % 2) * vsup
  alter vd4 dc = (floor(c / 16) % 2) * vsup
  op
  set it = "$&i(vsense)"
  set idd = "$&i(vdd)"
  set vvbp = "$&v(vbp)"
  set vfold = "$&v(xdut.fold)"
  set vsb = "$&v(xdut.sb)"
  set vdrop = "$&v(xdut.vbpf)"
  set vdiode = "$&v(xdut.vbpd)"
  setplot const
  let itail[c] = $it
  if c = 16
    let idd16 = -$idd
  end
  if c = 31
    let vsd_unit31 = $vsb - $vfold
    let vdeg31 = vsup - $vsb
    let vfold31 = $vfold
    let vfilt31 = $vdrop - $vdiode
    let vds_fold31 = $vvbp
    let vsg_top31 = vsup - $vvbp
    alter vtd dc = vsup - 0.15
    op
    set it150 = "$&i(vsense)"
    setplot const
    let itail31_150 = $it150
    alter vtd dc = vsup - 0.2
  end
  let c = c + 1
end
let steps = itail[1,31] - itail[0,30]
let itail_ma_c0 = itail[0] * 1e3
let itail_ma_c16 = itail[16] * 1e3
let itail_ma_c31 = itail[31] * 1e3
let lsb_max_ua = vecmax(steps) * 1e6
let lsb_min_ua = vecmin(steps) * 1e6
let idd_ma_c16 = idd16 * 1e3
let vsd_top_mv = 200
let vsg_top_mv_c31 = vsg_top31 * 1e3
let itail_loss_pct_vsd150 = (1 - itail31_150 / itail[31]) * 100
let vds_fold_mv_c31 = vds_fold31 * 1e3
let vsd_unit_mv_c31 = vsd_unit31 * 1e3
let vdeg_mv_c31 = vdeg31 * 1e3
let vgs_fold_mv_c31 = vfold31 * 1e3
let filter_drop_mv = vfilt31 * 1e3
echo "itail_ma_c0 = $&itail_ma_c0"
echo "itail_ma_c16 = $&itail_ma_c16"
echo "itail_ma_c31 = $&itail_ma_c31"
echo "lsb_max_ua = $&lsb_max_ua"
echo "lsb_min_ua = $&lsb_min_ua"
echo "idd_ma_c16 = $&idd_ma_c16"
echo "vsd_top_mv = $&vsd_top_mv"
echo "vsg_top_mv_c31 = $&vsg_top_mv_c31"
echo "itail_loss_pct_vsd150 = $&itail_loss_pct_vsd150"
echo "vds_fold_mv_c31 = $&vds_fold_mv_c31"
echo "vsd_unit_mv_c31 = $&vsd_unit_mv_c31"
echo "vdeg_mv_c31 = $&vdeg_mv_c31"
echo "vgs_fold_mv_c31 = $&vgs_fold_mv_c31"
echo "filter_drop_mv = $&filter_drop_mv"

* standby: en low, the code left at 31
alter ven dc = 0
op
set idd = "$&i(vdd)"
setplot const
let istandby_ua = -$idd * 1e6
echo "istandby_ua = $&istandby_ua"
.endc
.end
