v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -180 80 180 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=VDD dir=inout}
T {VDD} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VSS dir=inout}
T {VSS} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=INP dir=in}
T {INP} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=INN dir=in}
T {INN} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=REFP dir=in}
T {REFP} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=REFN dir=in}
T {REFN} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=NBIAS dir=in}
T {NBIAS} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM5 dir=in}
T {TRIM5} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM4 dir=in}
T {TRIM4} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM3 dir=in}
T {TRIM3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM2 dir=in}
T {TRIM2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIM1 dir=in}
T {TRIM1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TRIM0 dir=in}
T {TRIM0} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=STROBE dir=in}
T {STROBE} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=CONNECT dir=in}
T {CONNECT} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=Q dir=out}
T {Q} -75 144 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -205 0 0 0.2 0.2 {}
