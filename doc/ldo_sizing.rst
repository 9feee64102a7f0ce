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
   until neither moves. Each count is found by bisection that starts near
   the count of the previous tail step.
2. The bleed. It takes either form of the plan, section 3.1: a sink
   mirrored from ibias (``mirror``), or the same sink below an nfet whose
   gate is on the pass gate (``gated``, two fingers of the sink's width and
   length), which draws nothing at the drive end, where the gate is low.
   The search tries both forms, each with the least bleed that closes the
   window and with the most bleed the budget holds. The second starts at
   what iamp_max leaves beside the tail's nominal current and steps down
   until the predicted supply current at the least load stays within
   iamp_max at every corner, since the mirror's ratio moves with its drain
   voltage and the engine keeps every candidate inside the cell's budgets.
3. The amplifier. Its five devices are sized for one V* from the tt tables:
   the mirror for iref, the tail at the mirror's finger count plus a number
   of finger pairs, and the input pair and the loads for half the tail
   current. The tail runs from iref to what iamp_max leaves, each step
   raising its current by 25 % and by two fingers at least. Every finger
   count is even.
4. The figures. dcop.py gives every dc row at each spec corner, each supply
   and five loads from 10 uA to 1 mA, lti.py the phase margin at 10 uA,
   100 uA and 1 mA and the unity-gain frequency at 1 mA, and mismatch.py the
   offset sigma. The phase margin and unity-gain frequency are taken with
   no external load capacitance and with the spec's ``cload``, the largest
   external load, beside the on-chip bank, and each row keeps the worse.
   Above 10 nF the values between are swept too, two a decade from 10 pF,
   since the margin then has a minimum between the ends. The
   vout_error_mc row is predicted at every spec corner and both supply
   ends, where the specification holds its binding rows, and at tt 27 C
   and the middle supply of 1.35 V, where the locked row's samples run,
   as the largest over the load sweep and these conditions of the output
   error plus three sigma of offset at that load. The sweep's spread
   already holds load regulation, so no separate term is added
   (Predictors, section 4).
5. Compensation. cc on square plates of 10 to 60 um, a load bank of 1 to 16
   units within cdecap, and a nulling resistor rz of none, 10, 20, 30, 45 or
   60 kOhm at tt 27 C, in series with cc. rz is the kit's
   res_high_po_0p35, 0.35 um wide, at the length whose resistance at tt
   27 C is nearest the target, from the passive table of Characterisation.
   lti.py takes rz and every MIM at the passive corner that the
   specification pairs with each process corner (res and cap high at ss
   and sf, low at ff).
6. Screens. Until some candidate meets every row, each candidate is
   evaluated at every condition unless its figures so far already rank
   below the best kept. A row's worst figure only worsens as conditions
   are added, so the ranking of the figures so far is a lower bound of the
   candidate's, and such a candidate cannot be kept. The dc rows go first,
   at the leakage end at the highest supply and the drive end at the
   lowest supply, then the Monte Carlo row, then each compensation. The
   dropout row does not depend on the compensation, so it is taken once,
   for the compensation that the candidate keeps. Once a candidate meets
   every row, a later compensation candidate is dropped at its first
   failing condition. Every candidate evaluated is counted, each sized
   amplifier and each compensation, up to 200,000, and a search that
   reaches the bound exits with status 4 apart from one that finished.
   A progress line on stderr gives the count and the best so far's unmet
   rows every 500 candidates.
7. The ranking. The candidate that meets every row with the least supply
   current beyond the load is kept. If none does, the best is kept.
   Candidates are ranked by their binding rows' shortfalls, sorted worst
   first. Each shortfall is the distance past the search target as a share
   of the limit, rounded up to whole steps of the predictor's tested bound
   (``ROW_BOUNDS`` in namsa/blocks/ldo.py). Rows that the spec's
   ``out_of_reach`` names are ranked after the others, by their own
   shortfalls, and are still predicted and reported. Ties go to more
   stretch rows met, then to less current. One deep miss thus loses to two
   small ones.
