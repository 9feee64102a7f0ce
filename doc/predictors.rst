.. ---------------------------------------------------------------------------
.. predictors.rst    operating point, small signal and offset, held to ngspice
.. ---------------------------------------------------------------------------

##########
Predictors
##########

1. Design
=========

The design loop of the plan (section 6.6) will trust three predictors, and
this page holds each of them to ngspice on the hand-sized LDO of plan
step 1 before any search uses it. That design is kept as
tests/cases/ldo_hand/design.yaml with its netlist
tests/cases/ldo_hand/ldo.spice, since ``namsa size`` has replaced
designs/ldo/design.yaml. All three predictors read the characterisation
tables of doc/characterisation.rst and run no ngspice themselves.

The modules and what each returns are listed below.

=====================  ==========================================================
module                 returns
=====================  ==========================================================
namsa/dcop.py          the closed-loop dc state with vout an unknown and fb on
                       vout: node voltages, device currents and small-signal
                       values, each device's saturation margin, the
                       amplifier's output range, the open-loop gains from fb
                       and from vref. From it the large-signal figures:
                       output error over a load sweep, load regulation
                       between 10 uA and 1 mA, dropout from a supply sweep,
                       amplifier, bleed and supply currents.
namsa/lti.py           modified nodal analysis in complex arithmetic on a log
                       grid: loop gain with the loop broken between fb and
                       vout, unity-gain frequency and phase margin, PSRR from
                       vdd, output impedance.
namsa/mismatch.py      the amplifier's input-referred offset sigma from the
                       kit's threshold matching constants, read from its
                       model files, with each device's area and gm ratio.
=====================  ==========================================================

A condition with no regulated state raises ``dcop.NoSolution`` with the
limit that failed and the margin by which it failed. A state counts as
regulated while both open-loop dc gains, from fb to vout and from vref to
vout, are 10 or more. The second gain catches a state in which the tail
path keeps the loop gain up while vout no longer follows vref, for example
sf -40 C, 1.0 V, 5 mA, where the loop gain is 19.6 and vout is 0.624 V.

The ngspice references are the window probe of namsa/window.py for the dc
state, namsa/probe.py for the small signal and ``python3 -m namsa.mismatch
run`` for the Monte Carlo run. Each takes the hand-sized case by its
``--cell`` (and ``--design``) option.

2. Operating point
==================

tests/test_dcop.py runs an ngspice ``op`` of tests/cases/ldo_hand/ldo.spice
at each window condition of namsa/window.py and solves the same condition
with dcop.py.
The issue's bounds are 2 mV on vout, 20 mV on the pass gate and 10 % on
the tail current. The table below gives both values (dcop.py first) from
the run ``python3 -m pytest -q tests/test_dcop.py`` on 2026-12-24.

============  ==================  ==================  ==============  ====================
condition     vout V              gate V              tail uA         iq uA
============  ==================  ==================  ==============  ====================
ss_1mA        0.99709 / 0.99713   0.41438 / 0.41456   0.9384/0.9387   19.520 / 19.520
sf_1mA        0.99029 / 0.99055   0.36190 / 0.36197   0.9513/0.9515   19.637 / 19.640
ff_10uA       1.00962 / 1.00952   1.41772 / 1.41772   0.9796/0.9797   19.666 / 19.665
tt_10uA       1.00074 / 1.00077   0.98443 / 0.98449   0.9601/0.9602   19.584 / 19.584
tt_1mA        0.99746 / 0.99744   0.76302 / 0.76319   0.9599/0.9599   19.578 / 19.580
fs_10uA       1.06712 / 1.06571   1.47720 / 1.47723   0.9724/0.9725   19.637 / 19.635
============  ==================  ==================  ==============  ====================

The largest vout difference is 1.41 mV, at fs 125 C, where the output-side
amplifier load is in triode (margin -63 mV in both). fs 125 C is not a
locked corner, and the test holds it to the same bounds. Elsewhere vout
agrees within 0.26 mV and the gate within 0.18 mV.

