# Integrator (cell integrator): schematic

The integrator is the modulator's double-sampled switched-capacitor integrator with a
capacitor-reset feedback DAC. Each side has two sampling branches of Cs = 1 pF, A and B, that take
turns: while one samples the input, the other integrates its charge into Cf = 2 pF. One Cdac of
1 pF a side is used in both phases. It is reset to VCM in every gap between the phases and then
connected between a reference and the virtual ground, so that the DAC leaves no charge of its own
from one phase to the next. The fully differential folded-cascode OTA (docs/ota.md) is
instantiated unchanged. A switched-capacitor CMFB sets its output common mode, and a clock
generator makes every switch gate from the four logic inputs P1, P2, RST and D.

Side P integrates into VGP, the OTA's INN, with Cf from VGP to OUTP. Side N integrates into VGN,
the OTA's INP, with Cf from VGN to OUTN. A sampled INP above VCM therefore moves OUTP up by
(Cs/Cf)(INP - VCM) in the next phase, and D = 1 puts VREFP on side P's Cdac, which moves OUTP down
by (Cdac/Cf)(VREFP - VCM) = 0.2 V. With the input at +FS (INP = 1.3 V, INN = 0.5 V) and D = 0,
the differential output steps up by 0.8 V in one phase.

![integrator schematic](pictures/integrator.svg)

| view | where | state |
|---|---|---|
| schematic | blocks/integrator/integrator.sch and its subcells (below) | drawn |
| symbol | blocks/integrator/integrator.sym | pins fixed, in port order |
| netlist | build/netlist/integrator.spice, `make netlists` (xschem with top_is_subckt, junction areas kept) | read by tests/unit/test_integrator_schematic.py |
| generator | blocks/integrator/draw.py, `make integrator-schematics` | writes every .sch and .sym below |
| smoke run | benches/integrator/smoke.py, `make smoke` | ngspice transient at the three corners |
| layout | | not built |

## Pins

| signal | direction | domain | description |
|---|---|---|---|
| INP | in | analog, AVDD | positive input, 0.5 to 1.3 V, sampled by side P |
| INN | in | analog, AVDD | negative input, sampled by side N |
| OUTP | out | analog, AVDD | positive output, common mode VCM, 0.5 to 1.3 V |
| OUTN | out | analog, AVDD | negative output |
| VCM | in | analog, AVDD | 0.9 V, the sampling reference, the Cdac reset level, the CMFB's target and the n-well of the switches near VCM |
| VREFP | in | analog, AVDD | 1.3 V DAC reference |
| VREFN | in | analog, AVDD | 0.5 V DAC reference (FS = VREFP - VREFN = 0.8 V) |
| IBIAS | in | analog, AVDD | 20 uA into the pin, shared by the OTA's bias and the VB replica |
| P1 | in | logic, DVDD | phase 1, high from 0 to 21.2 ns of each 50 ns period |
| P2 | in | logic, DVDD | phase 2, high from 25.0 to 46.2 ns |
| RST | in | logic, DVDD | Cdac reset, high from 21.6 to 24.6 ns and from 46.6 to 49.6 ns |
| D | in | logic, DVDD | DAC code of the next phase, changed in the middle of a gap |
| AVDD | supply | AVDD | 1.8 V, the OTA, the other switches' n-wells and the replica |
| AVSS | ground | AVSS | 0 V, the analog p-substrate taps |
| DVDD | supply | DVDD | 1.8 V, the clock generator and the dummy gate loads |
| DVSS | ground | DVSS | 0 V, joined to AVSS only outside the cell |

Every net that a testbench probes is a net of the top cell under this name, so that the same
probes reach the layout later: VGP, VGN, VCMFB, VB, both plates of each Cdac (DACP_L, DACP_R,
DACN_L, DACN_R), the sampling plates (CSPA_L, CSPA_R and likewise CSPB, CSNA, CSNB) and every gate
net (P1E, P1EB, P1D, P1DB, P2E, P2EB, P2D, P2DB, RS, RSB, DH, DHB, DL, DLB). A testbench reads
them as v(xdut.vgp), v(xdut.rs) and so on.

The virtual grounds, VCMFB and the capacitor plates have no DC path, so a testbench must give
them an initial value with `.ic` (benches/integrator/smoke.py sets them to VCM and VCMFB to
0.72 V). The CMFB then takes about ten phases to bring the output common mode to its final value
(below).

## Operation

Branch A samples in phase 2 (CSPA_L to INP on P2D, CSPA_R to VCM on P2E) and integrates in phase 1
(CSPA_L to VCM on P1D, CSPA_R to VGP on P1E). Branch B does the same the other way round. The
early phases (P1E, P2E) open the virtual-ground side first, so that the sampling instant is set by
a switch at VCM (bottom-plate sampling). The early phases fall about 0.2 ns before the delayed
ones and rise together with them.

Cdac's reference plate (DACP_L) joins VREFP while DH is high and VREFN while DL is high. Side N
takes VREFN on DH and VREFP on DL. DH = (P1D or P2D) and D, DL = (P1D or P2D) and not D. Its other
plate (DACP_R) joins VGP through one switch on P1E and one on P2E. In each gap, RS ties the two
plates to each other and each plate to VCM for 3 ns. The plate-to-plate switch clears the charge
across the capacitor, and the switches to VCM set the level that both plates settle to, which
only the plates' parasitics weigh on. The plate-to-plate switch is drawn as two halves the
opposite way round (XSPR3 from DACP_L, XSPR4 from DACP_R), so that each plate carries the same
switch junctions: the drain of one half and the source of the other, the drain of its switch to
VCM and the sources of two more (the references' switches on DACP_L, the virtual ground's on
DACP_R). The reset switches' charge then moves both plates alike when they open and leaves no
difference across the capacitor.

## Switches and capacitors

Every switch is a transmission gate at L = 0.15 um. The cell tgate is one unit, an nfet of 6 um
in 2 fingers and a pfet of 12 um in 2 fingers, and each switch is m units of it. tgate_mid has
the same devices with the pfet's n-well on a pin of its own (NW), which the top ties to VCM. It
serves the switches whose nets both stay near VCM and the reset. The CMFB uses the smaller cell
tgate_cm (nfet 1 um, pfet 2 um).

A switch at VCM is weakest with slow transistors and cold. At ss and -40 C the nfet's threshold
with its body at AVSS is about 0.94 V against 0.9 V of gate drive, and the pfet's with its
n-well on AVDD about 1.1 V, so a tgate of 4 units reads 1.19 kohm there against 270 ohm at
ss 125 C. With its n-well on VCM the pfet loses its body effect and conducts from a plate above
VCM, which is where the reset and the integrating path need it. On-resistance is the resistance
across the switch with its gates fully on and both terminals at the voltage given, from
benches/integrator/switch_ron.py (part of `make switch-ron`) of 2026-12-21 at commit 0a8dedc.
The last two columns are the transistors' corners at -40 C, off the sign-off corners.

Side P is listed. Side N has the same switches with INN, VGN, CSNA, CSNB, DACN and the two
references swapped (XSND1 joins VREFN on DH, XSND2 VREFP on DL).

