v {xschem version=3.4.7 file_version=1.2
* Daelith: switched-capacitor CMFB of the integrator (cell cmfb)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {Held capacitors from each output to VCMFB; two switched sets a side, each across output and VCMFB in one phase} -900 -1000 0 0 0.4 0.4 {}
T {and across VCM and VB in the other, so VCMFB is refreshed in both phases.} -900 -960 0 0 0.4 0.4 {}
T {set 1 of side P: across OUTP and VCMFB in phase 1} -900 -680 0 0 0.3 0.3 {}
T {set 2 of side P: across OUTP and VCMFB in phase 2} -900 -380 0 0 0.3 0.3 {}
T {set 1 of side N: across OUTN and VCMFB in phase 1} -900 -80 0 0 0.3 0.3 {}
T {set 2 of side N: across OUTN and VCMFB in phase 2} -900 220 0 0 0.3 0.3 {}
N -700 -830 -700 -860 {lab=OUTP}
N -700 -770 -700 -740 {lab=VCMFB}
N -500 -830 -500 -860 {lab=OUTN}
N -500 -770 -500 -740 {lab=VCMFB}
N -700 -570 -700 -600 {lab=C1P_T}
N -700 -510 -700 -480 {lab=C1P_B}
N -380 -580 -420 -580 {lab=C1P_T}
N -380 -540 -420 -540 {lab=P1}
N -380 -500 -420 -500 {lab=P1B}
N -220 -580 -180 -580 {lab=OUTP}
N -320 -640 -320 -670 {lab=AVDD}
N -320 -440 -320 -410 {lab=AVSS}
N -50 -580 -90 -580 {lab=C1P_B}
N -50 -540 -90 -540 {lab=P1}
N -50 -500 -90 -500 {lab=P1B}
N 110 -580 150 -580 {lab=VCMFB}
N 10 -640 10 -670 {lab=AVDD}
N 10 -440 10 -410 {lab=AVSS}
N 280 -580 240 -580 {lab=C1P_T}
N 280 -540 240 -540 {lab=P2}
N 280 -500 240 -500 {lab=P2B}
N 440 -580 480 -580 {lab=VCM}
N 340 -640 340 -670 {lab=AVDD}
N 340 -440 340 -410 {lab=AVSS}
N 610 -580 570 -580 {lab=C1P_B}
N 610 -540 570 -540 {lab=P2}
N 610 -500 570 -500 {lab=P2B}
N 770 -580 810 -580 {lab=VB}
N 670 -640 670 -670 {lab=AVDD}
N 670 -440 670 -410 {lab=AVSS}
N -700 -270 -700 -300 {lab=C2P_T}
N -700 -210 -700 -180 {lab=C2P_B}
N -380 -280 -420 -280 {lab=C2P_T}
N -380 -240 -420 -240 {lab=P2}
N -380 -200 -420 -200 {lab=P2B}
N -220 -280 -180 -280 {lab=OUTP}
N -320 -340 -320 -370 {lab=AVDD}
N -320 -140 -320 -110 {lab=AVSS}
N -50 -280 -90 -280 {lab=C2P_B}
N -50 -240 -90 -240 {lab=P2}
N -50 -200 -90 -200 {lab=P2B}
N 110 -280 150 -280 {lab=VCMFB}
N 10 -340 10 -370 {lab=AVDD}
N 10 -140 10 -110 {lab=AVSS}
N 280 -280 240 -280 {lab=C2P_T}
N 280 -240 240 -240 {lab=P1}
N 280 -200 240 -200 {lab=P1B}
N 440 -280 480 -280 {lab=VCM}
N 340 -340 340 -370 {lab=AVDD}
N 340 -140 340 -110 {lab=AVSS}
N 610 -280 570 -280 {lab=C2P_B}
N 610 -240 570 -240 {lab=P1}
N 610 -200 570 -200 {lab=P1B}
N 770 -280 810 -280 {lab=VB}
N 670 -340 670 -370 {lab=AVDD}
N 670 -140 670 -110 {lab=AVSS}
N -700 30 -700 0 {lab=C1N_T}
N -700 90 -700 120 {lab=C1N_B}
N -380 20 -420 20 {lab=C1N_T}
N -380 60 -420 60 {lab=P1}
N -380 100 -420 100 {lab=P1B}
N -220 20 -180 20 {lab=OUTN}
N -320 -40 -320 -70 {lab=AVDD}
N -320 160 -320 190 {lab=AVSS}
N -50 20 -90 20 {lab=C1N_B}
N -50 60 -90 60 {lab=P1}
N -50 100 -90 100 {lab=P1B}
N 110 20 150 20 {lab=VCMFB}
N 10 -40 10 -70 {lab=AVDD}
N 10 160 10 190 {lab=AVSS}
N 280 20 240 20 {lab=C1N_T}
N 280 60 240 60 {lab=P2}
N 280 100 240 100 {lab=P2B}
N 440 20 480 20 {lab=VCM}
N 340 -40 340 -70 {lab=AVDD}
N 340 160 340 190 {lab=AVSS}
N 610 20 570 20 {lab=C1N_B}
N 610 60 570 60 {lab=P2}
N 610 100 570 100 {lab=P2B}
N 770 20 810 20 {lab=VB}
N 670 -40 670 -70 {lab=AVDD}
N 670 160 670 190 {lab=AVSS}
N -700 330 -700 300 {lab=C2N_T}
N -700 390 -700 420 {lab=C2N_B}
N -380 320 -420 320 {lab=C2N_T}
N -380 360 -420 360 {lab=P2}
N -380 400 -420 400 {lab=P2B}
N -220 320 -180 320 {lab=OUTN}
N -320 260 -320 230 {lab=AVDD}
N -320 460 -320 490 {lab=AVSS}
N -50 320 -90 320 {lab=C2N_B}
N -50 360 -90 360 {lab=P2}
N -50 400 -90 400 {lab=P2B}
N 110 320 150 320 {lab=VCMFB}
N 10 260 10 230 {lab=AVDD}
N 10 460 10 490 {lab=AVSS}
N 280 320 240 320 {lab=C2N_T}
N 280 360 240 360 {lab=P1}
N 280 400 240 400 {lab=P1B}
N 440 320 480 320 {lab=VCM}
N 340 260 340 230 {lab=AVDD}
N 340 460 340 490 {lab=AVSS}
N 610 320 570 320 {lab=C2N_B}
N 610 360 570 360 {lab=P1}
N 610 400 570 400 {lab=P1B}
N 770 320 810 320 {lab=VB}
N 670 260 670 230 {lab=AVDD}
N 670 460 670 490 {lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -800 0 0 {name=CHP model=cap_mim_m3_1 W=4.85 L=4.85 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} -700 -860 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -700 -740 0 1 {name=l2 sig_type=std_logic lab=VCMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -800 0 0 {name=CHN model=cap_mim_m3_1 W=4.85 L=4.85 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} -500 -860 0 1 {name=l3 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -500 -740 0 1 {name=l4 sig_type=std_logic lab=VCMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -540 0 0 {name=C1P model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -600 0 1 {name=l5 sig_type=std_logic lab=C1P_T}
C {devices/lab_pin.sym} -700 -480 0 1 {name=l6 sig_type=std_logic lab=C1P_B}
C {blocks/integrator/tgate_cm.sym} -300 -540 0 0 {name=XS1P1}
C {devices/lab_pin.sym} -420 -580 0 0 {name=l7 sig_type=std_logic lab=C1P_T}
C {devices/lab_pin.sym} -420 -540 0 0 {name=l8 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l9 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -180 -580 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -320 -670 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -320 -410 0 1 {name=l12 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 30 -540 0 0 {name=XS1P2}
C {devices/lab_pin.sym} -90 -580 0 0 {name=l13 sig_type=std_logic lab=C1P_B}
C {devices/lab_pin.sym} -90 -540 0 0 {name=l14 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -90 -500 0 0 {name=l15 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 150 -580 0 1 {name=l16 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 10 -670 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 10 -410 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 360 -540 0 0 {name=XS1P3}
C {devices/lab_pin.sym} 240 -580 0 0 {name=l19 sig_type=std_logic lab=C1P_T}
C {devices/lab_pin.sym} 240 -540 0 0 {name=l20 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 240 -500 0 0 {name=l21 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 480 -580 0 1 {name=l22 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 340 -670 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l24 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 690 -540 0 0 {name=XS1P4}
C {devices/lab_pin.sym} 570 -580 0 0 {name=l25 sig_type=std_logic lab=C1P_B}
C {devices/lab_pin.sym} 570 -540 0 0 {name=l26 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 570 -500 0 0 {name=l27 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 810 -580 0 1 {name=l28 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 670 -670 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 670 -410 0 1 {name=l30 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -240 0 0 {name=C2P model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -300 0 1 {name=l31 sig_type=std_logic lab=C2P_T}
C {devices/lab_pin.sym} -700 -180 0 1 {name=l32 sig_type=std_logic lab=C2P_B}
C {blocks/integrator/tgate_cm.sym} -300 -240 0 0 {name=XS2P1}
C {devices/lab_pin.sym} -420 -280 0 0 {name=l33 sig_type=std_logic lab=C2P_T}
C {devices/lab_pin.sym} -420 -240 0 0 {name=l34 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l35 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l36 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -320 -370 0 1 {name=l37 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -320 -110 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 30 -240 0 0 {name=XS2P2}
C {devices/lab_pin.sym} -90 -280 0 0 {name=l39 sig_type=std_logic lab=C2P_B}
C {devices/lab_pin.sym} -90 -240 0 0 {name=l40 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -90 -200 0 0 {name=l41 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 150 -280 0 1 {name=l42 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 10 -370 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 10 -110 0 1 {name=l44 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 360 -240 0 0 {name=XS2P3}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l45 sig_type=std_logic lab=C2P_T}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l46 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l47 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l48 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l49 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l50 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 690 -240 0 0 {name=XS2P4}
C {devices/lab_pin.sym} 570 -280 0 0 {name=l51 sig_type=std_logic lab=C2P_B}
C {devices/lab_pin.sym} 570 -240 0 0 {name=l52 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 570 -200 0 0 {name=l53 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 810 -280 0 1 {name=l54 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 670 -370 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 670 -110 0 1 {name=l56 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 60 0 0 {name=C1N model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 0 0 1 {name=l57 sig_type=std_logic lab=C1N_T}
C {devices/lab_pin.sym} -700 120 0 1 {name=l58 sig_type=std_logic lab=C1N_B}
C {blocks/integrator/tgate_cm.sym} -300 60 0 0 {name=XS1N1}
C {devices/lab_pin.sym} -420 20 0 0 {name=l59 sig_type=std_logic lab=C1N_T}
C {devices/lab_pin.sym} -420 60 0 0 {name=l60 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -420 100 0 0 {name=l61 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -180 20 0 1 {name=l62 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -320 -70 0 1 {name=l63 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -320 190 0 1 {name=l64 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 30 60 0 0 {name=XS1N2}
C {devices/lab_pin.sym} -90 20 0 0 {name=l65 sig_type=std_logic lab=C1N_B}
C {devices/lab_pin.sym} -90 60 0 0 {name=l66 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -90 100 0 0 {name=l67 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 150 20 0 1 {name=l68 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 10 -70 0 1 {name=l69 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 10 190 0 1 {name=l70 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 360 60 0 0 {name=XS1N3}
C {devices/lab_pin.sym} 240 20 0 0 {name=l71 sig_type=std_logic lab=C1N_T}
C {devices/lab_pin.sym} 240 60 0 0 {name=l72 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 240 100 0 0 {name=l73 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 480 20 0 1 {name=l74 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l75 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 340 190 0 1 {name=l76 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 690 60 0 0 {name=XS1N4}
C {devices/lab_pin.sym} 570 20 0 0 {name=l77 sig_type=std_logic lab=C1N_B}
C {devices/lab_pin.sym} 570 60 0 0 {name=l78 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 570 100 0 0 {name=l79 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 810 20 0 1 {name=l80 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 670 -70 0 1 {name=l81 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 670 190 0 1 {name=l82 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 360 0 0 {name=C2N model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 300 0 1 {name=l83 sig_type=std_logic lab=C2N_T}
C {devices/lab_pin.sym} -700 420 0 1 {name=l84 sig_type=std_logic lab=C2N_B}
C {blocks/integrator/tgate_cm.sym} -300 360 0 0 {name=XS2N1}
C {devices/lab_pin.sym} -420 320 0 0 {name=l85 sig_type=std_logic lab=C2N_T}
C {devices/lab_pin.sym} -420 360 0 0 {name=l86 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -420 400 0 0 {name=l87 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} -180 320 0 1 {name=l88 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -320 230 0 1 {name=l89 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -320 490 0 1 {name=l90 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 30 360 0 0 {name=XS2N2}
C {devices/lab_pin.sym} -90 320 0 0 {name=l91 sig_type=std_logic lab=C2N_B}
C {devices/lab_pin.sym} -90 360 0 0 {name=l92 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -90 400 0 0 {name=l93 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 150 320 0 1 {name=l94 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} 10 230 0 1 {name=l95 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 10 490 0 1 {name=l96 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 360 360 0 0 {name=XS2N3}
C {devices/lab_pin.sym} 240 320 0 0 {name=l97 sig_type=std_logic lab=C2N_T}
C {devices/lab_pin.sym} 240 360 0 0 {name=l98 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 240 400 0 0 {name=l99 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 480 320 0 1 {name=l100 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 340 230 0 1 {name=l101 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 340 490 0 1 {name=l102 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_cm.sym} 690 360 0 0 {name=XS2N4}
C {devices/lab_pin.sym} 570 320 0 0 {name=l103 sig_type=std_logic lab=C2N_B}
C {devices/lab_pin.sym} 570 360 0 0 {name=l104 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 570 400 0 0 {name=l105 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 810 320 0 1 {name=l106 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 670 230 0 1 {name=l107 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 670 490 0 1 {name=l108 sig_type=std_logic lab=AVSS}
C {devices/ipin.sym} -1300 -800 0 0 {name=p1 lab=VCM}
C {devices/ipin.sym} -1300 -760 0 0 {name=p2 lab=VB}
C {devices/ipin.sym} -1300 -720 0 0 {name=p3 lab=P1}
C {devices/ipin.sym} -1300 -680 0 0 {name=p4 lab=P1B}
C {devices/ipin.sym} -1300 -640 0 0 {name=p5 lab=P2}
C {devices/ipin.sym} -1300 -600 0 0 {name=p6 lab=P2B}
C {devices/opin.sym} -1300 -560 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -1300 -520 0 0 {name=p8 lab=OUTN}
C {devices/opin.sym} -1300 -480 0 0 {name=p9 lab=VCMFB}
C {devices/iopin.sym} -1300 -440 0 0 {name=p10 lab=AVDD}
C {devices/iopin.sym} -1300 -400 0 0 {name=p11 lab=AVSS}
