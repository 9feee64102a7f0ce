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
   offset sigma. The vout_error_mc row is predicted as the specification
   judges it, at tt 27 C and the middle supply of 1.35 V, as the largest
   over the load sweep of the output error plus three sigma of offset at
   that load. The sweep's spread already holds load regulation, so no
   separate term is added (Predictors, section 4).
4. Compensation. cc on square plates of 10 to 60 um and a load bank of 1 to
   16 units, within cdecap.
5. Until some candidate meets every row, every candidate that passes the
   first screen is evaluated at every condition, so that each row has its
   worst figure for the ranking. The first screen is the window and the dc
   rows: a candidate whose dc rows alone already rank below the best is
   dropped before its compensation. Once a candidate meets every row, a
   later compensation candidate is dropped at its first failing condition.
   Every candidate evaluated is counted, up to 20,000, and a search that
   reaches the bound exits with status 4 apart from one that finished.
6. The candidate that meets every row with the least supply current beyond
   the load is kept. If none does, the best is kept. Candidates are ranked
   by their binding rows' shortfalls, sorted worst first. Each shortfall is
   the distance past the search target as a share of the limit, rounded
   up to whole steps of the predictor's tested bound (``ROW_BOUNDS`` in
   namsa/blocks/ldo.py). Ties go to more stretch rows met, then to less
   current. One deep miss thus loses to two small ones.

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
design.yaml records both the limit and the search's target of each row,
with ``within_limit`` judged against the limit. The output error's target
is the larger of the limit less 2 mV and half the limit, so it never
passes zero. A row searched at half its limit is marked ``unconfirmed`` in
design.yaml and "unconfirmed by prediction" in the printed rows. Without
the guards the search kept a design whose worst predicted phase margin
over all conditions was 55.001 deg, at sf -40 C, 1.5 V, 10 uA, just above
the limit. Its prediction at tt 27 C, 1.35 V, 10 uA was 55.42 deg, which
the stability probe of namsa/probe.py read as 53.75 deg, below the limit.
The kept design of section 2 gives the same figures, and section 5 gives
the probe's run.

The shortfall steps of the ranking are listed below. The first three are
the guards' bounds. Load regulation, dropout and the Monte Carlo row are
built from vout and take its 2 mV, amp_current the tail current's 10 % and
amp_range the pass gate's 20 mV (Predictors, section 2).

=================  ==================  ======================================
row                step                taken as a share of
=================  ==================  ======================================
amp_range          20 mV               1 V, since the limit is 0 V
amp_current        10 % of the limit   the limit
vout_error         2 mV                the limit
load_regulation    2 mV                the limit
dropout            2 mV                the limit
vout_error_mc      2 mV                the limit
phase_margin       3 deg               the limit
loop_ugf           10 % of the limit   the limit
=================  ==================  ======================================

The loop has no nulling resistor rz yet, since neither the netlist writer
nor the layout generator has a resistor. Every candidate has rz = 0, and
signoff/pending lists the resistor.

2. The kept design
==================

The run ``namsa size specs/ldo.yaml`` on 2026-12-24, held to one core with
``taskset -c 6``, evaluated 2,421 candidates in 602 s of wall time and kept
the design below. No candidate met every row, so the command exited with
status 3 and wrote the best one.

=========  ==================  ===============  ==========  ======  =======
key        instance            model            finger W    L       fingers
=========  ==================  ===============  ==========  ======  =======
ser        XMser               pfet_01v8_lvt    8 um        1 um    326
amp_in     XMin_d, XMin_o      nfet_01v8        1 um        2 um    8
amp_load   XMld_d, XMld_o      pfet_01v8_lvt    8 um        4 um    88
amp_tail   XMtail              nfet_01v8        1 um        4 um    28
amp_mir    XMmir               nfet_01v8        1 um        4 um    10
bleed      XMbleed (mirror)    nfet_01v8        1 um        4 um    148
cc         XCc                 cap_mim_m3_1     20 um       20 um   1
cload      XCload1             cap_mim_m3_1     25 um       25 um   1
=========  ==================  ===============  ==========  ======  =======

The tail carries 2.8 uA and the bleed 14.8 uA. The amplifier devices are
sized at V* = 0.1 V, and both window ends fell at the spec's sf -40 C and
ff 125 C for either pass length.

The table below gives each row's worst predicted figure and where it falls,
as the run printed it, and the row's shortfall step of section 1.