8. The input pair's flavour. A spec's ``th_options`` may name several
   thresholds for the input pair, th_dict's first, and the search runs
   steps 1 to 7 once for each. The thick-oxide nfet_g5v0d10v5 is the one
   choice beside nfet_01v8 that the tables hold. A design with it takes a
   phase margin guard of 9 deg in place of 3 deg, since lti.py reads its
   margin 6 to 9 deg high (LDO window, section 4). specs/ldo.yaml names
   no choice, for the reason given there.
9. The output leg. Each sized candidate first takes the output leg that
   centres its predicted error between the window's ends
   (``centring_leg``). The error is solved at the leakage corner, highest
   supply and least load, and at the leakage and drive corners, lowest
   supply and largest load, and a leg of rho times the diode side's
   fingers moves vout by -ln(rho) over the input pair's gm/ID, so
   rho = exp(-shift gm/ID) with shift the centre of the two. A shift
   below 0.5 mV leaves the leg as it is, and a leg whose window or
   budget does not close leaves the candidate with equal legs. The
   Monte Carlo row judges the error at every corner, so a candidate that
   the leg would centre must not be ranked on its uncentred error.
   After the search, the output-side load XMld_o of the
   kept candidate is given 0.80 to 1.08 times the diode side's fingers
   (``LEG_RATIOS``), and then two and four fingers either side of the best
   of those. Each leg keeps the compensation, takes the pass and the bleed
   that close the window with it (as in step 1, the bleed within the
   budget of step 2), and is evaluated at every condition and counted as
   a candidate. The ranking of step 7 picks the leg, and legs that tie
   there go to the least output error, since centring the error is the
   leg's purpose. A leg below one raises vout at every corner by about
   one amount, so it centres the error over the corners and leaves load
   regulation as it is (LDO window, sections 2.6 and 3.5).

The grid of the search is listed below.

======================  ======================================================
quantity                values
======================  ======================================================
finger widths           pass and amplifier loads 8 um, the nfets 1 um
V*                      0.10, 0.15 and 0.20 V
lengths                 the spec's l_dict lists (pass 1 and 1.5 um, the rest
                        2 and 4 um; tail, mirror and bleed share one)
window margin           0, 20 and 40 mV inside the amplifier's output range
tail                    iref to what iamp_max leaves, steps of 25 % and two
                        fingers at least
bleed                   mirror or gated, least that closes the window or most
                        that the budget holds
cc                      10, 15, 20, 30, 40 and 60 um square
load bank               1, 2, 4, 8, 12 and 16 units of 25 um square
rz                      none, 10, 20, 30, 45 and 60 kOhm (res_high_po_0p35)
external load           0 and the spec's cload
input pair flavour      th_dict's, and those of th_options
output leg              the centring leg of each candidate, then 0.80 to
                        1.08 of the diode side and 2 and 4 fingers about
                        the best
======================  ======================================================

A row counts as met in the search only where the prediction clears the
limit by the bound to which its predictor was held to ngspice (Predictors,
sections 2 and 3): 3 deg of phase margin, 10 % of unity-gain frequency and
2 mV of output error. The loop rows carry an allowance for the layout's
wiring besides, which the predictors leave out: 3 deg of phase margin and
20 % of unity-gain frequency, so the search targets are 61 deg and
1.32 MHz. Two sign-offs of extracted cells set the allowance. The design
before rz read 51.08 deg and 0.8807 MHz against 55.16 deg and 1.026 MHz
predicted (LDO benches, section 4). The first design of this step, sized
with the predictors' bounds alone (tail 3 uA, bleed 16 uA, rz 10 kOhm),
read 54.00 deg at tt 27 C, 1.5 V and 0.9103 MHz at ff 125 C, 1.2 V, 1 mA
in ``signoff run signoff/ldo.toml`` on 2026-12-25, against 59.23 deg and
1.131 MHz predicted, while ``signoff sim signoff/ldo.toml loop --corner ff
--schematic`` read 1.117 MHz on its schematic. The layout thus took about
3 deg and 18 to 20 %. The limits are the specification's, and
design.yaml records both the limit and the search's target of each row,
with ``within_limit`` judged against the limit. The output error's target
is the larger of the limit less 2 mV and half the limit, so it never
passes zero. A row searched at half its limit is marked ``unconfirmed`` in
design.yaml and "unconfirmed by prediction" in the printed rows.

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

