v {xschem version=3.4.7 file_version=1.2
* Daelith: clock generator of the integrator (cell clkgen)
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
L 4 -100 -300 100 -300 {}
L 4 100 -300 100 300 {}
L 4 100 300 -100 300 {}
L 4 -100 300 -100 -300 {}
L 4 -120 -260 -100 -260 {}
L 4 -120 -220 -100 -220 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 120 -260 100 -260 {}
L 4 120 -220 100 -220 {}
L 4 120 -180 100 -180 {}
L 4 120 -140 100 -140 {}
L 4 120 -100 100 -100 {}
L 4 120 -60 100 -60 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 120 60 100 60 {}
L 4 120 100 100 100 {}
L 4 120 140 100 140 {}
L 4 120 180 100 180 {}
L 4 120 220 100 220 {}
L 4 120 260 100 260 {}
L 4 -60 -320 -60 -300 {}
L 4 -60 320 -60 300 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=P1 dir=in}
B 5 -122.5 -222.5 -117.5 -217.5 {name=P2 dir=in}
B 5 -122.5 -182.5 -117.5 -177.5 {name=RST dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=D dir=in}
B 5 117.5 -262.5 122.5 -257.5 {name=P1E dir=out}
B 5 117.5 -222.5 122.5 -217.5 {name=P1EB dir=out}
B 5 117.5 -182.5 122.5 -177.5 {name=P1D dir=out}
B 5 117.5 -142.5 122.5 -137.5 {name=P1DB dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=P2E dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=P2EB dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=P2D dir=out}
B 5 117.5 17.5 122.5 22.5 {name=P2DB dir=out}
B 5 117.5 57.5 122.5 62.5 {name=RS dir=out}
B 5 117.5 97.5 122.5 102.5 {name=RSB dir=out}
B 5 117.5 137.5 122.5 142.5 {name=DH dir=out}
B 5 117.5 177.5 122.5 182.5 {name=DHB dir=out}
B 5 117.5 217.5 122.5 222.5 {name=DL dir=out}
B 5 117.5 257.5 122.5 262.5 {name=DLB dir=out}
B 5 -62.5 -322.5 -57.5 -317.5 {name=DVDD dir=inout}
B 5 -62.5 317.5 -57.5 322.5 {name=DVSS dir=inout}
T {P1} -96 -266 0 0 0.15 0.15 {}
T {P2} -96 -226 0 0 0.15 0.15 {}
T {RST} -96 -186 0 0 0.15 0.15 {}
T {D} -96 -146 0 0 0.15 0.15 {}
T {P1E} 96 -266 0 1 0.15 0.15 {}
T {P1EB} 96 -226 0 1 0.15 0.15 {}
T {P1D} 96 -186 0 1 0.15 0.15 {}
T {P1DB} 96 -146 0 1 0.15 0.15 {}
T {P2E} 96 -106 0 1 0.15 0.15 {}
T {P2EB} 96 -66 0 1 0.15 0.15 {}
T {P2D} 96 -26 0 1 0.15 0.15 {}
T {P2DB} 96 14 0 1 0.15 0.15 {}
T {RS} 96 54 0 1 0.15 0.15 {}
T {RSB} 96 94 0 1 0.15 0.15 {}
T {DH} 96 134 0 1 0.15 0.15 {}
T {DHB} 96 174 0 1 0.15 0.15 {}
T {DL} 96 214 0 1 0.15 0.15 {}
T {DLB} 96 254 0 1 0.15 0.15 {}
T {DVDD} -56 -298 0 0 0.15 0.15 {}
T {DVSS} -56 286 0 0 0.15 0.15 {}
T {@symname} -90 -8 0 0 0.25 0.25 {}
T {@name} -100 -344 0 0 0.2 0.2 {}
