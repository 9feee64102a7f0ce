.. ---------------------------------------------------------------------------
.. ldo_window.rst    the LDO's hot window and what it costs
.. ---------------------------------------------------------------------------

##########
LDO window
##########

1. The window
=============

The regulator that the loop-closure step kept (tests/cases/window/base.yaml,
called the kept design in sections 1 and 2) has a pass of 320 fingers of
8 um by 1 um of pfet_01v8_lvt, a 3.8 uA tail and a 14.4 uA mirror bleed.
Its predicted load regulation is 18.98 mV at ff 125 C, 1.5 V, and its
output error 14.25 mV at ff 125 C, 1.2 V, 1 mA, against limits of 5 mV and
10 mV. The plan (namsa architecture, section 2.1) traces both rows to the
window.

The pass must carry 1 mA at sf -40 C, 1.2 V with its gate no lower than the
amplifier's floor, the lowest gate voltage the amplifier gives with its
output-side input XMin_o saturated. That sets the pass width. At ff 125 C,
1.5 V and the least load of 10 uA the same width leaks, and the gate must
rise to within a few UT of vdd so that the pass carries no more than the
load and the bleed. The output-side load XMld_o, from vdd to the pass gate,
then has a Vsd of a few UT and works below saturation, near the drain
factor 1 - exp(-Vsd/UT) of weak inversion. At 1 mA the gate is far below
vdd and XMld_o is saturated.

The two loads mirror the diode side's current into the output side by the
ratio r of their currents at one Vsg. The input pair answers r with an
offset of -ln(r) over its gm/ID, to first order (1 - r)/(gm/ID), and vout
stands that far above vref. A change of r with load shows up as load
regulation, and loop gain does not remove it, since it is an offset of the
amplifier and not a shortfall of its gain.

The kept design's loads are wide lvt devices that stand at a Vsg of only
63 to 69 mV at ff 125 C (section 2.3), so the diode side XMld_d runs at
about 2 UT as well. r is then the output side's drain factor over the
diode side's. It is below one at 10 uA and about 1.23 at 1 mA, where the
output side is saturated and the diode side is not. The diode side thus
sets the offset at 1 mA, and both sides set the load regulation.

2. The window in numbers
========================

The tables of this section were printed by the run below on 2026-12-25,
when the loop-closure step's design stood in designs/ldo, and are pasted
as the run printed them. The second command, on that design's copy in
tests/cases/window, printed the same tables the same day. ::

    taskset -c 4,5 python3 -m namsa.window_analysis
    python3 -m namsa.window_analysis --design tests/cases/window/base.yaml \
        --cell tests/cases/window/base.spice

The command (namsa/window_analysis.py) reads the gm/ID tables and dcop.py's
states of the kept design, and only the comparison of section 2.5 runs
ngspice. The drive and leakage corners are those that the design loop's
``drive_corner`` and ``leak_corner`` pick from the tables, sf -40 C and
ff 125 C. fs 125 C, which is not a corner of the specification, is given
beside ff 125 C at the leakage end. UT is kT/q at 125 C, 34.31 mV.

2.1 Drive end
-------------

The amplifier's floor at sf -40 C, 1.2 V, 1 mA is dcop.py's
``op.amp_range[0]``, the tail voltage of 0.3124 V plus the 63.3 mV
saturation voltage of XMin_o, 0.3756 V. The pass thus has Vsg = 0.8244 V
and Vsd = 0.2 V there. The table below gives the pass current per um and
the width that carries 1 mA for each length of the 8 um pfet_01v8_lvt table
from 1 to 2 um.

====  ======  ===========  =============
L um  Vsg V   I per um uA  W for 1 mA um
====  ======  ===========  =============
1     0.8244  0.3952       2531
1.5   0.8244  0.2467       4054
2     0.8244  0.1677       5962
====  ======  ===========  =============

At 1 um the width is 1.1 % below the kept design's 2560 um, which carries
its mirror bleed at the drive end too. The pass needs 1.60 times the width
at 1.5 um and 2.36 times at 2 um.

2.2 Leakage end
---------------

At ff and fs 125 C, 1.5 V the pass of each width above has Vsd = 0.5 V,
and its Vsg is the output-side load's Vsd, taken at 2, 3 and 4 UT. The
table below gives its leakage and the bleed that the least load then
needs, the leakage less 10 uA. The 20 uA of the amp_current budget leave
16.2 uA beside the tail's nominal 3.8 uA.

====  ========  =  ======  ===========  ==========  ========  =============
L um  corner    k  Vsg mV  I per um nA  leakage uA  bleed uA  within budget
====  ========  =  ======  ===========  ==========  ========  =============
1     ff 125 C  2  68.6    12.07        30.5        20.5      no
1     ff 125 C  3  102.9   21.04        53.2        43.2      no
1     ff 125 C  4  137.2   35.90        90.9        80.9      no
1     fs 125 C  2  68.6    31.54        79.8        69.8      no
1     fs 125 C  3  102.9   52.66        133.3       123.3     no
1     fs 125 C  4  137.2   85.65        216.7       206.7     no
1.5   ff 125 C  2  68.6    6.86         27.8        17.8      no
1.5   ff 125 C  3  102.9   12.17        49.3        39.3      no
1.5   ff 125 C  4  137.2   21.16        85.8        75.8      no
1.5   fs 125 C  2  68.6    18.45        74.8        64.8      no
1.5   fs 125 C  3  102.9   31.41        127.3       117.3     no
1.5   fs 125 C  4  137.2   52.01        210.8       200.8     no
2     ff 125 C  2  68.6    4.71         28.1        18.1      no
2     ff 125 C  3  102.9   8.39         50.0        40.0      no
2     ff 125 C  4  137.2   14.67        87.5        77.5      no
2     fs 125 C  2  68.6    12.81        76.4        66.4      no
2     fs 125 C  3  102.9   21.93        130.7       120.7     no
2     fs 125 C  4  137.2   36.54        217.8       207.8     no
====  ========  =  ======  ===========  ==========  ========  =============

