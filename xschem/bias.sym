v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IBIAS dir=in}
T {IBIAS} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VBN dir=out}
T {VBN} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBD dir=out}
T {VBD} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VBG dir=out}
T {VBG} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
T {VDD} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {VSS} -55 44 0 0 0.15 0.15 {}
T {bias} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