| switch | joins | gate | cell, units | at (V) | ss 125 C (ohm) | tt 27 C (ohm) | ff -40 C (ohm) | ss -40 C (ohm) | tt -40 C (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| XSPA1, XSPB1 | CSPA_L, CSPB_L to INP | P2D, P1D | tgate, 3 | 0.5 to 1.3, worst | 401 | 630 | 1124 | 7658 | 2942 |
| XSPA2, XSPB2 | CSPA_R, CSPB_R to VCM | P2E, P1E | tgate_mid, 4 | 0.9 | 183 | 225 | 252 | 987 | 482 |
| XSPA3, XSPB3 | CSPA_L, CSPB_L to VCM | P1D, P2D | tgate, 4 | 0.9 | 270 | 325 | 293 | 1192 | 568 |
| XSPA4, XSPB4 | VGP to CSPA_R, CSPB_R | P1E, P2E | tgate_mid, 4 | 0.9 | 183 | 225 | 252 | 987 | 482 |
| XSPD1 | VREFP to DACP_L | DH | tgate, 4 | 1.3 | 149 | 147 | 143 | 215 | 175 |
| XSPD2 | VREFN to DACP_L | DL | tgate, 4 | 0.5 | 85 | 61 | 45 | 58 | 51 |
| XSPD3, XSPD4 | VGP to DACP_R | P1E, P2E | tgate, 4 | 0.9 | 270 | 325 | 293 | 1192 | 568 |
| XSPR3 and XSPR4 together | DACP_L to DACP_R | RS | tgate_mid, 6 + 6 | 0.9 | 61 | 75 | 84 | 329 | 161 |
| XSPR1, XSPR2 | DACP_L, DACP_R to VCM | RS | tgate_mid, 2 | 0.9 | 365 | 449 | 504 | 1974 | 963 |
| the same, from a plate at VREFP | | | | 1.3 | 189 | 219 | 206 | 259 | 231 |
| XCM.XS1P1 and 15 more | CMFB plates to OUTP, OUTN, VCMFB, VCM, VB | P1D, P2D | tgate_cm, 1 | 0.9 | 7559 | 10103 | 9453 | 57603 | 22134 |
| the same | | | | 0.7 (VCMFB, VB) | 3834 | 2782 | 1900 | 3457 | 2517 |
| the same | | | | 0.5 to 1.3, worst | 7943 | 12466 | 19461 | 139192 | 49420 |

The reset clears the charge across Cdac through the plate-to-plate switch, in parallel with the
two switches to VCM in series, so its time constant is Cdac (R_across || 2 R_to_vcm). It is sized
where the drive is least, at ss and -40 C: 1.145 pF (cap high) with 329 ohm in parallel with
3.95 kohm gives 0.35 ns, 8.6 time constants in the 3 ns of RST. At ss 125 C the same is 64 ps.
The switches to VCM only set the level that both plates settle to, which weighs on nothing but
the plates' parasitics, so they are small. The plate that held VREFP enters the reset at 1.3 V,
where every reset switch is strong. Note that on that plate the pfets' junctions sit 0.4 V
forward of their VCM well for as long as the plate holds VREFP. In ngspice with the kit's junction
models this draws about 3.0 uA from the reference at 125 C (4 nA at 27 C), nearly all of it
through the source junctions of XSPR4, and the reset leaves none of it behind. The models carry
no parasitic pnp, which in silicon takes part of that current into the substrate.

Switches in the integrating path (virtual ground, VCM and the references) are held at about
300 ohm at ss 125 C: an OTA-only preview with ideal 200 ohm switches settled to 0.1% in 13.6 ns
there, and with 500 ohm and 200 fF at each virtual ground it missed (design review R15). Those
whose nets both stay near VCM (XSPA2, XSPA4 and their twins) are tgate_mid, which keeps them at
183 ohm at ss 125 C and 987 ohm at ss and -40 C. The switches that join CSPA_L to VCM stay tgate,
since CSPA_L follows the input to 1.3 V while it samples and a VCM well would then load the
input with a forward junction. The Cdac's virtual-ground switches (XSPD3, XSPD4) stay tgate too,
so that both Cdac plates carry the same junctions as the references' switches (tgate) give the
other plate. The input switches work across the whole input range and sit outside the
integrating path. Their worst 1.1 kohm at ff -40 C with Cs gives a sampling time constant under
1.5 ns in a 21 ns phase.

Every capacitor is a sky130_fd_pr__cap_mim_m3_1, drawn as square units in parallel, so that the
layout can take them from one MiM array. The top plate (c0) faces the virtual ground or VCMFB's
switches, as listed.

| capacitor | value | units | unit side (um) | c0 (top) | c1 (bottom) |
|---|---|---|---|---|---|
| XCSPA, XCSPB, XCSNA, XCSNB (Cs) | 1 pF | 10 | 6.92 | CSxx_R | CSxx_L |
| XCDACP, XCDACN (Cdac) | 1 pF | 10 | 6.92 | DACx_R | DACx_L |
| XCFP, XCFN (Cf) | 2 pF | 20 | 6.92 | VGP, VGN | OUTP, OUTN |
| XCM.XCHP, XCM.XCHN (CMFB held) | 150 fF | 3 | 4.85 | OUTP, OUTN | VCMFB |
| XCM.XC1P, XC2P, XC1N, XC2N (CMFB switched) | 50 fF | 1 | 4.85 | output side (C1P_T) | VCMFB side (C1P_B) |

A 6.92 um unit is 99.97 fF and a 4.85 um unit 50.0 fF with the kit's nominal MiM figures
(2 fF/um2 over W + 0.15 um by L + 0.15 um). With cap high a 6.92 um unit is 114.5 fF. The kit's
MiM model has no plate parasitics, so the schematic carries none.

## CMFB and VB

The CMFB (cell cmfb) holds 150 fF from each output to VCMFB, the gates of the OTA's sinks. Two
sets of 50 fF a side take turns: in phase 1, set 1 sits across the output and VCMFB while set 2 is
charged across VCM and VB, and in phase 2 the other way round, so that VCMFB is refreshed in both
phases, as the OTA integrates in both. The switches run on P1D and P2D. In steady state the held
capacitors carry VCM - VB, so the output common mode settles at VCM plus the difference between
the sinks' gate voltage that the OTA needs and VB.

VB comes from a replica inside the cell, fed from the IBIAS pin. MV1, one unit of the OTA's IBIAS
diode (4.005/1 um, its gate on IBIAS), sinks 10 uA from the p-channel diode MV2 (4/1 um). MV3, two
of MV2, mirrors 20 uA into the nfet diode MV4 at the sinks' L (6.45/0.5 um, one finger). MV4 is 7%
narrower than a sink finger (6.91 um) at the sinks' current density, because it sits at 0.7 V of
VDS against the sinks' 0.3 V. The replica draws 30 uA from AVDD.

From `make switch-ron` (benches/integrator/vb_replica.py: the OTA with both inputs at VCM and an
ideal loop on VCMFB, beside the replica) of 2026-12-20 at commit b35c0df:

| corner | VCMFB for outputs at VCM (V) | VB (V) | VCMFB - VB (mV) |
|---|---|---|---|
| tt 27 C | 0.7120 | 0.7109 | +1.0 |
| ss 125 C | 0.6870 | 0.6900 | -3.0 |
| ff -40 C | 0.7310 | 0.7267 | +4.3 |

The sizing's own estimates of VCMFB (0.736, 0.722 and 0.745 V, docs/ota_sizing.md) are 14 to 35 mV
above what ngspice finds for the drawn OTA. The replica follows the drawn OTA.

## Clock generator

![clock generator](pictures/clkgen.svg)

The clock generator (cell clkgen) runs on DVDD and DVSS and uses the team's own gates: inv, nand2
and nor2 (its two pull-up stacks in opposite order, so that both inputs see the same gate), and
clkbuf. No kit standard cell is used.

| output | made as |
|---|---|
| P1D, P1DB | clkbuf(nand2(P1 late, DVDD)) |
| P1E, P1EB | clkbuf(nand2(P1 late, P1)): rises with P1D, falls one delay line earlier |
| P2D, P2DB, P2E, P2EB | the same from P2 |
| RS, RSB | clkbuf(nand2(RST late, DVDD)) |
| DH, DHB | clkbuf(nand2(P1 or P2 late, D)) |
| DL, DLB | clkbuf(nand2(P1 or P2 late, not D)) |

Each late signal comes from its own delay line: a nor2 with its other input on DVSS (for P1 or P2
both inputs are used), a 7/0.5 um nfet as gate load, and an inverter. RS therefore passes through
exactly the stages that the delayed phases pass through, and on the schematic RST's guard to the
phases at the gates equals its guard at the pins (design review R13, R18, S2). A second nand2
(XNX) loads RST's late net as two gates load each of the other late nets.

clkbuf makes OUT through three inverters (2, 4 and 14 units of 1/2 um) and OUTB through an
always-on pass gate and two inverters of twice the width (8 and 28 units), because the complement
nets drive the pfets, twice as wide as the nfets. The pass gate takes the place of an inverter's
delay, so that OUT and OUTB cross within about 30 ps (32 ps at most in the smoke run). Every
true gate net carries 192 um of nfet gate, the reset switches' load on RS (2 + 2 + 6 + 6 units a
side). Where a net's switches add up to less, a dummy nfet on DVSS (and a pfet of twice the width
on DVDD for the complement) makes up the rest (MDNP1E to MDNDL, MDPP1E to MDPDL in the top), and
tests/unit/test_integrator_schematic.py checks the sum.

### Timing at the gates

From `make smoke` (benches/integrator/smoke.py, 300 ns at each corner, the pins' timing as in the
table of pins with 0.2 ns edges) of 2026-12-21 at commit 8f2ace1. Times are 50% points of the
second period (pin time 50 to 100 ns). RST's guards are the least over every gate net, the same
in every gap of the run.

| figure | tt 27 C | ss 125 C, res and cap high | ff -40 C, res and cap low |
|---|---|---|---|
| P1 rising at the pin to P1D rising, P1E and DL within 5 ps (ns) | 0.506 | 0.605 | 0.437 |
| P1 falling at the pin to P1D falling (ns) | 0.481 | 0.556 | 0.421 |
| RST rising at the pin to RS rising (ns) | 0.505 | 0.603 | 0.436 |
| RST falling at the pin to RS falling (ns) | 0.472 | 0.546 | 0.413 |
| guard, RS rising after the last phase gate falls (ns) | 0.424 | 0.446 | 0.415 |
| guard, first phase gate rising after RS falls (ns) | 0.431 | 0.455 | 0.420 |
| the same on the complements, RSB against P1DB to DLB, both edges (ns) | 0.407, 0.403 | 0.446, 0.442 | 0.391, 0.387 |
| early phases fall ahead of the delayed ones (ns) | 0.173 | 0.206 | 0.148 |
| rise time of the gate nets, 10 to 90% (ns) | 0.090 to 0.132 | 0.102 to 0.146 | 0.084 to 0.125 |

Every guard is 0.38 ns or more against the 0.3 ns of the row clock_guard.

## Current budget

| part | current |
|---|---|
| OTA, its 20 uA into IBIAS included | about 0.86 mA (docs/ota_sizing.md) |
| VB replica | 30 uA from AVDD |
| clock generator and switch gates | about 0.27 mA from DVDD at 20 MHz |

Measured by `make smoke` of 2026-12-21 at commit 8f2ace1 (the mean over the last two periods of
the current from AVDD and DVDD, plus the 20 uA into IBIAS); the clock generator's share is the
difference of the two columns:

| corner | AVDD and IBIAS (mA) | AVDD, DVDD and IBIAS (mA) |
|---|---|---|
| tt 27 C | 0.908 | 1.182 |
| ss 125 C | 0.920 | 1.205 |
| ff -40 C | 0.898 | 1.167 |

The row supply_current allows 1.5 mA.

## The smoke run

`make smoke` netlists the cell, runs ngspice at tt, ss 125 C with res and cap high and ff -40 C
with res and cap low (one thread a run, two runs at a time), and prints the figures below. The
deck opens on a phase 2 with the input at +FS and D = 1. Input and code then change in the middle
of every gap, the input between +FS and -FS and D with it, so that every phase steps the output by
0.8 V, alternately up and down, between -0.4 and +0.4 V differential. Cs, Cf and Cdac are the
kit's MiM at each corner. A 0.5 pF load sits on each output. Figures of 2026-12-21 at commit
8f2ace1:

| figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| differential step a phase (V) | +-0.7989 | +-0.7982 | +-0.7989 |
| time from the phase's pin edge to within 0.1% of the step of the phase's end value (ns) | 16.0 | 18.5 | 13.7 |
| error 20 ns after the pin edge, against the value at the phase's end (% of the step) | 0.005 | 0.030 | 0.0008 |
| output common mode at the end of the last phase (V) | 0.9011 | 0.8938 | 0.9076 |
| change of the common mode over the last phase (mV) | +0.3 | +1.0 | -0.3 |
| VCMFB, VB at 300 ns (V) | 0.7120, 0.7111 | 0.6869, 0.6902 | 0.7311, 0.7269 |
| Cdac plates 0.15 ns before RS falls, L - R, largest (mV) | under 0.001 | under 0.001 | under 0.001 |
| Cdac plates 0.2 ns after RS falls, L - R, largest (% of FS) | under 0.001 | under 0.001 | under 0.001 |
| simulated time a wall second, one thread (ns/s) | 1.47 | 1.55 | 1.44 |

