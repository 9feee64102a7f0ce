# Test cases

## 1. char_nfet_01v8_tt_27.npz

A small characterisation table of nfet_01v8 at tt and 27 C, for unit tests
of the lookup that must run without the full table set. It has the layout of
a full table (the plan, section 6.2, and namsa/char/grid.py) on coarser axes,
and its header records those axes. It was made from the repository root with
the command below, which needs PDK_ROOT and ngspice.

    python3 -m namsa.char.build fixture tests/cases/char_nfet_01v8_tt_27.npz

The table below gives its axes next to those of a full table.

| axis | fixture | full table |
|------|---------|------------|
| L    | 0.5 and 1 um | the flavour's minimum to 8 um, 7 lengths |
| VGS  | 0 to 1.8 V in 50 mV, 37 points | 0 to 0.3 V in 5 mV, then to 1.8 V in 20 mV, 136 points |
| VDS  | 0 to 0.3 V in 100 mV, then to 1.8 V in 150 mV, 14 points | 0 to 0.3 V in 10 mV, then to 1.8 V in 60 mV, 56 points |
| VBS  | 0, -0.3 and -0.6 V | 0, -0.3 and -0.6 V |

Each of the fifteen quantities is an array of shape (2, 3, 14, 37), and the
file is about 263 kB. The header holds the model hash of the kit it was built
from. A test that must still pass after a kit update loads it with
`load_table(path, check_hash=False)`, and the command above renews it.

## 2. ldo_hand/design.yaml and ldo_hand/ldo.spice

The hand-sized LDO of plan step 1 (LDO hand design, section 2), as
designs/ldo/design.yaml held it before `namsa size` replaced it. The issue of
plan step 3 holds the predictors to ngspice on this design, so
tests/test_dcop.py, tests/test_lti.py, tests/test_probe.py and
tests/test_mismatch.py read it from here. design.yaml is hand-written, and
ldo.spice was written from it by

    python3 -m namsa.netlist tests/cases/ldo_hand/design.yaml tests/cases/ldo_hand/ldo.spice

## 3. ldo_mismatch_tt.csv

A 40-sample Monte Carlo run of ldo_hand/ldo.spice at tt_mm 27 C, 1.35 V,
1 mA with fb joined to vout, seeds 1 to 40. Its header names the command
that made it, the cell and the cell's sha256. The rows are those of the
first run of the same netlist under cells/ldo.spice, since the draws depend
on the netlist's devices and the seed only.

## 4. ldo_relaxed.yaml

A hand-written LDO specification with looser error, load regulation, phase
margin and unity-gain frequency rows and one length per device, so that some
candidates of the design loop meet every row. tests/test_size.py uses it for
the brute-force check of least current on a small grid; no candidate meets
every row of specs/ldo.yaml.

## 5. study/*.mismatch.csv