specs/ldo.yaml records load regulation, output error and the Monte Carlo
row as out of reach (``out_of_reach``), with the reason in its comment:
the plan, section 2.1, finds the first two set at ff 125 C by the window,
where the output-side load's drain factor changes by about 20 % between
10 uA and 1 mA, and records three design changes measured in ngspice on
the first sized regulator that did not meet them, and the Monte Carlo row
misses at ff 125 C for the same window (section 4). Without that record
the ranking kept a design of 43.1 deg of phase margin and 0.537 MHz of
unity-gain frequency for 12.7 mV of load regulation, in a run of the
search on specs/ldo.yaml on 2026-12-24 with the list empty and the bleed
budget not yet held to the predicted current. With the Monte Carlo row
judged at every corner and not in the list, a run on 2026-12-25 kept a
design of 34.58 deg and 0.864 MHz for 15.81 mV of that row. Both runs were
made by scripts outside the repository and were not kept. The rows stay
binding. Load regulation and the project's row vout_error_mc_ff stand open
in signoff/pending, and the output error is met after extraction (LDO
benches, section 4).

2. The kept design
==================

The run ``namsa size specs/ldo.yaml`` on 2026-12-25, with the Monte Carlo
row at every corner and the centring leg of section 1, evaluated 30,016
candidates and kept the design below (its time is in section 6), the same
design as the run of the window step, which evaluated 27,286 candidates.
No candidate met every row, so the command exited with status 3 and wrote
the best one.

=========  ==================  =================  ==========  ========  =======
key        instance            model              finger W    L         fingers
=========  ==================  =================  ==========  ========  =======
ser        XMser               pfet_01v8_lvt      8 um        1 um      324
amp_in     XMin_d, XMin_o      nfet_01v8          1 um        2 um      10
amp_load   XMld_d              pfet_01v8_lvt      8 um        4 um      120
amp_load   XMld_o (leg)        pfet_01v8_lvt      8 um        4 um      112
amp_tail   XMtail              nfet_01v8          1 um        4 um      38
amp_mir    XMmir               nfet_01v8          1 um        4 um      10
bleed      XMbleed (mirror)    nfet_01v8          1 um        4 um      148
rz         XRz                 res_high_po_0p35   0.35 um     29.18 um  1
cc         XCc                 cap_mim_m3_1       20 um       20 um     1
bank       XCbank1             cap_mim_m3_1       25 um       25 um     1
=========  ==================  =================  ==========  ========  =======

The tail carries 3.8 uA and the bleed 14.8 uA nominal. rz is 29.996 kOhm
at tt 27 C. The amplifier devices are sized at V* = 0.1 V, and both window
ends fell at the spec's sf -40 C and ff 125 C for either pass length. The
search kept the mirror form of the bleed. Its equal-leg candidate was the
design of the loop-closure step (pass 320 fingers, bleed 144 fingers), and
the output-leg stage of section 1 gave XMld_o 112 fingers against 120
(0.933), which needs 4 more pass fingers at the drive end and 4 more bleed
fingers at the leakage end.

The table below gives each row's worst predicted figure and where it falls,
as the run printed it, and the row's shortfall step of section 1.

=================  ==============  =================  ===============================  =========
row                predicted       limit (search)     worst condition                  shortfall
=================  ==============  =================  ===============================  =========
amp_range          +0.26 mV        0 mV               sf -40 C 1.2 V 1 mA              0
amp_current        19.05 uA        20 uA              ff 125 C 1.5 V 10 uA             0
vout_error         9.56 mV         10 mV (8 mV)       ff 125 C 1.2 V 1 mA              0.2 (out of reach)
load_regulation    18.77 mV        5 mV               ff 125 C 1.5 V                   2.8 (out of reach)
dropout            193.8 mV        200 mV             sf -40 C 1.5 V 1 mA              0
phase_margin       63.51 deg       55 deg (61 deg)    ff 125 C 1.5 V 10 uA             0
loop_ugf           1.351 MHz       1 MHz (1.32 MHz)   ff 125 C 1.2 V 1 mA              0
psrr_1k            14.17 dB        40 dB (stretch)    sf -40 C 1.2 V 1 mA              stretch
vout_error_mc      13.68 mV        10 mV              ff 125 C 1.2 V 1 mA              0.4 (out of reach)
=================  ==============  =================  ===============================  =========