The output common mode was still moving toward its final value when the run ended. The CMFB
refreshes VCMFB through 50 fF against 150 fF and the sinks' 0.5 pF of gate, so the error of the
deck's start (VCMFB set 33 mV above its final value at ss 125 C) closes by about a quarter each
phase.

The settling figures above compare the output with its value at the phase's end (21.2 ns after
the pin edge). To read the error against the final value, as the row settling_error does, run
`.venv/bin/python benches/integrator/smoke.py --corner CORNER --hold up` (and `--hold down`): the
deck steps the output by 0.8 V into a phase 1 held for 200 ns, from -0.4 V up or from +0.4 V down.
Figures of 2026-12-21 at commit 8f2ace1, the same for both signs:

| error against the value 200 ns in (% of the step) | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| 15 ns after the pin edge | 0.187 | 0.693 | 0.045 |
| 18 ns after the pin edge | 0.034 | 0.169 | 0.007 |
| 20 ns after the pin edge | 0.012 | 0.067 | 0.0027 |

At ss 125 C the error at 20 ns is 0.067%, against the 0.1% of settling_error.

At about 1.5 ns a wall second the schematic takes about 680 s a simulated microsecond on one
thread with the smoke deck's reltol of 1e-4 and 10 ps step, against the 25 s that design review
R9 allows the extracted integrator. The deck is about three times slower than it was with the
earlier reset, probably because the reset's time constant is now about 70 ps at tt. The sign-off
benches run at reltol 1e-3 and longer steps (section Simulation cost).

## Settling, supply current, residue and clock guard

The settle and residue benches (benches/integrator/settle.sch and residue.sch) drive the pins with
the timing of the pin table and 0.2 ns edges, scale the clock levels with vdd, and write their
waveforms for the post scripts of daelith.measure (docs/measures.md). The settle bench steps the
output by 0.8 V differential every phase, alternately up and down between -0.4 and +0.4 V, with
the input at full scale against the opposite DAC reference. Phases 6 (P1, up) and 9 (P2, down)
are held for 200 ns, so that each one's value at 20 ns can be read against its own final value.
The residue bench runs eight resets, cycling through the four pairs of input sign (+-0.2 V a side)
and code, so that each Cdac is reset from a plate at VREFP and from one at VREFN.

From `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at commit 8f2ace1 (signoff 1.6c),
on the schematic (the cell has no layout yet):

| row | limit | tt 27 C | ss 125 C | ff -40 C | state |
|---|---|---|---|---|---|
| settling_error | <= 0.1% | 0.0116% | 0.0693% | 0.0026% | met on the schematic |
| supply_current | <= 1.5 mA | 1.157 mA | 1.182 mA | 1.144 mA | met on the schematic |
| reset_residue | <= 0.1% of FS | 0.000011% | 0.000013% | 0.000008% | met on the schematic |
| reset_residue_mc, 30 samples at tt | <= 0.1% of FS | 0.0009 to 0.0135% | | | met on the schematic |
| clock_guard (project row) | >= 0.3 ns | 0.396 ns | 0.426 ns | 0.384 ns | met on the schematic |
| settling_error_low_supply (stretch, 1.62 V) | <= 0.1% | 0.30% | 0.21% | 2.77% | missed |
| supply_current_high_supply (stretch, 1.98 V) | <= 1.5 mA | 1.208 mA | 1.227 mA | 1.195 mA | met |

The schematic's two faults on these benches read as follows in the same run. With the OTA's tail
at half its multiplier (ota_tail_half) settling_error reads 0.69 to 5.32%, and the fault is
caught. With every reset switch at a quarter of its width (reset_switch_quarter) the residue
bench reads 0.0014 to 0.0023% at the three corners, because the reset is sized at ss and -40 C
and has that margin at the sign-off corners, so reset_residue does not catch it (a listed miss).
The same patch is caught by reset_residue_temp, which reads 5.14% at ss and -40 C
(reset_switch_quarter_cold).

With both supplies 10% low the transmission gates at VCM lose most of their drive. The nfet has
0.72 V of gate drive against a threshold near 0.7 V with its body at AVSS, and a pfet on AVDD's
well 0.9 V against 0.83 to 1.02 V. The stretch row settling_error_low_supply is therefore missed
at every corner, worst at ff -40 C, where the thresholds are highest. It gates nothing. The
switches that are still tgate (CSPA_L to VCM, the Cdac's virtual-ground switches) and the OTA are
what a block that must run at 1.62 V would change next.

### The reset over temperature

The sign-off corners pair slow transistors with 125 C and fast ones with -40 C, but a switch at
VCM is weakest with slow transistors and cold, where the specification's process and temperature
ranges cross off those corners. Two project rows hold the reset there, each at -40 and at 125 C
with every corner's process, res and cap (ss therefore keeps res and cap high at -40 C):

| row | bench | figure | limit |
|---|---|---|---|
| reset_residue_temp | residue | residue_pct | <= 0.1% of FS |
| dac_memory | dacstep | dac_memory_pct | <= 0.2% of FS |

The dacstep bench (benches/integrator/dacstep.sch) holds both inputs at VCM, so that each phase
steps the output by the DAC alone, 0.4 V differential by design. D is 1 in the first phase and
then runs 0 0 1 0 1 1 0 1 over the next 19, so that each step outward from zero comes once after
the same code and once after the other. Both plates of each Cdac start at VCM. The post script
(docs/measures.md, dac_memory_pct) takes the largest difference in size between the same
transition after the two codes. A residue r left on Cdac moves the next step by r one way after
the same code and the other way after the other code, so reset_residue's 0.1% of FS reads as
0.2% here.

From the same sign-off run (commit 8f2ace1):

| condition | reset_residue_temp | dac_memory | step after the same code (V) | after the other code (V) |
|---|---|---|---|---|
| ss, res and cap high, -40 C | 0.036% | 0.242% | 0.39868 | 0.39707 |
| ss, res and cap high, 125 C | 0.000013% | 0.010% | 0.39896 | 0.39888 |
| tt, -40 C | 0.000010% | 0.005% | 0.39938 | 0.39934 |
| tt, 125 C | 0.000038% | 0.003% | 0.39892 | 0.39890 |
| ff, res and cap low, -40 C | 0.000008% | 0.002% | 0.39932 | 0.39931 |
| ff, res and cap low, 125 C | 0.00011% | 0.009% | 0.39884 | 0.39879 |

The reset meets its row at every condition. dac_memory misses at ss and -40 C only, and the
residue accounts for about 0.07% of the 0.242% there. The rest comes from the integrating phase,
which has not settled at the phase's end with slow transistors and cold. A step that falls short
leaves its shortfall in the next step's starting point, so the next step reads larger after a
step the same way and smaller after one the other way. `signoff sim signoff/integrator.toml
settle --corner ss_hot --at temp=-40 --schematic --samples 0` of 2026-12-21 at commit 0a8dedc
reads settle_err_pct 0.916% at ss and -40 C (res and cap high), against 0.069% at ss 125 C. The
OTA sets that floor: a trial on the same deck with every integrating switch five times as wide
still read 0.14%. The row stays pending.

### The figures read a second way

`make crosscheck` (tests/crosscheck/test_integrator_schematic_runs.py) reads the tt runs of
`make schematic` again with numpy, apart from daelith.measure, and sets them against hand
estimates. Figures of 2026-12-21 at commit 8f2ace1:

| figure at tt | post script | read again | hand estimate |
|---|---|---|---|
| settle_err_pct | 0.01157% (the up step; the down step 0.01155%) | 0.01157% | 0.0022 to 0.032% |
| guard_ns | 0.396 ns, the least over every gate pair | 0.429 ns at P1D against RS after the first held phase | 0.4 ns at the pins + 0.512 ns (RS delay) - 0.483 ns (P1D delay) = 0.429 ns |
| residue_pct | 0.000011% | 0.00001% | reset time constant 0.065 to 0.078 ns read, 0.069 ns by hand |

The settling estimate takes the sizing's OTA at tt (docs/ota_sizing.md: 0.114 V a side left when
slewing ends, 6.26 ns of slewing, tau = 1.40 ns) and the 0.506 ns from P1's pin edge to P1E at
the gates. The OTA alone would leave 0.0022% at 20 ns. With the integrating switches' RC (325 ohm
from CSPA_L to VCM and 225 ohm from CSPA_R to the virtual ground, with Cs) added to its time
constant it would leave 0.032%. The run lies between, nearer the first, because the switches' RC
adds a pole to the loop rather than lengthening the OTA's own time constant.

The reset's time constant across Cdac is Cdac (R_across || 2 R_to_vcm): at tt, 75 ohm in
parallel with twice 449 ohm, with 1 pF, gives 0.069 ns. The run reads 0.065 to 0.078 ns while
the voltage across the capacitor falls from 10 mV to 1 mV (the residue deck's 0.03 ns step makes
the reading coarse), so the 0.4 V across the capacitor when the reset starts is gone long before
its 3 ns end. What the run reads after the switches open is then their charge alone. Design
review R12 estimates it as q (C_L - C_R) / (C (C + 2 Cdac)). On the schematic both plates carry
the same switch junctions, so C_L - C_R is near zero, and the residue reads 0.000011% of FS. With
the 3% of plate mismatch that the layout is allowed (about 3 fF of 100 fF) and the nfets' channel
charge that reaches each plate at VCM (about 14 fC: half of its switch to VCM and half of the
plate-to-plate switch, 42 um of nfet in all), the same estimate gives about 0.2 mV, 0.025% of FS.
The 30 mismatch samples of the sign-off read up to 0.0135%.

### Layout parasitic budget

The schematic's settling margin at ss 125 C is small, so the layout's parasitics on the outputs
and the virtual grounds decide settling_error after extraction. The bench's load stands in for
extra output capacitance: `signoff sim signoff/integrator.toml settle --corner ss_hot --schematic
--samples 0 --at cload=0.5p,0.65p,0.8p,1.1p --out build/signoff/budget-cload -j 3` (2026-12-20,
commit feaeba0, signoff 1.6c). For the virtual grounds, ngspice ran the same ss_hot deck with a
capacitor added from each virtual ground to ground (VGP and VGN alike) and signoff's start-up file.

| added a side | settle_err_pct at ss 125 C, 1.8 V | at 1.62 V | at 1.98 V |
|---|---|---|---|
| none | 0.062% | 0.212% | 0.025% |
| 150 fF on each output | 0.098% | 0.290% | 0.044% |
| 300 fF on each output | 0.149% | 0.389% | 0.074% |
| 600 fF on each output | 0.309% | 0.662% | 0.180% |
| 150 fF on each virtual ground | 0.074% | | |
| 300 fF on each virtual ground | 0.089% | | |
| 450 fF on each virtual ground | 0.105% | | |
| 300 fF on each virtual ground and 300 fF on each output | 0.205% | | |

So the layout may add about 150 fF to each output, or about 400 fF to each virtual ground, before
settling_error (0.1%) fails at ss 125 C, and less of each when both carry wiring. The Cs and Cdac
plates that join a virtual ground in its phase count toward it. The first draft of the top
carried about 550 fF of wiring on each virtual ground, so the schematic needs more settling
margin, or the top less wiring, before the row can hold after extraction (design review R26).

The OTA's current is the cheap lever. Raising the bench's IBIAS scales every current of the OTA
and of the CMFB's bias replica alike, and stands in for a larger mirror ratio inside the OTA:
`signoff sim signoff/integrator.toml settle --corner ss_hot --schematic --samples 0 --at
cload=0.8p --at ibias=20u,24u,28u --out build/signoff/budget-ibias -j 3` (2026-12-20, the deck
of commit feaeba0, signoff 1.6c).

| IBIAS, with 300 fF more on each output | settle_err_pct at ss 125 C, 1.8 V | supply_ma | at 1.62 V | at 1.98 V, supply_ma |
|---|---|---|---|---|
| 20 uA (as designed) | 0.149% | 1.155 | 0.389% | 1.196 |
| 24 uA | 0.042% | 1.331 | 0.158% | 1.375 |
| 28 uA | 0.014% | 1.508 | 0.075% | 1.553 |

20% more current takes the error down by a factor of 3.5 with 300 fF more on each output, for
0.18 mA more supply current, inside supply_current's 1.5 mA. The step is still mostly slewing at
ss 125 C, so the error falls fast with current. 40% more would break supply_current.

## Supply tone

The rows supply_rejection (tt, ss_hot, ff_cold) and supply_rejection_mc (30 fixed-seed samples at
tt) hold the block to at least 50 dB against a 50 mV, 1 MHz sine on AVDD. The project's row
supply_rejection_dvdd holds it to the same against the sine on DVDD, at the three corners and
without Monte Carlo (design review R20).

### The bench

benches/integrator/tone.sch clocks the integrator at 20 MHz with the pins' timing of the table of
pins (pulse sources scaled by vdd), both inputs at VCM and D alternating each phase (it changes in
the middle of every gap, at 23.1 and 48.1 ns), with the 0.5 pF loads and the `.ic` of the other
benches. VAVDD is `sin({vdd} {tone*(1-tone_on_dvdd)} {ftone})` and VDVDD the same with
`tone*tone_on_dvdd`, tone = 50 mV, ftone = 1 MHz. The control section runs 1.5 us with the tone,
writes tone.txt, then `alterparam tone=0`, `reset` and the same 1.5 us again into tone_off.txt.
signoff keeps a run's mismatch sample across alterparam and reset: a sample's deck with the
second run's tone left at 50 mV wrote two files that agree in every digit (sample 1, 200 ns).

Each run's own differential output carries 0.2 V (-1)^n from the alternating DAC (it steps
between about 0 and +0.39 V), and a fit of sine, cosine, offset and line does not take that out,
because the line is not orthogonal to (-1)^n: on an ideal block it reads 24.5 mV (6.2 dB) over
the row's one tone period of 40 readings, and 1.14 mV (32.8 dB) over three periods (design review
R1; tests/unit/test_measure_tone.py::test_one_run_alone_reads_the_alternating_dac). The
difference of the two runs cancels it and everything else the tone does not cause, mismatch
included. The post logs print the one-run figure too: 24.44 to 24.48 mV at the three corners.

The DVDD tone is the bench tone_dvdd: `make netlists` writes build/benches/integrator/
tone_dvdd.spice from tone.spice by turning its one line `.param tone_on_dvdd=0` to 1, and fails
when that line is not there exactly once. A bench entry of its own rather than a third run in the
tone deck, so that supply_rejection_mc's 30 samples run the AVDD tone alone, and the same drawing,
so that the two benches can't drift apart.

### The fit

`python3 -m daelith.measure.tone` (daelith/measure/tone.py, standard library only; `--supply dvdd`
prints rejection_dvdd_db) reads both files from the run folder. It reads the differential output
20 ns after each rising 50% point of P1 or P2 at the pin, keeps the readings from 0.5 us to 1.5 us
(40, from 520 to 1495 ns), and fits sin(2 pi f t), cos(2 pi f t), an offset and a line to the
difference of the two runs by least squares (normal equations, Gaussian elimination with pivoting).
rejection_db = 20 log10(50 mV / sqrt(sine^2 + cosine^2)). It fails, and prints no figure, on a
missing file, a line that is not numbers, a nan or inf, a run that ends before 1.5 us, fewer than
8 readings in the period, two runs clocked differently, two runs equal at every reading, and
supplies that are not as the bench sets them: the tone's supply must carry 50 mV at 1 MHz within
0.5 mV in the tone run, and every other supply and run less than 0.5 mV (a second run that still
carries the tone would read an infinite rejection). tests/unit/test_measure_tone.py: 0.2 V (-1)^n
plus 158 uV reads 50.0 dB (50.006), 2 dB more reads 48.0 dB and fails the row, the tone's phase
and an added offset and line change nothing, and each failure above.

### Tolerances and cost

The deck runs with `reltol=1e-3 method=gear` and a longest step of 0.2 ns. Section Simulation
cost compares it with looser settings. At tt, against reltol 1e-4 and 0.05 ns (runs of 2026-12-20,
the same deck by hand; "marker" is a pulse source with corners at every reading, dropped since it
changed nothing beyond the spread):

| reltol | longest step | marker | time points of both runs | amplitude (uV) | rejection (dB) |
|---|---|---|---|---|---|
| 1e-4 | 0.05 ns | | 86789 | 30.3 | 64.35 |
| 1e-4 | 0.05 ns | yes | 86802 | 31.5 | 64.01 |
| 1e-4 | 0.1 ns | | 60567 | 30.6 | 64.26 |
| 1e-4 | 0.2 ns | yes | 48308 | 28.5 | 64.90 |
| 1e-4 | 0.5 ns | | 41449 | 50.7 | 59.88 |
| **1e-3** | **0.2 ns** | | **28172** | **32.6** | **63.71** |
| 1e-3 | 0.2 ns | yes | 28181 | 27.7 | 65.14 |
| 1e-3 | 0.25 ns | yes | 25829 | 23.0 | 66.76 |
| 1e-3 | 0.5 ns | | 21082 | 41.7 | 61.58 |
| 1e-3 | 1 ns | | 18869 | 75.4 | 56.44 |

Steps of 0.5 ns and more move the figure by 2.4 to 7.6 dB; reltol matters less. With 0.2 ns the
figure sits within 4 uV of the tight runs: 1.2 dB at 64 dB, 0.2 dB at the row's 158 uV.
The chosen deck takes a third of the tight one's time points. It costs 44 to 46 s of ngspice a
simulated microsecond, one thread a run: the tt deck alone took 130.6 s of CPU (132 s wall) for
its two runs, and the Monte Carlo of the same day 137 s a sample. That is 2.3 minutes a sample, or
about 96 core-minutes in `make test` when `make schematic` ran the tone benches too (36 runs in
`make signoff`, 6 more there): 12 minutes of 8 free cores. `make schematic` no longer repeats
them. The smoke run's 680 s a microsecond is at reltol 1e-4 and 10 ps.

### Figures

From `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at commit 8f2ace1 (signoff 1.6c),
on the schematic, with its run folders in build/signoff/integrator/spec/tone/CORNER and
tone_dvdd/CORNER. Offset and line are those of the fitted difference; the residual is its rms
after the fit.

