v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -150 80 150 {}
L 4 0 -170 0 -150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
T {VDD} 5 -146 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
T {VSS} 5 126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
T {INP} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
T {INN} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=REFP dir=in}
T {REFP} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=REFN dir=in}
T {REFN} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NBIAS dir=in}
T {NBIAS} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM5 dir=in}
T {TRIM5} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM4 dir=in}
T {TRIM4} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM3 dir=in}
T {TRIM3} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM2 dir=in}
T {TRIM2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM1 dir=in}
T {TRIM1} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM0 dir=in}
T {TRIM0} -75 94 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
T {OUTP} 40 -26 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
T {OUTN} 40 14 0 0 0.2 0.2 {}
T {@symname} -40 175 0 0 0.2 0.2 {}
T {@name} -40 -195 0 0 0.2 0.2 {}
