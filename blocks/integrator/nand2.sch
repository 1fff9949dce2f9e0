v {xschem version=3.4.7 file_version=1.2
* Daelith: two-input NAND of the clock generator (cell nand2)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {A drives the nfet next to Y} -400 -300 0 0 0.4 0.4 {}
N -20 -150 -70 -150 {lab=A}
N 20 -150 90 -150 {lab=DVDD}
N 20 -180 20 -200 {lab=DVDD}
N 20 -200 90 -200 {lab=DVDD}
N 20 -120 20 -100 {lab=Y}
N 20 -100 90 -100 {lab=Y}
N 230 -150 180 -150 {lab=B}
N 270 -150 340 -150 {lab=DVDD}
N 270 -180 270 -200 {lab=DVDD}
N 270 -200 340 -200 {lab=DVDD}
N 270 -120 270 -100 {lab=Y}
N 270 -100 340 -100 {lab=Y}
N -20 50 -70 50 {lab=A}
N 20 50 90 50 {lab=DVSS}
N 20 20 20 0 {lab=Y}
N 20 0 90 0 {lab=Y}
N 20 80 20 100 {lab=NS}
N 20 100 90 100 {lab=NS}
N -20 200 -70 200 {lab=B}
N 20 200 90 200 {lab=DVSS}
N 20 170 20 150 {lab=NS}
N 20 150 90 150 {lab=NS}
N 20 230 20 250 {lab=DVSS}
N 20 250 90 250 {lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPA
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} -70 -150 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 90 -150 0 1 {name=l2 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 90 -200 0 1 {name=l3 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 90 -100 0 1 {name=l4 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=MPB
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 180 -150 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l6 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l7 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l8 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNA
W=3
L=0.15
nf=1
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
C {devices/lab_pin.sym} -70 50 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 90 50 0 1 {name=l10 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 90 0 0 1 {name=l11 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 90 100 0 1 {name=l12 sig_type=std_logic lab=NS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB
W=3
L=0.15
nf=1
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
C {devices/lab_pin.sym} -70 200 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 90 200 0 1 {name=l14 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 90 150 0 1 {name=l15 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 90 250 0 1 {name=l16 sig_type=std_logic lab=DVSS}
C {devices/ipin.sym} -400 -150 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -110 0 0 {name=p2 lab=B}
C {devices/opin.sym} -400 -70 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -400 10 0 0 {name=p5 lab=DVSS}
