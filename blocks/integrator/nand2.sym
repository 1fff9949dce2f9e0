v {xschem version=3.4.7 file_version=1.2
* Daelith: two-input NAND of the clock generator (cell nand2)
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 -20 60 -20 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 80 -20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=DVDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=DVSS dir=inout}
T {A} -56 -26 0 0 0.15 0.15 {}
T {B} -56 14 0 0 0.15 0.15 {}
T {Y} 56 -26 0 1 0.15 0.15 {}
T {DVDD} -16 -58 0 0 0.15 0.15 {}
T {DVSS} -16 46 0 0 0.15 0.15 {}
T {@symname} -50 -8 0 0 0.25 0.25 {}
T {@name} -60 -104 0 0 0.2 0.2 {}
