blk_bias: the block bench of the constant-gm bias cell (unit currents, start-up)
* IBIAS: 100 uA from a source with 1 MOhm || 100 fF. VDD ramps 0 -> VDD in 200 ns.
* Probes: a VBN unit (w 1 l 1), a VBD unit (w 1 l 4) and a VBG unit (w 2 l 2), drains
* held at 0.6 V through 0 V ammeters, as the tails and IDAC units see them.
vdd vdd 0 pwl(0 0 200n {vdd})
vib vib 0 {vdd}
ib vib ibias pwl(0 0 200n 100u)
rb ibias 0 1meg
cb ibias 0 100f
xdut ibias vbn vbd vbg vdd 0 bias
vdn dn 0 0.6
xun dn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
vdd2 dd 0 0.6
xud dd vbd 0 0 sg13_lv_nmos w=1u l=4u ng=1
vdg dg 0 0.6
xug dg vbg 0 0 sg13_lv_nmos w=2u l=2u ng=1
* load VBN and VBG with the gate area they drive on the chip: VBN 8 comparator tails;
* VBG 5 units of the CTLE's tail bias and 150 post-amp tails (w 2 l 2)
xld 0 vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=8
xldg 0 vbg 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=155
.control
tran 0.5n 1500n
meas tran raw_ivbn_a find i(vdn) at=1500n
meas tran raw_ivbd_a find i(vdd2) at=1500n
meas tran raw_ivbg_a find i(vdg) at=1500n
meas tran raw_vbn find v(vbn) at=1500n
meas tran raw_idd_a find i(vdd) at=1500n
let unit_vbn_ua = -raw_ivbn_a*1e6
let unit_vbd_ua = -raw_ivbd_a*1e6
let unit_vbg_ua = -raw_ivbg_a*1e6
let idd_bias_ua = -raw_idd_a*1e6
let vbn_v = raw_vbn
let lo = -0.99*unit_vbn_ua*1e-6
meas tran raw_tin_s when i(vdn)=lo fall=last
let lo_g = -0.99*unit_vbg_ua*1e-6
meas tran raw_tig_s when i(vdg)=lo_g fall=last
let settle_ns = raw_tin_s*1e9
let settle_vbg_ns = raw_tig_s*1e9
echo unit_vbn_ua = $&unit_vbn_ua
echo unit_vbd_ua = $&unit_vbd_ua
echo unit_vbg_ua = $&unit_vbg_ua
echo vbn_v = $&vbn_v
echo idd_bias_ua = $&idd_bias_ua
echo settle_ns = $&settle_ns
echo settle_vbg_ns = $&settle_vbg_ns
.endc
.end
