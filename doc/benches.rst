.. ---------------------------------------------------------------------------
.. benches.rst    the LDO's benches, primitive bench, checks and figures
.. ---------------------------------------------------------------------------

###########
LDO benches
###########

1. Benches
==========

Each row of the LDO specification is measured by a plain ngspice deck in
benches/, which ``signoff run signoff/ldo.toml`` runs on the RC-extracted
cell at every corner and supply of the row. A deck instantiates the cell
``ldo`` once, feeds it from ``{vdd}``, supplies vref and ibias from ideal
sources outside the cell, loops over its loads inside one run and prints
each figure as ``name = number``. fb is joined to vout in every deck but
loop. The table below lists the benches (namsa architecture, section 6.10).

========  ===================================================  ============================  ==================
bench     analysis inside one run                              figures                       rows
========  ===================================================  ============================  ==================
loop      Tian's double-injection probe between fb and vout,   pm_deg at 10 uA, 100 uA and   phase_margin,
          two ac runs a load, 1 Hz to 1 GHz, 10 points a       1 mA, ugf_mhz at 1 mA         loop_ugf
          decade
dc        load at 10, 31.6, 100, 316 and 1000 uA, an           err_mv, loadreg_mv, iq_ua     vout_error,
          operating point each                                                               vout_error_mc,
                                                                                             load_regulation,
                                                                                             amp_current
dropout   vin stepped down from {vdd} in 50 mV, six halvings   dropout_mv                    dropout
          of the step that crosses, 1 mA
psrr      one ac point at psrr_hz (1 kHz) a load               psrr_db at 10 uA and 1 mA     psrr_1k
step      tran, load from 0.1 to 1 mA in 10 ns, 5 us after     undershoot_mv                 undershoot
area      command (benches/area.py) on the extracted netlist   gate_area_um2                 gate_area
========  ===================================================  ============================  ==================

The loop bench holds an external load capacitor from vout to ground,
outside the cell and beside its on-chip bank, of value ``cload_ext``, 0 by
default. ngspice takes a zero capacitor as an open, so with the default
the bench prints what the deck printed before the capacitor was added. On
the schematic cells/ldo.spice of commit 2f513db at tt 27 C, 1.35 V, the
deck with the capacitor and the deck of that commit printed the same log,
with pm_deg of 53.69647, 70.47689 and 76.08415 deg and ugf_mhz of
2.080341, in runs of ``bench.run`` on 2026-12-25 made with the command
below, whose folders were then under a scratch directory in place of
build/loopchk. The prediction study sets ``cload_ext`` to a case's cload and runs
the loop bench alone for it. specs/ldo.yaml sets cload to 0, so signoff
runs the bench at 0. ::

    mkdir -p build/loopchk/cell build/loopchk/old
    git show 2f513db:cells/ldo.spice > build/loopchk/cell/ldo.spice
    git show 2f513db:benches/loop.sp > build/loopchk/old/loop.sp
    taskset -c 7 python3 -c "
    from namsa import bench
    cell = 'build/loopchk/cell/ldo.spice'
    print(bench.run('build/loopchk/run_new', ['loop'], cell, 'tt', 27.0, 1.35))
    print(bench.run('build/loopchk/run_old', ['loop'], cell, 'tt', 27.0, 1.35,
                    bench_folder='build/loopchk/old'))"

Two more benches serve the prediction study (Prediction study, section 1)
and no row. settle steps the load from 10 uA to 1 mA and back and prints
the load regulation of the settled levels (settled_loadreg_mv). startup
ramps vdd from 0 to {vdd} in 10 us with a resistive load of each load end
and prints the overshoot (overshoot_mv) and the time to settle within
10 mV (settle_us), as namsa architecture, section 3.3 asks.

2. Conventions
==============

Each deck's ``.param`` line holds the specification's conditions, vref
1.0 V, ibias 1 uA and the loads of the rows, and the loop bench's
``cload_ext``. The study writes a case's own values there, through
namsa/bench.py, which builds the deck as signoff does (the kit's process
corner with the passive corner that the specification pairs with it,
``.temp``, ``{vdd}`` and the cell in front of it) and runs it with the
kit's ngspice settings (``ngbehavior=hsa``). Characterisation, section 7,
lists the passive corners, and signoff/ldo.limits.toml names the same
ones for each locked corner. Element and
node names carry a suffix per bench, so that the study merges every bench
into one ngspice run per case and corner, and a merge refuses two decks
that share a name.

