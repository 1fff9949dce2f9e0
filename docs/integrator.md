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
| VCM | in | analog, AVDD | 0.9 V, the sampling reference, the Cdac reset level and the CMFB's target |
| VREFP | in | analog, AVDD | 1.3 V DAC reference |
| VREFN | in | analog, AVDD | 0.5 V DAC reference (FS = VREFP - VREFN = 0.8 V) |
| IBIAS | in | analog, AVDD | 20 uA into the pin, shared by the OTA's bias and the VB replica |
| P1 | in | logic, DVDD | phase 1, high from 0 to 21.2 ns of each 50 ns period |
| P2 | in | logic, DVDD | phase 2, high from 25.0 to 46.2 ns |
| RST | in | logic, DVDD | Cdac reset, high from 21.6 to 24.6 ns and from 46.6 to 49.6 ns |
| D | in | logic, DVDD | DAC code of the next phase, changed in the middle of a gap |
| AVDD | supply | AVDD | 1.8 V, the OTA, the switches' n-wells and the replica |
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
plate (DACP_R) joins VGP through one switch on P1E and one on P2E. In each gap, RS ties both plates
to VCM for 3 ns. The two plates' reset switches are drawn alike, and each plate carries the same
switch junctions: the drain of its reset switch and the sources of two more (the references'
switches on DACP_L, the virtual ground's on DACP_R). The reset switches' charge then moves both
plates alike when they open and leaves no difference across the capacitor.

## Switches and capacitors

Every switch is a transmission gate at L = 0.15 um. The cell tgate is one unit, an nfet of 6 um
in 2 fingers and a pfet of 12 um in 2 fingers, and each switch is m units of it. The CMFB uses the
smaller cell tgate_cm (nfet 1 um, pfet 2 um). On-resistance is the resistance across the switch
with its gates fully on and both terminals at the voltage given, from `make switch-ron`
(benches/integrator/switch_ron.py) of 2026-12-20 at commit b35c0df. At VCM an n-channel switch
has little drive and the p-channel one has a threshold of 0.83 to 1.02 V (body on AVDD), so the
0.9 V column is the one to watch.

Side P is listed. Side N has the same switches with INN, VGN, CSNA, CSNB, DACN and the two
references swapped (XSND1 joins VREFN on DH, XSND2 VREFP on DL).

| switch | joins | gate | units | nfet W/L (um) | pfet W/L (um) | at (V) | ss 125 C (ohm) | tt 27 C (ohm) | ff -40 C (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| XSPA1, XSPB1 | CSPA_L, CSPB_L to INP | P2D, P1D | 3 | 18/0.15 | 36/0.15 | 0.5 to 1.3, worst | 401 | 630 | 1124 |
| XSPA2, XSPB2 | CSPA_R, CSPB_R to VCM | P2E, P1E | 4 | 24/0.15 | 48/0.15 | 0.9 | 270 | 325 | 293 |
| XSPA3, XSPB3 | CSPA_L, CSPB_L to VCM | P1D, P2D | 4 | 24/0.15 | 48/0.15 | 0.9 | 270 | 325 | 293 |
| XSPA4, XSPB4 | VGP to CSPA_R, CSPB_R | P1E, P2E | 4 | 24/0.15 | 48/0.15 | 0.9 | 270 | 325 | 293 |
| XSPD1 | VREFP to DACP_L | DH | 4 | 24/0.15 | 48/0.15 | 1.3 | 149 | 147 | 143 |
| XSPD2 | VREFN to DACP_L | DL | 4 | 24/0.15 | 48/0.15 | 0.5 | 85 | 61 | 45 |
| XSPD3, XSPD4 | VGP to DACP_R | P1E, P2E | 4 | 24/0.15 | 48/0.15 | 0.9 | 270 | 325 | 293 |
| XSPR1, XSPR2 | DACP_L, DACP_R to VCM | RS | 7 | 42/0.15 | 84/0.15 | 0.9 | 154 | 186 | 167 |
| XSPR1, XSPR2, from a plate at VREFP | | | 7 | | | 1.3 | 85 | 84 | 82 |
| XCM.XS1P1 and 15 more | CMFB plates to OUTP, OUTN, VCMFB, VCM, VB | P1D, P2D | tgate_cm | 1/0.15 | 2/0.15 | 0.9 | 7559 | 10103 | 9453 |
| the same | | | | | | 0.7 (VCMFB, VB) | 3834 | 2782 | 1900 |
| the same | | | | | | 0.5 to 1.3, worst | 7943 | 12466 | 19461 |

Switches in the integrating path (virtual ground, VCM and the references) are held at about
300 ohm at ss 125 C: an OTA-only preview with ideal 200 ohm switches settled to 0.1% in 13.6 ns
there, and with 500 ohm and 200 fF at each virtual ground it missed (design review R15). At VCM
they read 270 ohm at ss 125 C and 325 ohm at tt. The reset switches are sized for ln(500) time
constants within the 3 ns of RST at ss 125 C: two of 154 ohm in series with Cdac (1.145 pF with
cap high) give 0.35 ns, 8.5 time constants in 3 ns (design review R19). The input switches work
across the whole input range and sit outside the integrating path. Their worst 1.1 kohm at
ff -40 C with Cs gives a sampling time constant under 1.5 ns in a 21 ns phase.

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
exactly the stages that the delayed phases pass through, and RST's guard to the phases at the
gates equals its guard at the pins (design review R13, R18, S2). A second nand2 (XNX) loads RST's
late net as two gates load each of the other late nets.

clkbuf makes OUT through three inverters (2, 4 and 14 units of 1/2 um) and OUTB through an
always-on pass gate and two inverters of twice the width (8 and 28 units), because the complement
nets drive the pfets, twice as wide as the nfets. The pass gate takes the place of an inverter's
delay, so that OUT and OUTB cross within about 30 ps (32 ps at most in the smoke run). Every
true gate net carries 168 um of nfet gate (the reset switches' load): where a net's switches add up to less, a dummy nfet on DVSS (and a
pfet of twice the width on DVDD for the complement) makes up the rest (MDNP1E to MDNDL,
MDPP1E to MDPDL in the top, and tests/unit/test_integrator_schematic.py checks the sum).

### Timing at the gates

From `make smoke` (benches/integrator/smoke.py, 300 ns at each corner, the pins' timing as in the
table of pins with 0.2 ns edges) of 2026-12-20 at commit 6a3a834. Times are 50% points of the
second period (pin time 50 to 100 ns). RST's guards are the least over every gate net, the same
in every gap of the run.

| figure | tt 27 C | ss 125 C, res and cap high | ff -40 C, res and cap low |
|---|---|---|---|
| P1 rising at the pin to P1D rising, P1E and DL within 5 ps (ns) | 0.500 | 0.599 | 0.431 |
| P1 falling at the pin to P1D falling (ns) | 0.475 | 0.549 | 0.416 |
| RST rising at the pin to RS rising (ns) | 0.501 | 0.599 | 0.432 |
| RST falling at the pin to RS falling (ns) | 0.468 | 0.541 | 0.410 |
| guard, RS rising after the last phase gate falls (ns) | 0.426 | 0.450 | 0.416 |
| guard, first phase gate rising after RS falls (ns) | 0.429 | 0.454 | 0.417 |
| the same on the complements, RSB against P1DB to DLB (ns) | 0.403, 0.409 | 0.440, 0.448 | 0.390, 0.392 |
| early phases fall ahead of the delayed ones (ns) | 0.174 | 0.206 | 0.149 |
| rise time of the gate nets, 10 to 90% (ns) | 0.073 to 0.118 | 0.082 to 0.131 | 0.069 to 0.110 |

Every guard is 0.39 ns or more against the 0.3 ns of the row clock_guard.

## Current budget

| part | current |
|---|---|
| OTA, its 20 uA into IBIAS included | about 0.86 mA (docs/ota_sizing.md) |
| VB replica | 30 uA from AVDD |
| clock generator and switch gates | about 0.25 mA from DVDD at 20 MHz |

Measured by `make smoke` of 2026-12-20 at commit 6a3a834 (the mean over the last two periods of
the current from AVDD and DVDD, plus the 20 uA into IBIAS); the clock generator's share is the
difference of the two columns:

| corner | AVDD and IBIAS (mA) | AVDD, DVDD and IBIAS (mA) |
|---|---|---|
| tt 27 C | 0.908 | 1.153 |
| ss 125 C | 0.920 | 1.175 |
| ff -40 C | 0.898 | 1.139 |

The row supply_current allows 1.5 mA.

## The smoke run

`make smoke` netlists the cell, runs ngspice at tt, ss 125 C with res and cap high and ff -40 C
with res and cap low (one thread a run, two runs at a time), and prints the figures below. The
deck opens on a phase 2 with the input at +FS and D = 1. Input and code then change in the middle
of every gap, the input between +FS and -FS and D with it, so that every phase steps the output by
0.8 V, alternately up and down, between -0.4 and +0.4 V differential. Cs, Cf and Cdac are the
kit's MiM at each corner. A 0.5 pF load sits on each output. Figures of 2026-12-20 at commit
6a3a834:

| figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| differential step a phase (V) | +-0.7993 | +-0.7988 | +-0.7990 |
| time from the phase's pin edge to within 0.1% of the step of the phase's end value (ns) | 15.9 | 18.3 | 13.5 |
| error 20 ns after the pin edge, against the value at the phase's end (% of the step) | 0.005 | 0.027 | 0.0007 |
| output common mode at the end of the last phase (V) | 0.9015 | 0.8943 | 0.9079 |
| change of the common mode over the last phase (mV) | +0.3 | +1.0 | -0.2 |
| VCMFB, VB at 300 ns (V) | 0.7121, 0.7111 | 0.6871, 0.6902 | 0.7311, 0.7269 |
| Cdac plates 0.15 ns before RS falls, L - R, largest (mV) | 0.37 | 0.27 | 0.08 |
| Cdac plates 0.2 ns after RS falls, L - R, largest (% of FS) | 0.034 | 0.025 | 0.007 |
| simulated time a wall second, one thread (ns/s) | 4.27 | 4.43 | 3.69 |

The output common mode was still moving toward its final value when the run ended. The CMFB
refreshes VCMFB through 50 fF against 150 fF and the sinks' 0.5 pF of gate, so the error of the
deck's start (VCMFB set 33 mV above its final value at ss 125 C) closes by about a quarter each
phase.

The settling figures above compare the output with its value at the phase's end (21.2 ns after
the pin edge). To read the error against the final value, as the row settling_error does, run
`.venv/bin/python benches/integrator/smoke.py --corner CORNER --hold up` (and `--hold down`): the
deck steps the output by 0.8 V into a phase 1 held for 200 ns, from -0.4 V up or from +0.4 V down.
Figures of 2026-12-20 at commit 44525b6, the same for both signs:

| error against the value 200 ns in (% of the step) | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| 15 ns after the pin edge | 0.176 | 0.639 | 0.039 |
| 18 ns after the pin edge | 0.032 | 0.152 | 0.006 |
| 20 ns after the pin edge | 0.011 | 0.059 | 0.0024 |

At ss 125 C the error at 20 ns is 0.059%, against the 0.1% of settling_error.

At 4.3 ns a wall second the schematic takes about 230 s a simulated microsecond on one thread,
against the 25 s that design review R9 allows the extracted integrator.

## Figures

The settle and residue benches (benches/integrator/settle.sch and residue.sch) drive the pins with
the timing of the pin table and 0.2 ns edges, scale the clock levels with vdd, and write their
waveforms for the post scripts of daelith.measure (docs/measures.md). The settle bench steps the
output by 0.8 V differential every phase, alternately up and down between -0.4 and +0.4 V, with
the input at full scale against the opposite DAC reference. Phases 6 (P1, up) and 9 (P2, down)
are held for 200 ns, so that each one's value at 20 ns can be read against its own final value.
The residue bench runs eight resets, cycling through the four pairs of input sign (+-0.2 V a side)
and code, so that each Cdac is reset from a plate at VREFP and from one at VREFN.

From `signoff run signoff/integrator.toml -j 7` of 2026-12-20 at commit fbdf16e (signoff 1.6c), on
the schematic (the cell has no layout yet):

| row | limit | tt 27 C | ss 125 C | ff -40 C | state |
|---|---|---|---|---|---|
| settling_error | <= 0.1% | 0.0145% | 0.0745% | 0.0047% | met on the schematic |
| supply_current | <= 1.5 mA | 1.133 mA | 1.155 mA | 1.119 mA | met on the schematic |
| reset_residue | <= 0.1% of FS | 0.035% | 0.026% | 0.0066% | met on the schematic |
| reset_residue_mc, 30 samples at tt | <= 0.1% of FS | 0.033 to 0.068% | | | met on the schematic |
| clock_guard (project row) | >= 0.3 ns | 0.397 ns | 0.425 ns | 0.390 ns | met on the schematic |
| settling_error_low_supply (stretch, 1.62 V) | <= 0.1% | 0.60% | 0.22% | 4.43% | missed |
| supply_current_high_supply (stretch, 1.98 V) | <= 1.5 mA | 1.176 mA | 1.196 mA | 1.164 mA | met |

Both faults of the schematic are caught in the same run. With the OTA's tail at half its
multiplier (ota_tail_half) settling_error reads 0.68 to 5.35%, and with every reset switch at a
quarter of its width (reset_switch_quarter) reset_residue reads 6.0 to 7.3%.

With both supplies 10% low the transmission gates at VCM lose most of their drive. The nfet has
0.72 V of gate drive against a threshold near 0.7 V with its body at AVSS, and the pfet 0.9 V
against 0.83 to 1.02 V. The stretch row settling_error_low_supply is therefore missed at every
corner, worst at ff -40 C, where the thresholds are highest. It gates nothing, but the switches at
VCM are the first thing to change if the block must run at 1.62 V (larger gates, or a boosted gate
drive for the switches at the virtual ground).

### The figures read a second way

`make crosscheck` (tests/crosscheck/test_integrator_schematic_runs.py) reads the tt runs of
`make schematic` again with numpy, apart from daelith.measure, and sets them against hand
estimates. Figures of 2026-12-20 at commit fbdf16e:

| figure at tt | post script | read again | hand estimate |
|---|---|---|---|
| settle_err_pct | 0.01448% (the down step; the up step 0.0089%) | 0.01448% | 0.0022 to 0.045% |
| guard_ns | 0.397 ns, the least over every gate pair | 0.426 ns at P1D against RS after the first held phase | 0.4 ns at the pins + 0.502 ns (RS delay) - 0.475 ns (P1D delay) = 0.426 ns |
| residue_pct | 0.0349% | 0.0349% | reset time constant 0.400 ns read, 0.372 ns by hand |

The settling estimate takes the sizing's OTA at tt (docs/ota_sizing.md: 0.114 V a side left when
slewing ends, 6.26 ns of slewing, tau = 1.40 ns) and the 0.498 ns from P1's pin edge to P1E at
the gates. The OTA alone would leave 0.0022% at 20 ns. With the integrating switches' RC (2 x 325
ohm with Cs) added to its time constant it would leave 0.045%. The run lies between, nearer the
first, because the switches' RC adds a pole to the loop rather than lengthening the OTA's own
time constant.

