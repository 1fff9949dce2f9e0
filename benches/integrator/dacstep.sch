v {xschem version=3.4.7 file_version=1.2
* Daelith: DAC step bench of the integrator (benches/integrator/dacstep.sch)
}
G {}
K {}
V {}
S {}
E {}
T {dacstep: clocked at 20 MHz, inputs at VCM, D = 1, then 0 0 1 0 1 1 0 1 repeated, 20 phases: each outward step of the output comes once after the same code and once after the other} -1400 -1180 0 0 0.45 0.45 {}
T {clock pins P1, P2, RST: unit pulses, D: unit PWL, scaled by vdd (50% points: P1 0-21.2 ns, RST 21.6-24.6, P2 25.0-46.2, RST 46.6-49.6 ns)} -1400 -1140 0 0 0.35 0.35 {}
T {prints dac_memory_pct, dac_step_v and more (python3 -m daelith.measure.dacstep on dacstep.txt)} -1400 -1100 0 0 0.35 0.35 {}
C {devices/code_shown.sym} -1400 -1040 0 0 {name=INCLUDE only_toplevel=true place=header format="tcleval(
@value
)"
value="* --- include: models for a run by hand; signoff supplies its own
.lib $::SKYWATER_MODELS/sky130.lib.spice tt"}
C {devices/code_shown.sym} -1400 -960 0 0 {name=OPTIONS only_toplevel=true place=header
value="* --- options: reltol=1e-3 and a 0.2 ns longest step, as the settle bench's readings at the phase ends
.option reltol=1e-3 method=gear"}
C {devices/code_shown.sym} -1400 -890 0 0 {name=PARAMETERS only_toplevel=true place=header
value="* --- parameters
* inputs at VCM; the code steps the output by 0.4 V differential a phase between -0.4 and +0.4 V,
* and each step from 0 outward comes once after the same code and once after the other one
.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5 ibias=20u cload=0.5p"}
C {devices/code_shown.sym} -1400 -800 0 0 {name=INITIAL only_toplevel=true place=header
value="* --- initial conditions: nets with no DC path start at VCM, VCMFB near the sinks' gate voltage,
* both plates of each Cdac at VCM, as a reset leaves them, so that the first phase steps too
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.vgp)=0.9 v(xdut.vgn)=0.9 v(xdut.vcmfb)=0.72
+ v(xdut.cspa_l)=0.9 v(xdut.cspa_r)=0.9 v(xdut.cspb_l)=0.9 v(xdut.cspb_r)=0.9
+ v(xdut.csna_l)=0.9 v(xdut.csna_r)=0.9 v(xdut.csnb_l)=0.9 v(xdut.csnb_r)=0.9
+ v(xdut.dacp_l)=0.9 v(xdut.dacp_r)=0.9 v(xdut.dacn_l)=0.9 v(xdut.dacn_r)=0.9"}
N -1400 -430 -1400 -460 {}
N -1400 -370 -1400 -340 {}
C {devices/vsource.sym} -1400 -400 0 0 {name=VAVDD value=\{vdd\} format="* --- sources
@name @pinlist @value"}
C {devices/lab_pin.sym} -1400 -460 3 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/gnd.sym} -1400 -340 0 0 {name=g1 lab=GND}
N -1280 -430 -1280 -460 {}
N -1280 -370 -1280 -340 {}
C {devices/vsource.sym} -1280 -400 0 0 {name=VDVDD value=\{vdd\}}
C {devices/lab_pin.sym} -1280 -460 3 1 {name=l2 sig_type=std_logic lab=dvdd}
C {devices/gnd.sym} -1280 -340 0 0 {name=g2 lab=GND}
N -1160 -430 -1160 -460 {}
N -1160 -370 -1160 -340 {}
C {devices/vsource.sym} -1160 -400 0 0 {name=VCM value=\{vcm\}}
C {devices/lab_pin.sym} -1160 -460 3 1 {name=l3 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -1160 -340 0 0 {name=g3 lab=GND}
N -1040 -430 -1040 -460 {}
N -1040 -370 -1040 -340 {}
C {devices/vsource.sym} -1040 -400 0 0 {name=VREFP value=\{vrefp\}}
C {devices/lab_pin.sym} -1040 -460 3 1 {name=l4 sig_type=std_logic lab=vrefp}
C {devices/gnd.sym} -1040 -340 0 0 {name=g4 lab=GND}
N -920 -430 -920 -460 {}
N -920 -370 -920 -340 {}
C {devices/vsource.sym} -920 -400 0 0 {name=VREFN value=\{vrefn\}}
C {devices/lab_pin.sym} -920 -460 3 1 {name=l5 sig_type=std_logic lab=vrefn}
C {devices/gnd.sym} -920 -340 0 0 {name=g5 lab=GND}
N -800 -430 -800 -460 {}
N -800 -370 -800 -340 {}
C {devices/isource.sym} -800 -400 0 0 {name=IBIAS value=\{ibias\}}
C {devices/lab_pin.sym} -800 -460 3 1 {name=l6 sig_type=std_logic lab=vbsup}
C {devices/lab_pin.sym} -800 -340 3 0 {name=l7 sig_type=std_logic lab=ib_src}
N -1400 -180 -1400 -210 {}
N -1400 -120 -1400 -90 {}
C {devices/vsource.sym} -1400 -150 0 0 {name=VP1U value="pulse(1 0 21.1n 0.2n 0.2n 28.6n 50n)"}
C {devices/lab_pin.sym} -1400 -210 3 1 {name=l8 sig_type=std_logic lab=p1_unit}
C {devices/gnd.sym} -1400 -90 0 0 {name=g6 lab=GND}
N -1280 -180 -1280 -210 {}
N -1280 -120 -1280 -90 {}
C {devices/vsource.sym} -1280 -150 0 0 {name=VP2U value="pulse(0 1 24.9n 0.2n 0.2n 21.0n 50n)"}
C {devices/lab_pin.sym} -1280 -210 3 1 {name=l9 sig_type=std_logic lab=p2_unit}
C {devices/gnd.sym} -1280 -90 0 0 {name=g7 lab=GND}
N -1160 -180 -1160 -210 {}
N -1160 -120 -1160 -90 {}
C {devices/vsource.sym} -1160 -150 0 0 {name=VRSTU value="pulse(0 1 21.5n 0.2n 0.2n 2.8n 25n)"}
C {devices/lab_pin.sym} -1160 -210 3 1 {name=l10 sig_type=std_logic lab=rst_unit}
C {devices/gnd.sym} -1160 -90 0 0 {name=g8 lab=GND}
N -1040 -180 -1040 -210 {}
N -1040 -120 -1040 -90 {}
C {devices/vsource.sym} -1040 -150 0 0 {name=VDU value="pwl(0n 1 23n 1 23.2n 0 73n 0 73.2n 1 98n 1 98.2n 0 123n 0 123.2n 1 173n 1 173.2n 0 198n 0 198.2n 1 223n 1 223.2n 0 273n 0 273.2n 1 298n 1 298.2n 0 323n 0 323.2n 1 373n 1 373.2n 0 398n 0 398.2n 1 423n 1 423.2n 0 473n 0 473.2n 1)"}
C {devices/lab_pin.sym} -1040 -210 3 1 {name=l11 sig_type=std_logic lab=d_unit}
C {devices/gnd.sym} -1040 -90 0 0 {name=g9 lab=GND}
N -920 -180 -920 -210 {}
N -920 -120 -920 -90 {}
C {devices/bsource.sym} -920 -150 0 0 {name=BP1 VAR=V FUNC="'vdd*v(p1_unit)'"}
C {devices/lab_pin.sym} -920 -210 3 1 {name=l12 sig_type=std_logic lab=p1}
C {devices/gnd.sym} -920 -90 0 0 {name=g10 lab=GND}
N -800 -180 -800 -210 {}
N -800 -120 -800 -90 {}
C {devices/bsource.sym} -800 -150 0 0 {name=BP2 VAR=V FUNC="'vdd*v(p2_unit)'"}
C {devices/lab_pin.sym} -800 -210 3 1 {name=l13 sig_type=std_logic lab=p2}
C {devices/gnd.sym} -800 -90 0 0 {name=g11 lab=GND}
N -680 -180 -680 -210 {}
N -680 -120 -680 -90 {}
C {devices/bsource.sym} -680 -150 0 0 {name=BRST VAR=V FUNC="'vdd*v(rst_unit)'"}
C {devices/lab_pin.sym} -680 -210 3 1 {name=l14 sig_type=std_logic lab=rst}
C {devices/gnd.sym} -680 -90 0 0 {name=g12 lab=GND}
N -560 -180 -560 -210 {}
N -560 -120 -560 -90 {}
C {devices/bsource.sym} -560 -150 0 0 {name=BD VAR=V FUNC="'vdd*v(d_unit)'"}
C {devices/lab_pin.sym} -560 -210 3 1 {name=l15 sig_type=std_logic lab=d}
C {devices/gnd.sym} -560 -90 0 0 {name=g13 lab=GND}
N -1400 70 -1400 40 {}
N -1400 130 -1400 160 {}
C {devices/vsource.sym} -1400 100 0 0 {name=VINP value=\{vcm\}}
C {devices/lab_pin.sym} -1400 40 3 1 {name=l16 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -1400 160 0 0 {name=g14 lab=GND}
N -1280 70 -1280 40 {}
N -1280 130 -1280 160 {}
C {devices/vsource.sym} -1280 100 0 0 {name=VINN value=\{vcm\}}
C {devices/lab_pin.sym} -1280 40 3 1 {name=l17 sig_type=std_logic lab=inn}
C {devices/gnd.sym} -1280 160 0 0 {name=g15 lab=GND}
N -680 -430 -680 -460 {}
N -680 -370 -680 -340 {}
C {devices/vsource.sym} -680 -400 0 0 {name=VBSUP value=\{vdd\}}
C {devices/lab_pin.sym} -680 -460 3 1 {name=l90 sig_type=std_logic lab=vbsup}
C {devices/gnd.sym} -680 -340 0 0 {name=g90 lab=GND}
N -560 -430 -560 -460 {}
N -560 -370 -560 -340 {}
C {devices/vsource.sym} -560 -400 0 0 {name=VIBIAS value=0}
C {devices/lab_pin.sym} -560 -460 3 1 {name=l91 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -560 -340 3 0 {name=l92 sig_type=std_logic lab=ib_src}
C {blocks/integrator/integrator.sym} 200 -200 0 0 {name=XDUT format="* --- device under test
@name @pinlist @symname"}
N 60 -300 20 -300 {}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l18 sig_type=std_logic lab=inp}
N 60 -260 20 -260 {}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l19 sig_type=std_logic lab=inn}
N 60 -220 20 -220 {}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l20 sig_type=std_logic lab=vcm}
N 60 -180 20 -180 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l21 sig_type=std_logic lab=vrefp}
N 60 -140 20 -140 {}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l22 sig_type=std_logic lab=vrefn}
N 60 -100 20 -100 {}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l23 sig_type=std_logic lab=ibias}
N 340 -220 380 -220 {}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l24 sig_type=std_logic lab=outp}
N 340 -180 380 -180 {}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l25 sig_type=std_logic lab=outn}
N 160 -360 160 -400 {}
C {devices/lab_pin.sym} 160 -400 3 1 {name=l26 sig_type=std_logic lab=avdd}
N 240 -360 240 -400 {}
C {devices/lab_pin.sym} 240 -400 3 1 {name=l27 sig_type=std_logic lab=dvdd}
N 100 -40 100 0 {}
C {devices/lab_pin.sym} 100 0 3 0 {name=l28 sig_type=std_logic lab=p1}
N 140 -40 140 0 {}
C {devices/lab_pin.sym} 140 0 3 0 {name=l29 sig_type=std_logic lab=p2}
N 180 -40 180 0 {}
C {devices/lab_pin.sym} 180 0 3 0 {name=l30 sig_type=std_logic lab=rst}
N 220 -40 220 0 {}
C {devices/lab_pin.sym} 220 0 3 0 {name=l31 sig_type=std_logic lab=d}
N 260 -40 260 0 {}
C {devices/gnd.sym} 260 0 0 0 {name=g16 lab=GND}
N 300 -40 300 0 {}
C {devices/gnd.sym} 300 0 0 0 {name=g17 lab=GND}
N 500 -230 500 -260 {}
N 500 -170 500 -140 {}
C {devices/capa.sym} 500 -200 0 0 {name=CL1 value=\{cload\} m=1}
C {devices/lab_pin.sym} 500 -260 3 1 {name=l32 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 500 -140 0 0 {name=g18 lab=GND}
N 620 -230 620 -260 {}
N 620 -170 620 -140 {}
C {devices/capa.sym} 620 -200 0 0 {name=CL2 value=\{cload\} m=1}
C {devices/lab_pin.sym} 620 -260 3 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 620 -140 0 0 {name=g19 lab=GND}
C {devices/code_shown.sym} 200 -1040 0 0 {name=CONTROL only_toplevel=true
value="* --- measures: waveforms for the post script, one row a time point
.control
tran 0.05n 500n 0 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dacstep.txt v(p1) v(p2) v(outp) v(outn) v(xdut.dh) v(xdut.dl)
.endc"}
