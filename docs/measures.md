# Measures of the integrator's benches

The integrator's settle and residue benches are ngspice decks that write their waveforms to a
file. The figures are then computed by two post scripts in daelith/measure, which use the
Python standard library only, so they run under the plain `python3` that signoff starts.

## Running a measure

Each deck must end its control block with these lines, naming the vectors of the tables below:

    set wr_singlescale
    set wr_vecnames
    option numdgt=7
    wrdata settle.txt v(p1) v(p2) v(outp) v(outn) ...

The residue deck writes `residue.txt` in the same way. In the bench's entry of
signoff/integrator.toml you name the script:

    [[bench]]
    name = "settle"
    deck = "build/benches/integrator/settle.spice"
    post = "python3 -m daelith.measure.settle"

signoff runs ngspice inside the run's own folder, so `wrdata settle.txt` lands there. It then
starts the post script in the project's root with `$SIGNOFF_DIR` naming that folder and
`$SIGNOFF_VDD` holding the corner's supply. When you run a script by hand without
`$SIGNOFF_DIR`, it reads the file from the current directory.

| option | script | default | meaning |
|---|---|---|---|
| `--file NAME` | all | settle.txt, residue.txt, dacstep.txt, cmfb.txt | waveform file in the run folder |
| `--vdd VOLTS` | all | `$SIGNOFF_VDD`, else 1.8 | DVDD, for the logic thresholds |
| `--supply VECTOR` | settle | i(vavdd) i(vdvdd) i(vibias) | a supply current, repeated for each supply |

Every figure is printed as `name = number`, which signoff reads as the bench's figure. The
scripts also print their progress and the reading behind each figure, prefixed with the
bench's name.

## Vectors

Gate nets are 1.8 V logic inside the cell, probed through the instance `xdut`. A gate's edge is
where it crosses 50% of DVDD, with linear interpolation between the written time points.

| vectors | used by | what they are |
|---|---|---|
| v(p1), v(p2) | settle, cmfb | phase clocks at the pins |
| v(outp), v(outn) | settle, cmfb | outputs |
| v(inp), v(inn) | cmfb | inputs; their mean is the input common mode |
| v(vcm) | cmfb | VCM at its pin |
| i(vavdd), i(vdvdd), i(vibias) | settle | supply currents (see supply_ma) |
| v(xdut.p1e), v(xdut.p1d), v(xdut.p2e), v(xdut.p2d), v(xdut.dh), v(xdut.dl) | both | phase gates |
| the same nets with a trailing b (v(xdut.p1eb) and so on) | settle | their complements |
| v(xdut.rs) | both | reset gate |
| v(xdut.rsb) | settle | its complement |
| v(xdut.dacp_l), v(xdut.dacp_r), v(xdut.dacn_l), v(xdut.dacn_r) | residue | both plates of each Cdac |
| v(p1), v(p2), v(outp), v(outn), v(xdut.dh), v(xdut.dl) | dacstep | phase clocks, outputs and the code's two gates |

Names are compared without regard to case.

## Figures

| figure | bench | unit | row |
|---|---|---|---|
| settle_err_pct | settle | % | settling_error, max 0.1 |
| supply_ma | settle | mA | supply_current, max 1.5 |
| guard_ns | settle | ns | clock_guard, min 0.3 |
| residue_pct | residue | % | reset_residue, max 0.1 |
| dac_memory_pct | dacstep | % | dac_memory, max 0.2 |
| dac_step_v, dac_step_same_v, dac_step_other_v | dacstep | V | (none) |
| cm_error_mv | cmfb | mV | cm_error and cm_error_mc, max 30 |
| cm_settle_ns | cmfb | ns | (none) |

### settle_err_pct

The settle run holds two phases for 200 ns each, one with a +0.8 V and one with a -0.8 V
differential step. Any phase that stays high at its pin for longer than one 50 ns period is
taken as a stretched phase, and the run must contain exactly two. For each of them the
differential output OUTP - OUTN is read at the phase's rising 50% point at its pin (the start),
20 ns later, and 0.5 ns before the falling 50% point at the pin (the final value). The error is
|V(20 ns) - final| as a percentage of the step, final - start. The figure is the larger of the
two errors, and each step must be 0.5 V or more.