The residue is what the reset's RC leaves. Across each Cdac the two reset switches (186 ohm each
at VCM at tt) and Cdac give 0.372 ns, and the run reads 0.400 ns, so the 0.4 V across the
capacitor when the reset starts falls to about 0.3 mV in its 3 ns. Design review R12 estimates
the charge that the opening switches leave across the capacitor as q (C_L - C_R) / (C (C + 2
Cdac)). On the schematic both plates carry the same switch junctions, so C_L - C_R is near zero.
The smoke run above reads 0.37 mV across the capacitor 0.15 ns before RS falls and 0.27 mV
(0.034% of FS) after, so the opening moves it by about 0.1 mV. With the
3% of plate mismatch that the layout is allowed (about 3 fF of 100 fF) and the nfet's channel
charge at VCM (about 7 fC a plate for 42/0.15 um), the same estimate gives 0.1 mV, 0.013% of FS.

## Noise

The noise bench (benches/integrator/noise.sch) gives the integrator's input-referred rms noise in
0 to 2.5 MHz, the modulator's band at OSR 8 and 40 MS/s, for the stretch row inband_noise
(100 uV at most). An ngspice transient carries no device noise, so the deck first runs .noise on
a copy of the integrating phase, sizes white trnoise sources from it, and then runs the clocked
cell for 2 us with those sources.