A bench that cannot measure its figure refuses it. It prints a line
``BENCH: error: REASON`` and ends the run with exit status 1, so that no
figure is printed for it. The refusals are listed below.

========  =========================================================================
bench     refusal
========  =========================================================================
loop      loop gain not above 1 at 1 Hz, loop phase beyond 90 deg there (positive
          feedback), or no fall of the gain through 1 below 1 GHz
dc        a sweep that does not end at the largest load
dropout   vout does not fall 10 mV before vin reaches vref - 0.1 V
step      the least vout lies in the last 10 % of the run while vout still moves
          there by more than 1 % of the undershoot
settle    vout moves by more than 50 uV over the last 10 us of a load level
startup   vout moves by more than 1 mV over the last 10 us, or never leaves
          10 mV of its final value
area      a fet without W or L, a value that is no number, a W or L below
          0.01 um, no transistor, or no netlist
========  =========================================================================

Every operating point starts from a ``.nodeset`` guess, vout at vref, the
amplifier's mirror node x a diode drop (0.35 V) below vdd and its tail
0.7 V below vref, and the pass gate gp 0.45 V below vdd, its value at
tt 27 C near the middle load, so each bench names the cell's inner nets x,
tail and gp. In HSPICE compatibility every point of a dc sweep is a whole
operating point. On the RC-extracted cell one point, at tt 27 C 1.35 V,
100 uA, took gmin stepping of about 6 s with no guess and 0.7 s with the
guess for vout, to the same vout within 11 uV, and one mismatch sample of
the dc bench took 95 s with the guess for vout alone and 15 s with x and
tail guessed too, to the same err_mv within 2 uV. In signoff's first run,
with no guess and a sweep of 20 steps, a dc run took 112 s on average,
four at once.

The guess for gp was measured on two decks of ``signoff run
signoff/ldo.toml`` of 2026-12-25 on the extracted cell of the kept design
(LDO sizing, section 2), each run again by ngspice with
``ngbehavior=hsa`` under ``taskset -c 1`` with and without the guess.
In that sign-off 127 of the 128 dc runs took gmin stepping at one to
four of their five points. The ff deck took it at three points without
the guess and at none with it, and the tt deck at none either way. The
tt sample 3 of the vout_error_mc row took 46.5 s without it and 31.0 s
with it, and the ff 125 C 1.5 V sample 1 of the project's row
vout_error_mc_ff 68.2 s and 27.5 s. The figures moved by at most 10 uV
(err_mv 10.2073 and 10.2025 mV, load regulation 18.473 and 18.463 mV at
ff), inside the solver's tolerance at reltol 1e-4. The loop bench's deck
at tt 27 C, 1.2 V of the same sign-off, run again the same way, took
178.4 s with four points in gmin stepping without the guess and 89.8 s
with none with it, and its phase margin at 10 uA moved from 58.840 to
58.866 deg, the other figures by less than 0.002 deg and 1 Hz.

signoff/ldo.toml sets ``reltol=1e-4``, tenfold tighter than ngspice's
default, and namsa/bench.py does the same. With the default, the dc bench
read 18.72 mV of load regulation at ff 125 C 1.5 V on the extracted cell
where a sweep with other points read 19.10 mV, and with 1e-4 it read
19.11 mV.

3. Checks against hand values
=============================

tests/test_benches.py runs each bench on a small cell of ideal elements in
tests/cases/bench whose figure is known in closed form, and holds the
bench to it tightly enough to catch a factor of 2 or a swapped sense. The
values below are those that ``python3 -m pytest -q -s tests/test_benches.py``
printed on 2026-12-24.

=============================  ==============================================  ==================  ==================
test cell                      hand value                                      hand                bench
=============================  ==============================================  ==================  ==================
loop_two_pole                  two poles of 1 kHz and 0.2 MHz plus 0.8 MHz     25.791, 29.686,     25.900, 29.716,
                               a mA of load, gain 1000: phase margin at        51.900 deg          51.901 deg
                               10 uA, 100 uA and 1 mA
