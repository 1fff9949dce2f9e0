v {xschem version=3.4.7 file_version=1.2
* Daelith: symbol of the integrator's OTA (cell ota); pins in the cell's port order
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 -20 {}
L 4 -80 80 80 20 {}
L 4 80 -20 80 20 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 0 -110 0 -50 {}
L 4 0 50 0 110 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCMFB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=AVDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=AVSS dir=inout}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {+} -74 -48 0 0 0.2 0.2 {}
T {-} -74 32 0 0 0.2 0.2 {}
T {INP} -118 -54 0 1 0.15 0.15 {}
T {INN} -118 26 0 1 0.15 0.15 {}
T {VCMFB} -118 -74 0 1 0.15 0.15 {}
T {IBIAS} -118 46 0 1 0.15 0.15 {}
T {OUTP} 104 -24 0 0 0.15 0.15 {}
T {OUTN} 104 12 0 0 0.15 0.15 {}
T {AVDD} 4 -110 0 0 0.15 0.15 {}
T {AVSS} 4 96 0 0 0.15 0.15 {}