### Sizing the sources with .noise

Beside the cell, the deck holds a copy of phase 1 with every switch frozen on (D high). It is
built from the cell's own devices at the corner: the OTA, branch A's Cs and the Cdac into each
virtual ground through their m = 4 tgates, Cf, the 0.5 pF loads and an ideal CMFB. Two more
pieces stand alone: the sampling branch (the m = 3 input switch at VCM, Cs and the m = 4 switch to
VCM) and a Cdac between its two m = 7 reset switches. The switches are 1.8 V devices at zero VDS,
so the trap of the kit's 5 V nfet does not arise. Across the sampling Cs, .noise reads a flat
3.21 nV/rtHz at tt, which is 4kT times 620 ohm, the switches' resistance in series. Before
the transient the deck turns the copy off (its bias current and switch gates at zero), because
with its OTA biased it slows the transient about thirtyfold.

Three .noise runs from 1 MHz to 100 GHz (20 points a decade) give the variances below, and
the deck prints them. The sampled values are a little under kT/C (64.3 uV for 1 pF at 27 C),
because the switches' junctions load both plates.

| figure | what it is | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| noise_samp_uv | rms across the sampling Cs | 57.64 uV | 62.87 uV | 54.02 uV |
| noise_reset_uv | rms across Cdac after reset | 57.09 uV | 62.32 uV | 53.50 uV |
| noise_out_uv | rms at the integrating copy's differential output (the OTA and the phase's switches) | 269.5 uV | 285.4 uV | 246.9 uV |
| trnoise_in_nv | density of each input source | 4.583 nV/rtHz | 4.883 nV/rtHz | 3.811 nV/rtHz |
| trnoise_out_pa | density of each output source | 17.45 pA/rtHz | 18.90 pA/rtHz | 16.19 pA/rtHz |
| sizing_check_ratio | output sources against .noise at 10 MHz | 0.772 | 0.862 | 0.681 |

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