No pass length holds the output-side load at 2 UT within the budget. At
1 um the pass leaks 30.5 uA at ff 125 C with the load at 2 UT, and the
bleed needed is 20.5 uA against 16.2 uA. With the load at 4 UT, where the
ideal drain factor is 0.98, the bleed needed is 80.9 uA. The longer passes
leak only 3 to 9 % less at the same Vsg, since their width grows about as
fast as their current per um falls. fs 125 C leaks 2.4 to 2.7 times as
much as ff 125 C.

2.3 Drain factor and offset
---------------------------

The table below gives the output-side load XMld_o (pfet_01v8_lvt, L 4 um,
120 fingers of 8 um a side) at ff 125 C, 1.5 V. The diode's Vsg is the one
at which both loads together carry the tail current, 3.78 uA at the least
load and 3.77 uA at 1 mA. The factor is the output side's current against
its current at Vsd = 10 UT at that Vsg, and the ideal is
1 - exp(-Vsd/UT). r is the output side's current over the diode side's.
The offset is -ln(r) over the input pair's gm/ID of 16.64 /V, the mean of
both input devices at ff 125 C, 1.5 V, 10 uA in dcop.py. The last column
is the first-order form with the output side's factor alone. The first
three rows hold the output side at 2, 3 and 4 UT, and the last two are the
kept design's states at 10 uA and 1 mA.

=============  ======  ======  =====  =====  ============  =====  =========  ======================
Vsd at         Vsd mV  Vsd/UT  ideal  table  diode Vsg mV  r      offset mV  (1 - table)/(gm/ID) mV
=============  ======  ======  =====  =====  ============  =====  =========  ======================
2 UT           68.6    2.00    0.865  0.837  67.4          1.006  -0.37      9.79
3 UT           102.9   3.00    0.950  0.919  64.9          1.118  -6.71      4.86
4 UT           137.2   4.00    0.982  0.952  64.0          1.164  -9.11      2.88
design, 10 uA  55.6    1.62    0.802  0.774  69.4          0.921  4.94       13.60
design, 1 mA   322.3   9.39    1.000  0.997  62.6          1.227  -12.30     0.15
=============  ======  ======  =====  =====  ============  =====  =========  ======================

The table's factor lies about 0.03 below the ideal up to 4 UT, since the
current at 10 UT holds the load's output conductance as well. The kept design's output
side stands at 55.6 mV (1.62 UT) with a factor of 0.774 at 10 uA, and its
diode side at 69.4 mV, so r is 0.921 and the offset +4.94 mV. At 1 mA the
output side is saturated, but the diode side stands at 62.6 mV, so r is
1.227 and the offset -12.30 mV. The mirror thus gives 17.24 mV of load
regulation at ff 125 C, 1.5 V and -12.30 mV of offset at 1 mA. The offset
crosses zero where the output side stands at the diode's own Vsd, near
2 UT. The first-order form with the output side's factor alone reads
13.60 mV at 10 uA, 2.9 times ngspice's 4.68 mV (section 2.5), since it
leaves out the diode side's factor.

2.4 Lower floor and longer pass
-------------------------------

The table below follows the chain of sections 2.1 to 2.3 for a floor
lowered by 0, 50, 100 and 150 mV at the drive end, as a higher-threshold
input pair would give, and for each pass length. The pass is sized for
1 mA at the drive end, and its leakage is taken at ff 125 C, 1.5 V and
Vsg = 4 UT. The output-side load's Vsd is the pass Vsg at which the pass
carries the least load plus the budget's whole 16.2 uA of bleed. The last
column is the offset less the -12.30 mV of the kept design's state at
1 mA, the mirror's part of load regulation.

====  ========  ===========  ====  ===============  ======  ======  ======  =====  =========  ================
L um  shift mV  drive Vsg V  W um  leak at 4 UT uA  Vsd mV  Vsd/UT  factor  r      offset mV  to heavy load mV
====  ========  ===========  ====  ===============  ======  ======  ======  =====  =========  ================
1     0         0.8244       2531  90.9             59.4    1.73    0.796   0.951  3.01       15.31
1     50        0.8744       1274  45.7             101.5   2.96    0.917   1.116  -6.57      5.73
1     100       0.9244       738   26.5             136.5   3.98    0.952   1.163  -9.08      3.23
1     150       0.9744       479   17.2             165.3   4.82    0.966   1.183  -10.12     2.19
1.5   0         0.8244       4054  85.8             65.1    1.90    0.822   0.986  0.87       13.18
1.5   50        0.8744       2004  42.4             107.3   3.13    0.925   1.126  -7.14      5.16
1.5   100       0.9244       1143  24.2             142.3   4.15    0.955   1.168  -9.34      2.97
1.5   150       0.9744       733   15.5             171.2   4.99    0.968   1.186  -10.28     2.03
2     0         0.8244       5962  87.5             64.5    1.88    0.819   0.982  1.07       13.37
2     50        0.8744       2925  42.9             106.9   3.11    0.924   1.125  -7.10      5.20
2     100       0.9244       1657  24.3             141.9   4.14    0.955   1.168  -9.32      2.98
2     150       0.9744       1056  15.5             170.8   4.98    0.968   1.186  -10.27     2.04
====  ========  ===========  ====  ===============  ======  ======  ======  =====  =========  ================

