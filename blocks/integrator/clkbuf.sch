v {xschem version=3.4.7 file_version=1.2
* Daelith: tapered clock buffer with true and complement outputs (cell clkbuf)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {OUT: three inverters; OUTB: a pass gate, then two inverters twice as wide, since OUTB drives the p gates} -500 -420 0 0 0.35 0.35 {}
T {pass gate, always on, in place of an inverter's delay} -120 -30 0 0 0.3 0.3 {}
N -80 -250 -120 -250 {lab=IN}
N 80 -250 120 -250 {lab=N1}
N -20 -310 -20 -340 {lab=DVDD}
N -20 -190 -20 -160 {lab=DVSS}
N 220 -250 180 -250 {lab=N1}
N 380 -250 420 -250 {lab=N2}
N 280 -310 280 -340 {lab=DVDD}
N 280 -190 280 -160 {lab=DVSS}
N 520 -250 480 -250 {lab=N2}
N 680 -250 720 -250 {lab=OUT}
N 580 -310 580 -340 {lab=DVDD}
N 580 -190 580 -160 {lab=DVSS}
N -20 80 -70 80 {lab=DVDD}
N 20 80 90 80 {lab=DVSS}
N 20 50 20 30 {lab=K1}
N 20 30 90 30 {lab=K1}
N 20 110 20 130 {lab=IN}
N 20 130 90 130 {lab=IN}
N -20 250 -70 250 {lab=DVSS}
N 20 250 90 250 {lab=DVDD}
N 20 220 20 200 {lab=K1}
N 20 200 90 200 {lab=K1}
N 20 280 20 300 {lab=IN}
N 20 300 90 300 {lab=IN}
N 220 150 180 150 {lab=K1}
N 380 150 420 150 {lab=K2}
N 280 90 280 60 {lab=DVDD}
N 280 210 280 240 {lab=DVSS}
N 520 150 480 150 {lab=K2}
N 680 150 720 150 {lab=OUTB}
N 580 90 580 60 {lab=DVDD}
N 580 210 580 240 {lab=DVSS}
C {blocks/integrator/inv.sym} 0 -250 0 0 {name=XA m=2}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l2 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 -340 0 1 {name=l3 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -20 -160 0 1 {name=l4 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 300 -250 0 0 {name=XB m=4}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l6 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l7 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l8 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 600 -250 0 0 {name=XC m=14}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l9 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l11 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l12 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MPN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -70 80 0 0 {name=l13 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 90 80 0 1 {name=l14 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 90 30 0 1 {name=l15 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 90 130 0 1 {name=l16 sig_type=std_logic lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPP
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
C {devices/lab_pin.sym} -70 250 0 0 {name=l17 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 90 250 0 1 {name=l18 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 90 200 0 1 {name=l19 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 90 300 0 1 {name=l20 sig_type=std_logic lab=IN}
C {blocks/integrator/inv.sym} 300 150 0 0 {name=XBB m=8}
C {devices/lab_pin.sym} 180 150 0 0 {name=l21 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 420 150 0 1 {name=l22 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 280 60 0 1 {name=l23 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 280 240 0 1 {name=l24 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 600 150 0 0 {name=XCB m=28}
C {devices/lab_pin.sym} 480 150 0 0 {name=l25 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 720 150 0 1 {name=l26 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 580 60 0 1 {name=l27 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 580 240 0 1 {name=l28 sig_type=std_logic lab=DVSS}
C {devices/ipin.sym} -500 -250 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -500 -210 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -500 -170 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -500 -130 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -500 -90 0 0 {name=p5 lab=DVSS}
