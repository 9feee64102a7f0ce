.. ---------------------------------------------------------------------------
.. benches.rst    the LDO's benches, their checks and signed figures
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

Two more benches serve the prediction study (Prediction study, section 1)
and no row. settle steps the load from 10 uA to 1 mA and back and prints
the load regulation of the settled levels (settled_loadreg_mv). startup
ramps vdd from 0 to {vdd} in 10 us with a resistive load of each load end
and prints the overshoot (overshoot_mv) and the time to settle within
10 mV (settle_us), as namsa architecture, section 3.3 asks.

2. Conventions
==============

Each deck's ``.param`` line holds the specification's conditions, vref
1.0 V, ibias 1 uA and the loads of the rows. The study writes a case's own
values there, through namsa/bench.py, which builds the deck as signoff does
(the kit's corner, ``.temp``, ``{vdd}`` and the cell in front of it) and
runs it with the kit's ngspice settings (``ngbehavior=hsa``). Element and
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
0.7 V below vref, so each bench names the cell's inner nets x and tail. In
HSPICE compatibility every point of a dc sweep is a whole operating point.
On the RC-extracted cell one point, at tt 27 C 1.35 V, 100 uA, took gmin
stepping of about 6 s with no guess and 0.7 s with the guess for vout, to
the same vout within 11 uV, and one mismatch sample of the dc bench took
95 s with the guess for vout alone and 15 s with x and tail guessed too, to
the same err_mv within 2 uV. In signoff's first run, with no guess and a
sweep of 20 steps, a dc run took 112 s on average, four at once.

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
                               a mA of load, gain 1000: phase margin at 10 uA, 51.900 deg          51.901 deg
                               100 uA and 1 mA
loop_two_pole                  unity-gain frequency at 1 mA                    0.786151 MHz        0.785847 MHz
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
signoff/ldo.toml`` on 2026-12-24 in the work tree of the design that the
shortfall ranking kept (LDO sizing, section 2), on its RC-extracted cell,
over the four locked corners and the row's supplies. The run was held to
four cores and printed SIGNOFF FAIL, since signoff/pending did not yet list
phase margin and dropout. A second run with both listed, held to six
cores, gave the same figures and SIGNOFF OPEN.

=================  =========  ===========  ===========================  =======================
row                limit      worst        condition                    verdict
=================  =========  ===========  ===========================  =======================
phase_margin       55 deg     51.08 deg    tt 27 C 1.5 V, 10 uA         unmet, pending
loop_ugf           1 MHz      0.8807 MHz   ff 125 C 1.2 V, 1 mA         unmet, pending
vout_error         10 mV      13.90 mV     ff 125 C 1.2 V               unmet, pending
vout_error_mc      10 mV      5.917 mV     tt 27 C 1.35 V, sample 17    met
dropout            200 mV     202.17 mV    sf -40 C 1.5 V, 1 mA         unmet, pending
load_regulation    5 mV       18.23 mV     ff 125 C 1.5 V               unmet, pending
amp_current        20 uA      18.06 uA     ff 125 C 1.5 V               met
psrr_1k            40 dB      12.18 dB     sf -40 C 1.2 V, 1 mA         stretch, unmet, pending
undershoot         100 mV     1422 mV      ff 125 C 1.5 V               stretch, unmet, pending
gate_area          756.6 um2  9016 um2     every corner                 stretch, unmet, pending
=================  =========  ===========  ===========================  =======================

The design loop predicted 14.00 mV of output error and 18.80 mV of load
regulation at ff 125 C, 1.026 MHz of unity-gain frequency there, 55.16 deg
of phase margin at tt 27 C, 1.5 V, 10 uA and 197.14 mV of dropout at
sf -40 C. Phase margin falls 4.1 deg below its prediction after extraction,
more than the 3 deg guard. On the schematic the stability probe reads
53.75 deg at tt 27 C, 1.35 V, 10 uA against 55.42 deg predicted (``python3
-m namsa.probe --jobs 4`` on 2026-12-24), so extraction takes about
2.4 deg more. The dropout deck gives 196.24 mV on the schematic at
sf -40 C 1.5 V (Predictors, section 5), so extraction adds about 5.9 mV and
takes the row 2.17 mV past its limit. The Monte Carlo row reads 5.917 mV
against 7.679 mV predicted, the prediction being three sigma above a
40-sample worst (Predictors, section 4).

The design kept before the shortfall ranking (tail 1 uA, pass 476 fingers
at 1.5 um, cc 30 um) gave, in the clean-clone CI run of 2026-12-24 on the
commit "Faster operating points in the benches", 57.87 deg of phase
margin, 0.2276 MHz of unity-gain frequency, 14.76 mV of output error,
8.478 mV in the Monte Carlo row, 198.35 mV of dropout, 19.11 mV of load
regulation, 11.95 uA of amplifier current, 13.65 dB of PSRR, 1370 mV of
undershoot and 8272 um2 of gate area. The kept design thus loses phase
margin and dropout, which that design met, and comes within 12 % of the
unity-gain frequency, which that design missed by 77 %.

The load step takes vout below ground at ff 125 C, since the 1.27 pF bank
and a loop of 0.88 to 1.96 MHz cannot hold 0.9 mA in 10 ns. The gate area
is the sum that the area command reads from the extracted netlist, 2608 um2
of it the pass and 5632 um2 the two amplifier loads. The plan expects the
row unmet (namsa architecture, section 2).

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
of section 4, held to four cores, took 866 s for the spec check. CI budget
gives the minutes of every stage.