With the budget's whole bleed and no other change (1 um, no shift) the
output-side load reaches 59.4 mV against the kept design's 55.6 mV, and the
mirror's part falls from 17.24 to 15.31 mV. A floor 50 mV lower halves the
pass to 1274 um, the load reaches 3 UT and the part falls to 5.73 mV. A
floor 100 mV lower gives 4 UT and 3.23 mV, and 150 mV lower 4.8 UT and
2.19 mV. At the same floor a 1.5 um pass adds about 6 mV of Vsd for 1.5 to
1.6 times the width, which takes 2.1 mV off the part with no shift and
0.2 to 0.6 mV with a shift of 50 mV or more. A 2 um pass gains nothing over
1.5 um. The table keeps three things of the kept design that these changes
would move. The heavy-load state is the kept design's, the input pair's
gm/ID is that of its nfet_01v8 pair, and the input pair's drain part
(section 2.5, 1.67 mV of load regulation in ngspice) is not in the last
column.

2.5 Against ngspice
-------------------

The command runs two ngspice operating points of cells/ldo.spice at
ff 125 C, 1.5 V, one at 10 uA and one at 1 mA, each with the kit's models
of the corner and its passive corner and one thread. At 1 mA XMld_o stands
at a Vsd of 322 mV against a saturation voltage of 54 mV, and the command
refuses a run where it is not saturated. With fb on vout, vout - vref is
the input pair's Vgs difference in each run, and it has two parts. The
mirror's part answers the ratio id(XMld_o)/id(XMld_d). The input pair's
drain part comes from the pair's own output conductance, since XMin_o's
drain follows the pass gate while XMin_d's stays near x. That part is
(gds/gm)(Vds_o - Vds_d), with gds/gm the mean of both input devices', and
both runs print the gds, gm and Vds of each. It is the finite-gain part
taken out of ngspice's figure. The loads' own output conductance, the
other finite-gain part, is inside the ratio on both sides and is left in.
vout - vref read 4.77 mV at 10 uA and -13.67 mV at 1 mA, and the input
pair's drain part 0.08 mV and -1.59 mV.

The table below gives each estimate against ngspice. The first two rows
read the load table at ngspice's own Vsg and Vsd, and the last two are the
offsets of section 2.3, at dcop.py's states.

=================================================  =======  =======  =====
figure                                             tables   ngspice  holds
=================================================  =======  =======  =====
1 - r at the least load, tables at ngspice's bias  0.0785   0.0757   yes
r - 1 at the heavy load, tables at ngspice's bias  0.2274   0.2253   yes
offset at the least load, mV                       4.9383   4.6845   yes
its change to the heavy load, mV                   17.2429  16.7622  yes
=================================================  =======  =======  =====

Every estimate lies within 5.4 % of ngspice's figure.
``test_offset_estimate_matches_ngspice`` in tests/test_window_analysis.py
runs the same comparison and holds each figure within 25 % of ngspice's and
of its sign, which a factor of 2 either way exceeds. ngspice's change of
vout - vref from 10 uA to 1 mA is 18.44 mV, and dcop.py predicts 18.98 mV
of load regulation (LDO sizing, section 2).

2.6 The order of the design changes
-----------------------------------

The tables above rank the four design changes of the window step as
follows.

a. The largest bleed that amp_current allows, gated by the pass gate. The
   budget leaves 16.2 uA beside the tail, 1.3 uA more than the kept mirror
   bleed draws at ff 125 C, 1.5 V, 10 uA, and the gated form draws nothing
   at the drive end. Section 2.4 puts the gain at 3.8 mV of Vsd and 1.9 mV
   of load regulation. It is the cheapest change and does not reach the
   limit alone, so it is the first step and the base of the others.
b. A lower floor through a higher-threshold input pair, such as
   nfet_g5v0d10v5. It is the only change that takes the output-side load
   out of the window. 100 mV lower brings the mirror's part to 3.23 mV, and
   with the kept design's 1.67 mV of input-pair drain part the sum is near
   the 5 mV limit. 150 mV lower brings 2.19 mV. The tables hold no such
   device, so the floor that it gives and its gm/ID and matching are not
   known here, and the shifts stand in for it.
c. A longer pass, re-compensated. At the present floor 1.5 um takes 2.1 mV
   off the mirror's part, and once the floor is 50 mV or more lower it
   takes 0.2 to 0.6 mV, for 1.5 to 1.6 times the width and a new
   compensation. 2 um gains nothing over 1.5 um. It comes after (b).
d. A deliberate output-leg ratio that centres the error. Scaling XMld_o
   against XMld_d multiplies r at every load by one factor, which moves the
   offset by a constant and leaves load regulation as it is. It is the only
   change of the four that moves the -12.30 mV of offset at 1 mA, which
   comes from the diode side (section 2.3) and stays in every row of
   section 2.4. With the floor 100 mV lower at 1 um the offsets run from
   -9.08 mV at 10 uA to -12.30 mV at 1 mA, and by the -ln(r)/(gm/ID) form
   an output leg of about 0.84 times the diode leg would centre them. The
   output error's row also takes the input pair's part, and its worst
   condition is at 1.2 V (LDO sizing, section 2), which these tables do not
   run. It comes last, on the design that (a) to (c) leave.

The diode side stands at 62.6 to 69.4 mV (1.8 to 2 UT) in every row of
section 2.3, and none of the four changes moves it.

3. Attempts
===========

