v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postamp: degenerated NMOS pair with rppd loads, a triode PMOS across each load} -100 -560 0 0 0.4 0.4 {}
T {Gain 2(RL||Ron)/(2/gm + Rdeg) = 1.32 at tt; CDEG across RDEG lifts it near 1 GHz.
OUTP-OUTN rises with INP-INN; output CM about VDD-0.3 V. The IDAC lands on OUTP and OUTN.} -100 -510 0 0 0.25 0.25 {}
C {ipin.sym} -100 -40 0 0 {name=p1 lab=INP}
C {ipin.sym} 1000 -40 0 1 {name=p2 lab=INN}
C {opin.sym} 1000 -150 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1000 -110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -100 140 0 0 {name=p5 lab=VBN}
C {iopin.sym} -100 -320 0 1 {name=p6 lab=VDD}
C {iopin.sym} -100 240 0 1 {name=p7 lab=VSS}
N -100 240 1000 240 {}
T {RL1, RL2: loads 500 Ohm (w 3 l 5.55; w 3 for matching), ~400 Ohm with the PMOS across: CM VDD-0.31 V at 0.83 mA.
MPL1, MPL2: triode PMOS across the loads, gate on VSS, w 6.5 l 0.5, ~2.0 kOhm at tt. Its Ron rises with temperature
and falls with supply, so the load lifts the gain hot and at low supply, where the CTLE and the pair lose it.} -100 -420 0 0 0.2 0.2 {}
N -100 -320 1000 -320 {}
C {sg13g2_pr/rppd.sym} 60 -220 0 1 {name=RL1 w=3e-6 l=5.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 60 -250 60 -320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MPL1 l=0.5e-6 w=6.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -250 180 -320 {}
N 140 -220 125 -220 {}
C {lab_pin.sym} 125 -220 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 180 -220 290 -220 {}
C {lab_pin.sym} 290 -220 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 60 -190 60 -150 {}
N 180 -190 180 -150 {}
N 60 -150 180 -150 {}
N 180 -150 180 -70 {}
N -40 -150 0 -150 {}
N 0 -150 60 -150 {}
C {lab_pin.sym} -40 -150 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 0 -120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
N 0 -90 0 -70 {}
C {lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 0 {name=M1 l=0.25e-6 w=400e-6 ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1, M2: pair, w 400 l 0.25, 40 fingers:
gm + gmb 18 mS at 0.83 mA (tt), gm Rdeg/2 ~3.4;
100 um2 for a sub-mV pair offset} -100 0 0 0 0.2 0.2 {}
N -100 -40 140 -40 {}
N 180 -40 290 -40 {}
C {lab_pin.sym} 290 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 180 -10 180 40 {}
N 180 40 180 110 {}
N 180 40 250 40 {}
N 250 40 340 40 {}
C {lab_wire.sym} 300 40 0 0 {name=l6 sig_type=std_logic lab=SA}
C {sg13g2_pr/cap_cpara.sym} 250 70 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 250 100 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 140 0 0 {name=MT1 l=2e-6 w=2e-6 ng=1 m=75 model=sg13_lv_nmos spiceprefix=X}
N 180 170 180 240 {}
N 140 140 100 140 {}
C {lab_pin.sym} 100 140 0 0 {name=l8 sig_type=std_logic lab=VBN}
N 180 140 290 140 {}
C {lab_pin.sym} 290 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 340 -60 340 40 {}
N 340 40 340 130 {}
N 340 -60 420 -60 {}
N 340 130 420 130 {}
C {sg13g2_pr/cap_cmim.sym} 450 -60 3 0 {name=CDEG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 450 130 3 0 {name=RDEG w=2e-6 l=2.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 480 -60 560 -60 {}
N 480 130 560 130 {}
N 560 -60 560 40 {}
N 560 40 560 130 {}
N 560 40 650 40 {}
N 650 40 720 40 {}
C {lab_wire.sym} 600 40 0 0 {name=l10 sig_type=std_logic lab=SB}
C {sg13g2_pr/cap_cpara.sym} 650 70 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 650 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -40 0 1 {name=M2 l=0.25e-6 w=400e-6 ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -40 1000 -40 {}
N 720 -40 610 -40 {}
C {lab_pin.sym} 610 -40 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 720 -10 720 40 {}
N 720 40 720 110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 140 0 1 {name=MT2 l=2e-6 w=2e-6 ng=1 m=75 model=sg13_lv_nmos spiceprefix=X}
T {MT1, MT2: tails, 75 VBG units each (w 2 l 2;
l 2 for output resistance): 0.83 mA at tt} 820 170 0 0 0.2 0.2 {}
N 720 170 720 240 {}
N 760 140 800 140 {}
C {lab_pin.sym} 800 140 0 1 {name=l13 sig_type=std_logic lab=VBN}
N 720 140 610 140 {}
C {lab_pin.sym} 610 140 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -220 0 1 {name=MPL2 l=0.5e-6 w=6.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -250 720 -320 {}
N 760 -220 775 -220 {}
C {lab_pin.sym} 775 -220 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 720 -220 610 -220 {}
C {lab_pin.sym} 610 -220 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 840 -220 0 0 {name=RL2 w=3e-6 l=5.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 840 -250 840 -320 {}
N 840 -190 840 -150 {}
N 720 -190 720 -150 {}
N 720 -150 840 -150 {}
N 720 -150 720 -70 {}
N 840 -150 920 -150 {}
N 920 -150 1000 -150 {}
C {sg13g2_pr/cap_cpara.sym} 920 -120 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
N 920 -90 920 -70 {}
C {lab_pin.sym} 920 -70 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {RDEG 381 Ohm (w 2 l 2.68): sets the gain, 1.32 at tt (1.21-1.37 over corners and crossings).
CDEG 0.6 pF across RDEG: zero ~0.75 GHz against the output pole (RL x the 100 fF pin, comparator and IDAC).
CW1-CW4: estimated wire loads: the output nets 5 fF, the source nets 3 fF.} 520 290 0 0 0.2 0.2 {}