=================  ==============  =================  ===============================  =========
row                predicted       limit (search)     worst condition                  shortfall
=================  ==============  =================  ===============================  =========
amp_range          +0.015 mV       0 mV               sf -40 C 1.2 V 1 mA              0
amp_current        18.06 uA        20 uA              sf -40 C 1.5 V 10 uA             0
vout_error         14.00 mV        10 mV (8 mV)       ff 125 C 1.2 V 1 mA              0.6
load_regulation    18.80 mV        5 mV               ff 125 C 1.5 V                   2.8
dropout            197.1 mV        200 mV             sf -40 C 1.5 V 1 mA              0
phase_margin       55.001 deg      55 deg (58 deg)    sf -40 C 1.5 V 10 uA             0.055
loop_ugf           1.026 MHz       1 MHz (1.1 MHz)    ff 125 C 1.2 V 1 mA              0.1
psrr_1k            14.02 dB        40 dB (stretch)    sf -40 C 1.2 V 1 mA              stretch
vout_error_mc      7.68 mV         10 mV              tt 27 C 1.35 V 1 mA              0
=================  ==============  =================  ===============================  =========

Four binding rows are met and four fail in the search. Phase margin and
unity-gain frequency are within their limits but inside the guards, so the
search does not count them as met, and the extracted cell decides them
(LDO benches, section 4). The Monte Carlo row reads 3.07 mV of error plus
three sigma of 1.537 mV at 1 mA. Every figure per condition is in
design.yaml under ``figures``, with the amplifier's range and the pass's
saturation margin beside each other (``amp_range_mv``, ``pass_margin_mv``).

The design that the loop kept before the shortfall ranking (tail 1 uA,
bleed 10.6 uA, pass 476 fingers at 1.5 um, cc 30 um) gives the rows below
when the same row functions evaluate it (``ldo.figures`` and
``ldo.rank_key`` on that design.yaml, from git, on 2026-12-24). Its worst
shortfalls, load regulation 3.2 and unity-gain frequency 0.9, rank it
below the kept design's 2.8 and 0.6.

=================  ==============  =========
row                predicted       shortfall
=================  ==============  =========
vout_error         14.88 mV        0.8
load_regulation    19.43 mV        3.2
phase_margin       59.55 deg       0
loop_ugf           0.249 MHz       0.9
vout_error_mc      12.33 mV        0.4
=================  ==============  =========

The hand-sized LDO of plan step 1 (tests/cases/ldo_hand/design.yaml) was
evaluated by the same row functions in the run of the command below on
2026-12-24. It prints each row with its shortfall, then the output error
and load regulation in mV at ff 125 C and both ends of the supply. ::

    taskset -c 6 python3 -c "
    from namsa import netlist, spec
    from namsa.blocks import ldo
    rows, table = ldo.figures(netlist.load_design('tests/cases/ldo_hand/design.yaml'),
                              spec.load('specs/ldo.yaml'))[:2]
    for row in rows.values():
        print(row.text(), ldo.shortfall(row))
    for name in ('ff_125C_1.2V', 'ff_125C_1.5V'):
        print(name, table[name]['err_mv'], table[name]['loadreg_mv'])"

The table below gives each row's worst figure and where it falls, as that
run printed it, and the row's shortfall step of section 1.

=================  ==============  =================  ===============================  =========
row                predicted       limit (search)     worst condition                  shortfall
=================  ==============  =================  ===============================  =========
amp_range          -13.84 mV       0 mV               sf -40 C 1.2 V 1 mA              0.02
amp_current        19.67 uA        20 uA              ff 125 C 1.5 V 10 uA             0
vout_error         9.71 mV         10 mV (8 mV)       sf -40 C 1.2 V 1 mA              0.2
load_regulation    15.05 mV        5 mV               ff 125 C 1.5 V                   2.4
dropout            202.7 mV        200 mV             sf -40 C 1.5 V 1 mA              0.02
phase_margin       61.85 deg       55 deg (58 deg)    tt 27 C 1.5 V 10 uA              0
loop_ugf           0.234 MHz       1 MHz (1.1 MHz)    ff 125 C 1.2 V 1 mA              0.9
psrr_1k            12.51 dB        40 dB (stretch)    sf -40 C 1.2 V 1 mA              stretch
vout_error_mc      11.34 mV        10 mV              tt 27 C 1.35 V 1 mA              0.2
=================  ==============  =================  ===============================  =========

The hand-sized LDO meets amp_current and phase_margin. Its output error is
within the 10 mV limit but above the 8 mV search target, so the search
does not count it as met. The Monte Carlo row, judged at tt 27 C and the
middle supply, reads 2.54 mV of error plus three sigma of 2.935 mV at
1 mA.