Each design change of the window step was made on the kept design of the
loop-closure step (LDO sizing, section 2) and measured in ngspice by the
command below, which namsa/attempts.py implements. ::

    python3 -m namsa.attempts run --cell CELL --name NAME --record doc/window/NAME.yaml

It runs the benches of benches/ on the schematic netlist as signoff runs
them, with the kit's models and passive corner at each corner. The dc,
loop and psrr benches run at every corner of the specification at 1.2 and
1.5 V, the dropout bench at every corner at 1.5 V, and the dc bench once
more at fs 125 C, 1.5 V, a crossing outside the specification's corners
that judges no row. The Monte Carlo figure is the largest of
``|vout - vref|`` at 10 uA and at 1 mA in each of 40 mismatch samples (seeds 1
to 40, tt 27 C, 1.35 V). signoff's row takes the whole load sweep of its
own seeds, so the two figures differ. dcop.py's sweep of the base moves
the error one way over the load at every corner, so the two ends hold its
extremes there. That was not checked for the other designs. The
record, generated and committed under doc/window, holds every row's worst
figure and condition and every figure the benches printed.

The record's Monte Carlo figure was held once against a second run. The
40-sample runs of ``python3 -m namsa.mismatch run --samples 40 --seed 1
--spec specs/ldo.yaml`` at 1 mA on the base and the second attempt's cells,
made apart from this command on 2026-12-25, gave worst samples of
5.027 mV (seed 28) and 5.614 mV (seed 20) with sigmas of 1.232 and
1.223 mV, the figures of the records below.

An attempt is judged by the ranking of the plan, section 6.6 step 6, with
each record's rows against their limits and without the search's guards.
Every binding row is ranked alike here, those that specs/ldo.yaml records
as out of reach among them, since the attempts are made against those rows.
Section 3.7 ranks the records.

3.1 Base
--------

The kept design of the loop-closure step, tests/cases/window/base.yaml
(designs/ldo/design.yaml of commit ecea468) and its netlist base.spice, gave
the figures below (doc/window/base.yaml).

===============  ==============================  ======  =====================================  ============
row              figure                          limit   worst condition                        met
===============  ==============================  ======  =====================================  ============
amp_current      18.64 uA                        <= 20   ff 125 C 1.5 V                         yes
vout_error       14.03 mV                        <= 10   ff 125 C 1.2 V                         no
load_regulation  18.33 mV                        <= 5    ff 125 C 1.5 V                         no
dropout          195.8 mV                        <= 200  sf -40 C 1.5 V 1000 uA                 yes
phase_margin     61.04 deg                       >= 55   ff 125 C 1.5 V 10 uA                   yes
loop_ugf         1.368 MHz                       >= 1    ff 125 C 1.2 V 1000 uA                 yes
vout_error_mc    5.027 mV                        <= 10   tt seed 28 at 1000 uA, sigma 1.232 mV  yes
psrr_1k          14.29 dB                        >= 40   sf -40 C 1.2 V 1000 uA                 no (stretch)
fs crossing      err 225.4 mV, loadreg 283.2 mV          fs 125 C 1.5 V
===============  ==============================  ======  =====================================  ============

The figures lie 0.65 mV of load regulation and 0.22 mV of output error
below the predictions of LDO sizing, section 2, at ff 125 C. At
fs 125 C, 1.5 V the pass leaks so much that vout stands 225 mV high at
10 uA.

3.2 First attempt, the whole budget as a gated bleed
----------------------------------------------------

The bleed takes the gated form of the plan, section 3.1, with as much
current as amp_current allows. The design loop's own steps sized it:
``_full_bleed_option`` gave 162 bleed fingers (16.2 uA nominal) and a pass
of 316 fingers, and the compensation step kept cc of 20 um with one bank
unit and rz of 29.18 um as the best of the 210 candidates the step
counted, 46.22 deg predicted against the 61 deg target. tests/cases/window/gated_bleed.py
writes the design and its netlist. The figures are below
(doc/window/gated_bleed.yaml).

===============  ============================  ======  =====================================  ============
row              figure                        limit   worst condition                        met
===============  ============================  ======  =====================================  ============
amp_current      19.64 uA                      <= 20   ff 125 C 1.5 V                         yes
vout_error       13.98 mV                      <= 10   ff 125 C 1.2 V                         no
load_regulation  17.01 mV                      <= 5    ff 125 C 1.5 V                         no
dropout          195.7 mV                      <= 200  sf -40 C 1.5 V 1000 uA                 yes
phase_margin     44.92 deg                     >= 55   ss -40 C 1.2 V 10 uA                   no
loop_ugf         1.355 MHz                     >= 1    ff 125 C 1.2 V 1000 uA                 yes
vout_error_mc    5.028 mV                      <= 10   tt seed 28 at 1000 uA, sigma 1.232 mV  yes
psrr_1k          14.34 dB                      >= 40   sf -40 C 1.2 V 1000 uA                 no (stretch)
fs crossing      err 169.2 mV, loadreg 227 mV          fs 125 C 1.5 V
===============  ============================  ======  =====================================  ============

Load regulation falls by 1.3 mV and the output error by 0.05 mV, which is
about the 1.9 mV that section 2.4 expects of the whole budget. The phase
margin falls to 44.9 deg at ss -40 C, 1.2 V, 10 uA. The gated bleed draws
only where the pass gate stands above vout by the sink's threshold, which
happens at 1.5 V and 125 C but not at -40 C and 1.2 V. There the output
carries the load alone, its pole falls, and no compensation of the grid
holds 55 deg. The attempt loses a row the base meets and is not kept.

