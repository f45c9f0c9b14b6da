v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 340 80 340 {}
L 4 -80 -20 -80 340 {}
L 4 80 -20 80 340 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=D1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=D2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=D3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=D4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=D5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=DH dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=DB0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=DB1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=DB2 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=DB3 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=DB4 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=DB5 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=DBH dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=HG dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=HGB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
B 5 -102.5 317.5 -97.5 322.5 {name=VBD dir=in}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 7 -100 0 -80 0 {}
T {D0} -75 -6 0 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {D1} -75 14 0 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {D2} -75 34 0 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {D3} -75 54 0 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {D4} -75 74 0 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
T {D5} -75 94 0 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
T {DH} -75 114 0 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
T {DB0} -75 134 0 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
T {DB1} -75 154 0 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
T {DB2} -75 174 0 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
T {DB3} -75 194 0 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
T {DB4} -75 214 0 0 0 0.2 0.2 {}
L 7 -100 240 -80 240 {}
T {DB5} -75 234 0 0 0 0.2 0.2 {}
L 7 -100 260 -80 260 {}
T {DBH} -75 254 0 0 0 0.2 0.2 {}
L 7 -100 280 -80 280 {}
T {HG} -75 274 0 0 0 0.2 0.2 {}
L 7 -100 300 -80 300 {}
T {HGB} -75 294 0 0 0 0.2 0.2 {}
L 7 -100 320 -80 320 {}
T {VBD} -75 314 0 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0 0.2 0.2 {}
L 7 80 20 100 20 {}
T {OUTN} 75 14 0 1 0 0.2 0.2 {}
L 7 80 40 100 40 {}
T {VDD} 75 34 0 1 0 0.2 0.2 {}
L 7 80 60 100 60 {}
T {VSS} 75 54 0 1 0 0.2 0.2 {}
T {idac} -60 -45 0 0 0 0.3 0.3 {}
T {@name} -60 345 0 0 0 0.2 0.2 {}
