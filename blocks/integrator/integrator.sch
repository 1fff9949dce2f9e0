v {xschem version=3.4.7 file_version=1.2
* Daelith: the double-sampled integrator (cell integrator)
* Written by blocks/integrator/draw.py (python3 blocks/integrator/draw.py); edit the generator, not this file.
}
G {}
K {}
V {}
S {}
E {}
T {integrator: double-sampled SC integrator with a capacitor-reset DAC; side P integrates into VGP (the OTA's INN), side N into VGN} -1800 -2000 0 0 0.5 0.5 {}
T {Branch A samples in phase 2 and integrates in phase 1, branch B the other way round; early phases (E) switch the virtual-ground side.} -1800 -1950 0 0 0.4 0.4 {}
T {RS ties both plates of each Cdac to each other and to VCM in the gaps. Switch sizes: docs/integrator.md} -1800 -1910 0 0 0.4 0.4 {}
T {OTA, Cf, CMFB} -1800 -1750 0 0 0.4 0.4 {}
T {VB: 10 uA from a unit of the OTA's IBIAS diode, 1:2 p mirror, an nfet diode at the sinks' L (30 uA in all)} 300 -1750 0 0 0.35 0.35 {}
T {Cs, Cdac and their switches (tgate, tgate_mid: A on the first net)} -1800 -1250 0 0 0.4 0.4 {}
T {clock generator; dummy gate loads bring each gate net to RS's load} 1000 -1250 0 0 0.4 0.4 {}
N -1400 -1540 -1460 -1540 {lab=VGN}
N -1400 -1460 -1460 -1460 {lab=VGP}
N -1200 -1510 -1140 -1510 {lab=OUTP}
N -1200 -1490 -1140 -1490 {lab=OUTN}
N -1400 -1560 -1460 -1560 {lab=VCMFB}
N -1400 -1440 -1460 -1440 {lab=IBIAS}
N -1300 -1610 -1300 -1640 {lab=AVDD}
N -1300 -1390 -1300 -1360 {lab=AVSS}
N -900 -1530 -900 -1560 {lab=VGP}
N -900 -1470 -900 -1440 {lab=OUTP}
N -750 -1530 -750 -1560 {lab=VGN}
N -750 -1470 -750 -1440 {lab=OUTN}
N -370 -1600 -410 -1600 {lab=VCM}
N -370 -1560 -410 -1560 {lab=VB}
N -370 -1520 -410 -1520 {lab=P1D}
N -370 -1480 -410 -1480 {lab=P1DB}
N -370 -1440 -410 -1440 {lab=P2D}
N -370 -1400 -410 -1400 {lab=P2DB}
N -130 -1600 -90 -1600 {lab=OUTP}
N -130 -1560 -90 -1560 {lab=OUTN}
N -130 -1520 -90 -1520 {lab=VCMFB}
N -310 -1660 -310 -1690 {lab=AVDD}
N -310 -1340 -310 -1310 {lab=AVSS}
N 380 -1450 330 -1450 {lab=IBIAS}
N 420 -1450 490 -1450 {lab=AVSS}
N 420 -1480 420 -1500 {lab=NV1}
N 420 -1500 490 -1500 {lab=NV1}
N 420 -1420 420 -1400 {lab=AVSS}
N 420 -1400 490 -1400 {lab=AVSS}
N 380 -1600 330 -1600 {lab=NV1}
N 420 -1600 490 -1600 {lab=AVDD}
N 420 -1630 420 -1650 {lab=AVDD}
N 420 -1650 490 -1650 {lab=AVDD}
N 420 -1570 420 -1550 {lab=NV1}
N 420 -1550 490 -1550 {lab=NV1}
N 680 -1600 630 -1600 {lab=NV1}
N 720 -1600 790 -1600 {lab=AVDD}
N 720 -1630 720 -1650 {lab=AVDD}
N 720 -1650 790 -1650 {lab=AVDD}
N 720 -1570 720 -1550 {lab=VB}
N 720 -1550 790 -1550 {lab=VB}
N 680 -1450 630 -1450 {lab=VB}
N 720 -1450 790 -1450 {lab=AVSS}
N 720 -1480 720 -1500 {lab=VB}
N 720 -1500 790 -1500 {lab=VB}
N 720 -1420 720 -1400 {lab=AVSS}
N 720 -1400 790 -1400 {lab=AVSS}
N -1600 -1080 -1600 -1110 {lab=CSPA_R}
N -1600 -1020 -1600 -990 {lab=CSPA_L}
N -1330 -1090 -1370 -1090 {lab=CSPA_L}
N -1330 -1050 -1370 -1050 {lab=P2D}
N -1330 -1010 -1370 -1010 {lab=P2DB}
N -1170 -1090 -1130 -1090 {lab=INP}
N -1270 -1150 -1270 -1180 {lab=AVDD}
N -1270 -950 -1270 -920 {lab=AVSS}
N -950 -1090 -990 -1090 {lab=CSPA_R}
N -950 -1050 -990 -1050 {lab=P2E}
N -950 -1010 -990 -1010 {lab=P2EB}
N -790 -1090 -750 -1090 {lab=VCM}
N -890 -1150 -890 -1180 {lab=VCM}
N -890 -950 -890 -920 {lab=AVSS}
N -570 -1090 -610 -1090 {lab=CSPA_L}
N -570 -1050 -610 -1050 {lab=P1D}
N -570 -1010 -610 -1010 {lab=P1DB}
N -410 -1090 -370 -1090 {lab=VCM}
N -510 -1150 -510 -1180 {lab=AVDD}
N -510 -950 -510 -920 {lab=AVSS}
N -190 -1090 -230 -1090 {lab=VGP}
N -190 -1050 -230 -1050 {lab=P1E}
N -190 -1010 -230 -1010 {lab=P1EB}
N -30 -1090 10 -1090 {lab=CSPA_R}
N -130 -1150 -130 -1180 {lab=VCM}
N -130 -950 -130 -920 {lab=AVSS}
N -1600 -780 -1600 -810 {lab=CSPB_R}
N -1600 -720 -1600 -690 {lab=CSPB_L}
N -1330 -790 -1370 -790 {lab=CSPB_L}
N -1330 -750 -1370 -750 {lab=P1D}
N -1330 -710 -1370 -710 {lab=P1DB}
N -1170 -790 -1130 -790 {lab=INP}
N -1270 -850 -1270 -880 {lab=AVDD}
N -1270 -650 -1270 -620 {lab=AVSS}
N -950 -790 -990 -790 {lab=CSPB_R}
N -950 -750 -990 -750 {lab=P1E}
N -950 -710 -990 -710 {lab=P1EB}
N -790 -790 -750 -790 {lab=VCM}
N -890 -850 -890 -880 {lab=VCM}
N -890 -650 -890 -620 {lab=AVSS}
N -570 -790 -610 -790 {lab=CSPB_L}
N -570 -750 -610 -750 {lab=P2D}
N -570 -710 -610 -710 {lab=P2DB}
N -410 -790 -370 -790 {lab=VCM}
N -510 -850 -510 -880 {lab=AVDD}
N -510 -650 -510 -620 {lab=AVSS}
N -190 -790 -230 -790 {lab=VGP}
N -190 -750 -230 -750 {lab=P2E}
N -190 -710 -230 -710 {lab=P2EB}
N -30 -790 10 -790 {lab=CSPB_R}
N -130 -850 -130 -880 {lab=VCM}
N -130 -650 -130 -620 {lab=AVSS}
N -1600 -480 -1600 -510 {lab=DACP_R}
N -1600 -420 -1600 -390 {lab=DACP_L}
N -1330 -490 -1370 -490 {lab=VREFP}
N -1330 -450 -1370 -450 {lab=DH}
N -1330 -410 -1370 -410 {lab=DHB}
N -1170 -490 -1130 -490 {lab=DACP_L}
N -1270 -550 -1270 -580 {lab=AVDD}
N -1270 -350 -1270 -320 {lab=AVSS}
N -950 -490 -990 -490 {lab=VREFN}
N -950 -450 -990 -450 {lab=DL}
N -950 -410 -990 -410 {lab=DLB}
N -790 -490 -750 -490 {lab=DACP_L}
N -890 -550 -890 -580 {lab=AVDD}
N -890 -350 -890 -320 {lab=AVSS}
N -570 -490 -610 -490 {lab=VGP}
N -570 -450 -610 -450 {lab=P1E}
N -570 -410 -610 -410 {lab=P1EB}
N -410 -490 -370 -490 {lab=DACP_R}
N -510 -550 -510 -580 {lab=AVDD}
N -510 -350 -510 -320 {lab=AVSS}
N -190 -490 -230 -490 {lab=VGP}
N -190 -450 -230 -450 {lab=P2E}
N -190 -410 -230 -410 {lab=P2EB}
N -30 -490 10 -490 {lab=DACP_R}
N -130 -550 -130 -580 {lab=AVDD}
N -130 -350 -130 -320 {lab=AVSS}
N 190 -490 150 -490 {lab=DACP_L}
N 190 -450 150 -450 {lab=RS}
N 190 -410 150 -410 {lab=RSB}
N 350 -490 390 -490 {lab=VCM}
N 250 -550 250 -580 {lab=VCM}
N 250 -350 250 -320 {lab=AVSS}
N 570 -490 530 -490 {lab=DACP_R}
N 570 -450 530 -450 {lab=RS}
N 570 -410 530 -410 {lab=RSB}
N 730 -490 770 -490 {lab=VCM}
N 630 -550 630 -580 {lab=VCM}
N 630 -350 630 -320 {lab=AVSS}
N 950 -490 910 -490 {lab=DACP_L}
N 950 -450 910 -450 {lab=RS}
N 950 -410 910 -410 {lab=RSB}
N 1110 -490 1150 -490 {lab=DACP_R}
N 1010 -550 1010 -580 {lab=VCM}
N 1010 -350 1010 -320 {lab=AVSS}
N 1330 -490 1290 -490 {lab=DACP_R}
N 1330 -450 1290 -450 {lab=RS}
N 1330 -410 1290 -410 {lab=RSB}
N 1490 -490 1530 -490 {lab=DACP_L}
N 1390 -550 1390 -580 {lab=VCM}
N 1390 -350 1390 -320 {lab=AVSS}
N -1600 -180 -1600 -210 {lab=CSNA_R}
N -1600 -120 -1600 -90 {lab=CSNA_L}
N -1330 -190 -1370 -190 {lab=CSNA_L}
N -1330 -150 -1370 -150 {lab=P2D}
N -1330 -110 -1370 -110 {lab=P2DB}
N -1170 -190 -1130 -190 {lab=INN}
N -1270 -250 -1270 -280 {lab=AVDD}
N -1270 -50 -1270 -20 {lab=AVSS}
N -950 -190 -990 -190 {lab=CSNA_R}
N -950 -150 -990 -150 {lab=P2E}
N -950 -110 -990 -110 {lab=P2EB}
N -790 -190 -750 -190 {lab=VCM}
N -890 -250 -890 -280 {lab=VCM}
N -890 -50 -890 -20 {lab=AVSS}
N -570 -190 -610 -190 {lab=CSNA_L}
N -570 -150 -610 -150 {lab=P1D}
N -570 -110 -610 -110 {lab=P1DB}
N -410 -190 -370 -190 {lab=VCM}
N -510 -250 -510 -280 {lab=AVDD}
N -510 -50 -510 -20 {lab=AVSS}
N -190 -190 -230 -190 {lab=VGN}
N -190 -150 -230 -150 {lab=P1E}
N -190 -110 -230 -110 {lab=P1EB}
N -30 -190 10 -190 {lab=CSNA_R}
N -130 -250 -130 -280 {lab=VCM}
N -130 -50 -130 -20 {lab=AVSS}
N -1600 120 -1600 90 {lab=CSNB_R}
N -1600 180 -1600 210 {lab=CSNB_L}
N -1330 110 -1370 110 {lab=CSNB_L}
N -1330 150 -1370 150 {lab=P1D}
N -1330 190 -1370 190 {lab=P1DB}
N -1170 110 -1130 110 {lab=INN}
N -1270 50 -1270 20 {lab=AVDD}
N -1270 250 -1270 280 {lab=AVSS}
N -950 110 -990 110 {lab=CSNB_R}
N -950 150 -990 150 {lab=P1E}
N -950 190 -990 190 {lab=P1EB}
N -790 110 -750 110 {lab=VCM}
N -890 50 -890 20 {lab=VCM}
N -890 250 -890 280 {lab=AVSS}
N -570 110 -610 110 {lab=CSNB_L}
N -570 150 -610 150 {lab=P2D}
N -570 190 -610 190 {lab=P2DB}
N -410 110 -370 110 {lab=VCM}
N -510 50 -510 20 {lab=AVDD}
N -510 250 -510 280 {lab=AVSS}
N -190 110 -230 110 {lab=VGN}
N -190 150 -230 150 {lab=P2E}
N -190 190 -230 190 {lab=P2EB}
N -30 110 10 110 {lab=CSNB_R}
N -130 50 -130 20 {lab=VCM}
N -130 250 -130 280 {lab=AVSS}
N -1600 420 -1600 390 {lab=DACN_R}
N -1600 480 -1600 510 {lab=DACN_L}
N -1330 410 -1370 410 {lab=VREFN}
N -1330 450 -1370 450 {lab=DH}
N -1330 490 -1370 490 {lab=DHB}
N -1170 410 -1130 410 {lab=DACN_L}
N -1270 350 -1270 320 {lab=AVDD}
N -1270 550 -1270 580 {lab=AVSS}
N -950 410 -990 410 {lab=VREFP}
N -950 450 -990 450 {lab=DL}
N -950 490 -990 490 {lab=DLB}
N -790 410 -750 410 {lab=DACN_L}
N -890 350 -890 320 {lab=AVDD}
N -890 550 -890 580 {lab=AVSS}
N -570 410 -610 410 {lab=VGN}
N -570 450 -610 450 {lab=P1E}
N -570 490 -610 490 {lab=P1EB}
N -410 410 -370 410 {lab=DACN_R}
N -510 350 -510 320 {lab=AVDD}
N -510 550 -510 580 {lab=AVSS}
N -190 410 -230 410 {lab=VGN}
N -190 450 -230 450 {lab=P2E}
N -190 490 -230 490 {lab=P2EB}
N -30 410 10 410 {lab=DACN_R}
N -130 350 -130 320 {lab=AVDD}
N -130 550 -130 580 {lab=AVSS}
N 190 410 150 410 {lab=DACN_L}
N 190 450 150 450 {lab=RS}
N 190 490 150 490 {lab=RSB}
N 350 410 390 410 {lab=VCM}
N 250 350 250 320 {lab=VCM}
N 250 550 250 580 {lab=AVSS}
N 570 410 530 410 {lab=DACN_R}
N 570 450 530 450 {lab=RS}
N 570 490 530 490 {lab=RSB}
N 730 410 770 410 {lab=VCM}
N 630 350 630 320 {lab=VCM}
N 630 550 630 580 {lab=AVSS}
N 950 410 910 410 {lab=DACN_L}
N 950 450 910 450 {lab=RS}
N 950 490 910 490 {lab=RSB}
N 1110 410 1150 410 {lab=DACN_R}
N 1010 350 1010 320 {lab=VCM}
N 1010 550 1010 580 {lab=AVSS}
N 1330 410 1290 410 {lab=DACN_R}
N 1330 450 1290 450 {lab=RS}
N 1330 490 1290 490 {lab=RSB}
N 1490 410 1530 410 {lab=DACN_L}
N 1390 350 1390 320 {lab=VCM}
N 1390 550 1390 580 {lab=AVSS}
N 1180 -1060 1140 -1060 {lab=P1}
N 1180 -1020 1140 -1020 {lab=P2}
N 1180 -980 1140 -980 {lab=RST}
N 1180 -940 1140 -940 {lab=D}
N 1420 -1060 1460 -1060 {lab=P1E}
N 1420 -1020 1460 -1020 {lab=P1EB}
N 1420 -980 1460 -980 {lab=P1D}
N 1420 -940 1460 -940 {lab=P1DB}
N 1420 -900 1460 -900 {lab=P2E}
N 1420 -860 1460 -860 {lab=P2EB}
N 1420 -820 1460 -820 {lab=P2D}
N 1420 -780 1460 -780 {lab=P2DB}
N 1420 -740 1460 -740 {lab=RS}
N 1420 -700 1460 -700 {lab=RSB}
N 1420 -660 1460 -660 {lab=DH}
N 1420 -620 1460 -620 {lab=DHB}
N 1420 -580 1460 -580 {lab=DL}
N 1420 -540 1460 -540 {lab=DLB}
N 1240 -1120 1240 -1150 {lab=DVDD}
N 1240 -480 1240 -450 {lab=DVSS}
N 1880 -1050 1830 -1050 {lab=P1E}
N 1920 -1050 1990 -1050 {lab=DVSS}
N 1920 -1080 1920 -1100 {lab=DVSS}
N 1920 -1100 1990 -1100 {lab=DVSS}
N 1920 -1020 1920 -1000 {lab=DVSS}
N 1920 -1000 1990 -1000 {lab=DVSS}
N 2180 -1050 2130 -1050 {lab=P1EB}
N 2220 -1050 2290 -1050 {lab=DVDD}
N 2220 -1080 2220 -1100 {lab=DVDD}
N 2220 -1100 2290 -1100 {lab=DVDD}
N 2220 -1020 2220 -1000 {lab=DVDD}
N 2220 -1000 2290 -1000 {lab=DVDD}
N 1880 -850 1830 -850 {lab=P2E}
N 1920 -850 1990 -850 {lab=DVSS}
N 1920 -880 1920 -900 {lab=DVSS}
N 1920 -900 1990 -900 {lab=DVSS}
N 1920 -820 1920 -800 {lab=DVSS}
N 1920 -800 1990 -800 {lab=DVSS}
N 2180 -850 2130 -850 {lab=P2EB}
N 2220 -850 2290 -850 {lab=DVDD}
N 2220 -880 2220 -900 {lab=DVDD}
N 2220 -900 2290 -900 {lab=DVDD}
N 2220 -820 2220 -800 {lab=DVDD}
N 2220 -800 2290 -800 {lab=DVDD}
N 1880 -650 1830 -650 {lab=P1D}
N 1920 -650 1990 -650 {lab=DVSS}
N 1920 -680 1920 -700 {lab=DVSS}
N 1920 -700 1990 -700 {lab=DVSS}
N 1920 -620 1920 -600 {lab=DVSS}
N 1920 -600 1990 -600 {lab=DVSS}
N 2180 -650 2130 -650 {lab=P1DB}
N 2220 -650 2290 -650 {lab=DVDD}
N 2220 -680 2220 -700 {lab=DVDD}
N 2220 -700 2290 -700 {lab=DVDD}
N 2220 -620 2220 -600 {lab=DVDD}
N 2220 -600 2290 -600 {lab=DVDD}
N 1880 -450 1830 -450 {lab=P2D}
N 1920 -450 1990 -450 {lab=DVSS}
N 1920 -480 1920 -500 {lab=DVSS}
N 1920 -500 1990 -500 {lab=DVSS}
N 1920 -420 1920 -400 {lab=DVSS}
N 1920 -400 1990 -400 {lab=DVSS}
N 2180 -450 2130 -450 {lab=P2DB}
N 2220 -450 2290 -450 {lab=DVDD}
N 2220 -480 2220 -500 {lab=DVDD}
N 2220 -500 2290 -500 {lab=DVDD}
N 2220 -420 2220 -400 {lab=DVDD}
N 2220 -400 2290 -400 {lab=DVDD}
N 1880 -250 1830 -250 {lab=DH}
N 1920 -250 1990 -250 {lab=DVSS}
N 1920 -280 1920 -300 {lab=DVSS}
N 1920 -300 1990 -300 {lab=DVSS}
N 1920 -220 1920 -200 {lab=DVSS}
N 1920 -200 1990 -200 {lab=DVSS}
N 2180 -250 2130 -250 {lab=DHB}
N 2220 -250 2290 -250 {lab=DVDD}
N 2220 -280 2220 -300 {lab=DVDD}
N 2220 -300 2290 -300 {lab=DVDD}
N 2220 -220 2220 -200 {lab=DVDD}
N 2220 -200 2290 -200 {lab=DVDD}
N 1880 -50 1830 -50 {lab=DL}
N 1920 -50 1990 -50 {lab=DVSS}
N 1920 -80 1920 -100 {lab=DVSS}
N 1920 -100 1990 -100 {lab=DVSS}
N 1920 -20 1920 0 {lab=DVSS}
N 1920 0 1990 0 {lab=DVSS}
N 2180 -50 2130 -50 {lab=DLB}
N 2220 -50 2290 -50 {lab=DVDD}
N 2220 -80 2220 -100 {lab=DVDD}
N 2220 -100 2290 -100 {lab=DVDD}
N 2220 -20 2220 0 {lab=DVDD}
N 2220 0 2290 0 {lab=DVDD}
C {blocks/integrator/ota.sym} -1300 -1500 0 0 {name=XOTA}
C {devices/lab_pin.sym} -1460 -1540 0 0 {name=l1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -1460 -1460 0 0 {name=l2 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -1140 -1510 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -1140 -1490 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -1460 -1560 0 0 {name=l5 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} -1460 -1440 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1300 -1640 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1300 -1360 0 1 {name=l8 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -1500 0 0 {name=CFP model=cap_mim_m3_1 W=6.92 L=6.92 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} -900 -1560 0 1 {name=l9 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -900 -1440 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -1500 0 0 {name=CFN model=cap_mim_m3_1 W=6.92 L=6.92 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} -750 -1560 0 1 {name=l11 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -750 -1440 0 1 {name=l12 sig_type=std_logic lab=OUTN}
C {blocks/integrator/cmfb.sym} -250 -1500 0 0 {name=XCM}
C {devices/lab_pin.sym} -410 -1600 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -410 -1560 0 0 {name=l14 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -410 -1520 0 0 {name=l15 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} -410 -1480 0 0 {name=l16 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} -410 -1440 0 0 {name=l17 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} -410 -1400 0 0 {name=l18 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} -90 -1600 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -90 -1560 0 1 {name=l20 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -90 -1520 0 1 {name=l21 sig_type=std_logic lab=VCMFB}
C {devices/lab_pin.sym} -310 -1690 0 1 {name=l22 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -310 -1310 0 1 {name=l23 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1450 0 0 {name=MV1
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
C {devices/lab_pin.sym} 330 -1450 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 490 -1450 0 1 {name=l25 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 490 -1500 0 1 {name=l26 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 490 -1400 0 1 {name=l27 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1600 0 0 {name=MV2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 330 -1600 0 0 {name=l28 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 490 -1600 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 490 -1650 0 1 {name=l30 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 490 -1550 0 1 {name=l31 sig_type=std_logic lab=NV1}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1600 0 0 {name=MV3
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 -1600 0 0 {name=l32 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 790 -1600 0 1 {name=l33 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 790 -1650 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 790 -1550 0 1 {name=l35 sig_type=std_logic lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1450 0 0 {name=MV4
W=6.45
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
C {devices/lab_pin.sym} 630 -1450 0 0 {name=l36 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 790 -1450 0 1 {name=l37 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 790 -1500 0 1 {name=l38 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 790 -1400 0 1 {name=l39 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -1050 0 0 {name=CSPA model=cap_mim_m3_1 W=6.92 L=6.92 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -1110 0 1 {name=l40 sig_type=std_logic lab=CSPA_R}
C {devices/lab_pin.sym} -1600 -990 0 1 {name=l41 sig_type=std_logic lab=CSPA_L}
C {blocks/integrator/tgate.sym} -1250 -1050 0 0 {name=XSPA1 m=3}
C {devices/lab_pin.sym} -1370 -1090 0 0 {name=l42 sig_type=std_logic lab=CSPA_L}
C {devices/lab_pin.sym} -1370 -1050 0 0 {name=l43 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} -1370 -1010 0 0 {name=l44 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} -1130 -1090 0 1 {name=l45 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -1270 -1180 0 1 {name=l46 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1270 -920 0 1 {name=l47 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -870 -1050 0 0 {name=XSPA2 m=4}
C {devices/lab_pin.sym} -990 -1090 0 0 {name=l48 sig_type=std_logic lab=CSPA_R}
C {devices/lab_pin.sym} -990 -1050 0 0 {name=l49 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} -990 -1010 0 0 {name=l50 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} -750 -1090 0 1 {name=l51 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 -1180 0 1 {name=l52 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 -920 0 1 {name=l53 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -490 -1050 0 0 {name=XSPA3 m=4}
C {devices/lab_pin.sym} -610 -1090 0 0 {name=l54 sig_type=std_logic lab=CSPA_L}
C {devices/lab_pin.sym} -610 -1050 0 0 {name=l55 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} -610 -1010 0 0 {name=l56 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} -370 -1090 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -510 -1180 0 1 {name=l58 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -510 -920 0 1 {name=l59 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -110 -1050 0 0 {name=XSPA4 m=4}
C {devices/lab_pin.sym} -230 -1090 0 0 {name=l60 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -230 -1050 0 0 {name=l61 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} -230 -1010 0 0 {name=l62 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 10 -1090 0 1 {name=l63 sig_type=std_logic lab=CSPA_R}
C {devices/lab_pin.sym} -130 -1180 0 1 {name=l64 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -130 -920 0 1 {name=l65 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -750 0 0 {name=CSPB model=cap_mim_m3_1 W=6.92 L=6.92 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -810 0 1 {name=l66 sig_type=std_logic lab=CSPB_R}
C {devices/lab_pin.sym} -1600 -690 0 1 {name=l67 sig_type=std_logic lab=CSPB_L}
C {blocks/integrator/tgate.sym} -1250 -750 0 0 {name=XSPB1 m=3}
C {devices/lab_pin.sym} -1370 -790 0 0 {name=l68 sig_type=std_logic lab=CSPB_L}
C {devices/lab_pin.sym} -1370 -750 0 0 {name=l69 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} -1370 -710 0 0 {name=l70 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} -1130 -790 0 1 {name=l71 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -1270 -880 0 1 {name=l72 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1270 -620 0 1 {name=l73 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -870 -750 0 0 {name=XSPB2 m=4}
C {devices/lab_pin.sym} -990 -790 0 0 {name=l74 sig_type=std_logic lab=CSPB_R}
C {devices/lab_pin.sym} -990 -750 0 0 {name=l75 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} -990 -710 0 0 {name=l76 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} -750 -790 0 1 {name=l77 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 -880 0 1 {name=l78 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 -620 0 1 {name=l79 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -490 -750 0 0 {name=XSPB3 m=4}
C {devices/lab_pin.sym} -610 -790 0 0 {name=l80 sig_type=std_logic lab=CSPB_L}
C {devices/lab_pin.sym} -610 -750 0 0 {name=l81 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} -610 -710 0 0 {name=l82 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} -370 -790 0 1 {name=l83 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -510 -880 0 1 {name=l84 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -510 -620 0 1 {name=l85 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -110 -750 0 0 {name=XSPB4 m=4}
C {devices/lab_pin.sym} -230 -790 0 0 {name=l86 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -230 -750 0 0 {name=l87 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} -230 -710 0 0 {name=l88 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 10 -790 0 1 {name=l89 sig_type=std_logic lab=CSPB_R}
C {devices/lab_pin.sym} -130 -880 0 1 {name=l90 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -130 -620 0 1 {name=l91 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -450 0 0 {name=CDACP model=cap_mim_m3_1 W=6.92 L=6.92 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -510 0 1 {name=l92 sig_type=std_logic lab=DACP_R}
C {devices/lab_pin.sym} -1600 -390 0 1 {name=l93 sig_type=std_logic lab=DACP_L}
C {blocks/integrator/tgate.sym} -1250 -450 0 0 {name=XSPD1 m=4}
C {devices/lab_pin.sym} -1370 -490 0 0 {name=l94 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} -1370 -450 0 0 {name=l95 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} -1370 -410 0 0 {name=l96 sig_type=std_logic lab=DHB}
C {devices/lab_pin.sym} -1130 -490 0 1 {name=l97 sig_type=std_logic lab=DACP_L}
C {devices/lab_pin.sym} -1270 -580 0 1 {name=l98 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1270 -320 0 1 {name=l99 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -870 -450 0 0 {name=XSPD2 m=4}
C {devices/lab_pin.sym} -990 -490 0 0 {name=l100 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} -990 -450 0 0 {name=l101 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} -990 -410 0 0 {name=l102 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} -750 -490 0 1 {name=l103 sig_type=std_logic lab=DACP_L}
C {devices/lab_pin.sym} -890 -580 0 1 {name=l104 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -890 -320 0 1 {name=l105 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -490 -450 0 0 {name=XSPD3 m=4}
C {devices/lab_pin.sym} -610 -490 0 0 {name=l106 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -610 -450 0 0 {name=l107 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} -610 -410 0 0 {name=l108 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} -370 -490 0 1 {name=l109 sig_type=std_logic lab=DACP_R}
C {devices/lab_pin.sym} -510 -580 0 1 {name=l110 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -510 -320 0 1 {name=l111 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -110 -450 0 0 {name=XSPD4 m=4}
C {devices/lab_pin.sym} -230 -490 0 0 {name=l112 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} -230 -450 0 0 {name=l113 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} -230 -410 0 0 {name=l114 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 10 -490 0 1 {name=l115 sig_type=std_logic lab=DACP_R}
C {devices/lab_pin.sym} -130 -580 0 1 {name=l116 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -130 -320 0 1 {name=l117 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 270 -450 0 0 {name=XSPR1 m=2}
C {devices/lab_pin.sym} 150 -490 0 0 {name=l118 sig_type=std_logic lab=DACP_L}
C {devices/lab_pin.sym} 150 -450 0 0 {name=l119 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 150 -410 0 0 {name=l120 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 390 -490 0 1 {name=l121 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 250 -580 0 1 {name=l122 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 250 -320 0 1 {name=l123 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 650 -450 0 0 {name=XSPR2 m=2}
C {devices/lab_pin.sym} 530 -490 0 0 {name=l124 sig_type=std_logic lab=DACP_R}
C {devices/lab_pin.sym} 530 -450 0 0 {name=l125 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 530 -410 0 0 {name=l126 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 770 -490 0 1 {name=l127 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 630 -580 0 1 {name=l128 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 630 -320 0 1 {name=l129 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 1030 -450 0 0 {name=XSPR3 m=6}
C {devices/lab_pin.sym} 910 -490 0 0 {name=l130 sig_type=std_logic lab=DACP_L}
C {devices/lab_pin.sym} 910 -450 0 0 {name=l131 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 910 -410 0 0 {name=l132 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 1150 -490 0 1 {name=l133 sig_type=std_logic lab=DACP_R}
C {devices/lab_pin.sym} 1010 -580 0 1 {name=l134 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1010 -320 0 1 {name=l135 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 1410 -450 0 0 {name=XSPR4 m=6}
C {devices/lab_pin.sym} 1290 -490 0 0 {name=l136 sig_type=std_logic lab=DACP_R}
C {devices/lab_pin.sym} 1290 -450 0 0 {name=l137 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1290 -410 0 0 {name=l138 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 1530 -490 0 1 {name=l139 sig_type=std_logic lab=DACP_L}
C {devices/lab_pin.sym} 1390 -580 0 1 {name=l140 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1390 -320 0 1 {name=l141 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -150 0 0 {name=CSNA model=cap_mim_m3_1 W=6.92 L=6.92 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -210 0 1 {name=l142 sig_type=std_logic lab=CSNA_R}
C {devices/lab_pin.sym} -1600 -90 0 1 {name=l143 sig_type=std_logic lab=CSNA_L}
C {blocks/integrator/tgate.sym} -1250 -150 0 0 {name=XSNA1 m=3}
C {devices/lab_pin.sym} -1370 -190 0 0 {name=l144 sig_type=std_logic lab=CSNA_L}
C {devices/lab_pin.sym} -1370 -150 0 0 {name=l145 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} -1370 -110 0 0 {name=l146 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} -1130 -190 0 1 {name=l147 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -1270 -280 0 1 {name=l148 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1270 -20 0 1 {name=l149 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -870 -150 0 0 {name=XSNA2 m=4}
C {devices/lab_pin.sym} -990 -190 0 0 {name=l150 sig_type=std_logic lab=CSNA_R}
C {devices/lab_pin.sym} -990 -150 0 0 {name=l151 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} -990 -110 0 0 {name=l152 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} -750 -190 0 1 {name=l153 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 -280 0 1 {name=l154 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 -20 0 1 {name=l155 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -490 -150 0 0 {name=XSNA3 m=4}
C {devices/lab_pin.sym} -610 -190 0 0 {name=l156 sig_type=std_logic lab=CSNA_L}
C {devices/lab_pin.sym} -610 -150 0 0 {name=l157 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} -610 -110 0 0 {name=l158 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} -370 -190 0 1 {name=l159 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -510 -280 0 1 {name=l160 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -510 -20 0 1 {name=l161 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -110 -150 0 0 {name=XSNA4 m=4}
C {devices/lab_pin.sym} -230 -190 0 0 {name=l162 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l163 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} -230 -110 0 0 {name=l164 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 10 -190 0 1 {name=l165 sig_type=std_logic lab=CSNA_R}
C {devices/lab_pin.sym} -130 -280 0 1 {name=l166 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -130 -20 0 1 {name=l167 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 150 0 0 {name=CSNB model=cap_mim_m3_1 W=6.92 L=6.92 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -1600 90 0 1 {name=l168 sig_type=std_logic lab=CSNB_R}
C {devices/lab_pin.sym} -1600 210 0 1 {name=l169 sig_type=std_logic lab=CSNB_L}
C {blocks/integrator/tgate.sym} -1250 150 0 0 {name=XSNB1 m=3}
C {devices/lab_pin.sym} -1370 110 0 0 {name=l170 sig_type=std_logic lab=CSNB_L}
C {devices/lab_pin.sym} -1370 150 0 0 {name=l171 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} -1370 190 0 0 {name=l172 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} -1130 110 0 1 {name=l173 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -1270 20 0 1 {name=l174 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1270 280 0 1 {name=l175 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -870 150 0 0 {name=XSNB2 m=4}
C {devices/lab_pin.sym} -990 110 0 0 {name=l176 sig_type=std_logic lab=CSNB_R}
C {devices/lab_pin.sym} -990 150 0 0 {name=l177 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} -990 190 0 0 {name=l178 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} -750 110 0 1 {name=l179 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 20 0 1 {name=l180 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -890 280 0 1 {name=l181 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -490 150 0 0 {name=XSNB3 m=4}
C {devices/lab_pin.sym} -610 110 0 0 {name=l182 sig_type=std_logic lab=CSNB_L}
C {devices/lab_pin.sym} -610 150 0 0 {name=l183 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} -610 190 0 0 {name=l184 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} -370 110 0 1 {name=l185 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -510 20 0 1 {name=l186 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -510 280 0 1 {name=l187 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} -110 150 0 0 {name=XSNB4 m=4}
C {devices/lab_pin.sym} -230 110 0 0 {name=l188 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -230 150 0 0 {name=l189 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} -230 190 0 0 {name=l190 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 10 110 0 1 {name=l191 sig_type=std_logic lab=CSNB_R}
C {devices/lab_pin.sym} -130 20 0 1 {name=l192 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -130 280 0 1 {name=l193 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 450 0 0 {name=CDACN model=cap_mim_m3_1 W=6.92 L=6.92 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -1600 390 0 1 {name=l194 sig_type=std_logic lab=DACN_R}
C {devices/lab_pin.sym} -1600 510 0 1 {name=l195 sig_type=std_logic lab=DACN_L}
C {blocks/integrator/tgate.sym} -1250 450 0 0 {name=XSND1 m=4}
C {devices/lab_pin.sym} -1370 410 0 0 {name=l196 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} -1370 450 0 0 {name=l197 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} -1370 490 0 0 {name=l198 sig_type=std_logic lab=DHB}
C {devices/lab_pin.sym} -1130 410 0 1 {name=l199 sig_type=std_logic lab=DACN_L}
C {devices/lab_pin.sym} -1270 320 0 1 {name=l200 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -1270 580 0 1 {name=l201 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -870 450 0 0 {name=XSND2 m=4}
C {devices/lab_pin.sym} -990 410 0 0 {name=l202 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} -990 450 0 0 {name=l203 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} -990 490 0 0 {name=l204 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} -750 410 0 1 {name=l205 sig_type=std_logic lab=DACN_L}
C {devices/lab_pin.sym} -890 320 0 1 {name=l206 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -890 580 0 1 {name=l207 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -490 450 0 0 {name=XSND3 m=4}
C {devices/lab_pin.sym} -610 410 0 0 {name=l208 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -610 450 0 0 {name=l209 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} -610 490 0 0 {name=l210 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} -370 410 0 1 {name=l211 sig_type=std_logic lab=DACN_R}
C {devices/lab_pin.sym} -510 320 0 1 {name=l212 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -510 580 0 1 {name=l213 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate.sym} -110 450 0 0 {name=XSND4 m=4}
C {devices/lab_pin.sym} -230 410 0 0 {name=l214 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} -230 450 0 0 {name=l215 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} -230 490 0 0 {name=l216 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 10 410 0 1 {name=l217 sig_type=std_logic lab=DACN_R}
C {devices/lab_pin.sym} -130 320 0 1 {name=l218 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -130 580 0 1 {name=l219 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 270 450 0 0 {name=XSNR1 m=2}
C {devices/lab_pin.sym} 150 410 0 0 {name=l220 sig_type=std_logic lab=DACN_L}
C {devices/lab_pin.sym} 150 450 0 0 {name=l221 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 150 490 0 0 {name=l222 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 390 410 0 1 {name=l223 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 250 320 0 1 {name=l224 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 250 580 0 1 {name=l225 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 650 450 0 0 {name=XSNR2 m=2}
C {devices/lab_pin.sym} 530 410 0 0 {name=l226 sig_type=std_logic lab=DACN_R}
C {devices/lab_pin.sym} 530 450 0 0 {name=l227 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 530 490 0 0 {name=l228 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 770 410 0 1 {name=l229 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 630 320 0 1 {name=l230 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 630 580 0 1 {name=l231 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 1030 450 0 0 {name=XSNR3 m=6}
C {devices/lab_pin.sym} 910 410 0 0 {name=l232 sig_type=std_logic lab=DACN_L}
C {devices/lab_pin.sym} 910 450 0 0 {name=l233 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 910 490 0 0 {name=l234 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 1150 410 0 1 {name=l235 sig_type=std_logic lab=DACN_R}
C {devices/lab_pin.sym} 1010 320 0 1 {name=l236 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1010 580 0 1 {name=l237 sig_type=std_logic lab=AVSS}
C {blocks/integrator/tgate_mid.sym} 1410 450 0 0 {name=XSNR4 m=6}
C {devices/lab_pin.sym} 1290 410 0 0 {name=l238 sig_type=std_logic lab=DACN_R}
C {devices/lab_pin.sym} 1290 450 0 0 {name=l239 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1290 490 0 0 {name=l240 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 1530 410 0 1 {name=l241 sig_type=std_logic lab=DACN_L}
C {devices/lab_pin.sym} 1390 320 0 1 {name=l242 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1390 580 0 1 {name=l243 sig_type=std_logic lab=AVSS}
C {blocks/integrator/clkgen.sym} 1300 -800 0 0 {name=XCLK}
C {devices/lab_pin.sym} 1140 -1060 0 0 {name=l244 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1140 -1020 0 0 {name=l245 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1140 -980 0 0 {name=l246 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1140 -940 0 0 {name=l247 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1460 -1060 0 1 {name=l248 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} 1460 -1020 0 1 {name=l249 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 1460 -980 0 1 {name=l250 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 1460 -940 0 1 {name=l251 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 1460 -900 0 1 {name=l252 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} 1460 -860 0 1 {name=l253 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 1460 -820 0 1 {name=l254 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 1460 -780 0 1 {name=l255 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 1460 -740 0 1 {name=l256 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=l257 sig_type=std_logic lab=RSB}
C {devices/lab_pin.sym} 1460 -660 0 1 {name=l258 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1460 -620 0 1 {name=l259 sig_type=std_logic lab=DHB}
C {devices/lab_pin.sym} 1460 -580 0 1 {name=l260 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1460 -540 0 1 {name=l261 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 1240 -1150 0 1 {name=l262 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l263 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1050 0 0 {name=MDNP1E
W=48
L=0.15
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
C {devices/lab_pin.sym} 1830 -1050 0 0 {name=l264 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} 1990 -1050 0 1 {name=l265 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -1100 0 1 {name=l266 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -1000 0 1 {name=l267 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1050 0 0 {name=MDPP1E
W=96
L=0.15
nf=8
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
C {devices/lab_pin.sym} 2130 -1050 0 0 {name=l268 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 2290 -1050 0 1 {name=l269 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -1100 0 1 {name=l270 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -1000 0 1 {name=l271 sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -850 0 0 {name=MDNP2E
W=48
L=0.15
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
C {devices/lab_pin.sym} 1830 -850 0 0 {name=l272 sig_type=std_logic lab=P2E}
C {devices/lab_pin.sym} 1990 -850 0 1 {name=l273 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -900 0 1 {name=l274 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -800 0 1 {name=l275 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -850 0 0 {name=MDPP2E
W=96
L=0.15
nf=8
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
C {devices/lab_pin.sym} 2130 -850 0 0 {name=l276 sig_type=std_logic lab=P2EB}
C {devices/lab_pin.sym} 2290 -850 0 1 {name=l277 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -900 0 1 {name=l278 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -800 0 1 {name=l279 sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -650 0 0 {name=MDNP1D
W=100
L=0.15
nf=17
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
C {devices/lab_pin.sym} 1830 -650 0 0 {name=l280 sig_type=std_logic lab=P1D}
C {devices/lab_pin.sym} 1990 -650 0 1 {name=l281 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -700 0 1 {name=l282 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -600 0 1 {name=l283 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -650 0 0 {name=MDPP1D
W=200
L=0.15
nf=17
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
C {devices/lab_pin.sym} 2130 -650 0 0 {name=l284 sig_type=std_logic lab=P1DB}
C {devices/lab_pin.sym} 2290 -650 0 1 {name=l285 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -700 0 1 {name=l286 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -600 0 1 {name=l287 sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -450 0 0 {name=MDNP2D
W=100
L=0.15
nf=17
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
C {devices/lab_pin.sym} 1830 -450 0 0 {name=l288 sig_type=std_logic lab=P2D}
C {devices/lab_pin.sym} 1990 -450 0 1 {name=l289 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -500 0 1 {name=l290 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -400 0 1 {name=l291 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -450 0 0 {name=MDPP2D
W=200
L=0.15
nf=17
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
C {devices/lab_pin.sym} 2130 -450 0 0 {name=l292 sig_type=std_logic lab=P2DB}
C {devices/lab_pin.sym} 2290 -450 0 1 {name=l293 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -500 0 1 {name=l294 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -400 0 1 {name=l295 sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=MDNDH
W=144
L=0.15
nf=24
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
C {devices/lab_pin.sym} 1830 -250 0 0 {name=l296 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1990 -250 0 1 {name=l297 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -300 0 1 {name=l298 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -200 0 1 {name=l299 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=MDPDH
W=288
L=0.15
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
C {devices/lab_pin.sym} 2130 -250 0 0 {name=l300 sig_type=std_logic lab=DHB}
C {devices/lab_pin.sym} 2290 -250 0 1 {name=l301 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -300 0 1 {name=l302 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -200 0 1 {name=l303 sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=MDNDL
W=144
L=0.15
nf=24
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
C {devices/lab_pin.sym} 1830 -50 0 0 {name=l304 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1990 -50 0 1 {name=l305 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 -100 0 1 {name=l306 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1990 0 0 1 {name=l307 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -50 0 0 {name=MDPDL
W=288
L=0.15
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
C {devices/lab_pin.sym} 2130 -50 0 0 {name=l308 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 2290 -50 0 1 {name=l309 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 -100 0 1 {name=l310 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l311 sig_type=std_logic lab=DVDD}
C {devices/ipin.sym} -1800 1100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1800 1140 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1800 1180 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -1800 1220 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1800 1260 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -1800 1300 0 0 {name=p6 lab=VREFP}
C {devices/ipin.sym} -1800 1340 0 0 {name=p7 lab=VREFN}
C {devices/ipin.sym} -1800 1380 0 0 {name=p8 lab=IBIAS}
C {devices/ipin.sym} -1800 1420 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -1800 1460 0 0 {name=p10 lab=P2}
C {devices/ipin.sym} -1800 1500 0 0 {name=p11 lab=RST}
C {devices/ipin.sym} -1800 1540 0 0 {name=p12 lab=D}
C {devices/iopin.sym} -1800 1580 0 0 {name=p13 lab=AVDD}
C {devices/iopin.sym} -1800 1620 0 0 {name=p14 lab=AVSS}
C {devices/iopin.sym} -1800 1660 0 0 {name=p15 lab=DVDD}
C {devices/iopin.sym} -1800 1700 0 0 {name=p16 lab=DVSS}