| corner | AVDD tone (dB) | amplitude (uV) | offset (uV) | line (uV/us) | residual (uV) | DVDD tone (dB) | amplitude (uV) | residual (uV) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 63.99 | 31.6 | +30.0 | -8.3 | 6.7 | 86.65 | 2.3 | 11.9 |
| ss 125 C, res and cap high | 61.08 | 44.2 | +23.8 | -17.7 | 8.1 | 91.33 | 1.4 | 28.0 |
| ff -40 C, res and cap low | 63.00 | 35.4 | +2.4 | -35.3 | 6.0 | 81.96 | 4.0 | 3.9 |

The same run holds the 30 fixed-seed samples at tt (tone/tt_sample_1 to tt_sample_30, row
supply_rejection_mc in values.csv). Every sample meets supply_rejection_mc: mean 64.54 dB, worst
59.42 dB (sample 17, 53.5 uV), best 70.59 dB (sample 8), standard deviation 2.79 dB. Both runs
share the sample, so the difference's offset stays within 53.3 uV and its line within
108.4 uV/us, but for sample 26 at -241.2 uV/us. Without mismatch the AVDD tone's corners reach
30.0 uV and 35.3 uV/us.

| samples | rejection (dB) |
|---|---|
| 1 to 10 | 61.66, 63.96, 63.39, 67.06, 67.69, 64.31, 65.62, 70.59, 61.68, 64.27 |
| 11 to 20 | 64.17, 64.73, 64.17, 68.21, 70.11, 62.29, 59.42, 65.86, 64.29, 65.34 |
| 21 to 30 | 66.11, 62.15, 60.34, 64.03, 65.59, 62.35, 64.85, 63.91, 59.52, 68.66 |

### Second computation

benches/integrator/tone_fft.py takes the same two files and fits nothing: it takes the change of
the difference from each reading to the next over the same 40 readings (the first from the
reading at 495 ns), and reads the 1 MHz bin of its FFT divided by 2 sin(pi f T), T = 25 ns. A line
becomes a constant there (bin 0), and a tone that the alternating DAC carries up to 19 to 21 MHz
stays in its own bins. `make tone-fft` runs it on the sign-off's tt runs of both tones (it fails
beyond 2 dB, see below); `make test` runs it after `make signoff`.

The figures below come from the run folders of `signoff run signoff/integrator.toml -j 8` of
2026-12-21 at commit 8f2ace1 (signoff 1.6c), with `.venv/bin/python benches/integrator/tone_fft.py
build/signoff/integrator/spec/tone/CORNER` and the same with `--supply dvdd` on tone_dvdd/CORNER.