3.3 Second attempt, a thick-oxide input pair
--------------------------------------------

The input pair is the kit's nfet_g5v0d10v5, whose higher threshold lowers
the tail and so the amplifier's floor. tests/cases/window/g5_input.spice is
hand-written from the base cell, and its head lists each change. The pair
has 10 fingers of 6 um at L 2 um (120 um2 a device, for matching), the pass
54 fingers (the narrowest even count that holds dropout within 200 mV at
sf -40 C), the tail 4.6 uA and the bleed 13.6 uA, with rz of 8 um, cc of
14 um and a 12 um bank plate. The floor at sf -40 C, 1.2 V, 1 mA fell from
0.375 to 0.186 V in ngspice operating points of both cells, made on
2026-12-25 by a scratch script that was not kept. The figures are below
(doc/window/g5_input.yaml).

===============  ==============================  ======  =====================================  ============
row              figure                          limit   worst condition                        met
===============  ==============================  ======  =====================================  ============
amp_current      18.55 uA                        <= 20   ff 125 C 1.5 V                         yes
vout_error       14.63 mV                        <= 10   ff 125 C 1.2 V                         no
load_regulation  8.082 mV                        <= 5    sf -40 C 1.2 V                         no
dropout          196.9 mV                        <= 200  sf -40 C 1.5 V 1000 uA                 yes
phase_margin     62.95 deg                       >= 55   ff 125 C 1.5 V 10 uA                   yes
loop_ugf         1.083 MHz                       >= 1    ff 125 C 1.2 V 1000 uA                 yes
vout_error_mc    5.614 mV                        <= 10   tt seed 20 at 1000 uA, sigma 1.223 mV  yes
psrr_1k          15.08 dB                        >= 40   sf -40 C 1.2 V 1000 uA                 no (stretch)
fs crossing      err 53.49 mV, loadreg 12.02 mV          fs 125 C 1.5 V
===============  ==============================  ======  =====================================  ============

Load regulation at ff 125 C falls from 18.33 to 4.65 mV at 1.5 V and to
5.63 mV at 1.2 V, and the worst of the row is now 8.08 mV at sf -40 C,
1.2 V, 1 mA, the drive end, where the base reads 8.03 mV. At fs 125 C the
error falls from 225 to 53 mV. The output error stays at 14.63 mV. At
ff 125 C the diode-side load stands at 71 to 73 mV of Vsg, below
saturation, while the output side is now saturated at both load
ends, so the offset is negative at both ends (the diode side's part of
section 2.3). The 71 to 73 mV are from ngspice operating points of the
cell on 2026-12-25, made by a scratch script that was not kept. The ranking puts the attempt first, and it loses no row.

3.4 Third attempt, a 2 um pass
------------------------------

The pass takes 2 um alone, and the design loop sized and compensated the
design again: ``namsa size tests/cases/window/long_pass.yaml`` (specs/ldo.yaml
with l_dict ser [2.0e-6]) on 2026-12-25 evaluated 28,146 candidates and
kept a pass of 780 fingers, an 18-finger input pair, a 6 uA tail, a 13 uA
bleed, rz of 45 kOhm and cc of 30 um. The figures are below
(doc/window/long_pass.yaml).

===============  ==============================  ======  =====================================  ============
row              figure                          limit   worst condition                        met
===============  ==============================  ======  =====================================  ============
amp_current      19.39 uA                        <= 20   ff 125 C 1.5 V                         yes
vout_error       13.64 mV                        <= 10   ff 125 C 1.2 V                         no
load_regulation  18.14 mV                        <= 5    ff 125 C 1.5 V                         no
dropout          196 mV                          <= 200  sf -40 C 1.5 V 1000 uA                 yes
phase_margin     39.07 deg                       >= 55   sf -40 C 1.5 V 10 uA                   no
loop_ugf         0.9142 MHz                      >= 1    ff 125 C 1.2 V 1000 uA                 no
vout_error_mc    4.474 mV                        <= 10   tt seed 28 at 1000 uA, sigma 0.918 mV  yes
psrr_1k          14.19 dB                        >= 40   sf -40 C 1.2 V 1000 uA                 no (stretch)
fs crossing      err 331.7 mV, loadreg 388.7 mV          fs 125 C 1.5 V
===============  ==============================  ======  =====================================  ============

As section 2.4 expects, the longer pass changes load regulation and error
by a fraction of a mV. Its 6240 um of gate load the amplifier's output, and
the loop loses phase margin (39.1 deg at sf -40 C, 1.5 V, 10 uA) and
unity-gain frequency (0.914 MHz). The attempt is not kept.

3.5 Fourth attempt, an output leg
---------------------------------

The output-side load XMld_o has 112 fingers against the diode side's 120
(0.933), the ratio at which dcop.py puts the error nearest its centre over
the corners. tests/cases/window/output_leg.yaml is a hand-written copy
of the base design with the key ``output_leg: {amp_load: 112}`` and no other change. The
figures are below (doc/window/output_leg.yaml).

===============  ============================  ======  ===================================  ============
row              figure                        limit   worst condition                      met
===============  ============================  ======  ===================================  ============
amp_current      18.65 uA                      <= 20   ff 125 C 1.5 V                       yes
vout_error       9.357 mV                      <= 10   ff 125 C 1.2 V                       yes
load_regulation  18.17 mV                      <= 5    ff 125 C 1.5 V                       no
dropout          193.6 mV                      <= 200  sf -40 C 1.5 V 1000 uA               yes
phase_margin     61.08 deg                     >= 55   ff 125 C 1.5 V 10 uA                 yes
loop_ugf         1.328 MHz                     >= 1    ff 125 C 1.2 V 1000 uA               yes
vout_error_mc    6.531 mV                      <= 10   tt seed 18 at 10 uA, sigma 1.230 mV  yes
psrr_1k          14 dB                         >= 40   sf -40 C 1.2 V 1000 uA               no (stretch)
fs crossing      err 226.3 mV, loadreg 276 mV          fs 125 C 1.5 V
===============  ============================  ======  ===================================  ============