loop_two_pole                  unity-gain frequency at 1 mA                    0.786151 MHz        0.785847 MHz
loop_two_pole, cload_ext       a third pole of 1 MHz, 159.15494 nF on the      4.282, 6.093,       4.329, 6.175,
159.15494 nF                   1 ohm output: phase margin at 10 uA, 100 uA     21.470 deg          21.531 deg
                               and 1 mA
loop_two_pole, cload_ext       unity-gain frequency at 1 mA                    0.682327 MHz        0.680189 MHz
159.15494 nF
regulator                      err, loadreg, iq to 1 mA                        5.00122, 1.98051,   5.00122, 1.98051,
                                                                               25.0                25.0
regulator                      err, loadreg, iq to 2 mA (values of the run)    7.00439, 3.98367,   7.00439, 3.98367,
                                                                               45.0                45.0
regulator                      dropout, 150 ohm at 1 mA and the 1 mV rounding  150.025 mV          150.025 mV
psrr_highpass                  rejection at 1 kHz, 10 uA and 1 mA              42.924, 36.990 dB   42.924, 36.990 dB
psrr_highpass                  rejection at 10 kHz through psrr_hz             39.957, 34.023 dB   39.957, 34.023 dB
step_dip                       undershoot of a known droop and dip             19.7103 mV          19.7094 mV
startup_rc                     settling time of a clamped ramp and a low pass  27.1787 us          27.1784 us
startup_bump                   overshoot at 10 uA and 1 mA                     43.113, 89.140 mV   43.114, 89.141 mV
startup_bump                   settling time at 10 uA and 1 mA                 24.609, 31.490 us   24.609, 31.490 us
=============================  ==============================================  ==================  ==================

The two rows of ``cload_ext`` are from the run ``taskset -c 7 python3 -m
pytest -q -s tests/test_benches.py -k "external or loop_two_pole_margins or
loop_deck_holds"`` on 2026-12-25, which printed the loop_two_pole figures
above unchanged. ``test_loop_external_capacitance_adds_the_output_pole``
holds the margins to 1 deg and the crossing to 3 %, and checks that half
or twice the capacitance, or none, would move every margin by more than
3 deg. ``test_loop_deck_holds_an_external_capacitor_of_zero_by_default``
checks the deck's default.

The same file checks each refusal on a cell made to trigger it (positive
feedback, no crossing, a low loop gain, an output that never falls, an
output still falling at the end of a step or a ramp), the area command on a
hand netlist of 94.3 um2 and on broken ones, the parser on figures printed
too few or too many times, as nan or garbled, and the merge on shared
names. It also runs each row's bench on the schematic cells/ldo.spice at
tt 27 C 1.35 V and counts the values it prints against the conditions that
the row's ``about`` names in the specification.

4. Figures after extraction
===========================

The table below gives each row's worst figure of ``signoff run
signoff/ldo.toml`` on 2026-12-25 for the kept design (LDO sizing,
section 2), on its RC-extracted cell, over the four locked corners and the
row's supplies, with the pass-gate guess of section 2 in every bench. The
run was held to two cores while other runs shared the machine, took
3155 s, and printed SIGNOFF OPEN, with load_regulation and the project's
row vout_error_mc_ff the binding rows failing, both listed out of reach in
signoff/pending. The window step's run of the same design, before the
guess and before vout_error_mc_ff, read the same figures within 0.1 mV
(load regulation 18.07 mV, dropout 199.82 mV), and a run of 2026-12-25
before the guess, held to four cores, read 12.09 mV for vout_error_mc_ff
at the same sample.

