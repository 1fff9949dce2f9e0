v {xschem version=3.4.7 file_version=1.2
* Daelith: loop bench of the integrator's OTA (benches/integrator/loop.sch)
}
G {}
K {}
V {}
S {}
E {}
T {loop: the OTA alone, open loop, AC. Output common mode held by an ideal CMFB (BCMD);} -1000 -1180 0 0 0.5 0.5 {}
T {the loop of the integrating phase is broken at the OTA's inputs (VIP, VIN); XREP's inputs load the feedback nodes as the OTA's own would.} -1000 -1140 0 0 0.4 0.4 {}
T {prints ota_gain_db, loop_ugf_mhz, phase_margin_deg} -1000 -1100 0 0 0.4 0.4 {}
N -1000 -430 -1000 -460 {}
N -1000 -370 -1000 -340 {}
N -880 -430 -880 -460 {}
N -880 -370 -880 -340 {}
N -760 -430 -760 -460 {}
N -760 -370 -760 -340 {}
N -640 -430 -640 -460 {}
N -640 -370 -640 -340 {}
N -520 -430 -520 -460 {}
N -520 -370 -520 -340 {}
N -400 -430 -400 -460 {}
N -400 -370 -400 -340 {}
N -1000 -190 -1000 -220 {}
N -1000 -130 -1000 -100 {}
N -1000 50 -1000 20 {}
N -1000 110 -1000 140 {}
N -200 -440 -240 -440 {}
N -200 -360 -240 -360 {}
N 0 -410 60 -410 {}
N 0 -390 60 -390 {}
N -200 -460 -240 -460 {}
N -200 -340 -240 -340 {}
N -100 -510 -100 -570 {}
N -100 -290 -100 -250 {}
N 200 -430 200 -460 {}
N 200 -370 200 -340 {}
N 320 -430 320 -460 {}
N 320 -370 320 -340 {}
N 440 -430 440 -460 {}
N 440 -370 440 -340 {}
N 560 -430 560 -460 {}
N 560 -370 560 -340 {}
N 200 -180 200 -210 {}
N 200 -120 200 -90 {}
N 320 -180 320 -210 {}
N 320 -120 320 -90 {}
N 440 -180 440 -210 {}
N 440 -120 440 -90 {}
N 560 -180 560 -210 {}
N 560 -120 560 -90 {}
N 680 -180 680 -210 {}
N 680 -120 680 -90 {}
N 800 -180 800 -210 {}
N 800 -120 800 -90 {}
N -200 20 -240 20 {}
N -200 100 -240 100 {}
N 0 50 60 50 {}
N 0 70 60 70 {}
N -200 0 -240 0 {}
N -200 120 -240 120 {}
N -100 -50 -100 -110 {}
N -100 170 -100 210 {}
N 680 -430 680 -460 {}
N 680 -370 680 -340 {}
N 800 -430 800 -460 {}
N 800 -370 800 -340 {}
C {devices/code_shown.sym} -1000 -1000 0 0 {name=INCLUDE only_toplevel=true place=header format="tcleval(
@value
)"
value="* --- include: models for a run by hand; signoff supplies its own
.lib $::SKYWATER_MODELS/sky130.lib.spice tt"}
C {devices/code_shown.sym} -1000 -920 0 0 {name=OPTIONS only_toplevel=true place=header
value="* --- options
.option reltol=1e-5"}
C {devices/code_shown.sym} -1000 -850 0 0 {name=PARAMETERS only_toplevel=true place=header
value="* --- parameters
* integrating phase: Cs and Cdac at the virtual ground, Cf to the output, 0.5 pF load a side
.param vdd=1.8 vcm=0.9 ibias=20u
.param cs=1p cdac=1p cf=2p cload=0.5p
* ideal CMFB gain about VCM, and the DC path of the feedback nodes
.param kcm=1000 rdc=1T"}
C {devices/vsource.sym} -1000 -400 0 0 {name=VDD value=\{vdd\} format="* --- sources
@name @pinlist @value"}
C {devices/lab_pin.sym} -1000 -460 3 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/gnd.sym} -1000 -340 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -880 -400 0 0 {name=VCM value=\{vcm\}}
C {devices/lab_pin.sym} -880 -460 3 1 {name=l3 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -880 -340 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -760 -400 0 0 {name=VIP value="dc 0 ac 0.5"}
C {devices/lab_pin.sym} -760 -460 3 1 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -760 -340 3 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} -640 -400 0 0 {name=VIN value="dc 0 ac -0.5"}
C {devices/lab_pin.sym} -640 -460 3 1 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -640 -340 3 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/isource.sym} -520 -400 0 0 {name=IBD value=\{ibias\}}
C {devices/lab_pin.sym} -520 -460 3 1 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -520 -340 3 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/isource.sym} -400 -400 0 0 {name=IBR value=\{ibias\}}
C {devices/lab_pin.sym} -400 -460 3 1 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -400 -340 3 0 {name=l12 sig_type=std_logic lab=rep_ibias}
C {devices/bsource.sym} -1000 -160 0 0 {name=BCMD VAR=V FUNC="'vdd/2*(1 + tanh(kcm*((v(outp) + v(outn))/2 - vcm)))'"}
C {devices/lab_pin.sym} -1000 -220 3 1 {name=l13 sig_type=std_logic lab=vcmfb}
C {devices/gnd.sym} -1000 -100 0 0 {name=l14 lab=GND}
C {devices/bsource.sym} -1000 80 0 0 {name=BCMR VAR=V FUNC="'vdd/2*(1 + tanh(kcm*((v(rep_outp) + v(rep_outn))/2 - vcm)))'"}
C {devices/lab_pin.sym} -1000 20 3 1 {name=l15 sig_type=std_logic lab=rep_vcmfb}
C {devices/gnd.sym} -1000 140 0 0 {name=l16 lab=GND}
C {blocks/integrator/ota.sym} -100 -400 0 0 {name=XDUT format="* --- device under test
@name @pinlist @symname"}
C {devices/lab_pin.sym} -240 -440 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -240 -360 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 60 -410 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -240 -460 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} -240 -340 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -100 -570 3 1 {name=l23 sig_type=std_logic lab=avdd}
C {devices/gnd.sym} -100 -250 0 0 {name=l24 lab=GND}
C {devices/capa.sym} 200 -400 0 0 {name=CF1 value=\{cf\} m=1}
C {devices/lab_pin.sym} 200 -460 3 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 -340 3 0 {name=l26 sig_type=std_logic lab=fbp}
C {devices/capa.sym} 320 -400 0 0 {name=CF2 value=\{cf\} m=1}
C {devices/lab_pin.sym} 320 -460 3 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -340 3 0 {name=l28 sig_type=std_logic lab=fbn}
C {devices/capa.sym} 440 -400 0 0 {name=CL1 value=\{cload\} m=1}
C {devices/lab_pin.sym} 440 -460 3 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 440 -340 0 0 {name=l30 lab=GND}
C {devices/capa.sym} 560 -400 0 0 {name=CL2 value=\{cload\} m=1}
C {devices/lab_pin.sym} 560 -460 3 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 560 -340 0 0 {name=l32 lab=GND}
C {devices/capa.sym} 200 -150 0 0 {name=CS1 value=\{cs\} m=1}
C {devices/lab_pin.sym} 200 -210 3 1 {name=l33 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 200 -90 3 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 320 -150 0 0 {name=CS2 value=\{cs\} m=1}
C {devices/lab_pin.sym} 320 -210 3 1 {name=l35 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 320 -90 3 0 {name=l36 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 440 -150 0 0 {name=CD1 value=\{cdac\} m=1}
C {devices/lab_pin.sym} 440 -210 3 1 {name=l37 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 440 -90 3 0 {name=l38 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 560 -150 0 0 {name=CD2 value=\{cdac\} m=1}
C {devices/lab_pin.sym} 560 -210 3 1 {name=l39 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 560 -90 3 0 {name=l40 sig_type=std_logic lab=vcm}
C {devices/res.sym} 680 -150 0 0 {name=RB1 value=\{rdc\} m=1}
C {devices/lab_pin.sym} 680 -210 3 1 {name=l41 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 680 -90 3 0 {name=l42 sig_type=std_logic lab=vcm}
C {devices/res.sym} 800 -150 0 0 {name=RB2 value=\{rdc\} m=1}
C {devices/lab_pin.sym} 800 -210 3 1 {name=l43 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 800 -90 3 0 {name=l44 sig_type=std_logic lab=vcm}
C {blocks/integrator/ota.sym} -100 60 0 0 {name=XREP}
C {devices/lab_pin.sym} -240 20 0 0 {name=l45 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} -240 100 0 0 {name=l46 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 60 50 0 1 {name=l47 sig_type=std_logic lab=rep_outp}
C {devices/lab_pin.sym} 60 70 0 1 {name=l48 sig_type=std_logic lab=rep_outn}
C {devices/lab_pin.sym} -240 0 0 0 {name=l49 sig_type=std_logic lab=rep_vcmfb}
C {devices/lab_pin.sym} -240 120 0 0 {name=l50 sig_type=std_logic lab=rep_ibias}
C {devices/lab_pin.sym} -100 -110 3 1 {name=l51 sig_type=std_logic lab=avdd}
C {devices/gnd.sym} -100 210 0 0 {name=l52 lab=GND}
C {devices/capa.sym} 680 -400 0 0 {name=CLR1 value=\{cload\} m=1}
C {devices/lab_pin.sym} 680 -460 3 1 {name=l53 sig_type=std_logic lab=rep_outp}
C {devices/gnd.sym} 680 -340 0 0 {name=l54 lab=GND}
C {devices/capa.sym} 800 -400 0 0 {name=CLR2 value=\{cload\} m=1}
C {devices/lab_pin.sym} 800 -460 3 1 {name=l55 sig_type=std_logic lab=rep_outn}
C {devices/gnd.sym} 800 -340 0 0 {name=l56 lab=GND}
C {devices/code_shown.sym} 200 -1000 0 0 {name=CONTROL only_toplevel=true
value="* --- measures: ac from 10 Hz; the OTA's gain at 10 Hz; loop gain T for the break at the inputs
.control
ac dec 50 10 10G
let vin_diff = v(inp) - v(inn)
let ota_gain = (v(outp) - v(outn)) / vin_diff
let loop_gain = (v(fbn) - v(fbp)) / vin_diff
let ota_db = db(ota_gain)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac ota_gain_at_10hz_db find ota_db at=10
meas ac loop_ugf_hz when loop_db=0 fall=1
meas ac loop_deg_at_ugf find loop_deg when loop_db=0 fall=1
* --- control: the figures, as name = value
let loop_ugf_mhz = loop_ugf_hz / 1e6
let phase_margin_deg = 180 + loop_deg_at_ugf
echo ota_gain_db = $&ota_gain_at_10hz_db
echo loop_ugf_mhz = $&loop_ugf_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc"}