Committed 40-sample Monte Carlo runs of the prediction study, one for each
specification in study/*.yaml and one for specs/ldo.yaml. The study compares
each run with the offset sigma that namsa/mismatch.py predicts at tt. A run
is made at its specification's own condition, tt_mm at 27 C with vdd at the
middle of the spec's vdd pair, the largest iload as the load, vout as vref,
iref as ibias and fb joined to vout, over seeds 1 to 40. The table below
gives the condition that each run's header records.

| run | spec | cell | vdd | load | vref | ibias |
|-----|------|------|-----|------|------|-------|
| heavy_load.mismatch.csv | study/heavy_load.yaml | build/study/heavy_load/ldo.spice | 1.35 V | 2 mA | 1.0 V | 1 uA |
| iref_2u.mismatch.csv | study/iref_2u.yaml | build/study/iref_2u/ldo.spice | 1.35 V | 1 mA | 1.0 V | 2 uA |
| iref_half.mismatch.csv | study/iref_half.yaml | build/study/iref_half/ldo.spice | 1.35 V | 1 mA | 1.0 V | 0.5 uA |
| light_load.mismatch.csv | study/light_load.yaml | build/study/light_load/ldo.spice | 1.35 V | 0.5 mA | 1.0 V | 1 uA |
| long_pass.mismatch.csv | study/long_pass.yaml | build/study/long_pass/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| mid_pass.mismatch.csv | study/mid_pass.yaml | build/study/mid_pass/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| mim_3p.mismatch.csv | study/mim_3p.yaml | build/study/mim_3p/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| pm_60.mismatch.csv | study/pm_60.yaml | build/study/pm_60/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| short_pass.mismatch.csv | study/short_pass.yaml | build/study/short_pass/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| four_corner.mismatch.csv | study/four_corner.yaml | build/study/four_corner/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| four_corner_heavy.mismatch.csv | study/four_corner_heavy.yaml | build/study/four_corner_heavy/ldo.spice | 1.35 V | 1.5 mA | 1.0 V | 1 uA |
| four_corner_long.mismatch.csv | study/four_corner_long.yaml | build/study/four_corner_long/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| cload_100p.mismatch.csv | study/cload_100p.yaml | build/study/cload_100p/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |
| ldo.mismatch.csv | specs/ldo.yaml | cells/ldo.spice | 1.35 V | 1 mA | 1.0 V | 1 uA |

The run of a study case CASE was made from the repository root, with the
netlist that `namsa size` wrote for the case, by

    python3 -m namsa.mismatch run --samples 40 --seed 1 --spec tests/cases/study/CASE.yaml --cell build/study/CASE/ldo.spice --out tests/cases/study/CASE.mismatch.csv --jobs 2 --build build/mismatch/CASE

and the run of specs/ldo.yaml, with the committed cell, by

    python3 -m namsa.mismatch run --samples 40 --seed 1 --spec specs/ldo.yaml --cell cells/ldo.spice --out tests/cases/study/ldo.mismatch.csv --jobs 2 --build build/mismatch/ldo

The command in each header leaves out --jobs and --build, since neither
changes a result. Each header also records the cell's sha256. The netlists
under build/study are build products and are not committed, so a run whose
netlist no longer has the recorded sha256 is refused rather than compared,
and the command above renews it.

Divided by its device's threshold sigma, each threshold shift of a seed is
the same in all fourteen files, since the draws depend on the seed and the
netlist's devices only and every cell holds the same devices in the same
order. The fourteen comparisons therefore rest on one set of 40 draws.

## 6. bench/*.spice

The hand cells of tests/test_benches.py, each an `ldo` subcircuit (ports
`vdd vss vref ibias fb vout`) of ideal sources, resistors and capacitors,
whose figures follow in closed form. I is the load current. A cell whose
vout is driven by an E source holds `Rhold vout vss 1e12`, because the
benches' .nodeset needs a matrix entry at vout under KLU. The table below
lists the cells that give a bench its figure or its refusal far past the
limit.

| cell | benches | circuit |
|------|---------|---------|
| regulator.spice | dc, dropout, settle | smooth lesser of vref - 3 mV - 2 ohm I and vdd - 150 ohm I, supply current 5 uA + 1.02 I |
| supply_return.spice | dc, dropout | vref behind 2 ohm, supply current I - 5 uA, a vout that never falls |
| loop_two_pole.spice | loop | gain 1000, poles at 1 kHz and at 200 kHz + 800 kHz per mA |
| loop_positive.spice | loop | gain -1000, poles at 1 kHz and 1 MHz |
| loop_no_crossing.spice | loop | gain 1000, one pole at 100 MHz |
| loop_low_gain.spice | loop | gain 0.5, one pole at 1 kHz |
| psrr_highpass.spice | psrr | vref plus the supply through a 1 kHz high pass times 0.01 + 10 per A |
| step_dip.spice | step | vref - 2 ohm I - 20 ohm of I less its 1 us low pass |
| step_thevenin.spice | step | vref behind 10 ohm with 20 nF |
| startup_rc.spice | startup | lesser of vdd and vref through a 5 us low pass |
| startup_bump.spice | startup | lesser of vdd and vref plus the supply through a 10 us high pass times 0.05 + 50 per A |
| slow_output.spice | dc, step, settle, startup | lesser of vdd and vref behind 10 ohm with 10 uF |
| area_netlist.spice | area | netlist of 94.3 um2 of gate area |

The cells below each hold a `.param` default inside the subcircuit, and a
test writes a copy of the cell with another value to put the case on
either side of a bench's refusal limit. The table below lists them with
their defaults.

| cell | bench | circuit | parameter |
|------|-------|---------|-----------|
| settle_tail.spice | settle | vref - 2 ohm I - depth of I less its 20 us low pass | depth, 9 ohm |
| startup_tail.spice | startup | (1 - share) m + share lp, m the lesser of vdd and vref, lp m through a 40 us low pass | share, 0.4 |
| step_sag.spice | step | vref - 10 ohm I - sag of I through a 2 us low pass | sag, 5 ohm |
| loop_edge.spice | loop | gain / (1 + s/p1) / (1 + s/p2) | gain 1000, pole1 0.19 Hz, pole2 10 Hz |
| dropout_edge.spice | dropout | smooth lesser of vref - 200 mV and vdd - headroom | headroom, 0.115 V |

The table below gives the two values of each case and the quantity that
the bench compares with its limit, as the tests compute it in closed form.
area_netlist.spice serves the area case, with the W or the L of XMser
(8 um by 1.5 um) changed.

| bench | limit | parameter | inside | past the limit |
|-------|-------|-----------|--------|----------------|
| settle | 50 uV over the last 10 us of a level | depth | 9 ohm, 39.9 uV | 13.5 ohm, 59.9 uV |
| startup | 1 mV over the last 10 us of the run | share | 0.4, 0.841 mV | 0.6, 1.261 mV |
| step | least vout in the last 10 % with a tail of 1 % of the undershoot | sag | 5 ohm, 0.80 % of 13.13 mV | 9.7 ohm, 1.20 % of 17.01 mV |
| loop | loop phase of 90 deg at 1 Hz | pole1 | 0.19 Hz, -84.95 deg | 0.0125 Hz, -94.99 deg |
| loop | loop gain of 1 at 1 Hz, poles at 1 kHz and 1 MHz | gain | 1.06, 0.51 dB | 0.94, -0.54 dB |
| dropout | a 10 mV fall above vin = vref - 0.1 V | headroom | 0.115 V, fall at 0.905 V | 0.105 V, fall at 0.895 V |
| area | W or L of 0.01 um | W or L of XMser | 0.011 um | 0.009 um |

ngspice's meas reads a window from its first time point inside it, so in
the runs of `python3 -m pytest -q tests/test_benches.py` the transient
benches measured swings up to 1.3 % below the closed form, 39.4 and
59.1 uV for settle and 0.831 and 1.247 mV for startup. Each case stays on
its side of the limit.

The dropout sweep cuts its last step at vref - 0.1 V. A first form of the
bench stepped on while its last step was above that, so that its last step
was 0.89 V and it measured the case past the limit (dropout_mv = 105.025)
where it had to refuse it. A third headroom, 0.095 V, puts the fall at
0.885 V, and that case is refused too.

## 7. study/*.yaml

The regulator specifications of the prediction study (the plan, section
6.11), each written here with its reason on its first line, which the
study's report quotes. `namsa study` sizes each one again into build/study
and simulates its netlist at tt 27 C, ss and sf -40 C and ff 125 C. All
take the relaxed rows of ldo_relaxed.yaml and change one key or the
lengths, as the table below lists.

| case | change | sizing corners |
|------|--------|----------------|
| light_load | iload 5 uA to 0.5 mA | tt, ss, ff |
| heavy_load | iload 20 uA to 2 mA | tt, ss, ff |
| iref_2u | iref 2 uA | tt, ss, ff |
| iref_half | iref 0.5 uA | tt, ss, ff |
| pm_60 | pm 60 deg | tt, ss, ff |
| mim_3p | cdecap 3 pF, pm 55 deg | tt, ss, ff |
| short_pass | pass 0.5 um, amplifier 1 um | tt, ss, ff |
| long_pass | pass 2 um, inputs 4 um, the rest 2 um | tt, ss, ff |
| mid_pass | pass 1.5 um, inputs 2 um, the rest 4 um | tt, ss, ff |
| four_corner | as mid_pass | tt, ss, sf, ff |
| four_corner_heavy | as four_corner, iload 15 uA to 1.5 mA | tt, ss, sf, ff |
| four_corner_long | as four_corner, pass 2 um, the rest 4 um | tt, ss, sf, ff |
| cload_100p | as four_corner, cload 100 pF | tt, ss, sf, ff |

The first nine keep the relaxed case's three corners and the last four
add sf. cload_100p is the one case with an external load capacitance. Its
design is sized with the phase margin taken at 0 and at 100 pF on vout,
and the study runs the loop bench alone once more at each corner with
cload_ext at 100 pF, beside the merged run at 0. The study simulates
every case at sf, and the first nine do not regulate there at their
largest load. Those misses stand in signoff/pending and the cases stay.

## 8. window/

The designs and cells of the window step (LDO window, section 3), each
measured by `python3 -m namsa.attempts run`, whose records are in
doc/window.

| file | what it is | made by |
|------|------------|---------|
| base.yaml, base.spice | the kept design of the loop-closure step | copied from designs/ldo/design.yaml of commit ecea468; the netlist by `python3 -m namsa.netlist` |
| gated_bleed.yaml, gated_bleed.spice | first attempt, the whole budget as a gated bleed | tests/cases/window/gated_bleed.py |
| g5_input.spice | second attempt, a thick-oxide input pair | hand-written |
| g5_input.yaml | the second attempt as a design, with one 25 um bank unit where the cell has a 12 um plate | hand-written |
| long_pass.yaml | third attempt's specification, specs/ldo.yaml with a 2 um pass | hand-written |
| long_pass.design.yaml, long_pass.spice | third attempt | `namsa size tests/cases/window/long_pass.yaml --design tests/cases/window/long_pass.design.yaml --cell tests/cases/window/long_pass.spice` |
| output_leg.yaml | fourth attempt, the base with an output leg of 112 fingers | hand-written |
| output_leg.spice | its netlist | `python3 -m namsa.netlist tests/cases/window/output_leg.yaml tests/cases/window/output_leg.spice` |
| thick_pair.yaml | fifth attempt's specification, specs/ldo.yaml with `th_options: {amp_in: [standard, g5v0d10v5]}` | hand-written |
| thick_pair.design.yaml, thick_pair.spice | fifth attempt, second run (the thick pair's 9 deg guard) | `namsa size tests/cases/window/thick_pair.yaml --design tests/cases/window/thick_pair.design.yaml --cell tests/cases/window/thick_pair.spice` |
| g5_guard3.yaml, g5_guard3.spice | fifth attempt, first run (the 3 deg guard) | `namsa size` of specs/ldo.yaml with the same th_options before the thick pair's guard existed, copied from build/; the netlist by `python3 -m namsa.netlist` |

## 9. mc_ff/

Design changes measured against the project's row vout_error_mc_ff, the
Monte Carlo row at ff 125 C, with signoff's own samples of the dc bench on
the schematic and on the RC-extracted cell. The reports of those runs are
in doc/mc_ff, and signoff/pending names them in the row's reason.

| file | what it is | made by |
|------|------------|---------|
| long_loads.yaml | specs/ldo.yaml with the amplifier loads and the tail's group swept to 8 um | hand-written |
| long_loads.design.yaml, long_loads.spice | the design loop's design of that specification, with its centring leg | `namsa size tests/cases/mc_ff/long_loads.yaml --design tests/cases/mc_ff/long_loads.design.yaml --cell tests/cases/mc_ff/long_loads.spice` |
| equal_legs.design.yaml, equal_legs.spice | the design loop's design of long_loads.yaml with amp_in and amp_load swept over 2, 4 and 8 um, before the Monte Carlo row was recorded out of reach and before each candidate took a centring leg; its legs are equal | `namsa size` of that specification at that time, copied from build/; the netlist by `python3 -m namsa.netlist tests/cases/mc_ff/equal_legs.design.yaml tests/cases/mc_ff/equal_legs.spice` |
| long_loads.toml, equal_legs.toml, thick_pair.toml | the cell and the dc bench of signoff/ldo.toml for each change; thick_pair names tests/cases/window/g5_guard3.spice | hand-written |