Each trnoise source draws a new value every 50 ps (nt, also the transient's largest step) and
joins the values with straight lines, so that its one-sided density is 2 NA^2 nt
sinc^4(f nt). The sampled noise is the circuit's noise over its whole bandwidth (about 250 MHz
for the sampling RC, more than 100 MHz for the closed loop), folded into 0 to 20 MHz by the
40 MS/s sampling. The sources must therefore stay flat far beyond 20 MHz, and at 50 ps they are
within 2% up to 1 GHz. The rest of the sinc^4 loss over the circuit's band is put back in the
sizing, since the control block weights .noise's spectrum by sinc^4. The density is checked on
an RC by tests/sim/test_trnoise_density.py.

As the second computation, the deck compares the density that the output sources put on the
differential output at 10 MHz with .noise's own there (sizing_check_ratio). The ratio is under 1
because .noise at 10 MHz still holds the OTA's flicker noise, which the white sources leave out
while keeping the total variance.

Not carried: the OTA's flicker noise in band, the CMFB's switches (common mode), the clock
generator, and the references and VCM, which are ideal sources. At the differential output of
the integrating copy, .noise reads 34.8 nV/rtHz at 1 MHz and 19.9 nV/rtHz at 10 MHz at tt: a
white floor of 17.5 nV/rtHz and flicker of 9.1e-10 V^2/f, fitted to the two points. Over the
periodogram's bins in band (0.6 to 2.5 MHz) that flicker would add about 1.3e-9 V^2, raising the
tt figure from 108 to about 114 uV. These densities come from ngspice on the tt run's deck (below)
with its control block cut to op and the third .noise run.

