v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 420 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=T1 dir=in}
T {T1} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=T2 dir=in}
T {T2} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=T3 dir=in}
T {T3} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=T4 dir=in}
T {T4} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=T5 dir=in}
T {T5} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=T6 dir=in}
T {T6} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=T7 dir=in}
T {T7} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=T8 dir=in}
T {T8} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=T9 dir=in}
T {T9} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=T10 dir=in}
T {T10} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=T11 dir=in}
T {T11} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=T12 dir=in}
T {T12} -95 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=T13 dir=in}
T {T13} -95 274 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=T14 dir=in}
T {T14} -95 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=T15 dir=in}
T {T15} -95 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=FIRE dir=in}
T {FIRE} -95 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=CAPTURE dir=in}
T {CAPTURE} -95 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=PD dir=in}
T {PD} -95 374 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=CODE3 dir=out}
T {CODE3} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=CODE2 dir=out}
T {CODE2} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=CODE1 dir=out}
T {CODE1} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=CODE0 dir=out}
T {CODE0} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=VALID dir=out}
T {VALID} 95 74 0 1 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