### supply_ma

The average current into the cell over every whole ordinary period, in mA. An ordinary period
runs from one rising 50% point of P1 at its pin to the next, and holds no part of a stretched
phase. Each `--supply` vector is the branch current of a voltage source whose + terminal drives
a pin of the cell. ngspice counts that current as negative while the source feeds the cell, so
the script negates it and adds the supplies up. The deck must therefore feed the cell from
VAVDD, VDVDD and, for the bias, a source VIBIAS with its + terminal on the IBIAS pin (a 0 V
source in series with a current source will do). Otherwise you name the deck's own sources with
`--supply`, quoted for the shell, for example `--supply 'i(vavdd)'`.

### guard_ns

The least time between a reset and a neighbouring phase, over all switch gates and both edges.
A reset is on from the earlier of RS rising and RSB falling, and off at the later of RS falling
and RSB rising. Each phase pair X and XB (P1E, P1D, P2E, P2D, DH and DL with their complements)
is on from the earlier of X rising and XB falling, and off at the later of X falling and XB
rising.

For each reset, a pair's phase before it is its last on span that starts before the reset turns
on and ends after the previous reset turned off. The guard on that side is the reset's on time
minus the phase's off time. The phase after is the pair's first on span that ends after the
reset turns off and starts before the next reset turns on, and its guard is the phase's on time
minus the reset's off time. A pair without such a span on one side (DH when the code changes,
for example) adds no guard on that side.

An overlap gives a negative guard. It is printed as it is and the script exits 0, so that the
clock_guard row fails with the overlap in view, and the line before the figure names the gate.

### residue_pct

For each reset the plates are read 0.2 ns after the falling 50% point of RS. The residue of a
capacitor is |V(_l) - V(_r)| as a percentage of the 0.8 V full scale, and the figure is the
largest over every reset and both capacitors. At each reading time every phase gate (P1E, P1D,
P2E, P2D, DH, DL) must still be at or below 10% of DVDD, and the run must contain 8 or more
resets.

### dac_memory_pct

The dacstep bench holds the inputs at VCM, so each phase steps the output by the DAC alone: down
for D = 1, up for D = 0, 0.4 V differential by design. The differential output is read 0.5 ns
before every falling 50% point of P1 or P2 at its pin, and each phase's step is the change from
the reading before. The phase's code is the one of DH and DL that is above 50% of DVDD at its
reading. The first 4 steps carry the deck's initial conditions and are left out, and 8 or more
must remain. Each must move the output the code's way by 0.2 V or more.

The script counts the output's level in whole DAC steps from the run's start (+1 for D = 0, -1
for D = 1), so that two steps with the same code from the same level are the same transition.
dac_memory_pct is the largest difference in size between such a transition after the same code
and after the other code, as a percentage of the 0.8 V full scale. A charge r left on Cdac by its
reset moves the next step by r one way after the same code and the other way after the other
code, so a residue of 0.1% of FS reads as 0.2% here. A DAC whose two codes step by different
sizes reads no memory. The run must hold such a pair for each code.

dac_step_v is the mean size of every step read, and dac_step_same_v and dac_step_other_v the
mean sizes of the paired steps after the same code and after the other code.

### cm_error_mv

Both phases integrate, so every falling 50% point of P1 or P2 at its pin ends an integrating
phase. The output common mode is read 0.5 ns before each of them, as the settle script reads its
final value, and its error is (V(outp) + V(outn))/2 - V(vcm) at that time. The figure is the
largest magnitude of the error, in mV, over every reading at 400 ns or later.

The readings must also show the conditions of the row. The input common mode, (V(inp) + V(inn))/2,
must step once by 90 mV or more (either sign) before 400 ns. The step is found from the input's
level at the run's start and end, and its time is where the input common mode crosses the middle
of the two. The differential output at the counted phase ends must span 0.7 V or more. The
bench steps it by 0.8 V each phase, between -0.4 and +0.4 V at the typical corner. No level of
either sign is asked for, because in an open-loop run the integrator also integrates its own
offset, which moves the middle of the swing in a mismatch sample (docs/integrator.md, section
Common-mode step). A run that ends at 447 ns gives two counted phase ends, P1's at 421.2 ns and P2's
at 446.2 ns.