Every binding row that is not recorded out of reach is met in prediction
with the guards and the layout allowance. The output error lies within its
limit but above the search's 8 mV target. The Monte Carlo row reads
9.56 mV of error plus three sigma of 1.374 mV at ff 125 C, 1.2 V, 1 mA,
and at tt 27 C, 1.35 V, where the locked row's samples run, 3.52 mV plus
the same three sigma at 10 uA, 7.64 mV. Every figure per condition is in design.yaml under
``figures``, with the amplifier's range and the pass's saturation margin
beside each other (``amp_range_mv``, ``pass_margin_mv``).

The design of the loop-closure step (the same design with equal legs, a
pass of 320 fingers and a bleed of 144 fingers; commit ecea468) predicted
14.25 mV of output error, 18.98 mV of load regulation, 196.7 mV of
dropout, 63.36 deg and 1.394 MHz, and read 14.12 mV of output error after
extraction. The first design of that step, sized before the layout
allowance (tail 3 uA, bleed 16 uA, rz 10 kOhm, pass 324 fingers),
predicted 59.23 deg and 1.131 MHz with 16.80 mV of load regulation, and
its extracted cell missed both loop rows (section 1).

The design that the loop kept before rz (pass 326 fingers at 1 um, tail
2.8 uA, bleed 14.8 uA, cc 20 um, no rz; commit 2f513db) gives the rows
below when the same row functions evaluate it, with the passive corners
of section 1 (``ldo.figures`` and ``ldo.rank_key`` on that design.yaml,
from git, on 2026-12-25). Its phase margin and unity-gain frequency miss
their targets by several steps, which ranks it below the kept design. The
shortfalls below are against the targets of the predictors' bounds alone,
and its Monte Carlo row is the row as the loop then judged it, at tt 27 C
and 1.35 V alone.

=================  ==============  =========
row                predicted       shortfall
=================  ==============  =========
vout_error         14.00 mV        0.6 (out of reach)
load_regulation    18.80 mV        2.8 (out of reach)
phase_margin       55.13 deg       0.055
loop_ugf           1.074 MHz       0.1
vout_error_mc      7.68 mV         0
=================  ==============  =========

The hand-sized LDO of plan step 1 (tests/cases/ldo_hand/design.yaml) was
evaluated by the same row functions, with the Monte Carlo row at every
corner, in the run of the command below on 2026-12-25. It prints each row
with its shortfall, then the output error and load regulation in mV at
ff 125 C and both ends of the supply. ::

    taskset -c 2 python3 -c "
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
phase_margin       61.82 deg       55 deg (61 deg)    tt 27 C 1.5 V 10 uA              0
loop_ugf           0.246 MHz       1 MHz (1.32 MHz)   ff 125 C 1.2 V 1 mA              1.1
psrr_1k            12.51 dB        40 dB (stretch)    sf -40 C 1.2 V 1 mA              stretch
vout_error_mc      18.88 mV        10 mV              sf -40 C 1.2 V 1 mA              1.0
=================  ==============  =================  ===============================  =========

The hand-sized LDO meets amp_current and phase_margin. Its output error is
within the 10 mV limit but above the 8 mV search target, so the search
does not count it as met. The Monte Carlo row reads 9.71 mV of error plus
three sigma of 3.056 mV at sf -40 C, 1.2 V, 1 mA, where its output-side
input device leaves saturation.

3. Planted faults
=================

design.yaml records the predicted figure of each planted sizing fault of the
plan, section 6.12, as listed below.