The output error falls from 14.03 to 9.36 mV and meets its limit, with load
regulation as it was (18.17 mV), since the leg moves the offset by one
amount at each load. The Monte Carlo figure rises from 5.03 to 6.53 mV,
since the tt error moves up with the rest. With the base's pass and bleed
the leg does not close the window in prediction. dcop.py puts the gate
0.3 mV below the amplifier's floor at sf -40 C, 1.2 V, 1 mA with 112
fingers, so the pass needs 4 more fingers, and the larger pass needs 4
more bleed fingers at ff 125 C, which the amp_current budget still holds
(section 4.1).

3.6 Fifth attempt, the thick-oxide pair chosen by the design loop
-----------------------------------------------------------------

The second attempt is a hand-written cell. Once the tables held nfet_g5v0d10v5
(Characterisation) and the design loop could choose the input pair's
flavour (``th_options``, LDO sizing, section 1), the loop sized it itself,
with both flavours and the output-leg stage, from
tests/cases/window/thick_pair.yaml (specs/ldo.yaml with ``th_options:
{amp_in: [standard, g5v0d10v5]}``). Two runs were made. The first, with
the thin-oxide phase margin guard of 3 deg, kept the design
tests/cases/window/g5_guard3.yaml (a thick pair of 24 fingers of 1 um at
L 4 um, V* 0.15 V, loads of 8 fingers, a 44-finger pass, a 7 uA tail, a
12 uA bleed, rz of 20 kOhm, no leg). It predicted 8.47 mV of output
error, 8.93 mV of load regulation and 66.19 deg of phase margin. Its
figures are below (doc/window/g5_guard3.yaml).

===============  ===========================  ======  ===================================  ============
row              figure                       limit   worst condition                      met
===============  ===========================  ======  ===================================  ============
amp_current      19.06 uA                     <= 20   ff 125 C 1.5 V                       yes
vout_error       7.62 mV                      <= 10   sf -40 C 1.2 V                       yes
load_regulation  8.053 mV                     <= 5    sf -40 C 1.2 V                       no
dropout          192.7 mV                     <= 200  sf -40 C 1.5 V 1000 uA               yes
phase_margin     57.86 deg                    >= 55   ff 125 C 1.5 V 10 uA                 yes
loop_ugf         1.418 MHz                    >= 1    ff 125 C 1.2 V 1000 uA               yes
vout_error_mc    5.513 mV                     <= 10   tt seed 18 at 10 uA, sigma 1.582 mV  yes
psrr_1k          16.44 dB                     >= 40   sf -40 C 1.2 V 1000 uA               no (stretch)
fs crossing      err 12.81 mV, loadreg 17 mV          fs 125 C 1.5 V
===============  ===========================  ======  ===================================  ============

Load regulation falls to 8.05 mV, set at the drive end, sf -40 C, 1.2 V,
and the output error to 7.62 mV, which meets its limit. The phase margin
reads 57.86 deg against 66.19 deg predicted, 8.3 deg below the prediction
where the thin-oxide designs read within 3 deg (section 4.2). The second
run took the guard of 9 deg that section 4.2 sets for a thick pair and
kept the same dc design with rz of 30 kOhm (tests/cases/window/thick_pair.design.yaml),
which predicted 74.66 deg. Its figures are below
(doc/window/thick_pair.yaml).

===============  ===========================  ======  ===================================  ============
row              figure                       limit   worst condition                      met
===============  ===========================  ======  ===================================  ============
amp_current      19.06 uA                     <= 20   ff 125 C 1.5 V                       yes
vout_error       7.62 mV                      <= 10   sf -40 C 1.2 V                       yes
load_regulation  8.053 mV                     <= 5    sf -40 C 1.2 V                       no
dropout          192.7 mV                     <= 200  sf -40 C 1.5 V 1000 uA               yes
phase_margin     36.31 deg                    >= 55   sf -40 C 1.5 V 100 uA                no
loop_ugf         1.424 MHz                    >= 1    ff 125 C 1.2 V 1000 uA               yes
vout_error_mc    5.513 mV                     <= 10   tt seed 18 at 10 uA, sigma 1.582 mV  yes
psrr_1k          16.44 dB                     >= 40   sf -40 C 1.2 V 1000 uA               no (stretch)
fs crossing      err 12.81 mV, loadreg 17 mV          fs 125 C 1.5 V
===============  ===========================  ======  ===================================  ============

The dc rows are those of the first run. The phase margin reads 36.31 deg
at sf -40 C, 1.5 V, 100 uA, where the design loop predicted 117.18 deg
(design.yaml, ``pm_deg_100ua``). There the loop gain lies
within about 1 dB of 0 dB from 10 to 30 MHz, and a larger rz lifts it
across (section 4.2). The attempt loses phase margin and is not kept.

3.7 Ranking of the attempts
---------------------------

The run below ranks the records of sections 3.1 to 3.6 and of the kept
design (section 4.3), and names each binding row that the base meets and
the record does not. ::

    python3 -m namsa.attempts rank doc/window/base.yaml doc/window/gated_bleed.yaml \
        doc/window/g5_input.yaml doc/window/long_pass.yaml doc/window/output_leg.yaml \
        doc/window/g5_guard3.yaml doc/window/thick_pair.yaml doc/window/kept.yaml \
        --base doc/window/base.yaml

