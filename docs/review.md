# Daelith: the project's review table

Each finding of the design review of the plan (R1 to R13, R17) and of its second review (S1,
S2), the test or run that answers it, or the step that will, and its state. States: **answered**
(the test or run named shows it), **partly** (what is built answers part; the rest is named),
**open** (the part is not built yet; the step that will answer it is named).

| id | finding | answered by | state |
|---|---|---|---|
| R1 | supply-tone fit reads 32.8 dB on an ideal block | step 4: the tone bench's fit, with the tests the plan names (0.2 V (-1)^n plus a 158 uV tone reads 50.0 dB; 2 dB more fails) | open |
| R2 | AVSS and DVSS short through the substrate | the check's half: daelith/check/layout.py fails a DVSS tap outside the substrate marker (81/53) and an AVSS tap in it, and AVSS joined to DVSS; cases in tests/cases/layout (a tap on the marker's edge and 5 nm past it, first and last tap in both orders, supplies joined by a metal 1 box), run by `make checks`. The layout's half waits for step 5 (the clock-buffer island under 81/53, parasitics "c") | partly |
| R3 | `xschem -n` comments out the cell's .subckt | cells are netlisted with lvs_netlist (`make netlists`, daelith/xschem.py), which fails on a netlist without `.subckt CELL` or with a missing symbol; `daelith.netlist.read_subckt` fails on a file without `.subckt CELL` (tests/unit/test_netlist.py, `test_commented_subckt_fails`); a plain `-n` netlist of ota.sch holds no cell (tests/unit/test_ota_schematic.py, `test_plain_netlist_has_no_cell`) | answered |
| R4 | `signoff sim` empties the folder that `signoff run` wrote | the loop bench's schematic run in `make test` has its own folder (build/signoff/integrator-schematic/loop); `make mc300` (step 4) and the datasheet (step 6) are not built | partly |
| R5 | the model's reset-DAC proof cannot fail; OSR 8 hides folding | daelith/model (`make model`, docs/model.md): every DAC kind gets the same seeded 0.5% Cs_a/Cs_b mismatch; OSR 8 to 128; the reset DAC lies within 0.30 dB of the no-mismatch loop at every OSR, and a reset DAC that alternates two mismatched values fails the 1 dB bound at OSR 32 to 128 (tests/unit/test_model_derivations.py); folding compared at OSR >= 32: within 0.1 dB with 9 levels, but 3.15 and 3.44 dB under the hand figure at OSR 64 and 128 with 2 levels (listed misses, docs/misses.md) | partly |
| R6 | a bandgap that never starts passes `starts` | step 6; with S1, `started` also needs VREF in its band | open |
| R7 | a whole-check pending row hides regressions | signoff/pending names exact items; tests/unit/test_pending.py fails on a `NAME:CHECK` row of a configuration that exists, and on a reason under three words; the project's copy dropped `primitives:*`, under which nothing fails | answered |
| R8 | integrator faults miss the layout, or probe unlabelled nets | the primitives' five layout faults each have a build step (`make layouts`), so the copy's GDS follows the patch; all five caught in `signoff run signoff/primitives.toml` of 2026-12-20. The integrator's faults and its labelled probe nets wait for step 5 | partly |
| R9 | CI time: 60 min on 8 cores, 3 h on 2 | measured so far: see the README's Cost line; the budget is judged again when the integrator's benches land | partly |
| R10 | gm/ID tables at VDS = 0.9 V over-predict gain | data/gmid holds tables over VDS 0.1 to 0.9 V (and 1.3 V) and VSB 0 to 0.4 V at the three corners (`make gmid`); daelith.sizing.ota looks each device up at its own VDS at the ends of the swing; the sized OTA against ngspice at tt and ss 125 C (tests/sim/test_ota_ngspice.py, `make sim`): gain 65.19 vs 64.53 and 64.43 vs 63.91 dB (within 2 dB), unity-gain frequency +10% and +5%, current within 1% (within 25%); the loop bench on the schematic: 64.7, 63.8 and 64.2 dB at tt, ss 125 C and ff -40 C | answered |
| R11 | settling budget ignores slewing and Cf feed-through | daelith.sizing.ota budgets Cf's feed-through, slewing at the tail current over CL,eff and linear settling, at ss 125 C with cap high: 6.35 + 9.89 + 1.5 = 17.7 ns against 20 ns, hand-checked in docs/ota_sizing.md; the OTA draws 0.86 mA. The settle bench (step 4) will measure it | partly |
| R12 | reset switch charge injection is 4x the residue budget | step 3 (schematic) and step 5 (layout: plate parasitics within 3%) | open |
| R13 | the reset pulse's guard in the gap is 0.2 ns, not 0.3 | step 3 and the settle bench's guard_ns; with S2, a row holds it | open |
| R17 | a gap cut through every layer of pnp_array_1to8_dummies' outer collector ring passes the layout check, since each unit's own collector ring still closes around it | the guard-ring item asks one closed ring on the named net around the group and its dummies (every other device of its kind that the group's off nets hold off), so the gap fails it on the left side, the top side and a corner of the dummy ring, and in the array without dummies; a gap 5 nm short of the ring's inner edge passes (tests/cases/layout, `make checks`). Fault pnp_centroid_moved places the centre unit 5 nm right and up, touching no neighbour, and is caught in `signoff run signoff/primitives.toml` of 2026-12-20 | answered |
| S1 | the start-up check compares VREF only with itself: a .nodeset is released, so the .op can land in the zero-current state and the ramp agrees with it; a wrong resistor ratio passes too | rule for the startup bench: started = 0 unless the .op VREF lies within 10% of the designed value, at every corner and mismatch sample; pending row `bandgap:spec:vref_in_band` | open (not built) |
| S2 | with RST matched to the delayed phases, the early phase rises 0.3 ns before the delayed one and closes 0.1 ns after RST opens at tt (below zero at ss 125 C if delays grow 1.5 times); no row limits guard_ns | rule for the clock buffers: early phases fall early and rise together with the delayed ones; a project row holds guard_ns, the least over all switch gates and both edges, at 0.3 ns or more; pending row `integrator:spec:clock_guard` | open (not built) |

S1 and S2 came from a second reading of the plan and the specification, with no simulation; both
hold for the plan as written, since neither the startup bench nor the clock buffers are built. The
shortest simulation that shows each needs the part itself (the bandgap core; the clock buffers),
so each waits for its step.