=========================  =========  ===========  ===========================  =======================
row                        limit      worst        condition                    verdict
=========================  =========  ===========  ===========================  =======================
phase_margin               55 deg     57.24 deg    tt 27 C 1.5 V                met
loop_ugf                   1 MHz      1.074 MHz    ff 125 C 1.2 V, 1 mA         met
vout_error                 10 mV      9.50 mV      ff 125 C 1.2 V               met
vout_error_mc              10 mV      6.146 mV     tt 27 C 1.35 V, sample 22    met
dropout                    200 mV     199.92 mV    sf -40 C 1.5 V, 1 mA         met
load_regulation            5 mV       18.11 mV     ff 125 C 1.5 V               unmet, pending
amp_current                20 uA      19.06 uA     ff 125 C 1.5 V               met
load_regulation_where_met  5 mV       3.40 mV      ss -40 C 1.2 V               met, the project's own
load_regulation_sf_high    5 mV       2.79 mV      sf -40 C 1.5 V               met, the project's own
vout_error_mc_ff           10 mV      12.07 mV     ff 125 C 1.2 V, sample 10    unmet, pending, the
                                                                                project's own
psrr_1k                    40 dB      12.02 dB     sf -40 C 1.2 V, 1 mA         stretch, unmet, pending
undershoot                 100 mV     1540 mV      ff 125 C 1.5 V               stretch, unmet, pending
gate_area                  756.6 um2  10840 um2    every corner                 stretch, unmet, pending
=========================  =========  ===========  ===========================  =======================

The row vout_error_mc_ff runs the dc bench on the 40 mismatch samples of
the locked vout_error_mc row at ff 125 C, 1.2 and 1.5 V. 32 of its 80
samples lie above 10 mV, 11 at 1.2 V and 21 at 1.5 V. The sigma of the
samples' figure is 1.143 mV at 1.2 V and 0.760 mV at 1.5 V, and the
samples' mean 9.38 and 10.19 mV (Predictors, section 4.3).

The design loop predicted 63.51 deg of phase margin at worst (ff 125 C,
1.5 V, 10 uA), 1.351 MHz of unity-gain frequency at ff 125 C, 1.2 V,
1 mA, 9.56 mV of output error and 18.77 mV of load regulation at
ff 125 C, 193.82 mV of dropout at sf -40 C and 13.68 mV of the Monte Carlo
row at ff 125 C, 1.2 V, 1 mA. Extraction takes the phase
margin 6.3 deg and the unity-gain frequency 21 % below prediction, inside
the search's targets of 61 deg and 1.32 MHz with their layout allowance
(LDO sizing, section 1). The dropout rises 6.1 mV past its prediction and
meets the limit by 0.08 mV, since the search takes dropout with no
allowance for the pass's wiring. The Monte Carlo row reads 6.146 mV at tt
and 12.07 mV at ff 125 C against 13.68 mV predicted. The two rows of the
project's own hold load regulation where the kept design meets it (LDO
window, section 5).

The design that the loop-closure step kept (equal legs, pass 320 fingers,
bleed 144 fingers) gave, in a run of the same command on 2026-12-25,
56.96 deg, 1.104 MHz, 14.12 mV of output error and 202.94 mV of dropout,
both unmet, 6.661 mV for the Monte Carlo row, 18.36 mV of load regulation,
18.64 uA, 12.04 dB, 1539 mV and 11048 um2.

The first design of the loop-closure step (tail 3 uA, bleed 16 uA,
rz 10 kOhm, pass 324 fingers), sized before the layout allowance, gave in
a run of the same command on 2026-12-25, held to four cores, 54.00 deg of
phase margin at tt 27 C 1.5 V and 0.9103 MHz of unity-gain frequency at
ff 125 C 1.2 V, both unmet, 14.40 mV of output error, 16.56 mV of load
regulation, 202.83 mV of dropout, 12.02 dB of PSRR, 1428 mV of
undershoot and 9008 um2 of gate area. The design before rz (LDO sizing,
section 2) gave 51.08 deg and 0.8807 MHz in a run of 2026-12-24. The
loop-closure step's design thus met both loop rows after extraction, for
1.8 mV more load regulation than the first design of that step.

The load step takes vout below ground at ff 125 C, since the 1.27 pF bank
cannot hold 0.9 mA in 10 ns. The gate area is the sum that the area
command reads from the extracted netlist, 2592 um2 of it the pass and
7424 um2 the two amplifier loads. The plan expects the row unmet (namsa
architecture, section 2).

5. Run time
===========