| corner | AVDD: fit (dB) | FFT of the change (dB) | apart | DVDD: fit (dB) | FFT of the change (dB) | apart |
|---|---|---|---|---|---|---|
| tt | 63.99 | 64.02 | +0.02 | 86.65 | 86.44 | -0.22 |
| ss_hot | 61.08 | 61.13 | +0.05 | 91.33 | 91.41 | +0.08 |
| ff_cold | 63.00 | 62.92 | -0.07 | 81.96 | 83.23 | +1.28 |

On the 30 samples of the Monte Carlo the two agree within 0.71 dB but for sample 19, which reads
30.5 uV by the fit and 25.5 uV by the FFT, 1.56 dB and 5.0 uV apart. The worst sample, 17, reads
59.42 and 59.63 dB, and samples 8, 15 and 30, under 19 uV by the fit, agree within 0.3 dB. No
sample parts by 2 dB. The script still fails only where the two differ by more than 2 dB and by
more than 10 uV (the spread of the tolerance table), because the earlier reset's runs of
2026-12-20 had samples that parted by more. Their samples 16 and 30 read 12.3 and 15.9 uV by the
fit and 15.9 and 10.6 uV by the FFT, 2.2 and 3.5 dB apart but only 3.6 and 5.3 uV, where both
computations sit on the deck's numerical spread. Near the row's 158 uV, 2 dB is 41 uV and governs.

Two other FFTs were tried and are not the check. Their figures here were computed again with a
short numpy script from the same run's tone.txt and tone_off.txt. The FFT of the 40 readings'
difference itself takes the difference's line into bin 1. It reads 64.33, 61.53 and 63.56 dB for
the AVDD tone (tt, ss_hot, ff_cold), within 0.6 dB of the fit, but 85.87, 90.72 and 71.16 dB for
the DVDD tone, 10.8 dB off at ff_cold, where the line (-35.6 uV/us) outweighs the 4.0 uV of the
tone. The FFT of the whole difference waveform (0.1 ns grid from 0.5 to 1.5 us, interpolated
between the time points) reads 63.54, 61.02 and 63.22 dB for the AVDD tone, within 0.5 dB of the
fit, but 81.05, 78.70 and 68.34 dB for the DVDD tone, 5.6 to 13.6 dB off. It takes in the line
too, and between the readings the waveform carries the tone's effect on the transitions and their
timing, which the next stage never samples. An ac analysis with the switches frozen in an
integrating phase was not made: the tone's effect is charge that each phase moves into Cf and the
next keeps, which a frozen network does not integrate, and at tt the frozen circuit is symmetric
but for the references on the two Cdacs, where the switched one reads 31.6 uV.

The DVDD tone's difference carries 14.8 uV (tt), 38.5 uV (ss_hot) and 3.6 uV (ff_cold) at 19 to
21 MHz (bin 19 of the 40 readings, which holds 19 and 21 MHz alike), computed with the same
script. At tt and ss_hot it is mostly (-1)^n times the tone: from one phase to the next the
difference alternates by up to +-25 and +-49 uV (tt, ss_hot) while DVDD is below 1.8 V and by up
to +-7 and +-28 uV while it is above, so it is not linear in the tone. The AVDD tone's difference
carries 8 to 11 uV in the same bin. The earlier reset's runs of 2026-12-20 read 0.76 mV (tt,
ff_cold) and 0.18 mV (ss_hot) at 19 to 21 MHz, with phase-to-phase steps of up to +-1.7 mV. Such
a component is out of band, but the row's fit takes up to 12% of it into its 1 MHz figure,
depending on its phase
(tests/unit/test_measure_tone.py::test_the_fft_script_fails_when_the_two_computations_part), that
is up to about 5 uV here, as much as the DVDD amplitudes themselves. The FFT of the change does
not, and the two agree within 1.3 dB at every corner, so the DVDD figures stand, but a DVDD figure
near 50 dB should be read with both. Note that all three DVDD amplitudes lie below the deck's
10 uV of numerical spread, so they show only that the DVDD tone is rejected by more than about
74 dB.

## Common-mode step

The testbench benches/integrator/cmfb.sch checks the CMFB while the output swings at full scale
and the input common mode steps. It drives the pins with the timing of the pin table, feeds the
cell as the settle and residue benches do (IBIAS through the 0 V meter VIBIAS, 0.5 pF on each
output) and starts the nets with no DC path at VCM, with VCMFB at 0.72 V. `make netlists` writes
its deck, build/benches/integrator/cmfb.spice, and signoff runs it as the bench cmfb with the post
script `python3 -m daelith.measure.cmfb` (docs/measures.md).

| source | net | waveform |
|---|---|---|
| VICM | icm | 0.9 V, then 1.0 V from 200 ns (edge 199.9 to 200.1 ns, at the start of a phase 1) |
| VIDP, VIDN | inp, inn, each from icm | +0.4 V and -0.4 V to 23.0 ns, then both swapped in the middle of every gap |
| VDU, scaled by BD | d | 1 to 23.1 ns, then toggled in the middle of every gap |
| VP1U, VP2U, VRSTU, scaled by BP1, BP2, BRST | p1, p2, rst | the pin table's timing, P1 from 0 ns, last edge P2 falling at 446.2 ns |

Every phase 1 samples +FS and every phase 2 samples -FS, with D = 1 in phase 1 and D = 0 in
phase 2. The first phase takes the output to -0.4 V differential from the DAC alone, and every
phase after it steps the output by 0.8 V, to +0.4 V at the end of each phase 2 and to -0.4 V at
the end of each phase 1. The input switches sample the new common mode from 200.5 ns, so the
first phase that integrates it is the phase 2 that ends at 246.2 ns. The run stops at 447 ns,
right after the first P2 end that follows 0.4 us, because the row needs phase ends from 0.4 us
on and the check of the swing needs one of each phase.

The post script prints two figures:

| figure | meaning | row |
|---|---|---|
| cm_error_mv | largest \|(OUTP + OUTN)/2 - VCM\| read 0.5 ns before each phase end at the pins, from 0.4 us on (the P1 end at 421.2 ns and the P2 end at 446.2 ns) | cm_error, cm_error_mc: at most 30 mV |
| cm_settle_ns | time from the input step to the first phase end from which on the common mode stays within 1 mV of the last reading of the same phase | none |

### Figures at the corners

From `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at commit 8f2ace1 (signoff 1.6c),
on the schematic, with its run folders in build/signoff/integrator/spec/cmfb/CORNER. The post
logs print the phase ends from the step on, so the row at 196.2 ns was read from each run's
cmfb.txt in the same way (0.5 ns before the pin's 50% point).

| figure | tt 27 C | ss 125 C, res and cap high | ff -40 C, res and cap low |
|---|---|---|---|
| cm_error_mv | 2.93 | 2.86 | 8.18 |
| common mode at the P1 end, 421.2 ns (mV from VCM) | +2.901 | -2.858 | +8.176 |
| common mode at the P2 end, 446.2 ns (mV from VCM) | +2.925 | -2.703 | +8.084 |
| differential output at 421.2 and 446.2 ns (V) | -0.3994, +0.3995 | -0.3987, +0.3992 | -0.3993, +0.3996 |
| common mode at the last phase end before the step, 196.2 ns (mV from VCM) | -0.99 | -12.63 | +9.77 |
| cm_settle_ns | 96.2 | 171.2 | 96.2 |

Every corner meets cm_error with a margin of 3.6 or more. What is left at 0.4 us is mostly the
static offset of the loop: VCMFB - VB of the replica (+1.0, -3.0 and +4.3 mV, section CMFB and
VB), the charge that the CMFB's switches leave on its capacitors, and about 1 mV from the step
itself. At ss 125 C and ff -40 C the start from VCMFB = 0.72 V (against 0.687 and 0.731 V needed)
has not died out when the input steps. At ss 125 C cm_settle_ns therefore mostly measures the
tail of the start-up, which falls by 0.75 a phase like any other error of the loop. At ff -40 C
the falling tail and the rise that the step brings partly cancel, so cm_settle_ns reads the same
96.2 ns as at tt.

### Monte Carlo

From the same sign-off run, 30 fixed-seed mismatch samples at tt (cmfb/tt_sample_1 to
tt_sample_30, row cm_error_mc in values.csv, cm_settle_ns from the post logs):

| figure | mean | sigma | worst |
|---|---|---|---|
| cm_error_mv (row cm_error_mc: at most 30 mV) | 4.84 | 4.00 | 14.69 (sample 24) |
| cm_settle_ns | 91.2 | 13.8 | 121.2 (samples 28 and 30) |

Every sample meets cm_error_mc, the worst with a margin of 2.0. The spread is the mismatch
between the VB replica and the OTA's sinks: over the 30 samples the error at 446.2 ns follows
VCMFB - VB at the same time (both read from the samples' cmfb.txt) with a slope of 1.08 and an
offset of +1.1 mV (correlation 0.999).
Note that in a mismatch sample the open-loop integrator also integrates its own offset, so the
middle of the differential swing drifts: at 0.4 us it lies between -62 mV (sample 30, -0.460 and
+0.335 V) and +55 mV (sample 11). The measure therefore checks the span of the swing, 0.7 V or
more, and not its level. A first run of the Monte Carlo with a check of +-0.35 V at each sign
failed samples 5 and 30 on it (commit a4f5842).

### Hand check

The CMFB refreshes VCMFB in every phase. A switched set of 50 fF a side, charged to VCM - VB,
joins the held 150 fF a side, while the OTA's common-mode loop keeps VCMFB at the sinks' gate
voltage. The error of the held charge, and with it the output common mode's distance from its
final value, therefore falls to 150 / (150 + 50) = 0.75 of itself each phase, a time constant of
25 ns / ln(4/3) = 87 ns.

The input step reaches the output only through the OTA. Sampling at VCM on the bottom plates, it
lowers the virtual grounds instead: each phase a sampling capacitor brings Cs x 100 mV, while
Cdac and the previous Cs are reset to VCM, so their common mode settles at
-Cs / (Cs + Cdac) x 100 mV = -50 mV, half of it in the first phase. With its inputs lower the OTA
needs a little more gate voltage on its sinks. From the operating points at ss 125 C
(docs/ota_sizing.md), the tail M0 has gds = 0.443 /V x 333 uA = 147 uS and a sink
gm = 11.7 /V x 240 uA = 2.81 mS. A 45 mV fall at the inputs moves the tail by about 36 mV (a
source follower's gain of about 0.8 with the body effect), so the tail loses 5.3 uA, each sink
must take 2.65 uA more, and VCMFB rises by 2.65 uA / 2.81 mS = 0.94 mV.

Between refreshes the charge on VCMFB is held. For VCMFB to rise by dV, the outputs must rise by
dV (2 x 150 + 2 x 50 + 500 fF) / (2 x 150 + 2 x 50 fF) = 2.25 dV, with the sinks' 0.5 pF of gate
in the numerator. The refreshes then bring the output back toward VCM + dV at 0.75 a phase.

Against the tt run of `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at commit 8f2ace1
(signoff 1.6c), read with a short numpy script from its cmfb.txt (v(xdut.vgp), v(xdut.vgn),
v(xdut.vcmfb) 0.5 ns before each phase end). The file holds every vector the table needs. The
virtual grounds and VCMFB are taken from their values at 221.2 ns, the last phase end before the
step reaches them, and the figure at ss 125 C from the ss_hot run's cmfb.txt.

