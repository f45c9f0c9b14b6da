v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: input chopper, NMOS preamp with rppd loads, StrongARM latch, NOR SR latch} -440 -640 0 0 0.4 0.4 {}
T {SWP=1 swaps INP and INN. The latch decides on CLK's rising edge. Q=1 when V(INP) > V(INN) with SWP=0, when V(INN) > V(INP) with SWP=1.
Preamp 80 uA from 8 VBN units; the latch draws only switching current.} -440 -590 0 0 0.25 0.25 {}
C {ipin.sym} -440 100 0 0 {name=p1 lab=INP}
C {ipin.sym} -440 130 0 0 {name=p2 lab=INN}
C {ipin.sym} -440 160 0 0 {name=p3 lab=CLK}
C {ipin.sym} -440 -240 0 0 {name=p4 lab=SWP}
C {opin.sym} 5220 -240 0 0 {name=p5 lab=Q}
C {ipin.sym} -440 190 0 0 {name=p6 lab=VBN}
C {iopin.sym} -440 -400 0 1 {name=p7 lab=VDD}
C {iopin.sym} -440 300 0 1 {name=p8 lab=VSS}
N -440 -400 5500 -400 {}
T {MIP, MIN: SWPB for the chopper
gates; minimum static inverter} -340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -330 -300 -400 {}
N -300 -300 -200 -300 {}
C {lab_pin.sym} -200 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -180 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -180 -200 -180 {}
C {lab_pin.sym} -200 -180 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -300 -150 -300 -130 {}
C {lab_pin.sym} -300 -130 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -300 -270 -300 -240 {}
N -300 -240 -300 -210 {}
N -300 -240 -240 -240 {}
C {lab_pin.sym} -240 -240 0 1 {name=l4 sig_type=std_logic lab=SWPB}
N -340 -300 -360 -300 {}
N -360 -300 -360 -240 {}
N -360 -240 -360 -180 {}
N -360 -180 -340 -180 {}
N -440 -240 -360 -240 {}
T {MCA-MCD: chopper transmission gates, NMOS 1 um and PMOS 2 um
(the PMOS conducts at the 0.78 V input CM of ss_cold, where the
NMOS barely does): static path, Ron < 5 kOhm into ~15 fF of gate} -40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MCNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -260 -40 -260 {}
C {lab_pin.sym} -40 -260 0 0 {name=l5 sig_type=std_logic lab=SWPB}
N 20 -260 120 -260 {}
C {lab_pin.sym} 120 -260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -260 2 1 {name=MCPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -260 280 -260 {}
C {lab_pin.sym} 280 -260 0 0 {name=l7 sig_type=std_logic lab=SWP}
N 340 -260 440 -260 {}
C {lab_pin.sym} 440 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 20 -290 20 -320 {}
N 340 -290 340 -320 {}
N 20 -320 340 -320 {}
N 340 -320 380 -320 {}
C {lab_pin.sym} 380 -320 0 1 {name=l9 sig_type=std_logic lab=GA}
N 20 -230 20 -200 {}
N 340 -230 340 -200 {}
N 20 -200 340 -200 {}
N -40 -200 20 -200 {}
C {lab_pin.sym} -40 -200 0 0 {name=l10 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MCND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -60 -40 -60 {}
C {lab_pin.sym} -40 -60 0 0 {name=l11 sig_type=std_logic lab=SWP}
N 20 -60 120 -60 {}
C {lab_pin.sym} 120 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 2 1 {name=MCPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -60 280 -60 {}
C {lab_pin.sym} 280 -60 0 0 {name=l13 sig_type=std_logic lab=SWPB}
N 340 -60 440 -60 {}
C {lab_pin.sym} 440 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 20 -90 20 -120 {}
N 340 -90 340 -120 {}
N 20 -120 340 -120 {}
N 340 -120 380 -120 {}
C {lab_pin.sym} 380 -120 0 1 {name=l15 sig_type=std_logic lab=GA}
N 20 -30 20 0 {}
N 340 -30 340 0 {}
N 20 0 340 0 {}
N -40 0 20 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l16 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MCNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 140 -40 140 {}
C {lab_pin.sym} -40 140 0 0 {name=l17 sig_type=std_logic lab=SWPB}
N 20 140 120 140 {}
C {lab_pin.sym} 120 140 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 140 2 1 {name=MCPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 140 280 140 {}
C {lab_pin.sym} 280 140 0 0 {name=l19 sig_type=std_logic lab=SWP}
N 340 140 440 140 {}
C {lab_pin.sym} 440 140 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 20 110 20 80 {}
N 340 110 340 80 {}
N 20 80 340 80 {}
N 340 80 380 80 {}
C {lab_pin.sym} 380 80 0 1 {name=l21 sig_type=std_logic lab=GB}
N 20 170 20 200 {}
N 340 170 340 200 {}
N 20 200 340 200 {}
N -40 200 20 200 {}
C {lab_pin.sym} -40 200 0 0 {name=l22 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MCNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 340 -40 340 {}
C {lab_pin.sym} -40 340 0 0 {name=l23 sig_type=std_logic lab=SWP}
N 20 340 120 340 {}
C {lab_pin.sym} 120 340 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 340 2 1 {name=MCPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 340 280 340 {}
C {lab_pin.sym} 280 340 0 0 {name=l25 sig_type=std_logic lab=SWPB}
N 340 340 440 340 {}
C {lab_pin.sym} 440 340 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 20 310 20 280 {}
N 340 310 340 280 {}
N 20 280 340 280 {}
N 340 280 380 280 {}
C {lab_pin.sym} 380 280 0 1 {name=l27 sig_type=std_logic lab=GB}
N 20 370 20 400 {}
N 340 370 340 400 {}
N 20 400 340 400 {}
N -40 400 20 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l28 sig_type=std_logic lab=INP}
T {M1, M2: input pair, w 8 l 0.3, 40 uA each near weak inversion;
WL 2.4 um2 keeps the Vt sigma ~3 mV (the chopper cancels it);
short l keeps Cgs small on the post-amp.
RL1, RL2: rppd 0.5 x 14.3 um = 7.5 kOhm: 40 uA drops 0.3 V,
so O1, O2 sit at VDD-0.3 V for the latch pair; gain gm RL ~5} 700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -260 0 0 {name=RL1 w=0.5e-6 l=14.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 760 -290 760 -400 {}
N 760 -230 760 -200 {}
N 760 -200 760 -170 {}
N 760 -200 700 -200 {}
C {lab_pin.sym} 700 -200 0 0 {name=l29 sig_type=std_logic lab=O1}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -140 0 0 {name=M1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -140 700 -140 {}
C {lab_pin.sym} 700 -140 0 0 {name=l30 sig_type=std_logic lab=GA}
N 760 -140 860 -140 {}
C {lab_pin.sym} 860 -140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1060 -300 0 0 {name=RL2 w=0.5e-6 l=14.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1060 -330 1060 -400 {}
N 1060 -270 1060 -200 {}
N 1060 -200 1060 -170 {}
N 1060 -200 1120 -200 {}
C {lab_pin.sym} 1120 -200 0 1 {name=l32 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -140 0 1 {name=M2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -140 1120 -140 {}
C {lab_pin.sym} 1120 -140 0 1 {name=l33 sig_type=std_logic lab=GB}
N 1060 -140 960 -140 {}
C {lab_pin.sym} 960 -140 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 760 -110 760 -60 {}
N 1060 -110 1060 -60 {}
N 760 -60 910 -60 {}
N 910 -60 1060 -60 {}
N 910 -60 910 0 {}
C {lab_wire.sym} 840 -60 0 0 {name=l35 sig_type=std_logic lab=T}
T {MT0-MT7: tail, 8 copies of the 10 uA VBN unit (w 1 l 1) = 80 uA} 620 220 0 0 0.2 0.2 {}
N 640 0 880 0 {}
N 880 0 910 0 {}
N 910 0 1120 0 {}
N 1120 0 1360 0 {}
N 1360 0 1600 0 {}
N 1600 0 1840 0 {}
N 1840 0 2080 0 {}
N 2080 0 2320 0 {}
N 560 100 600 100 {}
N 600 100 840 100 {}
N 840 100 1080 100 {}
N 1080 100 1320 100 {}
N 1320 100 1560 100 {}
N 1560 100 1800 100 {}
N 1800 100 2040 100 {}
N 2040 100 2280 100 {}
C {lab_pin.sym} 560 100 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 30 0 0 {name=MT0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 30 600 100 {}
N 640 60 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 640 30 740 30 {}
C {lab_pin.sym} 740 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 30 0 0 {name=MT1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 30 840 100 {}
N 880 60 880 80 {}
C {lab_pin.sym} 880 80 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 880 30 980 30 {}
C {lab_pin.sym} 980 30 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 30 0 0 {name=MT2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 30 1080 100 {}
N 1120 60 1120 80 {}
C {lab_pin.sym} 1120 80 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1120 30 1220 30 {}
C {lab_pin.sym} 1220 30 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 30 0 0 {name=MT3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 30 1320 100 {}
N 1360 60 1360 80 {}
C {lab_pin.sym} 1360 80 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1360 30 1460 30 {}
C {lab_pin.sym} 1460 30 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 30 0 0 {name=MT4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 30 1560 100 {}
N 1600 60 1600 80 {}
C {lab_pin.sym} 1600 80 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1600 30 1700 30 {}
C {lab_pin.sym} 1700 30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 30 0 0 {name=MT5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 30 1800 100 {}
N 1840 60 1840 80 {}
C {lab_pin.sym} 1840 80 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1840 30 1940 30 {}
C {lab_pin.sym} 1940 30 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 30 0 0 {name=MT6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 30 2040 100 {}
N 2080 60 2080 80 {}
C {lab_pin.sym} 2080 80 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 2080 30 2180 30 {}
C {lab_pin.sym} 2180 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 30 0 0 {name=MT7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2280 30 2280 100 {}
N 2320 60 2320 80 {}
C {lab_pin.sym} 2320 80 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 2320 30 2420 30 {}
C {lab_pin.sym} 2420 30 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {StrongARM latch. MA, MB: latch pair, w 2 minimum l: fast, its offset
divided by the preamp's gain. MC: clocked tail, w 4: low VDS when on.
MNA, MNB, MPA, MPB: cross-coupled inverters, 1 um: regeneration
tau ~20 ps at tt. MRYA-MRXB: precharge to VDD while CLK is low, 0.5 um} 2660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -300 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -300 0 1 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2800 -330 2800 -400 {}
N 3000 -330 3000 -400 {}
N 2800 -300 2900 -300 {}
N 2900 -300 3000 -300 {}
C {lab_wire.sym} 2900 -300 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -180 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -180 0 1 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 -180 2900 -180 {}
N 2900 -180 3000 -180 {}
C {lab_wire.sym} 2900 -180 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 2800 -270 2800 -240 {}
N 2800 -240 2800 -210 {}
N 3000 -270 3000 -240 {}
N 3000 -240 3000 -210 {}
N 2800 -240 2860 -240 {}
C {lab_pin.sym} 2860 -240 0 1 {name=l55 sig_type=std_logic lab=YA}
N 3000 -240 2940 -240 {}
C {lab_pin.sym} 2940 -240 0 0 {name=l56 sig_type=std_logic lab=YB}
N 2760 -300 2740 -300 {}
N 2740 -300 2740 -180 {}
N 2740 -180 2760 -180 {}
N 2740 -240 2700 -240 {}
C {lab_pin.sym} 2700 -240 0 0 {name=l57 sig_type=std_logic lab=YB}
N 3040 -300 3060 -300 {}
N 3060 -300 3060 -180 {}
N 3060 -180 3040 -180 {}
N 3060 -240 3100 -240 {}
C {lab_pin.sym} 3100 -240 0 1 {name=l58 sig_type=std_logic lab=YA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -60 0 0 {name=MA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -60 0 1 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 -150 2800 -120 {}
N 2800 -120 2800 -90 {}
N 2800 -120 2860 -120 {}
C {lab_pin.sym} 2860 -120 0 1 {name=l59 sig_type=std_logic lab=XA}
N 3000 -150 3000 -120 {}
N 3000 -120 3000 -90 {}
N 3000 -120 2940 -120 {}
C {lab_pin.sym} 2940 -120 0 0 {name=l60 sig_type=std_logic lab=XB}
N 2800 -60 2900 -60 {}
N 2900 -60 3000 -60 {}
C {lab_wire.sym} 2900 -60 0 0 {name=l61 sig_type=std_logic lab=VSS}
N 2760 -60 2720 -60 {}
C {lab_pin.sym} 2720 -60 0 0 {name=l62 sig_type=std_logic lab=O2}
N 3040 -60 3080 -60 {}
C {lab_pin.sym} 3080 -60 0 1 {name=l63 sig_type=std_logic lab=O1}
N 2800 -30 2800 0 {}
N 3000 -30 3000 0 {}
N 2800 0 2900 0 {}
N 2900 0 3000 0 {}
N 2900 0 2900 30 {}
C {lab_wire.sym} 2850 0 0 0 {name=l64 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 60 0 0 {name=MC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 60 2840 60 {}
C {lab_pin.sym} 2840 60 0 0 {name=l65 sig_type=std_logic lab=CLK}
N 2900 60 3000 60 {}
C {lab_pin.sym} 3000 60 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 2900 90 2900 110 {}
C {lab_pin.sym} 2900 110 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MRYA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 170 3220 150 {}
C {lab_pin.sym} 3220 150 0 0 {name=l68 sig_type=std_logic lab=VDD}
N 3180 200 3160 200 {}
C {lab_pin.sym} 3160 200 0 0 {name=l69 sig_type=std_logic lab=CLK}
N 3220 230 3220 250 {}
C {lab_pin.sym} 3220 250 0 0 {name=l70 sig_type=std_logic lab=YA}
N 3220 200 3320 200 {}
C {lab_pin.sym} 3320 200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 200 0 0 {name=MRYB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 170 3520 150 {}
C {lab_pin.sym} 3520 150 0 0 {name=l72 sig_type=std_logic lab=VDD}
N 3480 200 3460 200 {}
C {lab_pin.sym} 3460 200 0 0 {name=l73 sig_type=std_logic lab=CLK}
N 3520 230 3520 250 {}
C {lab_pin.sym} 3520 250 0 0 {name=l74 sig_type=std_logic lab=YB}
N 3520 200 3620 200 {}
C {lab_pin.sym} 3620 200 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 200 0 0 {name=MRXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 170 3820 150 {}
C {lab_pin.sym} 3820 150 0 0 {name=l76 sig_type=std_logic lab=VDD}
N 3780 200 3760 200 {}
C {lab_pin.sym} 3760 200 0 0 {name=l77 sig_type=std_logic lab=CLK}
N 3820 230 3820 250 {}
C {lab_pin.sym} 3820 250 0 0 {name=l78 sig_type=std_logic lab=XA}
N 3820 200 3920 200 {}
C {lab_pin.sym} 3920 200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 200 0 0 {name=MRXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4120 170 4120 150 {}
C {lab_pin.sym} 4120 150 0 0 {name=l80 sig_type=std_logic lab=VDD}
N 4080 200 4060 200 {}
C {lab_pin.sym} 4060 200 0 0 {name=l81 sig_type=std_logic lab=CLK}
N 4120 230 4120 250 {}
C {lab_pin.sym} 4120 250 0 0 {name=l82 sig_type=std_logic lab=XB}
N 4120 200 4220 200 {}
C {lab_pin.sym} 4220 200 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {MBAP/MBAN, MBBP/MBBN: 0.5/0.5 um inverters on YA, YB: a load that does not
follow the latch state (a NAND input's did, and gave ~5 mV of hysteresis)} 3240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -300 0 0 {name=MBAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -180 0 0 {name=MBAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 -330 3300 -400 {}
N 3300 -300 3400 -300 {}
C {lab_pin.sym} 3400 -300 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 3300 -180 3400 -180 {}
C {lab_pin.sym} 3400 -180 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 3300 -150 3300 -130 {}
C {lab_pin.sym} 3300 -130 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 3300 -270 3300 -240 {}
N 3300 -240 3300 -210 {}
N 3300 -240 3360 -240 {}
C {lab_pin.sym} 3360 -240 0 1 {name=l87 sig_type=std_logic lab=SA}
N 3260 -300 3240 -300 {}
N 3240 -300 3240 -240 {}
N 3240 -240 3240 -180 {}
N 3240 -180 3260 -180 {}
N 3240 -240 3200 -240 {}
C {lab_pin.sym} 3200 -240 0 0 {name=l88 sig_type=std_logic lab=YA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -300 0 0 {name=MBBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -180 0 0 {name=MBBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3600 -330 3600 -400 {}
N 3600 -300 3700 -300 {}
C {lab_pin.sym} 3700 -300 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 3600 -180 3700 -180 {}
C {lab_pin.sym} 3700 -180 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 3600 -150 3600 -130 {}
C {lab_pin.sym} 3600 -130 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 3600 -270 3600 -240 {}
N 3600 -240 3600 -210 {}
N 3600 -240 3660 -240 {}
C {lab_pin.sym} 3660 -240 0 1 {name=l92 sig_type=std_logic lab=SB}
N 3560 -300 3540 -300 {}
N 3540 -300 3540 -240 {}
N 3540 -240 3540 -180 {}
N 3540 -180 3560 -180 {}
N 3540 -240 3500 -240 {}
C {lab_pin.sym} 3500 -240 0 0 {name=l93 sig_type=std_logic lab=YB}
T {NOR SR latch: PMOS 2 um in series, NMOS 0.5 um;
SA high sets (QBI low, QI high), SB high resets,
both low (precharge) hold} 3880 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3930 -300 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3950 -330 3950 -400 {}
N 3910 -300 3890 -300 {}
C {lab_pin.sym} 3890 -300 0 0 {name=l94 sig_type=std_logic lab=SA}
N 3950 -300 4050 -300 {}
C {lab_pin.sym} 4050 -300 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 3950 -270 3950 -230 {}
N 3950 -250 4010 -250 {}
C {lab_pin.sym} 4010 -250 0 1 {name=l96 sig_type=std_logic lab=NPS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3930 -200 0 0 {name=MPS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3910 -200 3890 -200 {}
C {lab_pin.sym} 3890 -200 0 0 {name=l97 sig_type=std_logic lab=QI}
N 3950 -200 4050 -200 {}
C {lab_pin.sym} 4050 -200 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 3950 -170 3950 -120 {}
N 3950 -120 3950 -90 {}
N 3950 -120 4210 -120 {}
N 4210 -120 4210 -90 {}
N 4210 -120 4290 -120 {}
C {lab_pin.sym} 4290 -120 0 1 {name=l99 sig_type=std_logic lab=QBI}
C {sg13g2_pr/sg13_lv_nmos.sym} 3930 -60 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3910 -60 3890 -60 {}
C {lab_pin.sym} 3890 -60 0 0 {name=l100 sig_type=std_logic lab=SA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 -60 0 1 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4250 -60 4270 -60 {}
C {lab_pin.sym} 4270 -60 0 1 {name=l101 sig_type=std_logic lab=QI}
N 3950 -60 4080 -60 {}
N 4080 -60 4210 -60 {}
C {lab_wire.sym} 4080 -60 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 3950 -30 3950 -10 {}
C {lab_pin.sym} 3950 -10 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 4210 -30 4210 -10 {}
C {lab_pin.sym} 4210 -10 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -300 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4500 -330 4500 -400 {}
N 4460 -300 4440 -300 {}
C {lab_pin.sym} 4440 -300 0 0 {name=l105 sig_type=std_logic lab=SB}
N 4500 -300 4600 -300 {}
C {lab_pin.sym} 4600 -300 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 4500 -270 4500 -230 {}
N 4500 -250 4560 -250 {}
C {lab_pin.sym} 4560 -250 0 1 {name=l107 sig_type=std_logic lab=NPR}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -200 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4460 -200 4440 -200 {}
C {lab_pin.sym} 4440 -200 0 0 {name=l108 sig_type=std_logic lab=QBI}
N 4500 -200 4600 -200 {}
C {lab_pin.sym} 4600 -200 0 1 {name=l109 sig_type=std_logic lab=VDD}
N 4500 -170 4500 -120 {}
N 4500 -120 4500 -90 {}
N 4500 -120 4760 -120 {}
N 4760 -120 4760 -90 {}
N 4760 -120 4840 -120 {}
C {lab_pin.sym} 4840 -120 0 1 {name=l110 sig_type=std_logic lab=QI}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -60 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4460 -60 4440 -60 {}
C {lab_pin.sym} 4440 -60 0 0 {name=l111 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 -60 0 1 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4800 -60 4820 -60 {}
C {lab_pin.sym} 4820 -60 0 1 {name=l112 sig_type=std_logic lab=QBI}
N 4500 -60 4630 -60 {}
N 4630 -60 4760 -60 {}
C {lab_wire.sym} 4630 -60 0 0 {name=l113 sig_type=std_logic lab=VSS}
N 4500 -30 4500 -10 {}
C {lab_pin.sym} 4500 -10 0 0 {name=l114 sig_type=std_logic lab=VSS}
N 4760 -30 4760 -10 {}
C {lab_pin.sym} 4760 -10 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {MOP/MON: output inverter, 2/1 um, drives the
logic's input buffer. MDP/MDN: dummy inverter,
loads QI as MOP/MON load QBI} 5000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -300 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 -180 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5100 -330 5100 -400 {}
N 5100 -300 5200 -300 {}
C {lab_pin.sym} 5200 -300 0 1 {name=l116 sig_type=std_logic lab=VDD}
N 5100 -180 5200 -180 {}
C {lab_pin.sym} 5200 -180 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 5100 -150 5100 -130 {}
C {lab_pin.sym} 5100 -130 0 0 {name=l118 sig_type=std_logic lab=VSS}
N 5100 -270 5100 -240 {}
N 5100 -240 5100 -210 {}
N 5100 -240 5220 -240 {}
N 5060 -300 5040 -300 {}
N 5040 -300 5040 -240 {}
N 5040 -240 5040 -180 {}
N 5040 -180 5060 -180 {}
N 5040 -240 5000 -240 {}
C {lab_pin.sym} 5000 -240 0 0 {name=l119 sig_type=std_logic lab=QBI}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -300 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 -180 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5400 -330 5400 -400 {}
N 5400 -300 5500 -300 {}
C {lab_pin.sym} 5500 -300 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 5400 -180 5500 -180 {}
C {lab_pin.sym} 5500 -180 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 5400 -150 5400 -130 {}
C {lab_pin.sym} 5400 -130 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 5400 -270 5400 -240 {}
N 5400 -240 5400 -210 {}
N 5400 -240 5460 -240 {}
C {lab_pin.sym} 5460 -240 0 1 {name=l123 sig_type=std_logic lab=QD}
N 5360 -300 5340 -300 {}
N 5340 -300 5340 -240 {}
N 5340 -240 5340 -180 {}
N 5340 -180 5360 -180 {}
N 5340 -240 5300 -240 {}
C {lab_pin.sym} 5300 -240 0 0 {name=l124 sig_type=std_logic lab=QI}
T {CW0-CW15: estimated wire loads: INP, INN 3 fF (from the post-amp outputs); GA, GB 2 fF (chopper to preamp gates);
O1, O2 2 fF (preamp to latch gates); T 2 fF; XA, XB, YA, YB 1 fF (latch nodes); SA, SB 2 fF (to the SR latch);
CLK 5 fF (MC and four precharge gates); Q 2 fF; VBN 5 fF (under the tail)} -440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 630 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -400 600 0 0 {name=lc0 sig_type=std_logic lab=INP}
C {lab_pin.sym} -400 660 0 0 {name=lv0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -260 630 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -260 600 0 0 {name=lc1 sig_type=std_logic lab=INN}
C {lab_pin.sym} -260 660 0 0 {name=lv1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -120 630 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -120 600 0 0 {name=lc2 sig_type=std_logic lab=GA}
C {lab_pin.sym} -120 660 0 0 {name=lv2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 20 630 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 20 600 0 0 {name=lc3 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 660 0 0 {name=lv3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 630 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 600 0 0 {name=lc4 sig_type=std_logic lab=O1}
C {lab_pin.sym} 160 660 0 0 {name=lv4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 630 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=lc5 sig_type=std_logic lab=O2}
C {lab_pin.sym} 300 660 0 0 {name=lv5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 630 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 600 0 0 {name=lc6 sig_type=std_logic lab=T}
C {lab_pin.sym} 440 660 0 0 {name=lv6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 580 630 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=lc7 sig_type=std_logic lab=XA}
C {lab_pin.sym} 580 660 0 0 {name=lv7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 630 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 600 0 0 {name=lc8 sig_type=std_logic lab=XB}
C {lab_pin.sym} 720 660 0 0 {name=lv8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 630 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=lc9 sig_type=std_logic lab=YA}
C {lab_pin.sym} 860 660 0 0 {name=lv9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 630 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 600 0 0 {name=lc10 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1000 660 0 0 {name=lv10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 630 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 600 0 0 {name=lc11 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1140 660 0 0 {name=lv11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 630 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=lc12 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1280 660 0 0 {name=lv12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 630 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 600 0 0 {name=lc13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 660 0 0 {name=lv13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 630 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 600 0 0 {name=lc14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1560 660 0 0 {name=lv14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 630 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 600 0 0 {name=lc15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 660 0 0 {name=lv15 sig_type=std_logic lab=VSS}