### The transient and the figure

The clock pins follow the settle bench with 0.2 ns edges, every edge 25 ps late, so that no edge
falls on a trnoise sample: an edge on a trnoise breakpoint stops ngspice with a time step too
small. The inputs sit at VCM and D is high in P1 and low in P2, so the output steps 0.4 V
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

With four periodogram bins in band, one run's figure scatters by 30% (one sigma) and reads 9%
low on average (docs/measures.md). trnoise draws new values in every run, even with signoff's
fixed seed, which repeats them only within one run, so two runs of the same corner differ.
signoff's mismatch samples are not asked of this row.

### Figures

From `signoff sim signoff/integrator.toml noise --schematic --samples 0 --out
build/signoff/integrator-schematic/noise -j 2` of 2026-12-20 at commit e470954 (signoff 1.6c), on
the schematic:

| figure | limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| inband_noise_uv (stretch row inband_noise) | <= 100 uV | 108.0 uV | 105.9 uV | 58.7 uV |
| rms over 0 to 20 MHz, input-referred | | 582.7 uV | 707.8 uV | 552.5 uV |
| mean step, removed | | 108 uV | 138 uV | 122 uV |
| ngspice time for the 2 us transient, one thread | | 982 s | 884 s | 849 s |

A hand estimate from the .noise figures checks each run. At tt the inputs' sources give
2 (57.64^2 + 57.09^2) uV^2 a sample, white, of which an eighth lies in band: 40.6 uV. The OTA's
part is 269.5 uV at the output, shaped by |2 - exp(-jw)|^2, whose mean over the band is about
1.1 (and over 0 to 20 MHz 5), so an eighth of 1.1 times 269.5^2 uV^2: 100 uV. Together they make
108 uV in band and 613 uV over 0 to 20 MHz.

