v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: NMOS pair with source degeneration RS || (RSL + slow bank) || (RF + fast bank) || CHF, rppd loads} -440 -620 0 0 0.4 0.4 {}
T {OUTP-OUTN rises with INP-INN. Two zeros at code 3, tt: ~1.1 MHz (slow branch, boost ~1.9) and ~15 MHz (fast branch, boost ~2.4).
EQ2..EQ0 switch units into both banks alike, so both zeros fall as the code rises (5 to 12 units, x2.4). A unit is 1.12 times the
capacitance that put tt's trim at code 4: tt keeps code 3. CHF lifts the gain near 1 GHz.
Tails: 5 VBG units (the bias cell's gm-tracking line) mirrored into a wide l 2 um NMOS diode (VBT).} -440 -570 0 0 0.25 0.25 {}
C {ipin.sym} 200 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} 1240 -100 0 1 {name=p2 lab=INN}
C {opin.sym} 1240 -160 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1240 -200 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 1240 0 0 1 {name=p5 lab=EQ0}
C {ipin.sym} 1240 30 0 1 {name=p6 lab=EQ1}
C {ipin.sym} 1240 60 0 1 {name=p7 lab=EQ2}
C {ipin.sym} -440 100 0 0 {name=p8 lab=VBN}
C {iopin.sym} -440 -400 0 1 {name=p9 lab=VDD}
C {iopin.sym} -440 200 0 1 {name=p10 lab=VSS}
N -440 -400 1100 -400 {}
T {MBP1, MBP2: PMOS mirror 1:1,
w 48 l 3 (12 fingers): VSG ~0.55 V
at ss_cold leaves MBN ~0.5 V; l 3 so
MBP2's larger VSD moves its copy little} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 1 {name=MBP1 l=3e-6 w=48e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N -320 -330 -320 -400 {}
N -320 -300 -430 -300 {}
C {lab_pin.sym} -430 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -280 -300 -200 -300 {}
N -200 -300 -120 -300 {}
N -200 -300 -200 -240 {}
N -200 -240 -320 -240 {}
N -320 -270 -320 -240 {}
N -320 -240 -320 70 {}
C {lab_wire.sym} -320 -120 3 0 {name=l2 sig_type=std_logic lab=PBT}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MBP2 l=3e-6 w=48e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -330 -80 -400 {}
N -80 -300 10 -300 {}
C {lab_pin.sym} 10 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -80 -270 -80 40 {}
N -80 40 -80 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 100 0 0 {name=MBN l=2e-6 w=2e-6 ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {MBN: 5 VBG units (w 2 l 2),
55 uA at tt: the tails stay a
multiple of the gm-tracking unit} -440 240 0 0 0.2 0.2 {}
N -440 100 -360 100 {}
N -320 100 -230 100 {}
C {lab_pin.sym} -230 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -320 130 -320 160 {}
C {lab_pin.sym} -320 160 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MBD l=2e-6 w=5e-05 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBD: tail diode, 2 fingers of the tails' kind
(w 25 l 2 each), 55 uA at tt: a low VDsat, so the
tails, 10 times it, keep VDS - VDsat >= 0.05 V
at ss_cold and ss_hot} -200 240 0 0 0.2 0.2 {}
N -120 100 -140 100 {}
N -140 100 -140 40 {}
N -140 40 -80 40 {}
N -80 100 10 100 {}
C {lab_pin.sym} 10 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -80 130 -80 160 {}
C {lab_pin.sym} -80 160 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -80 40 200 40 {}
C {lab_wire.sym} 100 40 0 0 {name=l8 sig_type=std_logic lab=VBT}
N 200 40 200 100 {}
N 200 100 240 100 {}
C {sg13g2_pr/rppd.sym} 280 -250 0 0 {name=RL1 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RL1, RL2: loads 500 Ohm (w 2 l 3.6): output CM VDD-0.28 V at tt} 300 -360 0 0 0.2 0.2 {}
N 280 -280 280 -400 {}
N 280 -220 280 -200 {}
N 280 -200 280 -130 {}
N 280 -200 220 -200 {}
C {lab_pin.sym} 220 -200 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M1 l=0.5e-6 w=400e-6 ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1, M2: pair, w 400 l 0.5 (40 fingers): moderate inversion at 0.56 mA (tt),
gm + gmb 12.2 mS; the bias cell's MG1 finger and density, so its gm tracks
1/R of the rppd; l 0.5 keeps off the halo's raised threshold} 420 -200 0 0 0.2 0.2 {}
N 200 -100 240 -100 {}
N 280 -100 390 -100 {}
C {lab_pin.sym} 390 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 280 -70 280 0 {}
N 280 0 280 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MT1 l=2e-6 w=500e-6 ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT1, MT2: tails, 0.56 mA at tt, 10 x MBD (w 500 l 2,
20 fingers): VDS - VDsat 0.053 V at ss_hot, 0.061 V at
ss_cold; l 2 for ro (~3.8 kOhm)} 1160 120 0 0 0.2 0.2 {}
N 280 100 390 100 {}
C {lab_pin.sym} 390 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 280 130 280 190 {}
C {lab_pin.sym} 280 190 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 280 0 460 0 {}
N 460 0 560 0 {}
C {lab_wire.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=SA}
N 560 -120 560 0 {}
N 560 0 560 40 {}
N 560 -120 670 -120 {}
N 560 40 670 40 {}
C {sg13g2_pr/cap_cmim.sym} 700 -120 3 0 {name=CHF model=cap_cmim w=23.5e-6 l=23.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 40 3 0 {name=RS w=1e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 730 -120 860 -120 {}
N 730 40 860 40 {}
N 860 -120 860 0 {}
N 860 0 860 40 {}
N 860 0 1020 0 {}
C {lab_wire.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=SB}
T {RS 5.4 kOhm (w 1 l 21): with the two tails
across it (2 ro ~7.5 kOhm) sets the DC
conductance, 0.32 mS; boost ~3.6 at the output.
CHF 0.83 pF (23.5 um) across the sources:
its zero 1/(2 pi (RS || RSL || RF) CHF) lifts
the gain where the output pole and the TIA
roll off, which sets the fast bandwidth} 1280 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 1 {name=M2 l=0.5e-6 w=400e-6 ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 -100 1240 -100 {}
N 1020 -100 910 -100 {}
C {lab_pin.sym} 910 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 1 {name=MT2 l=2e-6 w=500e-6 ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 100 1100 100 {}
C {lab_pin.sym} 1100 100 0 1 {name=l16 sig_type=std_logic lab=VBT}
N 1020 100 910 100 {}
C {lab_pin.sym} 910 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 1020 130 1020 190 {}
C {lab_pin.sym} 1020 190 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 -250 0 0 {name=RL2 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1020 -280 1020 -400 {}
N 1020 -220 1020 -160 {}
N 1020 -160 1020 -130 {}
N 1020 -160 1240 -160 {}
N 1240 -200 1200 -200 {}
C {lab_pin.sym} 1200 -200 0 0 {name=l19 sig_type=std_logic lab=OUTN}
N 560 40 560 100 {}
C {sg13g2_pr/rppd.sym} 560 130 0 0 {name=RSL w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSL: slow branch, 3.6 kOhm (w 1 l 14): with the slow bank the
first zero, 1.1 MHz at code 3 (tt; pole 2.2 MHz), where the
photodiode's diffusion current arrives over hundreds of ns} 40 420 0 0 0.2 0.2 {}
N 560 160 560 200 {}
C {lab_wire.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=X}
T {CL0a-CL3d: slow bank, 12 units of 2.57 pF (41.4 um): 5 base, and 1, 2, 4 switched by EQ0, EQ1, EQ2} 900 480 0 0 0.2 0.2 {}
T {MLSk: the EQk switch of the slow bank, w 10, 20, 40:
source near 0.3 V so VGS ~0.8 V, Ron ~60 Ohm per unit,
under 2% of the branch's 3.6 kOhm} 3160 330 0 0 0.2 0.2 {}
N 560 200 900 200 {}
N 900 200 1120 200 {}
N 1120 200 1340 200 {}
N 1340 200 1560 200 {}
N 1560 200 1780 200 {}
N 1780 200 2000 200 {}
N 2000 200 2220 200 {}
N 2220 200 2440 200 {}
N 2440 200 2660 200 {}
N 2660 200 2880 200 {}
N 2880 200 3100 200 {}
N 3100 200 3320 200 {}
C {sg13g2_pr/cap_cmim.sym} 900 230 0 0 {name=CL0a model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 230 0 0 {name=CL0b model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 230 0 0 {name=CL0c model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 230 0 0 {name=CL0d model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1780 230 0 0 {name=CL0e model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 230 0 0 {name=CL1a model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2220 230 0 0 {name=CL2a model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 230 0 0 {name=CL2b model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2660 230 0 0 {name=CL3a model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 230 0 0 {name=CL3b model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 230 0 0 {name=CL3c model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3320 230 0 0 {name=CL3d model=cap_cmim w=41.4e-6 l=41.4e-6 m=1 spiceprefix=X}
N 900 260 900 460 {}
N 1120 260 1120 460 {}
N 1340 260 1340 460 {}
N 1560 260 1560 460 {}
N 1780 260 1780 460 {}
N 2000 260 2000 290 {}
N 2000 290 2000 320 {}
N 2000 290 1940 290 {}
C {lab_pin.sym} 1940 290 0 0 {name=l21 sig_type=std_logic lab=B0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 350 0 0 {name=MLS0 l=0.13e-6 w=10e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 350 1950 350 {}
N 1950 350 1950 410 {}
C {lab_pin.sym} 1950 410 0 0 {name=l22 sig_type=std_logic lab=EQ0}
N 2000 350 2100 350 {}
C {lab_pin.sym} 2100 350 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 2000 380 2000 460 {}
N 2220 260 2220 290 {}
N 2440 260 2440 290 {}
N 2220 290 2330 290 {}
N 2330 290 2440 290 {}
C {lab_wire.sym} 2280 290 0 0 {name=l24 sig_type=std_logic lab=B1}
N 2330 290 2330 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 350 0 0 {name=MLS1 l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2290 350 2280 350 {}
N 2280 350 2280 410 {}
C {lab_pin.sym} 2280 410 0 0 {name=l25 sig_type=std_logic lab=EQ1}
N 2330 350 2430 350 {}
C {lab_pin.sym} 2430 350 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 2330 380 2330 460 {}
N 2660 260 2660 290 {}
N 2880 260 2880 290 {}
N 3100 260 3100 290 {}
N 3320 260 3320 290 {}
N 2660 290 2880 290 {}
N 2880 290 2990 290 {}
N 2990 290 3100 290 {}
N 3100 290 3320 290 {}
C {lab_wire.sym} 2770 290 0 0 {name=l27 sig_type=std_logic lab=B2}
N 2990 290 2990 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2970 350 0 0 {name=MLS2 l=0.13e-6 w=40e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2950 350 2940 350 {}
N 2940 350 2940 410 {}
C {lab_pin.sym} 2940 410 0 0 {name=l28 sig_type=std_logic lab=EQ2}
N 2990 350 3090 350 {}
C {lab_pin.sym} 3090 350 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 2990 380 2990 460 {}
N 860 460 900 460 {}
N 900 460 1120 460 {}
N 1120 460 1340 460 {}
N 1340 460 1560 460 {}
N 1560 460 1780 460 {}
N 1780 460 2000 460 {}
N 2000 460 2330 460 {}
N 2330 460 2990 460 {}
C {lab_pin.sym} 860 460 0 0 {name=l30 sig_type=std_logic lab=SB}
N 460 0 460 540 {}
C {sg13g2_pr/rppd.sym} 460 570 0 0 {name=RF w=2e-6 l=8.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RF: fast branch, 1.1 kOhm (w 2 l 8.4): with the fast bank the second
zero, ~15 MHz at code 3 (tt; pole ~36 MHz), for the part of the
diffusion current that arrives within 3-30 ns} -100 560 0 0 0.2 0.2 {}
N 460 600 460 640 {}
C {lab_wire.sym} 620 640 0 0 {name=l31 sig_type=std_logic lab=Y}
T {CF0a-CF3d: fast bank, 12 units of 0.50 pF (18.3 um): 5 base, and 1, 2, 4 switched by EQ0, EQ1, EQ2} 900 920 0 0 0.2 0.2 {}
T {MFSk: the EQk switch of the fast bank, w 5, 10, 20:
Ron ~120 Ohm per unit, under 11% of the branch's
1.1 kOhm} 3160 770 0 0 0.2 0.2 {}
N 460 640 900 640 {}
N 900 640 1120 640 {}
N 1120 640 1340 640 {}
N 1340 640 1560 640 {}
N 1560 640 1780 640 {}
N 1780 640 2000 640 {}
N 2000 640 2220 640 {}
N 2220 640 2440 640 {}
N 2440 640 2660 640 {}
N 2660 640 2880 640 {}
N 2880 640 3100 640 {}
N 3100 640 3320 640 {}
C {sg13g2_pr/cap_cmim.sym} 900 670 0 0 {name=CF0a model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 670 0 0 {name=CF0b model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 670 0 0 {name=CF0c model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 670 0 0 {name=CF0d model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1780 670 0 0 {name=CF0e model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 670 0 0 {name=CF1a model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2220 670 0 0 {name=CF2a model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 670 0 0 {name=CF2b model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2660 670 0 0 {name=CF3a model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 670 0 0 {name=CF3b model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 670 0 0 {name=CF3c model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3320 670 0 0 {name=CF3d model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
N 900 700 900 900 {}
N 1120 700 1120 900 {}
N 1340 700 1340 900 {}
N 1560 700 1560 900 {}
N 1780 700 1780 900 {}
N 2000 700 2000 730 {}
N 2000 730 2000 760 {}
N 2000 730 1940 730 {}
C {lab_pin.sym} 1940 730 0 0 {name=l32 sig_type=std_logic lab=F0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 790 0 0 {name=MFS0 l=0.13e-6 w=5e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 790 1950 790 {}
N 1950 790 1950 850 {}
C {lab_pin.sym} 1950 850 0 0 {name=l33 sig_type=std_logic lab=EQ0}
N 2000 790 2100 790 {}
C {lab_pin.sym} 2100 790 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 2000 820 2000 900 {}
N 2220 700 2220 730 {}
N 2440 700 2440 730 {}
N 2220 730 2330 730 {}
N 2330 730 2440 730 {}
C {lab_wire.sym} 2280 730 0 0 {name=l35 sig_type=std_logic lab=F1}
N 2330 730 2330 760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 790 0 0 {name=MFS1 l=0.13e-6 w=10e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2290 790 2280 790 {}
N 2280 790 2280 850 {}
C {lab_pin.sym} 2280 850 0 0 {name=l36 sig_type=std_logic lab=EQ1}
N 2330 790 2430 790 {}
C {lab_pin.sym} 2430 790 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 2330 820 2330 900 {}
N 2660 700 2660 730 {}
N 2880 700 2880 730 {}
N 3100 700 3100 730 {}
N 3320 700 3320 730 {}
N 2660 730 2880 730 {}
N 2880 730 2990 730 {}
N 2990 730 3100 730 {}
N 3100 730 3320 730 {}
C {lab_wire.sym} 2770 730 0 0 {name=l38 sig_type=std_logic lab=F2}
N 2990 730 2990 760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2970 790 0 0 {name=MFS2 l=0.13e-6 w=20e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2950 790 2940 790 {}
N 2940 790 2940 850 {}
C {lab_pin.sym} 2940 850 0 0 {name=l39 sig_type=std_logic lab=EQ2}
N 2990 790 3090 790 {}
C {lab_pin.sym} 3090 790 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 2990 820 2990 900 {}
N 860 900 900 900 {}
N 900 900 1120 900 {}
N 1120 900 1340 900 {}
N 1340 900 1560 900 {}
N 1560 900 1780 900 {}
N 1780 900 2000 900 {}
N 2000 900 2330 900 {}
N 2330 900 2990 900 {}
C {lab_pin.sym} 860 900 0 0 {name=l41 sig_type=std_logic lab=SB}
