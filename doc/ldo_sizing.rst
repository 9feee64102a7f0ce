.. ---------------------------------------------------------------------------
.. ldo_sizing.rst    the LDO's design loop and the design it keeps
.. ---------------------------------------------------------------------------

##########
LDO sizing
##########

1. Design loop
==============

``namsa size specs/ldo.yaml`` (namsa/blocks/ldo.py) sizes the LDO from the
specification and the characterisation tables, with no ngspice run, and
writes designs/ldo/design.yaml and cells/ldo.spice. It follows the plan,
section 6.6.

1. The window. For each pass length of the spec, the drive-limiting corner
   is the spec corner whose pass carries least at the lowest supply, and the
   leakage-limiting corner the one whose pass carries most near off at the
   highest supply, both read from the tables. The pass gets the fewest
   fingers that hold its gate at or above the amplifier's lowest output at
   the drive-limiting corner, lowest supply and largest load, and the bleed
   the fewest fingers that hold the gate at or below the amplifier's highest
   output at the leakage-limiting corner, highest supply and least load. The
   bleed loads vout at the drive end too, so both are sized again in turn
   until neither moves.
2. The amplifier. Its five devices are sized for one V* from the tt tables:
   the mirror for iref, the tail at the mirror's finger count plus two
   fingers a step with the mirror's finger width and length, and the input
   pair and the loads for half the tail current. Every finger count is even.
3. The figures. dcop.py gives every dc row at each spec corner, each supply
   and five loads from 10 uA to 1 mA, lti.py the phase margin at 10 uA,
   100 uA and 1 mA and the unity-gain frequency at 1 mA, and mismatch.py the
   offset sigma for the vout_error_mc row, taken as the worst output error
   plus three sigma.
4. Compensation. cc on square plates of 10 to 60 um and a load bank of 1 to
   16 units, within cdecap.
5. Every candidate evaluated is counted, up to 20,000. A compensation
   candidate is dropped at its first failing condition.
6. The candidate that meets every row with the least supply current beyond
   the load is kept. If none does, the best is kept: most binding rows met,
   then most stretch rows met, then least current.

The grid of the search is listed below.

======================  ======================================================
quantity                values
======================  ======================================================
finger widths           pass and amplifier loads 8 um, the nfets 1 um
V*                      0.10, 0.15 and 0.20 V
lengths                 the spec's l_dict lists (pass 1 and 1.5 um, the rest
                        2 and 4 um; tail, mirror and bleed share one)
window margin           0, 20 and 40 mV inside the amplifier's output range
cc                      10, 15, 20, 30, 40 and 60 um square
load bank               1, 2, 4, 8, 12 and 16 units of 25 um square
======================  ======================================================

A row counts as met in the search only where the prediction clears the
limit by the bound to which its predictor was held to ngspice (Predictors,
sections 2 and 3): 3 deg of phase margin, 10 % of unity-gain frequency and
2 mV of output error. The limits are the specification's, and
design.yaml records both the limit and the search's target of each row.
Without these guards the search kept a design whose predicted phase margin
was 55.001 deg, which the stability probe of namsa/probe.py read as
53.75 deg at tt 27 C, 1.35 V, 10 uA (section 5).

The loop has no nulling resistor rz yet, since neither the netlist writer
nor the layout generator has a resistor. Every candidate has rz = 0, and
signoff/pending lists the resistor.

2. The kept design
==================

The run ``namsa size specs/ldo.yaml`` on 2026-12-24, held to one core with
``taskset``, evaluated 5,256 candidates in 412 s of wall time and kept the
design below. No candidate met every row, so the command exited with status
3 and wrote the best one.

=========  ==================  ===============  ==========  ======  =======
key        instance            model            finger W    L       fingers
=========  ==================  ===============  ==========  ======  =======
ser        XMser               pfet_01v8_lvt    8 um        1.5 um  476
amp_in     XMin_d, XMin_o      nfet_01v8        1 um        2 um    2
amp_load   XMld_d, XMld_o      pfet_01v8_lvt    8 um        4 um    32
amp_tail   XMtail              nfet_01v8        1 um        4 um    10
amp_mir    XMmir               nfet_01v8        1 um        4 um    10
bleed      XMbleed (mirror)    nfet_01v8        1 um        4 um    106
cc         XCc                 cap_mim_m3_1     30 um       30 um   1
cload      XCload1             cap_mim_m3_1     25 um       25 um   1
=========  ==================  ===============  ==========  ======  =======

The tail carries iref, 1 uA, and the bleed 10.6 uA. The amplifier devices
are sized at V* = 0.1 V, and both window ends fell at the spec's sf -40 C
and ff 125 C for either pass length.

The table below gives each row's worst predicted figure and where it falls,
as the run printed it.

=================  ==============  =================  ===============================
row                predicted       limit (search)     worst condition
=================  ==============  =================  ===============================
amp_range          +0.063 mV       0 mV               sf -40 C 1.2 V 1 mA
amp_current        11.96 uA        20 uA              sf -40 C 1.5 V 10 uA
vout_error         14.88 mV        10 mV (8 mV)       ff 125 C 1.2 V 1 mA
load_regulation    19.43 mV        5 mV               ff 125 C 1.5 V
dropout            195.2 mV        200 mV             sf -40 C 1.5 V 1 mA
phase_margin       59.55 deg       55 deg (58 deg)    tt 27 C 1.5 V 10 uA
loop_ugf           0.249 MHz       1 MHz (1.1 MHz)    ff 125 C 1.2 V 1 mA
psrr_1k            14.67 dB        40 dB (stretch)    sf -40 C 1.2 V 1 mA
vout_error_mc      24.07 mV        10 mV              14.88 mV plus 3 x 3.061 mV
=================  ==============  =================  ===============================

