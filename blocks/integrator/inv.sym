v {xschem version=3.4.7 file_version=1.2
* Daelith: inverter of the clock generator (cell inv)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 60 -20 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=DVDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=DVSS dir=inout}
T {A} -56 -6 0 0 0.15 0.15 {}
T {Y} 56 -6 0 1 0.15 0.15 {}
T {DVDD} -16 -38 0 0 0.15 0.15 {}
T {DVSS} -16 26 0 0 0.15 0.15 {}
T {@symname} -50 -8 0 0 0.25 0.25 {}
T {@name} -60 -84 0 0 0.2 0.2 {}