3. Small signal
===============

3.1 Against the stability probe
-------------------------------

namsa/probe.py runs one deck per condition with three copies of the cell:
one with fb on vout and vdd driven for PSRR, one with a double-injection
probe between fb and vout (Tian's method) and one with an inductor and
capacitor breaking the loop. lti.py is evaluated at the tables' operating
point from dcop.py (pred) and at ngspice's own operating point (lti). The
table below is the output of ``python3 -m namsa.probe --jobs 6 --design
tests/cases/ldo_hand/design.yaml --cell tests/cases/ldo_hand/ldo.spice`` on
2026-12-24, run while that design stood in designs/ldo, phase margins in degrees, unity-gain frequencies in MHz and
PSRR at 1 kHz in dB.

=========  =======  ======  ======  ======  =========  =========  =========  ==========  ==========  ========
condition  PM pred  PM lti  Tian    L-C     UGF pred   UGF lti    UGF Tian   PSRR pred   PSRR lti    PSRR ac
=========  =======  ======  ======  ======  =========  =========  =========  ==========  ==========  ========
tt_1mA     84.569   84.556  84.184  84.188  0.585      0.586      0.588      54.75       54.79       54.80
tt_100uA   77.898   77.894  77.492  77.509  0.602      0.602      0.604      55.66       55.66       55.68
tt_10uA    62.197   62.188  61.745  61.781  0.545      0.545      0.547      55.65       55.65       55.67
ss_1mA     86.220   86.156  85.834  85.837  0.533      0.542      0.543      37.92       38.53       38.53
sf_1mA     86.275   86.255  85.959  85.962  0.594      0.599      0.600      12.51       12.38       12.38
ff_10uA    64.325   64.118  63.643  63.676  0.419      0.422      0.424      45.98       46.07       46.07
=========  =======  ======  ======  ======  =========  =========  =========  ==========  ==========  ========

At tt 27 C and 1 mA, the issue's point, the prediction differs from the
probe by +0.39 deg, -0.5 % and -0.05 dB, within the bounds of 3 deg, 10 %
and 2 dB that ``test_lti_at_table_point_matches_ngspice`` in
tests/test_lti.py holds. At ngspice's own operating point lti.py is
within 0.37 deg, so the remaining difference lies in the device model of
lti.py (no source junction capacitance, lumped intrinsic capacitances) and
not in the matrix solve. The hand-sized LDO stays below the 1 MHz
unity-gain frequency of the specification at every condition above, and
its PSRR is 12.4 dB at sf -40 C, 1.2 V, 1 mA.

3.2 Hand calculation
--------------------

``test_two_pole_margin_matches_textbook`` builds a loop of two
transconductance stages with a dc gain of 1000 and poles at 1 kHz and
1 MHz. The textbook margin 180 - atan(wu/p1) - atan(wu/p2) at the unity
frequency wu gives 51.9002 deg at 786151 Hz, and lti.py gave the same to
the printed digits in the run ``python3 -m pytest -q tests/test_lti.py``
on 2026-12-24. With the poles swapped the
margin agrees to 1e-6 deg, and a single pole gives 90 deg. A loop with
positive feedback at low frequency is reported with no phase margin,
since a margin read from it would be 180 deg too high.

4. Offset
=========

4.1 Prediction
--------------

``python3 -m namsa.mismatch constants`` prints the matching constants as
read from the kit's models_global.spice: 3.356 mV um for nfet_01v8 and
10.89 mV um for pfet_01v8_lvt. mismatch.py evaluates each flavour's delvto
expression from models_fet.spice at the device's geometry, which for
nfet_01v8 also scales the draw by width and length factors. The
prediction of ``python3 -m namsa.mismatch predict --design
tests/cases/ldo_hand/design.yaml --cell tests/cases/ldo_hand/ldo.spice`` (gm
from an ngspice op) is given in the table below.

========  ==============  ========  ===========  ========  ===========
device    model           area um2  sigma vt mV  gm ratio  referred mV
========  ==============  ========  ===========  ========  ===========
XMin_d    nfet_01v8       8.00      1.466        1.000     1.466
XMld_d    pfet_01v8_lvt   64.00     1.361        1.078     1.467
XMin_o    nfet_01v8       8.00      1.466        1.000     1.466
XMld_o    pfet_01v8_lvt   64.00     1.361        1.080     1.470
========  ==============  ========  ===========  ========  ===========

The offset sigma is 2.935 mV, and the same with gm from dcop.py's tables.

4.2 Monte Carlo run
-------------------

tests/cases/ldo_mismatch_tt.csv holds a 40-sample run at tt_mm 27 C,
1.35 V, 1 mA with fb on vout, seeds 1 to 40, made by
``python3 -m namsa.mismatch run --samples 40 --seed 1 --out
tests/cases/ldo_mismatch_tt.csv --cell tests/cases/ldo_hand/ldo.spice``. Its vout sigma is 2.359 mV, so the
prediction is 24.4 % above it, inside the 25 % bound of
``test_table_prediction_within_25_percent_of_run`` in
tests/test_mismatch.py by a small margin. The sample sigma of each
device's drawn threshold shift agrees with the prediction, as listed
below.

========  ==============  ==============
device    predicted mV    run mV
========  ==============  ==============
XMin_d    1.466           1.473
XMld_d    1.361           1.310
XMin_o    1.466           1.485
XMld_o    1.361           1.354
========  ==============  ==============

Two causes make up the gap in the output sigma. A least-squares fit of
vout against the four draws of the run gives sensitivities of 0.996,
0.992, -1.002 and -1.016 for XMin_d, XMld_d, XMin_o and XMld_o, so the gm
ratio of about 1.08 overstates the loads' weight by about 8 %. The rest is
the spread of a 40-sample sigma (about 11 % for one standard error), with
a correlation of +0.27 between two of the draws in this run. The fit was
made once on the committed file and is not part of the tests.

5. Special cases
================

5.1 Finger width of the tables
------------------------------

dcop.py first drew every device from the 1 um tables. In runs of that
version, made once during this change and not kept, it put the pass gate
59 mV above ngspice at tt 27 C, 1 mA, and at ff 125 C, 10 uA it found no
regulated state. The tables now hold each finger width that a design
names, and each device is drawn from the table of its own finger width
(doc/characterisation.rst, section 6.4).

5.2 Monte Carlo draw of a repeated device
-----------------------------------------

The kit divides its threshold mismatch by sqrt(l * w * mult), where mult
is a parameter of the kit's subcircuit and not the instance's m=. The
netlist first wrote only m=N, and a 40-sample run of that netlist (seeds
1 to 40, made once during this change and not kept) drew each
device as one finger: 2.08 mV for the inputs and 2.62 to 2.71 mV for the
loads, with a vout sigma of 4.08 mV. namsa/netlist.py now writes
``mult=N m=N`` on each kit device, as the kit's own xschem symbols do, and
netgen's set-up for the kit deletes mult before it compares.

5.3 Limits of the predictions
-----------------------------

The large-signal figures of the hand-sized LDO, from ``python3 -m
namsa.dcop tests/cases/ldo_hand/design.yaml`` on 2026-12-24, miss the specification at some corners. The
load regulation is 10.44 mV at sf -40 C, 1.2 V and 13.79 to 15.05 mV at
ff 125 C against the 5 mV limit, and the dropout is 202.3 and 202.8 mV at
sf -40 C, 1.35 and 1.5 V, against 200 mV. At fs 125 C the output error is
61 to 67 mV, and at 1.2 V there is no regulated state (the gate is 55.6 mV
above the amplifier's range). These are predictions of the tables. The
benches that measure the rows come with plan step 4, and signoff/pending
lists them.
