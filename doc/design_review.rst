Design review
=============

This table answers every finding of the design review of the plan (R1 to R13), of the first
review of the built work (R14 to R21), of the second reading of the plan (S1, S2) and of the
building since (R22 to R29). Each row
gives the concrete case that breaks the plan, how much it matters, the fix, and the test or run
that shows the fix holds.

Severity is **high** where a row or a sign-off would pass or fail wrongly, **medium** where a
figure would be off by a margin, and **low** where only cost or convenience suffers. The state is
**answered** when the test or run named shows the fix, **partly** when what is built answers part
of it and the rest is named, and **open** when the part is not built yet. An answered row must
name a test (file and test name) or a make target, and `tests/unit/test_design_review.py` fails
when that file, test or target is missing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - R1
     - The DAC code alternates, so the sampled differential output carries 0.2 V (-1)^n. A fit
       of sine, cosine, offset and line to that output reads 1.14 mV at 1 MHz (32.8 dB) on an
       ideal block over three tone periods, and 24.5 mV (6.2 dB) over the one period of the
       row, against 158 uV for the 50 dB of supply_rejection.
     - high
     - The tone bench runs each sample twice in one deck, with the tone and, after alterparam
       and reset, without it, and fits the difference over one tone period after 0.5 us.
     - tests/unit/test_measure_tone.py::test_a_158_uv_tone_in_the_difference_reads_50_db,
       tests/unit/test_measure_tone.py::test_a_tone_2_db_larger_reads_48_db_and_fails_the_row,
       tests/unit/test_measure_tone.py::test_one_run_alone_reads_the_alternating_dac,
       tests/unit/test_integrator_benches.py::test_the_tone_deck_runs_twice_with_the_tone_then_without,
       `make signoff` (the tone bench at three corners and 30 samples)
     - answered
   * - R2
     - The p-tap rings on AVSS and on DVSS share one p-substrate, so Magic extracts one node and
       LVS of the integrator fails on every run, while a shape-only supply check still passes.
     - high
     - The clock buffers sit in an island under Magic's isosub (GDS 81/53) with every DVSS tap
       inside it, and the integrator keeps parasitics = "c". The layout check fails a DVSS tap
       outside the marker, an AVSS tap in it, and AVSS joined to DVSS.
     - tests/checks/test_layout_cases.py::test_case (cases dvss_* and avss_* of
       tests/cases/layout/cases.toml), `make checks`. The island itself comes with the
       integrator's layout.
     - partly
   * - R3
     - xschem 3.4.7 with the kit's xschemrc writes a cell's .subckt commented out
       (``**.subckt``) under plain ``-n``, so LVS finds no cell and layout.py finds no ports.
     - high
     - Cells are netlisted as cells, benches with plain ``-n``. The netlist reader and the
       netlist step both fail on a file without ``.subckt CELL``.
     - tests/unit/test_netlist.py::test_commented_subckt_fails,
       tests/unit/test_ota_schematic.py::test_plain_netlist_has_no_cell, `make netlists`
     - answered
   * - R4
     - ``signoff sim`` empties its --out folder first. A schematic run or mc300 after
       ``signoff run`` into build/signoff/integrator would leave a datasheet reading schematic
       figures as extracted ones.
     - high
     - Every sim gets its own --out folder (B-schematic/BENCH, B-mc300). The datasheet reads
       extracted figures only from the run's folder and fails on a row that lacks a column.
     - `make schematic` runs the loop, settle and residue benches into their own folders
       (build/signoff/integrator-schematic/BENCH), and `make mc300` runs each of its benches into
       build/signoff/integrator-mc300/BENCH (tests/unit/test_mc_report.py reads those folders).
       The datasheet is not built yet.
     - partly
   * - R5
     - Only the two-capacitor DAC had mismatch, so the reset DAC was compared with itself. At
       OSR 8 the folded noise lies 0.09 dB under the shaped noise, so any model passes a 2 dB
       bound (+7.6 dB at OSR 32).
     - high
     - Every DAC kind gets the same seeded 0.5% Cs_a/Cs_b mismatch, OSR runs from 8 to 128,
       folding is compared at OSR 32 and above, and a reset DAC that alternates must fail.
     - tests/unit/test_modulator.py::test_alternating_reset_dac_fails_the_1db_bound,
       tests/unit/test_modulator.py::test_every_kind_has_the_same_cs_pair_half_a_percent_apart,
       tests/unit/test_modulator.py::test_two_cap_noise_is_the_k_model_folded_power_plus_the_shaped_noise
       (the 2-level quantizer as its fitted gain K, bound 1 dB), and
       tests/unit/test_modulator.py::test_two_cap_noise_is_the_folded_power_plus_the_shaped_noise
       (gain 1; 2-level at OSR 64 and 128 are listed misses in docs/misses.md, since a 1-bit
       loop is not expected to meet a gain-1 model)
     - answered
   * - R6
     - "VREF within 1% of its final value" holds for a core that stays in its zero-current
       state, flat and fast, and every other bandgap row is a stretch row, so a dead bandgap
       signs off.
     - high
     - ``started`` compares the ramp's final VREF with the on-state operating point found with
       a .nodeset, and a fault that cuts the start-up branch must fail ``starts``.
     - The bandgap's startup bench and the fault bandgap_startup_cut, not built yet.
     - open
   * - R7
     - With ``integrator:spec`` on the pending list, a change that breaks a met row still gives
       SIGNOFF OPEN and a green CI.
     - high
     - Pending rows name exact items, a bare ``NAME:*`` covers nothing, and a cell keeps
       layout = "" until its layout lands so that its schematic is held to the rows.
     - tests/unit/test_pending.py::test_no_row_covers_a_whole_check_of_a_configuration
     - answered
   * - R8
     - A patch to a schematic size without a build step leaves the copy's GDS as it was, and a
       layout fault that makes the residue bench probe an unlabelled Cdac plate errors in
       ngspice, so the run is void rather than caught.
     - high
     - Every fault has a build step, and every probed internal net is labelled on metal in the
       top cell and listed in the intent file.
     - The primitives' five faults (tests/faults/dummy_left_out.patch and the others) with
       build = "make layouts", caught in `make signoff`; the integrator's schematic faults
       (tests/faults/ota_tail_half.patch, tests/faults/reset_switch_quarter.patch) with their
       build steps, caught in `make signoff`. Every probed net is a labelled net of the
       integrator's top cell (tests/unit/test_integrator_schematic.py); the layout's labels come
       with it.
     - partly
   * - R9
     - At 50 s a simulated microsecond, the tone, cmfb, residue and settle rows with 30 samples
       came to about 200 us of simulation: 60 min on 8 cores and 3 h on 2, before schematic
       runs and faults.
     - low
     - The tone runs one period after 0.5 us, cmfb is judged from 0.4 us, noise runs at most
       2 us, schematic runs use --samples 0 at tt alone beside the sign-off, mc300 runs before a
       release only, and each clocked bench runs with reltol=1e-3 and the longest step its
       figures allow (settle 0.2 ns, residue 0.03 ns, cmfb 0.5 ns, tone and noise 0.2 ns),
       chosen against tighter settings within a tenth of each figure's margin. The extracted
       integrator is held to 25 s of ngspice a simulated microsecond on the settle bench.
     - The README's cost line, measured on a clean clone. docs/integrator.md, section
       Simulation cost: settle, residue, cmfb and noise at 0.33, 0.53, 0.35 and 0.77 of their
       earlier CPU at three corners, and
       tests/unit/test_integrator_benches.py::test_solver_settings_are_no_looser_than_the_cost_study.
       The schematic's settle run reads 25 to 29 s of CPU a simulated microsecond
       (tests/crosscheck/test_integrator_schematic_runs.py::test_simulation_speed_of_the_settle_run_at_tt
       prints it); the extracted integrator and its budget of 25 s come with the layout.
     - partly
   * - R10
     - nfet_01v8 at L = 1 um and ss 125 C has gm/gds 185 at VDS 0.9 V but 49 at 0.3 V. Tables
       taken at 0.9 V predict 60 dB for an OTA that lands at 46 to 54 dB.
     - medium
     - The tables sweep VDS from 0.1 to 0.9 V and VSB, each device is looked up at its own VDS,
       and the sized OTA is compared with ngspice at tt and ss 125 C within 2 dB.
     - tests/sim/test_ota_ngspice.py::test_dc_gain_within_2_db,
       tests/unit/test_gmid.py::test_gain_falls_at_low_vds_as_design_review_r10_says
     - answered
   * - R11
     - At ss 125 C with beta = 0.465 and CL,eff = 1.92 pF, the largest step starts 0.59 V a side
       after Cf's feed-through, and slewing (5.8 ns) plus linear settling (15.3 ns) take
       21.1 ns against 20 ns.
     - medium
     - The sizing budgets slewing, linear settling from that starting error and 1.5 ns of
       buffer delay and switch RC within 20 ns at ss 125 C with cap high (17.7 ns, 0.86 mA).
     - tests/unit/test_ota.py::test_settling_is_met_at_every_corner_and_the_ota_is_near_0p8_ma;
       the settle bench in `make signoff` holds settling_error on the schematic (0.0693% at ss_hot);
       tests/crosscheck/test_integrator_schematic_runs.py::test_settling_error_lies_between_the_hand_estimates
     - answered
   * - R12
     - An NMOS reset switch of about 45 um (200 ohm at ss 125 C) puts about 25 fC on each plate.
       With plate parasitics of 60 and 75 fF it leaves about 3 mV, 0.37% of FS, against the
       0.1% of reset_residue.
     - medium
     - Transmission-gate reset switches driven by RST and its complement from matched buffers,
       and the two plates' extracted parasitics equal within 3%.
     - The residue bench in `make signoff` holds reset_residue on the schematic (under
       0.0001% at the three corners, 0.0135% worst of 30 samples), and the fault
       tests/faults/reset_switch_quarter.patch fails reset_residue_temp at -40 C (not
       reset_residue, a listed miss);
       tests/crosscheck/test_integrator_schematic_runs.py::test_reset_time_constant_against_the_switches.
       The plates' extracted parasitics within 3% come with the layout.
     - partly
   * - R13
     - Phase 1 delayed falls at 21.3 ns and RST rose at 21.5 ns, a guard of 0.2 ns. With
       0.2 ns edges and a heavier RST chain one corner overlaps them and shorts VREF to VCM.
     - high
     - RST at 21.6 to 24.6 ns (and 46.6 to 49.6 ns), the RST chain matched in stages and load
       to the delayed chains, and guard_ns printed by the settle bench at every corner.
     - The clock generator's matched chains in blocks/integrator/draw.py; the settle bench's
       guard_ns in `make signoff` (clock_guard on the schematic, 0.384 ns at ff_cold);
       tests/crosscheck/test_integrator_schematic_runs.py::test_guard_at_one_gate_from_the_pins_and_the_gate_delays
     - answered
   * - R14
     - With ``set lvs_netlist 1`` xschem writes the kit symbols' lvs_format without ad, as, pd
       and ps, and signoff simulates that netlist as the schematic. Every schematic figure then
       lacks junction capacitance, at the OTA's folding nodes and at the switches on the
       virtual grounds.
     - high
     - Cells are netlisted with ``set top_is_subckt 1``, which keeps the normal device format
       and its junction areas. LVS with those properties passes on a one-device test layout
       whose schematic is drawn in xschem.
     - tests/unit/test_xschem_cell.py::test_the_drawing_keeps_junction_areas,
       tests/unit/test_netlist.py::test_quoted_junction_expressions_stay_one_parameter,
       tests/unit/test_netlist.py::test_commented_subckt_fails, LVS of guard_ring_p_8x6 in
       `make signoff`; the OTA's loop figures before and after are in docs/ota.md
     - answered
   * - R15
     - The sized OTA in one integrating phase at ss 125 C reaches 0.1% at 13.6 ns with ideal
       200 ohm switches, but with 500 ohm switches and 200 fF at each virtual ground it reads
       0.107% at 20 ns and misses settling_error.
     - medium
     - Switches in the integrating path stay at or below about 300 ohm at ss 125 C, and the
       clock buffers' delay is budgeted inside the 20 ns.
     - The integrating switches read 270 ohm at VCM at ss 125 C (docs/integrator.md, `make
       switch-ron`); the settle bench in `make signoff` meets settling_error at 20 ns after the
       pin edge with the clock's delay inside it.
     - answered
   * - R16
     - The loop bench's tanh B-source CMFB (gain 1000, no bandwidth limit), reused in a
       transient bench, rings at about 20 GHz with VCMFB swinging rail to rail.
     - high
     - Transient benches use the cell's own switched-capacitor CMFB. The ideal source stays in
       the ac loop bench only.
     - Every transient bench (settle, residue, cmfb, tone, noise) uses the cell's own SC CMFB
       (tests/unit/test_integrator_schematic.py::test_no_ideal_element_in_any_cell); the ideal
       source stays in the ac loop bench and the noise bench's frozen copy of phase 1. The cmfb
       bench holds cm_error in `make signoff` (8.18 mV at ff_cold, 14.69 mV worst of 30 samples).
     - answered
   * - R17
     - A cut through every layer of the outermost tap ring of pnp_array_1to8_dummies passes the
       layout check, because each kit PNP unit has its own closed collector ring and the guard
       ring item took any closed ring on the net.
     - high
     - The guard ring item finds the ring that the intent names and checks that it encloses the
       whole group with its dummies. A centroid fault moves a unit without merging it with a
       neighbour, so that the centroid item itself fails.
     - tests/checks/test_layout_cases.py::test_case (cases pnp_dummies_ring_cut_left, _top,
       _corner, pnp_ring_cut_left, pnp_e8_outer_moved_out_14nm and mim_cb_outer_moved_out_12nm
       of tests/cases/layout/cases.toml), `make checks`; the fault
       tests/faults/pnp_centroid_moved.patch, caught in `make signoff`
     - answered
   * - R18
     - Early phases falling 0.3 ns before the delayed ones, with RST rising 0.6 ns after the
       pin edge, leave a guard of exactly 0.3 ns. Two matched four-stage chains with 400 fF
       each read 0.298, 0.316 and 0.282 ns at tt, ss 125 C and ff -40 C, so clock_guard fails
       at two corners.
     - high
     - Early phases fall 0.2 ns before the delayed ones. With RST at 21.6 to 24.6 ns both
       guards sit near 0.4 ns.
     - blocks/integrator/draw.py (early phases 0.15 to 0.21 ns ahead); clock_guard on the
       schematic in `make signoff` (0.396, 0.426, 0.384 ns at tt, ss_hot, ff_cold)
     - answered
   * - R19
     - The plate that held VREFP enters the reset at 1.3 V, where an nfet has about 0.5 V of
       drive. A 42 um nfet with half-size dummies leaves 0.215% of FS at ss 125 C, and a 42/42
       CMOS pair ends both plates at 0.76 V, because the pfet's threshold at VCM is 0.83 to
       1.02 V.
     - medium
     - The reset is sized where its drive is least, at ss and -40 C (row R28), and from a 1.3 V
       plate every reset switch conducts well. The residue is read after the switches open and
       before the next phase.
     - The plate-to-plate reset with switches to VCM, all tgate_mid (8.6 time constants in 3 ns
       at ss and -40 C, docs/integrator.md); the residue bench in `make signoff`, read 0.2 ns
       after RS falls and failing when the next phase has begun
       (tests/unit/test_measure_residue.py); the quarter-width fault is caught at -40 C
       (5.14%).
     - answered
   * - R20
     - Printing the lesser of an AVDD and a DVDD tone as tone.rejection_db changes the locked
       row's definition (AVDD only) and doubles CI's largest item, about 200 us of extracted
       simulation for 33 samples.
     - high
     - The locked rows keep the AVDD tone, and a project row holds the DVDD tone at the three
       corners without Monte Carlo.
     - The bench tone_dvdd (tone.sch with tone_on_dvdd=1, its deck written by `make netlists`)
       and the row supply_rejection_dvdd in signoff/integrator.toml, run by `make signoff`;
       tests/unit/test_measure_tone.py::test_the_dvdd_tone_prints_its_own_figure,
       tests/unit/test_integrator_benches.py::test_the_tone_sits_on_avdd_or_on_dvdd_by_one_switch
     - answered
   * - R21
     - On a 0 to 1.8 V ramp in 1 us, displacement currents through the core's capacitances can
       pull it into the on-state with no start-up branch, so the fault that cuts the branch
       passes ``starts``. This case is reasoned, not simulated.
     - high
     - The startup bench also starts with the supply at 1.8 V and every core node at 0 V
       (uic), and a project row holds that at every corner.
     - The bandgap's startup bench and the fault bandgap_startup_cut, not built yet.
     - open
   * - R22
     - The stretch row inband_noise describes trnoise sources. ngspice draws trnoise values
       anew in every run, even under a fixed seed: a plain deck with .option seed=1 (in two of
       the runs also set rndseed=1) read 0.0228, 0.0247, 0.0253 and 0.0236 V^2 across an RC in
       four runs, and the noise bench read 108 and 67.7 uV at tt in two runs of one deck
       (commits e470954 and eb7a655, equal in the bench, its cells and its measure). A figure that moves by 40%
       between equal runs cannot gate or be compared.
     - low
     - The noise bench draws its sources with trrandom (gaussian values held for 100 ps), which
       repeats under the run's seed. Its density is the same 2 nt V^2/Hz at low frequency, with
       a sinc^2 shape that the bench's sizing weighs in place of trnoise's sinc^4.
     - tests/sim/test_noise_source_density.py::test_the_same_seed_draws_the_same_values_and_another_seed_others,
       tests/sim/test_noise_source_density.py::test_unit_source_is_2_nt_volts_squared_a_hertz,
       tests/unit/test_integrator_benches.py::test_noise_deck_keeps_its_run_and_its_clocks_off_the_sources_grid
     - answered
   * - R23
     - The capacitor array with its top-plate straps shielded (caparray) gives each top plate
       257 to 282 fF to other nets, 195 to 225 fF of it to the shield, against 179 to 222 fF on
       each bottom plate; unshielded, the top plate is the smaller (76 to 104 fF against 96 to
       136 fF in mim_array_integrator_side). The schematic faces the top plates to the virtual
       grounds, so with the shields it faces them with the larger parasitic.
     - medium
     - Open until the top is assembled: either the bottom plates face the virtual grounds
       (the node order in blocks/integrator/draw.py, then the benches again), or the top plates'
       metal 4 tabs are drawn to cross no shield strap. The tabs are the likely cause, not a
       shown one: a trial build with 0.9 um in place of 0.3 um between strap and shield, not
       kept, still left 184 to 212 fF from each top plate to ground.
     - blocks/integrator/plates.py on `signoff extract` of caparray and of
       mim_array_integrator_side (docs/integrator_layout.md, section Capacitor array).
     - open
   * - R24
     - With the OTA and the switch cells laid out, ``signoff run`` wrote two .subckt definitions
       of ota and of tgate into the noise bench's cells.spice: the extracted cells that the deck's
       separate .noise network instantiated, and the schematic copies inside the integrator's
       netlist. ngspice stopped on the second tgate, or kept the first ota, so that the clocked
       integrator ran on the extracted OTA while every other bench ran the schematic; a side run
       with ``--schematic`` then doubled the bench, and a clean-clone run at ca6c55e passed 40
       minutes against CI's 30.
     - medium
     - The deck names no cell but the integrator. Its .noise runs on the integrator itself with
       the clock pins held at DC: the pulses' values at time 0 hold phase 1, and two 0 V sources
       in series with the P1 and RST pulses move the DC state to the reset between the phases.
       1 G across each Cf and a 1 G path from the CMFB's gate line to an ideal servo give the DC
       operating point (poles near 100 Hz, below the sweeps' 1 MHz); the control block raises
       them to 1e15 ohm before the transient. tgate is a cell again, the side run is gone, and
       the crosscheck test reads the sign-off's own runs.
     - tests/crosscheck/test_noise_runs.py::test_every_corner_prints_inband_noise,
       tests/crosscheck/test_noise_runs.py::test_tt_rms_over_the_nyquist_band_against_the_noise_figures
     - answered
   * - R25
     - The noise bench's 2 us leave 67 steps, so the in-band figure rests on four periodogram
       bins. Ten tt draws of the sources (seeds 1 to 6 of the present deck, 1 to 4 of the earlier
       one) read 31 to 108 uV, against a hand estimate of 102 uV from the same .noise figures.
       One seed reads low or high at every corner alike, since the corners share the draw.
     - medium
     - Not fixed. A longer run breaks the 2 us that row R9 allows. A steadier figure from the same
       run would fit the two known shapes (the inputs' white noise and the OTA's ``|2 - exp(-jw)|^2``)
       to all 33 bins from 0 to 20 MHz and integrate the fit over the band; it is not built. The
       row is a stretch row, so it gates nothing, and docs/integrator.md gives the spread.
     - The seed study in docs/integrator.md (section Noise, Figures): ngspice on the tt deck of
       commit 997ac09 (100 ps sources) with seeds 2 to 6.
     - open
   * - R26
     - The schematic settles to 0.062% at ss 125 C, a margin of 1.6 against 0.1%. 150 fF more on
       each output takes it to 0.098%, 300 fF to 0.149%; 450 fF more on each virtual ground
       alone takes it to 0.105%. The top's first draft carried about 550 fF of wiring on each
       virtual ground and read 0.808% at tt after extraction.
     - high
     - Open. The layout budget is about 150 fF a side on the outputs and 400 fF on the virtual
       grounds (less when both carry wiring); a compact top is being drawn against it. If it
       cannot keep under it, the OTA gets more settling margin (the sizing's parasitic
       allowances, now 100 fF at the virtual ground and 30 fF of output wiring, raised to the
       extracted figures, and the OTA redrawn from the sizing). 20% more bias current reads
       0.042% at ss 125 C with 300 fF more on each output, for 1.33 mA of supply current.
     - The study in docs/integrator.md (section Layout parasitic budget):
       `signoff sim signoff/integrator.toml settle --corner ss_hot --schematic --samples 0 --at
       cload=0.5p,0.65p,0.8p,1.1p`.
     - open
   * - R27
     - supply_rejection_mc's worst sample of the 300 (sample 73) reads 50.50 dB, 149 uV of
       differential amplitude against the 158 uV that 50 dB allows. The tone deck's own
       numerical scatter at the settings that save time is about 10 uV, so the deck cannot settle
       that sample's verdict, and a sample of the 30 in sign-off could land either side.
     - medium
     - Not fixed. The tone deck keeps reltol=1e-3 and a 0.2 ns longest step (no cheaper setting
       kept its figures). A tighter deck for the Monte Carlo row alone would double its cost. The
       30 samples of sign-off read 59.4 dB or more on the schematic.
     - docs/integrator_mc.md (sample 73) and docs/integrator.md, section Simulation cost (the
       tone candidates' scatter)
     - open
   * - R28
     - At ss and -40 C the reset switches at VCM lack gate drive and leave 14% of FS on Cdac,
       so each DAC step depends on the code before it.
     - high
     - A switch from plate to plate clears Cdac, and the switches near VCM are tgate_mid, with
       their n-well on VCM. The residue is met there. The DAC's memory still misses at ss and
       -40 C (0.242% against 0.2%), because the integrating phase settles slowly there.
     - Rows reset_residue_temp (met) and dac_memory (missed), `make signoff`
     - partly
   * - R29
     - With the extracted ota, tgate, tgate_mid, cmfb and clkgen under the schematic top,
       settling_error, cm_error, cm_error_mc and clock_guard fail.
     - high
     - Not fixed. Causes: the slow clock generator, the CMFB's wiring, tgate_mid's wiring
       across Cdac.
     - None yet.
     - open
   * - S1
     - A .nodeset is released, so the .op can land in the zero-current state and the ramp agrees
       with it. A dead core, or a wrong resistor ratio, then gives started = 1.
     - high
     - ``started`` is 0 unless the .op VREF lies within 10% of the designed value at every
       corner and mismatch sample (pending row bandgap:spec:vref_in_band).
     - The bandgap's startup bench and its measure tests, not built yet.
     - open
   * - S2
     - With RST matched to the delayed phases, an early phase that rises 0.3 ns before the
       delayed one closes 0.1 ns after RST opens at tt, and below zero at ss 125 C if delays grow
       1.5 times. No row limits guard_ns.
     - high
     - Early phases fall early and rise together with the delayed ones, and a project row holds
       guard_ns, the least over all switch gates and both edges, at 0.3 ns or more (pending row
       integrator:spec:clock_guard).
     - blocks/integrator/draw.py; the row clock_guard in signoff/integrator.toml, met on the
       schematic in `make signoff`; tests/unit/test_measure_settle.py holds guard_ns to the least
       over every gate pair and both edges.
     - answered
