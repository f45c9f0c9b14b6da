v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia: inverter TIA with a switched rppd feedback network (one cell for the main and the replica TIA)} -160 -640 0 0 0.4 0.4 {}
T {HG=1: RH alone (4.23 kOhm), MSP's well WSP on VDD. HG=0, HGB=1: RH || (RF + Ron) (0.76 kOhm), WSP on OUT.
FB is the return end of the feedback network; the level above joins it to IN.} -160 -590 0 0 0.25 0.25 {}
T {MSP's well follows the range: on OUT while the switch is on (no body effect),
on VDD while it is off, so that its SW-side junction is then a capacitance to
AC ground, not one from SW to OUT that RF would lay across RH.
MWO and MWV only hold the well (DC).} 760 -140 0 0 0.2 0.2 {}
C {iopin.sym} -100 -220 0 1 {name=p1 lab=IN}
C {iopin.sym} -100 100 0 1 {name=p2 lab=FB}
C {opin.sym} 1280 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} -100 260 0 0 {name=p4 lab=HG}
C {ipin.sym} -100 300 0 0 {name=p5 lab=HGB}
C {iopin.sym} -100 -440 0 1 {name=p6 lab=VDD}
C {iopin.sym} -100 360 0 1 {name=p7 lab=VSS}
N -100 -440 580 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP l=0.13u w=240e-6 ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP: inverter PMOS, twice MN:
switching point ~0.6 V at tt} 180 -330 0 0 0.2 0.2 {}
N 120 -310 120 -440 {}
N 120 -280 230 -280 {}
C {lab_pin.sym} 230 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 -250 120 -220 {}
N 120 -220 120 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MN l=0.13u w=120e-6 ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN: inverter NMOS, 120 um in 20 fingers: gm for
the fast bandwidth at ss_cold; 3.2 mA with MP at tt} 180 -130 0 0 0.2 0.2 {}
N 120 -160 230 -160 {}
C {lab_pin.sym} 230 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 120 -130 120 -100 {}
C {lab_pin.sym} 120 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 80 -280 40 -280 {}
N 40 -280 40 -220 {}
N 40 -220 40 -160 {}
N 40 -160 80 -160 {}
N -100 -220 40 -220 {}
N 120 -220 580 -220 {}
N 580 -220 1180 -220 {}
N 1180 -220 1280 -220 {}
N 1180 -220 1180 40 {}
N 1180 40 1180 260 {}
N -100 100 200 100 {}
N 200 40 200 100 {}
N 200 100 200 140 {}
C {sg13g2_pr/rppd.sym} 300 40 3 0 {name=RH w=1e-6 l=16.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RH: high-gain feedback, 4.23 kOhm (w 1 l 16.2):
its length centres zt_high (74 dBohm) on the extracted core} 360 -30 0 0 0.2 0.2 {}
N 200 40 270 40 {}
N 330 40 1180 40 {}
C {sg13g2_pr/rppd.sym} 540 140 3 0 {name=RF w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RF: fast leg, 0.92 kOhm (w 1 l 3.3):
RH || (RF + Ron) 0.76 kOhm} 40 200 0 0 0.2 0.2 {}
N 200 140 510 140 {}
N 570 140 680 140 {}
N 680 140 980 140 {}
C {lab_wire.sym} 830 140 0 0 {name=l4 sig_type=std_logic lab=SW}
N 680 140 680 170 {}
N 980 140 980 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 0 {name=MSN l=0.13u w=200e-6 ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSN, MSP: range switch at the OUT end of the fast leg
(its off-side capacitance on OUT, not on IN); MSP twice MSN;
Ron ~13 Ohm at tt, ~75 Ohm at ss_cold (7% of the leg)} 640 300 0 0 0.2 0.2 {}
N 640 200 620 200 {}
C {lab_pin.sym} 620 200 0 0 {name=l5 sig_type=std_logic lab=HGB}
N 680 200 770 200 {}
C {lab_pin.sym} 770 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 2 1 {name=MSP l=0.13u w=400e-6 ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 200 900 200 {}
C {lab_pin.sym} 900 200 0 0 {name=l7 sig_type=std_logic lab=HG}
N 980 200 1070 200 {}
C {lab_pin.sym} 1070 200 0 1 {name=l8 sig_type=std_logic lab=WSP}
N 680 230 680 260 {}
N 980 230 980 260 {}
N 680 260 980 260 {}
N 980 260 1180 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=MWV l=0.13u w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MWV: well to VDD in high gain (HGB low), w 1,
in its own well on VDD: VSG = VDD, the least device} 240 -420 0 0 0.2 0.2 {}
N 580 -390 580 -440 {}
N 580 -360 690 -360 {}
C {lab_pin.sym} 690 -360 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 540 -360 520 -360 {}
C {lab_pin.sym} 520 -360 0 0 {name=l10 sig_type=std_logic lab=HGB}
N 580 -330 580 -300 {}
N 580 -300 580 -280 {}
N 580 -300 690 -300 {}
N 690 -300 690 -250 {}
N 690 -250 580 -250 {}
N 690 -300 720 -300 {}
C {lab_pin.sym} 720 -300 0 1 {name=l11 sig_type=std_logic lab=WSP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -250 2 1 {name=MWO l=0.13u w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MWO: well to OUT in the fast range (HG low), w 2:
WSP within 40 mV of OUT 10 ns after the change} 300 -200 0 0 0.2 0.2 {}
N 540 -250 520 -250 {}
C {lab_pin.sym} 520 -250 0 0 {name=l12 sig_type=std_logic lab=HG}