| figure | hand | ngspice, tt |
|---|---|---|
| ratio of successive changes of the error before the step (phase ends 96.2 to 221.2 ns) | 0.75 | 0.743 to 0.762 |
| virtual grounds' common mode, first phase after the step (246.2 ns) | -25 mV | -21.2 mV (-19.3 mV from VCM) |
| the same at the run's end (446.2 ns) | -50 mV | -43.1 mV (-41.2 mV from VCM) |
| rise of VCMFB at the run's end | 0.94 mV (from the ss 125 C operating points) | 0.72 mV (0.75 mV at ss 125 C) |
| common-mode error right after the step: its rise from 221.2 to 246.2 ns, less the start-up's own 0.706 x 0.753 = 0.532 mV | 2.25 x 0.343 mV = 0.77 mV, with the rise of VCMFB at 246.2 ns | 0.81 mV |
| shift of the settled common mode | 0.72 mV, the rise of VCMFB | about 1.1 mV (1.87 mV before the step and 2.97 to 2.98 mV after it, each continued from its last changes) |

The error right after the step and the recovery a phase agree with the capacitor ratios within
5%. The settled shift is about 0.4 mV larger than the model gives, and the model does not account
for that part. The virtual grounds fall 14% less than the hand figure, which leaves out every
capacitance but Cs, Cdac and Cf.

## Noise

The noise bench (benches/integrator/noise.sch) gives the integrator's input-referred rms noise in
0 to 2.5 MHz, the modulator's band at OSR 8 and 40 MS/s, for the stretch row inband_noise
(100 uV at most). An ngspice transient carries no device noise, so the deck first runs .noise on
the integrator itself with its clock pins held at DC, sizes white random sources from it, and then
runs the clocked cell for 2 us with those sources.

### Sizing the sources with .noise

The .noise runs see the same integrator as the transient, so the deck instantiates no cell but
the integrator. Its clock pins are held at DC in two states:

| state | how | .noise reads |
|---|---|---|
| phase 1 | the pulses' values at time 0 (P1 and D high, P2 and RST low) | across branch B's Cs (CSPB_L to CSPB_R), which samples; at the differential output, branch A and the Cdac integrating |
| reset gap | 0 V sources in series with the P1 and RST pulses set to -1 and +1 (P1 and P2 low, RST high) | across the P side's Cdac (DACP_L to DACP_R) between its m = 7 reset switches |