| corner | hand estimate in band | run in band | hand estimate, 0 to 20 MHz | run, 0 to 20 MHz |
|---|---|---|---|---|
| tt 27 C | 108 uV | 108.0 uV | 613 uV | 582.7 uV |
| ss 125 C | 115 uV | 105.9 uV | 650 uV | 707.8 uV |
| ff -40 C | 99 uV | 58.7 uV | 562 uV | 552.5 uV |

A second run at tt (`signoff sim signoff/integrator.toml noise --schematic --samples 0 --corner
tt --out build/signoff/noise-tt-again -j 1` of 2026-12-20 at commit eb7a655) read 67.7 uV in band
and 503.7 uV over 0 to 20 MHz, with a transient of 773 s.

Over 0 to 20 MHz, where 67 differences make a steadier estimate, the four runs lie within 18% of
the hand estimate. In band they scatter as the four-bin periodogram lets them: the ff -40 C run
and the second tt run read 41% and 37% under the estimate, although the .noise figures at
ff -40 C are within 10% of the tt ones.

One run at each corner missed the row at tt and ss 125 C and met it at ff -40 C, and the second
tt run met it. With a 30% scatter one run cannot settle the row: the hand estimate, 99 to 115 uV
over the corners, puts the schematic just over the 100 uV at every corner. The row is a stretch
row and gates nothing. The OTA's noise carries 86% of the in-band power at tt, so a lower figure
must come from the OTA.

The transient runs at 386 to 491 s of ngspice a simulated microsecond, because the trnoise
breakpoints hold every step to 50 ps or less. A corner takes about 16 minutes, so the bench is
left out of `make schematic` (Makefile). `make signoff` still runs it once at each corner, in
parallel, which should add about 16 minutes to `make test` on 8 cores; the whole of `make test`
has not been timed with it.

## Open, not met

- The cell has no layout, so every row it meets on the schematic stays on signoff/pending for
  the extracted netlist. The tone and cmfb benches are not built yet.
- settling_error_low_supply (a stretch row) is missed at 1.62 V at every corner (above).
- The integrating switches read 325 ohm at VCM at tt, above the 300 ohm held at ss 125 C. The
  smoke run still settles to 0.1% in 15.9 ns at tt.
- At ss 125 C the held-phase run leaves 0.059% at 20 ns, a margin of 1.7 against settling_error
  before any layout parasitic is added.
- The schematic has no layout parasitics: no MiM plate parasitics, no wiring at the virtual
  grounds and no clock wiring.
- The simulation speed on the schematic (about 230 s a simulated microsecond) is nine times the
  25 s that design review R9 allows the extracted integrator.