Four binding rows are met and four fail. The hand-sized LDO of plan step 1,
evaluated by the same row functions, met three (amp_current, vout_error and
phase_margin) and failed amp_range by 13.8 mV, load_regulation (15.0 mV),
dropout (202.7 mV), loop_ugf and vout_error_mc (18.5 mV). Every figure per
condition is in design.yaml under ``figures``.

3. Planted faults
=================

design.yaml records the predicted figure of each planted sizing fault of the
plan, section 6.12, as listed below.

==========================  =============================================  ====================
fault                       predicted figure                               row and limit
==========================  =============================================  ====================
load bank cut to a quarter  59.55 deg, the bank of 1 unit stays 1 unit     phase_margin, 55 deg
pass width halved           243.9 mV with 238 fingers                      dropout, 200 mV
amp_load output leg at 3:2  45.16 mV                                       vout_error, 10 mV
==========================  =============================================  ====================

The bank fault cannot cut a bank of one unit, so the kept design survives it,
and signoff/pending says so in the fault's row. The design is not changed for
it (Design review findings and coverage, finding O5).

4. Rows out of reach
====================

The plan, section 2, expects the window at ff 125 C within 20 uA to be the
hardest constraint. The figures of this page agree. The output error and load
regulation fail at ff 125 C, where the systematic offset of the
five-transistor amplifier moves with the pass gate. At 10 uA the gate must
stand within a few tens of mV of vdd to hold the pass's leakage, and the
output-side load leaves saturation there, while at 1 mA the gate is far below
the diode-side drain. The recorded attempts are listed below.

================================================  ======================================
attempt                                           best figures at ff 125 C
================================================  ======================================
hand-sized LDO (LDO hand design page)             error 9.71 mV, load regulation 15.05 mV
search with the window sized without the bleed    error 14.3 mV, load regulation 18.7 mV
search with the bleed-aware window, no guards     error 14.0 mV, load regulation 18.8 mV
search with the guards of section 1               error 14.88 mV, load regulation 19.43 mV
================================================  ======================================

The three search runs were made on 2026-12-24 during this work. The first two
were scratch runs of an earlier version of namsa/blocks/ldo.py and are not
kept; the last is section 2. No design of the search grid met load regulation
or output error. The rows stay open in signoff/pending with these figures.

At fs 125 C, which is not a spec corner, the leakage is larger still. The
window of ``close_window`` needs a bleed of 51 uA (1.5 um pass) to 57 uA
(1 um pass) there, against the 20 uA budget, in a run made once with a
larger budget and not kept. ``make window`` reads vout 271 mV high at fs
125 C, 1.5 V, 10 uA for the kept design. The crossing that checks fs at
125 C stays open in signoff/pending.

5. Checks against ngspice
=========================

The kept design was run through the two ngspice references of the
predictors on 2026-12-24. ``make window`` read the pass gate and vout at the
window conditions within 1 mV of dcop.py: vout 0.9917 V at sf -40 C,
1.2 V, 1 mA with the output-side input 0.3 mV inside saturation, and
1.0047 V at ff 125 C, 1.5 V, 10 uA with the output-side load 0.5 mV inside.
Both window ends are as tight in ngspice as predicted.

``python3 -m namsa.probe`` gave the phase margins below, lti.py at the
tables' operating point against Tian's double injection.

==========  ==========  ===========  ==========  ===========
condition   PM pred     PM Tian      UGF pred    UGF Tian
==========  ==========  ===========  ==========  ===========
tt_1mA      69.74 deg   68.81 deg    0.481 MHz   0.485 MHz
tt_100uA    67.78 deg   66.80 deg    0.496 MHz   0.500 MHz
tt_10uA     59.61 deg   58.57 deg    0.485 MHz   0.488 MHz
ss_1mA      70.34 deg   69.75 deg    0.475 MHz   0.482 MHz
sf_1mA      70.46 deg   69.91 deg    0.514 MHz   0.517 MHz
ff_10uA     64.21 deg   62.84 deg    0.391 MHz   0.395 MHz
==========  ==========  ===========  ==========  ===========

lti.py reads 0.5 to 1.4 deg more than the probe. For the design that the
search kept without guards, the same probe gave 53.75 deg at tt_10uA
against a prediction of 55.42 deg, which is why the guards of section 1
stand. The sign-off benches of plan step 4 measure these rows after
extraction.

6. Run time
===========

The aim of the plan is the whole search in under 10 s on one core. The run of
section 2 took 412 s for 5,256 candidates on one core, about 80 ms a
candidate, most of it in dcop.py's solves of the window and the dc rows. CI
sizes again with ``make resize`` and fails unless the result equals the
committed design and netlist, so this time is part of every CI run
(doc/ci_budget.rst). signoff/pending keeps the aim open.
