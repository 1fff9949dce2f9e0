v {xschem version=3.4.7 file_version=1.2
* Daelith: tapered clock buffer with true and complement outputs (cell clkbuf)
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 80 -40 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTB dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=DVDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=DVSS dir=inout}
T {IN} -76 -26 0 0 0.15 0.15 {}
T {OUT} 76 -26 0 1 0.15 0.15 {}
T {OUTB} 76 14 0 1 0.15 0.15 {}
T {DVDD} -36 -58 0 0 0.15 0.15 {}
T {DVSS} -36 46 0 0 0.15 0.15 {}
T {@symname} -70 -8 0 0 0.25 0.25 {}
T {@name} -80 -104 0 0 0.2 0.2 {}