The virtual grounds and the CMFB's gate line are held only by capacitors at DC. The deck gives
each virtual ground 1 G across its Cf, and the gate line 1 G to an ideal servo on the output
common mode, which set the operating point. Their poles lie near 100 Hz, far below the sweeps'
1 MHz, and the control block raises all three to 1e15 ohm (below ngspice's gmin) before the
transient, so the clocked run is the same circuit as in the other benches. The switches are
1.8 V devices at zero VDS, so the trap of the kit's 5 V nfet does not arise.

Three .noise runs from 1 MHz to 100 GHz (20 points a decade) give the variances below, and
the deck prints them. The sampled values are a little under kT/C (64.3 uV for 1 pF at 27 C),
because the switches' junctions load both plates.

| figure | what it is | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| noise_samp_uv | rms across the sampling Cs | 57.26 uV | 62.49 uV | 53.53 uV |
| noise_reset_uv | rms across Cdac after reset | 54.63 uV | 59.83 uV | 50.69 uV |
| noise_out_uv | rms at the differential output in phase 1 (the OTA, the phase's switches and the CMFB's) | 254.8 uV | 285.5 uV | 235.9 uV |
| source_in_nv | density of each input source | 4.343 nV/rtHz | 4.624 nV/rtHz | 3.748 nV/rtHz |
| source_out_pa | density of each output source | 18.11 pA/rtHz | 19.27 pA/rtHz | 16.87 pA/rtHz |
| sizing_check_ratio | output sources against .noise at 10 MHz | 0.835 | 0.920 | 0.742 |

These come from `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at commit 8f2ace1 (signoff
1.6c), with the integrator on its schematic. An earlier deck ran .noise on a separate copy of phase 1 built
from the ota and tgate cells with an ideal CMFB. It read the output 6% higher (269.5 uV at tt)
and the sampled and reset variances about 1% higher, and it gave signoff's runs two definitions
of each laid-out cell (design review R24).

The transient carries two pairs of independent sources:

| sources | where | stand for |
|---|---|---|
| EINP, EINN | in series with INP and INN, both at VCM | the sampling switches' kT/C on Cs and the reset switches' kT/C on Cdac |
| GNOP, GNON | currents into OUTP and OUTN | the OTA's noise and that of the integrating phase's switches |

The input sources have the sampling branch's white density, scaled up so that the variance they
leave on Cs through the cell's own switches equals the sampled variance plus the reset's. Each
phase integrates one sampled Cs and one reset Cdac with the same gain (Cdac = Cs), so the reset's
noise can ride on the sampled charge. A current into the output of the single-stage OTA acts as
a voltage at its input, filtered by the same loop, so the output sources are sized to give the
.noise variance at the differential output. They are white, and the control block integrates
the ac transfer from one output current to the differential output for it.

Each source is a trrandom source that draws a gaussian value every 200 ps (nt, also the
transient's largest step) and holds it, so that its one-sided density is 2 sigma^2 nt
sinc^2(f nt). The sampled noise is the circuit's noise over its whole bandwidth (about 250 MHz
for the sampling RC, more than 100 MHz for the closed loop), folded into 0 to 20 MHz by the
40 MS/s sampling. The sources must therefore stay flat far beyond 20 MHz, and at 200 ps they are
within 0.8% at 250 MHz and 12% at 1 GHz. The rest of the sinc^2 loss over the circuit's band is
put back in the sizing, since the control block weights .noise's spectrum by sinc^2. The density
is checked on an RC by tests/sim/test_noise_source_density.py.

The specification's row speaks of trnoise sources. trnoise draws new values in every run, even
under signoff's fixed seed, so two runs of one deck at tt read 108.0 and 67.7 uV (design review
R22). trrandom repeats under the seed: the same test runs one seed twice and reads the same
variance, and two tt runs of a trial deck with these sources read 110.36 uV both.

As the second computation, the deck compares the density that the output sources put on the
differential output at 10 MHz with .noise's own there (sizing_check_ratio). The ratio is under 1
because .noise at 10 MHz still holds the OTA's flicker noise, which the white sources leave out
while keeping the total variance.

Not carried: the OTA's flicker noise in band, the clock generator, and the references and VCM,
which are ideal sources. At the differential output of the earlier deck's integrating copy, .noise
read 34.8 nV/rtHz at 1 MHz and 19.9 nV/rtHz at 10 MHz at tt: a
white floor of 17.5 nV/rtHz and flicker of 9.1e-10 V^2/f, fitted to the two points. Over the
periodogram's bins in band (0.6 to 2.5 MHz) that flicker would add about 1.3e-9 V^2, raising the
tt figure by about 6 uV. These densities come from ngspice on that deck's tt run with its
control block cut to op and the third .noise run.

### The transient and the figure

The clock pins follow the tone bench with 0.2 ns edges (D's 100 ps later), so that each edge
starts half-way between two steps of the sources: an edge on a source's breakpoint stops
ngspice with a time step too small. The inputs sit at VCM and D is high in P1 and low in P2, so the output steps 0.4 V
differential down and back up in turn. The run lasts 2 us, 80 phases.

The post script (`python3 -m daelith.measure.noise`, docs/measures.md) reads the differential
output at the end of each integrating phase, the falling 50% point of P1 or P2 at its pin, from
0.3 us on, after the CMFB has settled: 68 readings. The difference of two successive readings is
one phase's step, (Cs/Cf) times the input sampled in the phase before, plus the DAC's 0.4 V,
plus the noise, so dividing it by Cs/Cf = 0.5 undoes the accumulation and refers the step to the
input. The mean and the alternating 0.4 V are removed, and the figure is the rms in 0 to
2.5 MHz of a Hann-windowed periodogram. The OTA's noise reaches the steps as 2 v(k) - v(k-1) in
input terms, v(k) being its output noise at the end of phase k, because the charge that it
leaves on the Cs and Cdac of phase k goes with them when they leave the virtual ground.

With four periodogram bins in band, the figure of one draw of the sources scatters by 30% (one
sigma) about its expectation and reads 9% low on average (docs/measures.md). The seed fixes the
draw, so a run repeats its figure, but a change to the deck that moves the sampling instants can
move it within that scatter. signoff's mismatch samples are not asked of this row.

### Figures

From `signoff run signoff/integrator.toml -j 8` of 2026-12-21 at commit 8f2ace1 (signoff 1.6c),
on the schematic, seed 1:

| figure | limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| inband_noise_uv (stretch row inband_noise) | <= 100 uV | 115.3 uV | 126.0 uV | 106.1 uV |
| rms over 0 to 20 MHz, input-referred | | 795.8 uV | 831.4 uV | 754.4 uV |

A hand estimate from the .noise figures checks each run. At tt the inputs' sources give
2 (57.26^2 + 54.63^2) uV^2 a sample, white, of which an eighth lies in band: 39.6 uV. The OTA's
part is 254.8 uV at the output, shaped by |2 - exp(-jw)|^2, whose mean over the band is about
1.1 (and over 0 to 20 MHz 5), so an eighth of 1.1 times 254.8^2 uV^2: 94.5 uV. Together they make
102 uV in band and 581 uV over 0 to 20 MHz.

| corner | hand estimate in band | run in band | hand estimate, 0 to 20 MHz | run, 0 to 20 MHz |
|---|---|---|---|---|
| tt 27 C | 102 uV | 115.3 uV | 581 uV | 795.8 uV |
| ss 125 C | 114 uV | 126.0 uV | 650 uV | 831.4 uV |
| ff -40 C | 95 uV | 106.1 uV | 538 uV | 754.4 uV |

The three corners share the seed, so their sources draw the same sequence and their figures are
one draw, not three. This draw reads 28 to 40% over the hand estimate over 0 to 20 MHz, where the
earlier reset's deck read within 5% of it with the same seed, although the .noise figures moved
by under 3%. The deck's sources draw a new sequence since the reset gained its plate-to-plate
switch. Run by ngspice on signoff's tt deck with the seed line edited, seeds 2, 3 and 4 read 669,
651 and 638 uV over 0 to 20 MHz, and the earlier reset's deck read 596, 653, 579 and 640 uV at
seeds 1 to 4. An output source's pulse a little before the end of a phase moves the next two
steps alike on both decks (within 4%), so the transfer has not changed. The tt figure is a
listed miss of make crosscheck (docs/misses.md). In band the draws spread more: the deck with
100 ps sources (commit 997ac09) read 30.8, 52.2, 106.4, 93.4, 68.8 and 66.2 uV at seeds 1 to 6,
and a still earlier deck 108.0, 64.7, 106.0 and 56.5 uV at seeds 1 to 4.

So the row's figure says little about the design. The hand estimate, 95 to 114 uV over the
corners, puts the schematic at about the 100 uV of the row, and a lower figure must come from the
OTA, which carries about 85% of the in-band power at tt. The row is a stretch row and gates
nothing. A steadier figure needs more steps than a 2 us run gives (design review R25).

The sources' breakpoints hold every step to 200 ps or less. On signoff's tt deck with one thread,
ngspice took 228 s for the 2 us with 200 ps sources and 379 s with 100 ps sources, run side by
side on 2026-12-20. The earlier deck, which carried its unbiased copy of phase 1 through the
transient, took 520 s at tt. `signoff run` runs
the bench at the three corners, and make crosscheck fails unless each corner prints the figure
(tests/crosscheck/test_noise_runs.py, which also holds the tt run's rms over 0 to 20 MHz within
20% of the hand estimate).

## Monte Carlo of 300 samples

`make mc300` runs each mismatch row's bench on 300 fixed-seed samples at tt, each into its own
folder under build/signoff/integrator-mc300, and writes docs/integrator_mc.md with each row's
mean, sigma, worst sample and yield, and a histogram. The figures below come from `make mc300
JOBS=6` of 2026-12-20 at commit 77710b6 (signoff 1.6c), on the schematic. That commit's reset
was two switches of 7 units from each plate to VCM, on AVDD's n-well, so these figures are not
those of the present reset, and the 300 samples have not been run on it. The residue bench took
40 minutes on 6 cores, the cmfb bench 33 minutes and the tone bench 100 minutes. The noise bench
has changed since that commit, and none of these three benches has.

| row | limit | mean | sigma | worst (sample) | yield |
|---|---|---|---|---|---|
| reset_residue_mc | <= 0.1% | 0.0546% | 0.0121% | 0.1031% (115) | 299/300 |
| cm_error_mc | <= 30 mV | 4.97 mV | 3.59 mV | 15.72 mV (140) | 300/300 |
| supply_rejection_mc | >= 50 dB | 64.47 dB | 5.09 dB | 50.50 dB (73) | 300/300 |

The first 30 samples, which the sign-off holds, are the same runs as the first 30 here, and
reach 0.068%, 15.67 mV and 58.13 dB.

reset_residue_mc misses on one sample in 300. Sample 115 reads 0.103%, and the run at commit
9851294, before the Cdac's reference plate started at its first-phase reference, read the same
sample at 0.103% too. Sample 115 has not been examined on its own. The likely cause of the tail
is mismatch between the two plates' reset switches, whose channel charge then no longer cancels
across the capacitor. A larger reset switch or half-size dummies on each plate would narrow it,
at the cost of more charge to cancel and more gate load on RS.

supply_rejection_mc meets 50 dB on every sample, but its worst sample (73) has only 0.5 dB of
margin. The limit lies 2.8 sigma under the mean, so a block built in volume would see about
two parts per thousand under 50 dB if the tail is gaussian. The rejection
comes from how well the two halves cancel the AVDD tone, so the layout's mirror symmetry and
the OTA's matched rows bear on this row more than on any other.

cm_error_mc has a margin of almost 2 against 30 mV on every sample.

## Simulation cost

Every clocked bench runs ngspice with one thread a run, and its cost is set by two solver
settings: reltol in the deck's `.option` line and the longest step, the fourth argument of `tran`.
The table gives each bench's settings, chosen by the study below, which ran on the decks and
the reset of commit bb52563.

| bench | reltol | longest step | simulated | CPU against the earlier settings |
|---|---|---|---|---|
| settle | 1e-3 (was 1e-4) | 0.2 ns (was 0.05 ns) | 627 ns | 0.34 to 0.39 |
| residue | 1e-3 (was 1e-4) | 0.03 ns (was 0.02 ns) | 202 ns | 0.51 to 0.60 |
| dacstep | 1e-3 | 0.2 ns | 500 ns | (not in the study: it reads settled phase ends, as settle does) |
| cmfb | 1e-3 (was 1e-4) | 0.5 ns (was 0.05 ns) | 447 ns | 0.30 to 0.40 |
| tone, tone_dvdd | 1e-3 | 0.2 ns | 2 x 1.5 us | unchanged |
| noise | 1e-3 (was 1e-4) | 0.2 ns, held by the sources | 2 us | about 0.7 to 0.8 |

Every bench keeps `method=gear`. The benches read their figures from the waveforms by linear
interpolation between time points, so the longest step bears on the reading as well as on the
integration.

### How the settings were compared

Each bench's run folders come from signoff, on the decks of commit bb52563: `signoff sim
signoff/integrator.toml BENCH --corner CORNER --schematic --samples 0 --out
build/signoff/try-speed-BENCH -j 1` at tt, ss_hot and ff_cold, and `--corner tt --samples 3` for
the mismatch samples 1 to 3. The settle bench has no mismatch row, so its samples were written by
hand from its tt deck as signoff writes a sample (`.param MC_MM_SWITCH=1` and `.option seed=N`).
Each candidate is a copy of a folder's run.sp and cells.spice with its `.option` and `tran` lines
edited, run by `ngspice -b run.sp` with SPICE_USERINIT_DIR set to a folder holding signoff's
.spiceinit (one thread), and then the bench's post script from the project's root with
SIGNOFF_DIR and SIGNOFF_VDD set, as its post.log.cmd gives it. CPU is the user and system time of
ngspice. The machine was shared, so CPU is given as a ratio to the reference. Where a ratio is a
range, the candidate and its reference ran side by side, three runs at a time, over two rounds.
The other ratios come from the comparison runs, which ran three at a time in batches with their
references, and are approximate.

A candidate had to keep every figure that the bench prints, at every condition, within its
tolerance of the reference run at the same condition. The tolerance is the smaller of a tenth of
the figure's distance from its row's limit and a third of the figure itself. A tenth of the
distance keeps each verdict and leaves the design nine tenths of its margin. A third of the
figure is the most that still shows a halving or a doubling. Rejections in dB are compared as the
amplitude that they stand for (50 dB is 158 uV). The noise bench's figures without a row (the
.noise variances, the sources' densities and the rms over 0 to 20 MHz) are held to 1%, and
cm_settle_ns, which has no row and moves in whole phases, to the same phase end.

| bench | conditions |
|---|---|
| settle | tt, ss_hot and ff_cold, each at 1.62, 1.8 and 1.98 V as signoff runs them, and samples 1 to 3 at tt |
| residue | tt, ss_hot, ff_cold, samples 1 to 3, and sample 115, the one sample of `make mc300` over the limit (0.1031%) |
| cmfb | tt, ss_hot, ff_cold, samples 1 to 3 |
| tone | tt, ss_hot, ff_cold, samples 1 to 3 |
| noise | tt, ss_hot, ff_cold (the row has no mismatch samples, and the sources are drawn by the seed) |

### What was found

In the table, "worst" is the largest move of any figure as a share of its tolerance, over the
bench's conditions. CPU ratios marked (a) come from the comparison runs.

| bench | reltol | longest step | CPU | worst | where |
|---|---|---|---|---|---|
| settle | 1e-4 | 0.2 ns | 0.55 (a) | 0.24 | settle_err_pct at ss_hot, 0.0621 to 0.0612% |
| settle | **1e-3** | **0.2 ns** | **0.34 to 0.39** | **0.78** | guard_ns at tt and 1.62 V, 0.3765 to 0.3825 ns (no row there) |
| settle | 1e-3 | 0.3 ns | 0.25 to 0.34 | 0.67 | guard_ns at ff_cold and 1.62 V |
| settle | 1e-3 | 0.5 ns | 0.26 (a) | 1.64 | settle_err_pct at ss_hot, 0.0621 to 0.0559% |
| settle | 1e-4 | 1 ns | 0.46 (a) | | settle_err_pct at tt, 0.0109 to 0.0016% |
| residue | 1e-4 | 0.05 ns | 0.51 to 0.66 | 1.05 | sample 115, 0.10305 to 0.10273% |
| residue | **1e-3** | **0.03 ns** | **0.51 to 0.60** | **0.84** | sample 115, 0.10305 to 0.10279% |
| residue | 1e-3 | 0.04 ns | 0.55 (a) | 14.6 | sample 115, 0.10305 to 0.0986%, under the limit |
| residue | 1e-3 | 0.05 ns | 0.43 (a) | 7.7 | sample 115, 0.10305 to 0.10539% (sample 1: 0.0515 to 0.0477%) |
| residue | 1e-4 | 0.1 ns | 0.55 (a) | 1.11 | sample 3, 0.0565 to 0.0517% |
| residue | 1e-4 | 0.2 ns | 0.49 (a) | 2.66 | sample 3, 0.0565 to 0.0449% |
| cmfb | 1e-4 | 0.5 ns | 0.61 to 0.68 | 0.01 | cm_error_mv at ss_hot |
| cmfb | 1e-4 | 0.1 or 0.2 ns | 0.68 to 0.78 (a) | | cm_settle_ns at ff_cold, 121.2 to 96.2 ns |
| cmfb | **1e-3** | **0.5 ns** | **0.30 to 0.40** | **0.47** | cm_error_mv on sample 3, 1.037 to 0.874 mV |
| cmfb | 1e-3 | 2 ns | 0.33 | 0.50 | cm_error_mv on sample 3 |
| tone | 1e-3 | 0.25 ns | 0.96 | 0.86 | tt, 32.6 to 23.3 uV (63.71 to 66.65 dB) |
| tone | 1e-3 | 0.3 ns | 0.92 (a) | 2.63 | sample 2, 15.7 to 29.4 uV |
| tone | 2e-3 | 0.2 ns | 0.89 (a) | 1.10 | sample 1, 32.9 to 45.0 uV |
| tone | 1e-3, trap | 0.3 ns | 0.67 | 2.59 | sample 2, 15.7 to 29.2 uV |
| noise | **1e-3** | **0.2 ns** | **0.69 to 0.74 (a)** | **0.70** | inband_noise_uv at tt, 88.58 to 89.38 uV |
| noise | 1e-4, trap | 0.2 ns | 0.89 (a) | 1.25 | inband_noise_uv at ss_hot, 103.03 to 102.65 uV |

Settle. With reltol 1e-3, a longest step of 0.2 ns takes the bench to about a third of its
earlier CPU. A step of 0.3 ns also met every tolerance, for 12 to 26% less, but the coarser steps
read the settling error low: 1% at ss_hot with 0.2 ns, 3% with 0.3 ns, 10% with 0.5 ns and a
factor of 6.6 at tt with 1 ns. The error reads in the direction that passes the row, and
settling_error is expected to have the least margin after extraction (design review R26), so the
bench keeps 0.2 ns. Its largest move, 0.78 of the tolerance, is that of guard_ns at 1.62 V, where
no row judges the guard. A tighter run (reltol 1e-5, 0.02 ns) read the earlier settings' error at
tt within 0.00001%.

Residue. Coarser steps mostly read the residue low (0.0349 to 0.0257% at tt with 1e-4 and
0.2 ns), because the reading sits 0.2 ns after the reset switches open and the charge that they
leave is integrated across the gate's edge. Sample 115 of `make mc300` reads 0.10305% with the
earlier settings (and 0.10273% with 1e-4 and 0.05 ns). With 1e-3 and 0.04 ns it reads 0.0986%,
so that known miss would pass. 1e-3 with 0.03 ns keeps sample 115 within 0.0003% and every other
condition within 1.5%. A tighter run (reltol 1e-5, 0.005 ns) read the earlier settings within
0.00023% at tt, ss_hot and sample 1.

Cmfb. reltol 1e-3 moves the output common mode by 0.1 to 0.3 mV at every longest step from 0.1
to 2 ns, and the CPU stops falling at about 0.5 ns. The bench takes 0.5 ns, the shortest step of
that plateau. cm_settle_ns at ff_cold sits on its 1 mV band in the earlier run (the P2 reading at
296.2 ns is 1.003 mV from the last one), so runs that move that reading by 3 uV, as 1e-4 with
0.1 or 0.2 ns did (1.000 mV), read it a phase earlier.

Tone. No setting was both cheaper and within the tolerances. The two runs' difference carries a
numerical spread of about 10 uV at any step that saves time (section Supply tone, Tolerances and
cost), and the one candidate within the tolerances saved 4%. The deck is unchanged. Note that the
worst sample of `make mc300`, sample 73 at 50.50 dB (149 uV), lies 9 uV from the limit, about the
deck's own spread.

Noise. The sources' breakpoints hold the step to 200 ps, so reltol is the only setting. 1e-3
took 0.69 to 0.74 of the CPU in the comparison and moved inband_noise_uv by at most 0.8 uV. The
.noise figures moved by at most 0.05%, because the operating point is found with the deck's
reltol too.

Other settings gave nothing. Saving only the vectors that wrdata writes read the same figures in
the same time. KLU in place of Sparse 1.3 (the default here) gave no gain and its operating point
needed ngspice's transient fallback. Trap in place of gear was no faster on the settle bench. A
run of 1 ns costs 1.2 s, so the start-up and the model load do not matter.

Both faults that these benches must catch are still caught with the new settings, by hand at tt:
ota_tail_half reads 1.908% on the settle bench (1.907% before) and reset_switch_quarter reads
7.04% on the residue bench (6.99% before).

### Figures before and after

`signoff sim signoff/integrator.toml BENCH --schematic --samples 0 --out
build/signoff/speed-before/BENCH -j 3` on the decks of commit bb52563, then the same into
build/signoff/speed-after on the decks committed with this section, 2026-12-21 (signoff 1.6c).
The noise bench's earlier runs are the three runs of `-j 1` above, made side by side. CPU is
that of `signoff sim` and its ngspice runs and post scripts. Each cell gives the figure before
and after.

| bench | figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| settle | settle_err_pct | 0.010892 / 0.010657 | 0.06212 / 0.061506 | 0.0023404 / 0.0023049 |
| settle | supply_ma | 1.1329 / 1.1309 | 1.1546 / 1.1524 | 1.1188 / 1.1170 |
| settle | guard_ns | 0.3969 / 0.39783 | 0.42531 / 0.42904 | 0.38963 / 0.39027 |
| settle | settle_err_pct at 1.62 V | 0.57524 / 0.57466 | 0.21174 / 0.21132 | 4.4244 / 4.4238 |
| settle | settle_err_pct at 1.98 V | 0.0026846 / 0.0026321 | 0.02504 / 0.024632 | 0.0014258 / 0.0014358 |
| settle | supply_ma at 1.98 V | 1.1756 / 1.1749 | 1.1960 / 1.1953 | 1.1641 / 1.1628 |
| residue | residue_pct | 0.034856 / 0.035217 | 0.025613 / 0.025927 | 0.0065925 / 0.006686 |
| cmfb | cm_error_mv | 3.6594 / 3.4464 | 2.0722 / 2.2026 | 8.6306 / 8.4631 |
| cmfb | cm_settle_ns | 96.2 / 96.2 | 171.2 / 171.2 | 121.2 / 121.2 |
| noise | inband_noise_uv | 88.583 / 89.379 | 103.03 / 103.11 | 83.621 / 84.325 |
| noise | rms over 0 to 20 MHz (uV) | 596.49 / 596.33 | 644.40 / 643.81 | 556.77 / 557.05 |

| bench | runs | CPU before (s) | CPU after (s) | after / before |
|---|---|---|---|---|
| settle | 9 | 472.9 | 155.2 | 0.33 |
| residue | 3 | 133.0 | 70.3 | 0.53 |
| cmfb | 3 | 170.0 | 59.7 | 0.35 |
| noise | 3 | 785.7 | 605.1 | 0.77 |

The crosscheck of the schematic runs (`make schematic JOBS=1`, then
tests/crosscheck/test_integrator_schematic_runs.py) passes on the new settle and residue runs.
There the settle run at tt took 11.8 s of wall time for 627 ns (19 s a simulated microsecond),
three signoff runs side by side. In the side-by-side comparisons the settle bench took 15.8 to 18.0 s of CPU at tt and 16.8
to 17.3 s at ss_hot, 25 to 29 s a simulated microsecond, on a machine loaded by other runs.

## Open, not met

- The cell has no layout, so every row it meets on the schematic stays on signoff/pending for
  the extracted netlist.
- dac_memory (a project row) misses at ss and -40 C, 0.242% against 0.2%, from the integrating
  phase's settling with slow transistors and cold: settle_err_pct reads 0.916% there (section The
  reset over temperature). No row holds settling at that crossing, and the OTA sets its floor.
- With slow transistors at -40 C the input switches reach 7.7 kohm near 1.1 V, a sampling time
  constant of 7.7 ns in a 21 ns phase. No bench reads the sampled input at that crossing.
- The fault reset_switch_quarter is not caught by reset_residue at the three corners, since the
  reset is sized at ss and -40 C (section Settling, supply current, residue and clock guard).
  reset_residue_temp catches the same patch.
- settling_error_low_supply (a stretch row) is missed at 1.62 V at every corner (above).
- `make mc300` was last run before the present reset (commit 77710b6). There reset_residue_mc
  missed on one sample in 300 (sample 115, 0.103%) and supply_rejection_mc met on all 300, the
  worst by 0.5 dB. The 30 samples of the sign-off now read 0.0135% and 59.4 dB at worst.
- inband_noise (a stretch row) reads 115.3, 126.0 and 106.1 uV at tt, ss 125 C and ff -40 C with
  seed 1 in the sign-off run of commit 8f2ace1, missing at every corner, while the .noise figures
  put the hand estimate at 94 to 114 uV. The deck's sources draw a new sequence under seed 1
  since the reset gained its plate-to-plate switch, and its rms over 0 to 20 MHz at tt reads 37%
  over the hand estimate, a listed miss of make crosscheck (docs/misses.md). Seeds 2 to 4 read
  638 to 669 uV over 0 to 20 MHz against 581 uV. One 2 us run leaves only four bins in band
  (design review R25).
- The integrating switches that stay tgate read 325 ohm at VCM at tt, above the 300 ohm held at
  ss 125 C. The smoke run still settles to 0.1% in 16.0 ns at tt.
- At ss 125 C the settle bench leaves 0.069% at 20 ns (the smoke run's held phase 0.067%), a
  margin of 1.4 against settling_error before any layout parasitic is added.
- The schematic has no layout parasitics: no MiM plate parasitics, no wiring at the virtual
  grounds and no clock wiring.
- The settle bench takes 25 to 29 s of CPU a simulated microsecond on the schematic at tt and
  ss_hot with its settings (section Simulation cost, measured before the present reset), so at
  about 1.2 times that on the extracted netlist it will still be over the 25 s that design
  review R9 allows the extracted integrator. The smoke run, at reltol 1e-4 and 10 ps, takes
  about 680 s.
