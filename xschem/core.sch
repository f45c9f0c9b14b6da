v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: main and replica TIA (one tia cell) and the CTLE with its trim banks} -420 -480 0 0 0.4 0.4 {}
T {VEP-VEN rises with VT-VR, VT with the light on PD.
FB and RFB are the feedback returns: the level above joins FB to PD and RFB to RIN.} -420 -430 0 0 0.25 0.25 {}
C {iopin.sym} -420 -260 0 1 {name=p1 lab=PD}
C {iopin.sym} -420 -240 0 1 {name=p2 lab=FB}
C {iopin.sym} -420 140 0 1 {name=p3 lab=RIN}
C {iopin.sym} -420 160 0 1 {name=p4 lab=RFB}
C {opin.sym} 640 -50 0 0 {name=p5 lab=VEP}
C {opin.sym} 640 -30 0 0 {name=p6 lab=VEN}
C {ipin.sym} -420 340 0 0 {name=p7 lab=HG}
C {ipin.sym} -420 370 0 0 {name=p8 lab=HGB}
C {ipin.sym} -420 410 0 0 {name=p9 lab=EQ0}
C {ipin.sym} -420 440 0 0 {name=p10 lab=EQ1}
C {ipin.sym} -420 470 0 0 {name=p11 lab=EQ2}
C {ipin.sym} -420 510 0 0 {name=p12 lab=VBN}
C {iopin.sym} -420 560 0 1 {name=p13 lab=VDD}
C {iopin.sym} -420 590 0 1 {name=p14 lab=VSS}
C {tia.sym} 0 -200 0 0 {name=XMAIN}
T {XMAIN: main TIA on the photodiode;
VT rises with light} 80 -280 0 0 0.2 0.2 {}
N -420 -260 -80 -260 {}
N -420 -240 -80 -240 {}
N -80 -220 -120 -220 {}
C {lab_pin.sym} -120 -220 0 0 {name=l1 sig_type=std_logic lab=VT}
N -80 -200 -120 -200 {}
C {lab_pin.sym} -120 -200 0 0 {name=l2 sig_type=std_logic lab=HG}
N -80 -180 -120 -180 {}
C {lab_pin.sym} -120 -180 0 0 {name=l3 sig_type=std_logic lab=HGB}
N -80 -160 -120 -160 {}
C {lab_pin.sym} -120 -160 0 0 {name=l4 sig_type=std_logic lab=VDD}
N -80 -140 -120 -140 {}
C {lab_pin.sym} -120 -140 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {tia.sym} 0 200 0 0 {name=XREP}
T {XREP: replica TIA, the same cell, on
the dummy CD: sets the reference VR} 80 120 0 0 0.2 0.2 {}
N -420 140 -240 140 {}
N -240 140 -80 140 {}
N -420 160 -80 160 {}
N -80 180 -120 180 {}
C {lab_pin.sym} -120 180 0 0 {name=l6 sig_type=std_logic lab=VR}
N -80 200 -120 200 {}
C {lab_pin.sym} -120 200 0 0 {name=l7 sig_type=std_logic lab=HG}
N -80 220 -120 220 {}
C {lab_pin.sym} -120 220 0 0 {name=l8 sig_type=std_logic lab=HGB}
N -80 240 -120 240 {}
C {lab_pin.sym} -120 240 0 0 {name=l9 sig_type=std_logic lab=VDD}
N -80 260 -120 260 {}
C {lab_pin.sym} -120 260 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -240 110 2 0 {name=CD model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
T {CD: the replica's dummy input, 300 fF
(200 um2): the photodiode's junction} -420 0 0 0 0.2 0.2 {}
N -240 80 -240 60 {}
C {lab_pin.sym} -240 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {ctle.sym} 400 0 0 0 {name=XCTLE}
T {XCTLE: equalizer; VEP-VEN
rises with VT-VR} 480 -120 0 0 0.2 0.2 {}
N 320 -90 280 -90 {}
C {lab_pin.sym} 280 -90 0 0 {name=l12 sig_type=std_logic lab=VT}
N 320 -70 280 -70 {}
C {lab_pin.sym} 280 -70 0 0 {name=l13 sig_type=std_logic lab=VR}
N 320 -50 280 -50 {}
C {lab_pin.sym} 280 -50 0 0 {name=l14 sig_type=std_logic lab=VEP}
N 320 -30 280 -30 {}
C {lab_pin.sym} 280 -30 0 0 {name=l15 sig_type=std_logic lab=VEN}
N 320 -10 280 -10 {}
C {lab_pin.sym} 280 -10 0 0 {name=l16 sig_type=std_logic lab=EQ0}
N 320 10 280 10 {}
C {lab_pin.sym} 280 10 0 0 {name=l17 sig_type=std_logic lab=EQ1}
N 320 30 280 30 {}
C {lab_pin.sym} 280 30 0 0 {name=l18 sig_type=std_logic lab=EQ2}
N 320 50 280 50 {}
C {lab_pin.sym} 280 50 0 0 {name=l19 sig_type=std_logic lab=VBN}
N 320 70 280 70 {}
C {lab_pin.sym} 280 70 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 320 90 280 90 {}
C {lab_pin.sym} 280 90 0 0 {name=l21 sig_type=std_logic lab=VSS}
