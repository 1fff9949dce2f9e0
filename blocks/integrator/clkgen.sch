v {xschem version=3.4.7 file_version=1.2
* Daelith: clock generator of the integrator (cell clkgen)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {Every delayed output is a delay line, a NAND and a clkbuf alike, so that RS keeps the pins' guard to the phases.} -700 -1400 0 0 0.4 0.4 {}
T {Early phases: NAND of the pin and its late copy, so they rise with the delayed ones and fall one delay line earlier.} -700 -1360 0 0 0.4 0.4 {}
T {delay lines} -700 -1250 0 0 0.4 0.4 {}
T {code} -700 -20 0 0 0.4 0.4 {}
T {gates and buffers} 500 -1250 0 0 0.4 0.4 {}
N -580 -1120 -620 -1120 {lab=P1}
N -580 -1080 -620 -1080 {lab=DVSS}
N -420 -1120 -380 -1120 {lab=L1N}
N -520 -1180 -520 -1210 {lab=DVDD}
N -520 -1020 -520 -990 {lab=DVSS}
N -220 -1000 -270 -1000 {lab=L1N}
N -180 -1000 -110 -1000 {lab=DVSS}
N -180 -1030 -180 -1050 {lab=DVSS}
N -180 -1050 -110 -1050 {lab=DVSS}
N -180 -970 -180 -950 {lab=DVSS}
N -180 -950 -110 -950 {lab=DVSS}
N 20 -1100 -20 -1100 {lab=L1N}
N 180 -1100 220 -1100 {lab=P1L}
N 80 -1160 80 -1190 {lab=DVDD}
N 80 -1040 80 -1010 {lab=DVSS}
N -580 -820 -620 -820 {lab=DVSS}
N -580 -780 -620 -780 {lab=P2}
N -420 -820 -380 -820 {lab=L2N}
N -520 -880 -520 -910 {lab=DVDD}
N -520 -720 -520 -690 {lab=DVSS}
N -220 -700 -270 -700 {lab=L2N}
N -180 -700 -110 -700 {lab=DVSS}
N -180 -730 -180 -750 {lab=DVSS}
N -180 -750 -110 -750 {lab=DVSS}
N -180 -670 -180 -650 {lab=DVSS}
N -180 -650 -110 -650 {lab=DVSS}
N 20 -800 -20 -800 {lab=L2N}
N 180 -800 220 -800 {lab=P2L}
N 80 -860 80 -890 {lab=DVDD}
N 80 -740 80 -710 {lab=DVSS}
N -580 -520 -620 -520 {lab=RST}
N -580 -480 -620 -480 {lab=DVSS}
N -420 -520 -380 -520 {lab=LRN}
N -520 -580 -520 -610 {lab=DVDD}
N -520 -420 -520 -390 {lab=DVSS}
N -220 -400 -270 -400 {lab=LRN}
N -180 -400 -110 -400 {lab=DVSS}
N -180 -430 -180 -450 {lab=DVSS}
N -180 -450 -110 -450 {lab=DVSS}
N -180 -370 -180 -350 {lab=DVSS}
N -180 -350 -110 -350 {lab=DVSS}
N 20 -500 -20 -500 {lab=LRN}
N 180 -500 220 -500 {lab=RSTL}
N 80 -560 80 -590 {lab=DVDD}
N 80 -440 80 -410 {lab=DVSS}
N -580 -220 -620 -220 {lab=P1}
N -580 -180 -620 -180 {lab=P2}
N -420 -220 -380 -220 {lab=LHN}
N -520 -280 -520 -310 {lab=DVDD}
N -520 -120 -520 -90 {lab=DVSS}
N -220 -100 -270 -100 {lab=LHN}
N -180 -100 -110 -100 {lab=DVSS}
N -180 -130 -180 -150 {lab=DVSS}
N -180 -150 -110 -150 {lab=DVSS}
N -180 -70 -180 -50 {lab=DVSS}
N -180 -50 -110 -50 {lab=DVSS}
N 20 -200 -20 -200 {lab=LHN}
N 180 -200 220 -200 {lab=PHL}
N 80 -260 80 -290 {lab=DVDD}
N 80 -140 80 -110 {lab=DVSS}
N -580 100 -620 100 {lab=D}
N -420 100 -380 100 {lab=DN}
N -520 40 -520 10 {lab=DVDD}
N -520 160 -520 190 {lab=DVSS}
N -280 100 -320 100 {lab=DN}
N -120 100 -80 100 {lab=DI}
N -220 40 -220 10 {lab=DVDD}
N -220 160 -220 190 {lab=DVSS}
N 620 -1120 580 -1120 {lab=P1L}
N 620 -1080 580 -1080 {lab=DVDD}
N 780 -1120 820 -1120 {lab=N1D}
N 680 -1180 680 -1210 {lab=DVDD}
N 680 -1020 680 -990 {lab=DVSS}
N 1000 -1120 960 -1120 {lab=N1D}
N 1200 -1120 1240 -1120 {lab=P1D}
N 1200 -1080 1240 -1080 {lab=P1DB}
N 1060 -1180 1060 -1210 {lab=DVDD}
N 1060 -1020 1060 -990 {lab=DVSS}
N 620 -870 580 -870 {lab=P1L}
N 620 -830 580 -830 {lab=P1}
N 780 -870 820 -870 {lab=N1E}
N 680 -930 680 -960 {lab=DVDD}
N 680 -770 680 -740 {lab=DVSS}
N 1000 -870 960 -870 {lab=N1E}
N 1200 -870 1240 -870 {lab=P1E}
N 1200 -830 1240 -830 {lab=P1EB}
N 1060 -930 1060 -960 {lab=DVDD}
N 1060 -770 1060 -740 {lab=DVSS}
N 620 -620 580 -620 {lab=P2L}
N 620 -580 580 -580 {lab=DVDD}
N 780 -620 820 -620 {lab=N2D}
N 680 -680 680 -710 {lab=DVDD}
N 680 -520 680 -490 {lab=DVSS}
N 1000 -620 960 -620 {lab=N2D}
N 1200 -620 1240 -620 {lab=P2D}
N 1200 -580 1240 -580 {lab=P2DB}
N 1060 -680 1060 -710 {lab=DVDD}
N 1060 -520 1060 -490 {lab=DVSS}
N 620 -370 580 -370 {lab=P2L}
N 620 -330 580 -330 {lab=P2}
N 780 -370 820 -370 {lab=N2E}
N 680 -430 680 -460 {lab=DVDD}
N 680 -270 680 -240 {lab=DVSS}
N 1000 -370 960 -370 {lab=N2E}
N 1200 -370 1240 -370 {lab=P2E}
N 1200 -330 1240 -330 {lab=P2EB}
N 1060 -430 1060 -460 {lab=DVDD}
N 1060 -270 1060 -240 {lab=DVSS}
N 620 -120 580 -120 {lab=RSTL}
N 620 -80 580 -80 {lab=DVDD}
N 780 -120 820 -120 {lab=NRS}
N 680 -180 680 -210 {lab=DVDD}
N 680 -20 680 10 {lab=DVSS}
N 1000 -120 960 -120 {lab=NRS}
N 1200 -120 1240 -120 {lab=RS}
N 1200 -80 1240 -80 {lab=RSB}
N 1060 -180 1060 -210 {lab=DVDD}
N 1060 -20 1060 10 {lab=DVSS}
N 620 130 580 130 {lab=PHL}
N 620 170 580 170 {lab=DI}
N 780 130 820 130 {lab=NDH}
N 680 70 680 40 {lab=DVDD}
N 680 230 680 260 {lab=DVSS}
N 1000 130 960 130 {lab=NDH}
N 1200 130 1240 130 {lab=DH}
N 1200 170 1240 170 {lab=DHB}
N 1060 70 1060 40 {lab=DVDD}
N 1060 230 1060 260 {lab=DVSS}
N 620 380 580 380 {lab=PHL}
N 620 420 580 420 {lab=DN}
N 780 380 820 380 {lab=NDL}
N 680 320 680 290 {lab=DVDD}
N 680 480 680 510 {lab=DVSS}
N 1000 380 960 380 {lab=NDL}
N 1200 380 1240 380 {lab=DL}
N 1200 420 1240 420 {lab=DLB}
N 1060 320 1060 290 {lab=DVDD}
N 1060 480 1060 510 {lab=DVSS}
N 620 680 580 680 {lab=RSTL}
N 620 720 580 720 {lab=DVDD}
N 780 680 820 680 {lab=NX}
N 680 620 680 590 {lab=DVDD}
N 680 780 680 810 {lab=DVSS}
C {blocks/integrator/nor2.sym} -500 -1100 0 0 {name=XL1A}
C {devices/lab_pin.sym} -620 -1120 0 0 {name=l1 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -620 -1080 0 0 {name=l2 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -380 -1120 0 1 {name=l3 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} -520 -1210 0 1 {name=l4 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -520 -990 0 1 {name=l5 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1000 0 0 {name=MCL1
W=7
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
C {devices/lab_pin.sym} -270 -1000 0 0 {name=l6 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} -110 -1000 0 1 {name=l7 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -1050 0 1 {name=l8 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -950 0 1 {name=l9 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 100 -1100 0 0 {name=XL1B m=1}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l10 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l11 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 80 -1190 0 1 {name=l12 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 80 -1010 0 1 {name=l13 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nor2.sym} -500 -800 0 0 {name=XL2A}
C {devices/lab_pin.sym} -620 -820 0 0 {name=l14 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -620 -780 0 0 {name=l15 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -380 -820 0 1 {name=l16 sig_type=std_logic lab=L2N}
C {devices/lab_pin.sym} -520 -910 0 1 {name=l17 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -520 -690 0 1 {name=l18 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -700 0 0 {name=MCL2
W=7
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
C {devices/lab_pin.sym} -270 -700 0 0 {name=l19 sig_type=std_logic lab=L2N}
C {devices/lab_pin.sym} -110 -700 0 1 {name=l20 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -750 0 1 {name=l21 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -650 0 1 {name=l22 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 100 -800 0 0 {name=XL2B m=1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l23 sig_type=std_logic lab=L2N}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l24 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 80 -890 0 1 {name=l25 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 80 -710 0 1 {name=l26 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nor2.sym} -500 -500 0 0 {name=XLRA}
C {devices/lab_pin.sym} -620 -520 0 0 {name=l27 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -620 -480 0 0 {name=l28 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l29 sig_type=std_logic lab=LRN}
C {devices/lab_pin.sym} -520 -610 0 1 {name=l30 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -520 -390 0 1 {name=l31 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MCLR
W=7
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
C {devices/lab_pin.sym} -270 -400 0 0 {name=l32 sig_type=std_logic lab=LRN}
C {devices/lab_pin.sym} -110 -400 0 1 {name=l33 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -450 0 1 {name=l34 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -350 0 1 {name=l35 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 100 -500 0 0 {name=XLRB m=1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l36 sig_type=std_logic lab=LRN}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l37 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 80 -590 0 1 {name=l38 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 80 -410 0 1 {name=l39 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nor2.sym} -500 -200 0 0 {name=XLHA}
C {devices/lab_pin.sym} -620 -220 0 0 {name=l40 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -620 -180 0 0 {name=l41 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -380 -220 0 1 {name=l42 sig_type=std_logic lab=LHN}
C {devices/lab_pin.sym} -520 -310 0 1 {name=l43 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -520 -90 0 1 {name=l44 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MCLH
W=7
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
C {devices/lab_pin.sym} -270 -100 0 0 {name=l45 sig_type=std_logic lab=LHN}
C {devices/lab_pin.sym} -110 -100 0 1 {name=l46 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -150 0 1 {name=l47 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} -110 -50 0 1 {name=l48 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} 100 -200 0 0 {name=XLHB m=1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l49 sig_type=std_logic lab=LHN}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l50 sig_type=std_logic lab=PHL}
C {devices/lab_pin.sym} 80 -290 0 1 {name=l51 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 80 -110 0 1 {name=l52 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} -500 100 0 0 {name=XD1 m=1}
C {devices/lab_pin.sym} -620 100 0 0 {name=l53 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -380 100 0 1 {name=l54 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -520 10 0 1 {name=l55 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -520 190 0 1 {name=l56 sig_type=std_logic lab=DVSS}
C {blocks/integrator/inv.sym} -200 100 0 0 {name=XD2 m=1}
C {devices/lab_pin.sym} -320 100 0 0 {name=l57 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -80 100 0 1 {name=l58 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} -220 10 0 1 {name=l59 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -220 190 0 1 {name=l60 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 -1100 0 0 {name=XN1D}
C {devices/lab_pin.sym} 580 -1120 0 0 {name=l61 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 580 -1080 0 0 {name=l62 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 820 -1120 0 1 {name=l63 sig_type=std_logic lab=N1D}
C {devices/lab_pin.sym} 680 -1210 0 1 {name=l64 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 -990 0 1 {name=l65 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 -1100 0 0 {name=XB1D}
C {devices/lab_pin.sym} 960 -1120 0 0 {name=l66 sig_type=std_logic lab=N1D}
C {devices/lab_pin.sym} 1240 -1120 0 1 {name=l67 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 1240 -1080 0 1 {name=l68 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 1060 -1210 0 1 {name=l69 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 -990 0 1 {name=l70 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 -850 0 0 {name=XN1E}
C {devices/lab_pin.sym} 580 -870 0 0 {name=l71 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 580 -830 0 0 {name=l72 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l73 sig_type=std_logic lab=N1E}
C {devices/lab_pin.sym} 680 -960 0 1 {name=l74 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 -740 0 1 {name=l75 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 -850 0 0 {name=XB1E}
C {devices/lab_pin.sym} 960 -870 0 0 {name=l76 sig_type=std_logic lab=N1E}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=l77 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} 1240 -830 0 1 {name=l78 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 1060 -960 0 1 {name=l79 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 -740 0 1 {name=l80 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 -600 0 0 {name=XN2D}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l81 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l82 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l83 sig_type=std_logic lab=N2D}
C {devices/lab_pin.sym} 680 -710 0 1 {name=l84 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 -490 0 1 {name=l85 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 -600 0 0 {name=XB2D}
C {devices/lab_pin.sym} 960 -620 0 0 {name=l86 sig_type=std_logic lab=N2D}
C {devices/lab_pin.sym} 1240 -620 0 1 {name=l87 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 1240 -580 0 1 {name=l88 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 1060 -710 0 1 {name=l89 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l90 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 -350 0 0 {name=XN2E}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l91 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l92 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l93 sig_type=std_logic lab=N2E}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l94 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l95 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 -350 0 0 {name=XB2E}
C {devices/lab_pin.sym} 960 -370 0 0 {name=l96 sig_type=std_logic lab=N2E}
C {devices/lab_pin.sym} 1240 -370 0 1 {name=l97 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l98 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l99 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l100 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 -100 0 0 {name=XNRS}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l101 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l102 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l103 sig_type=std_logic lab=NRS}
C {devices/lab_pin.sym} 680 -210 0 1 {name=l104 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 10 0 1 {name=l105 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 -100 0 0 {name=XBRS}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l106 sig_type=std_logic lab=NRS}
C {devices/lab_pin.sym} 1240 -120 0 1 {name=l107 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l108 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 1060 -210 0 1 {name=l109 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 10 0 1 {name=l110 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 150 0 0 {name=XNDH}
C {devices/lab_pin.sym} 580 130 0 0 {name=l111 sig_type=std_logic lab=PHL}
C {devices/lab_pin.sym} 580 170 0 0 {name=l112 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 820 130 0 1 {name=l113 sig_type=std_logic lab=NDH}
C {devices/lab_pin.sym} 680 40 0 1 {name=l114 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 260 0 1 {name=l115 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 150 0 0 {name=XBDH}
C {devices/lab_pin.sym} 960 130 0 0 {name=l116 sig_type=std_logic lab=NDH}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l117 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l118 sig_type=std_logic lab=DHB}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l119 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l120 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 400 0 0 {name=XNDL}
C {devices/lab_pin.sym} 580 380 0 0 {name=l121 sig_type=std_logic lab=PHL}
C {devices/lab_pin.sym} 580 420 0 0 {name=l122 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 380 0 1 {name=l123 sig_type=std_logic lab=NDL}
C {devices/lab_pin.sym} 680 290 0 1 {name=l124 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 510 0 1 {name=l125 sig_type=std_logic lab=DVSS}
C {blocks/integrator/clkbuf.sym} 1100 400 0 0 {name=XBDL}
C {devices/lab_pin.sym} 960 380 0 0 {name=l126 sig_type=std_logic lab=NDL}
C {devices/lab_pin.sym} 1240 380 0 1 {name=l127 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l128 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l129 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l130 sig_type=std_logic lab=DVSS}
C {blocks/integrator/nand2.sym} 700 700 0 0 {name=XNX}
C {devices/lab_pin.sym} 580 680 0 0 {name=l131 sig_type=std_logic lab=RSTL}
C {devices/lab_pin.sym} 580 720 0 0 {name=l132 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 820 680 0 1 {name=l133 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 680 590 0 1 {name=l134 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 680 810 0 1 {name=l135 sig_type=std_logic lab=DVSS}
C {devices/ipin.sym} -700 400 0 0 {name=p1 lab=P1}
C {devices/ipin.sym} -700 440 0 0 {name=p2 lab=P2}
C {devices/ipin.sym} -700 480 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -700 520 0 0 {name=p4 lab=D}
C {devices/opin.sym} -700 560 0 0 {name=p5 lab=P1E}
C {devices/opin.sym} -700 600 0 0 {name=p6 lab=P1EB}
C {devices/opin.sym} -700 640 0 0 {name=p7 lab=P1D}
C {devices/opin.sym} -700 680 0 0 {name=p8 lab=P1DB}
C {devices/opin.sym} -700 720 0 0 {name=p9 lab=P2E}
C {devices/opin.sym} -700 760 0 0 {name=p10 lab=P2EB}
C {devices/opin.sym} -700 800 0 0 {name=p11 lab=P2D}
C {devices/opin.sym} -700 840 0 0 {name=p12 lab=P2DB}
C {devices/opin.sym} -700 880 0 0 {name=p13 lab=RS}
C {devices/opin.sym} -700 920 0 0 {name=p14 lab=RSB}
C {devices/opin.sym} -700 960 0 0 {name=p15 lab=DH}
C {devices/opin.sym} -700 1000 0 0 {name=p16 lab=DHB}
C {devices/opin.sym} -700 1040 0 0 {name=p17 lab=DL}
C {devices/opin.sym} -700 1080 0 0 {name=p18 lab=DLB}
C {devices/iopin.sym} -700 1120 0 0 {name=p19 lab=DVDD}
C {devices/iopin.sym} -700 1160 0 0 {name=p20 lab=DVSS}