It printed the lines below on 2026-12-25. ::

    1. g5_guard3: shortfalls 0.8; stretch met 0; current 19.06 uA; rows lost against base: none
    2. thick_pair: shortfalls 0.8, 0.382; stretch met 0; current 19.06 uA; rows lost against base: phase_margin
    3. g5_input: shortfalls 0.8, 0.6; stretch met 0; current 18.55 uA; rows lost against base: none
    4. output_leg: shortfalls 2.8; stretch met 0; current 18.65 uA; rows lost against base: none
    5. kept: shortfalls 2.8; stretch met 0; current 19.06 uA; rows lost against base: none
    6. gated_bleed: shortfalls 2.8, 0.4, 0.218; stretch met 0; current 19.64 uA; rows lost against base: phase_margin
    7. long_pass: shortfalls 2.8, 0.4, 0.327, 0.1; stretch met 0; current 19.39 uA; rows lost against base: phase_margin, loop_ugf
    8. base: shortfalls 2.8, 0.6; stretch met 0; current 18.64 uA; rows lost against base: none

The thick-oxide pair chosen by the loop with the thin-oxide guard ranks
first and loses no row, and the hand-written thick-pair cell third. The output
leg and the kept design, which carries it, rank next with load regulation
alone unmet. The gated bleed, the 2 um pass and the thick pair with the
larger guard lose loop rows and are not kept. The ranking puts the base
last only because its output error of 14.03 mV rounds up to three 2 mV
steps where the gated bleed's 13.98 mV and the 2 um pass's 13.64 mV round
to two.

4. The searched options
=======================

4.1 Output leg
--------------

The fourth attempt ranks above the base and loses no row, so the output
leg became a stage of the design loop (LDO sizing, section 1, step 9).
On the kept candidate it tries legs of 0.80 to 1.08 times the diode side,
then two and four fingers either side of the best. Each leg takes the
pass and the bleed that close the window with it, within the amp_current
budget, since dcop.py puts the gate 0.3 mV below the amplifier's floor at
sf -40 C, 1.2 V, 1 mA with 112 fingers on the base's pass (section 3.5).
On specs/ldo.yaml the stage kept 112 fingers, with a pass of 324 fingers
and a bleed of 148 fingers (LDO sizing, section 2).

4.2 Input pair flavour
----------------------

The thick-oxide pair ranks first of the attempts and loses no row in the
second attempt, so the loop can now choose it. The tables hold
nfet_g5v0d10v5 at the five conditions (Characterisation), mismatch.py
reads its matching constant from the kit, the netlist writer takes the
threshold name ``g5v0d10v5``, the layout draws it under its thick-oxide
layer with the kit's spacings to the thin-oxide devices (primitive cell
prim_nfet_g5, signed off in signoff/primitives.toml), and a spec's
``th_options`` lets the search size each flavour in turn.

The loop's phase margin predictor does not hold a thick pair. The
comparison below was made on 2026-12-25 with ``python3 -m namsa.probe
--design tests/cases/window/thick_pair.design.yaml --cell tests/cases/window/thick_pair.spice
--spec specs/ldo.yaml`` on the second run's design of section 3.6, where
lti.py evaluated on ngspice's own operating point reads 74.67 deg at
ff 125 C, 1.5 V, 10 uA against 65.48 deg of the Tian probe and 67.93 deg
of the LC loop break. The thin-oxide designs read 1.6 to 2.5 deg high
(LDO sizing, section 5). The cause was found with a nodal solve outside
the project, made on 2026-12-25 and not kept, that stamps each transistor
with the whole 4 by 4 charge matrix that ngspice's BSIM4 operating point
prints (cgg to cbb). The table below gives its phase margins beside the
Tian probe, with lti.py's reciprocal capacitances in the second column.

==============================  ===========  ==============  ===============  ===================
design, condition               ngspice      reciprocal      whole matrix,    whole matrix,
                                Tian, deg    (as lti), deg   pair only, deg   every device, deg
==============================  ===========  ==============  ===============  ===================
thick pair, ff 125 C 10 uA      65.48        75.51           70.36            65.48
thick pair, sf -40 C 1.5 V      35.02        60.75           33.60            35.05
100 uA
kept thin pair, ff 125 C 10 uA  61.27        63.55           62.45            61.27
kept thin pair, sf -40 C 1.5 V  99.00        101.31          99.72            98.99
100 uA
==============================  ===========  ==============  ===============  ===================

lti.py stamps each device's gate row alone (cgs, cgd and cgb as two-terminal
capacitors, with the drain junction). BSIM4's drain and source rows are not
the gate row's transpose. At sf -40 C, 1.5 V, 100 uA XMin_o of the thick
pair has cgd of -0.6 fF against cdg of -69.5 fF, and cds of 97.1 fF
against csd of 0.2 fF, so its drain current carries a term of the source
voltage at jw cds that acts as a zero near (gm + gmbs)/(2 pi cds), about
118 MHz there, against a unity-gain frequency of 31 MHz. The thin pair's
falls at about 207 MHz against 3.9 MHz. The long pfet loads and the pass
carry the rest of the gap at ff 125 C. With every device's whole matrix
the solve meets the Tian probe within 0.05 deg at all four points. Taking
it into lti.py needs five more table quantities (cdg, cds, csg, csd and
css), a table rebuild and a non-reciprocal stamp, which this step did not
build, and signoff/pending lists it (``namsa:lti:charge_matrix``).

