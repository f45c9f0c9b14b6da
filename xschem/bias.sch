v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: two constant-gm (beta-multiplier) loops, VBN started by IBIAS and VBG started by MSU} -400 -620 0 0 0.4 0.4 {}
T {VBN: gm of a w 1 l 1 NMOS = 1/RB; a w 1 l 1 unit on VBN sinks 10 uA at tt (comparator tails); VBD: a w 1 l 4 unit sinks 0.95 uA (IDAC).
VBG: gm of a slice of the CTLE pair = c(K)/RG; a unit on VBG carries the current that keeps the pairs' gm x R fixed (CTLE and post-amp tails).} -400 -570 0 0 0.25 0.25 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 2280 -520 0 0 {name=p2 lab=VBN}
C {opin.sym} 2280 -490 0 0 {name=p3 lab=VBD}
C {opin.sym} 2280 -460 0 0 {name=p4 lab=VBG}
C {iopin.sym} -400 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 1 {name=p6 lab=VSS}
N -400 -400 2080 -400 {}
N 2280 -520 2240 -520 {}
C {lab_pin.sym} 2240 -520 0 0 {name=l1 sig_type=std_logic lab=VBN}
N 2280 -490 2240 -490 {}
C {lab_pin.sym} 2240 -490 0 0 {name=l2 sig_type=std_logic lab=VBD}
N 2280 -460 2240 -460 {}
C {lab_pin.sym} 2240 -460 0 0 {name=l60 sig_type=std_logic lab=VBG}
T {MNS1: IBIAS diode, 10 units: 100 uA near 0.5 V.
MNS2 (w 1 l 4): ~2.5 uA of IBIAS always drawn
from PB, so the zero-current state does not
exist; MN1 carries it on top of MN2's current} -400 0 0 0 0.2 0.2 {}
N -400 -180 -200 -180 {}
N -200 -180 -120 -180 {}
N -200 -180 -200 -130 {}
N -120 -180 -120 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -100 0 1 {name=MNS1 l=1e-6 w=1e-6 ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
N -200 -100 -300 -100 {}
C {lab_pin.sym} -300 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -200 -70 -200 -40 {}
C {lab_pin.sym} -200 -40 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -160 -100 -120 -100 {}
N -120 -100 -80 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -100 0 0 {name=MNS2 l=4e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -130 -40 -160 {}
C {lab_pin.sym} -40 -160 0 0 {name=l5 sig_type=std_logic lab=PB}
N -40 -70 -40 -40 {}
C {lab_pin.sym} -40 -40 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -40 -100 80 -100 {}
N 80 -100 200 -100 {}
C {lab_wire.sym} 80 -100 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {MP1, MP2: PMOS mirror, w 8 l 1
(l 1 for output resistance)} 120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -300 0 0 {name=MP1 l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -330 200 -400 {}
N 160 -300 140 -300 {}
C {lab_pin.sym} 140 -300 0 0 {name=l8 sig_type=std_logic lab=PB}
N 200 -300 300 -300 {}
C {lab_pin.sym} 300 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 200 -270 200 -180 {}
N 200 -180 200 -130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MN1 l=1e-6 w=1e-6 ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {MN1: reference diode, 2 VBN units
(w 1 l 1) at 20 uA: VBN itself.
MN2: 8 units (K = 4) over RB:
gm(MN1) = 2(1 - 1/sqrt K)/RB = 1/RB} 60 80 0 0 0.2 0.2 {}
N 200 -70 200 -40 {}
C {lab_pin.sym} 200 -40 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 240 -100 340 -100 {}
N 340 -100 420 -100 {}
N 340 -100 340 -180 {}
N 340 -180 200 -180 {}
C {lab_wire.sym} 280 -180 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MP2 l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -330 460 -400 {}
N 420 -300 400 -300 {}
N 400 -300 400 -200 {}
N 400 -200 460 -200 {}
N 460 -300 560 -300 {}
C {lab_pin.sym} 560 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 460 -270 460 -200 {}
N 460 -200 460 -130 {}
C {lab_wire.sym} 430 -200 0 0 {name=l13 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=MN2 l=1e-6 w=1e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 460 -100 560 -100 {}
C {lab_pin.sym} 560 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 460 -70 460 -30 {}
N 460 -50 420 -50 {}
C {lab_pin.sym} 420 -50 0 0 {name=l15 sig_type=std_logic lab=NR}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RB w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB: 8.6 kOhm (w 1 l 33): 10 uA
per VBN unit at tt; gm of the
reference = 1/RB} 480 80 0 0 0.2 0.2 {}
N 460 30 460 50 {}
C {lab_pin.sym} 460 50 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MP3 l=1e-6 w=1.37e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP3: 3.8 uA (0.19 of MP2) into MN3, the
VBD diode: 4 IDAC units (w 1 l 4) at 0.95 uA} 720 -380 0 0 0.2 0.2 {}
N 800 -330 800 -400 {}
N 760 -300 740 -300 {}
C {lab_pin.sym} 740 -300 0 0 {name=l17 sig_type=std_logic lab=PB}
N 800 -300 900 -300 {}
C {lab_pin.sym} 900 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 800 -270 800 -180 {}
N 800 -180 800 -130 {}
N 760 -100 740 -100 {}
N 740 -100 740 -180 {}
N 740 -180 800 -180 {}
C {lab_wire.sym} 770 -180 0 0 {name=l19 sig_type=std_logic lab=VBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MN3 l=4e-6 w=1e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 800 -100 900 -100 {}
C {lab_pin.sym} 900 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 800 -70 800 -40 {}
C {lab_pin.sym} 800 -40 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {MGP1, MGP2: PMOS mirror, w 24 l 3: their
VSD differ by up to 0.25 V over supply} 1020 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=MGP1 l=3e-6 w=24e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -330 1100 -400 {}
N 1060 -300 1040 -300 {}
C {lab_pin.sym} 1040 -300 0 0 {name=l22 sig_type=std_logic lab=PG}
N 1100 -300 1200 -300 {}
C {lab_pin.sym} 1200 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1100 -270 1100 -230 {}
N 1100 -230 1100 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -160 0 1 {name=MGC1 l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MGC1, MGC2: cascodes as MG1, MG2: MGC1's gate
holds MG2's VDS at MG1's (no DIBL error in K)} 820 160 0 0 0.2 0.2 {}
N 1100 -160 1000 -160 {}
C {lab_pin.sym} 1000 -160 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 1140 -160 1200 -160 {}
N 1200 -160 1340 -160 {}
N 1200 -160 1200 -230 {}
N 1200 -230 1100 -230 {}
C {lab_wire.sym} 1150 -230 0 0 {name=l25 sig_type=std_logic lab=G1C}
N 1100 -130 1100 -100 {}
N 1100 -100 1100 -70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -40 0 1 {name=MG1 l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MG1: reference diode, 4 fingers of the CTLE
pair's kind (w 10 l 0.5 each) at the pair's
current density: its gm/Id follows the pair's.
MG2: 8 such fingers (K = 2) over RG: gm(MG1) RG
lies near K - 1 in weak and strong inversion
alike, so it moves little with temperature} 820 80 0 0 0.2 0.2 {}
N 1100 -40 1000 -40 {}
C {lab_pin.sym} 1000 -40 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1100 -10 1100 20 {}
C {lab_pin.sym} 1100 20 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1140 -40 1200 -40 {}
N 1200 -40 1340 -40 {}
N 1200 -40 1200 -100 {}
N 1200 -100 1100 -100 {}
C {lab_wire.sym} 1150 -100 0 0 {name=l28 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -300 0 0 {name=MGP2 l=3e-6 w=24e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 -330 1380 -400 {}
N 1340 -300 1320 -300 {}
N 1320 -300 1320 -230 {}
N 1320 -230 1380 -230 {}
N 1380 -300 1480 -300 {}
C {lab_pin.sym} 1480 -300 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1380 -270 1380 -230 {}
N 1380 -230 1380 -190 {}
C {lab_wire.sym} 1350 -230 0 0 {name=l30 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -160 0 0 {name=MGC2 l=0.5e-6 w=80e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 -160 1480 -160 {}
C {lab_pin.sym} 1480 -160 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1380 -130 1380 -70 {}
N 1380 -100 1440 -100 {}
C {lab_pin.sym} 1440 -100 0 1 {name=l32 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -40 0 0 {name=MG2 l=0.5e-6 w=80e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 -40 1480 -40 {}
C {lab_pin.sym} 1480 -40 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1380 -10 1380 20 {}
N 1380 5 1440 5 {}
C {lab_pin.sym} 1440 5 0 1 {name=l34 sig_type=std_logic lab=NG}
C {sg13g2_pr/rppd.sym} 1380 50 0 0 {name=RG w=2e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RG: 513 Ohm (w 2 l 3.7): gm(MG1) RG ~0.57,
46 uA in MG1 at tt; the pairs' gm follows 1/R
of the same rppd, so gm x R holds over corners} 1420 140 0 0 0.2 0.2 {}
N 1380 80 1380 100 {}
C {lab_pin.sym} 1380 100 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -300 0 0 {name=MGP3 l=3e-6 w=9.6e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MGP3 (w 9.6 l 3): 22 uA at tt into MNG,
the VBG diode: 2 units w 2 l 2 (l 2 for output
resistance), which the CTLE and post-amp tails copy} 1560 -380 0 0 0.2 0.2 {}
N 1640 -330 1640 -400 {}
N 1600 -300 1580 -300 {}
C {lab_pin.sym} 1580 -300 0 0 {name=l36 sig_type=std_logic lab=PG}
N 1640 -300 1740 -300 {}
C {lab_pin.sym} 1740 -300 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1640 -270 1640 -200 {}
N 1640 -200 1640 -120 {}
N 1640 -120 1640 -70 {}
N 1640 -200 1780 -200 {}
N 1780 -200 1880 -200 {}
C {lab_wire.sym} 1720 -200 0 0 {name=l38 sig_type=std_logic lab=VBG}
C {sg13g2_pr/cap_cmim.sym} 1780 -170 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 1780 -140 1780 -120 {}
C {lab_pin.sym} 1780 -120 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 -170 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
N 1880 -140 1880 -120 {}
C {lab_pin.sym} 1880 -120 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -40 0 0 {name=MNG l=2e-6 w=2e-6 ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 1600 -40 1580 -40 {}
N 1580 -40 1580 -120 {}
N 1580 -120 1640 -120 {}
N 1640 -40 1740 -40 {}
C {lab_pin.sym} 1740 -40 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1640 -10 1640 20 {}
C {lab_pin.sym} 1640 20 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Start-up of the VBG loop: MSP (w 1 l 20, under 1 uA) pulls SX up;
MSN, a VBG unit (11 uA once running), pulls it low and turns MSU off;
MSU pulls PG low only while the loop is off, so it adds no current to K} 1880 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -300 0 0 {name=MSP l=20e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 -330 2080 -400 {}
N 2040 -300 2020 -300 {}
C {lab_pin.sym} 2020 -300 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 2080 -300 2180 -300 {}
C {lab_pin.sym} 2180 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 2080 -270 2080 -160 {}
N 2080 -160 2080 -70 {}
N 2080 -120 2020 -120 {}
C {lab_pin.sym} 2020 -120 0 0 {name=l45 sig_type=std_logic lab=SX}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -40 0 0 {name=MSN l=2e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 -40 2020 -40 {}
C {lab_pin.sym} 2020 -40 0 0 {name=l46 sig_type=std_logic lab=VBG}
N 2080 -40 2180 -40 {}
C {lab_pin.sym} 2180 -40 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 2080 -10 2080 20 {}
C {lab_pin.sym} 2080 20 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 2080 -160 2200 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -160 0 0 {name=MSU l=1e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2240 -190 2240 -210 {}
C {lab_pin.sym} 2240 -210 0 1 {name=l49 sig_type=std_logic lab=PG}
N 2240 -160 2340 -160 {}
C {lab_pin.sym} 2340 -160 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2240 -130 2240 -110 {}
C {lab_pin.sym} 2240 -110 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {CB, CG: 0.6 pF decoupling of VBN and VBG against the mirrored tails' drain coupling.
CW1-CW4: estimated wire loads: VBN 20 fF (it spans core, post-amp, comparator and IDAC),
VBG 20 fF (core and post-amp), PB and PG 3 fF (PMOS gate nets)} -400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 210 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 180 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -300 240 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 210 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 180 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -100 240 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 210 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 180 0 0 {name=l56 sig_type=std_logic lab=PB}
C {lab_pin.sym} 100 240 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 210 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 180 0 0 {name=l58 sig_type=std_logic lab=PG}
C {lab_pin.sym} 300 240 0 0 {name=l59 sig_type=std_logic lab=VSS}