3. Planted faults
=================

design.yaml records the predicted figure of each planted sizing fault of the
plan, section 6.12, as listed below.

==========================  =============================================  ====================
fault                       predicted figure                               row and limit
==========================  =============================================  ====================
load bank cut to a quarter  55.0 deg, the bank of 1 unit stays 1 unit      phase_margin, 55 deg
pass width halved           245.83 mV with 162 fingers                     dropout, 200 mV
amp_load output leg at 3:2  42.63 mV                                       vout_error, 10 mV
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
hand-sized LDO of step 1                          error 9.62 mV, load regulation 15.05 mV
search with the window sized without the bleed    run not kept
search with the bleed-aware window, no guards     run not kept
search with the guards of section 1               error 14.88 mV, load regulation 19.43 mV
search with the shortfall ranking of section 1    error 14.00 mV, load regulation 18.80 mV
================================================  ======================================

The hand-sized LDO's figures are the ff 125 C lines of the run of the row
functions in section 2. Its worst output error over all conditions,
9.71 mV, falls at sf -40 C instead. The four search runs were made on
2026-12-24. The first two were scratch runs of an earlier version of
namsa/blocks/ldo.py and were not kept, so their figures are not given. The
third kept the design that section 2 compares, and its figures are those of
the row functions there. The last is the run of section 2. No design of the
search grid met load regulation or output error. The rows stay open in
signoff/pending with these figures.

At fs 125 C, which is not a spec corner, the leakage is larger still. In a
run of ``close_window`` with a larger budget, which was not kept, the
window there needed more bleed than the 20 uA budget for either pass
length. ``make window`` on 2026-12-24 read vout 228.0 mV high at fs 125 C,
1.5 V, 10 uA for the kept design. The crossing that checks fs at
125 C stays open in signoff/pending.

5. Checks against ngspice
=========================

The kept design was run through the two ngspice references of the
predictors on 2026-12-24. ``make window`` read vout 0.9917 V at sf -40 C,
1.2 V, 1 mA with the output-side input 0.5 mV inside saturation, and
1.0049 V at ff 125 C, 1.5 V, 10 uA with the output-side load 0.1 mV
inside. ``dcop.solve`` gives 0.9915 V and 1.0051 V there, with the same
two devices 0.015 mV and 0.089 mV inside saturation, so both window ends
are as tight in ngspice as predicted.

``python3 -m namsa.probe --jobs 4`` on 2026-12-24 gave the phase margins
below for the kept design, lti.py at the tables' operating point against
Tian's double injection.

==========  ==========  ===========  ==========  ===========
condition   PM pred     PM Tian      UGF pred    UGF Tian
==========  ==========  ===========  ==========  ===========
tt_1mA      78.10 deg   76.11 deg    2.103 MHz   2.079 MHz
tt_100uA    72.45 deg   70.55 deg    2.167 MHz   2.139 MHz
tt_10uA     55.42 deg   53.75 deg    1.955 MHz   1.937 MHz
ss_1mA      77.17 deg   75.68 deg    1.985 MHz   1.987 MHz
sf_1mA      78.35 deg   76.98 deg    2.172 MHz   2.164 MHz
ff_10uA     58.74 deg   56.63 deg    1.571 MHz   1.548 MHz
==========  ==========  ===========  ==========  ===========

lti.py reads 1.4 to 2.1 deg more than the probe, within the 3 deg guard,
and the kept design's margin of 55.42 deg at tt_10uA reads 53.75 deg in
ngspice, below the 55 deg limit. The design that the search kept without
guards gave the same two figures (section 1). The shortfall ranking of
section 1 ranks its phase margin, one guard step short, above the earlier
design's unity-gain frequency, nine steps short. The sign-off benches
measure these rows after extraction (LDO benches, section 4), where the
phase margin reads 51.08 deg.

6. Run time
===========

The aim of the plan is the whole search in under 10 s on one core. The run of
section 2 took 602 s for 2,421 candidates on one core, about 250 ms a
candidate. Since no candidate meets every row, each candidate past the first
screen is evaluated at all 24 conditions of the ac rows, where the earlier
search stopped at the first failing one and took 412 s for 5,256
candidates. Most of the time goes to dcop.py's solves of the window, the dc
rows and the Monte Carlo row's load sweep. CI sizes again with ``make
resize`` and fails unless the result equals the committed design and
netlist, so this time is part of every CI run (CI budget). signoff/pending
keeps the aim open.
