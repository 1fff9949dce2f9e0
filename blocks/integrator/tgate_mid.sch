v {xschem version=3.4.7 file_version=1.2
* Daelith: transmission-gate switch unit for nets near VCM, its n-well on a pin (cell tgate_mid)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {A is each device's drain (the smaller junction)} -400 -260 0 0 0.4 0.4 {}
T {The n-well sits at VCM in the top, so that the pfet keeps its drive near VCM} -400 -300 0 0 0.4 0.4 {}
N -20 -120 -70 -120 {lab=EN}
N 20 -120 90 -120 {lab=AVSS}
N 20 -150 20 -170 {lab=A}
N 20 -170 90 -170 {lab=A}
N 20 -90 20 -70 {lab=B}
N 20 -70 90 -70 {lab=B}
N -20 120 -70 120 {lab=ENB}
N 20 120 90 120 {lab=NW}
N 20 90 20 70 {lab=B}
N 20 70 90 70 {lab=B}
N 20 150 20 170 {lab=A}
N 20 170 90 170 {lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MN
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -70 -120 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 90 -120 0 1 {name=l2 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 90 -170 0 1 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 90 -70 0 1 {name=l4 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -70 120 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 90 120 0 1 {name=l6 sig_type=std_logic lab=NW}
C {devices/lab_pin.sym} 90 70 0 1 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 90 170 0 1 {name=l8 sig_type=std_logic lab=A}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -80 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -400 0 0 0 {name=p4 lab=B}
C {devices/iopin.sym} -400 40 0 0 {name=p5 lab=NW}
C {devices/iopin.sym} -400 80 0 0 {name=p6 lab=AVSS}