The design loop gives a thick pair a phase margin guard of 9 deg
(``PM_GUARD_THICK_DEG``), set from the first run's 8.3 deg and from 6.1 to
6.9 deg that the loop bench and lti.py gave on the second attempt's design
(tests/cases/window/g5_input.yaml, written as a design) before the probe
above read 9.2 deg. The guard thus does not cover the gap, and it does not
cover the second run's design either. At sf -40 C, 1.5 V, 100 uA its loop gain lies within about 1 dB
of 0 dB from 10 to 30 MHz, and the margin read there depends on where
that shelf first crosses (section 3.6). specs/ldo.yaml thus names no
``th_options``, and the kept design keeps the thin pair, until lti.py
holds a thick pair's loop. The thick pair's figures stand as the best
load regulation of this step.

4.3 The kept design
-------------------

``namsa size specs/ldo.yaml`` sized the design again with the output-leg
stage on 2026-12-25 and kept the loop-closure step's design with an
output leg of 112 fingers, a pass of 324 fingers and a bleed of 148
fingers (LDO sizing, section 2). It predicted 9.56 mV of output error and
18.77 mV of load regulation. ``python3 -m namsa.attempts run --cell
cells/ldo.spice --name kept --record doc/window/kept.yaml`` gave the
figures below on its schematic.

===============  ==============================  ======  ===================================  ============
row              figure                          limit   worst condition                      met
===============  ==============================  ======  ===================================  ============
amp_current      19.06 uA                        <= 20   ff 125 C 1.5 V                       yes
vout_error       9.338 mV                        <= 10   ff 125 C 1.2 V                       yes
load_regulation  18 mV                           <= 5    ff 125 C 1.5 V                       no
dropout          192.8 mV                        <= 200  sf -40 C 1.5 V 1000 uA               yes
phase_margin     61.19 deg                       >= 55   ff 125 C 1.5 V 10 uA                 yes
loop_ugf         1.329 MHz                       >= 1    ff 125 C 1.2 V 1000 uA               yes
vout_error_mc    6.528 mV                        <= 10   tt seed 18 at 10 uA, sigma 1.230 mV  yes
psrr_1k          14.25 dB                        >= 40   sf -40 C 1.2 V 1000 uA               no (stretch)
fs crossing      err 220.6 mV, loadreg 270.3 mV          fs 125 C 1.5 V
===============  ==============================  ======  ===================================  ============

``signoff run signoff/ldo.toml`` on the extracted cell the same day read
the figures below and printed SIGNOFF OPEN, beside those of the
loop-closure step's design after extraction (LDO benches, section 4).

=================  ===================  ====================  ===================================
row                loop-closure design  kept design           worst condition of the kept design
=================  ===================  ====================  ===================================
vout_error         14.12 mV             9.50 mV, met          ff 125 C 1.2 V
load_regulation    18.36 mV             18.07 mV              ff 125 C 1.5 V
dropout            202.94 mV            199.82 mV, met        sf -40 C 1.5 V
phase_margin       56.96 deg            57.24 deg             tt 27 C 1.5 V
loop_ugf           1.104 MHz            1.074 MHz             ff 125 C 1.2 V
vout_error_mc      6.661 mV             6.148 mV              tt, 40 samples
amp_current        18.64 uA             19.06 uA              ff 125 C 1.5 V
psrr_1k (stretch)  12.04 dB             12.02 dB              sf -40 C 1.2 V
=================  ===================  ====================  ===================================

The output error now meets its limit with 0.50 mV to spare, and dropout
with 0.18 mV, since the leg's 4 more pass fingers lower it. Load
regulation stays at 18.07 mV at ff 125 C, 1.5 V and 9.65 mV at sf -40 C,
1.2 V, and it meets its limit at tt and ss at both supplies and at sf at
1.5 V. No row that the loop-closure design met is lost.

5. Rows out of reach
====================

Load regulation is the one binding row that stays unmet. It stands in
signoff/pending with a reason that begins ``out of reach:`` and gives its
best figure, its condition, the analysis of section 2 and the attempts of
section 3 with their records, so that the locked row can carry them as
its out-of-reach records (doc/window/gated_bleed.yaml, g5_input.yaml,
long_pass.yaml, output_leg.yaml, g5_guard3.yaml and thick_pair.yaml).

The best figure of the step is 8.05 mV at sf -40 C, 1.2 V, 1 mA, from the
thick-oxide pair that the loop sized (section 3.6), which reads 6.77 mV
at ff 125 C, 1.5 V and 7.88 mV at 1.2 V. The hand-written
thick-pair cell read 4.65 mV at ff 125 C, 1.5 V and 5.63 mV at 1.2 V. Runs
of the dc bench on 2026-12-25 with that cell, an output leg of 108 fingers
and passes of 54 to 120 fingers, made by a scratch script that was not
kept, read 5.41 to 6.12 mV at ff 125 C, 1.2 V, and a pass of 72 fingers or
more was needed to bring sf -40 C, 1.2 V below 5 mV. So even the thick
pair leaves about 0.4 mV at ff 125 C, 1.2 V, and its loop is not held by
the design loop's predictor (section 4.2). With the thin pair of the kept
design no change within the 20 uA budget holds the output-side load
saturated at ff 125 C, 10 uA (section 2.2).

While load regulation is pending, signoff/ldo.toml carries two rows of
the project's own with the same figure and the same 5 mV limit:
``load_regulation_where_met`` at tt and ss at both supplies, and
``load_regulation_sf_high`` at sf at 1.5 V. A later change that breaks
load regulation where the kept design meets it thus still fails
sign-off.
