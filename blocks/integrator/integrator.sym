v {xschem version=3.4.7 file_version=1.2
* Daelith: symbol of the double-sampled integrator (cell integrator); pins in the cell's port order
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -40 -160 -40 -140 {}
L 4 40 -160 40 -140 {}
L 4 -100 140 -100 160 {}
L 4 -60 140 -60 160 {}
L 4 -20 140 -20 160 {}
L 4 20 140 20 160 {}
L 4 60 140 60 160 {}
L 4 100 140 100 160 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INP dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VCM dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VREFP dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VREFN dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=IBIAS dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=P1 dir=in}
B 5 -62.5 157.5 -57.5 162.5 {name=P2 dir=in}
B 5 -22.5 157.5 -17.5 162.5 {name=RST dir=in}
B 5 17.5 157.5 22.5 162.5 {name=D dir=in}
B 5 -42.5 -162.5 -37.5 -157.5 {name=AVDD dir=inout}
B 5 57.5 157.5 62.5 162.5 {name=AVSS dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=DVDD dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=DVSS dir=inout}
T {INP} -116 -108 0 0 0.15 0.15 {}
T {INN} -116 -68 0 0 0.15 0.15 {}
T {VCM} -116 -28 0 0 0.15 0.15 {}
T {VREFP} -116 12 0 0 0.15 0.15 {}
T {VREFN} -116 52 0 0 0.15 0.15 {}
T {IBIAS} -116 92 0 0 0.15 0.15 {}
T {OUTP} 116 -28 0 1 0.15 0.15 {}
T {OUTN} 116 12 0 1 0.15 0.15 {}
T {AVDD} -36 -136 0 0 0.15 0.15 {}
T {DVDD} 44 -136 0 0 0.15 0.15 {}
T {P1} -96 120 0 0 0.15 0.15 {}
T {P2} -56 120 0 0 0.15 0.15 {}
T {RST} -16 120 0 0 0.15 0.15 {}
T {D} 24 120 0 0 0.15 0.15 {}
T {AVSS} 64 120 0 0 0.15 0.15 {}
T {DVSS} 104 120 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 10 -130 0 0 0.2 0.2 {}