signoff runs each bench once per corner and supply of its rows, 77 runs
for the LDO, and the 40 mismatch samples of vout_error_mc are 40 runs of
the dc bench. The RC-extracted cell of the design kept before the
shortfall ranking held 82,112 resistors, of which 24,541 exceed 1 Mohm,
all but 124 of them on the vdd and vss nets, and ngspice takes about 7 s
to read it. In the clean-clone CI run of that design on the commit "Faster
operating points in the benches", held to two cores, the spec check took
945 s of wall time. The sums of the runs' own times, read from the time
stamps of each run's deck and log in build/signoff/ldo/spec, were 456 s
for 8 loop runs, 666 s for 48 dc runs, 205 s for 4 dropout runs, 100 s for
8 psrr runs and 382 s for 8 step runs. A dc run took 7.7 to 43 s. The run
of section 4, held to four cores, took 941 s for the spec check. CI budget
gives the minutes of every stage.

6. Primitive bench
==================

benches/prim.sp holds each primitive cell of namsa/layout beside the kit
device that its hand-written schematic in cells/prim names, at the same
bias, and prints the ratio of the cell's figure to the kit device's.
``signoff run signoff/primitives.toml`` runs it on the extracted cells at
tt 27 C, at ss -40 C with res and cap high and at ff 125 C with res and
cap low, the passive corners of the LDO specification. The MOS cells are
compared by on current, the MIM unit by capacitance at 1 MHz and the two
poly resistors by resistance, with 0.1 V across each and r1 and the
substrate at ground.

The two resistor cells are listed below. Their lengths are those of the
LDO's rz trials, about 28 kOhm of res_high_po_0p35 and 41 kOhm of
res_xhigh_po_0p35 at tt 27 C. Each holds one ``poly_resistor`` of
namsa/layout/primitives.py with a p-tap below it for the body terminal.

==============  ===================  ===========  ============  ===========
cell            model                W x L um     implant       area um2
==============  ===================  ===========  ============  ===========
prim_res_high   res_high_po_0p35     0.35 x 27    RPM           74.25
prim_res_xhigh  res_xhigh_po_0p35    0.35 x 5.6   URPM          26.1
==============  ===================  ===========  ============  ===========

The primitive draws a 0.35 um poly body with the poly resistor marker over
it, ending at the inner edges of the two contact slots, so that the drawn
length is the model's L. Each head is a 0.19 by 2.0 um contact slot with
local interconnect, mcons and a met1 head over it. P+ implant, NPC and
the model's poly implant, RPM or URPM, cover the whole poly.
``test_poly_resistor_layers_and_size`` in tests/test_layout.py checks the
layers and sizes at 0.5, 5.6 and 27 um of both models, and
``test_bad_poly_resistor_refused`` the refusals.

signoff/primitives.toml holds each resistor ratio within 0.998 to 1.002
(rows res_high_resistance and res_xhigh_resistance) and each cell's
outline area within 10 % over its first measured figure (rows
res_high_area, at most 81.7 um2, and res_xhigh_area, at most 28.7 um2).
The kit model holds the resistance of its heads, which the primitive
draws as the model has them, so the ratio moves only with the length that
Magic extracts and with the wiring past the slots. As the file records,
in runs that were not kept, rc extraction read 31 and 33 ohm of that
wiring for the two cells at tt, 0.08 % and 0.12 %, and a marker drawn
0.08 um into each slot read 1.0057 and 1.0287 and failed both rows.

The table below gives the ratios of ``signoff run signoff/primitives.toml``
on 2026-12-25, held to one core, in a copy of the work tree with the cells
built by ``python3 -m namsa.layout.testcells build/gds``. It ended
SIGNOFF PASS, with drc, lvs and pex passing 7 of 7 cells and the spec
check 15 of 15 items. The area figures of the table above are from the
same run.

=========  ==================  ===================  ==========
corner     res_high_ratio      res_xhigh_ratio      mim_ratio
=========  ==================  ===================  ==========
tt 27 C    1.00000             0.99995              1.0462
ss -40 C   1.00000             0.99995              1.0411
ff 125 C   1.00000             0.99995              1.0523
=========  ==================  ===================  ==========