==========================  =============================================  ====================
fault                       predicted figure                               row and limit
==========================  =============================================  ====================
load bank cut to a quarter  63.51 deg, the bank of 1 unit stays 1 unit     phase_margin, 55 deg
pass width halved           242.07 mV with 162 fingers                     dropout, 200 mV
amp_load output leg at 3:2  43.19 mV, 180 output fingers against 120       vout_error, 10 mV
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
the diode-side drain. The plan, section 2.1, records three design changes
measured in ngspice on its first sized regulator, none of which met either
row: a 16 uA bleed (13.6 mV of load regulation), the same bleed gated by
the pass gate (13.9 mV) and a 0.5 um pass (147 mV of error). specs/ldo.yaml
names both rows in ``out_of_reach`` on that record, so the ranking takes
them after the others (section 1). The searches of this project are
listed below.

================================================  ======================================
search                                            best figures at ff 125 C
================================================  ======================================
hand-sized LDO of step 1                          error 9.62 mV, load regulation 15.05 mV
search with the window sized without the bleed    run not kept
search with the bleed-aware window, no guards     run not kept
search with the guards of section 1               error 14.88 mV, load regulation 19.43 mV
search with the shortfall ranking of section 1    error 14.00 mV, load regulation 18.80 mV
search with rz, bleed forms and budget bleed      error 14.46 mV, load regulation 16.80 mV
the same with the layout allowance of section 1   error 14.25 mV, load regulation 18.98 mV
the same with the output-leg stage of section 1   error 9.56 mV, load regulation 18.77 mV
================================================  ======================================

The hand-sized LDO's figures are the ff 125 C lines of the run of the row
functions in section 2. Its worst output error over all conditions,
9.71 mV, falls at sf -40 C instead. The first five searches were made on
2026-12-24 and the last two on 2026-12-25. The first two were scratch runs of an earlier version of
namsa/blocks/ldo.py and were not kept, so their figures are not given. The
next two kept designs of earlier commits, and the fifth figures are those
of the row functions on the design before rz (section 2). The sixth kept the first design of the loop-closure step, the seventh
that step's design (section 2), and the last is the run of section 2,
made in the window step. Before the window step no design of these
searches met load regulation or output error. The window step (LDO
window) measured five design changes in ngspice. The output leg that the
design loop now takes meets the output error, 9.50 mV after extraction,
while its prediction of 9.56 mV stays above the search's 8 mV target. Load
regulation stays out of reach, 18.11 mV at ff 125 C, 1.5 V after
extraction, and signoff/pending gives its best figure, 8.05 mV with a
thick-oxide input pair that specs/ldo.yaml does not let the loop choose
(LDO window, sections 4 and 5). specs/ldo.yaml keeps both rows in
``out_of_reach``, since neither is met in prediction.

The Monte Carlo row, predicted at every corner (section 1), misses at
ff 125 C for the same window. The kept design's error at ff 125 C runs
from +9.53 mV at 1.5 V, 10 uA to -9.56 mV at 1.2 V, 1 mA in prediction, a
spread of 19.1 mV over the load range and the two supplies, so three
sigma of offset, 4.1 mV, leaves no design within 10 mV, and the row reads
13.68 mV in prediction. After extraction 32 of the 80 samples of the
project's row vout_error_mc_ff lie above 10 mV, at worst 12.07 mV at
ff 125 C, 1.2 V (LDO benches, section 4). Each candidate of the search is
ranked with the output leg that centres its error (section 1). With an
ideal uniform shift in place of the leg, the least row over the
amplifiers and pass lengths of the grid, with the mirror bleed at its
least and at the budget and the window margin at zero, is 11.54 mV with a
1.5 um pass and 12.98 mV with a 1 um pass, whatever their loop rows, in a
run of dcop.py and mismatch.py on 2026-12-25 made by a script outside the
repository and not kept.
specs/ldo.yaml records the row in ``out_of_reach``, and signoff/pending
gives its best figure and the design changes measured against it.

At fs 125 C, which is not a spec corner, the kept design fails to
regulate, at either supply end and at either load end. The pass leaks
more there than at ff 125 C. ``make window`` on 2026-12-25 read vout
220.6 mV high at fs 125 C, 1.5 V, 10 uA, with the output-side load
64.0 mV out of saturation. The crossing at fs 125 C stays listed in
signoff/pending as unmet.

5. Checks against ngspice
=========================

