v {xschem version=3.4.7 file_version=1.2
* Daelith: schematic of the test layout guard_ring_p_8x6 (one nfet_01v8 2/0.5 um in a p-tap ring)
}
G {}
K {}
V {}
S {}
E {}
T {guard_ring_p_8x6: the one device of the test layout, drawn in xschem so that LVS compares the layout with a netlist that carries junction areas} -200 -200 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=D}
N -40 0 -80 0 {lab=G}
N 0 30 0 60 {lab=S}
N 0 0 40 0 {lab=B}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M
W=2
L=0.5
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
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 40 0 0 0 {name=p4 lab=B}
