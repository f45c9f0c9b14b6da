v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac: 6-bit binary-weighted NMOS current DAC with a half-unit cell and a range preset, steered onto the post-amp's loads} -500 -900 0 0 0.4 0.4 {}
T {Bit k: 2^k unit sinks (each its own instance) into node Nk, and a steering pair: Dk=1 sends the bit to OUTN, Dk=0 (DBk=1) to OUTP.
The half cell (two unit sinks in series) is steered by DH the same way. Code c with half bit h sinks c + h/2 units from OUTN and
63 - c + (1-h)/2 from OUTP: V(OUTP)-V(OUTN) moves by (2c + h - 63.5) Iu RL; LSB 2 Iu RL = 0.76 mV at Iu 0.95 uA and RL 400 Ohm.
Range preset: 32 unit sinks that sink from OUTP in high gain (HG=1), where the 10 uA of mean light leaves about +11 mV at the
output, and are dumped into VDD in the fast range.} -500 -850 0 0 0.25 0.25 {}
C {ipin.sym} -500 -380 0 0 {name=p1 lab=D0}
C {ipin.sym} -500 -350 0 0 {name=p2 lab=D1}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=D2}
C {ipin.sym} -500 -290 0 0 {name=p4 lab=D3}
C {ipin.sym} -500 -260 0 0 {name=p5 lab=D4}
C {ipin.sym} -500 -230 0 0 {name=p6 lab=D5}
C {ipin.sym} -500 -200 0 0 {name=p7 lab=DH}
C {ipin.sym} -500 -170 0 0 {name=p8 lab=DB0}
C {ipin.sym} -500 -140 0 0 {name=p9 lab=DB1}
C {ipin.sym} -500 -110 0 0 {name=p10 lab=DB2}
C {ipin.sym} -500 -80 0 0 {name=p11 lab=DB3}
C {ipin.sym} -500 -50 0 0 {name=p12 lab=DB4}
C {ipin.sym} -500 -20 0 0 {name=p13 lab=DB5}
C {ipin.sym} -500 10 0 0 {name=p14 lab=DBH}
C {ipin.sym} -500 40 0 0 {name=p15 lab=HG}
C {ipin.sym} -500 70 0 0 {name=p16 lab=HGB}
C {iopin.sym} -500 100 0 1 {name=p17 lab=OUTP}
C {iopin.sym} -500 130 0 1 {name=p18 lab=OUTN}
C {ipin.sym} -500 160 0 0 {name=p19 lab=VBD}
C {iopin.sym} -500 190 0 1 {name=p20 lab=VDD}
C {iopin.sym} -500 220 0 1 {name=p21 lab=VSS}
T {COP, CON: 6 fF, the OUTP and OUTN wires across the eight steering drains to the post-amp loads; CVB: 15 fF, the VBD wire
under the 97 sink gates; CD0-CDB5, CDH, CDBH, CHG, CHGB: 1 fF, the wire of each steering gate} -200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -500 0 0 {name=COP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -200 -530 0 0 {name=lc1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -200 -470 0 0 {name=lv1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -60 -500 0 0 {name=CON model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -60 -530 0 0 {name=lc2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -60 -470 0 0 {name=lv2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -500 0 0 {name=CVB model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 80 -530 0 0 {name=lc3 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 80 -470 0 0 {name=lv3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 -500 0 0 {name=CD0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=lc4 sig_type=std_logic lab=D0}
C {lab_pin.sym} 220 -470 0 0 {name=lv4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 -500 0 0 {name=CDB0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 -530 0 0 {name=lc5 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 360 -470 0 0 {name=lv5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -500 0 0 {name=CD1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 -530 0 0 {name=lc6 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 -470 0 0 {name=lv6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 -500 0 0 {name=CDB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 -530 0 0 {name=lc7 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 640 -470 0 0 {name=lv7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -500 0 0 {name=CD2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=lc8 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 -470 0 0 {name=lv8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 -500 0 0 {name=CDB2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=lc9 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 920 -470 0 0 {name=lv9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 -500 0 0 {name=CD3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1060 -530 0 0 {name=lc10 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1060 -470 0 0 {name=lv10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -500 0 0 {name=CDB3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=lc11 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1200 -470 0 0 {name=lv11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 -500 0 0 {name=CD4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 0 {name=lc12 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1340 -470 0 0 {name=lv12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 -500 0 0 {name=CDB4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1480 -530 0 0 {name=lc13 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 1480 -470 0 0 {name=lv13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -500 0 0 {name=CD5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=lc14 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1620 -470 0 0 {name=lv14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 -500 0 0 {name=CDB5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 -530 0 0 {name=lc15 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 1760 -470 0 0 {name=lv15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -500 0 0 {name=CDH model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 0 {name=lc16 sig_type=std_logic lab=DH}
C {lab_pin.sym} 1900 -470 0 0 {name=lv16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 -500 0 0 {name=CDBH model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2040 -530 0 0 {name=lc17 sig_type=std_logic lab=DBH}
C {lab_pin.sym} 2040 -470 0 0 {name=lv17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2180 -500 0 0 {name=CHG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2180 -530 0 0 {name=lc18 sig_type=std_logic lab=HG}
C {lab_pin.sym} 2180 -470 0 0 {name=lv18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2320 -500 0 0 {name=CHGB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 0 {name=lc19 sig_type=std_logic lab=HGB}
C {lab_pin.sym} 2320 -470 0 0 {name=lv19 sig_type=std_logic lab=VSS}
T {MSPk, MSNk: steering pair, w 0.25 um per unit (0.25 um in bit 0 to 8 um in bit 5): the same current
density in every bit, so every Nk sits at the same voltage (equal unit VDS: no carry error from DIBL);
saturated, the pair cascodes the sinks. CNk: 2 fF, the wire from the bit's sinks to its pair} -200 -200 0 0 0.2 0.2 {}
T {MUk_j: unit sink, w 1 l 4 um (the bias cell's VBD device), 0.95 uA;
l 4 for matching (sigma ~2%) and output resistance} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MSP0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 0 60 0 {}
C {lab_pin.sym} 60 0 0 0 {name=lg0 sig_type=std_logic lab=DB0}
N 120 -30 120 -50 {}
C {lab_pin.sym} 120 -50 0 0 {name=lo0 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 1 {name=MSN0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 0 400 0 {}
C {lab_pin.sym} 400 0 0 1 {name=lh0 sig_type=std_logic lab=D0}
N 340 -30 340 -50 {}
C {lab_pin.sym} 340 -50 0 1 {name=ln0 sig_type=std_logic lab=OUTN}
N 120 0 230 0 {}
N 230 0 340 0 {}
C {lab_wire.sym} 230 0 0 0 {name=lb0 sig_type=std_logic lab=VSS}
N 120 30 120 60 {}
N 340 30 340 60 {}
N 120 60 480 60 {}
C {lab_wire.sym} 230 60 0 0 {name=lk0 sig_type=std_logic lab=N0}
C {sg13g2_pr/cap_cpara.sym} 480 90 0 0 {name=CN0 model=cparasitic C=2f spiceprefix=X}
N 480 120 480 140 {}
C {lab_pin.sym} 480 140 0 0 {name=lc0 sig_type=std_logic lab=VSS}
N 480 60 640 60 {}
N 600 210 660 210 {}
C {lab_pin.sym} 660 210 0 1 {name=lv0 sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=MU0_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 90 640 60 {}
N 600 120 600 210 {}
N 640 120 640 170 {}
C {lab_pin.sym} 640 170 0 1 {name=lu0_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 320 60 320 {}
C {lab_pin.sym} 60 320 0 0 {name=lg1 sig_type=std_logic lab=DB1}
N 120 290 120 270 {}
C {lab_pin.sym} 120 270 0 0 {name=lo1 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 1 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 320 400 320 {}
C {lab_pin.sym} 400 320 0 1 {name=lh1 sig_type=std_logic lab=D1}
N 340 290 340 270 {}
C {lab_pin.sym} 340 270 0 1 {name=ln1 sig_type=std_logic lab=OUTN}
N 120 320 230 320 {}
N 230 320 340 320 {}
C {lab_wire.sym} 230 320 0 0 {name=lb1 sig_type=std_logic lab=VSS}
N 120 350 120 380 {}
N 340 350 340 380 {}
N 120 380 480 380 {}
C {lab_wire.sym} 230 380 0 0 {name=lk1 sig_type=std_logic lab=N1}
C {sg13g2_pr/cap_cpara.sym} 480 410 0 0 {name=CN1 model=cparasitic C=2f spiceprefix=X}
N 480 440 480 460 {}
C {lab_pin.sym} 480 460 0 0 {name=lc1b sig_type=std_logic lab=VSS}
N 480 380 780 380 {}
N 600 530 800 530 {}
C {lab_pin.sym} 800 530 0 1 {name=lv1b sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 0 {name=MU1_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 410 640 380 {}
N 600 440 600 530 {}
N 640 440 640 490 {}
C {lab_pin.sym} 640 490 0 1 {name=lu1_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=MU1_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 410 780 380 {}
N 740 440 740 530 {}
N 780 440 780 490 {}
C {lab_pin.sym} 780 490 0 1 {name=lu1_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 640 60 640 {}
C {lab_pin.sym} 60 640 0 0 {name=lg2 sig_type=std_logic lab=DB2}
N 120 610 120 590 {}
C {lab_pin.sym} 120 590 0 0 {name=lo2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 1 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 640 400 640 {}
C {lab_pin.sym} 400 640 0 1 {name=lh2 sig_type=std_logic lab=D2}
N 340 610 340 590 {}
C {lab_pin.sym} 340 590 0 1 {name=ln2 sig_type=std_logic lab=OUTN}
N 120 640 230 640 {}
N 230 640 340 640 {}
C {lab_wire.sym} 230 640 0 0 {name=lb2 sig_type=std_logic lab=VSS}
N 120 670 120 700 {}
N 340 670 340 700 {}
N 120 700 480 700 {}
C {lab_wire.sym} 230 700 0 0 {name=lk2 sig_type=std_logic lab=N2}
C {sg13g2_pr/cap_cpara.sym} 480 730 0 0 {name=CN2 model=cparasitic C=2f spiceprefix=X}
N 480 760 480 780 {}
C {lab_pin.sym} 480 780 0 0 {name=lc2b sig_type=std_logic lab=VSS}
N 480 700 1060 700 {}
N 600 850 1080 850 {}
C {lab_pin.sym} 1080 850 0 1 {name=lv2b sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=MU2_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 730 640 700 {}
N 600 760 600 850 {}
N 640 760 640 810 {}
C {lab_pin.sym} 640 810 0 1 {name=lu2_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 760 0 0 {name=MU2_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 730 780 700 {}
N 740 760 740 850 {}
N 780 760 780 810 {}
C {lab_pin.sym} 780 810 0 1 {name=lu2_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=MU2_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 730 920 700 {}
N 880 760 880 850 {}
N 920 760 920 810 {}
C {lab_pin.sym} 920 810 0 1 {name=lu2_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 760 0 0 {name=MU2_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 730 1060 700 {}
N 1020 760 1020 850 {}
N 1060 760 1060 810 {}
C {lab_pin.sym} 1060 810 0 1 {name=lu2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 960 60 960 {}
C {lab_pin.sym} 60 960 0 0 {name=lg3 sig_type=std_logic lab=DB3}
N 120 930 120 910 {}
C {lab_pin.sym} 120 910 0 0 {name=lo3 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 1 {name=MSN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 960 400 960 {}
C {lab_pin.sym} 400 960 0 1 {name=lh3 sig_type=std_logic lab=D3}
N 340 930 340 910 {}
C {lab_pin.sym} 340 910 0 1 {name=ln3 sig_type=std_logic lab=OUTN}
N 120 960 230 960 {}
N 230 960 340 960 {}
C {lab_wire.sym} 230 960 0 0 {name=lb3 sig_type=std_logic lab=VSS}
N 120 990 120 1020 {}
N 340 990 340 1020 {}
N 120 1020 480 1020 {}
C {lab_wire.sym} 230 1020 0 0 {name=lk3 sig_type=std_logic lab=N3}
C {sg13g2_pr/cap_cpara.sym} 480 1050 0 0 {name=CN3 model=cparasitic C=2f spiceprefix=X}
N 480 1080 480 1100 {}
C {lab_pin.sym} 480 1100 0 0 {name=lc3b sig_type=std_logic lab=VSS}
N 480 1020 1620 1020 {}
N 600 1170 1640 1170 {}
C {lab_pin.sym} 1640 1170 0 1 {name=lv3b sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1080 0 0 {name=MU3_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 1050 640 1020 {}
N 600 1080 600 1170 {}
N 640 1080 640 1130 {}
C {lab_pin.sym} 640 1130 0 1 {name=lu3_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1080 0 0 {name=MU3_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1050 780 1020 {}
N 740 1080 740 1170 {}
N 780 1080 780 1130 {}
C {lab_pin.sym} 780 1130 0 1 {name=lu3_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1080 0 0 {name=MU3_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1050 920 1020 {}
N 880 1080 880 1170 {}
N 920 1080 920 1130 {}
C {lab_pin.sym} 920 1130 0 1 {name=lu3_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=MU3_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 1050 1060 1020 {}
N 1020 1080 1020 1170 {}
N 1060 1080 1060 1130 {}
C {lab_pin.sym} 1060 1130 0 1 {name=lu3_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1080 0 0 {name=MU3_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 1050 1200 1020 {}
N 1160 1080 1160 1170 {}
N 1200 1080 1200 1130 {}
C {lab_pin.sym} 1200 1130 0 1 {name=lu3_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1080 0 0 {name=MU3_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 1050 1340 1020 {}
N 1300 1080 1300 1170 {}
N 1340 1080 1340 1130 {}
C {lab_pin.sym} 1340 1130 0 1 {name=lu3_5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1080 0 0 {name=MU3_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 1050 1480 1020 {}
N 1440 1080 1440 1170 {}
N 1480 1080 1480 1130 {}
C {lab_pin.sym} 1480 1130 0 1 {name=lu3_6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=MU3_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1050 1620 1020 {}
N 1580 1080 1580 1170 {}
N 1620 1080 1620 1130 {}
C {lab_pin.sym} 1620 1130 0 1 {name=lu3_7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=MSP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 1280 60 1280 {}
C {lab_pin.sym} 60 1280 0 0 {name=lg4 sig_type=std_logic lab=DB4}
N 120 1250 120 1230 {}
C {lab_pin.sym} 120 1230 0 0 {name=lo4 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1280 0 1 {name=MSN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1280 400 1280 {}
C {lab_pin.sym} 400 1280 0 1 {name=lh4 sig_type=std_logic lab=D4}
N 340 1250 340 1230 {}
C {lab_pin.sym} 340 1230 0 1 {name=ln4 sig_type=std_logic lab=OUTN}
N 120 1280 230 1280 {}
N 230 1280 340 1280 {}
C {lab_wire.sym} 230 1280 0 0 {name=lb4 sig_type=std_logic lab=VSS}
N 120 1310 120 1340 {}
N 340 1310 340 1340 {}
N 120 1340 480 1340 {}
C {lab_wire.sym} 230 1340 0 0 {name=lk4 sig_type=std_logic lab=N4}
C {sg13g2_pr/cap_cpara.sym} 480 1370 0 0 {name=CN4 model=cparasitic C=2f spiceprefix=X}
N 480 1400 480 1420 {}
C {lab_pin.sym} 480 1420 0 0 {name=lc4b sig_type=std_logic lab=VSS}
N 480 1340 2740 1340 {}
N 600 1490 2760 1490 {}
C {lab_pin.sym} 2760 1490 0 1 {name=lv4b sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=MU4_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 1370 640 1340 {}
N 600 1400 600 1490 {}
N 640 1400 640 1450 {}
C {lab_pin.sym} 640 1450 0 1 {name=lu4_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1400 0 0 {name=MU4_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1370 780 1340 {}
N 740 1400 740 1490 {}
N 780 1400 780 1450 {}
C {lab_pin.sym} 780 1450 0 1 {name=lu4_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MU4_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1370 920 1340 {}
N 880 1400 880 1490 {}
N 920 1400 920 1450 {}
C {lab_pin.sym} 920 1450 0 1 {name=lu4_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MU4_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 1370 1060 1340 {}
N 1020 1400 1020 1490 {}
N 1060 1400 1060 1450 {}
C {lab_pin.sym} 1060 1450 0 1 {name=lu4_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1400 0 0 {name=MU4_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 1370 1200 1340 {}
N 1160 1400 1160 1490 {}
N 1200 1400 1200 1450 {}
C {lab_pin.sym} 1200 1450 0 1 {name=lu4_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=MU4_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 1370 1340 1340 {}
N 1300 1400 1300 1490 {}
N 1340 1400 1340 1450 {}
C {lab_pin.sym} 1340 1450 0 1 {name=lu4_5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1400 0 0 {name=MU4_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 1370 1480 1340 {}
N 1440 1400 1440 1490 {}
N 1480 1400 1480 1450 {}
C {lab_pin.sym} 1480 1450 0 1 {name=lu4_6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MU4_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1370 1620 1340 {}
N 1580 1400 1580 1490 {}
N 1620 1400 1620 1450 {}
C {lab_pin.sym} 1620 1450 0 1 {name=lu4_7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1400 0 0 {name=MU4_8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1370 1760 1340 {}
N 1720 1400 1720 1490 {}
N 1760 1400 1760 1450 {}
C {lab_pin.sym} 1760 1450 0 1 {name=lu4_8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=MU4_9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 1370 1900 1340 {}
N 1860 1400 1860 1490 {}
N 1900 1400 1900 1450 {}
C {lab_pin.sym} 1900 1450 0 1 {name=lu4_9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1400 0 0 {name=MU4_10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 1370 2040 1340 {}
N 2000 1400 2000 1490 {}
N 2040 1400 2040 1450 {}
C {lab_pin.sym} 2040 1450 0 1 {name=lu4_10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1400 0 0 {name=MU4_11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1370 2180 1340 {}
N 2140 1400 2140 1490 {}
N 2180 1400 2180 1450 {}
C {lab_pin.sym} 2180 1450 0 1 {name=lu4_11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MU4_12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 1370 2320 1340 {}
N 2280 1400 2280 1490 {}
N 2320 1400 2320 1450 {}
C {lab_pin.sym} 2320 1450 0 1 {name=lu4_12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1400 0 0 {name=MU4_13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 1370 2460 1340 {}
N 2420 1400 2420 1490 {}
N 2460 1400 2460 1450 {}
C {lab_pin.sym} 2460 1450 0 1 {name=lu4_13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1400 0 0 {name=MU4_14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 1370 2600 1340 {}
N 2560 1400 2560 1490 {}
N 2600 1400 2600 1450 {}
C {lab_pin.sym} 2600 1450 0 1 {name=lu4_14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1400 0 0 {name=MU4_15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 1370 2740 1340 {}
N 2700 1400 2700 1490 {}
N 2740 1400 2740 1450 {}
C {lab_pin.sym} 2740 1450 0 1 {name=lu4_15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MSP5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 1600 60 1600 {}
C {lab_pin.sym} 60 1600 0 0 {name=lg5 sig_type=std_logic lab=DB5}
N 120 1570 120 1550 {}
C {lab_pin.sym} 120 1550 0 0 {name=lo5 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 1 {name=MSN5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1600 400 1600 {}
C {lab_pin.sym} 400 1600 0 1 {name=lh5 sig_type=std_logic lab=D5}
N 340 1570 340 1550 {}
C {lab_pin.sym} 340 1550 0 1 {name=ln5 sig_type=std_logic lab=OUTN}
N 120 1600 230 1600 {}
N 230 1600 340 1600 {}
C {lab_wire.sym} 230 1600 0 0 {name=lb5 sig_type=std_logic lab=VSS}
N 120 1630 120 1660 {}
N 340 1630 340 1660 {}
N 120 1660 480 1660 {}
C {lab_wire.sym} 230 1660 0 0 {name=lk5 sig_type=std_logic lab=N5}
C {sg13g2_pr/cap_cpara.sym} 480 1690 0 0 {name=CN5 model=cparasitic C=2f spiceprefix=X}
N 480 1720 480 1740 {}
C {lab_pin.sym} 480 1740 0 0 {name=lc5b sig_type=std_logic lab=VSS}
N 480 1660 2740 1660 {}
N 600 1810 2760 1810 {}
C {lab_pin.sym} 2760 1810 0 1 {name=lv5b sig_type=std_logic lab=VBD}
N 560 1660 560 1880 {}
N 560 1880 2740 1880 {}
N 600 2030 2760 2030 {}
C {lab_pin.sym} 2760 2030 0 1 {name=lv5c sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1720 0 0 {name=MU5_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 1690 640 1660 {}
N 600 1720 600 1810 {}
N 640 1720 640 1770 {}
C {lab_pin.sym} 640 1770 0 1 {name=lu5_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1720 0 0 {name=MU5_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1690 780 1660 {}
N 740 1720 740 1810 {}
N 780 1720 780 1770 {}
C {lab_pin.sym} 780 1770 0 1 {name=lu5_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1720 0 0 {name=MU5_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1690 920 1660 {}
N 880 1720 880 1810 {}
N 920 1720 920 1770 {}
C {lab_pin.sym} 920 1770 0 1 {name=lu5_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1720 0 0 {name=MU5_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 1690 1060 1660 {}
N 1020 1720 1020 1810 {}
N 1060 1720 1060 1770 {}
C {lab_pin.sym} 1060 1770 0 1 {name=lu5_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1720 0 0 {name=MU5_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 1690 1200 1660 {}
N 1160 1720 1160 1810 {}
N 1200 1720 1200 1770 {}
C {lab_pin.sym} 1200 1770 0 1 {name=lu5_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1720 0 0 {name=MU5_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 1690 1340 1660 {}
N 1300 1720 1300 1810 {}
N 1340 1720 1340 1770 {}
C {lab_pin.sym} 1340 1770 0 1 {name=lu5_5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1720 0 0 {name=MU5_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 1690 1480 1660 {}
N 1440 1720 1440 1810 {}
N 1480 1720 1480 1770 {}
C {lab_pin.sym} 1480 1770 0 1 {name=lu5_6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1720 0 0 {name=MU5_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1690 1620 1660 {}
N 1580 1720 1580 1810 {}
N 1620 1720 1620 1770 {}
C {lab_pin.sym} 1620 1770 0 1 {name=lu5_7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1720 0 0 {name=MU5_8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1690 1760 1660 {}
N 1720 1720 1720 1810 {}
N 1760 1720 1760 1770 {}
C {lab_pin.sym} 1760 1770 0 1 {name=lu5_8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1720 0 0 {name=MU5_9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 1690 1900 1660 {}
N 1860 1720 1860 1810 {}
N 1900 1720 1900 1770 {}
C {lab_pin.sym} 1900 1770 0 1 {name=lu5_9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1720 0 0 {name=MU5_10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 1690 2040 1660 {}
N 2000 1720 2000 1810 {}
N 2040 1720 2040 1770 {}
C {lab_pin.sym} 2040 1770 0 1 {name=lu5_10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1720 0 0 {name=MU5_11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1690 2180 1660 {}
N 2140 1720 2140 1810 {}
N 2180 1720 2180 1770 {}
C {lab_pin.sym} 2180 1770 0 1 {name=lu5_11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1720 0 0 {name=MU5_12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 1690 2320 1660 {}
N 2280 1720 2280 1810 {}
N 2320 1720 2320 1770 {}
C {lab_pin.sym} 2320 1770 0 1 {name=lu5_12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1720 0 0 {name=MU5_13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 1690 2460 1660 {}
N 2420 1720 2420 1810 {}
N 2460 1720 2460 1770 {}
C {lab_pin.sym} 2460 1770 0 1 {name=lu5_13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1720 0 0 {name=MU5_14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 1690 2600 1660 {}
N 2560 1720 2560 1810 {}
N 2600 1720 2600 1770 {}
C {lab_pin.sym} 2600 1770 0 1 {name=lu5_14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1720 0 0 {name=MU5_15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 1690 2740 1660 {}
N 2700 1720 2700 1810 {}
N 2740 1720 2740 1770 {}
C {lab_pin.sym} 2740 1770 0 1 {name=lu5_15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1940 0 0 {name=MU5_16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 1910 640 1880 {}
N 600 1940 600 2030 {}
N 640 1940 640 1990 {}
C {lab_pin.sym} 640 1990 0 1 {name=lu5_16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1940 0 0 {name=MU5_17 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1910 780 1880 {}
N 740 1940 740 2030 {}
N 780 1940 780 1990 {}
C {lab_pin.sym} 780 1990 0 1 {name=lu5_17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1940 0 0 {name=MU5_18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1910 920 1880 {}
N 880 1940 880 2030 {}
N 920 1940 920 1990 {}
C {lab_pin.sym} 920 1990 0 1 {name=lu5_18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1940 0 0 {name=MU5_19 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 1910 1060 1880 {}
N 1020 1940 1020 2030 {}
N 1060 1940 1060 1990 {}
C {lab_pin.sym} 1060 1990 0 1 {name=lu5_19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1940 0 0 {name=MU5_20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 1910 1200 1880 {}
N 1160 1940 1160 2030 {}
N 1200 1940 1200 1990 {}
C {lab_pin.sym} 1200 1990 0 1 {name=lu5_20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1940 0 0 {name=MU5_21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 1910 1340 1880 {}
N 1300 1940 1300 2030 {}
N 1340 1940 1340 1990 {}
C {lab_pin.sym} 1340 1990 0 1 {name=lu5_21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1940 0 0 {name=MU5_22 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 1910 1480 1880 {}
N 1440 1940 1440 2030 {}
N 1480 1940 1480 1990 {}
C {lab_pin.sym} 1480 1990 0 1 {name=lu5_22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1940 0 0 {name=MU5_23 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1910 1620 1880 {}
N 1580 1940 1580 2030 {}
N 1620 1940 1620 1990 {}
C {lab_pin.sym} 1620 1990 0 1 {name=lu5_23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1940 0 0 {name=MU5_24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 1910 1760 1880 {}
N 1720 1940 1720 2030 {}
N 1760 1940 1760 1990 {}
C {lab_pin.sym} 1760 1990 0 1 {name=lu5_24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1940 0 0 {name=MU5_25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 1910 1900 1880 {}
N 1860 1940 1860 2030 {}
N 1900 1940 1900 1990 {}
C {lab_pin.sym} 1900 1990 0 1 {name=lu5_25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1940 0 0 {name=MU5_26 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 1910 2040 1880 {}
N 2000 1940 2000 2030 {}
N 2040 1940 2040 1990 {}
C {lab_pin.sym} 2040 1990 0 1 {name=lu5_26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1940 0 0 {name=MU5_27 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1910 2180 1880 {}
N 2140 1940 2140 2030 {}
N 2180 1940 2180 1990 {}
C {lab_pin.sym} 2180 1990 0 1 {name=lu5_27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1940 0 0 {name=MU5_28 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 1910 2320 1880 {}
N 2280 1940 2280 2030 {}
N 2320 1940 2320 1990 {}
C {lab_pin.sym} 2320 1990 0 1 {name=lu5_28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1940 0 0 {name=MU5_29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 1910 2460 1880 {}
N 2420 1940 2420 2030 {}
N 2460 1940 2460 1990 {}
C {lab_pin.sym} 2460 1990 0 1 {name=lu5_29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1940 0 0 {name=MU5_30 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 1910 2600 1880 {}
N 2560 1940 2560 2030 {}
N 2600 1940 2600 1990 {}
C {lab_pin.sym} 2600 1990 0 1 {name=lu5_30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1940 0 0 {name=MU5_31 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 1910 2740 1880 {}
N 2700 1940 2700 2030 {}
N 2740 1940 2740 1990 {}
C {lab_pin.sym} 2740 1990 0 1 {name=lu5_31 sig_type=std_logic lab=VSS}
T {Half cell. MSPH, MSNH: w 0.15 um (the kit's minimum; 0.125 would keep the bits'
density), to OUTP while DH=0, to OUTN while DH=1. MUH_0, MUH_1: the half unit,
two unit sinks (w 1 l 4) in series: one channel of 8 um, 0.475 uA. CNH: 1 fF} 800 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2180 0 0 {name=MSPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 2180 60 2180 {}
C {lab_pin.sym} 60 2180 0 0 {name=lgh sig_type=std_logic lab=DBH}
N 120 2150 120 2130 {}
C {lab_pin.sym} 120 2130 0 0 {name=loh sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2180 0 1 {name=MSNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 2180 400 2180 {}
C {lab_pin.sym} 400 2180 0 1 {name=lhh sig_type=std_logic lab=DH}
N 340 2150 340 2130 {}
C {lab_pin.sym} 340 2130 0 1 {name=lnh sig_type=std_logic lab=OUTN}
N 120 2180 230 2180 {}
N 230 2180 340 2180 {}
C {lab_wire.sym} 230 2180 0 0 {name=lbh sig_type=std_logic lab=VSS}
N 120 2210 120 2240 {}
N 340 2210 340 2240 {}
N 120 2240 480 2240 {}
C {lab_wire.sym} 230 2240 0 0 {name=lkh sig_type=std_logic lab=NH}
C {sg13g2_pr/cap_cpara.sym} 480 2270 0 0 {name=CNH model=cparasitic C=1f spiceprefix=X}
N 480 2300 480 2320 {}
C {lab_pin.sym} 480 2320 0 0 {name=lch sig_type=std_logic lab=VSS}
N 480 2240 640 2240 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2300 0 0 {name=MUH_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 2270 640 2240 {}
N 640 2300 740 2300 {}
C {lab_pin.sym} 740 2300 0 1 {name=luh0 sig_type=std_logic lab=VSS}
N 640 2330 640 2380 {}
N 640 2355 700 2355 {}
C {lab_pin.sym} 700 2355 0 1 {name=lmh sig_type=std_logic lab=NHM}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2410 0 0 {name=MUH_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 2410 640 2460 {}
C {lab_pin.sym} 640 2460 0 1 {name=luh1 sig_type=std_logic lab=VSS}
N 600 2300 580 2300 {}
N 580 2300 580 2410 {}
N 580 2410 600 2410 {}
N 540 2355 580 2355 {}
C {lab_pin.sym} 540 2355 0 0 {name=lvh sig_type=std_logic lab=VBD}
T {Range preset. MSPR: w 8 um, 0.25 um per unit as the bits: sinks the preset from OUTP in high gain (HG=1).
MSDR: as MSPR, dumps the preset into VDD in the fast range, so the sinks never leave saturation and VBD sees no step.
MSNR: w 8 um, gate on VSS, never on: puts on OUTN the drain capacitance that MSPR puts on OUTP. CNR: 2 fF.
MUR_0-MUR_31: 32 unit sinks (w 1 l 4), 30 uA: they move the high-gain mean-light code from about 16 (tt) and 11 (ss_cold)
back to mid-range; units, so the preset tracks the LSB over corners} -200 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 2620 0 0 {name=MSDR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 2590 -140 2570 {}
C {lab_pin.sym} -140 2570 0 0 {name=ldr sig_type=std_logic lab=VDD}
N -180 2620 -200 2620 {}
C {lab_pin.sym} -200 2620 0 0 {name=lgr2 sig_type=std_logic lab=HGB}
N -140 2620 -40 2620 {}
C {lab_pin.sym} -40 2620 0 1 {name=lbr2 sig_type=std_logic lab=VSS}
N -140 2650 -140 2680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2620 0 0 {name=MSPR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 2620 60 2620 {}
C {lab_pin.sym} 60 2620 0 0 {name=lgr sig_type=std_logic lab=HG}
N 120 2590 120 2570 {}
C {lab_pin.sym} 120 2570 0 0 {name=lor sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2620 0 1 {name=MSNR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 2620 400 2620 {}
C {lab_pin.sym} 400 2620 0 1 {name=lhr sig_type=std_logic lab=VSS}
N 340 2590 340 2570 {}
C {lab_pin.sym} 340 2570 0 1 {name=lnr sig_type=std_logic lab=OUTN}
N 120 2620 230 2620 {}
N 230 2620 340 2620 {}
C {lab_wire.sym} 230 2620 0 0 {name=lbr sig_type=std_logic lab=VSS}
N 120 2650 120 2680 {}
N 340 2650 340 2680 {}
N -140 2680 480 2680 {}
C {lab_wire.sym} 230 2680 0 0 {name=lkr sig_type=std_logic lab=NR}
C {sg13g2_pr/cap_cpara.sym} 480 2710 0 0 {name=CNR model=cparasitic C=2f spiceprefix=X}
N 480 2740 480 2760 {}
C {lab_pin.sym} 480 2760 0 0 {name=lcr sig_type=std_logic lab=VSS}
N 480 2680 2740 2680 {}
N 600 2830 2760 2830 {}
C {lab_pin.sym} 2760 2830 0 1 {name=lvr sig_type=std_logic lab=VBD}
N 560 2680 560 2900 {}
N 560 2900 2740 2900 {}
N 600 3050 2760 3050 {}
C {lab_pin.sym} 2760 3050 0 1 {name=lvr2 sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2740 0 0 {name=MUR_0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 2710 640 2680 {}
N 600 2740 600 2830 {}
N 640 2740 640 2790 {}
C {lab_pin.sym} 640 2790 0 1 {name=lur_0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2740 0 0 {name=MUR_1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2710 780 2680 {}
N 740 2740 740 2830 {}
N 780 2740 780 2790 {}
C {lab_pin.sym} 780 2790 0 1 {name=lur_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2740 0 0 {name=MUR_2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 2710 920 2680 {}
N 880 2740 880 2830 {}
N 920 2740 920 2790 {}
C {lab_pin.sym} 920 2790 0 1 {name=lur_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2740 0 0 {name=MUR_3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 2710 1060 2680 {}
N 1020 2740 1020 2830 {}
N 1060 2740 1060 2790 {}
C {lab_pin.sym} 1060 2790 0 1 {name=lur_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2740 0 0 {name=MUR_4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 2710 1200 2680 {}
N 1160 2740 1160 2830 {}
N 1200 2740 1200 2790 {}
C {lab_pin.sym} 1200 2790 0 1 {name=lur_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2740 0 0 {name=MUR_5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 2710 1340 2680 {}
N 1300 2740 1300 2830 {}
N 1340 2740 1340 2790 {}
C {lab_pin.sym} 1340 2790 0 1 {name=lur_5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2740 0 0 {name=MUR_6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 2710 1480 2680 {}
N 1440 2740 1440 2830 {}
N 1480 2740 1480 2790 {}
C {lab_pin.sym} 1480 2790 0 1 {name=lur_6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2740 0 0 {name=MUR_7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 2710 1620 2680 {}
N 1580 2740 1580 2830 {}
N 1620 2740 1620 2790 {}
C {lab_pin.sym} 1620 2790 0 1 {name=lur_7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2740 0 0 {name=MUR_8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 2710 1760 2680 {}
N 1720 2740 1720 2830 {}
N 1760 2740 1760 2790 {}
C {lab_pin.sym} 1760 2790 0 1 {name=lur_8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2740 0 0 {name=MUR_9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 2710 1900 2680 {}
N 1860 2740 1860 2830 {}
N 1900 2740 1900 2790 {}
C {lab_pin.sym} 1900 2790 0 1 {name=lur_9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2740 0 0 {name=MUR_10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 2710 2040 2680 {}
N 2000 2740 2000 2830 {}
N 2040 2740 2040 2790 {}
C {lab_pin.sym} 2040 2790 0 1 {name=lur_10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2740 0 0 {name=MUR_11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2710 2180 2680 {}
N 2140 2740 2140 2830 {}
N 2180 2740 2180 2790 {}
C {lab_pin.sym} 2180 2790 0 1 {name=lur_11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2740 0 0 {name=MUR_12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 2710 2320 2680 {}
N 2280 2740 2280 2830 {}
N 2320 2740 2320 2790 {}
C {lab_pin.sym} 2320 2790 0 1 {name=lur_12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 2740 0 0 {name=MUR_13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 2710 2460 2680 {}
N 2420 2740 2420 2830 {}
N 2460 2740 2460 2790 {}
C {lab_pin.sym} 2460 2790 0 1 {name=lur_13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 2740 0 0 {name=MUR_14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 2710 2600 2680 {}
N 2560 2740 2560 2830 {}
N 2600 2740 2600 2790 {}
C {lab_pin.sym} 2600 2790 0 1 {name=lur_14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2740 0 0 {name=MUR_15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 2710 2740 2680 {}
N 2700 2740 2700 2830 {}
N 2740 2740 2740 2790 {}
C {lab_pin.sym} 2740 2790 0 1 {name=lur_15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2960 0 0 {name=MUR_16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 2930 640 2900 {}
N 600 2960 600 3050 {}
N 640 2960 640 3010 {}
C {lab_pin.sym} 640 3010 0 1 {name=lur_16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2960 0 0 {name=MUR_17 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2930 780 2900 {}
N 740 2960 740 3050 {}
N 780 2960 780 3010 {}
C {lab_pin.sym} 780 3010 0 1 {name=lur_17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2960 0 0 {name=MUR_18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 2930 920 2900 {}
N 880 2960 880 3050 {}
N 920 2960 920 3010 {}
C {lab_pin.sym} 920 3010 0 1 {name=lur_18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2960 0 0 {name=MUR_19 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 2930 1060 2900 {}
N 1020 2960 1020 3050 {}
N 1060 2960 1060 3010 {}
C {lab_pin.sym} 1060 3010 0 1 {name=lur_19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2960 0 0 {name=MUR_20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 2930 1200 2900 {}
N 1160 2960 1160 3050 {}
N 1200 2960 1200 3010 {}
C {lab_pin.sym} 1200 3010 0 1 {name=lur_20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2960 0 0 {name=MUR_21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 2930 1340 2900 {}
N 1300 2960 1300 3050 {}
N 1340 2960 1340 3010 {}
C {lab_pin.sym} 1340 3010 0 1 {name=lur_21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2960 0 0 {name=MUR_22 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 2930 1480 2900 {}
N 1440 2960 1440 3050 {}
N 1480 2960 1480 3010 {}
C {lab_pin.sym} 1480 3010 0 1 {name=lur_22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2960 0 0 {name=MUR_23 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 2930 1620 2900 {}
N 1580 2960 1580 3050 {}
N 1620 2960 1620 3010 {}
C {lab_pin.sym} 1620 3010 0 1 {name=lur_23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2960 0 0 {name=MUR_24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 2930 1760 2900 {}
N 1720 2960 1720 3050 {}
N 1760 2960 1760 3010 {}
C {lab_pin.sym} 1760 3010 0 1 {name=lur_24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2960 0 0 {name=MUR_25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 2930 1900 2900 {}
N 1860 2960 1860 3050 {}
N 1900 2960 1900 3010 {}
C {lab_pin.sym} 1900 3010 0 1 {name=lur_25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2960 0 0 {name=MUR_26 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 2930 2040 2900 {}
N 2000 2960 2000 3050 {}
N 2040 2960 2040 3010 {}
C {lab_pin.sym} 2040 3010 0 1 {name=lur_26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2960 0 0 {name=MUR_27 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2930 2180 2900 {}
N 2140 2960 2140 3050 {}
N 2180 2960 2180 3010 {}
C {lab_pin.sym} 2180 3010 0 1 {name=lur_27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2960 0 0 {name=MUR_28 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 2930 2320 2900 {}
N 2280 2960 2280 3050 {}
N 2320 2960 2320 3010 {}
C {lab_pin.sym} 2320 3010 0 1 {name=lur_28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 2960 0 0 {name=MUR_29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 2930 2460 2900 {}
N 2420 2960 2420 3050 {}
N 2460 2960 2460 3010 {}
C {lab_pin.sym} 2460 3010 0 1 {name=lur_29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 2960 0 0 {name=MUR_30 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 2930 2600 2900 {}
N 2560 2960 2560 3050 {}
N 2600 2960 2600 3010 {}
C {lab_pin.sym} 2600 3010 0 1 {name=lur_30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2960 0 0 {name=MUR_31 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 2930 2740 2900 {}
N 2700 2960 2700 3050 {}
N 2740 2960 2740 3010 {}
C {lab_pin.sym} 2740 3010 0 1 {name=lur_31 sig_type=std_logic lab=VSS}
