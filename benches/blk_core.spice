blk_core: the block bench of the core and post-amp, read from their devices' operating point
* core with PD on a 300 fF photodiode stand-in and an AC current source (out of PD: light
* pulls PD down); FB joined to PD, RFB to RIN; VEP/VEN load the post-amp, whose outputs
* carry 100 fF each; VBG (the CTLE's and post-amp's tails) from the bias cell fed by 100 uA
* through 1 MOhm || 100 fF; gms = gm + gmb of each pair device (source-driven); HG, HGB
* and EQ2..EQ0 through kit buffers from bench sources through 100 Ohm.
vdd vdd 0 {vdd}
vib vib 0 {vdd}
ib vib ibias 100u
rbb ibias 0 1meg
cbb ibias 0 100f
xbias ibias vbn vbd vbg vdd 0 bias
* photodiode stand-in and the light
cpd pd 0 300f
iin pd 0 dc 0 ac 1
xdut pd pd rin rin vep ven hg hgb eq0 eq1 eq2 vbg vdd 0 core
xpa vep ven outp outn vbg vdd 0 postamp
cop outp 0 100f
con outn 0 100f
* digital controls: source -> 100 Ohm -> kit buffer
vhg shg 0 0
rhg shg ahg 100
xbhg hg ahg vdd 0 sg13g2_buf_1
vhgb shgb 0 {vdd}
rhgb shgb ahgb 100
xbhgb hgb ahgb vdd 0 sg13g2_buf_1
veq0 seq0 0 0
req0 seq0 aeq0 100
xbeq0 eq0 aeq0 vdd 0 sg13g2_buf_1
veq1 seq1 0 0
req1 seq1 aeq1 100
xbeq1 eq1 aeq1 vdd 0 sg13g2_buf_1
veq2 seq2 0 {vdd}
req2 seq2 aeq2 100
xbeq2 eq2 aeq2 vdd 0 sg13g2_buf_1
.control
let vd = @vdd[dc]
* ---- fast range, code 4: operating point ----
op
let tia_main_ua = abs(@n.xdut.xmain.xmp.nsg13_lv_pmos[ids])*1e6
let tia_rep_ua = abs(@n.xdut.xrep.xmp.nsg13_lv_pmos[ids])*1e6
let vds_t = @n.xdut.xctle.xmt1.nsg13_lv_nmos[vds]
let vdss_t = @n.xdut.xctle.xmt1.nsg13_lv_nmos[vdss]
let ctle_tail_margin_v = vds_t - vdss_t
let ctle_tail_vds_v = vds_t
let ctle_tail_ua = @n.xdut.xctle.xmt1.nsg13_lv_nmos[ids]*1e6
let ctle_tail_ro_ohm = 1/@n.xdut.xctle.xmt1.nsg13_lv_nmos[gds]
let ctle_gms_ms = (@n.xdut.xctle.xm1.nsg13_lv_nmos[gm] + @n.xdut.xctle.xm1.nsg13_lv_nmos[gmb])*1e3
let ctle_pair_ua = @n.xdut.xctle.xm1.nsg13_lv_nmos[ids]*1e6
let pa_gms_ms = (@n.xpa.xm1.nsg13_lv_nmos[gm] + @n.xpa.xm1.nsg13_lv_nmos[gmb])*1e3
let pa_pair_ua = @n.xpa.xm1.nsg13_lv_nmos[ids]*1e6
let pa_triode_ua = abs(@n.xpa.xmpl1.nsg13_lv_pmos[ids])*1e6
let pa_triode_ron_ohm = 1/@n.xpa.xmpl1.nsg13_lv_pmos[gds]
let pa_tail_margin_v = @n.xpa.xmt1.nsg13_lv_nmos[vds] - @n.xpa.xmt1.nsg13_lv_nmos[vdss]
let ron_fast_ohm = 1/(@n.xdut.xmain.xmsn.nsg13_lv_nmos[gds] + @n.xdut.xmain.xmsp.nsg13_lv_pmos[gds])
let gmi = @n.xdut.xmain.xmn.nsg13_lv_nmos[gm] + @n.xdut.xmain.xmp.nsg13_lv_pmos[gm]
let gdsi = @n.xdut.xmain.xmn.nsg13_lv_nmos[gds] + @n.xdut.xmain.xmp.nsg13_lv_pmos[gds]
let tia_loop_gain_lf = gmi/gdsi
let vm_v = v(pd)
let ctle_cm_v = v(vep)
let pa_cm_v = v(outp)
let idd_ma = -i(vdd)*1e3
echo tia_main_ua = $&tia_main_ua
echo tia_rep_ua = $&tia_rep_ua
echo ctle_tail_margin_v = $&ctle_tail_margin_v
echo ctle_tail_vds_v = $&ctle_tail_vds_v
echo ctle_tail_ua = $&ctle_tail_ua
echo ctle_tail_ro_ohm = $&ctle_tail_ro_ohm
echo pa_tail_margin_v = $&pa_tail_margin_v
echo ctle_gms_ms = $&ctle_gms_ms
echo ctle_pair_ua = $&ctle_pair_ua
echo pa_gms_ms = $&pa_gms_ms
echo pa_pair_ua = $&pa_pair_ua
echo pa_triode_ua = $&pa_triode_ua
echo pa_triode_ron_ohm = $&pa_triode_ron_ohm
echo ron_fast_ohm = $&ron_fast_ohm
echo tia_loop_gain_lf = $&tia_loop_gain_lf
echo tia_vm_v = $&vm_v
echo ctle_cm_v = $&ctle_cm_v
echo pa_cm_v = $&pa_cm_v
echo idd_block_ma = $&idd_ma
* ---- fast range, code 4: gains ----
ac dec 20 1k 20g
let zt = mag(v(xdut.vt) - v(xdut.vr))
let vc = mag(v(vep) - v(ven))
let vo = mag(v(outp) - v(outn))
let gc = vc/zt
let gp = vo/vc
meas ac raw_zt_f find zt at=100meg
meas ac raw_gc_dc find gc at=10k
meas ac raw_gc_hf find gc at=100meg
meas ac raw_gp find gp at=100meg
meas ac raw_zo_f find vo at=100meg
let tia_zt_fast_ohm = raw_zt_f
let ctle_gain_dc = raw_gc_dc
let ctle_gain_hf = raw_gc_hf
let ctle_boost = raw_gc_hf/raw_gc_dc
let pa_gain = raw_gp
let zt_fast_dbohm = db(raw_zo_f)
let gz = raw_gc_dc*sqrt(2)
meas ac raw_fz4 when gc=gz rise=1
let ctle_fz_code4_mhz = raw_fz4/1e6
echo tia_zt_fast_ohm = $&tia_zt_fast_ohm
echo ctle_gain_dc = $&ctle_gain_dc
echo ctle_gain_hf = $&ctle_gain_hf
echo ctle_boost = $&ctle_boost
echo pa_gain = $&pa_gain
echo zt_fast_dbohm = $&zt_fast_dbohm
echo ctle_fz_code4_mhz = $&ctle_fz_code4_mhz
* ---- code 0 and code 7 (fast range): the zero's trim range ----
alter veq2 dc=0
ac dec 20 1k 1g
let zt = mag(v(xdut.vt) - v(xdut.vr))
let gc = mag(v(vep) - v(ven))/zt
meas ac raw_gc0 find gc at=10k
let gz = raw_gc0*sqrt(2)
meas ac raw_fz0 when gc=gz rise=1
let ctle_fz_code0_mhz = raw_fz0/1e6
echo ctle_fz_code0_mhz = $&ctle_fz_code0_mhz
alter veq0 dc=$&vd
alter veq1 dc=$&vd
alter veq2 dc=$&vd
ac dec 20 1k 1g
let zt = mag(v(xdut.vt) - v(xdut.vr))
let gc = mag(v(vep) - v(ven))/zt
meas ac raw_gc7 find gc at=10k
let gz = raw_gc7*sqrt(2)
meas ac raw_fz7 when gc=gz rise=1
let ctle_fz_code7_mhz = raw_fz7/1e6
echo ctle_fz_code7_mhz = $&ctle_fz_code7_mhz
* ---- high-gain range, code 4 ----
alter veq0 dc=0
alter veq1 dc=0
alter vhg dc=$&vd
alter vhgb dc=0
ac dec 20 1k 20g
let zt = mag(v(xdut.vt) - v(xdut.vr))
let vo = mag(v(outp) - v(outn))
meas ac raw_zt_h find zt at=100meg
meas ac raw_zo_h find vo at=100meg
let tia_zt_high_ohm = raw_zt_h
let zt_high_dbohm = db(raw_zo_h)
echo tia_zt_high_ohm = $&tia_zt_high_ohm
echo zt_high_dbohm = $&zt_high_dbohm
.endc
.end
