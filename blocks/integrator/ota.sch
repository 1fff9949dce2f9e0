v {xschem version=3.4.7 file_version=1.2
* Daelith: the integrator's OTA (cell ota). Sizes are on the devices; docs/ota.md has the table.
}
G {}
K {}
V {}
S {}
E {}
T {pins} -1520 -680 0 0 0.4 0.4 {}
T {ota: fully differential folded cascode; n input pair M1 M2, tail M0, p sources M3 M4,} -1520 -900 0 0 0.5 0.5 {}
T {p cascodes M5 M6, n cascodes M7 M8, n sinks M9 M10 under the CMFB (VCMFB)} -1520 -860 0 0 0.5 0.5 {}
T {Sizes: W (um, all fingers), L (um), nf on each device: a first pass from a hand calculation (docs/ota.md), to be replaced by daelith/sizing/ota.py} -1520 -815 0 0 0.35 0.35 {}
T {bias: 20 uA into IBIAS, diode MB1; each branch 10 uA; VBP and VBN from low-voltage cascoded mirrors; VCP and VCN from long diodes} -1320 -770 0 0 0.35 0.35 {}
T {core} 300 -770 0 0 0.35 0.35 {}
N 350 -620 380 -620 {}
N 420 -620 490 -620 {}
N 350 -480 380 -480 {}
N 420 -480 490 -480 {}
N 350 -340 380 -340 {}
N 420 -340 490 -340 {}
N 350 -200 380 -200 {}
N 420 -200 490 -200 {}
N 420 -720 420 -650 {lab=AVDD}
N 420 -590 420 -550 {lab=FOLDN}
N 420 -550 420 -510 {lab=FOLDN}
N 420 -450 420 -410 {lab=OUTN}
N 420 -410 420 -370 {lab=OUTN}
N 420 -310 420 -270 {lab=SN}
N 420 -270 420 -230 {lab=SN}
N 420 -170 420 -100 {lab=AVSS}
N 1130 -620 1100 -620 {}
N 1060 -620 990 -620 {}
N 1130 -480 1100 -480 {}
N 1060 -480 990 -480 {}
N 1130 -340 1100 -340 {}
N 1060 -340 990 -340 {}
N 1130 -200 1100 -200 {}
N 1060 -200 990 -200 {}
N 1060 -720 1060 -650 {lab=AVDD}
N 1060 -590 1060 -550 {lab=FOLDP}
N 1060 -550 1060 -510 {lab=FOLDP}
N 1060 -450 1060 -410 {lab=OUTP}
N 1060 -410 1060 -370 {lab=OUTP}
N 1060 -310 1060 -270 {lab=SP}
N 1060 -270 1060 -230 {lab=SP}
N 1060 -170 1060 -100 {lab=AVSS}
N 530 -400 560 -400 {}
N 600 -400 670 -400 {}
N 950 -400 920 -400 {}
N 880 -400 810 -400 {}
N 670 -200 700 -200 {}
N 740 -200 810 -200 {}
N 420 -550 600 -550 {lab=FOLDN}
N 600 -550 600 -430 {lab=FOLDN}
N 1060 -550 880 -550 {lab=FOLDP}
N 880 -550 880 -430 {lab=FOLDP}
N 600 -370 600 -300 {lab=TAIL}
N 600 -300 740 -300 {lab=TAIL}
N 880 -370 880 -300 {lab=TAIL}
N 880 -300 740 -300 {lab=TAIL}
N 740 -300 740 -230 {lab=TAIL}
N 740 -170 740 -100 {lab=AVSS}
N 300 -720 1180 -720 {lab=AVDD}
N 300 -100 1180 -100 {lab=AVSS}
N 420 -410 280 -410 {lab=OUTN}
N 1060 -410 1200 -410 {lab=OUTP}
N 420 -270 320 -270 {lab=SN}
N 1060 -270 1160 -270 {lab=SP}
N -1240 -200 -1170 -200 {}
N -1280 -200 -1300 -200 {lab=IBIAS}
N -1300 -200 -1300 -260 {lab=IBIAS}
N -1300 -260 -1240 -260 {lab=IBIAS}
N -1240 -230 -1240 -260 {lab=IBIAS}
N -1240 -170 -1240 -100 {lab=AVSS}
N -1240 -260 -1240 -400 {lab=IBIAS}
N -1050 -200 -1020 -200 {}
N -980 -200 -910 -200 {}
N -980 -170 -980 -100 {lab=AVSS}
N -1050 -620 -1020 -620 {}
N -980 -620 -910 -620 {}
N -1050 -480 -1020 -480 {}
N -980 -480 -910 -480 {}
N -980 -720 -980 -650 {lab=AVDD}
N -980 -590 -980 -510 {lab=NP1}
N -980 -450 -980 -230 {lab=VBP}
N -980 -360 -900 -360 {lab=VBP}
N -790 -200 -760 -200 {}
N -720 -200 -650 -200 {}
N -720 -170 -720 -100 {lab=AVSS}
N -720 -620 -650 -620 {}
N -760 -620 -780 -620 {lab=VCP}
N -780 -620 -780 -560 {lab=VCP}
N -780 -560 -720 -560 {lab=VCP}
N -720 -590 -720 -560 {lab=VCP}
N -720 -650 -720 -720 {lab=AVDD}
N -720 -560 -720 -230 {lab=VCP}
N -720 -360 -640 -360 {lab=VCP}
N -460 -200 -390 -200 {}
N -500 -200 -520 -200 {lab=VBN}
N -520 -200 -520 -260 {lab=VBN}
N -520 -260 -460 -260 {lab=VBN}
N -460 -230 -460 -260 {lab=VBN}
N -460 -170 -460 -100 {lab=AVSS}
N -530 -620 -500 -620 {}
N -460 -620 -390 -620 {}
N -530 -480 -500 -480 {}
N -460 -480 -390 -480 {}
N -460 -720 -460 -650 {lab=AVDD}
N -460 -590 -460 -510 {lab=NP2}
N -460 -450 -460 -260 {lab=VBN}
N -460 -360 -380 -360 {lab=VBN}
N -200 -200 -130 -200 {}
N -240 -200 -260 -200 {lab=VCN}
N -260 -200 -260 -260 {lab=VCN}
N -260 -260 -200 -260 {lab=VCN}
N -200 -230 -200 -260 {lab=VCN}
N -200 -170 -200 -100 {lab=AVSS}
N -270 -620 -240 -620 {}
N -200 -620 -130 -620 {}
N -270 -480 -240 -480 {}
N -200 -480 -130 -480 {}
N -200 -720 -200 -650 {lab=AVDD}
N -200 -590 -200 -510 {lab=NP3}
N -200 -450 -200 -260 {lab=VCN}
N -200 -360 -120 -360 {lab=VCN}
N -1320 -720 -160 -720 {lab=AVDD}
N -1320 -100 -160 -100 {lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -620 0 0 {name=M3
W=240
L=1
nf=24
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
C {devices/lab_pin.sym} 350 -620 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 490 -620 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=M5
W=120
L=0.5
nf=12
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
C {devices/lab_pin.sym} 350 -480 0 0 {name=l3 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 490 -480 0 1 {name=l4 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M7
W=60
L=0.5
nf=6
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
C {devices/lab_pin.sym} 350 -340 0 0 {name=l5 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 490 -340 0 1 {name=l6 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M9
W=80
L=1
nf=8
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
C {devices/lab_pin.sym} 350 -200 0 0 {name=l7 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 490 -200 0 1 {name=l8 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -620 0 1 {name=M4
W=240
L=1
nf=24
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
C {devices/lab_pin.sym} 1130 -620 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 990 -620 0 0 {name=l10 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -480 0 1 {name=M6
W=120
L=0.5
nf=12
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
C {devices/lab_pin.sym} 1130 -480 0 1 {name=l11 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 990 -480 0 0 {name=l12 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -340 0 1 {name=M8
W=60
L=0.5
nf=6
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
C {devices/lab_pin.sym} 1130 -340 0 1 {name=l13 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 990 -340 0 0 {name=l14 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 1 {name=M10
W=80
L=1
nf=8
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
C {devices/lab_pin.sym} 1130 -200 0 1 {name=l15 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 990 -200 0 0 {name=l16 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -400 0 0 {name=M1
W=80
L=0.35
nf=8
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
C {devices/lab_pin.sym} 530 -400 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 670 -400 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 1 {name=M2
W=80
L=0.35
nf=8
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
C {devices/lab_pin.sym} 950 -400 0 1 {name=l19 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 810 -400 0 0 {name=l20 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M0
W=200
L=0.5
nf=20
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
C {devices/lab_pin.sym} 670 -200 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 810 -200 0 1 {name=l22 sig_type=std_logic lab=AVSS}
C {devices/lab_wire.sym} 520 -550 0 0 {name=lw1 sig_type=std_logic lab=FOLDN}
C {devices/lab_wire.sym} 960 -550 0 0 {name=lw2 sig_type=std_logic lab=FOLDP}
C {devices/lab_wire.sym} 670 -300 0 0 {name=lw3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 300 -720 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l24 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 280 -410 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l27 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l28 sig_type=std_logic lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} -1260 -200 0 0 {name=MB1
W=4
L=1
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
C {devices/lab_pin.sym} -1170 -200 0 1 {name=l29 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -1240 -400 1 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -200 0 0 {name=MB2
W=2
L=1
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
C {devices/lab_pin.sym} -1050 -200 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -910 -200 0 1 {name=l32 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -620 0 0 {name=MB3
W=6
L=1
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
C {devices/lab_pin.sym} -1050 -620 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -910 -620 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -480 0 0 {name=MB4
W=6
L=0.5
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
C {devices/lab_pin.sym} -1050 -480 0 0 {name=l35 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -910 -480 0 1 {name=l36 sig_type=std_logic lab=AVDD}
C {devices/lab_wire.sym} -980 -550 3 0 {name=lwNP1 sig_type=std_logic lab=NP1}
C {devices/lab_pin.sym} -900 -360 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -740 -200 0 0 {name=MB6
W=2
L=1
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
C {devices/lab_pin.sym} -790 -200 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -650 -200 0 1 {name=l39 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -740 -620 0 0 {name=MB5
W=2.8
L=2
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
C {devices/lab_pin.sym} -650 -620 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -640 -360 0 1 {name=l41 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} -480 -200 0 0 {name=MB7
W=5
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
C {devices/lab_pin.sym} -390 -200 0 1 {name=l42 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -480 -620 0 0 {name=MB8
W=6
L=1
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
C {devices/lab_pin.sym} -530 -620 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -390 -620 0 1 {name=l44 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} -480 -480 0 0 {name=MB9
W=6
L=0.5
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
C {devices/lab_pin.sym} -530 -480 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -390 -480 0 1 {name=l46 sig_type=std_logic lab=AVDD}
C {devices/lab_wire.sym} -460 -550 3 0 {name=lwNP2 sig_type=std_logic lab=NP2}
C {devices/lab_pin.sym} -380 -360 0 1 {name=l47 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} -220 -200 0 0 {name=MB10
W=0.42
L=1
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
C {devices/lab_pin.sym} -130 -200 0 1 {name=l48 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -220 -620 0 0 {name=MB11
W=6
L=1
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
C {devices/lab_pin.sym} -270 -620 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -130 -620 0 1 {name=l50 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} -220 -480 0 0 {name=MB12
W=6
L=0.5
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
C {devices/lab_pin.sym} -270 -480 0 0 {name=l51 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -130 -480 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {devices/lab_wire.sym} -200 -550 3 0 {name=lwNP3 sig_type=std_logic lab=NP3}
C {devices/lab_pin.sym} -120 -360 0 1 {name=l53 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -1320 -720 0 0 {name=l54 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1320 -100 0 0 {name=l55 sig_type=std_logic lab=AVSS}
C {devices/ipin.sym} -1500 -620 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1500 -580 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1500 -540 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -1500 -500 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1500 -460 0 0 {name=p5 lab=VCMFB}
C {devices/ipin.sym} -1500 -420 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -1500 -380 0 0 {name=p7 lab=AVDD}
C {devices/iopin.sym} -1500 -340 0 0 {name=p8 lab=AVSS}