### cm_settle_ns

The output common mode is read in the same way at every phase end after the input step. Each
reading is compared with the last reading of the same phase (the run's last P1 end or last P2
end), so that a steady difference between the two phases is not taken for settling. The figure
is the time from the input step to the first phase end from which on every reading lies within
1 mV of its phase's last reading. It is at least the time to the first phase end after the step,
and a figure that reaches one of the last two phase ends shows a common mode that has not
settled within the run.

## When a run fails

Nothing that can't be read is passed or read as zero. In each case below the script prints the
file and the cause on stderr and exits 1, and signoff then reports the run as not measured.
Figures of the same run that could be measured are still printed above the message.

| case | figures affected |
|---|---|
| the file is missing or empty, or has a header but no rows | all of the script's |
| the first line is not a header of names starting with time, or time appears twice (wr_vecnames or wr_singlescale not set) | all |
| a vector the script needs is not in the header | all |
| a row with the wrong number of fields, or a field that is not a number | all |
| a nan or inf anywhere in the file, or time going backwards | all |
| a reading outside the time the file covers (run too short) | the one that needs it |
| other than two stretched phases, a step under 0.5 V, or a stretched phase cut by the run's start or end | settle_err_pct |
| no whole ordinary period | supply_ma |
| a gate or complement that never crosses 50% of DVDD | guard_ns |
| a reset cut by the run's start or end, or a reset with no phase edge before or after it | guard_ns |
| a phase gate above 10% of DVDD at a reading time | residue_pct |
| RS still high at the end of the run, or fewer than 8 resets read | residue_pct |
| the run ends before 400 ns, or no phase end is read from 400 ns on | cm_error_mv |
| the differential output at those phase ends spanning less than 0.7 V | cm_error_mv |
| an input common-mode step under 90 mV, more than one crossing of its middle, or the step at 400 ns or later | cm_error_mv, and cm_settle_ns but for the last case |
| no phase end after the input step | cm_settle_ns |

The settle run must therefore start inside a phase and end after the phase that follows its
last reset has begun. The residue run must end at least 0.2 ns after RS last falls.

## inband_noise_uv (noise bench)

The noise bench writes `noise.txt` with v(p1), v(p2), v(outp) and v(outn), and its post script is
`python3 -m daelith.measure.noise`. It takes `--file` and `--vdd` as above, and two more options:

| option | default | meaning |
|---|---|---|
| `--settle SECONDS` | 3e-7 | start of the readings, after the CMFB has settled |
| `--gain RATIO` | 0.5 | Cs/Cf, the integrator's gain a phase |

The differential output is read at every falling 50% point of P1 and P2 at the pins from
`--settle` on, the end of each integrating phase. The phase ends must alternate between P1 and
P2 and lie 25 ns apart (within 1 ns). The differences of successive readings undo the
integrator's accumulation, and dividing them by Cs/Cf refers them to the input. The DAC's
+-0.4 V, alternating at 20 MHz, and the mean of the differences are fitted (a + b (-1)^k, least
squares) and removed, and the rest is weighted by a periodic Hann window. The figure, in uV, is the
square root of the mean one-sided density over the periodogram's bins from the first above DC to
the last at or below 2.5 MHz, times 2.5 MHz.

A tone inside the band is counted in full. A tone 1 MHz or more beyond the band's edge reaches
the figure only through the window's side lobes: the unit tests read a white sequence with a
tone ten times its rms in amplitude at 3.5, 10 or 20 MHz within 5% of the sequence alone. A white
sequence of 4096 samples reads within 5% of its in-band rms, which is the tolerance of the tests.
With the 67 differences of the bench's 2 us run, four bins lie in band. On 1000 white sequences
of that length the figure reads 9% under the true in-band rms on average and scatters by 30% of
it (one sigma), as a unit test checks.

The script prints the mean of the differences and their alternating part, and the rms over 0 to
20 MHz, before the figure. It fails, as in the table above, on a missing or garbled file, a nan,
fewer than 32 differences, phase ends that do not alternate, or an alternating part outside
0.4 +- 0.1 V (the integrator not stepping).
