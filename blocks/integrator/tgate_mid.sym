v {xschem version=3.4.7 file_version=1.2
* Daelith: transmission-gate switch unit for nets near VCM, its n-well on a pin (cell tgate_mid)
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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 80 -40 60 -40 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 100 -20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ENB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=B dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=NW dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=AVSS dir=inout}
T {A} -56 -46 0 0 0.15 0.15 {}
T {EN} -56 -6 0 0 0.15 0.15 {}
T {ENB} -56 34 0 0 0.15 0.15 {}
T {B} 56 -46 0 1 0.15 0.15 {}
T {NW} -16 -78 0 0 0.15 0.15 {}
T {AVSS} -16 66 0 0 0.15 0.15 {}
T {@symname} -50 -8 0 0 0.25 0.25 {}
T {@name} -60 -124 0 0 0.2 0.2 {}
