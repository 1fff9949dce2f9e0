v {xschem version=3.4.7 file_version=1.2
* Daelith: the integrator's OTA (cell ota). Sizes are on the devices; docs/ota.md has the table.
}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential folded cascode; n input pair M1 M2, tail M0, p sources M3 M4,} -1520 -1100 0 0 0.5 0.5 {}
T {p cascodes M5 M6, n cascodes M7 M8, n sinks M9 M10 under the CMFB (VCMFB)} -1520 -1060 0 0 0.5 0.5 {}
T {Sizes: W (um, all fingers of one instance), L (um), nf, mult on each device, from daelith.sizing.ota (make sizing; docs/ota_sizing.md)} -1520 -1015 0 0 0.35 0.35 {}
T {bias: 20 uA into IBIAS, diode MB1 (2 units); every mirror in 10 uA units; VBP, VBN from cascoded p mirrors, VCP and VCN from self-cascode stacks} -1520 -975 0 0 0.35 0.35 {}
T {core} 300 -900 0 0 0.35 0.35 {}
T {bias} -1520 -900 0 0 0.35 0.35 {}
T {pins} -1520 -680 0 0 0.4 0.4 {}
N 330 -780 380 -780 {lab=VBP}
N 420 -780 490 -780 {lab=AVDD}
N 420 -810 420 -830 {lab=AVDD}
N 420 -830 490 -830 {lab=AVDD}
N 420 -750 420 -730 {lab=FOLDN}
N 420 -730 490 -730 {lab=FOLDN}
N 330 -600 380 -600 {lab=VCP}
N 420 -600 490 -600 {lab=AVDD}
N 420 -630 420 -650 {lab=FOLDN}
N 420 -650 490 -650 {lab=FOLDN}
N 420 -570 420 -550 {lab=OUTN}
N 420 -550 490 -550 {lab=OUTN}
N 330 -420 380 -420 {lab=VCN}
N 420 -420 490 -420 {lab=AVSS}
N 420 -450 420 -470 {lab=OUTN}
N 420 -470 490 -470 {lab=OUTN}
N 420 -390 420 -370 {lab=SN}
N 420 -370 490 -370 {lab=SN}
N 330 -240 380 -240 {lab=VCMFB}
N 420 -240 490 -240 {lab=AVSS}
N 420 -270 420 -290 {lab=SN}
N 420 -290 490 -290 {lab=SN}
N 420 -210 420 -190 {lab=AVSS}
N 420 -190 490 -190 {lab=AVSS}
N 650 -780 700 -780 {lab=INP}
N 740 -780 810 -780 {lab=AVSS}
N 740 -810 740 -830 {lab=FOLDN}
N 740 -830 810 -830 {lab=FOLDN}
N 740 -750 740 -730 {lab=TAIL}
N 740 -730 810 -730 {lab=TAIL}
N 650 -600 700 -600 {lab=VBN}
N 740 -600 810 -600 {lab=AVSS}
N 740 -630 740 -650 {lab=TAIL}
N 740 -650 810 -650 {lab=TAIL}
N 740 -570 740 -550 {lab=AVSS}
N 740 -550 810 -550 {lab=AVSS}
N 970 -780 1020 -780 {lab=INN}
N 1060 -780 1130 -780 {lab=AVSS}
N 1060 -810 1060 -830 {lab=FOLDP}
N 1060 -830 1130 -830 {lab=FOLDP}
N 1060 -750 1060 -730 {lab=TAIL}
N 1060 -730 1130 -730 {lab=TAIL}
N 1290 -780 1340 -780 {lab=VBP}
N 1380 -780 1450 -780 {lab=AVDD}
N 1380 -810 1380 -830 {lab=AVDD}
N 1380 -830 1450 -830 {lab=AVDD}
N 1380 -750 1380 -730 {lab=FOLDP}
N 1380 -730 1450 -730 {lab=FOLDP}
N 1290 -600 1340 -600 {lab=VCP}
N 1380 -600 1450 -600 {lab=AVDD}
N 1380 -630 1380 -650 {lab=FOLDP}
N 1380 -650 1450 -650 {lab=FOLDP}
N 1380 -570 1380 -550 {lab=OUTP}
N 1380 -550 1450 -550 {lab=OUTP}
N 1290 -420 1340 -420 {lab=VCN}
N 1380 -420 1450 -420 {lab=AVSS}
N 1380 -450 1380 -470 {lab=OUTP}
N 1380 -470 1450 -470 {lab=OUTP}
N 1380 -390 1380 -370 {lab=SP}
N 1380 -370 1450 -370 {lab=SP}
N 1290 -240 1340 -240 {lab=VCMFB}
N 1380 -240 1450 -240 {lab=AVSS}
N 1380 -270 1380 -290 {lab=SP}
N 1380 -290 1450 -290 {lab=SP}
N 1380 -210 1380 -190 {lab=AVSS}
N 1380 -190 1450 -190 {lab=AVSS}
N -1370 -780 -1320 -780 {lab=IBIAS}
N -1280 -780 -1210 -780 {lab=AVSS}
N -1280 -810 -1280 -830 {lab=IBIAS}
N -1280 -830 -1210 -830 {lab=IBIAS}
N -1280 -750 -1280 -730 {lab=AVSS}
N -1280 -730 -1210 -730 {lab=AVSS}
N -1050 -780 -1000 -780 {lab=IBIAS}
N -960 -780 -890 -780 {lab=AVSS}
N -960 -810 -960 -830 {lab=VBP}
N -960 -830 -890 -830 {lab=VBP}
N -960 -750 -960 -730 {lab=AVSS}
N -960 -730 -890 -730 {lab=AVSS}
N -730 -780 -680 -780 {lab=VBP}
N -640 -780 -570 -780 {lab=AVDD}
N -640 -810 -640 -830 {lab=AVDD}
N -640 -830 -570 -830 {lab=AVDD}
N -640 -750 -640 -730 {lab=NB3}
N -640 -730 -570 -730 {lab=NB3}
N -410 -780 -360 -780 {lab=VCP}
N -320 -780 -250 -780 {lab=AVDD}
N -320 -810 -320 -830 {lab=NB3}
N -320 -830 -250 -830 {lab=NB3}
N -320 -750 -320 -730 {lab=VBP}
N -320 -730 -250 -730 {lab=VBP}
N -1370 -600 -1320 -600 {lab=IBIAS}
N -1280 -600 -1210 -600 {lab=AVSS}
N -1280 -630 -1280 -650 {lab=VCP}
N -1280 -650 -1210 -650 {lab=VCP}
N -1280 -570 -1280 -550 {lab=AVSS}
N -1280 -550 -1210 -550 {lab=AVSS}
N -1050 -600 -1000 -600 {lab=VCP}
N -960 -600 -890 -600 {lab=AVDD}
N -960 -630 -960 -650 {lab=AVDD}
N -960 -650 -890 -650 {lab=AVDD}
N -960 -570 -960 -550 {lab=NB6}
N -960 -550 -890 -550 {lab=NB6}
N -730 -600 -680 -600 {lab=VCP}
N -640 -600 -570 -600 {lab=AVDD}
N -640 -630 -640 -650 {lab=NB6}
N -640 -650 -570 -650 {lab=NB6}
N -640 -570 -640 -550 {lab=VCP}
N -640 -550 -570 -550 {lab=VCP}
N -410 -600 -360 -600 {lab=VBP}
N -320 -600 -250 -600 {lab=AVDD}
N -320 -630 -320 -650 {lab=AVDD}
N -320 -650 -250 -650 {lab=AVDD}
N -320 -570 -320 -550 {lab=NB8}
N -320 -550 -250 -550 {lab=NB8}
N -1370 -420 -1320 -420 {lab=VCP}
N -1280 -420 -1210 -420 {lab=AVDD}
N -1280 -450 -1280 -470 {lab=NB8}
N -1280 -470 -1210 -470 {lab=NB8}
N -1280 -390 -1280 -370 {lab=VBN}
N -1280 -370 -1210 -370 {lab=VBN}
N -1050 -420 -1000 -420 {lab=VBN}
N -960 -420 -890 -420 {lab=AVSS}
N -960 -450 -960 -470 {lab=VBN}
N -960 -470 -890 -470 {lab=VBN}
N -960 -390 -960 -370 {lab=AVSS}
N -960 -370 -890 -370 {lab=AVSS}
N -730 -420 -680 -420 {lab=VBP}
N -640 -420 -570 -420 {lab=AVDD}
N -640 -450 -640 -470 {lab=AVDD}
N -640 -470 -570 -470 {lab=AVDD}
N -640 -390 -640 -370 {lab=NB11}
N -640 -370 -570 -370 {lab=NB11}
N -410 -420 -360 -420 {lab=VCP}
N -320 -420 -250 -420 {lab=AVDD}
N -320 -450 -320 -470 {lab=NB11}
N -320 -470 -250 -470 {lab=NB11}
N -320 -390 -320 -370 {lab=VCN}
N -320 -370 -250 -370 {lab=VCN}
N -1370 -240 -1320 -240 {lab=VCN}
N -1280 -240 -1210 -240 {lab=AVSS}
N -1280 -270 -1280 -290 {lab=VCN}
N -1280 -290 -1210 -290 {lab=VCN}
N -1280 -210 -1280 -190 {lab=NB13}
N -1280 -190 -1210 -190 {lab=NB13}
N -1050 -240 -1000 -240 {lab=VCN}
N -960 -240 -890 -240 {lab=AVSS}
N -960 -270 -960 -290 {lab=NB13}
N -960 -290 -890 -290 {lab=NB13}
N -960 -210 -960 -190 {lab=AVSS}
N -960 -190 -890 -190 {lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -780 0 0 {name=M3
W=9.1
L=0.5
nf=2
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 330 -780 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 490 -780 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 490 -830 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 490 -730 0 1 {name=l4 sig_type=std_logic lab=FOLDN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M5
W=8.23
L=0.5
nf=2
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 330 -600 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 490 -600 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 490 -650 0 1 {name=l7 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 490 -550 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=M7
W=3.38
L=0.5
nf=1
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 330 -420 0 0 {name=l9 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 490 -420 0 1 {name=l10 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 490 -470 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 490 -370 0 1 {name=l12 sig_type=std_logic lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M9
W=82.92
L=0.5
nf=12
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
C {devices/lab_pin.sym} 330 -240 0 0 {name=l13 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 490 -240 0 1 {name=l14 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 490 -290 0 1 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 490 -190 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -780 0 0 {name=M1
W=171.6
L=0.3
nf=22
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
C {devices/lab_pin.sym} 650 -780 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 810 -780 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 810 -830 0 1 {name=l19 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 810 -730 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=M0
W=4.15
L=0.5
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 650 -600 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 810 -600 0 1 {name=l22 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 810 -650 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 810 -550 0 1 {name=l24 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -780 0 0 {name=M2
W=171.6
L=0.3
nf=22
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
C {devices/lab_pin.sym} 970 -780 0 0 {name=l25 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1130 -780 0 1 {name=l26 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1130 -830 0 1 {name=l27 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1130 -730 0 1 {name=l28 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -780 0 0 {name=M4
W=9.1
L=0.5
nf=2
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -780 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1450 -780 0 1 {name=l30 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1450 -830 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1450 -730 0 1 {name=l32 sig_type=std_logic lab=FOLDP}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -600 0 0 {name=M6
W=8.23
L=0.5
nf=2
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -600 0 0 {name=l33 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1450 -600 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1450 -650 0 1 {name=l35 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1450 -550 0 1 {name=l36 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -420 0 0 {name=M8
W=3.38
L=0.5
nf=1
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 -420 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1450 -420 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1450 -470 0 1 {name=l39 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1450 -370 0 1 {name=l40 sig_type=std_logic lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -240 0 0 {name=M10
W=82.92
L=0.5
nf=12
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
C {devices/lab_pin.sym} 1290 -240 0 0 {name=l41 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 1450 -240 0 1 {name=l42 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1450 -290 0 1 {name=l43 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1450 -190 0 1 {name=l44 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -780 0 0 {name=MB1
W=4.005
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1370 -780 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1210 -780 0 1 {name=l46 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -1210 -830 0 1 {name=l47 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1210 -730 0 1 {name=l48 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -980 -780 0 0 {name=MB2
W=4.005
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
C {devices/lab_pin.sym} -1050 -780 0 0 {name=l49 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -890 -780 0 1 {name=l50 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -890 -830 0 1 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -890 -730 0 1 {name=l52 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -660 -780 0 0 {name=MB3
W=9.1
L=0.5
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
C {devices/lab_pin.sym} -730 -780 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -570 -780 0 1 {name=l54 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -570 -830 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -570 -730 0 1 {name=l56 sig_type=std_logic lab=NB3}
C {sky130_fd_pr/pfet_01v8.sym} -340 -780 0 0 {name=MB4
W=8.23
L=0.5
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
C {devices/lab_pin.sym} -410 -780 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -250 -780 0 1 {name=l58 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -250 -830 0 1 {name=l59 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} -250 -730 0 1 {name=l60 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -600 0 0 {name=MB5
W=4.005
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
C {devices/lab_pin.sym} -1370 -600 0 0 {name=l61 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1210 -600 0 1 {name=l62 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -1210 -650 0 1 {name=l63 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -1210 -550 0 1 {name=l64 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -980 -600 0 0 {name=MB6
W=1.07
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
C {devices/lab_pin.sym} -1050 -600 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -890 -600 0 1 {name=l66 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -890 -650 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -890 -550 0 1 {name=l68 sig_type=std_logic lab=NB6}
C {sky130_fd_pr/pfet_01v8.sym} -660 -600 0 0 {name=MB7
W=8.23
L=0.5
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
C {devices/lab_pin.sym} -730 -600 0 0 {name=l69 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -570 -600 0 1 {name=l70 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -570 -650 0 1 {name=l71 sig_type=std_logic lab=NB6}
C {devices/lab_pin.sym} -570 -550 0 1 {name=l72 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} -340 -600 0 0 {name=MB8
W=9.1
L=0.5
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
C {devices/lab_pin.sym} -410 -600 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -250 -600 0 1 {name=l74 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -250 -650 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -250 -550 0 1 {name=l76 sig_type=std_logic lab=NB8}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -420 0 0 {name=MB9
W=8.23
L=0.5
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
C {devices/lab_pin.sym} -1370 -420 0 0 {name=l77 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -1210 -420 0 1 {name=l78 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1210 -470 0 1 {name=l79 sig_type=std_logic lab=NB8}
C {devices/lab_pin.sym} -1210 -370 0 1 {name=l80 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} -980 -420 0 0 {name=MB10
W=4.15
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
C {devices/lab_pin.sym} -1050 -420 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -890 -420 0 1 {name=l82 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -890 -470 0 1 {name=l83 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -890 -370 0 1 {name=l84 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -660 -420 0 0 {name=MB11
W=9.1
L=0.5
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
C {devices/lab_pin.sym} -730 -420 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -570 -420 0 1 {name=l86 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -570 -470 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -570 -370 0 1 {name=l88 sig_type=std_logic lab=NB11}
C {sky130_fd_pr/pfet_01v8.sym} -340 -420 0 0 {name=MB12
W=8.23
L=0.5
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
C {devices/lab_pin.sym} -410 -420 0 0 {name=l89 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -250 -420 0 1 {name=l90 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -250 -470 0 1 {name=l91 sig_type=std_logic lab=NB11}
C {devices/lab_pin.sym} -250 -370 0 1 {name=l92 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -240 0 0 {name=MB13
W=3.38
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
C {devices/lab_pin.sym} -1370 -240 0 0 {name=l93 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -1210 -240 0 1 {name=l94 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -1210 -290 0 1 {name=l95 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -1210 -190 0 1 {name=l96 sig_type=std_logic lab=NB13}
C {sky130_fd_pr/nfet_01v8.sym} -980 -240 0 0 {name=MB14
W=0.64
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
C {devices/lab_pin.sym} -1050 -240 0 0 {name=l97 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -890 -240 0 1 {name=l98 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -890 -290 0 1 {name=l99 sig_type=std_logic lab=NB13}
C {devices/lab_pin.sym} -890 -190 0 1 {name=l100 sig_type=std_logic lab=AVSS}
C {devices/ipin.sym} -1500 -220 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1500 -180 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1500 -140 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -1500 -100 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1500 -60 0 0 {name=p5 lab=VCMFB}
C {devices/ipin.sym} -1500 -20 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -1500 20 0 0 {name=p7 lab=AVDD}
C {devices/iopin.sym} -1500 60 0 0 {name=p8 lab=AVSS}
