v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -100 -20 100 -20 {}
L 4 -100 420 100 420 {}
L 4 -100 -20 -100 420 {}
L 4 100 -20 100 420 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=REFP dir=in}
L 4 -120 40 -100 40 {}
T {REFP} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=REFN dir=in}
L 4 -120 60 -100 60 {}
T {REFN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=PD dir=in}
L 4 -120 80 -100 80 {}
T {PD} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TAP1 dir=out}
L 4 -120 100 -100 100 {}
T {TAP1} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TAP2 dir=out}
L 4 -120 120 -100 120 {}
T {TAP2} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TAP3 dir=out}
L 4 -120 140 -100 140 {}
T {TAP3} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TAP4 dir=out}
L 4 -120 160 -100 160 {}
T {TAP4} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TAP5 dir=out}
L 4 -120 180 -100 180 {}
T {TAP5} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TAP6 dir=out}
L 4 -120 200 -100 200 {}
T {TAP6} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TAP7 dir=out}
L 4 -120 220 -100 220 {}
T {TAP7} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TAP8 dir=out}
L 4 -120 240 -100 240 {}
T {TAP8} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TAP9 dir=out}
L 4 -120 260 -100 260 {}
T {TAP9} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=TAP10 dir=out}
L 4 -120 280 -100 280 {}
T {TAP10} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TAP11 dir=out}
L 4 -120 300 -100 300 {}
T {TAP11} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TAP12 dir=out}
L 4 -120 320 -100 320 {}
T {TAP12} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TAP13 dir=out}
L 4 -120 340 -100 340 {}
T {TAP13} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=TAP14 dir=out}
L 4 -120 360 -100 360 {}
T {TAP14} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=TAP15 dir=out}
L 4 -120 380 -100 380 {}
T {TAP15} -95 374 0 0 0.15 0.15 {}
T {@symname} -60 425 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
