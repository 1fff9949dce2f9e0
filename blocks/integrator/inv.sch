v {xschem version=3.4.7 file_version=1.2
* Daelith: inverter of the clock generator (cell inv)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
N -20 -100 -70 -100 {lab=A}
N 20 -100 90 -100 {lab=DVDD}
N 20 -130 20 -150 {lab=DVDD}
N 20 -150 90 -150 {lab=DVDD}
N 20 -70 20 -50 {lab=Y}
N 20 -50 90 -50 {lab=Y}
N -20 100 -70 100 {lab=A}
N 20 100 90 100 {lab=DVSS}
N 20 70 20 50 {lab=Y}
N 20 50 90 50 {lab=Y}
N 20 130 20 150 {lab=DVSS}
N 20 150 90 150 {lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP
W=2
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
C {devices/lab_pin.sym} -70 -100 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 90 -100 0 1 {name=l2 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 90 -150 0 1 {name=l3 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 90 -50 0 1 {name=l4 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN
W=1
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
C {devices/lab_pin.sym} -70 100 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 90 100 0 1 {name=l6 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 90 50 0 1 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 90 150 0 1 {name=l8 sig_type=std_logic lab=DVSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -60 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=DVDD}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=DVSS}
