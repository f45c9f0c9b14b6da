devcap bench: the gate capacitances of the TIA inverter's MN and MP, kit card against extraction
* Five copies of each transistor (sizes of xschem/tia.sch), each on nets of its
* own, each in a bias rig of its own (rig, below):
*   pre1         the kit's device at pre_layout=1: the schematic's card
*   pre0         the same at pre_layout=0 (9 nm less overlap length lov, 20-30 nm
*                less dlq), the card that signoff writes on extracted devices
*   ext          the drawn cell devcap (layout/devcap.tcl) as the run gives it:
*                under signoff's default, Magic's extraction, one pre_layout=0
*                device a finger plus the wire capacitors Cw*; under
*                --schematic, benches/devcap_sch.spice, so that ext reads pre1
*   merged       Magic's extraction with each transistor's fingers merged into
*                one device (layout/fingers.py), as the project's extracted
*                netlist holds them, at pre_layout=0
*   merged_pre1  the same at pre_layout=1
* (merged and merged_pre1 are written by `make device-cap` into build/devcap.)
* Bias: gate and drain at vdd/2 (the inverter's working point), source and bulk
* on their rails (MN: 0, its bulk the p-substrate; MP: vdd, its bulk its n-well).
* Each terminal has a source of its own; the gate is driven through 50 Ohm, AC 1 V,
* MN's gates in one AC run and MP's in the next (the other gates at AC ground), so
* that what one gate couples onto the other device's bulk is not counted.
* At 100 MHz, with terminal x held at AC ground by its source:
*   cxg = Im(I into x's source / V(gate)) / (2 pi f): the charge that x takes
*         per gate volt (cgd: x the drain, cgs: the source, cgb: the bulk);
*   cgg = Im(I into the gate / V(gate)) / (2 pi f).
* A 100 fF capacitor read the same way (ref_*) checks the reading: 100.
* Figures in fF; *_vs_pre1_pct = 100 (cgg / cgg of pre1 - 1).
* The table lines (| ...) give the same figures rounded to 0.1 fF.
.include "../build/devcap/devcap_merged.spice"
.include "../build/devcap/devcap_merged_pre1.spice"
vdd vdd 0 {vdd}
.param mid_supply={vdd/2} nmos_gate_ac=1 pmos_gate_ac=0

* The bias rig of one copy: MN's and MP's terminals, each on a source.
.subckt rig dn gn sn bn dp gp sp bp
vgn sgn 0 dc {mid_supply} ac {nmos_gate_ac}
rgn sgn gn 50
vdn dn 0 {mid_supply}
vsn sn 0 0
vbn bn 0 0
vgp sgp 0 dc {mid_supply} ac {pmos_gate_ac}
rgp sgp gp 50
vdp dp 0 {mid_supply}
vsp sp 0 {vdd}
vbp bp 0 {vdd}
.ends

xa_mn a_dn a_gn a_sn a_bn sg13_lv_nmos w=96e-6 l=0.13u ng=16 m=1 pre_layout=1
xa_mp a_dp a_gp a_sp a_bp sg13_lv_pmos w=192e-6 l=0.13u ng=32 m=1 pre_layout=1
xb_mn b_dn b_gn b_sn b_bn sg13_lv_nmos w=96e-6 l=0.13u ng=16 m=1 pre_layout=0
xb_mp b_dp b_gp b_sp b_bp sg13_lv_pmos w=192e-6 l=0.13u ng=32 m=1 pre_layout=0
xdut c_dn c_gn c_sn c_bn c_dp c_gp c_sp c_bp devcap
xd d_dn d_gn d_sn d_bn d_dp d_gp d_sp d_bp devcap_merged
xe e_dn e_gn e_sn e_bn e_dp e_gp e_sp e_bp devcap_merged_pre1
xra a_dn a_gn a_sn a_bn a_dp a_gp a_sp a_bp rig
xrb b_dn b_gn b_sn b_bn b_dp b_gp b_sp b_bp rig
xrc c_dn c_gn c_sn c_bn c_dp c_gp c_sp c_bp rig
xrd d_dn d_gn d_sn d_bn d_dp d_gp d_sp d_bp rig
xre e_dn e_gn e_sn e_bn e_dp e_gp e_sp e_bp rig

* the reference: 100 fF read as a gate is
vgr sgr 0 dc 0 ac 1
rgr sgr gr 50
cref gr xr 100f
vxr xr 0 0

.control
set num_threads=1
op
* drain currents (uA): the copies of a device sit at one working point
let n_id_pre1_ua = -i(v.xra.vdn)*1e6
let n_id_pre0_ua = -i(v.xrb.vdn)*1e6
let n_id_ext_ua = -i(v.xrc.vdn)*1e6
let n_id_merged_ua = -i(v.xrd.vdn)*1e6
let n_id_merged_pre1_ua = -i(v.xre.vdn)*1e6
let p_id_pre1_ua = i(v.xra.vdp)*1e6
let p_id_pre0_ua = i(v.xrb.vdp)*1e6
let p_id_ext_ua = i(v.xrc.vdp)*1e6
let p_id_merged_ua = i(v.xrd.vdp)*1e6
let p_id_merged_pre1_ua = i(v.xre.vdp)*1e6
echo n_id_pre1_ua = $&n_id_pre1_ua
echo n_id_pre0_ua = $&n_id_pre0_ua
echo n_id_ext_ua = $&n_id_ext_ua
echo n_id_merged_ua = $&n_id_merged_ua
echo n_id_merged_pre1_ua = $&n_id_merged_pre1_ua
echo p_id_pre1_ua = $&p_id_pre1_ua
echo p_id_pre0_ua = $&p_id_pre0_ua
echo p_id_ext_ua = $&p_id_ext_ua
echo p_id_merged_ua = $&p_id_merged_ua
echo p_id_merged_pre1_ua = $&p_id_merged_pre1_ua
* MN's gates driven, MP's at AC ground
ac lin 1 100meg 100meg
let k = 1e15/(2*pi*100e6)
let ref_cxg_ff = imag(i(vxr)/v(gr))*k
let ref_cgg_ff = imag(-i(vgr)/v(gr))*k
echo ref_cxg_ff = $&ref_cxg_ff
echo ref_cgg_ff = $&ref_cgg_ff
let n_cgd_pre1_ff = imag(i(v.xra.vdn)/v(a_gn))*k
let n_cgs_pre1_ff = imag(i(v.xra.vsn)/v(a_gn))*k
let n_cgb_pre1_ff = imag(i(v.xra.vbn)/v(a_gn))*k
let n_cgg_pre1_ff = imag(-i(v.xra.vgn)/v(a_gn))*k
let n_cgd_pre0_ff = imag(i(v.xrb.vdn)/v(b_gn))*k
let n_cgs_pre0_ff = imag(i(v.xrb.vsn)/v(b_gn))*k
let n_cgb_pre0_ff = imag(i(v.xrb.vbn)/v(b_gn))*k
let n_cgg_pre0_ff = imag(-i(v.xrb.vgn)/v(b_gn))*k
let n_cgd_ext_ff = imag(i(v.xrc.vdn)/v(c_gn))*k
let n_cgs_ext_ff = imag(i(v.xrc.vsn)/v(c_gn))*k
let n_cgb_ext_ff = imag(i(v.xrc.vbn)/v(c_gn))*k
let n_cgg_ext_ff = imag(-i(v.xrc.vgn)/v(c_gn))*k
let n_cgd_merged_ff = imag(i(v.xrd.vdn)/v(d_gn))*k
let n_cgs_merged_ff = imag(i(v.xrd.vsn)/v(d_gn))*k
let n_cgb_merged_ff = imag(i(v.xrd.vbn)/v(d_gn))*k
let n_cgg_merged_ff = imag(-i(v.xrd.vgn)/v(d_gn))*k
let n_cgd_merged_pre1_ff = imag(i(v.xre.vdn)/v(e_gn))*k
let n_cgs_merged_pre1_ff = imag(i(v.xre.vsn)/v(e_gn))*k
let n_cgb_merged_pre1_ff = imag(i(v.xre.vbn)/v(e_gn))*k
let n_cgg_merged_pre1_ff = imag(-i(v.xre.vgn)/v(e_gn))*k
let n_cgg_pre0_vs_pre1_pct = 100*(n_cgg_pre0_ff/n_cgg_pre1_ff - 1)
let n_cgg_ext_vs_pre1_pct = 100*(n_cgg_ext_ff/n_cgg_pre1_ff - 1)
let n_cgg_merged_vs_pre1_pct = 100*(n_cgg_merged_ff/n_cgg_pre1_ff - 1)
let n_cgg_merged_pre1_vs_pre1_pct = 100*(n_cgg_merged_pre1_ff/n_cgg_pre1_ff - 1)
echo n_cgd_pre1_ff = $&n_cgd_pre1_ff
echo n_cgs_pre1_ff = $&n_cgs_pre1_ff
echo n_cgb_pre1_ff = $&n_cgb_pre1_ff
echo n_cgg_pre1_ff = $&n_cgg_pre1_ff
echo n_cgd_pre0_ff = $&n_cgd_pre0_ff
echo n_cgs_pre0_ff = $&n_cgs_pre0_ff
echo n_cgb_pre0_ff = $&n_cgb_pre0_ff
echo n_cgg_pre0_ff = $&n_cgg_pre0_ff
echo n_cgd_ext_ff = $&n_cgd_ext_ff
echo n_cgs_ext_ff = $&n_cgs_ext_ff
echo n_cgb_ext_ff = $&n_cgb_ext_ff
echo n_cgg_ext_ff = $&n_cgg_ext_ff
echo n_cgd_merged_ff = $&n_cgd_merged_ff
echo n_cgs_merged_ff = $&n_cgs_merged_ff
echo n_cgb_merged_ff = $&n_cgb_merged_ff
echo n_cgg_merged_ff = $&n_cgg_merged_ff
echo n_cgd_merged_pre1_ff = $&n_cgd_merged_pre1_ff
echo n_cgs_merged_pre1_ff = $&n_cgs_merged_pre1_ff
echo n_cgb_merged_pre1_ff = $&n_cgb_merged_pre1_ff
echo n_cgg_merged_pre1_ff = $&n_cgg_merged_pre1_ff
echo n_cgg_pre0_vs_pre1_pct = $&n_cgg_pre0_vs_pre1_pct
echo n_cgg_ext_vs_pre1_pct = $&n_cgg_ext_vs_pre1_pct
echo n_cgg_merged_vs_pre1_pct = $&n_cgg_merged_vs_pre1_pct
echo n_cgg_merged_pre1_vs_pre1_pct = $&n_cgg_merged_pre1_vs_pre1_pct
* MN's rows of the table, rounded to 0.1 fF (0.1%)
echo | device | netlist | cgd fF | cgs fF | cgb fF | cgg fF | cgg vs pre1 % |
echo |---|---|---|---|---|---|---|
let r_cgd = floor(n_cgd_pre1_ff*10+0.5)/10
let r_cgs = floor(n_cgs_pre1_ff*10+0.5)/10
let r_cgb = floor(n_cgb_pre1_ff*10+0.5)/10
let r_cgg = floor(n_cgg_pre1_ff*10+0.5)/10
let r_pct = 0
echo | MN | pre1 | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(n_cgd_pre0_ff*10+0.5)/10
let r_cgs = floor(n_cgs_pre0_ff*10+0.5)/10
let r_cgb = floor(n_cgb_pre0_ff*10+0.5)/10
let r_cgg = floor(n_cgg_pre0_ff*10+0.5)/10
let r_pct = floor(n_cgg_pre0_vs_pre1_pct*10+0.5)/10
echo | MN | pre0 | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(n_cgd_ext_ff*10+0.5)/10
let r_cgs = floor(n_cgs_ext_ff*10+0.5)/10
let r_cgb = floor(n_cgb_ext_ff*10+0.5)/10
let r_cgg = floor(n_cgg_ext_ff*10+0.5)/10
let r_pct = floor(n_cgg_ext_vs_pre1_pct*10+0.5)/10
echo | MN | ext | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(n_cgd_merged_ff*10+0.5)/10
let r_cgs = floor(n_cgs_merged_ff*10+0.5)/10
let r_cgb = floor(n_cgb_merged_ff*10+0.5)/10
let r_cgg = floor(n_cgg_merged_ff*10+0.5)/10
let r_pct = floor(n_cgg_merged_vs_pre1_pct*10+0.5)/10
echo | MN | merged | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(n_cgd_merged_pre1_ff*10+0.5)/10
let r_cgs = floor(n_cgs_merged_pre1_ff*10+0.5)/10
let r_cgb = floor(n_cgb_merged_pre1_ff*10+0.5)/10
let r_cgg = floor(n_cgg_merged_pre1_ff*10+0.5)/10
let r_pct = floor(n_cgg_merged_pre1_vs_pre1_pct*10+0.5)/10
echo | MN | merged_pre1 | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
* MP's gates driven, MN's at AC ground
alterparam nmos_gate_ac=0
alterparam pmos_gate_ac=1
reset
ac lin 1 100meg 100meg
let k = 1e15/(2*pi*100e6)
let p_cgd_pre1_ff = imag(i(v.xra.vdp)/v(a_gp))*k
let p_cgs_pre1_ff = imag(i(v.xra.vsp)/v(a_gp))*k
let p_cgb_pre1_ff = imag(i(v.xra.vbp)/v(a_gp))*k
let p_cgg_pre1_ff = imag(-i(v.xra.vgp)/v(a_gp))*k
let p_cgd_pre0_ff = imag(i(v.xrb.vdp)/v(b_gp))*k
let p_cgs_pre0_ff = imag(i(v.xrb.vsp)/v(b_gp))*k
let p_cgb_pre0_ff = imag(i(v.xrb.vbp)/v(b_gp))*k
let p_cgg_pre0_ff = imag(-i(v.xrb.vgp)/v(b_gp))*k
let p_cgd_ext_ff = imag(i(v.xrc.vdp)/v(c_gp))*k
let p_cgs_ext_ff = imag(i(v.xrc.vsp)/v(c_gp))*k
let p_cgb_ext_ff = imag(i(v.xrc.vbp)/v(c_gp))*k
let p_cgg_ext_ff = imag(-i(v.xrc.vgp)/v(c_gp))*k
let p_cgd_merged_ff = imag(i(v.xrd.vdp)/v(d_gp))*k
let p_cgs_merged_ff = imag(i(v.xrd.vsp)/v(d_gp))*k
let p_cgb_merged_ff = imag(i(v.xrd.vbp)/v(d_gp))*k
let p_cgg_merged_ff = imag(-i(v.xrd.vgp)/v(d_gp))*k
let p_cgd_merged_pre1_ff = imag(i(v.xre.vdp)/v(e_gp))*k
let p_cgs_merged_pre1_ff = imag(i(v.xre.vsp)/v(e_gp))*k
let p_cgb_merged_pre1_ff = imag(i(v.xre.vbp)/v(e_gp))*k
let p_cgg_merged_pre1_ff = imag(-i(v.xre.vgp)/v(e_gp))*k
let p_cgg_pre0_vs_pre1_pct = 100*(p_cgg_pre0_ff/p_cgg_pre1_ff - 1)
let p_cgg_ext_vs_pre1_pct = 100*(p_cgg_ext_ff/p_cgg_pre1_ff - 1)
let p_cgg_merged_vs_pre1_pct = 100*(p_cgg_merged_ff/p_cgg_pre1_ff - 1)
let p_cgg_merged_pre1_vs_pre1_pct = 100*(p_cgg_merged_pre1_ff/p_cgg_pre1_ff - 1)
echo p_cgd_pre1_ff = $&p_cgd_pre1_ff
echo p_cgs_pre1_ff = $&p_cgs_pre1_ff
echo p_cgb_pre1_ff = $&p_cgb_pre1_ff
echo p_cgg_pre1_ff = $&p_cgg_pre1_ff
echo p_cgd_pre0_ff = $&p_cgd_pre0_ff
echo p_cgs_pre0_ff = $&p_cgs_pre0_ff
echo p_cgb_pre0_ff = $&p_cgb_pre0_ff
echo p_cgg_pre0_ff = $&p_cgg_pre0_ff
echo p_cgd_ext_ff = $&p_cgd_ext_ff
echo p_cgs_ext_ff = $&p_cgs_ext_ff
echo p_cgb_ext_ff = $&p_cgb_ext_ff
echo p_cgg_ext_ff = $&p_cgg_ext_ff
echo p_cgd_merged_ff = $&p_cgd_merged_ff
echo p_cgs_merged_ff = $&p_cgs_merged_ff
echo p_cgb_merged_ff = $&p_cgb_merged_ff
echo p_cgg_merged_ff = $&p_cgg_merged_ff
echo p_cgd_merged_pre1_ff = $&p_cgd_merged_pre1_ff
echo p_cgs_merged_pre1_ff = $&p_cgs_merged_pre1_ff
echo p_cgb_merged_pre1_ff = $&p_cgb_merged_pre1_ff
echo p_cgg_merged_pre1_ff = $&p_cgg_merged_pre1_ff
echo p_cgg_pre0_vs_pre1_pct = $&p_cgg_pre0_vs_pre1_pct
echo p_cgg_ext_vs_pre1_pct = $&p_cgg_ext_vs_pre1_pct
echo p_cgg_merged_vs_pre1_pct = $&p_cgg_merged_vs_pre1_pct
echo p_cgg_merged_pre1_vs_pre1_pct = $&p_cgg_merged_pre1_vs_pre1_pct
* MP's rows of the table, rounded to 0.1 fF (0.1%)
let r_cgd = floor(p_cgd_pre1_ff*10+0.5)/10
let r_cgs = floor(p_cgs_pre1_ff*10+0.5)/10
let r_cgb = floor(p_cgb_pre1_ff*10+0.5)/10
let r_cgg = floor(p_cgg_pre1_ff*10+0.5)/10
let r_pct = 0
echo | MP | pre1 | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(p_cgd_pre0_ff*10+0.5)/10
let r_cgs = floor(p_cgs_pre0_ff*10+0.5)/10
let r_cgb = floor(p_cgb_pre0_ff*10+0.5)/10
let r_cgg = floor(p_cgg_pre0_ff*10+0.5)/10
let r_pct = floor(p_cgg_pre0_vs_pre1_pct*10+0.5)/10
echo | MP | pre0 | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(p_cgd_ext_ff*10+0.5)/10
let r_cgs = floor(p_cgs_ext_ff*10+0.5)/10
let r_cgb = floor(p_cgb_ext_ff*10+0.5)/10
let r_cgg = floor(p_cgg_ext_ff*10+0.5)/10
let r_pct = floor(p_cgg_ext_vs_pre1_pct*10+0.5)/10
echo | MP | ext | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(p_cgd_merged_ff*10+0.5)/10
let r_cgs = floor(p_cgs_merged_ff*10+0.5)/10
let r_cgb = floor(p_cgb_merged_ff*10+0.5)/10
let r_cgg = floor(p_cgg_merged_ff*10+0.5)/10
let r_pct = floor(p_cgg_merged_vs_pre1_pct*10+0.5)/10
echo | MP | merged | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
let r_cgd = floor(p_cgd_merged_pre1_ff*10+0.5)/10
let r_cgs = floor(p_cgs_merged_pre1_ff*10+0.5)/10
let r_cgb = floor(p_cgb_merged_pre1_ff*10+0.5)/10
let r_cgg = floor(p_cgg_merged_pre1_ff*10+0.5)/10
let r_pct = floor(p_cgg_merged_pre1_vs_pre1_pct*10+0.5)/10
echo | MP | merged_pre1 | $&r_cgd | $&r_cgs | $&r_cgb | $&r_cgg | $&r_pct |
.endc
.end