The kept design was run through the two ngspice references of the
predictors on 2026-12-25, each deck loading the kit's models with the
passive corner of its process corner. ``make window`` read the
output-side input 0.7 mV inside saturation at sf -40 C, 1.2 V, 1 mA, and
vout 1.0092 V at ff 125 C, 1.5 V, 10 uA with the output-side load 0.4 mV
inside. ``dcop.solve`` gives the output-side input 0.26 mV and the
output-side load 0.37 mV inside saturation there (the ``amp_range_mv`` of
design.yaml), so both window ends are as tight in ngspice as predicted.

``python3 -m namsa.probe --jobs 1`` on 2026-12-25 gave the phase margins
below for the kept design, lti.py at the tables' operating point against
Tian's double injection.

==========  ==========  ===========  ==========  ===========
condition   PM pred     PM Tian      UGF pred    UGF Tian
==========  ==========  ===========  ==========  ===========
tt_1mA      98.79 deg   96.40 deg    3.043 MHz   2.987 MHz
tt_100uA    91.90 deg   89.64 deg    3.248 MHz   3.176 MHz
tt_10uA     64.67 deg   63.03 deg    2.752 MHz   2.721 MHz
ss_1mA      95.79 deg   94.16 deg    2.610 MHz   2.607 MHz
sf_1mA      99.87 deg   98.21 deg    2.944 MHz   2.916 MHz
ff_10uA     63.51 deg   61.42 deg    2.246 MHz   2.204 MHz
==========  ==========  ===========  ==========  ===========

lti.py reads 1.6 to 2.4 deg more than the probe, within the 3 deg bound,
and the least margin in ngspice, 61.42 deg at ff_10uA, is 6.4 deg above
the 55 deg limit. The sign-off benches measure these rows after
extraction (LDO benches, section 4), where the phase margin reads
57.24 deg and the unity-gain frequency 1.074 MHz, both met. A design with
a thick-oxide input pair reads 7 to 9 deg more than the probe instead
(LDO window, section 4.2).

6. Run time
===========

The aim of the plan is the whole search in under 10 s on one core, and the
loop-closure step bounds it at 120 s. The table below gives runs of
``namsa size specs/ldo.yaml`` held to one core with ``taskset -c 0``.

==========  ==============================================  ==========  ===========
date        conditions of the run                           candidates  wall time
==========  ==============================================  ==========  ===========
2026-12-25  kept design of section 2, pytest on another     27,276      113.4 s
            core
2026-12-25  the same search into build/bench, no other run  27,276      108.0 s
            on the machine, 679 MB of memory
2026-12-25  window step, kept design of section 2 with the  27,286      138.0 s
            output-leg stage, other runs on the machine
2026-12-25  Monte Carlo row at every corner and the         30,016      426.5 s
            centring leg of each candidate, other runs on
            the machine, 680 MB of memory
==========  ==============================================  ==========  ===========

A search of the window step with the thick-oxide input pair as a second
flavour (specs/ldo.yaml with the ``th_options`` that
tests/cases/window/thick_pair.yaml holds) took 715 s for 59,724 candidates under ``taskset -c 1`` on 2026-12-25 with other runs on
the machine, since the thick pair's candidates rank close to the best and
pass the screens of section 1.

The same search with the predictors' bounds alone as targets, before the
layout allowance of section 1, evaluated 11,526 candidates in a run of
97.1 s under ``taskset -c 3`` on 2026-12-25. The allowance leaves fewer
candidates that meet every reachable row, so fewer are dropped early. The
search before this step took 602 s for 2,421 candidates under
``taskset -c 6`` on 2026-12-24, since it evaluated every condition of each
candidate and read the kit's mismatch models again for each offset sigma.

The screens of section 1 keep most candidates to a few conditions. In a
cProfile run of the search's first 4,000 candidates on 2026-12-25, made
by a script outside the repository, most of the time went to dcop.py's
solves of the window, the dc rows and dropout, and within them to the
tables' interpolation. CI sizes again with ``make resize``
and fails unless the result equals the committed design and netlist, so
this time is part of every CI run (CI budget). signoff/pending keeps the
plan's aim of 10 s open.
