v {xschem version=3.4.7 file_version=1.2
* Daelith: switched-capacitor CMFB of the integrator (cell cmfb)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 120 -100 100 -100 {}
L 4 120 -60 100 -60 {}
L 4 120 -20 100 -20 {}
L 4 -60 -160 -60 -140 {}
L 4 -60 160 -60 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VCM dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VB dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=P1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=P1B dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=P2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=P2B dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTP dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTN dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VCMFB dir=out}
B 5 -62.5 -162.5 -57.5 -157.5 {name=AVDD dir=inout}
B 5 -62.5 157.5 -57.5 162.5 {name=AVSS dir=inout}
T {VCM} -96 -106 0 0 0.15 0.15 {}
T {VB} -96 -66 0 0 0.15 0.15 {}
T {P1} -96 -26 0 0 0.15 0.15 {}
T {P1B} -96 14 0 0 0.15 0.15 {}
T {P2} -96 54 0 0 0.15 0.15 {}
T {P2B} -96 94 0 0 0.15 0.15 {}
T {OUTP} 96 -106 0 1 0.15 0.15 {}
T {OUTN} 96 -66 0 1 0.15 0.15 {}
T {VCMFB} 96 -26 0 1 0.15 0.15 {}
T {AVDD} -56 -138 0 0 0.15 0.15 {}
T {AVSS} -56 126 0 0 0.15 0.15 {}
T {@symname} -90 -8 0 0 0.25 0.25 {}
T {@name} -100 -184 0 0 0.2 0.2 {}
